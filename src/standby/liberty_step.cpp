#include "standby/liberty_step.h"

#include "capacitance/capacitance.h"
#include "kit/lef.h"
#include "kit/verilog.h"
#include "leakage/recorded.h"
#include "leakage/store.h"
#include "leakage/three_state.h"
#include "liberty/function.h"
#include "liberty/writer.h"
#include "sim/ngspice.h"

#include <fmt/format.h>

#include <cmath>
#include <fstream>
#include <optional>
#include <regex>
#include <sstream>

namespace idle_nadir {

namespace fs = std::filesystem;

char logic_level(double volts, double supply) {
    if (std::fabs(volts) <= 0.1 * supply) return '0';
    if (std::fabs(volts - supply) <= 0.1 * supply) return '1';
    return '?';
}

std::string model_corner_name(const std::string& process, double temperature, double voltage, const ModelRange& range) {
    auto digits = [](double value, int width) {
        double whole = std::floor(value + 1e-9);
        std::string text = fmt::format("{:0{}d}", static_cast<long>(whole), width);
        double rest = value - whole;
        if (rest > 1e-9) {
            auto decimals = fmt::format("{:.6f}", rest).substr(2);
            while (!decimals.empty() && decimals.back() == '0') decimals.pop_back();
            text += "p" + decimals;
        }
        return text;
    };
    auto name = fmt::format("{}_{}C_", process, temperature < 0 ? "n" + digits(-temperature, 2) : digits(temperature, 3));
    auto volts = fmt::format("{:.6f}", voltage);
    auto point = volts.find('.');
    auto decimals = volts.substr(point + 1);
    while (decimals.size() > 2 && decimals.back() == '0') decimals.pop_back();
    name += volts.substr(0, point) + "v" + decimals;

    auto parsed = parse_corner_name(name);
    if (!parsed || std::fabs(parsed->temperature - temperature) > 1e-9 || std::fabs(parsed->voltage - voltage) > 1e-9)
        throw std::runtime_error(fmt::format("corner {:g} C, {:g} V cannot be named exactly (as {})", temperature,
                                             voltage, name));
    if (range.extrapolated(temperature, voltage)) name += "_extrapolated";
    return name;
}

std::optional<Corner> parse_corner_name(const std::string& name) {
    static const std::regex pattern(R"(^([a-z]+)_(n?)([0-9]+)(?:p([0-9]+))?C_([0-9]+)v([0-9]+)(?:_extrapolated)?$)");
    std::smatch match;
    if (!std::regex_match(name, match, pattern)) return std::nullopt;
    double temperature = std::stod(match[3].str() + (match[4].matched ? "." + match[4].str() : ""));
    if (match[2].matched && !match[2].str().empty()) temperature = -temperature;
    double voltage = std::stod(match[5].str() + "." + match[6].str());
    return Corner{name, match[1].str(), temperature, voltage};
}

std::string model_comment(const CellModel& model, const Corner& corner) {
    bool on_grid = std::count(model.temperatures.begin(), model.temperatures.end(), corner.temperature) &&
                   std::count(model.voltages.begin(), model.voltages.end(), corner.voltage);
    ModelRange range;
    if (range.extrapolated(corner.temperature, corner.voltage))
        return fmt::format("Leakage from the state-resolved model, extrapolated outside its grid of {:g} to {:g} C "
                           "and {:.2f} to {:.2f} V with the residual held at its edge, and no run at this corner. "
                           "Pin capacitance from our run at this corner.",
                           range.temperature_low, range.temperature_high, range.voltage_low, range.voltage_high);
    if (on_grid)
        return "Leakage from the state-resolved model at one of its grid points, where it returns our measurement.";
    return "Leakage from the state-resolved model between its grid points, with no run at this corner, within "
           "its bound of 5% or 0.5 pA times the supply. Pin capacitance from our run at this corner.";
}

WriteResult write_standby_liberty(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                  const std::string& netlist, const std::vector<Corner>& corners,
                                  const std::string& command, const ModelPlan* model_plan) {
    WriteResult result;
    for (const auto& cell : cells) {
        for (const auto& corner : corners) fs::remove(paths.libraries() / netlist / corner.name / (cell + ".lib"));

        try {
            auto macro = read_lef_macro(kit.hd_lef(), cell);
            std::map<std::string, Measurement> by_process;
            std::map<std::string, CapacitanceMeasurement> loads_by_process;
            for (const auto& process : processes_of(corners)) {
                by_process[process] = load_measurement(store_file(paths.store(), netlist, cell, process));
                loads_by_process[process] = load_capacitance(capacitance_file(paths.store(), netlist, cell, process));
            }

            const auto& first = by_process.begin()->second;
            if (first.points.empty()) throw std::runtime_error("no point stored");
            auto inputs = first.points.front().inputs;
            auto outputs = first.points.front().outputs;
            auto model = verilog_truth_table(kit, cell, inputs, outputs, paths.templates(),
                                             paths.runs() / "verilog" / cell);

            // the three-state output, from the kit's Verilog model
            std::string cell_problem, disabling_output;
            ThreeStateOutputs three_state;
            for (std::size_t o = 0; o < outputs.size(); ++o) {
                auto off = disabled_states(model[o]);
                if (off.empty()) continue;
                if (!disabling_output.empty())
                    cell_problem = fmt::format("{} and {} are both three-state, and only one is built",
                                               disabling_output, outputs[o]);
                disabling_output = outputs[o];
                three_state.emplace_back(outputs[o], off);
            }

            auto leave_out = [&](const Corner& corner, const std::string& reason) {
                result.errors.push_back(fmt::format("{} {} {} left out: {}", cell, netlist, corner.name, reason));
            };

            // the model of each process, once it meets its bound at the unseen points
            std::map<std::string, std::optional<CellModel>> models;
            std::map<std::string, std::string> model_problems;
            if (model_plan) {
                CellShape shape{inputs.size(), three_state};
                for (const auto& process : processes_of(corners)) try {
                    auto model = load_cell_model(paths, by_process[process], cell, netlist, process, shape);
                    auto unseen = judge_unseen(model, by_process[process], shape, *model_plan);
                    if (!unseen.error.empty()) throw std::runtime_error("unseen points: " + unseen.error);
                    if (!unseen.misses.empty())
                        throw std::runtime_error(fmt::format("the model misses {} of {} values at the unseen points, "
                                                             "worst {}", unseen.misses.size(), unseen.compared,
                                                             unseen.worst->describe()));
                    models[process] = std::move(model);
                } catch (const std::exception& error) {
                    model_problems[process] = error.what();
                }
            }
            for (const auto& corner : corners) try {
                if (!cell_problem.empty()) {
                    leave_out(corner, cell_problem);
                    continue;
                }

                if (model_problems.count(corner.process)) {
                    leave_out(corner, model_problems[corner.process]);
                    continue;
                }
                const CellModel* cell_model = model_plan ? &*models[corner.process] : nullptr;

                // the value of record of every state, which the audit compares too. A corner that the model
                // writes off the grid has no run of its own, so every grid point shows the levels there.
                const auto& measurement = by_process[corner.process];
                std::vector<RecordedCorner> level_sources;
                auto states = recorded_states(measurement, corner, inputs.size(), three_state);
                bool measured_here = std::any_of(measurement.points.begin(), measurement.points.end(),
                                                 [&](const MeasuredPoint& point) {
                                                     return point.temperature == corner.temperature &&
                                                            point.voltage == corner.voltage;
                                                 });
                if (cell_model && !measured_here) {
                    for (const auto& [temperature, voltage] : grid_points(cell_model->temperatures, cell_model->voltages)) {
                        Corner grid{corner.name, corner.process, temperature, voltage};
                        level_sources.push_back(
                            recorded_states(measurement, grid, inputs.size(), three_state, false, false));
                        if (!level_sources.back().error.empty()) {
                            states.error = fmt::format("grid point {:g} C, {:g} V: {}", temperature, voltage,
                                                       level_sources.back().error);
                            break;
                        }
                    }
                    if (level_sources.back().error.empty()) states.error.clear();
                } else {
                    level_sources.push_back(states);
                }
                if (!states.error.empty()) {
                    leave_out(corner, states.error);
                    continue;
                }

                // output levels, then the function they show
                liberty::CellView view;
                view.name = cell;
                view.area_um2 = macro.area_um2();
                view.inputs = inputs;
                std::string problem;
                for (const auto& source : level_sources)
                for (std::size_t o = 0; o < outputs.size() && problem.empty(); ++o) {
                    // a disabled output floats, so its level there is no care
                    std::string truth, expected;
                    for (const auto& state : source.states) {
                        const auto* point = state.free_point;
                        if (model[o][point->state] == 'z') {
                            truth += '-';
                            expected += '-';
                            continue;
                        }
                        expected += model[o][point->state];
                        char level = logic_level(point->output_voltage[o], point->voltage);
                        if (level == '?') {
                            problem = fmt::format("{} is {:.4g} V in state {} ({}) at {:g} C and {:g} V, not within "
                                                  "10% of a rail", outputs[o], point->output_voltage[o], point->state,
                                                  point->levels, point->temperature, point->voltage);
                            break;
                        }
                        truth += level;
                    }
                    if (!problem.empty()) break;
                    if (truth != expected) {
                        problem = fmt::format("{} measured as {} but the kit's Verilog model gives {}", outputs[o],
                                              truth, model[o]);
                        break;
                    }
                    if (&source != &level_sources.front()) continue;
                    std::string enabled;
                    if (outputs[o] == disabling_output) {
                        std::string enable;
                        for (char level : model[o]) enable += level == 'z' ? '1' : '0';
                        enabled = liberty::derive_function(inputs, enable);
                    }
                    view.outputs.push_back({outputs[o], liberty::derive_function(inputs, truth), enabled});
                }

                // capacitance of every input and three-state output at this corner
                std::vector<std::string> loaded = inputs;
                if (!disabling_output.empty()) loaded.push_back(disabling_output);
                for (const auto& pin : loaded) {
                    if (!problem.empty()) break;
                    const PinCapacitance* found = nullptr;
                    for (const auto& entry : loads_by_process[corner.process].pins)
                        if (entry.pin == pin && entry.temperature == corner.temperature && entry.voltage == corner.voltage) {
                            if (found) problem = fmt::format("capacitance of {} stored twice", pin);
                            found = &entry;
                        }
                    if (!found && problem.empty()) problem = fmt::format("no capacitance of {} was measured", pin);
                    if (found) view.loads[pin] = {found->rise_farad, found->fall_farad};
                }
                if (!problem.empty()) {
                    leave_out(corner, problem);
                    continue;
                }
                // a solve at or below zero lies within the floor of zero, and carries the floor as its bound
                for (const auto& state : level_sources.front().states) {
                    const auto& levels = state.free_point->levels;
                    if (measured_here && state.power <= 0.0)
                        view.states.push_back({levels, floor_power(corner.voltage), true});
                    else if (cell_model)
                        view.states.push_back(
                            {levels, cell_model->written(state.state, corner.temperature, corner.voltage).power, false});
                    else if (state.power <= 0.0) view.states.push_back({levels, floor_power(corner.voltage), true});
                    else view.states.push_back({levels, state.power, false});
                }

                std::ostringstream text;
                liberty::write_library(text, {netlist, corner, command, cell_model ? model_comment(*cell_model, corner) : ""},
                                       view);
                auto file = paths.libraries() / netlist / corner.name / (cell + ".lib");
                write_text(file, text.str());
                result.written.push_back(file.string());
            } catch (const std::exception& error) {
                // a value that the writer refuses leaves out this corner only
                leave_out(corner, error.what());
            }
        } catch (const std::exception& error) {
            result.errors.push_back(fmt::format("{} {}: {}", cell, netlist, error.what()));
        }
    }
    return result;
}

}  // namespace idle_nadir
