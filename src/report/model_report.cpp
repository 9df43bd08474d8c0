#include "report/model_report.h"

#include "leakage/recorded.h"
#include "leakage/store.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>

namespace idle_nadir {

namespace {

std::string short_cell(const std::string& cell) {
    const std::string prefix = "sky130_fd_sc_hd__";
    return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

std::string values_text(const std::vector<double>& values, const std::string& unit) {
    if (values.empty()) return "";
    std::string text;
    for (double value : values) text += fmt::format("{}{:g}", text.empty() ? "" : ", ", value);
    return text + " " + unit;
}

std::string point_text(const PointError& error) {
    return fmt::format("state {} ({}){} at {:g} C, {:g} V", error.state, error.levels,
                       error.condition == Condition::free ? "" : ", " + condition_name(error.condition),
                       error.temperature, error.voltage);
}

}  // namespace

ModelReport model_report(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                         const std::vector<std::string>& netlists, const ModelPlan& plan, const std::string& command) {
    ModelReport report;
    std::string residuals, refinement, unseen, floating;
    std::set<std::string> finished;
    std::size_t models = 0, passed = 0, added_rounds = 0;
    double worst_share = 0.0;
    std::string worst_where;

    for (const auto& netlist : netlists)
        for (const auto& cell : cells) {
            CellShape shape;
            try {
                shape = cell_shape(paths, kit, cell, netlist);
            } catch (const std::exception& error) {
                report.failures.push_back(fmt::format("model {} {}: {}", cell, netlist, error.what()));
                continue;
            }
            for (const auto& process : plan.grid.processes) {
                auto name = fmt::format("{} {} {}", cell, netlist, process);
                ++models;
                try {
                    auto measurement = load_measurement(store_file(paths.store(), netlist, cell, process));
                    auto model = load_cell_model(paths, measurement, cell, netlist, process, shape);
                    auto record = load_model_record(model_record_file(paths.store(), netlist, cell, process));
                    finished.insert(measurement.finished_utc);

                    // the separation terms alone over the grid
                    auto largest = model.largest_residual();
                    std::string levels;
                    for (const auto& fitted : model.fitted)
                        if (fitted.state == largest.state) levels = fitted.levels;
                    residuals += fmt::format("| {} | {} | {} | {} | {} | {:.3f} | {:.2f} | {} ({}){} |\n", short_cell(cell),
                                             netlist, process, model.fitted.size(), model.floor_values, largest.value,
                                             std::exp(largest.value), largest.state, levels,
                                             largest.condition == Condition::free
                                                 ? ""
                                                 : ", " + condition_name(largest.condition));

                    // refinement rounds
                    std::vector<double> temperatures, voltages;
                    std::size_t missed = 0;
                    for (const auto& round : record.rounds) {
                        temperatures.insert(temperatures.end(), round.added_temperatures.begin(),
                                            round.added_temperatures.end());
                        voltages.insert(voltages.end(), round.added_voltages.begin(), round.added_voltages.end());
                        if (!round.added_temperatures.empty() || !round.added_voltages.empty()) {
                            missed += round.misses.size();
                            ++added_rounds;
                        }
                    }
                    std::string worst_mid = record.worst_midpoint
                                                ? fmt::format("{}, {:+.2f}%, {:.2f} of half the bound",
                                                              point_text(*record.worst_midpoint),
                                                              100 * record.worst_midpoint->relative,
                                                              record.worst_midpoint->share)
                                                : "none";
                    refinement += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {}x{} | {} |\n", short_cell(cell),
                                              netlist, process, record.rounds.size(), missed,
                                              temperatures.empty() ? "none" : values_text(temperatures, "C"),
                                              voltages.empty() ? "none" : values_text(voltages, "V"),
                                              record.temperatures.size(), record.voltages.size(), worst_mid);

                    // the gate
                    auto judged = judge_unseen(model, measurement, shape, plan);
                    if (!judged.error.empty()) throw std::runtime_error(judged.error);
                    std::string verdict = judged.passed() ? "met" : fmt::format("missed in {} values", judged.misses.size());
                    if (judged.passed()) ++passed;
                    else
                        report.failures.push_back(fmt::format("model {}: misses its bound at the unseen points, worst {}",
                                                              name, judged.worst->describe()));
                    if (judged.worst->share >= worst_share) {
                        worst_share = judged.worst->share;
                        worst_where = fmt::format("{} {} {}, {}", short_cell(cell), netlist, process,
                                                  point_text(*judged.worst));
                    }
                    unseen += fmt::format("| {} | {} | {} | {} | {:+.2f}% | {:.4g} pW | {} | {:.3f} | {} |\n",
                                          short_cell(cell), netlist, process, judged.compared,
                                          100 * judged.worst->relative, judged.worst->direct_watt * 1e12,
                                          point_text(*judged.worst), judged.worst->share, verdict);

                    // the floating checks of design review S3 over the grid, which judge no written value there
                    if (!shape.three_state.empty()) {
                        std::size_t failing = 0, points = 0;
                        std::string first;
                        for (const auto& [temperature, voltage] : grid_points(model.temperatures, model.voltages)) {
                            ++points;
                            Corner corner{"grid", process, temperature, voltage};
                            auto checked = recorded_states(measurement, corner, shape.input_count, shape.three_state);
                            if (checked.error.empty()) continue;
                            if (first.empty()) first = fmt::format("{:g} C, {:g} V: {}", temperature, voltage, checked.error);
                            ++failing;
                        }
                        floating += fmt::format("| {} | {} | {} | {} of {} | {} |\n", short_cell(cell), netlist, process,
                                                failing, points, first.empty() ? "" : first);
                    }
                } catch (const std::exception& error) {
                    report.failures.push_back(fmt::format("model {}: {}", name, error.what()));
                }
            }
        }

    std::string runs = finished.empty() ? "no time"
                       : finished.size() == 1 ? *finished.begin()
                                              : fmt::format("between {} and {}", *finished.begin(), *finished.rbegin());
    auto& out = report.markdown;
    out += "# The state-resolved leakage model\n\n";
    out += fmt::format("Generated by `{}` from the measurement store, whose files were written {}. "
                       "Do not edit it by hand; run the command again instead.\n\n", command, runs);
    out += "## Design\n\n"
           "For every cell, netlist, process and state we fit ln of the leakage power over the grid on the separation "
           "terms of the reference paper (Helms, Ehmen and Nebel, section 4): a constant, 1/T, ln T, (V - V*)/T and its "
           "square, with T in kelvin and V* = 1.80 V. The residual of that fit at every grid point is kept as a table "
           "over 1/T and V and interpolated by a tensor-product natural cubic spline, so the model returns our "
           "measurement at each grid point. Between points the separation terms carry the shape and the residual "
           "corrects what they leave out. A disabled state of a three-state output is fitted once with the output "
           "held at 0 V and once at the supply, and the larger model value is written. Outside -40 to 125 C or 1.40 to "
           "1.95 V the residual is held at its edge value and the value is labelled extrapolated.\n\n"
           "The model checks itself at the centre of every grid cell against a direct run at half its bound. A centre "
           "that misses adds its temperature and its supply to the axes of that cell, netlist and process, the new "
           "points run in one session, and the check repeats, at most three times. The acceptance is the worst error "
           "at the unseen points of `config/unseen.toml` against direct runs, at most 5% or 0.5 pA times the supply, "
           "whichever is larger. No fit reads those points. The standby corners are written from the model, and so is "
           "`tt_085C_1v72`, which no run measured.\n\n";
    out += fmt::format("In this run {} of {} models meet the unseen-point bound. The worst unseen point of all lies at "
                       "{:.3f} of the bound ({}), and refinement added points in {} rounds.\n\n",
                       passed, models, worst_share, worst_where, added_rounds);
    out += "## How far the separation terms hold\n\n"
           "The largest residual of the separation terms alone over the grid, as |ln(measured / fitted)| and as the "
           "factor it stands for. The written values never rest on the terms alone. A grid value that solved at or "
           "below zero lies within the floor of the point checks, where a value is only a bound (design review B2), "
           "and the model takes the floor, 1e-14 A times the supply, there. The column of floor values counts them.\n\n"
           "| Cell | Netlist | Process | Fitted conditions | Floor values | Largest residual, ln | Factor | Where |\n"
           "|---|---|---|---:|---:|---:|---:|---|\n" + residuals + "\n";
    out += "## Refinement\n\n"
           "Each check covers every centre of the grid, and each one that misses adds points. The last columns give "
           "the grid that the model ended with and its worst centre at the last check.\n\n"
           "| Cell | Netlist | Process | Checks | Missed values | Temperatures added | Supplies added | Grid | "
           "Worst centre |\n"
           "|---|---|---|---:|---:|---|---|---|---|\n" + refinement + "\n";
    out += "## Unseen points\n\n"
           "Every fitted condition at each of the unseen points against a direct run in the same session. The worst "
           "point is the one with the largest share of the bound, the error over the bound, so 1 is the limit.\n\n"
           "| Cell | Netlist | Process | Values | Error of the worst point | Direct value | Where | Share of the bound | Verdict |\n"
           "|---|---|---|---:|---:|---:|---|---:|---|\n" + unseen + "\n";
    if (!floating.empty())
        out += "## Floating three-state values over the grid\n\n"
               "The checks of design review S3 (the floating value no higher than either held value, and no current "
               "into the source that forces the floating level) judge the corners where a floating value is written. "
               "Over the grid the model fits only the held values, so these checks judge nothing written there, and we "
               "list where they would fail.\n\n"
               "| Cell | Netlist | Process | Grid points failing | First |\n|---|---|---|---|---|\n" + floating + "\n";
    return report;
}

}  // namespace idle_nadir
