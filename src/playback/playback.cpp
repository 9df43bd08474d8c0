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

// Rows "@@case N VALUE..." for N from 0, then "@@done". A convergence message belongs to the case whose
// row comes next and fails that case only, with every line up to that row. Any other unknown line
// fails the deck.
struct CaseReading {
    std::vector<double> row;
    std::string convergence;    // the first convergence message of the case, or empty
};

std::vector<CaseReading> case_readings(const std::string& text, std::size_t count, std::size_t values,
                                       const std::vector<MessagePattern>& patterns, const std::string& what) {
    std::vector<CaseReading> readings;
    std::string convergence;
    bool done = false;
    int line_number = 0;
    auto fail = [&](const std::string& why, const std::string& line) {
        throw std::runtime_error(fmt::format("{}, output line {}: {}: '{}'", what, line_number, why, line));
    };

    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::istringstream words(line);
        std::string marker;
        words >> marker;
        if (marker == "@@case") {
            double index = -1;
            CaseReading reading{std::vector<double>(values), convergence};
            std::string rest;
            bool read = static_cast<bool>(words >> index);
            for (auto& value : reading.row) read = read && static_cast<bool>(words >> value);
            if (done || !read || (words >> rest) || index != double(readings.size()) || readings.size() >= count)
                fail("case row out of order or garbled", line);
            for (double value : reading.row)
                if (!std::isfinite(value) && reading.convergence.empty()) fail("value that is not finite", line);
            readings.push_back(reading);
            convergence.clear();
            continue;
        }
        if (marker == "@@done") {
            if (done || readings.size() != count)
                fail(fmt::format("{} of {} cases before the end", readings.size(), count), line);
            if (!convergence.empty()) fail("no convergence after the last case", convergence);
            done = true;
            continue;
        }
        // the dump that follows a failed op belongs to the failed case, as in the leakage sessions
        if (!convergence.empty()) continue;
        auto* known = classify(patterns, line);
        if (!known) fail("message that no known pattern matches", line);
        if (known->kind == MessageKind::Convergence) convergence = line;
    }
    if (!done) fail(fmt::format("output ends after {} of {} cases", readings.size(), count), "");
    return readings;
}

}  // namespace

std::vector<std::vector<double>> laddered_rows(std::size_t count, std::size_t values, const RenderCases& render,
                                               const DeckRunner& runner, const std::string& stem,
                                               const std::vector<MessagePattern>& patterns, const std::string& what,
                                               const std::vector<double>& ladder) {
    std::vector<std::vector<double>> rows(count);
    std::vector<std::vector<std::string>> reasons(count);
    std::vector<std::size_t> open(count);
    for (std::size_t i = 0; i < count; ++i) open[i] = i;

    for (double gmin : ladder) {
        if (open.empty()) break;
        auto name = gmin == ladder.front() ? stem + ".sp" : fmt::format("{}_gmin{:g}.sp", stem, gmin);
        auto readings = case_readings(runner(name, render(open, gmin)), open.size(), values, patterns,
                                      fmt::format("{} at gmin {:g}", what, gmin));
        std::vector<std::size_t> still_open;
        for (std::size_t k = 0; k < open.size(); ++k) {
            if (readings[k].convergence.empty()) {
                rows[open[k]] = readings[k].row;
                continue;
            }
            reasons[open[k]].push_back(fmt::format("gmin {:g}: {}", gmin, readings[k].convergence));
            still_open.push_back(open[k]);
        }
        open = still_open;
    }

    if (open.empty()) return rows;
    std::string text = fmt::format("{}: {} of {} cases did not converge at any gmin", what, open.size(), count);
    for (auto index : open) {
        text += fmt::format("\n    case {}:", index);
        for (const auto& reason : reasons[index]) text += " " + reason + ";";
        text.pop_back();
    }
    throw std::runtime_error(text);
}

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

std::string render_playback_deck(const std::string& template_text, const PlaybackDeck& deck) {
    if (deck.cases.empty()) throw std::runtime_error(fmt::format("{}: a playback deck with no case", deck.cell));

    std::string input_sources;
    for (const auto& input : deck.inputs) input_sources += fmt::format("V{} {} 0 0\n", input, node_name(input));
    std::string hold_source;
    if (!deck.held.empty()) hold_source = fmt::format("* held output\nVHOLD {} 0 0\n", node_name(deck.held));
    std::string instance = "Xplay";
    for (const auto& port : deck.ports) instance += " " + node_name(port);
    instance += " " + deck.cell;

    std::string cases;
    auto supply = deck_number(deck.corner.voltage);
    for (std::size_t i = 0; i < deck.cases.size(); ++i) {
        const auto& entry = deck.cases[i];
        cases += fmt::format("* case {}, state {}\n", i, entry.state);
        for (std::size_t bit = 0; bit < deck.inputs.size(); ++bit)
            cases += fmt::format("alter V{} dc = {}\n", deck.inputs[bit], (entry.state >> bit & 1) ? supply : "0");
        std::string held_power;
        if (!deck.held.empty()) {
            cases += fmt::format("alter VHOLD dc = {}\n", deck_number(entry.hold_voltage));
            held_power = fmt::format(" + {} * i(VHOLD)", deck_number(entry.hold_voltage));
        }
        cases += "op\n";
        cases += fmt::format("let power = -({} * (i(VVPWR) + i(VVPB)){})\n", supply, held_power);
        cases += fmt::format("echo \"@@case {} $&power\"\n", i);
        cases += "destroy all\n";
    }

    return fill_template(template_text, {
        {"cell", deck.cell},
        {"netlist", deck.netlist},
        {"corner", deck.corner.name},
        {"mode", deck.held.empty() ? "free" : "held"},
        {"gmin", fmt::format("{:g}", deck.gmin)},
        {"models", deck.models},
        {"process", deck.corner.process},
        {"netlist_file", deck.netlist_file},
        {"temperature", deck_number(deck.corner.temperature)},
        {"voltage", supply},
        {"input_sources", input_sources},
        {"hold_source", hold_source},
        {"instance", instance},
        {"cases", cases},
        {"case_count", std::to_string(deck.cases.size())},
    });
}

std::vector<double> parse_playback_output(const std::string& text, const PlaybackDeck& deck,
                                          const std::vector<MessagePattern>& patterns) {
    // one step of the ladder that play_back climbs, on output already in hand
    auto what = fmt::format("playback of {} at {} ({})", deck.cell, deck.corner.name, deck.held.empty() ? "free" : "held");
    auto rows = laddered_rows(deck.cases.size(), 1, [](const std::vector<std::size_t>&, double) { return std::string(); },
                              [&text](const std::string&, const std::string&) { return text; }, "parse", patterns, what,
                              {deck.gmin});
    std::vector<double> powers;
    for (const auto& row : rows) powers.push_back(row[0]);
    return powers;
}

std::string render_capacitance_playback(const std::string& template_text, const CapacitanceDeck& deck) {
    const auto& base = deck.base;
    if (deck.cases.empty()) throw std::runtime_error(fmt::format("{}: a capacitance playback with no case", base.cell));

    RampTiming timing;
    double rise_end = timing.lead + timing.ramp + timing.settle;
    double fall_end = rise_end + timing.ramp + timing.settle;
    auto supply = deck_number(base.corner.voltage);
    auto pulse = [&](const std::string& low, const std::string& high) {
        return fmt::format("[ {} {} {} {} {} {} {} ]", low, high, deck_number(timing.lead), deck_number(timing.ramp),
                           deck_number(timing.ramp), deck_number(timing.settle), deck_number(2 * fall_end));
    };

    std::string sources;
    std::vector<std::string> driven = base.inputs;
    if (!deck.driven_output.empty()) driven.push_back(deck.driven_output);
    for (const auto& pin : driven) sources += fmt::format("V{} {} 0 pulse(0 0 0 1n 1n 1n 1)\n", pin, node_name(pin));
    std::string instance = "Xplay";
    for (const auto& port : base.ports) instance += " " + node_name(port);
    instance += " " + base.cell;

    std::string cases;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) {
        const auto& entry = deck.cases[i];
        cases += fmt::format("* case {}, {} at side state {}\n", i, entry.pin, entry.side_state);
        for (std::size_t bit = 0; bit < base.inputs.size(); ++bit) {
            if (base.inputs[bit] == entry.pin) continue;
            auto level = (entry.side_state >> bit & 1) ? supply : "0";
            cases += fmt::format("alter @V{}[pulse] = {}\n", base.inputs[bit], pulse(level, level));
        }
        cases += fmt::format("alter @V{}[pulse] = {}\n", entry.pin, pulse("0", supply));
        cases += fmt::format("tran {} {} 0 {}\n", deck_number(timing.step), deck_number(fall_end), deck_number(timing.step));
        cases += fmt::format("meas tran q_rise integ i(V{}) from={} to={}\n", entry.pin, deck_number(timing.lead), deck_number(rise_end));
        cases += fmt::format("meas tran q_fall integ i(V{}) from={} to={}\n", entry.pin, deck_number(rise_end), deck_number(fall_end));
        cases += fmt::format("echo \"@@case {} $&q_rise $&q_fall\"\n", i);
        cases += "destroy all\n";
    }

    return fill_template(template_text, {
        {"cell", base.cell},
        {"netlist", base.netlist},
        {"corner", base.corner.name},
        {"mode", deck.driven_output.empty() ? "input" : "output"},
        {"gmin", fmt::format("{:g}", base.gmin)},
        {"models", base.models},
        {"process", base.corner.process},
        {"netlist_file", base.netlist_file},
        {"temperature", deck_number(base.corner.temperature)},
        {"voltage", supply},
        {"sources", sources},
        {"instance", instance},
        {"cases", cases},
        {"case_count", std::to_string(deck.cases.size())},
    });
}

std::vector<std::pair<double, double>> parse_capacitance_playback(const std::string& text, const CapacitanceDeck& deck,
                                                                  const std::vector<MessagePattern>& patterns) {
    auto what = fmt::format("capacitance playback of {} at {}", deck.base.cell, deck.base.corner.name);
    auto rows = laddered_rows(deck.cases.size(), 2, [](const std::vector<std::size_t>&, double) { return std::string(); },
                              [&text](const std::string&, const std::string&) { return text; }, "parse", patterns, what,
                              {deck.base.gmin});
    return capacitance_of_charges(rows, deck);
}

std::vector<std::pair<double, double>> capacitance_of_charges(const std::vector<std::vector<double>>& rows,
                                                              const CapacitanceDeck& deck) {
    auto what = fmt::format("capacitance playback of {} at {}", deck.base.cell, deck.base.corner.name);
    std::vector<std::pair<double, double>> farads;
    for (const auto& row : rows) {
        // charge flows out of the source's + terminal on the rise and back on the fall
        if (row.size() != 2 || row[0] >= 0 || row[1] <= 0)
            throw std::runtime_error(fmt::format("{}: case {} has a charge of the wrong sign", what, farads.size()));
        farads.emplace_back(-row[0] / deck.base.corner.voltage, row[1] / deck.base.corner.voltage);
    }
    return farads;
}

PlaybackResult play_back(const fs::path& file, const Kit& kit, const NetlistFile& netlist, const Corner& corner,
                         const PlaybackTemplates& templates, const std::vector<MessagePattern>& patterns,
                         const DeckRunner& runner) {
    const auto& template_text = templates.leakage;
    auto written = read_written_leakage(file);
    auto subckt = read_subckt(netlist.file, written.cell);

    for (const auto& input : written.inputs)
        if (std::find(subckt.ports.begin(), subckt.ports.end(), input) == subckt.ports.end())
            throw std::runtime_error(fmt::format("{}: input {} is not a port of {}", file.string(), input, written.cell));

    PlaybackDeck free;
    free.cell = written.cell;
    free.netlist = netlist.netlist;
    free.corner = corner;
    free.models = kit.deck_path(kit.models());
    free.netlist_file = netlist.deck_path;
    free.ports = subckt.ports;
    free.inputs = written.inputs;
    PlaybackDeck held = free;
    held.held = written.three_state_output;
    for (const auto& state : written.states) {
        if (!state.disabled) {
            free.cases.push_back({state.state, 0.0});
            continue;
        }
        held.cases.push_back({state.state, 0.0});
        held.cases.push_back({state.state, corner.voltage});
    }

    // A deck of some of the cases at one gmin. A case that does not converge runs again, alone with the
    // others that failed, at each larger gmin of the ladder.
    auto leakage_cases = [&](const PlaybackDeck& deck) -> RenderCases {
        return [&template_text, deck](const std::vector<std::size_t>& cases, double gmin) {
            auto step = deck;
            step.gmin = gmin;
            step.cases.clear();
            for (auto index : cases) step.cases.push_back(deck.cases[index]);
            return render_playback_deck(template_text, step);
        };
    };
    auto what = [&](const char* mode) {
        return fmt::format("playback of {} at {} ({})", written.cell, corner.name, mode);
    };

    // direct runs
    std::vector<double> played(written.states.size(), 0.0);
    auto stem = fmt::format("playback_{}_{}_{}", written.cell, netlist.netlist, corner.name);
    if (!free.cases.empty()) {
        auto rows = laddered_rows(free.cases.size(), 1, leakage_cases(free), runner, stem, patterns, what("free"));
        for (std::size_t i = 0; i < free.cases.size(); ++i) played[free.cases[i].state] = rows[i][0];
    }
    if (!held.cases.empty()) {
        auto rows = laddered_rows(held.cases.size(), 1, leakage_cases(held), runner, stem + "_held", patterns, what("held"));
        // a bus holds the wire at a rail, and the library carries the larger held value
        for (std::size_t i = 0; i < held.cases.size(); i += 2)
            played[held.cases[i].state] = std::max(rows[i][0], rows[i + 1][0]);
    }

    // compare
    PlaybackResult result;
    result.file = file.string();
    auto compare = [&](double written_watt, double played_watt, const std::string& what, int line) {
        ++result.values;
        double fraction = std::fabs(written_watt - played_watt) / std::fabs(played_watt);
        if (fraction >= result.worst_fraction) {
            result.worst_fraction = fraction;
            result.worst_what = what;
        }
        double share = std::fabs(written_watt - played_watt) / playback_allowance(played_watt, corner.voltage);
        if (share >= result.worst_share) {
            result.worst_share = share;
            result.worst_share_what = what;
        }
        if (auto miss = check_playback(written_watt, played_watt, corner.voltage))
            result.misses.push_back(fmt::format("{}:{}: {}: {}", file.string(), line, what, *miss));
    };
    double sum = 0.0;
    for (const auto& state : written.states) {
        compare(state.written_watt, played[state.state], fmt::format("when \"{}\"{}", state.when, state.disabled ? ", held" : ""),
                state.line);
        sum += played[state.state];
    }
    compare(written.cell_leakage_watt, sum / static_cast<double>(written.states.size()), "cell_leakage_power",
            written.cell_leakage_line);

    // pin capacitance: each input over every side state, the three-state output in its disabled states
    CapacitanceDeck inputs_deck{free, "", {}}, output_deck{free, written.three_state_output, {}};
    inputs_deck.base.cases.clear();
    output_deck.base.cases.clear();
    for (const auto& load : written.loads) {
        auto& deck = load.output ? output_deck : inputs_deck;
        auto bit = std::find(written.inputs.begin(), written.inputs.end(), load.pin) - written.inputs.begin();
        for (const auto& state : written.states) {
            if (load.output ? !state.disabled : (state.state >> bit & 1) != 0) continue;
            deck.cases.push_back({load.pin, state.state});
        }
    }
    std::map<std::string, std::pair<double, double>> sums;
    std::map<std::string, int> counts;
    for (const auto* deck : {&inputs_deck, &output_deck}) {
        if (deck->cases.empty()) continue;
        auto name = stem + (deck->driven_output.empty() ? "_inputs" : "_output");
        auto render = [&templates, deck](const std::vector<std::size_t>& cases, double gmin) {
            auto step = *deck;
            step.base.gmin = gmin;
            step.cases.clear();
            for (auto index : cases) step.cases.push_back(deck->cases[index]);
            return render_capacitance_playback(templates.capacitance, step);
        };
        auto rows = laddered_rows(deck->cases.size(), 2, render, runner, name, patterns,
                                  fmt::format("capacitance playback of {} at {}", written.cell, corner.name));
        auto farads = capacitance_of_charges(rows, *deck);
        for (std::size_t i = 0; i < farads.size(); ++i) {
            auto& sum = sums[deck->cases[i].pin];
            sum.first += farads[i].first;
            sum.second += farads[i].second;
            ++counts[deck->cases[i].pin];
        }
    }

    // compared at 0.5% with no floor: a fF is far above any numerical floor of the charge
    auto compare_load = [&](double written_farad, double played_farad, const std::string& what, int line) {
        ++result.values;
        double fraction = std::fabs(written_farad - played_farad) / played_farad;
        if (fraction >= result.worst_fraction) {
            result.worst_fraction = fraction;
            result.worst_what = what;
        }
        double share = fraction / PlaybackBound{}.fraction;
        if (share >= result.worst_share) {
            result.worst_share = share;
            result.worst_share_what = what;
        }
        if (share > 1.0)
            result.misses.push_back(fmt::format("{}:{}: {}: written {:.6g} fF, played back {:.6g} fF, off by {:.3f}%",
                                                file.string(), line, what, written_farad * 1e15, played_farad * 1e15,
                                                100 * fraction));
    };
    for (const auto& load : written.loads) {
        if (!counts[load.pin]) throw std::runtime_error(fmt::format("{}: no side state of pin {}", file.string(), load.pin));
        double rise = sums[load.pin].first / counts[load.pin], fall = sums[load.pin].second / counts[load.pin];
        compare_load(load.farad, (rise + fall) / 2, "capacitance of " + load.pin, load.line);
        if (load.rise_farad > 0) {
            compare_load(load.rise_farad, rise, "rise_capacitance of " + load.pin, load.line);
            compare_load(load.fall_farad, fall, "fall_capacitance of " + load.pin, load.line);
        }
    }
    return result;
}

}  // namespace idle_nadir
