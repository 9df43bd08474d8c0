#include "standby/playback_step.h"

#include "sim/ngspice.h"
#include "sim/pool.h"

#include <fmt/format.h>

#include <chrono>
#include <mutex>

namespace idle_nadir {

namespace fs = std::filesystem;

PlaybackStepResult play_back_library(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                     const std::vector<std::string>& netlists, const std::vector<Corner>& corners,
                                     unsigned workers) {
    PlaybackTemplates templates{read_text(paths.templates() / "playback.sp"),
                                read_text(paths.templates() / "playback_capacitance.sp")};
    auto patterns = read_message_patterns(paths.config() / "ngspice_messages.toml");
    auto runs = paths.runs() / "playback";
    fs::remove_all(runs);
    ResultCache cache(paths.cache(), ngspice_banner(runs));

    PlaybackStepResult result;
    std::mutex lock;
    std::vector<Job> jobs;
    for (const auto& netlist : netlists)
        for (const auto& cell : cells) {
            auto source = netlist_file(paths, kit, netlist, cell, runs);
            for (const auto& corner : corners) {
                auto file = paths.libraries() / netlist / corner.name / (cell + ".lib");
                jobs.push_back({fmt::format("playback {} {} {}", cell, netlist, corner.name),
                                [=, &kit, &templates, &patterns, &cache, &result, &lock](const fs::path& folder) {
                                    auto runner = [&](const std::string& name, const std::string& text) {
                                        return run_ngspice_cached(cache, folder, kit.spinit(), name, text);
                                    };
                                    auto played = play_back(file, kit, source, corner, templates, patterns, runner);
                                    std::lock_guard<std::mutex> guard(lock);
                                    result.files.push_back(played);
                                }});
            }
        }

    auto start = std::chrono::steady_clock::now();
    for (const auto& error : run_pool(jobs, runs, workers))
        result.errors.push_back(fmt::format("{}: {}", error.job, error.message));
    std::chrono::duration<double> wall = std::chrono::steady_clock::now() - start;
    result.pool = pool_summary(jobs.size(), cache.counts(), wall.count());
    std::sort(result.files.begin(), result.files.end(),
              [](const PlaybackResult& a, const PlaybackResult& b) { return a.file < b.file; });
    return result;
}

}  // namespace idle_nadir
