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

#include <fstream>
#include <sstream>

namespace idle_nadir {

namespace fs = std::filesystem;

char logic_level(double volts, double supply) {
    if (std::fabs(volts) <= 0.1 * supply) return '0';
    if (std::fabs(volts - supply) <= 0.1 * supply) return '1';
    return '?';
}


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
            for (const auto& corner : corners) try {
                if (!cell_problem.empty()) {
                    leave_out(corner, cell_problem);
                    continue;
                }

                // the value of record of every state, which the audit compares too
                auto states = recorded_states(by_process[corner.process], corner, inputs.size(), three_state);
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
                for (std::size_t o = 0; o < outputs.size() && problem.empty(); ++o) {
                    // a disabled output floats, so its level there is no care
                    std::string truth, expected;
                    for (const auto& state : states.states) {
                        const auto* point = state.free_point;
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
                for (const auto& state : states.states) {
                    const auto& levels = state.free_point->levels;
                    if (state.power <= 0.0) view.states.push_back({levels, floor_power(corner.voltage), true});
                    else view.states.push_back({levels, state.power, false});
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
