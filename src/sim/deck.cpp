#include "sim/deck.h"

#include "leakage/mechanism.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace idle_nadir {

namespace {

struct Run {
    double temperature;
    double voltage;
    int mode;           // 0 free, 1 held at a rail, 2 forced to a floating level
    double hold_voltage;
    long source;        // the free point of the first state, in a forced run
    bool breakdown;
    unsigned first;
    unsigned last;
};

int mode_of(const SessionPlan& plan, const PlannedPoint& point, std::size_t index) {
    if (point.condition.empty()) return 0;
    if (plan.held.empty())
        throw std::runtime_error(fmt::format("{}: point {} is {} but the plan holds no output", plan.cell, index,
                                             point.condition));
    if (point.condition == "held") return 1;
    if (point.condition != "forced")
        throw std::runtime_error(fmt::format("{}: point {} has the unknown condition '{}'", plan.cell, index,
                                             point.condition));

    // the level is stored as the free point runs, so the free point comes first
    if (point.source < 0 || static_cast<std::size_t>(point.source) >= index)
        throw std::runtime_error(fmt::format("{}: forced point {} has no free point before it", plan.cell, index));
    const auto& source = plan.points[static_cast<std::size_t>(point.source)];
    if (!source.condition.empty() || source.state != point.state || source.temperature != point.temperature ||
        source.voltage != point.voltage)
        throw std::runtime_error(fmt::format("{}: forced point {} is not the state and corner of free point {}",
                                             plan.cell, index, point.source));
    return 2;
}

// Merge consecutive states at one (T, V) and condition into one run of the inner loop
std::vector<Run> runs_of(const SessionPlan& plan) {
    std::vector<Run> runs;
    for (std::size_t i = 0; i < plan.points.size(); ++i) {
        const auto& point = plan.points[i];
        int mode = mode_of(plan, point, i);
        double hold = mode == 1 ? point.hold_voltage : 0.0;
        if (!runs.empty()) {
            auto& run = runs.back();
            if (run.temperature == point.temperature && run.voltage == point.voltage && run.mode == mode &&
                run.hold_voltage == hold && run.breakdown == point.breakdown && point.state == run.last + 1 &&
                (mode != 2 || point.source == run.source + long(point.state - run.first))) {
                run.last = point.state;
                continue;
            }
        }
        runs.push_back({point.temperature, point.voltage, mode, hold, mode == 2 ? point.source : -1L,
                        point.breakdown, point.state, point.state});
    }
    return runs;
}

template <typename Field>
std::string padded_list(const std::vector<Run>& runs, Field field) {
    std::vector<double> values;
    for (const auto& run : runs) values.push_back(field(run));
    return compose_values(values);
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

BreakdownLayout breakdown_layout(const SessionPlan& plan) {
    BreakdownLayout layout;
    for (const auto& supply : supply_names()) layout.vectors.push_back(fmt::format("i(V{})", supply));
    if (!plan.held.empty()) {
        layout.vectors.push_back(fmt::format("i({})", hold_source_name()));
        layout.vectors.push_back("v(hold_node)");
    }
    for (const auto& input : plan.inputs) layout.vectors.push_back(fmt::format("i(V{})", input));
    layout.sources = layout.vectors.size();

    // a port is a node of the deck, any other net lives inside the instance
    for (const auto& device : plan.devices)
        for (const auto& net : device.nets) {
            if (net.empty() || !is_word(std::string(1, net[0])) || net.find_first_of(" \t()[]") != std::string::npos)
                throw std::runtime_error(fmt::format("{}: device {} has a terminal net '{}' that a deck cannot name",
                                                     plan.cell, device.name, net));
            if (std::find(layout.nets.begin(), layout.nets.end(), net) == layout.nets.end()) layout.nets.push_back(net);
        }
    for (const auto& net : layout.nets) {
        bool port = std::find(plan.ports.begin(), plan.ports.end(), net) != plan.ports.end();
        layout.vectors.push_back(port ? fmt::format("v({})", node_name(net)) : fmt::format("v(xdut.{})", lower(net)));
    }

    for (const auto& device : plan.devices) {
        if (!is_word(device.name) || !is_word(device.model))
            throw std::runtime_error(fmt::format("{}: device '{}' of model '{}' cannot be named in a deck", plan.cell,
                                                 device.name, device.model));
        is_pmos_model(device.model);
        for (const auto& quantity : instance_quantities())
            layout.vectors.push_back(
                fmt::format("@m.xdut.{}.m{}[{}]", lower(device.name), lower(device.model), quantity));
    }
    return layout;
}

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

std::vector<double> attempt_gmin(const SessionPlan& plan) {
    std::vector<double> steps{plan.gmin};
    steps.insert(steps.end(), plan.retries.begin(), plan.retries.end());
    return steps;
}

std::string render_leakage_deck(const std::string& template_text, const SessionPlan& plan) {
    if (plan.points.empty()) throw std::runtime_error(fmt::format("{}: a session with no points", plan.cell));

    // the script's own vectors, which a node of the same name would hide after an op
    static const std::vector<std::string> script_names{
        "point", "run", "runs", "state", "temperature", "supply", "step_gmin", "input_level", "hold_mode",
        "hold_level", "attempt", "attempts", "dirty", "solved", "point_limit", "floating_level", "hold_node",
        "parts", "parts_run"};
    refuse_ports_named_like(plan.cell, plan.ports, script_names, "session");

    auto runs = runs_of(plan);
    // compose takes fewer than 1000 arguments
    if (runs.size() > 900)
        throw std::runtime_error(fmt::format("{}: {} runs in one session, more than a deck's lists hold", plan.cell, runs.size()));

    std::string input_sources, point_alters, instance = "Xdut";
    for (const auto& input : plan.inputs) {
        input_sources += fmt::format("V{} {} 0 0\n", input, node_name(input));
    }
    for (std::size_t i = 0; i < plan.inputs.size(); ++i) {
        point_alters += fmt::format("let input_level = floor(state / {}) % 2 * supply\n", 1u << i);
        point_alters += fmt::format("alter V{} dc = $&input_level\n", plan.inputs[i]);
    }

    // connect by port name
    for (const auto& port : plan.ports) instance += " " + node_name(port);
    instance += " " + plan.cell;

    // The holding source reaches the output through RHOLD, 1e30 ohm while the output is free and 10 ohm while
    // it is held or forced, so that one circuit serves every point of the session. Keep RHOLD well above
    // 1 mohm: the source current is resolved only to about V * 2e-16 / RHOLD, 4e-13 A at 1 mohm.
    std::string hold_source, hold_lists, level_store;
    bool forced = false;
    for (const auto& run : runs) forced = forced || run.mode == 2;
    if (!plan.held.empty()) {
        if (std::find(plan.outputs.begin(), plan.outputs.end(), plan.held) == plan.outputs.end())
            throw std::runtime_error(fmt::format("{}: held pin {} is not an output", plan.cell, plan.held));
        hold_source = fmt::format("* holding source of {}, switched per point\n{} hold_node 0 0\nRHOLD hold_node {} 1e30\n",
                                  plan.held, hold_source_name(), node_name(plan.held));
        hold_lists += "compose run_mode values " + padded_list(runs, [](const Run& run) { return double(run.mode); }) + "\n";
        hold_lists += "compose run_hold values " + padded_list(runs, [](const Run& run) { return run.hold_voltage; }) + "\n";
        hold_lists += "compose run_source values " + padded_list(runs, [](const Run& run) { return double(run.source); }) + "\n";

        // alter from a vector, not from $&, which would round the level to six digits
        point_alters += "let hold_mode = run_mode[run]\n"
                        "if hold_mode = 0\n"
                        "  alter RHOLD = 1e30\n"
                        "else\n"
                        "  alter RHOLD = 10\n"
                        "  if hold_mode = 1\n"
                        "    let hold_level = run_hold[run]\n"
                        "  else\n"
                        "    let hold_level = floating_level[run_source[run] + state - run_first[run]]\n"
                        "  end\n"
                        "  alter VHOLD dc = hold_level\n"
                        "end\n";
        if (forced) {
            hold_lists += fmt::format("let floating_level = vector({}) * 0\n", plan.points.size());
            level_store = fmt::format("if hold_mode = 0\n  let floating_level[point] = v({})\nend\n", node_name(plan.held));
        }
    }

    std::string supply_vectors, row_vectors;
    for (const auto& supply : supply_names()) supply_vectors += fmt::format("$&i(V{}) ", supply);
    if (!plan.held.empty()) supply_vectors += fmt::format("$&i({}) ", hold_source_name());
    row_vectors = supply_vectors;
    for (const auto& input : plan.inputs) row_vectors += fmt::format("$&i(V{}) ", input);

    // echo prints six digits, so each output level goes out as whole millivolts and the rest
    std::string level_lets;
    for (std::size_t i = 0; i < plan.outputs.size(); ++i) {
        level_lets += fmt::format("let level_mv{} = floor(v({}) * 1000)\n", i, node_name(plan.outputs[i]));
        level_lets += fmt::format("let level_rest{} = v({}) * 1000 - level_mv{}\n", i, node_name(plan.outputs[i]), i);
        row_vectors += fmt::format("$&level_mv{} $&level_rest{} ", i, i);
    }
    supply_vectors.pop_back();
    row_vectors.pop_back();

    // The breakdown prints its row after the point's own op, and again after an op at breakdown_reltol where
    // that finds an operating point. print gives nine digits where echo gives six.
    std::string first_parts, breakdown;
    bool any_breakdown = std::any_of(runs.begin(), runs.end(), [](const Run& run) { return run.breakdown; });
    if (any_breakdown) {
        if (plan.devices.empty())
            throw std::runtime_error(fmt::format("{}: breakdown points in a plan without its devices", plan.cell));
        auto layout = breakdown_layout(plan);
        std::string lets = fmt::format("  let parts = vector({})\n", layout.vectors.size());
        for (std::size_t k = 0; k < layout.vectors.size(); ++k)
            lets += fmt::format("  let parts[{}] = {}\n", k, layout.vectors[k]);
        first_parts = "let parts_run = run_parts[run]\n"
                      "if parts_run > 0\n" + lets +
                      "  echo \"@@parts $&point\"\n"
                      "  print line parts\n"
                      "end\n";

        // each op opens a plot of its own, and parts_run of the first one is not seen from the next
        breakdown += "let parts_run = run_parts[run]\n"
                     "if parts_run > 0\n"
                     "  let step_gmin = attempt_gmin[attempt]\n"
                     "  option gmin = $&step_gmin\n";
        breakdown += fmt::format("  option reltol = {:g}\n", breakdown_reltol);
        breakdown += "  echo \"@@solve $&point\"\n"
                     "  op\n"
                     "  let solved = 0\n"
                     "  let solved = length(i(VVPWR))\n"
                     "  if solved > 0\n";
        std::string indented;
        for (std::size_t begin = 0; begin < lets.size();) {
            auto end = lets.find('\n', begin);
            indented += "  " + lets.substr(begin, end + 1 - begin);
            begin = end + 1;
        }
        breakdown += indented +
                     "    echo \"@@tight $&point\"\n"
                     "    print line parts\n"
                     "  else\n"
                     "    let dirty = 1\n"
                     "  end\n";
        breakdown += fmt::format("  option reltol = {:g}\n", default_reltol);
        breakdown += "  echo \"@@solved $&point\"\n"
                     "end\n";
    }

    auto indent = [](const std::string& text, std::size_t spaces) {
        std::string out, pad(spaces, ' ');
        std::size_t begin = 0;
        while (begin < text.size()) {
            auto end = text.find('\n', begin);
            out += pad + text.substr(begin, end - begin) + "\n";
            begin = end + 1;
        }
        if (!out.empty()) out.pop_back();
        return out;
    };

    return fill_template(template_text, {
        {"cell", plan.cell},
        {"netlist", plan.netlist},
        {"process", plan.process},
        {"gmin", fmt::format("{:g}", plan.gmin)},
        {"models", plan.models},
        {"netlist_file", plan.netlist_file},
        {"input_sources", input_sources},
        {"hold_source", hold_source},
        {"hold_lists", hold_lists},
        {"instance", instance},
        {"attempt_gmin", compose_values(attempt_gmin(plan))},
        {"attempts", std::to_string(attempt_gmin(plan).size())},
        {"run_temp", padded_list(runs, [](const Run& run) { return run.temperature; })},
        {"run_vdd", padded_list(runs, [](const Run& run) { return run.voltage; })},
        {"run_first", padded_list(runs, [](const Run& run) { return double(run.first); })},
        {"run_last", padded_list(runs, [](const Run& run) { return double(run.last); })},
        {"run_parts", padded_list(runs, [](const Run& run) { return run.breakdown ? 1.0 : 0.0; })},
        {"run_count", std::to_string(runs.size())},
        {"point_count", std::to_string(plan.points.size())},
        {"point_alters", indent(point_alters, 4)},
        {"retry_alters", indent(point_alters, 8)},
        {"level_lets", indent(level_lets, 8)},
        {"level_store", indent(level_store, 8)},
        {"first_parts", indent(first_parts, 8)},
        {"breakdown", indent(breakdown, 10)},
        {"row_vectors", row_vectors},
        {"supply_vectors", supply_vectors},
    });
}

}  // namespace idle_nadir
