#include "liberty/writer.h"

#include <fmt/format.h>
#include <fmt/ostream.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <stdexcept>

namespace idle_nadir::liberty {

namespace {

const std::vector<std::string> supply_pins{"VPWR", "VGND", "VPB", "VNB"};

bool is_name(const std::string& name) {
    return !name.empty() && std::all_of(name.begin(), name.end(), [](unsigned char c) {
        return std::isalnum(c) || c == '_';
    });
}

void check_name(const std::string& name, const std::string& what) {
    if (!is_name(name)) throw std::runtime_error(fmt::format("Liberty writer: {} '{}' is not a plain name", what, name));
}

std::string decimal(double value, const std::string& what) {
    if (!std::isfinite(value)) throw std::runtime_error(fmt::format("Liberty writer: {} is not finite", what));
    return fmt::format("{:.4f}", value);
}

// Every identifier of a function must be one of the cell's inputs
void check_function(const std::string& text, const std::string& pin, const std::vector<std::string>& inputs) {
    auto fail = [&](const std::string& problem) {
        return std::runtime_error(
            fmt::format("Liberty writer: function '{}' of pin {} {}", text, pin, problem));
    };
    if (text.empty()) throw fail("is empty");

    for (std::size_t position = 0; position < text.size();) {
        unsigned char c = text[position];
        if (std::isalnum(c) || c == '_') {
            auto end = position;
            while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
            auto word = text.substr(position, end - position);
            if (word != "0" && word != "1" && std::find(inputs.begin(), inputs.end(), word) == inputs.end())
                throw fail(fmt::format("names {}, which is not an input", word));
            position = end;
        } else if (std::string("!&|()^*+' ").find(static_cast<char>(c)) != std::string::npos) {
            ++position;
        } else {
            throw fail(fmt::format("holds '{}'", text[position]));
        }
    }
}

void check_cell(const LibraryHeader& header, const CellView& cell) {
    check_name(cell.name, "cell name");
    check_name(header.corner.name, "corner name");
    if (header.netlist != "plain" && header.netlist != "extracted")
        throw std::runtime_error(
            fmt::format("Liberty writer: netlist '{}' is neither plain nor extracted", header.netlist));
    if (header.command.empty() || header.command.find("*/") != std::string::npos ||
        header.command.find('\n') != std::string::npos)
        throw std::runtime_error(fmt::format("Liberty writer: command '{}' cannot go in a comment", header.command));
    if (header.comment.find('"') != std::string::npos || header.comment.find('\n') != std::string::npos ||
        header.comment.find('\\') != std::string::npos)
        throw std::runtime_error(fmt::format("Liberty writer: comment '{}' cannot go in a string", header.comment));
    if (!std::isfinite(header.corner.voltage) || header.corner.voltage <= 0.0)
        throw std::runtime_error(fmt::format("Liberty writer: corner {} has voltage {}", header.corner.name,
                                             header.corner.voltage));
    if (!std::isfinite(cell.area_um2) || cell.area_um2 <= 0.0)
        throw std::runtime_error(fmt::format("Liberty writer: {} has area {}", cell.name, cell.area_um2));

    if (cell.inputs.size() > max_cell_inputs)
        throw std::runtime_error(fmt::format("Liberty writer: {} has {} inputs, at most {} are supported", cell.name,
                                             cell.inputs.size(), max_cell_inputs));
    if (cell.outputs.empty()) throw std::runtime_error(fmt::format("Liberty writer: {} has no output", cell.name));

    std::set<std::string> pins(supply_pins.begin(), supply_pins.end());
    auto add_pin = [&](const std::string& pin) {
        check_name(pin, "pin name");
        if (!pins.insert(pin).second)
            throw std::runtime_error(fmt::format("Liberty writer: {} names pin {} twice", cell.name, pin));
    };
    for (const auto& input : cell.inputs) add_pin(input);
    for (const auto& output : cell.outputs) {
        add_pin(output.name);
        check_function(output.function, output.name, cell.inputs);
        if (!output.three_state.empty()) check_function(output.three_state, output.name, cell.inputs);
    }

    // pin capacitance, with no default
    std::set<std::string> loaded(cell.inputs.begin(), cell.inputs.end());
    for (const auto& output : cell.outputs)
        if (!output.three_state.empty()) loaded.insert(output.name);
    for (const auto& pin : loaded) {
        auto found = cell.loads.find(pin);
        if (found == cell.loads.end())
            throw std::runtime_error(fmt::format("Liberty writer: {} has no capacitance for pin {}", cell.name, pin));
        for (double farad : {found->second.rise_farad, found->second.fall_farad})
            if (!std::isfinite(farad) || farad <= 0.0 || farad > 1e-9)
                throw std::runtime_error(
                    fmt::format("Liberty writer: {} pin {} has capacitance {} F", cell.name, pin, farad));
    }
    for (const auto& [pin, load] : cell.loads)
        if (!loaded.count(pin))
            throw std::runtime_error(fmt::format("Liberty writer: {} has a capacitance for pin {}, which is neither "
                                                 "an input nor a three-state output", cell.name, pin));
}

// Every input state once, each with finite positive power
void check_states(const CellView& cell) {
    std::size_t state_count = std::size_t{1} << cell.inputs.size();
    std::vector<bool> seen(state_count, false);

    for (const auto& state : cell.states) {
        auto when = when_string(cell.inputs, state.levels);
        if (!std::isfinite(state.power_watt) || state.power_watt <= 0.0)
            throw std::runtime_error(fmt::format("Liberty writer: {} has power {} W when '{}'", cell.name,
                                                 state.power_watt, when));
        std::size_t index = 0;
        for (std::size_t i = 0; i < state.levels.size(); ++i)
            if (state.levels[i] == '1') index |= std::size_t{1} << i;
        if (seen[index])
            throw std::runtime_error(fmt::format("Liberty writer: {} has state '{}' twice", cell.name, when));
        seen[index] = true;
    }

    for (std::size_t index = 0; index < state_count; ++index)
        if (!seen[index]) {
            std::string levels;
            for (std::size_t i = 0; i < cell.inputs.size(); ++i) levels += (index >> i & 1) ? '1' : '0';
            throw std::runtime_error(fmt::format("Liberty writer: {} has no power for state '{}'", cell.name,
                                                 when_string(cell.inputs, levels)));
        }
}

std::string picofarad(double farad) { return fmt::format("{:.7f}", farad * 1e12); }

void write_pin(std::ostream& out, const std::string& name, const std::string& direction, const std::string& function,
               const std::string& three_state, const CellView& cell) {
    fmt::print(out, "        pin (\"{}\") {{\n", name);
    fmt::print(out, "            direction : \"{}\";\n", direction);
    if (!function.empty()) fmt::print(out, "            function : \"{}\";\n", function);
    if (!three_state.empty()) fmt::print(out, "            three_state : \"{}\";\n", three_state);
    if (auto load = cell.loads.find(name); load != cell.loads.end()) {
        const auto& [rise, fall] = load->second;
        fmt::print(out, "            capacitance : {};\n", picofarad((rise + fall) / 2));
        if (std::fabs(rise - fall) > rise_fall_split * std::min(rise, fall)) {
            fmt::print(out, "            rise_capacitance : {};\n", picofarad(rise));
            fmt::print(out, "            fall_capacitance : {};\n", picofarad(fall));
        }
    }
    fmt::print(out, "            related_power_pin : \"VPWR\";\n");
    fmt::print(out, "            related_ground_pin : \"VGND\";\n");
    fmt::print(out, "        }}\n");
}

}  // namespace

std::string when_string(const std::vector<std::string>& inputs, const std::string& levels) {
    if (levels.size() != inputs.size() || levels.find_first_not_of("01") != std::string::npos)
        throw std::runtime_error(
            fmt::format("state levels '{}' do not give one 0 or 1 for each of {} inputs", levels, inputs.size()));
    std::string when;
    for (std::size_t i = 0; i < inputs.size(); ++i)
        when += (i ? "&" : "") + std::string(levels[i] == '1' ? "" : "!") + inputs[i];
    return when;
}

std::string format_picowatt(double watt) {
    double picowatt = watt * 1e12;
    if (!std::isfinite(watt) || watt <= 0.0 || !std::isfinite(picowatt))
        throw std::runtime_error(fmt::format("leakage power {} W is not finite and positive", watt));

    // Enough decimals for 4 significant digits. A value that rounds up to the next decade just gains a digit.
    int magnitude = static_cast<int>(std::floor(std::log10(picowatt)));
    int decimals = std::max(4, 3 - magnitude);
    return fmt::format("{:.{}f}", picowatt, decimals);
}

void write_library(std::ostream& out, const LibraryHeader& header, const CellView& cell) {
    check_cell(header, cell);
    check_states(cell);

    // Format every value before writing anything, so a bad one leaves no partial file
    const auto& corner = header.corner;
    auto voltage = decimal(corner.voltage, "corner voltage");
    auto temperature = decimal(corner.temperature, "corner temperature");
    double total = 0.0;
    for (const auto& state : cell.states) total += state.power_watt;
    auto mean = format_picowatt(total / static_cast<double>(cell.states.size()));
    std::vector<std::string> values;
    for (const auto& state : cell.states) values.push_back(format_picowatt(state.power_watt));

    fmt::print(out, "/* Generated by Idle-Nadir's \"{}\" from our own ngspice runs of {}.\n", header.command,
               cell.name);
    std::vector<std::string> bounds;
    for (const auto& state : cell.states)
        if (state.bound) bounds.push_back(when_string(cell.inputs, state.levels));
    if (!bounds.empty()) {
        fmt::print(out, "   Our solve of these states came out at or below zero, under the floor of 1e-14 A times the\n"
                        "   supply, so each carries that floor as an upper bound:");
        for (std::size_t i = 0; i < bounds.size(); ++i)
            fmt::print(out, "{}{}", i % 4 == 0 ? "\n     " : " ", bounds[i]);
        fmt::print(out, "\n");
    }
    fmt::print(out, "   Do not edit this file; run the command again instead. */\n");
    fmt::print(out, "library (\"{}__{}__{}\") {{\n", cell.name, header.netlist, corner.name);

    // Units and thresholds
    fmt::print(out, "    technology (\"cmos\");\n");
    if (!header.comment.empty()) fmt::print(out, "    comment : \"{}\";\n", header.comment);
    fmt::print(out, "    delay_model : \"table_lookup\";\n");
    fmt::print(out, "    time_unit : \"1ns\";\n");
    fmt::print(out, "    voltage_unit : \"1V\";\n");
    fmt::print(out, "    current_unit : \"1mA\";\n");
    fmt::print(out, "    pulling_resistance_unit : \"1kohm\";\n");
    fmt::print(out, "    leakage_power_unit : \"1pW\";\n");
    fmt::print(out, "    capacitive_load_unit (1, \"pf\");\n");
    for (const auto* edge : {"rise", "fall"}) {
        fmt::print(out, "    input_threshold_pct_{} : 50;\n", edge);
        fmt::print(out, "    output_threshold_pct_{} : 50;\n", edge);
        fmt::print(out, "    slew_lower_threshold_pct_{} : 20;\n", edge);
        fmt::print(out, "    slew_upper_threshold_pct_{} : 80;\n", edge);
    }

    // Corner
    fmt::print(out, "    nom_process : 1.0;\n");
    fmt::print(out, "    nom_temperature : {};\n", temperature);
    fmt::print(out, "    nom_voltage : {};\n", voltage);
    fmt::print(out, "    operating_conditions (\"{}\") {{\n", corner.name);
    fmt::print(out, "        process : 1.0;\n");
    fmt::print(out, "        temperature : {};\n", temperature);
    fmt::print(out, "        voltage : {};\n", voltage);
    fmt::print(out, "        tree_type : \"balanced_tree\";\n");
    fmt::print(out, "    }}\n");
    fmt::print(out, "    default_operating_conditions : \"{}\";\n", corner.name);
    fmt::print(out, "    voltage_map (\"VPWR\", {});\n", voltage);
    fmt::print(out, "    voltage_map (\"VPB\", {});\n", voltage);
    fmt::print(out, "    voltage_map (\"VGND\", 0);\n");
    fmt::print(out, "    voltage_map (\"VNB\", 0);\n");

    fmt::print(out, "    cell (\"{}\") {{\n", cell.name);
    fmt::print(out, "        area : {};\n", decimal(cell.area_um2, "area"));
    fmt::print(out, "        cell_leakage_power : {};\n", mean);

    // Supply pins
    struct SupplyPin {
        const char* name;
        const char* type;
        const char* bias;
    };
    for (const auto& pin : {SupplyPin{"VPWR", "primary_power", "VPB"}, SupplyPin{"VGND", "primary_ground", "VNB"},
                            SupplyPin{"VPB", "nwell", nullptr}, SupplyPin{"VNB", "pwell", nullptr}}) {
        fmt::print(out, "        pg_pin (\"{}\") {{\n", pin.name);
        fmt::print(out, "            pg_type : \"{}\";\n", pin.type);
        if (pin.bias)
            fmt::print(out, "            related_bias_pin : \"{}\";\n", pin.bias);
        else
            fmt::print(out, "            physical_connection : \"device_layer\";\n");
        fmt::print(out, "            voltage_name : \"{}\";\n", pin.name);
        fmt::print(out, "        }}\n");
    }

    // Leakage by state
    for (std::size_t i = 0; i < cell.states.size(); ++i) {
        fmt::print(out, "        leakage_power () {{\n");
        if (!cell.inputs.empty())
            fmt::print(out, "            when : \"{}\";\n", when_string(cell.inputs, cell.states[i].levels));
        fmt::print(out, "            value : {};\n", values[i]);
        fmt::print(out, "            related_pg_pin : \"VPWR\";\n");
        fmt::print(out, "        }}\n");
    }

    // Signal pins
    for (const auto& input : cell.inputs) write_pin(out, input, "input", "", "", cell);
    for (const auto& output : cell.outputs)
        write_pin(out, output.name, "output", output.function, output.three_state, cell);

    fmt::print(out, "    }}\n");
    fmt::print(out, "}}\n");
    if (!out) throw std::runtime_error(fmt::format("Liberty writer: writing {} failed", cell.name));
}

}  // namespace idle_nadir::liberty
