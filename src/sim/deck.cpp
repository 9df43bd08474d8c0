#include "sim/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace idle_nadir {

namespace {

std::string node_name(const std::string& port) {
    std::string node = port;
    std::transform(node.begin(), node.end(), node.begin(), [](unsigned char c) { return std::tolower(c); });
    return node;
}

std::string number(double value) { return fmt::format("{:.12g}", value); }

struct Run {
    double temperature;
    double voltage;
    unsigned first;
    unsigned last;
};

// Merge consecutive states at one (T, V) into one run of the inner loop
std::vector<Run> runs_of(const std::vector<PlannedPoint>& points) {
    std::vector<Run> runs;
    for (const auto& point : points) {
        if (!runs.empty()) {
            auto& run = runs.back();
            if (run.temperature == point.temperature && run.voltage == point.voltage && point.state == run.last + 1) {
                run.last = point.state;
                continue;
            }
        }
        runs.push_back({point.temperature, point.voltage, point.state, point.state});
    }
    return runs;
}

// compose reads its values as expressions, so "125 -40" would be one value, 85; bracket each
template <typename Field>
std::string padded_list(const std::vector<Run>& runs, Field field) {
    std::string text;
    for (const auto& run : runs) text += "(" + number(field(run)) + ") ";
    return text + "(" + number(field(runs.back())) + ")";
}

}  // namespace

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

    std::string supply_vectors, row_vectors;
    for (const auto& supply : supply_names()) supply_vectors += fmt::format("$&i(V{}) ", supply);
    row_vectors = supply_vectors;
    for (const auto& input : plan.inputs) row_vectors += fmt::format("$&i(V{}) ", input);
    for (const auto& output : plan.outputs) row_vectors += fmt::format("$&v({}) ", node_name(output));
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
