// Known ngspice messages
#pragma once

#include <filesystem>
#include <regex>
#include <string>
#include <vector>

namespace idle_nadir {

enum class MessageKind { Quiet, Counted, Convergence };

struct MessagePattern {
    std::string text;
    std::regex pattern;
    MessageKind kind;
    std::string reason;
};

// Reads config/ngspice_messages.toml; a pattern that does not compile is an error
std::vector<MessagePattern> read_message_patterns(const std::filesystem::path& file);

// A matching convergence pattern, else the first match, else nullptr
const MessagePattern* classify(const std::vector<MessagePattern>& patterns, const std::string& line);

}  // namespace idle_nadir
