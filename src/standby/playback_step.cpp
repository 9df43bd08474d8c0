#include "standby/playback_step.h"

#include "sim/ngspice.h"
#include "sim/pool.h"

#include <fmt/format.h>

#include <chrono>
#include <memory>
#include <optional>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

// a model load, about 4 ms an op and about 60 ms a transient at the 20 ps step
constexpr double model_load_seconds = 3.4;

struct Group {
    std::string name;
    PlaybackGroup plan;
    std::optional<std::vector<CaseResult>> leakage;
    std::optional<std::vector<CaseResult>> capacitance;
};

}  // namespace

PlaybackStepResult play_back_library(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                     const std::vector<std::string>& netlists, const std::vector<Corner>& corners,
                                     const std::vector<std::string>& model_corners, unsigned workers) {
    PlaybackTemplates templates{read_text(paths.templates() / "playback.sp"),
                                read_text(paths.templates() / "playback_capacitance.sp")};
    auto patterns = read_message_patterns(paths.config() / "ngspice_messages.toml");
    auto runs = paths.runs() / "playback";
    fs::remove_all(runs);
    ResultCache cache(paths.cache(), ngspice_banner(runs));

    // one group of files for each cell, netlist and process
    PlaybackStepResult result;
    std::vector<std::unique_ptr<Group>> groups;
    for (const auto& netlist : netlists)
        for (const auto& cell : cells) {
            auto source = netlist_file(paths, kit, netlist, cell, runs);
            for (const auto& process : processes_of(corners)) {
                std::vector<std::pair<fs::path, Corner>> files;
                for (const auto& corner : corners)
                    if (corner.process == process)
                        files.emplace_back(paths.libraries() / netlist / corner.name / (cell + ".lib"), corner);
                auto group = std::make_unique<Group>();
                group->name = fmt::format("playback {} {} {}", cell, netlist, process);
                try {
                    group->plan = plan_playback(files, kit, source, model_corners);
                } catch (const std::exception& error) {
                    result.errors.push_back(fmt::format("{}: {}", group->name, error.what()));
                    result.unplayed += files.size();
                    continue;
                }
                groups.push_back(std::move(group));
            }
        }

    // a leakage job and a capacitance job for each group; each writes only its own group's slot
    std::vector<Job> jobs;
    for (auto& owned : groups) {
        auto* group = owned.get();
        auto runner_in = [&kit, &cache](const fs::path& folder) {
            return [&kit, &cache, folder](const std::string& name, const std::string& text) {
                return run_ngspice_cached(cache, folder, kit.spinit(), name, text);
            };
        };
        jobs.push_back({group->name, [group, &templates, &patterns, runner_in](const fs::path& folder) {
                            group->leakage = play_leakage(group->plan, templates.leakage, patterns, runner_in(folder));
                        }});
        jobs.back().cost = model_load_seconds + 0.004 * group->plan.leakage.cases.size();
        jobs.push_back({group->name + " capacitance", [group, &templates, &patterns, runner_in](const fs::path& folder) {
                            group->capacitance =
                                play_capacitance(group->plan, templates.capacitance, patterns, runner_in(folder));
                        }});
        jobs.back().cost = model_load_seconds + 0.06 * group->plan.capacitance.cases.size();
    }

    auto start = std::chrono::steady_clock::now();
    for (const auto& error : run_pool(longest_first(jobs), runs, workers))
        result.errors.push_back(fmt::format("{}: {}", error.job, error.message));
    std::chrono::duration<double> wall = std::chrono::steady_clock::now() - start;
    result.pool = pool_summary(jobs.size(), cache.counts(), wall.count());

    // judge each file against the cases of its corner
    for (const auto& group : groups) {
        if (!group->leakage || !group->capacitance) {
            result.unplayed += group->plan.files.size();
            continue;
        }
        try {
            auto played = judge_playback(group->plan, *group->leakage, *group->capacitance);
            result.files.insert(result.files.end(), played.begin(), played.end());
        } catch (const std::exception& error) {
            result.errors.push_back(fmt::format("{}: {}", group->name, error.what()));
            result.unplayed += group->plan.files.size();
        }
    }
    std::sort(result.files.begin(), result.files.end(),
              [](const PlaybackResult& a, const PlaybackResult& b) { return a.file < b.file; });
    return result;
}

}  // namespace idle_nadir
