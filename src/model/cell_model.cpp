#include "model/cell_model.h"

#include "leakage/checks.h"
#include "leakage/corner.h"
#include "leakage/recorded.h"
#include "sim/deck.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

toml::table parse_toml(const fs::path& file) {
    if (!fs::exists(file)) throw std::runtime_error(fmt::format("{}: not found", file.string()));
    try {
        return toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }
}

std::vector<double> number_list(const toml::table& table, const std::string& key, const fs::path& file) {
    auto* list = table["grid"][key].as_array();
    if (!list || list->empty()) throw std::runtime_error(fmt::format("{}: [grid] has no {}", file.string(), key));
    std::vector<double> values;
    for (auto& node : *list) {
        auto value = node.value<double>();
        if (!value || !std::isfinite(*value))
            throw std::runtime_error(fmt::format("{}: an entry of {} is not a number", file.string(), key));
        values.push_back(*value);
    }
    if (!std::is_sorted(values.begin(), values.end()) ||
        std::adjacent_find(values.begin(), values.end()) != values.end() || values.size() < 2)
        throw std::runtime_error(fmt::format("{}: {} must be at least two values in ascending order", file.string(), key));
    return values;
}

// Each state's free power, and each disabled state's two held powers, at one point
struct DirectValues {
    std::vector<double> free;                       // by state
    std::map<unsigned, std::pair<double, double>> held;  // held low, held high
    std::vector<std::string> levels;
};

DirectValues direct_values(const Measurement& measurement, const std::string& name, double temperature,
                           double voltage, std::size_t input_count, const ThreeStateOutputs& three_state) {
    Corner corner{fmt::format("{:g} C, {:g} V", temperature, voltage), "", temperature, voltage};
    // the model fits the held values, so the checks of the floating value stay with the written corners
    auto recorded = recorded_states(measurement, corner, input_count, three_state, false, false);
    if (!recorded.error.empty())
        throw std::runtime_error(fmt::format("{} at {:g} C and {:g} V: {}", name, temperature, voltage, recorded.error));

    DirectValues values;
    for (const auto& state : recorded.states) {
        values.free.push_back(state.free_point->power);
        values.levels.push_back(state.free_point->levels);
    }
    for (const auto& [output, disabled] : three_state) {
        auto found = disabled_at(measurement, temperature, voltage, output, disabled);
        if (!found.error.empty())
            throw std::runtime_error(fmt::format("{} at {:g} C and {:g} V: {}", name, temperature, voltage, found.error));
        for (const auto& entry : found.states) values.held[entry.state] = {entry.held_low_power, entry.held_high_power};
    }
    return values;
}

double direct_of(const DirectValues& values, unsigned state, Condition condition) {
    if (condition == Condition::free) return values.free.at(state);
    const auto& held = values.held.at(state);
    return condition == Condition::held_low ? held.first : held.second;
}

std::set<unsigned> disabled_set(const ThreeStateOutputs& three_state) {
    std::set<unsigned> disabled;
    for (const auto& [output, states] : three_state) disabled.insert(states.begin(), states.end());
    return disabled;
}

}  // namespace

GridAxes read_grid_axes(const fs::path& file) {
    auto table = parse_toml(file);
    GridAxes grid;
    auto* processes = table["grid"]["processes"].as_array();
    if (!processes || processes->empty())
        throw std::runtime_error(fmt::format("{}: [grid] has no processes", file.string()));
    for (auto& node : *processes) {
        auto process = node.value<std::string>();
        if (!process) throw std::runtime_error(fmt::format("{}: a process is not a string", file.string()));
        grid.processes.push_back(*process);
    }
    grid.temperatures = number_list(table, "temperatures", file);
    grid.voltages = number_list(table, "voltages", file);
    return grid;
}

std::vector<GridPoint> grid_points(const std::vector<double>& temperatures, const std::vector<double>& voltages) {
    std::vector<GridPoint> points;
    for (double temperature : temperatures)
        for (double voltage : voltages) points.emplace_back(temperature, voltage);
    return points;
}

std::vector<GridPoint> midpoints(const std::vector<double>& temperatures, const std::vector<double>& voltages) {
    std::vector<GridPoint> points;
    for (std::size_t t = 0; t + 1 < temperatures.size(); ++t)
        for (std::size_t v = 0; v + 1 < voltages.size(); ++v)
            points.emplace_back((temperatures[t] + temperatures[t + 1]) / 2, (voltages[v] + voltages[v + 1]) / 2);
    return points;
}

std::string condition_name(Condition condition) {
    switch (condition) {
    case Condition::free: return "free";
    case Condition::held_low: return "held at 0 V";
    case Condition::held_high: return "held at the supply";
    }
    return "?";
}

std::string CellModel::name() const { return fmt::format("{} {} {}", cell, netlist, process); }

WrittenValue CellModel::written(unsigned state, double temperature, double voltage) const {
    std::optional<WrittenValue> best;
    for (const auto& entry : fitted) {
        if (entry.state != state) continue;
        auto value = entry.model.at(temperature, voltage, fmt::format("{} state {}", name(), state));
        if (!best || value.power > best->power)
            best = WrittenValue{value.power, value.separation_power, value.extrapolated, entry.condition};
    }
    if (!best) throw std::runtime_error(fmt::format("{}: state {} has no model", name(), state));
    return *best;
}

CellModel::Residual CellModel::largest_residual() const {
    Residual largest;
    for (const auto& entry : fitted) {
        double value = entry.model.largest_residual();
        if (value > largest.value) largest = {value, entry.state, entry.condition};
    }
    return largest;
}

CellModel fit_cell_model(const Measurement& measurement, const std::string& cell, const std::string& netlist,
                         const std::string& process, const std::vector<double>& temperatures,
                         const std::vector<double>& voltages, std::size_t input_count,
                         const ThreeStateOutputs& three_state) {
    CellModel model{cell, netlist, process, temperatures, voltages, input_count, {}, 0};
    auto disabled = disabled_set(three_state);
    const unsigned states = 1u << input_count;

    // Values of every condition over the grid. A solve at or below zero lies within the floor of the point
    // checks, where a value is only a bound (design review B2), so the model takes the floor there, as the
    // writer does. The extracted netlists reach it at -40 C.
    auto bounded = [&model](double power, double voltage) {
        if (power > 0.0) return power;
        ++model.floor_values;
        return floor_power(voltage);
    };
    std::map<std::pair<unsigned, Condition>, std::vector<GridValue>> values;
    std::vector<std::string> levels(states);
    for (const auto& [temperature, voltage] : grid_points(temperatures, voltages)) {
        auto direct = direct_values(measurement, model.name(), temperature, voltage, input_count, three_state);
        for (unsigned state = 0; state < states; ++state) {
            levels[state] = direct.levels.at(state);
            if (!disabled.count(state)) {
                values[{state, Condition::free}].push_back({temperature, voltage, bounded(direct.free.at(state), voltage)});
                continue;
            }
            for (auto condition : {Condition::held_low, Condition::held_high})
                values[{state, condition}].push_back(
                    {temperature, voltage, bounded(direct_of(direct, state, condition), voltage)});
        }
    }

    for (const auto& [key, grid] : values) {
        auto what = fmt::format("{} state {} ({}) {}", model.name(), key.first, levels[key.first],
                                condition_name(key.second));
        model.fitted.push_back({key.first, levels[key.first], key.second,
                                fit_state_model(temperatures, voltages, grid, what)});
    }
    return model;
}

double ModelBound::allowance(double direct_watt, double voltage) const {
    return std::max(fraction * std::fabs(direct_watt), floor_ampere * voltage);
}

std::string PointError::describe() const {
    return fmt::format("state {} ({}) {} at {:g} C and {:g} V: model {:.6g} pW, direct {:.6g} pW, {:+.3f}%, "
                       "{:.3f} of the bound{}",
                       state, levels, condition_name(condition), temperature, voltage, model_watt * 1e12,
                       direct_watt * 1e12, 100 * relative, share, extrapolated ? ", extrapolated" : "");
}

std::optional<PointError> worst_error(const std::vector<PointError>& errors) {
    std::optional<PointError> worst;
    for (const auto& error : errors)
        if (!worst || error.share > worst->share) worst = error;
    return worst;
}

std::optional<PointError> Comparison::worst() const { return worst_error(errors); }

std::vector<PointError> Comparison::misses() const {
    std::vector<PointError> missed;
    for (const auto& error : errors)
        if (error.missed()) missed.push_back(error);
    return missed;
}

Comparison compare_with_direct(const CellModel& model, const Measurement& measurement,
                               const std::vector<GridPoint>& points, const ThreeStateOutputs& three_state,
                               const ModelBound& bound) {
    Comparison comparison;
    for (const auto& [temperature, voltage] : points) {
        auto direct = direct_values(measurement, model.name(), temperature, voltage, model.input_count, three_state);
        for (const auto& entry : model.fitted) {
            auto value = entry.model.at(temperature, voltage, fmt::format("{} state {}", model.name(), entry.state));
            double measured = direct_of(direct, entry.state, entry.condition);
            if (!std::isfinite(measured))
                throw std::runtime_error(fmt::format("{} state {} {} at {:g} C and {:g} V: direct power {:g} W",
                                                     model.name(), entry.state, condition_name(entry.condition),
                                                     temperature, voltage, measured));
            PointError error;
            error.temperature = temperature;
            error.voltage = voltage;
            error.state = entry.state;
            error.levels = entry.levels;
            error.condition = entry.condition;
            error.model_watt = value.power;
            error.direct_watt = measured;
            // a direct run at or below zero has no relative error, so it is taken over the floor there
            error.relative = (value.power - measured) / (measured > 0.0 ? measured : floor_power(voltage));
            error.share = std::fabs(value.power - measured) / bound.allowance(measured, voltage);
            error.extrapolated = value.extrapolated;
            comparison.errors.push_back(error);
        }
    }
    return comparison;
}

std::pair<std::vector<double>, std::vector<double>> refined_axes(const std::vector<double>& temperatures,
                                                                 const std::vector<double>& voltages,
                                                                 const std::vector<PointError>& misses) {
    std::set<double> t(temperatures.begin(), temperatures.end()), v(voltages.begin(), voltages.end());
    for (const auto& miss : misses) {
        t.insert(miss.temperature);
        v.insert(miss.voltage);
    }
    return {{t.begin(), t.end()}, {v.begin(), v.end()}};
}

std::vector<GridPoint> read_unseen_points(const fs::path& file, const GridAxes& grid) {
    auto table = parse_toml(file);
    auto* list = table["point"].as_array();
    if (!list || list->empty()) throw std::runtime_error(fmt::format("{}: no [[point]] entries", file.string()));

    // where a value lies in its interval of the grid, or nothing on or outside the grid
    auto fraction = [](const std::vector<double>& axis, double value) -> std::optional<double> {
        for (std::size_t i = 0; i + 1 < axis.size(); ++i)
            if (value > axis[i] && value < axis[i + 1]) return (value - axis[i]) / (axis[i + 1] - axis[i]);
        return std::nullopt;
    };
    auto dyadic = [](double share) { return std::fabs(share * 8 - std::round(share * 8)) < 1e-6; };

    std::vector<GridPoint> points;
    bool last_temperature = false, last_voltage = false;
    for (auto& node : *list) {
        auto* entry = node.as_table();
        auto temperature = entry ? (*entry)["temperature"].value<double>() : std::nullopt;
        auto voltage = entry ? (*entry)["voltage"].value<double>() : std::nullopt;
        if (!temperature || !voltage || !std::isfinite(*temperature) || !std::isfinite(*voltage))
            throw std::runtime_error(fmt::format("{}: a point lacks a temperature or a voltage", file.string()));
        GridPoint point{*temperature, *voltage};
        auto at_t = fraction(grid.temperatures, point.first);
        auto at_v = fraction(grid.voltages, point.second);
        if (!at_t || !at_v)
            throw std::runtime_error(fmt::format("{}: {:g} C, {:g} V lies on or outside the grid", file.string(),
                                                 point.first, point.second));
        if (dyadic(*at_t) || dyadic(*at_v))
            throw std::runtime_error(fmt::format("{}: {:g} C, {:g} V lies at a fraction k/8 of its interval, which "
                                                 "refinement can make a grid point",
                                                 file.string(), point.first, point.second));
        if (std::find(points.begin(), points.end(), point) != points.end())
            throw std::runtime_error(fmt::format("{}: {:g} C, {:g} V is given twice", file.string(), point.first,
                                                 point.second));
        last_temperature |= point.first > grid.temperatures[grid.temperatures.size() - 2];
        last_voltage |= point.second > grid.voltages[grid.voltages.size() - 2];
        points.push_back(point);
    }
    if (!last_temperature || !last_voltage)
        throw std::runtime_error(fmt::format("{}: no point in the last interval of the {} axis", file.string(),
                                             last_temperature ? "voltage" : "temperature"));
    return points;
}

}  // namespace idle_nadir
