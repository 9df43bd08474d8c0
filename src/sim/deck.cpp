#include "sim/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace idle_nadir {

namespace {

struct Run {
    double temperature;
    double voltage;
    double hold_voltage;
    unsigned first;
    unsigned last;
};

// Merge consecutive states at one (T, V) into one run of the inner loop
std::vector<Run> runs_of(const std::vector<PlannedPoint>& points) {
    std::vector<Run> runs;
    for (const auto& point : points) {
        if (!runs.empty()) {
            auto& run = runs.back();
            if (run.temperature == point.temperature && run.voltage == point.voltage &&
                run.hold_voltage == point.hold_voltage && point.state == run.last + 1) {
                run.last = point.state;
                continue;
            }
        }
        runs.push_back({point.temperature, point.voltage, point.hold_voltage, point.state, point.state});
    }
    return runs;
}

// compose reads its values as expressions, so "125 -40" would be one value, 85; bracket each
template <typename Field>
std::string padded_list(const std::vector<Run>& runs, Field field) {
    std::string text;
    for (const auto& run : runs) text += "(" + deck_number(field(run)) + ") ";
    return text + "(" + deck_number(field(runs.back())) + ")";
}

}  // namespace

std::size_t source_count(const SessionPlan& plan) { return supply_names().size() + (plan.held.empty() ? 0 : 1); }

std::string state_levels(unsigned state, std::size_t input_count) {
    std::string levels;
    for (std::size_t i = 0; i < input_count; ++i) levels += ((state >> i) & 1u) ? '1' : '0';
    return levels;
}

std::vector<PlannedPoint> full_plan(std::size_t input_count,
                                    const std::vector<std::pair<double, double>>& temperature_voltage) {
    std::vector<PlannedPoint> points;
    for (const auto& [temperature, voltage] : temperature_voltage)
        for (unsigned state = 0; state < (1u << input_count); ++state)
            points.push_back({state, temperature, voltage});
    return points;
}

std::string render_leakage_deck(const std::string& template_text, const SessionPlan& plan) {
    if (plan.points.empty()) throw std::runtime_error(fmt::format("{}: a session with no points", plan.cell));

    auto runs = runs_of(plan.points);
    // compose takes fewer than 1000 arguments
    if (runs.size() > 900)
        throw std::runtime_error(fmt::format("{}: {} runs in one session, more than a deck's lists hold", plan.cell, runs.size()));

    std::string input_sources, input_alters, instance = "Xdut";
    for (const auto& input : plan.inputs) {
        input_sources += fmt::format("V{} {} 0 0\n", input, node_name(input));
    }
    for (std::size_t i = 0; i < plan.inputs.size(); ++i) {
        input_alters += fmt::format("    let level = floor(s / {}) % 2 * vdd\n", 1u << i);
        input_alters += fmt::format("    alter V{} dc = $&level\n", plan.inputs[i]);
    }
    if (!input_alters.empty()) input_alters.pop_back();

    // connect by port name
    for (const auto& port : plan.ports) instance += " " + node_name(port);
    instance += " " + plan.cell;

    // held output
    std::string hold_source, hold_list, hold_alter;
    if (!plan.held.empty()) {
        if (std::find(plan.outputs.begin(), plan.outputs.end(), plan.held) == plan.outputs.end())
            throw std::runtime_error(fmt::format("{}: held pin {} is not an output", plan.cell, plan.held));
        hold_source = fmt::format("* held output, set per run\n{} {} 0 0\n", hold_source_name(), node_name(plan.held));
        hold_list = "compose run_hold values " + padded_list(runs, [](const Run& run) { return run.hold_voltage; }) + "\n";
        // alter from the vector, not from $&, which would round the level to six digits
        hold_alter = fmt::format("  let hold = run_hold[run]\n  alter {} dc = hold\n", hold_source_name());
    }

    std::string supply_vectors, row_vectors;
    for (const auto& supply : supply_names()) supply_vectors += fmt::format("$&i(V{}) ", supply);
    if (!plan.held.empty()) supply_vectors += fmt::format("$&i({}) ", hold_source_name());
    row_vectors = supply_vectors;
    for (const auto& input : plan.inputs) row_vectors += fmt::format("$&i(V{}) ", input);

    // echo prints six digits, so each output level goes out as whole millivolts and the rest
    std::string level_lets;
    for (std::size_t i = 0; i < plan.outputs.size(); ++i) {
        level_lets += fmt::format("    let level_mv{} = floor(v({}) * 1000)\n", i, node_name(plan.outputs[i]));
        level_lets += fmt::format("    let level_rest{} = v({}) * 1000 - level_mv{}\n", i, node_name(plan.outputs[i]), i);
        row_vectors += fmt::format("$&level_mv{} $&level_rest{} ", i, i);
    }
    if (!level_lets.empty()) level_lets.pop_back();
    supply_vectors.pop_back();
    row_vectors.pop_back();

    return fill_template(template_text, {
        {"cell", plan.cell},
        {"netlist", plan.netlist},
        {"process", plan.process},
        {"gmin", fmt::format("{:g}", plan.gmin)},
        {"gmin_check", fmt::format("{:g}", plan.gmin * 10)},
        {"models", plan.models},
        {"netlist_file", plan.netlist_file},
        {"input_sources", input_sources},
        {"hold_source", hold_source},
        {"hold_list", hold_list},
        {"hold_alter", hold_alter},
        {"level_lets", level_lets},
        {"instance", instance},
        {"run_temp", padded_list(runs, [](const Run& run) { return run.temperature; })},
        {"run_vdd", padded_list(runs, [](const Run& run) { return run.voltage; })},
        {"run_first", padded_list(runs, [](const Run& run) { return double(run.first); })},
        {"run_last", padded_list(runs, [](const Run& run) { return double(run.last); })},
        {"run_count", std::to_string(runs.size())},
        {"point_count", std::to_string(plan.points.size())},
        {"input_alters", input_alters},
        {"row_vectors", row_vectors},
        {"supply_vectors", supply_vectors},
    });
}

}  // namespace idle_nadir
