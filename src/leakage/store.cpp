#include "leakage/store.h"

#include "sim/ngspice.h"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;
using nlohmann::json;

fs::path store_file(const fs::path& store, const std::string& netlist, const std::string& cell,
                    const std::string& process) {
    return store / netlist / cell / (process + ".json");
}

void save_measurement(const fs::path& file, const Measurement& measurement) {
    json points = json::array();
    for (const auto& point : measurement.points) {
        json supplies = json::object();
        for (std::size_t i = 0; i < 4; ++i) supplies[supply_names()[i]] = point.supply_current[i];
        json inputs = json::object();
        for (std::size_t i = 0; i < point.inputs.size(); ++i) inputs[point.inputs[i]] = point.input_current[i];
        json outputs = json::object();
        for (std::size_t i = 0; i < point.outputs.size(); ++i) outputs[point.outputs[i]] = point.output_voltage[i];
        json breakdown = nullptr;
        if (point.breakdown) {
            const auto& power = point.breakdown->power;
            breakdown = {{"channel", power.channel}, {"gidl", power.gidl}, {"gisl", power.gisl},
                         {"junction", power.junction}, {"impact", power.impact}, {"gate", power.gate},
                         {"delivered", point.breakdown->delivered}, {"reltol", point.breakdown->reltol}};
        }
        points.push_back({
            {"cell", point.cell}, {"netlist", point.netlist}, {"process", point.process},
            {"temperature", point.temperature}, {"voltage", point.voltage},
            {"state", point.state}, {"levels", point.levels},
            {"input_order", point.inputs}, {"output_order", point.outputs},
            {"supply_current", supplies}, {"input_current", inputs}, {"output_voltage", outputs},
            {"held", point.held}, {"condition", point.condition}, {"hold_voltage", point.hold_voltage}, {"held_current", point.held_current},
            {"gmin", point.gmin}, {"power", point.power}, {"power_at_ten_gmin", point.power_at_ten_gmin},
            {"breakdown", breakdown},
        });
    }
    json failures = json::array();
    for (const auto& failure : measurement.failures)
        failures.push_back({{"temperature", failure.temperature}, {"voltage", failure.voltage},
                            {"state", failure.state}, {"levels", failure.levels}, {"reasons", failure.reasons},
                            {"held", failure.held}, {"condition", failure.condition},
                            {"hold_voltage", failure.hold_voltage},
                            {"cell", failure.cell}, {"netlist", failure.netlist}, {"process", failure.process}});

    json document = {{"points", points}, {"failures", failures}, {"counted_messages", measurement.counted},
                     {"sessions", measurement.sessions}, {"simulator", measurement.simulator},
                     {"finished_utc", measurement.finished_utc}};
    // write then rename, so a crash leaves no half file
    auto temporary = file;
    temporary += ".partial";
    write_text(temporary, document.dump(1) + "\n");
    fs::rename(temporary, file);
}

Measurement load_measurement(const fs::path& file) {
    if (!fs::exists(file)) throw std::runtime_error(fmt::format("{}: no measurement stored", file.string()));
    Measurement measurement;
    try {
        auto document = json::parse(read_text(file));
        for (const auto& entry : document.at("points")) {
            MeasuredPoint point;
            point.cell = entry.at("cell");
            point.netlist = entry.at("netlist");
            point.process = entry.at("process");
            point.temperature = entry.at("temperature");
            point.voltage = entry.at("voltage");
            point.state = entry.at("state");
            point.levels = entry.at("levels");
            point.inputs = entry.at("input_order").get<std::vector<std::string>>();
            point.outputs = entry.at("output_order").get<std::vector<std::string>>();
            for (std::size_t i = 0; i < 4; ++i) point.supply_current[i] = entry.at("supply_current").at(supply_names()[i]);
            for (const auto& input : point.inputs) point.input_current.push_back(entry.at("input_current").at(input));
            for (const auto& output : point.outputs) point.output_voltage.push_back(entry.at("output_voltage").at(output));
            point.held = entry.at("held");
            point.condition = entry.at("condition");
            point.hold_voltage = entry.at("hold_voltage");
            point.held_current = entry.at("held_current");
            point.gmin = entry.at("gmin");
            point.power = entry.at("power");
            point.power_at_ten_gmin = entry.at("power_at_ten_gmin");
            const auto& breakdown = entry.at("breakdown");
            if (!breakdown.is_null()) {
                Breakdown parts;
                parts.power.channel = breakdown.at("channel");
                parts.power.gidl = breakdown.at("gidl");
                parts.power.gisl = breakdown.at("gisl");
                parts.power.junction = breakdown.at("junction");
                parts.power.impact = breakdown.at("impact");
                parts.power.gate = breakdown.at("gate");
                parts.delivered = breakdown.at("delivered");
                parts.reltol = breakdown.at("reltol");
                point.breakdown = parts;
            }
            measurement.points.push_back(point);
        }
        for (const auto& entry : document.at("failures")) {
            PointFailure failure;
            failure.cell = entry.at("cell");
            failure.netlist = entry.at("netlist");
            failure.process = entry.at("process");
            failure.temperature = entry.at("temperature");
            failure.voltage = entry.at("voltage");
            failure.state = entry.at("state");
            failure.levels = entry.at("levels");
            failure.held = entry.at("held");
            failure.condition = entry.at("condition");
            failure.hold_voltage = entry.at("hold_voltage");
            failure.reasons = entry.at("reasons").get<std::vector<std::string>>();
            measurement.failures.push_back(failure);
        }
        measurement.counted = document.at("counted_messages").get<std::map<std::string, int>>();
        measurement.sessions = document.at("sessions");
        measurement.simulator = document.at("simulator");
        measurement.finished_utc = document.at("finished_utc");
    } catch (const json::exception& error) {
        throw std::runtime_error(fmt::format("{}: garbled measurement: {}", file.string(), error.what()));
    }
    return measurement;
}

}  // namespace idle_nadir
