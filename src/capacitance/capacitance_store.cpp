#include "capacitance/capacitance.h"

#include "sim/text.h"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

json extreme_json(const SideExtreme& extreme) { return {{"side_state", extreme.side_state}, {"farad", extreme.farad}}; }

SideExtreme extreme_of(const json& entry) { return {entry.at("side_state").get<unsigned>(), entry.at("farad").get<double>()}; }

double capacitance_of(const json& entry, const char* key) {
    double value = entry.at(key).get<double>();
    if (!std::isfinite(value) || value <= 0) throw std::runtime_error(fmt::format("{} is {}, not a positive capacitance", key, value));
    return value;
}

}  // namespace

fs::path capacitance_file(const fs::path& store, const std::string& netlist, const std::string& cell,
                          const std::string& process) {
    return store / netlist / cell / (process + ".capacitance.json");
}

void save_capacitance(const fs::path& file, const CapacitanceMeasurement& measurement) {
    json pins = json::array();
    for (const auto& pin : measurement.pins) {
        json sides = json::array();
        for (const auto& side : pin.sides)
            sides.push_back({{"side_state", side.side_state}, {"rise_farad", side.rise_farad},
                             {"fall_farad", side.fall_farad}, {"high_ampere", side.high_ampere},
                             {"low_ampere", side.low_ampere}, {"leakage_high_ampere", side.leakage_high_ampere},
                             {"leakage_low_ampere", side.leakage_low_ampere}, {"gmin", side.gmin}});
        pins.push_back({
            {"pin", pin.pin}, {"temperature", pin.temperature}, {"voltage", pin.voltage},
            {"rise_farad", pin.rise_farad}, {"fall_farad", pin.fall_farad},
            {"rise_least", extreme_json(pin.rise_least)}, {"rise_greatest", extreme_json(pin.rise_greatest)},
            {"fall_least", extreme_json(pin.fall_least)}, {"fall_greatest", extreme_json(pin.fall_greatest)},
            {"sides", sides},
        });
    }
    json document = {{"pins", pins}, {"failures", measurement.failures}, {"counted_messages", measurement.counted},
                     {"sessions", measurement.sessions}, {"simulator", measurement.simulator}};

    // write then rename, so a crash leaves no half file
    auto temporary = file;
    temporary += ".partial";
    write_text(temporary, document.dump(1) + "\n");
    fs::rename(temporary, file);
}

CapacitanceMeasurement load_capacitance(const fs::path& file) {
    if (!fs::exists(file)) throw std::runtime_error(fmt::format("{}: no capacitance stored", file.string()));
    CapacitanceMeasurement measurement;
    try {
        auto document = json::parse(read_text(file));
        for (const auto& entry : document.at("pins")) {
            PinCapacitance pin;
            pin.pin = entry.at("pin");
            pin.temperature = entry.at("temperature");
            pin.voltage = entry.at("voltage");
            pin.rise_farad = capacitance_of(entry, "rise_farad");
            pin.fall_farad = capacitance_of(entry, "fall_farad");
            pin.rise_least = extreme_of(entry.at("rise_least"));
            pin.rise_greatest = extreme_of(entry.at("rise_greatest"));
            pin.fall_least = extreme_of(entry.at("fall_least"));
            pin.fall_greatest = extreme_of(entry.at("fall_greatest"));
            for (const auto& side : entry.at("sides"))
                pin.sides.push_back({side.at("side_state").get<unsigned>(), capacitance_of(side, "rise_farad"),
                                     capacitance_of(side, "fall_farad"), side.at("high_ampere").get<double>(),
                                     side.at("low_ampere").get<double>(), side.at("leakage_high_ampere").get<double>(),
                                     side.at("leakage_low_ampere").get<double>(), side.at("gmin").get<double>()});
            if (pin.sides.empty()) throw std::runtime_error(fmt::format("pin {} has no side state", pin.pin));
            measurement.pins.push_back(pin);
        }
        measurement.failures = document.at("failures").get<std::vector<std::string>>();
        measurement.counted = document.at("counted_messages").get<std::map<std::string, int>>();
        measurement.sessions = document.at("sessions");
        measurement.simulator = document.at("simulator");
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{}: garbled capacitance: {}", file.string(), error.what()));
    }
    return measurement;
}

}  // namespace idle_nadir
