#include "standby/liberty_step.h"

#include "capacitance/capacitance.h"
#include "kit/lef.h"
#include "kit/verilog.h"
#include "leakage/store.h"
#include "leakage/three_state.h"
#include "liberty/function.h"
#include "liberty/writer.h"
#include "sim/ngspice.h"

#include <fmt/format.h>

#include <fstream>
#include <sstream>

namespace idle_nadir {

namespace fs = std::filesystem;

char logic_level(double volts, double supply) {
    if (std::fabs(volts) <= 0.1 * supply) return '0';
    if (std::fabs(volts - supply) <= 0.1 * supply) return '1';
    return '?';
}

namespace {

// Levels and power of every state at one corner, or the reason there are none
struct CornerStates {
    std::vector<const MeasuredPoint*> by_state;
    std::string error;
};

CornerStates states_at(const Measurement& measurement, const Corner& corner, std::size_t input_count) {
    CornerStates result;
    for (const auto& failure : measurement.failures)
        if (failure.temperature == corner.temperature && failure.voltage == corner.voltage) {
            result.error = "failed point " + failure.describe();
            return result;
        }
    result.by_state.assign(std::size_t(1) << input_count, nullptr);
    for (const auto& point : measurement.points) {
        if (point.temperature != corner.temperature || point.voltage != corner.voltage) continue;
        if (!point.held.empty()) continue;
        if (point.state >= result.by_state.size() || result.by_state[point.state]) {
            result.error = fmt::format("state {} out of range or stored twice", point.state);
            return result;
        }
        result.by_state[point.state] = &point;
    }
    for (std::size_t state = 0; state < result.by_state.size(); ++state)
        if (!result.by_state[state]) {
            result.error = fmt::format("state {} was not measured", state);
            return result;
        }
    return result;
}

}  // namespace

std::string LeftOut::describe() const { return fmt::format("{} {} {} left out: {}", cell, netlist, corner, reason); }

WriteResult write_standby_liberty(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                  const std::string& netlist, const std::vector<Corner>& corners,
                                  const std::string& command) {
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

            auto leave_out = [&](const Corner& corner, const std::string& reason) {
                result.left_out.push_back({cell, netlist, corner.name, reason});
                result.errors.push_back(result.left_out.back().describe());
            };
            for (const auto& corner : corners) try {
                auto states = states_at(by_process[corner.process], corner, inputs.size());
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
                std::string disabling_output;
                std::vector<unsigned> disabled;
                for (std::size_t o = 0; o < outputs.size() && problem.empty(); ++o) {
                    auto off = disabled_states(model[o]);
                    if (!off.empty()) {
                        if (!disabling_output.empty()) {
                            problem = fmt::format("{} and {} are both three-state, and only one is built",
                                                  disabling_output, outputs[o]);
                            break;
                        }
                        disabling_output = outputs[o];
                        disabled = off;
                    }

                    // a disabled output floats, so its level there is no care
                    std::string truth, expected;
                    for (const auto* point : states.by_state) {
                        if (model[o][point->state] == 'z') {
                            truth += '-';
                            expected += '-';
                            continue;
                        }
                        expected += model[o][point->state];
                        char level = logic_level(point->output_voltage[o], corner.voltage);
                        if (level == '?') {
                            problem = fmt::format("{} is {:.4g} V in state {} ({}), not within 10% of a rail",
                                                  outputs[o], point->output_voltage[o], point->state, point->levels);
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
                    std::string three_state;
                    if (!off.empty()) {
                        std::string enable;
                        for (char level : model[o]) enable += level == 'z' ? '1' : '0';
                        three_state = liberty::derive_function(inputs, enable);
                    }
                    view.outputs.push_back({outputs[o], liberty::derive_function(inputs, truth), three_state});
                }

                // disabled states carry the larger held value, once the floating one checks out
                std::map<unsigned, double> held_power;
                if (problem.empty() && !disabling_output.empty()) {
                    auto found = disabled_at(by_process[corner.process], corner.temperature, corner.voltage,
                                             disabling_output, disabled);
                    problem = found.error;
                    for (const auto& state : found.states) {
                        if (auto failure = check_disabled_state(state, corner.voltage)) {
                            problem = *failure;
                            break;
                        }
                        held_power[state.state] = state.written_power();
                    }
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
                for (const auto* point : states.by_state) {
                    auto held = held_power.find(point->state);
                    double power = held == held_power.end() ? point->power : held->second;
                    if (power <= 0.0) view.states.push_back({point->levels, floor_power(corner.voltage), true});
                    else view.states.push_back({point->levels, power, false});
                }

                std::ostringstream text;
                liberty::write_library(text, {netlist, corner, command}, view);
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
