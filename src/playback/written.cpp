#include "playback/playback.h"

#include "liberty/boolean.h"
#include "liberty/reader.h"
#include "netlist/subckt.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <regex>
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

}  // namespace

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
    if (auto* comment = library.attribute("comment")) {
        if (comment->values.size() != 1) fail_at(file, comment->line, "the comment is not one string");
        written.comment = comment->values[0];
    }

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

PlaybackGroup plan_playback(const std::vector<std::pair<fs::path, Corner>>& files, const Kit& kit,
                            const NetlistFile& netlist, const std::vector<std::string>& model_corners) {
    if (files.empty()) throw std::runtime_error("a playback group with no file");
    PlaybackGroup group;
    for (const auto& [file, corner] : files) {
        group.files.push_back(file);
        group.written.push_back(read_written_leakage(file));
        bool from_model = std::find(model_corners.begin(), model_corners.end(), corner.name) != model_corners.end();
        if (from_model && group.written.back().comment.find("from the state-resolved model") == std::string::npos)
            throw std::runtime_error(fmt::format("{}: corner {} is written from the model, but the library's comment "
                                                 "does not say so", file.string(), corner.name));
        group.bounds.push_back(from_model ? model_playback_bound() : PlaybackBound{});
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

}  // namespace idle_nadir
