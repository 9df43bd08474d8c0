#include "playback/playback.h"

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

std::string node(const std::string& port) {
    std::string name = port;
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    return name;
}

std::string number(double value) { return fmt::format("{:.12g}", value); }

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

}  // namespace

std::optional<std::string> check_playback(double written_watt, double played_watt, double voltage,
                                          const PlaybackBound& bound) {
    if (!std::isfinite(written_watt) || !std::isfinite(played_watt))
        return fmt::format("a value is not finite (written {} W, played back {} W)", written_watt, played_watt);
    double allowed = std::max(bound.fraction * std::fabs(played_watt), bound.floor_ampere * voltage);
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
    return written;
}

std::string render_playback_deck(const std::string& template_text, const PlaybackDeck& deck) {
    if (deck.cases.empty()) throw std::runtime_error(fmt::format("{}: a playback deck with no case", deck.cell));

    std::string input_sources;
    for (const auto& input : deck.inputs) input_sources += fmt::format("V{} {} 0 0\n", input, node(input));
    std::string hold_source;
    if (!deck.held.empty()) hold_source = fmt::format("* held output\nVHOLD {} 0 0\n", node(deck.held));
    std::string instance = "Xplay";
    for (const auto& port : deck.ports) instance += " " + node(port);
    instance += " " + deck.cell;

    std::string cases;
    auto supply = number(deck.corner.voltage);
    for (std::size_t i = 0; i < deck.cases.size(); ++i) {
        const auto& entry = deck.cases[i];
        cases += fmt::format("* case {}, state {}\n", i, entry.state);
        for (std::size_t bit = 0; bit < deck.inputs.size(); ++bit)
            cases += fmt::format("alter V{} dc = {}\n", deck.inputs[bit], (entry.state >> bit & 1) ? supply : "0");
        std::string held_power;
        if (!deck.held.empty()) {
            cases += fmt::format("alter VHOLD dc = {}\n", number(entry.hold_voltage));
            held_power = fmt::format(" + {} * i(VHOLD)", number(entry.hold_voltage));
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
        {"models", deck.models},
        {"process", deck.corner.process},
        {"netlist_file", deck.netlist_file},
        {"temperature", number(deck.corner.temperature)},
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
    std::vector<double> powers;
    bool done = false;
    int line_number = 0;
    auto fail = [&](const std::string& why, const std::string& line) {
        throw std::runtime_error(fmt::format("playback of {} at {} ({}), output line {}: {}: '{}'", deck.cell,
                                             deck.corner.name, deck.held.empty() ? "free" : "held", line_number, why,
                                             line));
    };

    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::istringstream words(line);
        std::string marker;
        words >> marker;
        if (marker == "@@case") {
            double index = -1, power = 0;
            std::string rest;
            if (done || !(words >> index >> power) || (words >> rest) || index != double(powers.size()) ||
                powers.size() >= deck.cases.size() || !std::isfinite(power))
                fail("case row out of order or garbled", line);
            powers.push_back(power);
            continue;
        }
        if (marker == "@@done") {
            if (done || powers.size() != deck.cases.size()) fail(fmt::format("{} of {} cases before the end", powers.size(), deck.cases.size()), line);
            done = true;
            continue;
        }
        auto* known = classify(patterns, line);
        if (!known) fail("message that no known pattern matches", line);
        if (known->kind == MessageKind::Convergence) fail("no convergence", line);
    }
    if (!done) fail(fmt::format("output ends after {} of {} cases", powers.size(), deck.cases.size()), "");
    return powers;
}

PlaybackResult play_back(const fs::path& file, const Kit& kit, const std::string& netlist, const Corner& corner,
                         const std::string& template_text, const std::vector<MessagePattern>& patterns,
                         const DeckRunner& runner) {
    if (netlist != "plain") throw std::runtime_error(fmt::format("playback of netlist '{}' is not built yet", netlist));
    auto written = read_written_leakage(file);
    auto subckt = read_subckt(kit.hd_netlist(), written.cell);

    for (const auto& input : written.inputs)
        if (std::find(subckt.ports.begin(), subckt.ports.end(), input) == subckt.ports.end())
            throw std::runtime_error(fmt::format("{}: input {} is not a port of {}", file.string(), input, written.cell));

    PlaybackDeck free;
    free.cell = written.cell;
    free.netlist = netlist;
    free.corner = corner;
    free.models = kit.deck_path(kit.models());
    free.netlist_file = kit.deck_path(kit.hd_netlist());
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

    // direct runs
    std::vector<double> played(written.states.size(), 0.0);
    auto stem = fmt::format("playback_{}_{}_{}", written.cell, netlist, corner.name);
    if (!free.cases.empty()) {
        auto powers = parse_playback_output(runner(stem + ".sp", render_playback_deck(template_text, free)), free, patterns);
        for (std::size_t i = 0; i < free.cases.size(); ++i) played[free.cases[i].state] = powers[i];
    }
    if (!held.cases.empty()) {
        auto powers = parse_playback_output(runner(stem + "_held.sp", render_playback_deck(template_text, held)), held, patterns);
        // a bus holds the wire at a rail, and the library carries the larger held value
        for (std::size_t i = 0; i < held.cases.size(); i += 2)
            played[held.cases[i].state] = std::max(powers[i], powers[i + 1]);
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
        PlaybackBound bound;
        double share = std::fabs(written_watt - played_watt) /
                       std::max(bound.fraction * std::fabs(played_watt), bound.floor_ampere * corner.voltage);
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
    return result;
}

}  // namespace idle_nadir
