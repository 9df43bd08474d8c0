#include "sim/messages.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <stdexcept>

namespace idle_nadir {

std::vector<MessagePattern> read_message_patterns(const std::filesystem::path& file) {
    toml::table table;
    try {
        table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }

    auto* list = table["message"].as_array();
    if (!list || list->empty()) throw std::runtime_error(fmt::format("{}: no [[message]] entries", file.string()));

    std::vector<MessagePattern> patterns;
    for (auto& node : *list) {
        auto* entry = node.as_table();
        auto text = entry ? (*entry)["pattern"].value<std::string>() : std::nullopt;
        auto kind = entry ? (*entry)["kind"].value<std::string>() : std::nullopt;
        auto reason = entry ? (*entry)["reason"].value<std::string>() : std::nullopt;
        if (!text || !kind || !reason)
            throw std::runtime_error(fmt::format("{}: a message lacks pattern, kind or reason", file.string()));

        MessagePattern pattern;
        pattern.text = *text;
        pattern.reason = *reason;
        if (*kind == "quiet") pattern.kind = MessageKind::Quiet;
        else if (*kind == "counted") pattern.kind = MessageKind::Counted;
        else if (*kind == "convergence") pattern.kind = MessageKind::Convergence;
        else throw std::runtime_error(fmt::format("{}: unknown message kind '{}'", file.string(), *kind));
        try {
            pattern.pattern = std::regex(*text, std::regex::ECMAScript);
        } catch (const std::regex_error& error) {
            throw std::runtime_error(fmt::format("{}: pattern '{}' does not compile: {}", file.string(), *text, error.what()));
        }
        patterns.push_back(std::move(pattern));
    }
    return patterns;
}

const MessagePattern* classify(const std::vector<MessagePattern>& patterns, const std::string& line) {
    // convergence patterns win over any harmless pattern that also matches
    const MessagePattern* found = nullptr;
    for (const auto& pattern : patterns) {
        if (!std::regex_search(line, pattern.pattern)) continue;
        if (pattern.kind == MessageKind::Convergence) return &pattern;
        if (!found) found = &pattern;
    }
    return found;
}

}  // namespace idle_nadir
