#include "standby/corner_step.h"

#include "capacitance/capacitance.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "standby/liberty_step.h"

#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <mutex>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

constexpr double model_load_seconds = 3.4;

}  // namespace

CapacitanceAtCorner capacitance_at(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                   const std::vector<std::string>& netlists, const Corner& corner, unsigned workers) {
    auto template_text = read_text(paths.templates() / "capacitance.sp");
    auto patterns = read_message_patterns(paths.config() / "ngspice_messages.toml");
    auto runs = paths.runs() / "corner";
    fs::remove_all(runs);
    ResultCache cache(paths.cache(), ngspice_banner(runs));

    CapacitanceAtCorner result;
    std::mutex lock;
    std::vector<Job> jobs;
    for (const auto& netlist : netlists)
        for (const auto& cell : cells) {
            auto name = fmt::format("capacitance {} {} {}", cell, netlist, corner.name);
            try {
                auto file = capacitance_file(paths.store(), netlist, cell, corner.process);
                auto stored = load_capacitance(file);
                bool present = std::any_of(stored.pins.begin(), stored.pins.end(), [&](const PinCapacitance& pin) {
                    return pin.temperature == corner.temperature && pin.voltage == corner.voltage;
                });
                if (present) continue;

                auto source = netlist_file(paths, kit, netlist, cell, runs);
                auto plan = plan_session(kit, cell, source, corner.process, {});
                auto three_state = three_state_outputs(kit, plan, paths.templates(), paths.runs() / "verilog" / cell);
                auto capacitance = plan_capacitance(plan, three_state, {corner});
                jobs.push_back({name, [=, &kit, &patterns, &template_text, &cache, &result, &lock](const fs::path& folder) {
                    auto runner = [&](const std::string& deck_name, const std::string& deck_text) {
                        return run_ngspice_cached(cache, folder, kit.spinit(), deck_name, deck_text);
                    };
                    auto measured = measure_capacitance(capacitance, template_text, patterns, runner);
                    auto merged = load_capacitance(file);
                    merged.pins.insert(merged.pins.end(), measured.pins.begin(), measured.pins.end());
                    merged.failures.insert(merged.failures.end(), measured.failures.begin(), measured.failures.end());
                    for (const auto& [pattern, count] : measured.counted) merged.counted[pattern] += count;
                    merged.sessions += measured.sessions;
                    save_capacitance(file, merged);

                    std::lock_guard<std::mutex> guard(lock);
                    result.sessions += measured.sessions;
                    for (const auto& failure : measured.failures) result.errors.push_back(failure);
                }});
                jobs.back().cost = model_load_seconds + 0.06 * capacitance_points(capacitance).size();
            } catch (const std::exception& error) {
                result.errors.push_back(fmt::format("{}: {}", name, error.what()));
            }
        }

    auto start = std::chrono::steady_clock::now();
    for (const auto& error : run_pool(longest_first(jobs), runs, workers))
        result.errors.push_back(fmt::format("{}: {}", error.job, error.message));
    std::chrono::duration<double> wall = std::chrono::steady_clock::now() - start;
    result.pool = pool_summary(jobs.size(), cache.counts(), wall.count());
    return result;
}

std::vector<Corner> read_model_corners(const fs::path& file) {
    auto corners = read_corners(file);
    for (const auto& corner : corners) {
        auto expected = model_corner_name(corner.process, corner.temperature, corner.voltage);
        if (corner.name != expected)
            throw std::runtime_error(fmt::format("{}: corner {} is {} C and {:g} V at {}, so it is named {}",
                                                 file.string(), corner.name, corner.temperature, corner.voltage,
                                                 corner.process, expected));
    }
    return corners;
}

}  // namespace idle_nadir
