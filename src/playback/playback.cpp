#include "playback/playback.h"

#include "capacitance/capacitance.h"
#include "liberty/boolean.h"
#include "liberty/reader.h"
#include "netlist/subckt.h"
#include "sim/deck.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

[[noreturn]] void fail_at(const fs::path& file, int line, const std::string& problem) {
    throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), line, problem));
}

// Watts of one leakage_power_unit, such as "1pW" or "10nW"
double unit_watt(const fs::path& file, const liberty::Attribute& unit) {
    static const std::regex form(R"(^\s*([0-9]+(\.[0-9]*)?)\s*([fpnum]?)W\s*$)");
    std::smatch match;
    if (unit.values.size() != 1 || !std::regex_match(unit.values[0], match, form))
        fail_at(file, unit.line, "leakage_power_unit is not a number of watts");
    double scale = 1.0;
    switch (match[3].str().empty() ? ' ' : match[3].str()[0]) {
        case 'f': scale = 1e-15; break;
        case 'p': scale = 1e-12; break;
        case 'n': scale = 1e-9; break;
        case 'u': scale = 1e-6; break;
        case 'm': scale = 1e-3; break;
        default: break;
    }
    return std::stod(match[1]) * scale;
}

double positive_value(const fs::path& file, const liberty::Attribute* attribute, const std::string& what, int line) {
    if (!attribute || attribute->values.size() != 1) fail_at(file, line, what + " has no single value");
    try {
        std::size_t used = 0;
        double value = std::stod(attribute->values[0], &used);
        if (used == attribute->values[0].size() && std::isfinite(value) && value > 0.0) return value;
    } catch (const std::exception&) {
    }
    fail_at(file, attribute->line, fmt::format("{} '{}' is not a positive number", what, attribute->values[0]));
}

const std::string& text_of(const fs::path& file, const liberty::Group& group, const std::string& name) {
    auto* attribute = group.attribute(name);
    if (!attribute || attribute->values.size() != 1) fail_at(file, group.line, fmt::format("{} has no {}", group.type, name));
    return attribute->values[0];
}

liberty::BooleanExpression expression(const fs::path& file, const liberty::Attribute& attribute,
                                      const std::vector<std::string>& inputs) {
    try {
        auto parsed = liberty::BooleanExpression::parse(attribute.values.at(0));
        for (const auto& name : parsed.names())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                fail_at(file, attribute.line, fmt::format("{} '{}' names {}, which is no input", attribute.name,
                                                          attribute.values[0], name));
        return parsed;
    } catch (const liberty::BooleanSyntaxError& error) {
        fail_at(file, attribute.line, error.what());
    }
}

// A gmin as a row prints it, with six digits
bool same_gmin(double printed, double planned) { return std::fabs(printed - planned) <= 1e-5 * std::fabs(planned); }

std::string label_text(const std::vector<double>& labels) {
    std::string text;
    for (double label : labels) text += (text.empty() ? "" : " ") + fmt::format("{:g}", label);
    return text;
}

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

double playback_allowance(double played_watt, double voltage, const PlaybackBound& bound) {
    return std::max(bound.fraction * std::fabs(played_watt), bound.floor_ampere * voltage);
}

std::optional<std::string> check_playback(double written_watt, double played_watt, double voltage,
                                          const PlaybackBound& bound) {
    if (!std::isfinite(written_watt) || !std::isfinite(played_watt))
        return fmt::format("a value is not finite (written {} W, played back {} W)", written_watt, played_watt);
    double allowed = playback_allowance(played_watt, voltage, bound);
    double miss = std::fabs(written_watt - played_watt);
    if (miss <= allowed) return std::nullopt;
    return fmt::format("written {:.6g} pW, played back {:.6g} pW, off by {:.4g} pW against {:.4g} pW allowed",
                       written_watt * 1e12, played_watt * 1e12, miss * 1e12, allowed * 1e12);
}

bool written_as_floor(double written_watt, double voltage, const PlaybackBound& bound) {
    double floor = bound.floor_ampere * voltage;
    return std::fabs(written_watt - floor) <= 1e-4 * floor;
}

std::optional<std::string> check_playback_bound(double written_watt, double played_watt, double voltage,
                                                const PlaybackBound& bound) {
    if (!std::isfinite(written_watt) || !std::isfinite(played_watt))
        return fmt::format("a value is not finite (written {} W, played back {} W)", written_watt, played_watt);
    double allowed = playback_allowance(played_watt, voltage, bound);
    if (played_watt <= written_watt + allowed) return std::nullopt;
    return fmt::format("written as the bound {:.6g} pW, played back {:.6g} pW, above it by {:.4g} pW against {:.4g} pW "
                       "allowed", written_watt * 1e12, played_watt * 1e12, (played_watt - written_watt) * 1e12,
                       allowed * 1e12);
}

WrittenLeakage read_written_leakage(const fs::path& file) {
    auto library = liberty::read_liberty(file);
    if (library.type != "library") fail_at(file, library.line, "the top group is not a library");
    auto* unit = library.attribute("leakage_power_unit");
    if (!unit) fail_at(file, library.line, "the library has no leakage_power_unit");
    double watt = unit_watt(file, *unit);

    auto cells = library.groups_of("cell");
    if (cells.size() != 1) fail_at(file, library.line, fmt::format("{} cells, where one is written", cells.size()));
    const auto& cell = *cells[0];
    if (cell.names.size() != 1) fail_at(file, cell.line, "the cell has no single name");

    WrittenLeakage written;
    written.cell = cell.names[0];

    // pins
    std::vector<std::pair<std::string, const liberty::Attribute*>> three_state;
    for (const auto* pin : cell.groups_of("pin")) {
        if (pin->names.size() != 1) fail_at(file, pin->line, "a pin has no single name");
        const auto& direction = text_of(file, *pin, "direction");
        if (direction == "input") written.inputs.push_back(pin->names[0]);
        else if (direction != "output") fail_at(file, pin->line, fmt::format("pin {} has direction {}", pin->names[0], direction));
        if (auto* condition = pin->attribute("three_state")) three_state.emplace_back(pin->names[0], condition);
    }
    if (written.inputs.size() > 16) fail_at(file, cell.line, "more than 16 inputs");
    if (three_state.size() > 1) fail_at(file, cell.line, "more than one three-state output");
    std::optional<liberty::BooleanExpression> disabling;
    if (!three_state.empty()) {
        written.three_state_output = three_state[0].first;
        disabling = expression(file, *three_state[0].second, written.inputs);
    }

    // leakage groups and the states they cover
    struct Claim {
        liberty::BooleanExpression when;
        int line;
        double watt;
    };
    std::vector<Claim> claims;
    for (const auto* group : cell.groups_of("leakage_power")) {
        auto* when = group->attribute("when");
        if (!when) fail_at(file, group->line, "a leakage_power group without when covers no single state");
        claims.push_back({expression(file, *when, written.inputs), when->line,
                          watt * positive_value(file, group->attribute("value"), "value", group->line)});
    }

    std::size_t state_count = std::size_t{1} << written.inputs.size();
    for (std::size_t state = 0; state < state_count; ++state) {
        auto level = [&](const std::string& pin) {
            auto at = std::find(written.inputs.begin(), written.inputs.end(), pin) - written.inputs.begin();
            return (state >> at & 1) == 1;
        };
        const Claim* owner = nullptr;
        for (const auto& claim : claims) {
            if (!claim.when.evaluate(level)) continue;
            if (owner)
                fail_at(file, claim.line, fmt::format("state {} is covered by '{}' and by '{}' (line {})", state,
                                                      claim.when.text(), owner->when.text(), owner->line));
            owner = &claim;
        }
        if (!owner) fail_at(file, cell.line, fmt::format("no leakage_power group covers state {}", state));
        written.states.push_back({static_cast<unsigned>(state), owner->when.text(), owner->line, owner->watt,
                                  disabling && disabling->evaluate(level)});
    }

    auto* mean = cell.attribute("cell_leakage_power");
    written.cell_leakage_watt = watt * positive_value(file, mean, "cell_leakage_power", cell.line);
    written.cell_leakage_line = mean->line;

    // pin capacitance of every input and the three-state output
    auto* load_unit = library.attribute("capacitive_load_unit");
    if (!load_unit || load_unit->values.size() != 2) fail_at(file, library.line, "the library has no capacitive_load_unit");
    double farad = 0.0;
    if (load_unit->values[1] == "pf") farad = 1e-12;
    else if (load_unit->values[1] == "ff") farad = 1e-15;
    else fail_at(file, load_unit->line, fmt::format("capacitive_load_unit in '{}'", load_unit->values[1]));
    try {
        farad *= std::stod(load_unit->values[0]);
    } catch (const std::exception&) {
        fail_at(file, load_unit->line, fmt::format("capacitive_load_unit of '{}'", load_unit->values[0]));
    }

    std::vector<std::string> loaded = written.inputs;
    if (!written.three_state_output.empty()) loaded.push_back(written.three_state_output);
    for (const auto& name : loaded) {
        const liberty::Group* pin = nullptr;
        for (const auto* candidate : cell.groups_of("pin"))
            if (candidate->names[0] == name) pin = candidate;
        WrittenLoad load;
        load.pin = name;
        load.line = pin->line;
        load.output = name == written.three_state_output;
        load.farad = farad * positive_value(file, pin->attribute("capacitance"), "capacitance of " + name, pin->line);
        auto* rise = pin->attribute("rise_capacitance");
        auto* fall = pin->attribute("fall_capacitance");
        if ((rise == nullptr) != (fall == nullptr))
            fail_at(file, pin->line, fmt::format("pin {} has only one of rise_capacitance and fall_capacitance", name));
        if (rise) {
            load.rise_farad = farad * positive_value(file, rise, "rise_capacitance of " + name, pin->line);
            load.fall_farad = farad * positive_value(file, fall, "fall_capacitance of " + name, pin->line);
        }
        written.loads.push_back(load);
    }
    return written;
}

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

std::pair<double, double> capacitance_of_charges(const std::vector<double>& row, double voltage) {
    // charge flows out of the source's + terminal on the rise and back on the fall
    if (row.size() != 2 || row[0] >= 0 || row[1] <= 0)
        throw std::runtime_error(fmt::format("charges {} of the wrong sign", label_text(row)));
    return {-row[0] / voltage, row[1] / voltage};
}

std::vector<CaseReading> read_case_rows(const std::string& text, const std::vector<std::vector<double>>& labels,
                                        std::size_t values, const std::vector<double>& steps,
                                        const std::vector<MessagePattern>& patterns, const std::string& what) {
    const std::size_t count = labels.size();
    std::vector<CaseReading> readings(count);
    long open = -1;             // case whose block is open
    long last = -1;             // latest case started in order
    bool skipping = false;      // after a marker of no case in order; lines are not read up to the next start
    bool concluded = false;     // the open case has its row, or a failed attempt that printed one
    std::size_t attempt = 0;    // of the open case, into steps
    std::string convergence;    // first convergence message of the open attempt
    bool done = false;
    int line_number = 0;

    auto fail_deck = [&](const std::string& why, const std::string& line) {
        throw DeckError(fmt::format("{}, output line {}: {}: '{}'", what, line_number, why, line));
    };
    // The first reason stands, and a broken case keeps no row
    auto break_case = [&](std::size_t index, const std::string& why) {
        auto& reading = readings[index];
        if (reading.broken) return;
        reading.broken = true;
        reading.row.clear();
        reading.reasons.push_back(fmt::format("output line {}: {}", line_number, why));
    };
    auto gmin_reason = [&](const std::string& message) {
        return fmt::format("gmin {:g}: {}", steps[attempt], message.empty() ? "no operating point, and no message" : message);
    };
    auto close_open = [&](const std::string& why_unfinished) {
        auto& reading = readings[static_cast<std::size_t>(open)];
        if (!reading.broken && !concluded) {
            if (convergence.empty()) {
                break_case(static_cast<std::size_t>(open), why_unfinished);
            } else {
                reading.reasons.push_back(gmin_reason(convergence));
                reading.failed_step = attempt;
            }
        }
        open = -1;
    };
    auto mark_unseen = [&](std::size_t from, std::size_t to, const std::string& why) {
        for (auto index = from; index < to; ++index) break_case(index, why);
    };

    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (done) {
            auto* known = classify(patterns, line);
            if (!known || known->kind != MessageKind::Quiet) fail_deck("line after the deck's end", line);
            continue;
        }

        if (line.rfind("@@", 0) == 0) {
            auto fields = split_words(line);
            const auto& marker = fields[0];
            double number = -1;
            bool numbered = fields.size() >= 2 && parse_number(fields[1], number) && number >= 0 &&
                            number == std::floor(number);
            // a marker that cannot be tied to its case leaves that case without output
            if (!numbered) {
                if (open >= 0) break_case(static_cast<std::size_t>(open), fmt::format("garbled marker '{}'", line));
                else skipping = true;
                continue;
            }
            auto index = static_cast<long>(number);

            if (marker == "@@start") {
                if (open >= 0) close_open(fmt::format("no end marker before case {}", index));
                skipping = false;
                if (index >= static_cast<long>(count)) fail_deck(fmt::format("case beyond the {} planned", count), line);
                if (index <= last) {
                    // a block out of order fails itself and the block that overtook it
                    break_case(static_cast<std::size_t>(index), fmt::format("printed out of order, after case {}", last));
                    break_case(static_cast<std::size_t>(last), fmt::format("case {} follows it, out of order", index));
                    skipping = true;
                    continue;
                }
                mark_unseen(static_cast<std::size_t>(last + 1), static_cast<std::size_t>(index),
                            last < 0 ? fmt::format("no output; case {} comes first", index)
                                     : fmt::format("no output; case {} follows case {}", index, last));
                open = last = index;
                concluded = false;
                attempt = 0;
                convergence.clear();
                continue;
            }
            if (marker == "@@done") {
                if (open >= 0) close_open("no end marker before the deck's end");
                skipping = false;
                if (index != static_cast<double>(count))
                    fail_deck(fmt::format("the deck ran {} cases where {} are planned", index, count), line);
                mark_unseen(static_cast<std::size_t>(last + 1), count, "no output before the deck's end");
                done = true;
                continue;
            }
            if (open < 0) {
                skipping = true;
                continue;
            }
            auto& reading = readings[static_cast<std::size_t>(open)];
            if (index != open) {
                break_case(static_cast<std::size_t>(open), fmt::format("line of case {} inside it: '{}'", index, line));
                continue;
            }

            if (marker == "@@end") {
                close_open("no row");
                continue;
            }
            if (reading.broken) continue;
            if (marker == "@@retry") {
                double gmin = 0;
                if (concluded) {
                    break_case(static_cast<std::size_t>(open), fmt::format("retry after its row: '{}'", line));
                } else if (attempt + 1 >= steps.size() || fields.size() != 3 || !parse_number(fields[2], gmin) ||
                           !same_gmin(gmin, steps[attempt + 1])) {
                    break_case(static_cast<std::size_t>(open), fmt::format("retry marker out of place: '{}'", line));
                } else {
                    reading.reasons.push_back(gmin_reason(convergence));
                    ++attempt;
                    convergence.clear();
                }
                continue;
            }
            if (marker == "@@row") {
                if (concluded) {
                    break_case(static_cast<std::size_t>(open), fmt::format("second row '{}'", line));
                    continue;
                }
                concluded = true;
                // a failed attempt's row carries no value
                if (!convergence.empty()) {
                    reading.reasons.push_back(gmin_reason(convergence));
                    reading.failed_step = attempt;
                    continue;
                }
                const auto& planned = labels[static_cast<std::size_t>(open)];
                std::size_t expected = 2 + planned.size() + 1 + values;
                std::vector<double> numbers;
                for (std::size_t i = 2; i < fields.size(); ++i) {
                    double value = 0;
                    if (!parse_number(fields[i], value)) break;
                    numbers.push_back(value);
                }
                if (fields.size() != expected || numbers.size() != fields.size() - 2) {
                    break_case(static_cast<std::size_t>(open),
                               fmt::format("garbled row '{}', where {} numbers are due", line, expected - 2));
                    continue;
                }
                bool in_place = same_gmin(numbers[planned.size()], steps[attempt]);
                for (std::size_t i = 0; i < planned.size(); ++i) in_place = in_place && printed_equal(numbers[i], planned[i]);
                if (!in_place) {
                    break_case(static_cast<std::size_t>(open),
                               fmt::format("row '{}' is not case {} ({}) at gmin {:g}", line, open, label_text(planned),
                                           steps[attempt]));
                    continue;
                }
                reading.row.assign(numbers.begin() + static_cast<long>(planned.size()) + 1, numbers.end());
                reading.gmin = steps[attempt];
                continue;
            }
            break_case(static_cast<std::size_t>(open), fmt::format("unknown marker '{}'", line));
            continue;
        }

        // the dump that follows a failed op belongs to the failed attempt
        if (skipping) continue;
        if (open >= 0 && (!convergence.empty() || readings[static_cast<std::size_t>(open)].broken)) continue;
        auto* known = classify(patterns, line);
        if (open < 0) {
            if (!known) fail_deck("message that no known pattern matches", line);
            if (known->kind == MessageKind::Convergence) fail_deck("convergence message outside every case", line);
            continue;
        }
        if (!known) {
            break_case(static_cast<std::size_t>(open), fmt::format("message that no known pattern matches: '{}'", line));
            continue;
        }
        if (known->kind == MessageKind::Convergence) {
            if (concluded && !readings[static_cast<std::size_t>(open)].row.empty()) {
                // a message after the row still fails the attempt that printed it
                auto& reading = readings[static_cast<std::size_t>(open)];
                reading.row.clear();
                reading.failed_step = attempt;
                reading.reasons.push_back(gmin_reason(line));
            }
            convergence = line;
        }
    }

    if (!done) fail_deck(fmt::format("output ends after case {}, without the deck's end marker", last), "");
    return readings;
}

std::vector<CaseResult> laddered_cases(const std::vector<std::vector<double>>& labels, std::size_t values,
                                       bool climbs_in_deck, const RenderCases& render, const DeckRunner& runner,
                                       const std::string& stem, const std::vector<MessagePattern>& patterns,
                                       const std::string& what, const std::vector<double>& ladder) {
    std::vector<CaseResult> results(labels.size());
    std::vector<std::size_t> next_step(labels.size(), 0);
    std::vector<bool> open(labels.size(), true);

    for (std::size_t step = 0; step < ladder.size(); ++step) {
        std::vector<std::size_t> cases;
        for (std::size_t i = 0; i < labels.size(); ++i)
            if (open[i] && next_step[i] == step) cases.push_back(i);
        if (cases.empty()) continue;

        auto gmin = ladder[step];
        auto name = step == 0 ? stem + ".sp" : fmt::format("{}_gmin{:g}.sp", stem, gmin);
        std::vector<double> steps(ladder.begin() + static_cast<long>(step), climbs_in_deck ? ladder.end() : ladder.begin() + static_cast<long>(step) + 1);
        std::vector<std::vector<double>> deck_labels;
        for (auto index : cases) deck_labels.push_back(labels[index]);

        std::vector<CaseReading> readings;
        try {
            readings = read_case_rows(runner(name, render(cases, step)), deck_labels, values, steps, patterns,
                                      fmt::format("{} at gmin {:g}", what, gmin));
        } catch (const std::exception& error) {
            for (auto index : cases) {
                results[index].reasons.push_back(fmt::format("deck {} failed: {}", name, error.what()));
                open[index] = false;
            }
            continue;
        }

        for (std::size_t k = 0; k < cases.size(); ++k) {
            auto index = cases[k];
            auto& result = results[index];
            auto& reading = readings[k];
            result.reasons.insert(result.reasons.end(), reading.reasons.begin(), reading.reasons.end());
            if (!reading.row.empty()) {
                result.row = reading.row;
                result.gmin = reading.gmin;
                open[index] = false;
                continue;
            }
            next_step[index] = step + reading.failed_step + 1;
            if (reading.broken || next_step[index] >= ladder.size()) open[index] = false;
        }
    }
    for (auto& result : results)
        if (result.failed() && result.reasons.empty()) result.reasons.push_back("no deck ran it");
    return results;
}

PlaybackGroup plan_playback(const std::vector<std::pair<fs::path, Corner>>& files, const Kit& kit,
                            const NetlistFile& netlist) {
    if (files.empty()) throw std::runtime_error("a playback group with no file");
    PlaybackGroup group;
    for (const auto& [file, corner] : files) {
        group.files.push_back(file);
        group.written.push_back(read_written_leakage(file));
        const auto& first = group.written.front();
        const auto& written = group.written.back();
        if (written.cell != first.cell || written.inputs != first.inputs ||
            written.three_state_output != first.three_state_output)
            throw std::runtime_error(fmt::format("{}: cell {} with its pins differs from {} in {}", file.string(),
                                                 written.cell, first.cell, group.files.front().string()));
        if (corner.process != files.front().second.process)
            throw std::runtime_error(fmt::format("{}: corner {} is not of process {}", file.string(), corner.name,
                                                 files.front().second.process));
    }

    const auto& written = group.written.front();
    auto subckt = read_subckt(netlist.file, written.cell);
    for (const auto& input : written.inputs)
        if (std::find(subckt.ports.begin(), subckt.ports.end(), input) == subckt.ports.end())
            throw std::runtime_error(fmt::format("{}: input {} is not a port of {}", group.files.front().string(), input,
                                                 written.cell));

    PlaybackBench bench;
    bench.cell = written.cell;
    bench.netlist = netlist.netlist;
    bench.process = files.front().second.process;
    bench.models = kit.deck_path(kit.models());
    bench.netlist_file = netlist.deck_path;
    bench.ports = subckt.ports;
    bench.inputs = written.inputs;
    for (const auto& [file, corner] : files) bench.corners.push_back(corner);

    group.leakage = {bench, written.three_state_output, {}, gmin_ladder()};
    group.capacitance = {bench, written.three_state_output, {}, gmin_ladder().front()};
    for (std::size_t f = 0; f < files.size(); ++f) {
        const auto& voltage = files[f].second.voltage;
        // a disabled state is held at each rail
        for (const auto& state : group.written[f].states) {
            if (!state.disabled) {
                group.leakage.cases.push_back({f, state.state, false, 0.0});
                continue;
            }
            group.leakage.cases.push_back({f, state.state, true, 0.0});
            group.leakage.cases.push_back({f, state.state, true, voltage});
        }
        // each input over every side state, the three-state output in its disabled states
        for (const auto& load : group.written[f].loads) {
            auto bit = std::find(written.inputs.begin(), written.inputs.end(), load.pin) - written.inputs.begin();
            for (const auto& state : group.written[f].states) {
                if (load.output ? !state.disabled : (state.state >> bit & 1) != 0) continue;
                group.capacitance.cases.push_back({f, load.pin, state.state});
            }
        }
    }
    return group;
}

std::vector<CaseResult> play_leakage(const PlaybackGroup& group, const std::string& template_text,
                                     const std::vector<MessagePattern>& patterns, const DeckRunner& runner) {
    const auto& deck = group.leakage;
    std::vector<std::vector<double>> labels;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) labels.push_back(leakage_labels(deck, i));
    auto render = [&](const std::vector<std::size_t>& cases, std::size_t first_step) {
        auto step = deck;
        step.cases.clear();
        for (auto index : cases) step.cases.push_back(deck.cases[index]);
        step.ladder.assign(deck.ladder.begin() + static_cast<long>(first_step), deck.ladder.end());
        return render_leakage_playback(template_text, step);
    };
    const auto& bench = deck.bench;
    return laddered_cases(labels, 1, true, render, runner,
                          fmt::format("playback_{}_{}_{}", bench.cell, bench.netlist, bench.process), patterns,
                          fmt::format("playback of {} {} {}", bench.cell, bench.netlist, bench.process), deck.ladder);
}

std::vector<CaseResult> play_capacitance(const PlaybackGroup& group, const std::string& template_text,
                                         const std::vector<MessagePattern>& patterns, const DeckRunner& runner) {
    const auto& deck = group.capacitance;
    const auto& ladder = gmin_ladder();
    std::vector<std::vector<double>> labels;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) labels.push_back(capacitance_labels(deck, i));
    auto render = [&](const std::vector<std::size_t>& cases, std::size_t first_step) {
        auto step = deck;
        step.cases.clear();
        for (auto index : cases) step.cases.push_back(deck.cases[index]);
        step.gmin = ladder.at(first_step);
        return render_capacitance_playback(template_text, step);
    };
    const auto& bench = deck.bench;
    return laddered_cases(labels, 2, false, render, runner,
                          fmt::format("playback_{}_{}_{}_capacitance", bench.cell, bench.netlist, bench.process),
                          patterns, fmt::format("capacitance playback of {} {} {}", bench.cell, bench.netlist, bench.process),
                          ladder);
}

std::vector<PlaybackResult> judge_playback(const PlaybackGroup& group, const std::vector<CaseResult>& leakage,
                                           const std::vector<CaseResult>& capacitance) {
    if (leakage.size() != group.leakage.cases.size() || capacitance.size() != group.capacitance.cases.size())
        throw std::runtime_error(fmt::format("{}: results of {} and {} cases for {} and {} planned", group.leakage.bench.cell,
                                             leakage.size(), capacitance.size(), group.leakage.cases.size(),
                                             group.capacitance.cases.size()));
    auto reasons_of = [](const CaseResult& result) {
        std::string text;
        for (const auto& reason : result.reasons) text += (text.empty() ? "" : "; ") + reason;
        return text;
    };

    std::vector<PlaybackResult> results;
    for (std::size_t f = 0; f < group.files.size(); ++f) {
        const auto& written = group.written[f];
        const auto& corner = group.leakage.bench.corners[f];
        const auto file = group.files[f].string();
        PlaybackResult result;
        result.file = file;

        auto worst = [&](double fraction, double share, const std::string& what) {
            if (fraction >= result.worst_fraction) {
                result.worst_fraction = fraction;
                result.worst_what = what;
            }
            if (share >= result.worst_share) {
                result.worst_share = share;
                result.worst_share_what = what;
            }
        };
        auto compare = [&](double written_watt, double played_watt, const std::string& what, int line) {
            ++result.values;
            bool bound = written_as_floor(written_watt, corner.voltage);
            double allowed = playback_allowance(played_watt, corner.voltage);
            if (bound)
                worst(0.0, std::max(0.0, played_watt - written_watt) / allowed, what);
            else
                worst(std::fabs(written_watt - played_watt) / std::fabs(played_watt),
                      std::fabs(written_watt - played_watt) / allowed, what);
            auto miss = bound
                            ? check_playback_bound(written_watt, played_watt, corner.voltage)
                            : check_playback(written_watt, played_watt, corner.voltage);
            if (miss) result.misses.push_back(fmt::format("{}:{}: {}: {}", file, line, what, *miss));
        };
        auto unplayed = [&](const std::string& what, int line, const std::string& why) {
            ++result.values;
            result.misses.push_back(fmt::format("{}:{}: {}: not played back at {}: {}", file, line, what, corner.name, why));
        };

        // leakage of each state; a bus holds the wire at a rail, and the library carries the larger held value
        std::map<unsigned, double> played;
        std::map<unsigned, std::string> failed;
        for (std::size_t i = 0; i < group.leakage.cases.size(); ++i) {
            const auto& entry = group.leakage.cases[i];
            if (entry.corner != f) continue;
            const auto& outcome = leakage[i];
            if (outcome.failed()) {
                auto& why = failed[entry.state];
                why += fmt::format("{}case {}, state {}{}: {}", why.empty() ? "" : "; ", i, entry.state,
                                   entry.held ? fmt::format(" held at {:g} V", entry.hold_voltage) : "", reasons_of(outcome));
                continue;
            }
            auto found = played.find(entry.state);
            played[entry.state] = found == played.end() ? outcome.row[0] : std::max(found->second, outcome.row[0]);
        }

        double sum = 0.0;
        std::size_t missing = 0;
        for (const auto& state : written.states) {
            auto what = fmt::format("when \"{}\"{}", state.when, state.disabled ? ", held" : "");
            if (failed.count(state.state) || !played.count(state.state)) {
                unplayed(what, state.line, failed.count(state.state) ? failed[state.state] : "no case");
                ++missing;
                continue;
            }
            compare(state.written_watt, played[state.state], what, state.line);
            sum += played[state.state];
        }
        if (missing == 0)
            compare(written.cell_leakage_watt, sum / static_cast<double>(written.states.size()), "cell_leakage_power",
                    written.cell_leakage_line);
        else
            unplayed("cell_leakage_power", written.cell_leakage_line,
                     fmt::format("{} of {} states have no played back value", missing, written.states.size()));

        // pin capacitance, the mean over the side states
        std::map<std::string, std::pair<double, double>> sums;
        std::map<std::string, int> counts;
        std::map<std::string, std::string> load_failed;
        for (std::size_t i = 0; i < group.capacitance.cases.size(); ++i) {
            const auto& entry = group.capacitance.cases[i];
            if (entry.corner != f) continue;
            auto& why = load_failed[entry.pin];
            std::string reason = reasons_of(capacitance[i]);
            if (!capacitance[i].failed()) {
                try {
                    auto farads = capacitance_of_charges(capacitance[i].row, corner.voltage);
                    sums[entry.pin].first += farads.first;
                    sums[entry.pin].second += farads.second;
                    ++counts[entry.pin];
                    continue;
                } catch (const std::exception& error) {
                    reason = error.what();
                }
            }
            why += fmt::format("{}case {}, side state {}: {}", why.empty() ? "" : "; ", i, entry.side_state, reason);
        }

        // compared at 0.5% with no floor: a fF is far above any numerical floor of the charge
        auto compare_load = [&](double written_farad, double played_farad, const std::string& what, int line) {
            ++result.values;
            double fraction = std::fabs(written_farad - played_farad) / played_farad;
            double share = fraction / PlaybackBound{}.fraction;
            worst(fraction, share, what);
            if (share > 1.0)
                result.misses.push_back(fmt::format("{}:{}: {}: written {:.6g} fF, played back {:.6g} fF, off by {:.3f}%",
                                                    file, line, what, written_farad * 1e15, played_farad * 1e15,
                                                    100 * fraction));
        };
        for (const auto& load : written.loads) {
            std::vector<std::string> names{"capacitance of " + load.pin};
            if (load.rise_farad > 0) {
                names.push_back("rise_capacitance of " + load.pin);
                names.push_back("fall_capacitance of " + load.pin);
            }
            if (!load_failed[load.pin].empty() || !counts[load.pin]) {
                auto why = counts[load.pin] || !load_failed[load.pin].empty() ? load_failed[load.pin] : "no side state";
                for (const auto& name : names) unplayed(name, load.line, why);
                continue;
            }
            double rise = sums[load.pin].first / counts[load.pin], fall = sums[load.pin].second / counts[load.pin];
            compare_load(load.farad, (rise + fall) / 2, names[0], load.line);
            if (load.rise_farad > 0) {
                compare_load(load.rise_farad, rise, names[1], load.line);
                compare_load(load.fall_farad, fall, names[2], load.line);
            }
        }
        results.push_back(result);
    }
    return results;
}

std::vector<PlaybackResult> play_back(const std::vector<std::pair<fs::path, Corner>>& files, const Kit& kit,
                                      const NetlistFile& netlist, const PlaybackTemplates& templates,
                                      const std::vector<MessagePattern>& patterns, const DeckRunner& runner) {
    auto group = plan_playback(files, kit, netlist);
    auto leakage = play_leakage(group, templates.leakage, patterns, runner);
    auto capacitance = play_capacitance(group, templates.capacitance, patterns, runner);
    return judge_playback(group, leakage, capacitance);
}

}  // namespace idle_nadir
