// Child processes with one merged log
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace idle_nadir {

struct ProcessResult {
    int exit_code = -1;
    std::filesystem::path log;
};

// Runs a command in a folder with its standard output and error merged into one log file.
// A command that cannot start throws, with the reason also written into the log.
ProcessResult run_process(const std::vector<std::string>& command, const std::filesystem::path& folder,
                          const std::filesystem::path& log,
                          const std::vector<std::pair<std::string, std::string>>& environment = {});

// The same, and a non-zero exit throws with the log kept
void run_tool(const std::vector<std::string>& command, const std::filesystem::path& folder,
              const std::filesystem::path& log);

}  // namespace idle_nadir
