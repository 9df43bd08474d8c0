#include "device/session.h"

#include "device/units.h"
#include "sim/text.h"

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

bool positive(double value) { return std::isfinite(value) && value > 0; }

toml::table parse_toml(const fs::path& file) {
    try {
        return toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }
}

void refuse_unknown_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str())))
            throw std::runtime_error(fmt::format("{}: unknown key '{}'", where, key.str()));
}

const toml::table& section(const toml::table& table, const std::string& name, const fs::path& file) {
    auto* found = table[name].as_table();
    if (!found) throw std::runtime_error(fmt::format("{}: no [{}] table", file.string(), name));
    return *found;
}

double number(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<double>();
    if (!value) throw std::runtime_error(fmt::format("{}: no number '{}'", where, key));
    return *value;
}

std::vector<double> ascending_list(const toml::table& table, const std::string& key, const std::string& where) {
    auto* list = table[key].as_array();
    if (!list || list->empty()) throw std::runtime_error(fmt::format("{}: no list '{}'", where, key));
    std::vector<double> values;
    for (auto& node : *list) {
        auto value = node.value<double>();
        if (!value || !std::isfinite(*value)) throw std::runtime_error(fmt::format("{}: '{}' holds a value that is not a number", where, key));
        if (!values.empty() && *value <= values.back())
            throw std::runtime_error(fmt::format("{}: '{}' is not strictly ascending at {:g}", where, key, *value));
        values.push_back(*value);
    }
    return values;
}

std::string polarity_name(Polarity polarity) { return polarity == Polarity::nmos ? "nmos" : "pmos"; }

// An NMOS has its source and bulk at 0 V, a PMOS at the supply. `level` is the gate's move from off toward on.
// Each prefix names a set of four sources, VDRAIN, VGATE, VSOURCE and VBULK after it.
std::string terminal_alters(Polarity polarity, const std::vector<std::string>& prefixes) {
    std::string text;
    if (polarity == Polarity::pmos) text += "    let gate_level = supply - level\n";
    for (const auto& prefix : prefixes) {
        if (polarity == Polarity::nmos)
            text += fmt::format("    alter {0}DRAIN dc = supply\n"
                                "    alter {0}GATE dc = level\n"
                                "    alter {0}SOURCE dc = 0\n"
                                "    alter {0}BULK dc = 0\n",
                                prefix);
        else
            text += fmt::format("    alter {0}DRAIN dc = 0\n"
                                "    alter {0}GATE dc = gate_level\n"
                                "    alter {0}SOURCE dc = supply\n"
                                "    alter {0}BULK dc = supply\n",
                                prefix);
    }
    text.pop_back();
    return text;
}

// The unit instances of a plan, as the deck names them: each drawn size, then the three junctions
std::vector<std::string> unit_names(const DevicePlan& plan) {
    std::vector<std::string> names;
    for (std::size_t i = 0; i < plan.drawn.size(); ++i) names.push_back(fmt::format("XDRAWN{}", i + 1));
    for (std::size_t i = 0; i < plan.flavour.junctions.size(); ++i) names.push_back(fmt::format("XJUNCTION{}", i + 1));
    return names;
}

// i(V...) is the current into a source's + terminal. An off NMOS draws it out of VDRAIN and VGATE and into
// VSOURCE and VBULK, and a PMOS the other way round.
TerminalCurrents terminal_currents(Polarity polarity, const std::vector<double>& printed) {
    const double sign = polarity == Polarity::nmos ? 1.0 : -1.0;
    TerminalCurrents current;
    current.drain = -sign * printed[0];
    current.gate = -sign * printed[1] + 0.0;  // no negative zero
    current.source = sign * printed[2];
    current.bulk = sign * printed[3];
    return current;
}

// Two junctions for the solve and a third for the check, of another width
std::array<JunctionGeometry, 3> junction_list(const toml::table& entry, const std::string& where) {
    auto* list = entry["junctions"].as_array();
    if (!list || list->size() != 3)
        throw std::runtime_error(where + ": needs 'junctions', two for the solve and one for the check");
    std::array<JunctionGeometry, 3> junctions;
    for (std::size_t i = 0; i < 3; ++i) {
        auto* table = list->get(i)->as_table();
        const auto junction_where = fmt::format("{} junction {}", where, i + 1);
        if (!table) throw std::runtime_error(junction_where + ": not a table");
        refuse_unknown_keys(*table, {"width", "area", "perimeter"}, junction_where);
        auto& junction = junctions[i];
        junction.width_um = number(*table, "width", junction_where);
        junction.area_um2 = number(*table, "area", junction_where);
        junction.perimeter_um = number(*table, "perimeter", junction_where);
        if (!positive(junction.width_um) || !positive(junction.area_um2) || !positive(junction.sidewall_um()))
            throw std::runtime_error(junction_where + ": width and area must be above 0, and the perimeter above the width");
    }
    try {
        check_junction_pair(junctions[0], junctions[1]);
    } catch (const std::exception& error) {
        throw std::runtime_error(where + ": " + error.what());
    }
    for (std::size_t i = 0; i < 2; ++i)
        if (std::fabs(junctions[2].width_um - junctions[i].width_um) < 1e-9)
            throw std::runtime_error(fmt::format("{}: the check junction has the width of solve junction {}, {:g} um",
                                                 where, i + 1, junctions[i].width_um));
    return junctions;
}

}  // namespace

DeviceConfig read_device_config(const fs::path& devices_file, const fs::path& grid_file) {
    DeviceConfig config;

    // grid
    auto grid_table = parse_toml(grid_file);
    refuse_unknown_keys(grid_table, {"grid"}, grid_file.string());
    const auto& grid = section(grid_table, "grid", grid_file);
    const auto grid_where = grid_file.string() + " [grid]";
    refuse_unknown_keys(grid, {"processes", "temperatures", "voltages"}, grid_where);
    auto* processes = grid["processes"].as_array();
    if (!processes || processes->empty()) throw std::runtime_error(grid_where + ": no list 'processes'");
    for (auto& node : *processes) {
        auto name = node.value<std::string>();
        if (!name || !is_word(*name)) throw std::runtime_error(grid_where + ": a process that is not a section name");
        if (std::find(config.processes.begin(), config.processes.end(), *name) != config.processes.end())
            throw std::runtime_error(fmt::format("{}: process {} is listed twice", grid_where, *name));
        config.processes.push_back(*name);
    }
    config.temperatures = ascending_list(grid, "temperatures", grid_where);
    config.voltages = ascending_list(grid, "voltages", grid_where);
    if (config.voltages.front() <= 0) throw std::runtime_error(grid_where + ": a supply that is not above 0 V");

    // session and sweep
    auto table = parse_toml(devices_file);
    refuse_unknown_keys(table, {"session", "sweep", "flavour"}, devices_file.string());
    const auto& session = section(table, "session", devices_file);
    const auto session_where = devices_file.string() + " [session]";
    refuse_unknown_keys(session, {"gmin", "floor_factor"}, session_where);
    config.gmin = number(session, "gmin", session_where);
    config.floor_factor = number(session, "floor_factor", session_where);
    if (!positive(config.gmin) || !positive(config.floor_factor))
        throw std::runtime_error(session_where + ": gmin and floor_factor must be above 0");

    const auto& sweep = section(table, "sweep", devices_file);
    const auto sweep_where = devices_file.string() + " [sweep]";
    refuse_unknown_keys(sweep, {"drain", "drive_step", "drive_stop"}, sweep_where);
    config.sweep_drain = number(sweep, "drain", sweep_where);
    config.drive_step = number(sweep, "drive_step", sweep_where);
    config.drive_stop = number(sweep, "drive_stop", sweep_where);
    if (!positive(config.drive_step) || !positive(config.drive_stop) || config.drive_step > config.drive_stop)
        throw std::runtime_error(sweep_where + ": drive_step and drive_stop must be above 0, the step no larger");
    if (std::none_of(config.voltages.begin(), config.voltages.end(),
                     [&](double v) { return std::fabs(v - config.sweep_drain) < 1e-9; }))
        throw std::runtime_error(fmt::format("{}: drain {:g} V is not a grid supply", sweep_where, config.sweep_drain));

    // flavours
    auto* flavours = table["flavour"].as_array();
    if (!flavours || flavours->empty()) throw std::runtime_error(devices_file.string() + ": no [[flavour]]");
    for (auto& node : *flavours) {
        auto* entry = node.as_table();
        if (!entry) throw std::runtime_error(devices_file.string() + ": a [[flavour]] that is not a table");
        const auto where = devices_file.string() + " [[flavour]]";
        refuse_unknown_keys(*entry, {"name", "polarity", "width", "length", "junctions"}, where);
        Flavour flavour;
        auto name = (*entry)["name"].value<std::string>();
        if (!name || !is_word(*name)) throw std::runtime_error(where + ": no name, or one that is not a model name");
        flavour.name = *name;
        const auto named = where + " " + flavour.name;
        auto polarity = (*entry)["polarity"].value<std::string>();
        if (polarity == std::optional<std::string>("nmos")) flavour.polarity = Polarity::nmos;
        else if (polarity == std::optional<std::string>("pmos")) flavour.polarity = Polarity::pmos;
        else throw std::runtime_error(named + ": polarity is nmos or pmos");
        flavour.width_um = number(*entry, "width", named);
        flavour.length_um = number(*entry, "length", named);
        if (!positive(flavour.width_um) || !positive(flavour.length_um))
            throw std::runtime_error(named + ": width and length must be above 0");
        flavour.junctions = junction_list(*entry, named);
        for (const auto& other : config.flavours)
            if (other.name == flavour.name) throw std::runtime_error(named + ": named twice");
        config.flavours.push_back(flavour);
    }
    return config;
}

std::string device_instance(const std::string& flavour, const std::string& instance) {
    std::string name = instance;
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    return "m." + name + ".msky130_fd_pr__" + flavour;
}

std::vector<double> sweep_drives(const DeviceConfig& config) {
    std::vector<double> drives;
    auto steps = static_cast<long>(std::floor(config.drive_stop / config.drive_step + 1e-9));
    for (long i = 0; i <= steps; ++i) drives.push_back(std::round(i * config.drive_step * 1e9) / 1e9);
    return drives;
}

DevicePlan plan_device(const DeviceConfig& config, const Flavour& flavour, const std::string& process,
                       const std::string& models, const std::vector<DrawnSize>& drawn) {
    DevicePlan plan;
    plan.drawn = drawn;
    plan.flavour = flavour;
    plan.process = process;
    plan.models = models;
    plan.gmin = config.gmin;
    plan.temperatures = config.temperatures;
    plan.voltages = config.voltages;
    plan.sweep_drain = config.sweep_drain;
    plan.drives = sweep_drives(config);
    return plan;
}

std::string render_device_deck(const std::string& template_text, const DevicePlan& plan) {
    auto fail = [&](const std::string& why) {
        return std::runtime_error(fmt::format("device {} {}: {}", plan.flavour.name, plan.process, why));
    };
    if (!is_word(plan.flavour.name)) throw fail("the flavour is not a model name");
    if (!is_word(plan.process)) throw fail("the process is not a section name of the models");
    if (plan.models.empty()) throw fail("no model library");
    if (!positive(plan.gmin)) throw fail(fmt::format("gmin {:g} S is not above 0 S", plan.gmin));
    if (!positive(plan.flavour.width_um) || !positive(plan.flavour.length_um))
        throw fail("a width or length that is not above 0");
    if (plan.temperatures.empty() || plan.voltages.empty() || plan.drives.empty())
        throw fail("a plan without temperatures, supplies or drives");

    // compose takes fewer than 1000 arguments
    for (const auto* list : {&plan.temperatures, &plan.voltages, &plan.drives})
        if (list->size() > 900) throw fail(fmt::format("a list of {} values, more than a deck's lists hold", list->size()));
    for (double temperature : plan.temperatures)
        if (!std::isfinite(temperature)) throw fail("a temperature that is not finite");
    for (double voltage : plan.voltages)
        if (!positive(voltage)) throw fail(fmt::format("supply {:g} V is not above 0 V", voltage));
    if (!positive(plan.sweep_drain)) throw fail("the sweep's drain voltage is not above 0 V");
    for (double drive : plan.drives)
        if (!std::isfinite(drive) || drive < 0 || drive > plan.sweep_drain)
            throw fail(fmt::format("gate drive {:g} V lies outside 0 to {:g} V", drive, plan.sweep_drain));

    for (const auto& size : plan.drawn)
        if (!positive(size.width_um) || !positive(size.length_um)) throw fail("a drawn size that is not above 0");
    for (const auto& junction : plan.flavour.junctions)
        if (!positive(junction.width_um) || !positive(junction.area_um2) || !positive(junction.sidewall_um()))
            throw fail("a junction without width, area and sidewall above 0");

    // unit instances, then the row that prints their quantities
    auto names = unit_names(plan);
    std::string instances, lets;
    auto device = "sky130_fd_pr__" + plan.flavour.name;
    for (std::size_t i = 0; i < plan.drawn.size(); ++i)
        instances += fmt::format("{} unit_drain unit_gate unit_source unit_bulk {} w={} l={}\n", names[i], device,
                                 deck_number(plan.drawn[i].width_um), deck_number(plan.drawn[i].length_um));
    for (std::size_t i = 0; i < plan.flavour.junctions.size(); ++i) {
        const auto& junction = plan.flavour.junctions[i];
        auto area = deck_number(junction.area_um2);
        auto perimeter = deck_number(junction.perimeter_um);
        instances += fmt::format("{} unit_drain unit_gate unit_source unit_bulk {} w={} l={} ad={} as={} pd={} ps={}\n",
                                 names[plan.drawn.size() + i], device, deck_number(junction.width_um),
                                 deck_number(plan.flavour.length_um), area, area, perimeter, perimeter);
    }
    std::size_t slot = 0;
    for (const auto& name : names)
        for (const auto& quantity : part_quantities())
            lets += fmt::format("      let units[{}] = @{}[{}]\n", slot++, device_instance(plan.flavour.name, name), quantity);
    instances.pop_back();
    lets.pop_back();

    return fill_template(template_text, {
        {"flavour", plan.flavour.name},
        {"instance", device_instance(plan.flavour.name)},
        {"polarity", polarity_name(plan.flavour.polarity)},
        {"process", plan.process},
        {"width", deck_number(plan.flavour.width_um)},
        {"length", deck_number(plan.flavour.length_um)},
        {"gmin", fmt::format("{:g}", plan.gmin)},
        {"models", plan.models},
        {"temperatures", compose_values(plan.temperatures)},
        {"voltages", compose_values(plan.voltages)},
        {"drives", compose_values(plan.drives)},
        {"temperature_count", std::to_string(plan.temperatures.size())},
        {"voltage_count", std::to_string(plan.voltages.size())},
        {"drive_count", std::to_string(plan.drives.size())},
        {"sweep_drain", deck_number(plan.sweep_drain)},
        {"off_alters", terminal_alters(plan.flavour.polarity, {"V", "VUNIT_"})},
        {"sweep_alters", terminal_alters(plan.flavour.polarity, {"V"})},
        {"unit_instances", instances},
        {"unit_count", std::to_string(slot)},
        {"unit_lets", lets},
    });
}

DeviceMeasurement parse_device_output(const std::string& output, const DevicePlan& plan,
                                      const std::vector<MessagePattern>& patterns) {
    const std::size_t per_temperature = plan.voltages.size() + plan.drives.size();
    const std::size_t points = plan.point_count();
    if (points == 0) throw std::runtime_error(fmt::format("device {} {}: an empty plan", plan.flavour.name, plan.process));

    DeviceMeasurement measurement;
    measurement.flavour = plan.flavour;
    measurement.process = plan.process;
    measurement.gmin = plan.gmin;
    measurement.drawn = plan.drawn;

    // the planned point: temperature, drain voltage and drive, and whether it is an off point
    struct Planned {
        double temperature, drain, drive;
        bool off;
    };
    auto planned = [&](std::size_t point) {
        const auto t = point / per_temperature;
        const auto k = point % per_temperature;
        if (k < plan.voltages.size()) return Planned{plan.temperatures[t], plan.voltages[k], 0.0, true};
        return Planned{plan.temperatures[t], plan.sweep_drain, plan.drives[k - plan.voltages.size()], false};
    };
    auto point_name = [&](std::size_t point) {
        auto p = planned(point);
        if (p.off) return fmt::format("off point {} at {:g} C and {:g} V", point, p.temperature, p.drain);
        return fmt::format("sweep point {} at {:g} C, drain {:g} V, drive {:g} V", point, p.temperature, p.drain, p.drive);
    };

    // the off point whose unit row must come next, if any
    const std::size_t unit_values = part_quantities().size() * unit_names(plan).size();
    std::optional<std::size_t> awaiting_units;

    std::size_t next = 0;
    bool done = false;
    int line_number = 0;
    auto fail = [&](const std::string& why, const std::string& line) {
        return std::runtime_error(fmt::format("device {} {}, output line {}: {}: '{}'", plan.flavour.name, plan.process,
                                              line_number, why, line));
    };

    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();

        // units = ( id igidl igisl ibd ibs isub of each unit instance )
        bool unit_row = line.rfind("units = (", 0) == 0;
        if (awaiting_units) {
            const auto point = *awaiting_units;
            if (!unit_row) throw fail(fmt::format("the {} has no unit row after it", point_name(point)), line);
            std::vector<double> values;
            if (auto why = parse_printed_vector(line, "units", values))
                throw fail(fmt::format("the unit row of the {} has {}", point_name(point), *why), line);
            if (values.size() != unit_values)
                throw fail(fmt::format("the unit row of the {} has {} values, where {} are planned", point_name(point),
                                       values.size(), unit_values),
                           line);
            auto& units = measurement.off.back().units;
            for (std::size_t i = 0; i < values.size(); i += part_quantities().size())
                units.push_back(device_parts({values.begin() + i, values.begin() + i + part_quantities().size()}));
            awaiting_units.reset();
            continue;
        }
        if (unit_row) throw fail("a unit row without its off row", line);

        if (done) {
            auto* known = classify(patterns, line);
            if (!known || known->kind != MessageKind::Quiet) throw fail("line after the deck's end", line);
            continue;
        }
        if (line.rfind("@@", 0) != 0) {
            auto* known = classify(patterns, line);
            if (!known) throw fail("message that no known pattern matches", line);
            if (known->kind == MessageKind::Convergence)
                throw fail(next < points ? "convergence message before the " + point_name(next)
                                         : "convergence message after the last point",
                           line);
            continue;
        }

        auto fields = split_words(line);
        const auto& marker = fields[0];
        double index = -1;
        if (marker == "@@done") {
            if (fields.size() != 2 || !parse_number(fields[1], index) || index != double(points) || next != points)
                throw fail(fmt::format("deck ended after {} of {} points", next, points), line);
            done = true;
            continue;
        }
        if (marker == "@@unsolved") {
            if (next >= points) throw fail("unsolved marker after the last point", line);
            throw fail("no operating point at the " + point_name(next), line);
        }
        if (marker != "@@off" && marker != "@@sweep") throw fail("unknown marker", line);
        if (next >= points) throw fail("a row beyond the plan", line);

        // @@off point T V, the terminals, then id igidl igisl ibd ibs isub; @@sweep point T V drive, the terminals
        const auto due = planned(next);
        if (due.off != (marker == "@@off")) throw fail(fmt::format("{} row where the {} is due", marker, point_name(next)), line);
        const std::size_t expected = due.off ? 14 : 9;
        std::vector<double> values;
        for (std::size_t i = 1; i < fields.size(); ++i) {
            double value = 0;
            if (!parse_number(fields[i], value)) throw fail(fmt::format("the {} has a value that does not parse", point_name(next)), line);
            values.push_back(value);
        }
        if (fields.size() != expected) throw fail(fmt::format("the {} has the wrong count of values", point_name(next)), line);
        if (values[0] != double(next) || !printed_equal(values[1], due.temperature) || !printed_equal(values[2], due.drain) ||
            (!due.off && !printed_equal(values[3], due.drive)))
            throw fail(fmt::format("row carries another point than the {}", point_name(next)), line);

        const std::size_t first_current = due.off ? 3 : 4;
        auto current = terminal_currents(plan.flavour.polarity,
                                         {values.begin() + first_current, values.begin() + first_current + 4});
        if (!due.off) {
            measurement.sweep.push_back({due.temperature, due.drain, due.drive, current});
            ++next;
            continue;
        }

        // the parts must add up to the bulk terminal current
        auto parts = device_parts({values.begin() + 7, values.end()});
        if (std::fabs(parts.bulk() - current.bulk) > part_tolerance * due.drain)
            throw fail(fmt::format("the {} sends {:.6g} A into its bulk, where its parts add up to {:.6g} A",
                                   point_name(next), current.bulk, parts.bulk()),
                       line);
        measurement.off.push_back({due.temperature, due.drain, current, parts, {}});
        if (unit_values > 0) awaiting_units = next;
        ++next;
    }

    if (awaiting_units) throw fail(fmt::format("output ends before the unit row of the {}", point_name(*awaiting_units)), "");
    if (!done) {
        if (next < points) throw fail("output ends before the " + point_name(next), "");
        throw fail("output ends without the deck's end marker", "");
    }
    return measurement;
}

DeviceMeasurement measure_device(const DevicePlan& plan, const std::string& template_text,
                                 const std::vector<MessagePattern>& patterns, const SessionRunner& runner) {
    auto deck = render_device_deck(template_text, plan);
    auto name = fmt::format("device_{}_{}.sp", plan.flavour.name, plan.process);
    return parse_device_output(runner(name, deck), plan, patterns);
}

fs::path device_store_file(const fs::path& store, const std::string& flavour, const std::string& process) {
    return store / "devices" / flavour / (process + ".json");
}

namespace {

json currents_json(const TerminalCurrents& current) {
    return {{"drain", current.drain}, {"gate", current.gate}, {"source", current.source}, {"bulk", current.bulk}};
}

json parts_json(const DeviceParts& parts) {
    return {{"id", parts.channel}, {"igidl", parts.gidl}, {"igisl", parts.gisl}, {"ibd", parts.drain_junction},
            {"ibs", parts.source_junction}, {"isub", parts.impact}};
}

DeviceParts parts_from(const json& entry) {
    return {entry.at("id").get<double>(), entry.at("igidl").get<double>(), entry.at("igisl").get<double>(),
            entry.at("ibd").get<double>(), entry.at("ibs").get<double>(), entry.at("isub").get<double>()};
}

json junction_json(const JunctionGeometry& junction) {
    return {{"width_um", junction.width_um}, {"area_um2", junction.area_um2}, {"perimeter_um", junction.perimeter_um}};
}

json unit_json(const UnitPoint& point) {
    return {{"temperature", point.temperature}, {"voltage", point.voltage}, {"gidl", point.gidl},
            {"undrawn_junction", point.undrawn_junction}, {"junctions", point.junctions}, {"solved", point.solved},
            {"area_current", point.area_current}, {"sidewall_current", point.sidewall_current},
            {"judged", point.judged}, {"predicted_check", point.predicted_check}};
}

UnitPoint unit_from(const json& entry, const fs::path& file) {
    UnitPoint point;
    point.temperature = entry.at("temperature").get<double>();
    point.voltage = entry.at("voltage").get<double>();
    point.gidl = entry.at("gidl").get<std::vector<double>>();
    point.undrawn_junction = entry.at("undrawn_junction").get<double>();
    auto junctions = entry.at("junctions").get<std::vector<double>>();
    if (junctions.size() != 3)
        throw std::runtime_error(fmt::format("{}: a unit point at {:g} C and {:g} V with {} junction currents, not 3",
                                             file.string(), point.temperature, point.voltage, junctions.size()));
    std::copy(junctions.begin(), junctions.end(), point.junctions.begin());
    point.solved = entry.at("solved").get<bool>();
    point.area_current = entry.at("area_current").get<double>();
    point.sidewall_current = entry.at("sidewall_current").get<double>();
    point.judged = entry.at("judged").get<bool>();
    point.predicted_check = entry.at("predicted_check").get<double>();
    return point;
}

TerminalCurrents currents_from(const json& entry) {
    return {entry.at("drain").get<double>(), entry.at("gate").get<double>(), entry.at("source").get<double>(),
            entry.at("bulk").get<double>()};
}

}  // namespace

void save_device_measurement(const fs::path& file, const DeviceMeasurement& measurement) {
    if (measurement.unit_terms.size() != measurement.off.size())
        throw std::runtime_error(fmt::format("{}: {} unit points for {} off points", file.string(),
                                             measurement.unit_terms.size(), measurement.off.size()));
    json off = json::array();
    for (const auto& point : measurement.off) {
        json units = json::array();
        for (const auto& parts : point.units) units.push_back(parts_json(parts));
        off.push_back({{"temperature", point.temperature}, {"voltage", point.voltage},
                       {"current", currents_json(point.current)}, {"parts", parts_json(point.parts)}, {"units", units}});
    }
    json drawn = json::array();
    for (const auto& size : measurement.drawn) drawn.push_back({{"width_um", size.width_um}, {"length_um", size.length_um}});
    json junctions = json::array();
    for (const auto& junction : measurement.flavour.junctions) junctions.push_back(junction_json(junction));
    json unit_terms = json::array();
    for (const auto& point : measurement.unit_terms) unit_terms.push_back(unit_json(point));
    json sweep = json::array();
    for (const auto& point : measurement.sweep)
        sweep.push_back({{"temperature", point.temperature}, {"drain_voltage", point.drain_voltage},
                         {"gate_drive", point.gate_drive}, {"current", currents_json(point.current)}});
    const auto& flavour = measurement.flavour;
    json document = {
        {"flavour", {{"name", flavour.name}, {"polarity", polarity_name(flavour.polarity)},
                     {"width_um", flavour.width_um}, {"length_um", flavour.length_um}, {"junctions", junctions}}},
        {"process", measurement.process}, {"gmin", measurement.gmin}, {"drawn", drawn},
        {"off", off}, {"sweep", sweep}, {"unit_terms", unit_terms},
        {"simulator", measurement.simulator}, {"finished_utc", measurement.finished_utc},
    };

    // write then rename, so a crash leaves no half file
    auto temporary = file;
    temporary += ".partial";
    write_text(temporary, document.dump(1) + "\n");
    fs::rename(temporary, file);
}

DeviceMeasurement load_device_measurement(const fs::path& file) {
    if (!fs::exists(file)) throw std::runtime_error(fmt::format("{}: no device measurement stored", file.string()));
    DeviceMeasurement measurement;
    try {
        auto document = json::parse(read_text(file));
        const auto& flavour = document.at("flavour");
        measurement.flavour.name = flavour.at("name");
        auto polarity = flavour.at("polarity").get<std::string>();
        if (polarity != "nmos" && polarity != "pmos")
            throw std::runtime_error(fmt::format("{}: polarity '{}' is neither nmos nor pmos", file.string(), polarity));
        measurement.flavour.polarity = polarity == "nmos" ? Polarity::nmos : Polarity::pmos;
        measurement.flavour.width_um = flavour.at("width_um");
        measurement.flavour.length_um = flavour.at("length_um");
        const auto& junctions = flavour.at("junctions");
        if (!junctions.is_array() || junctions.size() != 3)
            throw std::runtime_error(fmt::format("{}: the flavour has no three junctions", file.string()));
        for (std::size_t i = 0; i < 3; ++i)
            measurement.flavour.junctions[i] = {junctions[i].at("width_um").get<double>(),
                                                junctions[i].at("area_um2").get<double>(),
                                                junctions[i].at("perimeter_um").get<double>()};
        measurement.process = document.at("process");
        measurement.gmin = document.at("gmin");
        for (const auto& entry : document.at("drawn"))
            measurement.drawn.push_back({entry.at("width_um").get<double>(), entry.at("length_um").get<double>()});
        for (const auto& entry : document.at("off")) {
            std::vector<DeviceParts> units;
            for (const auto& parts : entry.at("units")) units.push_back(parts_from(parts));
            if (units.size() != measurement.drawn.size() + 3)
                throw std::runtime_error(fmt::format("{}: an off point with {} unit instances, where {} drawn sizes and "
                                                     "3 junctions are stored",
                                                     file.string(), units.size(), measurement.drawn.size()));
            measurement.off.push_back({entry.at("temperature"), entry.at("voltage"), currents_from(entry.at("current")),
                                       parts_from(entry.at("parts")), units});
        }
        for (const auto& entry : document.at("sweep"))
            measurement.sweep.push_back({entry.at("temperature"), entry.at("drain_voltage"), entry.at("gate_drive"),
                                         currents_from(entry.at("current"))});
        for (const auto& entry : document.at("unit_terms")) {
            measurement.unit_terms.push_back(unit_from(entry, file));
            if (measurement.unit_terms.back().gidl.size() != measurement.drawn.size())
                throw std::runtime_error(fmt::format("{}: a unit point with {} GIDL values for {} drawn sizes", file.string(),
                                                     measurement.unit_terms.back().gidl.size(), measurement.drawn.size()));
        }
        if (measurement.unit_terms.size() != measurement.off.size())
            throw std::runtime_error(fmt::format("{}: {} unit points for {} off points", file.string(),
                                                 measurement.unit_terms.size(), measurement.off.size()));
        measurement.simulator = document.at("simulator");
        measurement.finished_utc = document.at("finished_utc");
    } catch (const json::exception& error) {
        throw std::runtime_error(fmt::format("{}: garbled device measurement: {}", file.string(), error.what()));
    }
    return measurement;
}

}  // namespace idle_nadir
