#include "leakage/three_state.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>

namespace idle_nadir {

namespace {

std::vector<std::pair<double, double>> corners_of(const SessionPlan& plan) {
    std::vector<std::pair<double, double>> corners;
    for (const auto& point : plan.points) {
        std::pair<double, double> corner{point.temperature, point.voltage};
        if (std::find(corners.begin(), corners.end(), corner) == corners.end()) corners.push_back(corner);
    }
    return corners;
}

std::size_t output_index(const SessionPlan& plan, const std::string& output) {
    auto found = std::find(plan.outputs.begin(), plan.outputs.end(), output);
    if (found == plan.outputs.end())
        throw std::runtime_error(fmt::format("{}: {} is not an output", plan.cell, output));
    return static_cast<std::size_t>(found - plan.outputs.begin());
}

}  // namespace

std::vector<unsigned> disabled_states(const std::string& truth) {
    std::vector<unsigned> states;
    for (std::size_t state = 0; state < truth.size(); ++state)
        if (truth[state] == 'z') states.push_back(static_cast<unsigned>(state));
    return states;
}

SessionPlan three_state_plan(const SessionPlan& free_plan, const std::string& output,
                             const std::vector<unsigned>& disabled) {
    output_index(free_plan, output);
    if (!free_plan.held.empty())
        throw std::runtime_error(fmt::format("{}: the plan already holds {}, and one output is held per session",
                                             free_plan.cell, free_plan.held));
    SessionPlan plan = free_plan;
    plan.held = output;
    std::set<unsigned> wanted(disabled.begin(), disabled.end());

    for (const auto& [temperature, voltage] : corners_of(free_plan)) {
        std::vector<std::size_t> free;
        for (std::size_t i = 0; i < free_plan.points.size(); ++i) {
            const auto& point = free_plan.points[i];
            if (!point.condition.empty())
                throw std::runtime_error(fmt::format("{}: point {} of the free plan is {}", free_plan.cell, i,
                                                     point.condition));
            if (point.temperature == temperature && point.voltage == voltage && wanted.count(point.state))
                free.push_back(i);
        }
        for (double hold : {0.0, voltage})
            for (auto index : free) {
                PlannedPoint point = free_plan.points[index];
                point.condition = "held";
                point.hold_voltage = hold;
                plan.points.push_back(point);
            }
        for (auto index : free) {
            PlannedPoint point = free_plan.points[index];
            point.condition = "forced";
            point.source = static_cast<long>(index);
            plan.points.push_back(point);
        }
    }
    return plan;
}

double DisabledState::written_power() const { return std::max(held_low_power, held_high_power); }

double DisabledState::floating_value() const { return forced_gmin < floating_gmin ? forced_power : floating_power; }

DisabledStates disabled_at(const Measurement& measurement, double temperature, double voltage,
                           const std::string& output, const std::vector<unsigned>& disabled) {
    DisabledStates result;
    for (auto state : disabled) {
        DisabledState entry;
        entry.state = state;
        int floating = 0, low = 0, high = 0, forced = 0;
        for (const auto& point : measurement.points) {
            if (point.state != state || point.temperature != temperature || point.voltage != voltage) continue;
            auto index = std::find(point.outputs.begin(), point.outputs.end(), output) - point.outputs.begin();
            if (static_cast<std::size_t>(index) == point.outputs.size()) {
                result.error = fmt::format("state {} has no output {}", state, output);
                return result;
            }
            entry.levels = point.levels;
            if (point.held.empty()) {
                ++floating;
                entry.floating_power = point.power;
                entry.floating_gmin = point.gmin;
                entry.floating_level = point.output_voltage[static_cast<std::size_t>(index)];
            } else if (point.held != output) {
                continue;
            } else if (point.condition == "held" && point.hold_voltage == 0.0) {
                ++low;
                entry.held_low_power = point.power;
            } else if (point.condition == "held" && point.hold_voltage == voltage) {
                ++high;
                entry.held_high_power = point.power;
            } else if (point.condition == "forced") {
                ++forced;
                entry.forced_current = point.held_current;
                entry.forced_power = point.power;
                entry.forced_gmin = point.gmin;
            } else {
                result.error = fmt::format("state {} has a point of unknown condition '{}' at {:g} V", state,
                                           point.condition, point.hold_voltage);
                return result;
            }
        }
        if (floating != 1 || low != 1 || high != 1 || forced != 1) {
            result.error = fmt::format("disabled state {} of {} has {} floating, {} held low, {} held high and {} "
                                       "forced points, not one each", state, output, floating, low, high, forced);
            return result;
        }
        result.states.push_back(entry);
    }
    return result;
}

std::optional<std::string> check_disabled_state(const DisabledState& state, double voltage, const PointBounds& bounds) {
    for (double value : {state.floating_power, state.held_low_power, state.held_high_power, state.forced_current,
                         state.forced_power})
        if (!std::isfinite(value)) return fmt::format("state {} has a value that is not finite", state.levels);

    double floor = bounds.floor_ampere * voltage;
    double lower_held = std::min(state.held_low_power, state.held_high_power);
    double floating = state.floating_value();
    if (floating > lower_held + floor)
        return fmt::format("state {} floats at {:.6g} W, above the lower held value {:.6g} W by more than {:.3g} W",
                           state.levels, floating, lower_held, floor);
    if (std::fabs(state.forced_current) >= bounds.floor_ampere)
        return fmt::format("state {} forced to its floating level {:.9g} V draws {:.4g} A, not under {:.3g} A",
                           state.levels, state.floating_level, state.forced_current, bounds.floor_ampere);
    return std::nullopt;
}

}  // namespace idle_nadir
