#include "sim/process.h"

#include "sim/text.h"

#include <fmt/format.h>

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <stdexcept>

extern char** environ;

namespace idle_nadir {

namespace fs = std::filesystem;

ProcessResult run_process(const std::vector<std::string>& command, const fs::path& folder, const fs::path& log,
                          const std::vector<std::pair<std::string, std::string>>& environment) {
    if (command.empty()) throw std::runtime_error("run_process: empty command");

    std::vector<std::string> variables;
    for (char** entry = environ; *entry; ++entry) {
        std::string text = *entry;
        bool replaced = false;
        for (const auto& [key, value] : environment) replaced |= text.rfind(key + "=", 0) == 0;
        if (!replaced) variables.push_back(text);
    }
    for (const auto& [key, value] : environment) variables.push_back(key + "=" + value);

    std::vector<char*> argv, envp;
    for (const auto& word : command) argv.push_back(const_cast<char*>(word.c_str()));
    argv.push_back(nullptr);
    for (const auto& variable : variables) envp.push_back(const_cast<char*>(variable.c_str()));
    envp.push_back(nullptr);

    auto log_path = fs::absolute(log);
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, fs::absolute(folder).c_str());
    posix_spawn_file_actions_addopen(&actions, 1, log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);

    pid_t pid = 0;
    int status = posix_spawnp(&pid, argv[0], &actions, nullptr, argv.data(), envp.data());
    posix_spawn_file_actions_destroy(&actions);
    if (status != 0) {
        auto reason = fmt::format("cannot start {}: {}", command[0], std::strerror(status));
        write_text(log, reason + "\n");
        throw std::runtime_error(fmt::format("{}; log kept in {}", reason, log.string()));
    }

    int wait_status = 0;
    while (waitpid(pid, &wait_status, 0) < 0)
        if (errno != EINTR) throw std::runtime_error(fmt::format("waiting for {} failed", command[0]));

    ProcessResult result;
    result.log = log;
    result.exit_code = WIFEXITED(wait_status) ? WEXITSTATUS(wait_status) : 128 + WTERMSIG(wait_status);
    return result;
}

void run_tool(const std::vector<std::string>& command, const fs::path& folder, const fs::path& log) {
    auto result = run_process(command, folder, log);
    if (result.exit_code != 0)
        throw std::runtime_error(fmt::format("{} exited with {}; log kept in {}", command[0], result.exit_code, log.string()));
}

}  // namespace idle_nadir
