#include "standby/model_step.h"

#include "leakage/store.h"
#include "sim/ngspice.h"
#include "sim/pool.h"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <chrono>
#include <mutex>
#include <set>

namespace idle_nadir {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr double model_load_seconds = 3.4;

json error_json(const PointError& error) {
    return {{"temperature", error.temperature}, {"voltage", error.voltage}, {"state", error.state},
            {"levels", error.levels}, {"condition", static_cast<int>(error.condition)},
            {"model_watt", error.model_watt}, {"direct_watt", error.direct_watt}, {"relative", error.relative},
            {"share", error.share}, {"extrapolated", error.extrapolated}};
}

PointError error_of(const json& entry) {
    PointError error;
    error.temperature = entry.at("temperature");
    error.voltage = entry.at("voltage");
    error.state = entry.at("state");
    error.levels = entry.at("levels");
    int condition = entry.at("condition");
    if (condition < 0 || condition > 2) throw std::runtime_error(fmt::format("condition {} is unknown", condition));
    error.condition = static_cast<Condition>(condition);
    error.model_watt = entry.at("model_watt");
    error.direct_watt = entry.at("direct_watt");
    error.relative = entry.at("relative");
    error.share = entry.at("share");
    error.extrapolated = entry.at("extrapolated");
    return error;
}

bool measured_at(const Measurement& measurement, const GridPoint& point) {
    return std::any_of(measurement.points.begin(), measurement.points.end(), [&](const MeasuredPoint& measured) {
        return measured.temperature == point.first && measured.voltage == point.second;
    });
}

std::vector<double> added(const std::vector<double>& before, const std::vector<double>& after) {
    std::vector<double> values;
    for (double value : after)
        if (std::find(before.begin(), before.end(), value) == before.end()) values.push_back(value);
    return values;
}

}  // namespace

ModelPlan read_model_plan(const ProjectPaths& paths) {
    ModelPlan plan;
    plan.grid = read_grid_axes(paths.config() / "grid.toml");
    plan.unseen = read_unseen_points(paths.config() / "unseen.toml", plan.grid);
    return plan;
}

std::vector<GridPoint> session_points(const ModelPlan& plan) {
    auto points = grid_points(plan.grid.temperatures, plan.grid.voltages);
    for (const auto& point : midpoints(plan.grid.temperatures, plan.grid.voltages)) points.push_back(point);
    for (const auto& point : plan.unseen) points.push_back(point);
    return points;
}

fs::path model_record_file(const fs::path& store, const std::string& netlist, const std::string& cell,
                           const std::string& process) {
    return store / netlist / cell / (process + ".grid.json");
}

void save_model_record(const fs::path& file, const ModelRecord& record) {
    json rounds = json::array();
    for (const auto& round : record.rounds) {
        json misses = json::array();
        for (const auto& miss : round.misses) misses.push_back(error_json(miss));
        rounds.push_back({{"round", round.round}, {"midpoints", round.midpoints}, {"misses", misses},
                          {"added_temperatures", round.added_temperatures},
                          {"added_voltages", round.added_voltages}});
    }
    json document = {{"temperatures", record.temperatures}, {"voltages", record.voltages}, {"rounds", rounds}};
    if (record.worst_midpoint) document["worst_midpoint"] = error_json(*record.worst_midpoint);
    write_text(file, document.dump(1) + "\n");
}

ModelRecord load_model_record(const fs::path& file) {
    if (!fs::exists(file)) throw std::runtime_error(fmt::format("{}: no model grid stored", file.string()));
    ModelRecord record;
    try {
        auto document = json::parse(read_text(file));
        record.temperatures = document.at("temperatures").get<std::vector<double>>();
        record.voltages = document.at("voltages").get<std::vector<double>>();
        for (const auto& entry : document.at("rounds")) {
            RefinementRound round;
            round.round = entry.at("round");
            round.midpoints = entry.at("midpoints");
            for (const auto& miss : entry.at("misses")) round.misses.push_back(error_of(miss));
            round.added_temperatures = entry.at("added_temperatures").get<std::vector<double>>();
            round.added_voltages = entry.at("added_voltages").get<std::vector<double>>();
            record.rounds.push_back(round);
        }
        if (document.contains("worst_midpoint")) record.worst_midpoint = error_of(document.at("worst_midpoint"));
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{}: garbled model grid: {}", file.string(), error.what()));
    }
    if (record.temperatures.size() < 2 || record.voltages.size() < 2)
        throw std::runtime_error(fmt::format("{}: an axis of fewer than two values", file.string()));
    return record;
}

CellShape cell_shape(const ProjectPaths& paths, const Kit& kit, const std::string& cell, const std::string& netlist) {
    auto source = netlist_file(paths, kit, netlist, cell, paths.runs());
    auto plan = plan_session(kit, cell, source, "tt", {});
    return {plan.inputs.size(), three_state_outputs(kit, plan, paths.templates(), paths.runs() / "verilog" / cell)};
}

CellModel load_cell_model(const ProjectPaths& paths, const Measurement& measurement, const std::string& cell,
                          const std::string& netlist, const std::string& process, const CellShape& shape) {
    auto record = load_model_record(model_record_file(paths.store(), netlist, cell, process));
    return fit_cell_model(measurement, cell, netlist, process, record.temperatures, record.voltages,
                          shape.input_count, shape.three_state);
}

RefineResult refine_models(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                           const std::vector<std::string>& netlists, const std::vector<std::string>& processes,
                           const ModelPlan& plan, unsigned workers) {
    auto template_text = read_text(paths.templates() / "leakage.sp");
    auto patterns = read_message_patterns(paths.config() / "ngspice_messages.toml");
    auto runs = paths.runs() / "refine";
    fs::remove_all(runs);
    ResultCache cache(paths.cache(), ngspice_banner(runs));

    RefineResult result;
    std::mutex lock;
    std::vector<Job> jobs;
    for (const auto& netlist : netlists)
        for (const auto& cell : cells) {
            auto source = netlist_file(paths, kit, netlist, cell, runs);
            CellShape shape;
            try {
                shape = cell_shape(paths, kit, cell, netlist);
            } catch (const std::exception& error) {
                result.errors.push_back(fmt::format("model {} {}: {}", cell, netlist, error.what()));
                continue;
            }
            for (const auto& process : processes) {
                auto name = fmt::format("model {} {} {}", cell, netlist, process);
                jobs.push_back({name, [=, &paths, &kit, &plan, &patterns, &template_text, &cache, &result,
                                       &lock](const fs::path& folder) {
                    auto runner = [&](const std::string& deck_name, const std::string& deck_text) {
                        return run_ngspice_cached(cache, folder, kit.spinit(), deck_name, deck_text);
                    };
                    auto store = store_file(paths.store(), netlist, cell, process);
                    auto measurement = load_measurement(store);
                    ModelRecord record{plan.grid.temperatures, plan.grid.voltages, {}, {}};
                    int sessions = 0;
                    for (int round = 1;; ++round) {
                        auto model = fit_cell_model(measurement, cell, netlist, process, record.temperatures,
                                                    record.voltages, shape.input_count, shape.three_state);
                        auto centres = midpoints(record.temperatures, record.voltages);
                        auto comparison = compare_with_direct(model, measurement, centres, shape.three_state,
                                                              ModelBound{}.half());
                        RefinementRound checked{round, centres.size(), comparison.misses(), {}, {}};
                        record.worst_midpoint = comparison.worst();
                        if (checked.misses.empty() || round > refinement_rounds) {
                            record.rounds.push_back(checked);
                            break;
                        }

                        // the missed midpoints join the axes, and every new point runs in one session
                        auto [temperatures, voltages] =
                            refined_axes(record.temperatures, record.voltages, checked.misses);
                        checked.added_temperatures = added(record.temperatures, temperatures);
                        checked.added_voltages = added(record.voltages, voltages);
                        record.rounds.push_back(checked);
                        record.temperatures = temperatures;
                        record.voltages = voltages;

                        std::vector<GridPoint> fresh;
                        for (const auto& list : {grid_points(temperatures, voltages), midpoints(temperatures, voltages)})
                            for (const auto& point : list)
                                if (!measured_at(measurement, point) &&
                                    std::find(fresh.begin(), fresh.end(), point) == fresh.end())
                                    fresh.push_back(point);
                        auto session = plan_session(kit, cell, source, process, {});
                        session.points = full_plan(session.inputs.size(), fresh);
                        session.label = fmt::format("refine{}", round);
                        auto more = measure(leakage_session(session, shape.three_state), template_text, patterns, runner);
                        sessions += more.sessions;
                        if (!more.failures.empty())
                            throw std::runtime_error(fmt::format("refinement round {}: {}", round,
                                                                 more.failures.front().describe()));
                        append_measurement(measurement, more);
                        measurement.finished_utc = utc_now();
                        save_measurement(store, measurement);
                    }
                    save_model_record(model_record_file(paths.store(), netlist, cell, process), record);

                    std::lock_guard<std::mutex> guard(lock);
                    result.sessions += sessions;
                    result.records.emplace_back(fmt::format("{} {} {}", cell, netlist, process), record);
                    if (!record.rounds.back().misses.empty())
                        result.errors.push_back(fmt::format("{}: a midpoint still misses half the model's bound after "
                                                            "{} rounds of refinement: {}",
                                                            name, refinement_rounds, record.worst_midpoint->describe()));
                }});
                jobs.back().cost = 1.0;
            }
        }

    auto start = std::chrono::steady_clock::now();
    for (const auto& error : run_pool(longest_first(jobs), runs, workers))
        result.errors.push_back(fmt::format("{}: {}", error.job, error.message));
    std::chrono::duration<double> wall = std::chrono::steady_clock::now() - start;
    result.pool = pool_summary(jobs.size(), cache.counts(), wall.count());
    return result;
}

UnseenResult judge_unseen(const CellModel& model, const Measurement& measurement, const CellShape& shape,
                          const ModelPlan& plan) {
    UnseenResult result{model.cell, model.netlist, model.process, 0, {}, {}, {}};
    try {
        // refinement adds midpoints only, but a point on the model's axes would no longer be unseen
        for (const auto& [temperature, voltage] : plan.unseen)
            if (std::count(model.temperatures.begin(), model.temperatures.end(), temperature) ||
                std::count(model.voltages.begin(), model.voltages.end(), voltage))
                throw std::runtime_error(fmt::format("unseen point {:g} C, {:g} V lies on the model's grid",
                                                     temperature, voltage));
        auto comparison = compare_with_direct(model, measurement, plan.unseen, shape.three_state, ModelBound{});
        result.compared = comparison.errors.size();
        result.worst = comparison.worst();
        result.misses = comparison.misses();
    } catch (const std::exception& error) {
        result.error = error.what();
    }
    return result;
}

}  // namespace idle_nadir
