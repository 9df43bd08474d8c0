#include "playback/playback.h"

#include "capacitance/capacitance.h"
#include "sim/deck.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <stdexcept>

namespace idle_nadir {

namespace {

std::string corner_names(const PlaybackBench& bench, const std::vector<std::size_t>& corners) {
    std::string text;
    for (auto corner : corners) text += (text.empty() ? "" : ", ") + bench.corners.at(corner).name;
    return text;
}

std::string instance_line(const std::string& name, const PlaybackBench& bench, const std::string& prefix) {
    std::string line = name;
    for (const auto& port : bench.ports) {
        bool supply = std::find(supply_names().begin(), supply_names().end(), port) != supply_names().end();
        line += " " + node_name(supply ? port : prefix + port);
    }
    return line + " " + bench.cell;
}

void check_bench(const PlaybackBench& bench) {
    for (const auto& supply : supply_names())
        if (std::find(bench.ports.begin(), bench.ports.end(), supply) == bench.ports.end())
            throw std::runtime_error(fmt::format("{}: no {} port", bench.cell, supply));
    for (const auto& corner : bench.corners)
        if (corner.process != bench.process)
            throw std::runtime_error(fmt::format("{}: corner {} is not of process {}", bench.cell, corner.name, bench.process));
}

}  // namespace

std::vector<double> leakage_labels(const LeakageDeck& deck, std::size_t index) {
    const auto& entry = deck.cases.at(index);
    const auto& corner = deck.bench.corners.at(entry.corner);
    return {corner.temperature, corner.voltage, double(entry.state), entry.held ? 1.0 : 0.0, entry.hold_voltage};
}

std::string render_leakage_playback(const std::string& template_text, const LeakageDeck& deck) {
    const auto& bench = deck.bench;
    check_bench(bench);
    if (deck.cases.empty()) throw std::runtime_error(fmt::format("{}: a playback deck with no case", bench.cell));
    if (deck.ladder.empty()) throw std::runtime_error(fmt::format("{}: a playback deck with no gmin", bench.cell));
    // compose takes fewer than 1000 arguments
    if (deck.cases.size() > 900)
        throw std::runtime_error(fmt::format("{}: {} cases, more than a deck's lists hold", bench.cell, deck.cases.size()));

    // ngspice would read a node of that name in place of the script's vector
    static const std::vector<std::string> vectors{"number", "run", "runs", "temperature", "supply", "state", "held",
                                                  "hold_level", "step", "steps", "step_gmin", "solved", "level", "power",
                                                  "ladder", "run_temp", "run_vdd", "run_last", "case_state",
                                                  "case_held", "case_hold"};
    refuse_ports_named_like(bench.cell, bench.ports, vectors, "playback");

    // runs of cases at one corner
    std::vector<std::size_t> run_corners;
    std::vector<double> run_temp, run_vdd, run_last, states, held, holds;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) {
        const auto& entry = deck.cases[i];
        if (entry.held && deck.three_state.empty())
            throw std::runtime_error(fmt::format("{}: a held case with no three-state output", bench.cell));
        if (run_corners.empty() || run_corners.back() != entry.corner) {
            const auto& corner = bench.corners.at(entry.corner);
            run_corners.push_back(entry.corner);
            run_temp.push_back(corner.temperature);
            run_vdd.push_back(corner.voltage);
            run_last.push_back(0);
        }
        run_last.back() = double(i);
        states.push_back(double(entry.state));
        held.push_back(entry.held ? 1.0 : 0.0);
        holds.push_back(entry.hold_voltage);
    }

    std::string input_sources, input_alters;
    for (std::size_t bit = 0; bit < bench.inputs.size(); ++bit) {
        input_sources += fmt::format("V{} {} 0 0\n", bench.inputs[bit], node_name(bench.inputs[bit]));
        input_alters += fmt::format("      let level = floor(state / {}) % 2 * supply\n", 1u << bit);
        input_alters += fmt::format("      alter V{} dc = $&level\n", bench.inputs[bit]);
    }
    if (!input_alters.empty()) input_alters.pop_back();

    // A free case opens RHOLD, so that one deck holds the free and the held cases. A held case closes it to
    // 10 ohm, as the leakage session does, and not much less: ngspice gets VHOLD's current from the voltage
    // across RHOLD, in steps of the level's last bit over R, which at 1e-3 ohm is 2e-13 A and 0.9% of a held
    // value at -40 C. Set VHOLD from the vector, since $& would round the level to six digits.
    std::string hold_source, hold_alters, hold_power;
    if (!deck.three_state.empty()) {
        hold_source = fmt::format("* three-state output, held through RHOLD in a held case\nVHOLD hold 0 0\n"
                                  "RHOLD hold {} 1e30\n", node_name(deck.three_state));
        hold_alters = "      if held > 0\n        alter RHOLD = 10\n      else\n        alter RHOLD = 1e30\n      end\n"
                      "      alter VHOLD dc = hold_level";
        hold_power = " + hold_level * i(VHOLD)";
    }

    return fill_template(template_text, {
        {"cell", bench.cell},
        {"netlist", bench.netlist},
        {"process", bench.process},
        {"corners", corner_names(bench, run_corners)},
        {"gmin", fmt::format("{:g}", deck.ladder.front())},
        {"models", bench.models},
        {"netlist_file", bench.netlist_file},
        {"input_sources", input_sources},
        {"hold_source", hold_source},
        {"instance", instance_line("Xplay", bench, "")},
        {"run_temp", compose_values(run_temp)},
        {"run_vdd", compose_values(run_vdd)},
        {"run_last", compose_values(run_last)},
        {"case_state", compose_values(states)},
        {"case_held", compose_values(held)},
        {"case_hold", compose_values(holds)},
        {"ladder", compose_values(deck.ladder)},
        {"run_count", std::to_string(run_corners.size())},
        {"step_count", std::to_string(deck.ladder.size())},
        {"input_alters", input_alters},
        {"hold_alters", hold_alters},
        {"hold_power", hold_power},
    });
}

std::vector<double> capacitance_labels(const CapacitanceDeck& deck, std::size_t index) {
    const auto& entry = deck.cases.at(index);
    const auto& corner = deck.bench.corners.at(entry.corner);
    const auto& inputs = deck.bench.inputs;
    auto pin = std::find(inputs.begin(), inputs.end(), entry.pin) - inputs.begin();
    return {corner.temperature, corner.voltage, double(pin), double(entry.side_state)};
}

std::string render_capacitance_playback(const std::string& template_text, const CapacitanceDeck& deck) {
    const auto& bench = deck.bench;
    check_bench(bench);
    if (deck.cases.empty()) throw std::runtime_error(fmt::format("{}: a capacitance playback with no case", bench.cell));

    for (const auto& port : bench.ports)
        if (node_name(port) == "q_rise" || node_name(port) == "q_fall")
            throw std::runtime_error(fmt::format("{}: port {} has the name of a measurement", bench.cell, port));

    RampTiming timing;
    double rise_end = timing.lead + timing.ramp + timing.settle;
    double fall_end = rise_end + timing.ramp + timing.settle;
    auto pulse = [&](const std::string& low, const std::string& high) {
        return fmt::format("[ {} {} {} {} {} {} {} ]", low, high, deck_number(timing.lead), deck_number(timing.ramp),
                           deck_number(timing.ramp), deck_number(timing.settle), deck_number(2 * fall_end));
    };

    // the input bench, and the output bench with its nodes and sources named after the output
    struct Bench {
        std::string prefix;
        std::vector<std::string> pins;    // its sources: the inputs, then the driven output
    };
    // each bench that the deck measures on; the output bench rests in its first case's state while an
    // input is measured
    bool any_input = false, any_output = false;
    unsigned output_rest = 0;
    for (const auto& entry : deck.cases) {
        bool output = !deck.three_state.empty() && entry.pin == deck.three_state;
        if (output && !any_output) output_rest = entry.side_state;
        any_output = any_output || output;
        any_input = any_input || !output;
    }
    std::vector<Bench> benches;
    if (any_input) benches.push_back({"", bench.inputs});
    if (any_output) {
        benches.push_back({deck.three_state + "_", bench.inputs});
        benches.back().pins.push_back(deck.three_state);
    }

    std::string sources, instances;
    for (const auto& each : benches) {
        for (const auto& pin : each.pins)
            sources += fmt::format("V{}{} {} 0 pulse(0 0 0 1n 1n 1n 1)\n", each.prefix, pin, node_name(each.prefix + pin));
        instances += instance_line(each.prefix.empty() ? "Xplay" : "Xplay_" + node_name(deck.three_state), bench,
                                   each.prefix) + "\n";
    }
    sources.pop_back();
    instances.pop_back();

    std::string cases;
    std::size_t corner_now = bench.corners.size();
    std::vector<std::size_t> deck_corners;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) {
        const auto& entry = deck.cases[i];
        const auto& corner = bench.corners.at(entry.corner);
        bool output = !deck.three_state.empty() && entry.pin == deck.three_state;
        auto input = std::find(bench.inputs.begin(), bench.inputs.end(), entry.pin);
        if (!output && input == bench.inputs.end())
            throw std::runtime_error(fmt::format("{}: pin {} is neither an input nor the three-state output", bench.cell, entry.pin));

        auto supply = deck_number(corner.voltage);
        if (entry.corner != corner_now) {
            corner_now = entry.corner;
            deck_corners.push_back(entry.corner);
            cases += fmt::format("* {}\nset temp = {}\nalter VVPWR dc = {}\nalter VVPB dc = {}\n", corner.name,
                                 deck_number(corner.temperature), supply, supply);
        }
        auto labels = capacitance_labels(deck, i);
        cases += fmt::format("* case {}, {} at side state {}\necho \"@@start {}\"\n", i, entry.pin, entry.side_state, i);
        std::string measured;
        for (const auto& each : benches) {
            bool output_bench = !each.prefix.empty();
            bool this_bench = output == output_bench;
            unsigned state = output_bench && !output ? output_rest : entry.side_state;
            for (std::size_t bit = 0; bit < each.pins.size(); ++bit) {
                const auto& pin = each.pins[bit];
                auto source = "V" + each.prefix + pin;
                if (this_bench && pin == entry.pin) {
                    measured = source;
                    continue;
                }
                auto level = bit < bench.inputs.size() && (state >> bit & 1) ? supply : "0";
                cases += fmt::format("alter @{}[pulse] = {}\n", source, pulse(level, level));
            }
        }
        cases += fmt::format("alter @{}[pulse] = {}\n", measured, pulse("0", supply));
        cases += fmt::format("tran {} {} 0 {}\n", deck_number(timing.step), deck_number(fall_end), deck_number(timing.step));
        cases += fmt::format("meas tran q_rise integ i({}) from={} to={}\n", measured, deck_number(timing.lead), deck_number(rise_end));
        cases += fmt::format("meas tran q_fall integ i({}) from={} to={}\n", measured, deck_number(rise_end), deck_number(fall_end));
        cases += fmt::format("echo \"@@row {} {} {} {:g} {:g} {:g} $&q_rise $&q_fall\"\n", i, deck_number(labels[0]),
                             deck_number(labels[1]), labels[2], labels[3], deck.gmin);
        cases += fmt::format("echo \"@@end {}\"\ndestroy all\n", i);
    }

    return fill_template(template_text, {
        {"cell", bench.cell},
        {"netlist", bench.netlist},
        {"process", bench.process},
        {"corners", corner_names(bench, deck_corners)},
        {"gmin", fmt::format("{:g}", deck.gmin)},
        {"models", bench.models},
        {"netlist_file", bench.netlist_file},
        {"sources", sources},
        {"instances", instances},
        {"cases", cases},
        {"case_count", std::to_string(deck.cases.size())},
    });
}

}  // namespace idle_nadir
