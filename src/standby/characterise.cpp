#include "standby/characterise.h"

#include "capacitance/capacitance.h"
#include "kit/lef.h"
#include "kit/verilog.h"
#include "leakage/store.h"
#include "leakage/three_state.h"
#include "netlist/subckt.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "standby/extract_step.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <chrono>
#include <ctime>
#include <map>
#include <mutex>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

// one load of the combined model library, from the session benchmark in doc/performance.md
constexpr double model_load_seconds = 3.4;

}  // namespace

std::vector<std::string> read_cell_list(const fs::path& file, const std::string& table_name) {
    toml::table table;
    try {
        table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }
    auto* list = table[table_name]["cells"].as_array();
    if (!list || list->empty()) throw std::runtime_error(fmt::format("{}: [{}] has no cells", file.string(), table_name));
    std::vector<std::string> cells;
    for (auto& node : *list) {
        auto cell = node.value<std::string>();
        if (!cell) throw std::runtime_error(fmt::format("{}: a cell name is not a string", file.string()));
        cells.push_back(*cell);
    }
    return cells;
}

NetlistFile netlist_file(const ProjectPaths& paths, const Kit& kit, const std::string& netlist,
                         const std::string& cell, const fs::path& run_root) {
    if (netlist == "plain") return {netlist, kit.hd_netlist(), kit.deck_path(kit.hd_netlist())};
    if (netlist != "extracted")
        throw std::runtime_error(fmt::format("netlist '{}' is unknown; it is plain or extracted", netlist));

    auto file = extracted_netlist(paths, cell);
    auto run_folder = fs::absolute(run_root / "worker").lexically_normal();
    return {netlist, file, fs::absolute(file).lexically_normal().lexically_relative(run_folder).generic_string()};
}

SessionPlan plan_session(const Kit& kit, const std::string& cell, const NetlistFile& netlist,
                         const std::string& process, const std::vector<Corner>& corners,
                         const std::vector<std::pair<double, double>>& further) {
    auto subckt = read_subckt(netlist.file, cell);
    auto macro = read_lef_macro(kit.hd_lef(), cell);

    // states are numbered in the plain netlist's port order, so that both netlists share them
    auto plain = netlist.netlist == "plain" ? subckt : read_subckt(kit.hd_netlist(), cell);
    auto sorted = [](std::vector<std::string> names) { std::sort(names.begin(), names.end()); return names; };
    if (sorted(plain.ports) != sorted(subckt.ports))
        throw std::runtime_error(fmt::format("{}: the ports of {} differ from the plain netlist's", cell,
                                             netlist.file.string()));

    SessionPlan plan;
    plan.cell = cell;
    plan.netlist = netlist.netlist;
    plan.process = process;
    plan.models = kit.deck_path(kit.models());
    plan.netlist_file = netlist.deck_path;
    plan.ports = subckt.ports;

    for (const auto& supply : supply_names())
        if (std::find(plan.ports.begin(), plan.ports.end(), supply) == plan.ports.end())
            throw std::runtime_error(fmt::format("{}: no {} port", cell, supply));

    for (const auto& port : plain.ports) {
        if (std::find(supply_names().begin(), supply_names().end(), port) != supply_names().end()) continue;
        auto pin = std::find_if(macro.pins.begin(), macro.pins.end(), [&](const LefPin& p) { return p.name == port; });
        if (pin == macro.pins.end())
            throw std::runtime_error(fmt::format("{}: port {} is not a pin of the LEF macro", cell, port));
        if (pin->direction == "INPUT") plan.inputs.push_back(port);
        else if (pin->direction == "OUTPUT") plan.outputs.push_back(port);
        else throw std::runtime_error(fmt::format("{}: pin {} has direction {}", cell, port, pin->direction));
    }
    if (plan.inputs.empty() || plan.outputs.empty())
        throw std::runtime_error(fmt::format("{}: no input or no output pin", cell));

    std::vector<std::pair<double, double>> points;
    for (const auto& corner : corners)
        if (corner.process == process) points.emplace_back(corner.temperature, corner.voltage);
    for (const auto& point : further)
        if (std::find(points.begin(), points.end(), point) == points.end()) points.push_back(point);
    plan.points = full_plan(plan.inputs.size(), points);
    for (const auto& device : subckt.devices) {
        if (device.nodes.size() != 4)
            throw std::runtime_error(fmt::format("{}: device {} has {} terminals, not four", cell, device.name,
                                                 device.nodes.size()));
        plan.devices.push_back({device.name, device.model, {device.nodes[0], device.nodes[1], device.nodes[2], device.nodes[3]}});
    }
    return plan;
}

void mark_breakdown(SessionPlan& plan, const std::vector<Corner>& breakdown) {
    for (const auto& corner : breakdown) {
        if (corner.process != plan.process) continue;
        bool found = false;
        for (auto& point : plan.points)
            if (point.temperature == corner.temperature && point.voltage == corner.voltage) point.breakdown = found = true;
        if (!found)
            throw std::runtime_error(fmt::format("{} {}: breakdown corner {} is not a point of the session", plan.cell,
                                                 plan.netlist, corner.name));
    }
}

CharacteriseResult characterise(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                const std::vector<std::string>& netlists, const std::vector<Corner>& written,
                                const std::vector<Corner>& audited, const ModelSessions& model,
                                const std::vector<Corner>& breakdown, unsigned workers) {
    auto corners = merge_corners(written, audited);
    auto template_text = read_text(paths.templates() / "leakage.sp");
    auto capacitance_template = read_text(paths.templates() / "capacitance.sp");
    auto patterns = read_message_patterns(paths.config() / "ngspice_messages.toml");

    fs::remove_all(paths.runs());
    auto simulator = ngspice_version(paths.runs());
    ResultCache cache(paths.cache(), ngspice_banner(paths.runs()));

    CharacteriseResult result;
    std::mutex lock;
    std::vector<Job> jobs;
    std::map<std::string, ThreeStateOutputs> three_state_of;
    for (const auto& netlist : netlists) {
        for (const auto& cell : cells) {
            auto source = netlist_file(paths, kit, netlist, cell, paths.runs());
            std::vector<SessionPlan> plans;
            for (const auto& process : processes_of(corners)) {
                bool gridded = std::count(model.processes.begin(), model.processes.end(), process) > 0;
                plans.push_back(plan_session(kit, cell, source, process, corners,
                                             gridded ? model.points : std::vector<std::pair<double, double>>{}));
                mark_breakdown(plans.back(), breakdown);
            }

            // three-state outputs, once a cell, since both netlists share the state numbering
            if (!three_state_of.count(cell))
                three_state_of[cell] = three_state_outputs(kit, plans.front(), paths.templates(),
                                                           paths.runs() / "verilog" / cell);
            const auto three_state = three_state_of[cell];

            for (const auto& plan : plans) {
                const auto& process = plan.process;
                auto name = fmt::format("{} {} {}", cell, netlist, process);
                jobs.push_back({name, [=, &paths, &kit, &patterns, &template_text, &cache, &result,
                                       &lock](const fs::path& folder) {
                    auto runner = [&](const std::string& deck_name, const std::string& deck_text) {
                        return run_ngspice_cached(cache, folder, kit.spinit(), deck_name, deck_text);
                    };
                    auto measurement = measure(leakage_session(plan, three_state), template_text, patterns, runner);
                    measurement.simulator = simulator;
                    measurement.finished_utc = utc_now();
                    save_measurement(store_file(paths.store(), netlist, cell, process), measurement);

                    std::lock_guard<std::mutex> guard(lock);
                    result.sessions += measurement.sessions;
                    for (const auto& failure : measurement.failures) result.errors.push_back(failure.describe());
                }});
                // a model load per session, and about 4 ms per point
                jobs.back().cost = model_load_seconds + 0.004 * plan.points.size();

                // a process that is only audited gets no Liberty, so it needs no capacitance
                auto capacitance = plan_capacitance(plan, three_state, merge_corners(written, model.corners));
                if (capacitance.corners.empty()) continue;
                jobs.push_back({name + " capacitance", [=, &paths, &kit, &patterns, &capacitance_template, &cache,
                                                        &result, &lock](const fs::path& folder) {
                    auto runner = [&](const std::string& deck_name, const std::string& deck_text) {
                        return run_ngspice_cached(cache, folder, kit.spinit(), deck_name, deck_text);
                    };
                    auto measurement = measure_capacitance(capacitance, capacitance_template, patterns, runner);
                    measurement.simulator = simulator;
                    save_capacitance(capacitance_file(paths.store(), netlist, cell, process), measurement);

                    std::lock_guard<std::mutex> guard(lock);
                    result.sessions += measurement.sessions;
                    for (const auto& failure : measurement.failures) result.errors.push_back(failure);
                }});
                // a model load, and about 60 ms per transient at the 20 ps step
                jobs.back().cost = model_load_seconds + 0.06 * capacitance_points(capacitance).size();
            }
        }
    }

    // clear old results, so a failed job leaves no stale file behind
    for (const auto& netlist : netlists)
        for (const auto& cell : cells) fs::remove_all(paths.store() / netlist / cell);

    auto start = std::chrono::steady_clock::now();
    for (const auto& error : run_pool(longest_first(jobs), paths.runs(), workers))
        result.errors.push_back(fmt::format("{}: {}", error.job, error.message));
    std::chrono::duration<double> wall = std::chrono::steady_clock::now() - start;
    result.pool = pool_summary(jobs.size(), cache.counts(), wall.count());
    return result;
}

ThreeStateOutputs three_state_outputs(const Kit& kit, const SessionPlan& plan, const fs::path& templates,
                                      const fs::path& folder) {
    ThreeStateOutputs three_state;
    auto truth = verilog_truth_table(kit, plan.cell, plan.inputs, plan.outputs, templates, folder);
    for (std::size_t o = 0; o < plan.outputs.size(); ++o) {
        auto disabled = disabled_states(truth[o]);
        if (!disabled.empty()) three_state.emplace_back(plan.outputs[o], disabled);
    }
    return three_state;
}

SessionPlan leakage_session(const SessionPlan& plan, const ThreeStateOutputs& three_state) {
    if (three_state.size() > 1)
        throw std::runtime_error(fmt::format("{}: {} three-state outputs, where one is measured", plan.cell,
                                             three_state.size()));
    if (three_state.empty()) return plan;
    return three_state_plan(plan, three_state[0].first, three_state[0].second);
}

CapacitancePlan plan_capacitance(const SessionPlan& plan,
                                 const ThreeStateOutputs& three_state,
                                 const std::vector<Corner>& corners) {
    CapacitancePlan capacitance;
    capacitance.cell = plan.cell;
    capacitance.netlist = plan.netlist;
    capacitance.process = plan.process;
    capacitance.models = plan.models;
    capacitance.netlist_file = plan.netlist_file;
    capacitance.ports = plan.ports;
    capacitance.inputs = plan.inputs;
    capacitance.outputs = plan.outputs;
    for (std::size_t i = 0; i < plan.inputs.size(); ++i)
        capacitance.pins.push_back({plan.inputs[i], every_side_state(plan.inputs.size(), i)});
    for (const auto& [output, disabled] : three_state) capacitance.pins.push_back({output, disabled});
    for (const auto& corner : corners)
        if (corner.process == plan.process) capacitance.corners.emplace_back(corner.temperature, corner.voltage);
    return capacitance;
}

}  // namespace idle_nadir
