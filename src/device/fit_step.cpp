#include "device/fit_step.h"

#include "device/units.h"
#include "sim/cache.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "sim/text.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <chrono>
#include <cmath>
#include <ctime>
#include <map>
#include <mutex>
#include <set>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

// one load of the combined model library, and about 2.5 ms per op
constexpr double model_load_seconds = 3.4;
constexpr double op_seconds = 0.0025;

// Five digits, as the case file gives them
bool same_to_five_digits(double a, double b) { return std::fabs(a - b) <= 5e-5 * std::max(std::fabs(a), std::fabs(b)); }

bool same_value(double a, double b) { return std::fabs(a - b) < 1e-9; }

}  // namespace

FitRules fit_rules(const DeviceConfig& config) {
    FitRules rules;
    rules.gmin = config.gmin;
    rules.floor_factor = config.floor_factor;
    rules.reference_voltage = config.sweep_drain;
    return rules;
}

DeviceFitsRun run_device_fits(const ProjectPaths& paths, const Kit& kit, const DeviceConfig& config, unsigned workers) {
    auto template_text = read_text(paths.templates() / "device.sp");
    auto patterns = read_message_patterns(paths.config() / "ngspice_messages.toml");
    const auto runs = paths.runs() / "devices";
    fs::remove_all(runs);
    auto simulator = ngspice_version(runs);
    ResultCache cache(paths.cache(), ngspice_banner(runs));

    // clear old results, so a failed session leaves no stale file behind
    for (const auto& flavour : config.flavours) fs::remove_all(paths.store() / "devices" / flavour.name);
    auto drawn = drawn_sizes(kit.hd_netlist(), read_cell_list(paths.config() / "cells.toml"));
    const auto rules = fit_rules(config);

    DeviceFitsRun result;
    std::mutex lock;
    std::map<std::string, std::string> session_errors;
    std::vector<Job> jobs;
    for (const auto& flavour : config.flavours) {
        for (const auto& process : config.processes) {
            auto plan = plan_device(config, flavour, process, kit.deck_path(kit.models()), drawn[flavour.name]);
            auto name = fmt::format("{} {}", flavour.name, process);
            jobs.push_back({name, [=, &paths, &kit, &patterns, &template_text, &cache, &result, &lock](const fs::path& folder) {
                auto runner = [&](const std::string& deck_name, const std::string& deck_text) {
                    return run_ngspice_cached(cache, folder, kit.spinit(), deck_name, deck_text);
                };
                auto measurement = measure_device(plan, template_text, patterns, runner);
                measurement.unit_terms = unit_terms(measurement, rules);
                measurement.simulator = simulator;
                measurement.finished_utc = utc_now();
                auto file = device_store_file(paths.store(), plan.flavour.name, plan.process);
                fs::create_directories(file.parent_path());
                save_device_measurement(file, measurement);

                std::lock_guard<std::mutex> guard(lock);
                ++result.sessions;
            }});
            jobs.back().cost = model_load_seconds + op_seconds * plan.point_count();
        }
    }

    auto start = std::chrono::steady_clock::now();
    for (const auto& error : run_pool(longest_first(jobs), runs, workers)) session_errors[error.job] = error.message;
    std::chrono::duration<double> wall = std::chrono::steady_clock::now() - start;
    result.pool = pool_summary(jobs.size(), cache.counts(), wall.count());

    // fits and unit terms, from the store only
    for (const auto& flavour : config.flavours) {
        for (const auto& process : config.processes) {
            FittedFlavour entry;
            entry.flavour = flavour.name;
            entry.process = process;
            auto name = fmt::format("{} {}", flavour.name, process);
            auto failed = session_errors.find(name);
            if (failed != session_errors.end()) {
                entry.failure = "session failed: " + failed->second;
            } else {
                std::optional<DeviceMeasurement> measurement;
                try {
                    measurement = load_device_measurement(device_store_file(paths.store(), flavour.name, process));
                    entry.simulator = measurement->simulator;
                    entry.finished_utc = measurement->finished_utc;
                    entry.fit = fit_device(*measurement, rules);
                } catch (const std::exception& error) {
                    entry.failure = error.what();
                }

                // the unit terms are printed even where their check fails, which the failure then names
                if (measurement) {
                    entry.units = FittedUnits{measurement->flavour, measurement->drawn, measurement->unit_terms};
                    try {
                        check_unit_terms(measurement->unit_terms, flavour.name, process);
                    } catch (const std::exception& error) {
                        entry.units_failure = error.what();
                    }
                }
            }
            if (!entry.fit) result.errors.push_back(fmt::format("fits {}: {}", name, entry.failure));
            if (!entry.units_failure.empty()) result.errors.push_back(fmt::format("units {}: {}", name, entry.units_failure));
            result.entries.push_back(entry);
        }
    }
    return result;
}

HandCheck read_hand_check(const fs::path& file) {
    toml::table table;
    try {
        table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }
    auto refuse_unknown = [&](const toml::table& part, const std::set<std::string>& known, const std::string& where) {
        for (const auto& [key, value] : part)
            if (!known.count(std::string(key.str())))
                throw std::runtime_error(fmt::format("{}{}: unknown key '{}'", file.string(), where, key.str()));
    };
    auto number = [&](const toml::table& part, const std::string& key, const std::string& where) {
        auto value = part[key].value<double>();
        if (!value || !std::isfinite(*value) || *value <= 0)
            throw std::runtime_error(fmt::format("{}{}: '{}' is missing or not a number above 0", file.string(), where, key));
        return *value;
    };
    auto text = [&](const std::string& key) {
        auto value = table[key].value<std::string>();
        if (!value || value->empty()) throw std::runtime_error(fmt::format("{}: no '{}'", file.string(), key));
        return *value;
    };

    refuse_unknown(table, {"flavour", "process", "slope", "doubling"}, "");
    auto* slope = table["slope"].as_table();
    auto* doubling = table["doubling"].as_table();
    if (!slope || !doubling) throw std::runtime_error(fmt::format("{}: needs [slope] and [doubling]", file.string()));
    refuse_unknown(*slope, {"temperature", "drain", "thermal_voltage", "drive_low", "channel_low", "drive_high",
                            "channel_high", "n"}, " [slope]");
    refuse_unknown(*doubling, {"voltage", "temperature_low", "channel_low", "temperature_high", "channel_high",
                               "doubling"}, " [doubling]");

    HandCheck hand;
    hand.flavour = text("flavour");
    hand.process = text("process");

    // the slope's temperature may be any grid temperature, so only its presence is checked
    auto temperature = (*slope)["temperature"].value<double>();
    if (!temperature || !std::isfinite(*temperature))
        throw std::runtime_error(fmt::format("{} [slope]: 'temperature' is missing or not a number", file.string()));
    hand.slope_temperature = *temperature;
    hand.slope_drain = number(*slope, "drain", " [slope]");
    hand.thermal_voltage = number(*slope, "thermal_voltage", " [slope]");
    hand.drive_low = number(*slope, "drive_low", " [slope]");
    hand.channel_low = number(*slope, "channel_low", " [slope]");
    hand.drive_high = number(*slope, "drive_high", " [slope]");
    hand.channel_high = number(*slope, "channel_high", " [slope]");
    hand.n = number(*slope, "n", " [slope]");

    hand.doubling_voltage = number(*doubling, "voltage", " [doubling]");
    auto low = (*doubling)["temperature_low"].value<double>();
    auto high = (*doubling)["temperature_high"].value<double>();
    if (!low || !high || !std::isfinite(*low) || !std::isfinite(*high))
        throw std::runtime_error(fmt::format("{} [doubling]: the temperatures are missing or not numbers", file.string()));
    hand.temperature_low = *low;
    hand.temperature_high = *high;
    hand.doubling_channel_low = number(*doubling, "channel_low", " [doubling]");
    hand.doubling_channel_high = number(*doubling, "channel_high", " [doubling]");
    hand.doubling = number(*doubling, "doubling", " [doubling]");
    return hand;
}

void check_hand_working(const HandCheck& hand) {
    auto check = [&](const std::string& name, double stated, double worked) {
        if (!std::isfinite(worked) || std::fabs(stated - worked) > hand_working_tolerance * std::fabs(worked))
            throw std::runtime_error(fmt::format("hand check of {} {}: the stated {} is {:.6g}, but its working from the "
                                                 "stated points gives {:.6g}",
                                                 hand.flavour, hand.process, name, stated, worked));
    };

    // VT from the constants, apart from thermal_voltage(), so that a fault there cannot move the working too
    constexpr double boltzmann = 1.380649e-23;
    constexpr double charge = 1.602176634e-19;
    check("thermal voltage", hand.thermal_voltage, boltzmann * (hand.slope_temperature + 273.15) / charge);

    check("n", hand.n,
          (hand.drive_high - hand.drive_low) / (hand.thermal_voltage * std::log(hand.channel_high / hand.channel_low)));
    check("doubling temperature", hand.doubling,
          (hand.temperature_high - hand.temperature_low) * std::log(2.0) /
              std::log(hand.doubling_channel_high / hand.doubling_channel_low));
}

void check_hand_points(const HandCheck& hand, const DeviceMeasurement& measurement, const FitRules& rules) {
    auto fail = [&](const std::string& why) {
        return std::runtime_error(fmt::format("hand check of {} {}: {}", hand.flavour, hand.process, why));
    };
    if (measurement.flavour.name != hand.flavour || measurement.process != hand.process)
        throw fail(fmt::format("the measurement is of {} {}", measurement.flavour.name, measurement.process));
    if (!same_value(hand.temperature_low, rules.reference_temperature) ||
        !same_value(hand.temperature_high, rules.reference_temperature + 25) ||
        !same_value(hand.doubling_voltage, rules.reference_voltage))
        throw fail("the doubling is worked from other points than the fit's");

    // every point of the working, in this run
    auto sweep_has = [&](double drive, double channel) {
        for (const auto& point : measurement.sweep)
            if (same_value(point.temperature, hand.slope_temperature) && same_value(point.drain_voltage, hand.slope_drain) &&
                same_value(point.gate_drive, drive))
                return same_to_five_digits(point.current.channel(), channel);
        return false;
    };
    auto off_has = [&](double temperature, double channel) {
        for (const auto& point : measurement.off)
            if (same_value(point.temperature, temperature) && same_value(point.voltage, hand.doubling_voltage))
                return same_to_five_digits(point.current.channel(), channel);
        return false;
    };
    if (!sweep_has(hand.drive_low, hand.channel_low) || !sweep_has(hand.drive_high, hand.channel_high))
        throw fail("a sweep point of the working is not in this measurement; the case belongs to another run");
    if (!off_has(hand.temperature_low, hand.doubling_channel_low) ||
        !off_has(hand.temperature_high, hand.doubling_channel_high))
        throw fail("an off point of the working is not in this measurement; the case belongs to another run");
}

HandComparison compare_with_hand(const HandCheck& hand, const DeviceMeasurement& measurement, const FitRules& rules) {
    check_hand_working(hand);
    check_hand_points(hand, measurement, rules);

    // the two figures as fit_device computes them, so that a fault in another temperature's fit does not
    // stop this one
    std::vector<SweepPoint> sweep;
    for (const auto& point : measurement.sweep)
        if (same_value(point.temperature, hand.slope_temperature)) sweep.push_back(point);
    double low = 0, high = 0;
    for (const auto& point : measurement.off) {
        if (!same_value(point.voltage, rules.reference_voltage)) continue;
        if (same_value(point.temperature, hand.temperature_low)) low = point.current.channel();
        if (same_value(point.temperature, hand.temperature_high)) high = point.current.channel();
    }

    HandComparison comparison;
    comparison.n_hand = hand.n;
    comparison.doubling_hand = hand.doubling;
    comparison.n_fitted = fit_slope(sweep, measurement.flavour, rules).n;
    comparison.doubling_fitted = doubling_temperature(hand.temperature_low, low, hand.temperature_high, high);
    return comparison;
}

}  // namespace idle_nadir
