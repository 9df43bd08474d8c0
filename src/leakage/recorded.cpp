#include "leakage/recorded.h"

#include "leakage/three_state.h"

#include <fmt/format.h>

#include <algorithm>

namespace idle_nadir {

namespace {

bool same_point(const PointFailure& failure, const MeasuredPoint& point) {
    return failure.temperature == point.temperature && failure.voltage == point.voltage &&
           failure.state == point.state && failure.condition == point.condition &&
           (failure.condition != "held" || failure.hold_voltage == point.hold_voltage);
}

}  // namespace

RecordedCorner recorded_states(const Measurement& measurement, const Corner& corner, std::size_t input_count,
                               const ThreeStateOutputs& three_state, bool study, bool floating_checks) {
    RecordedCorner result;
    auto here = [&](double temperature, double voltage) {
        return temperature == corner.temperature && voltage == corner.voltage;
    };

    // failed points; in a study, the gmin check flags a point that was still accepted
    for (const auto& failure : measurement.failures) {
        if (!here(failure.temperature, failure.voltage)) continue;
        bool accepted = std::any_of(measurement.points.begin(), measurement.points.end(),
                                    [&](const MeasuredPoint& point) { return same_point(failure, point); });
        if (study && accepted) continue;
        result.error = "failed point " + failure.describe();
        return result;
    }

    // free points, one per state
    std::vector<const MeasuredPoint*> free(std::size_t(1) << input_count, nullptr);
    for (const auto& point : measurement.points) {
        if (!here(point.temperature, point.voltage) || !point.condition.empty()) continue;
        if (point.state >= free.size() || free[point.state]) {
            result.error = fmt::format("state {} out of range or stored twice", point.state);
            return result;
        }
        free[point.state] = &point;
    }
    for (unsigned state = 0; state < free.size(); ++state) {
        if (!free[state]) {
            result.error = fmt::format("state {} was not measured", state);
            return result;
        }
        result.states.push_back({state, free[state], free[state], free[state]->power});
    }

    // disabled states carry the larger held value
    if (three_state.size() > 1) {
        result.error = "more than one three-state output";
        return result;
    }
    for (const auto& [output, disabled] : three_state) {
        auto found = disabled_at(measurement, corner.temperature, corner.voltage, output, disabled);
        if (!found.error.empty()) {
            result.error = found.error;
            return result;
        }
        for (const auto& entry : found.states) {
            if (!study && floating_checks)
                if (auto failure = check_disabled_state(entry, corner.voltage)) {
                    result.error = *failure;
                    return result;
                }
            double written = entry.written_power();
            double rail = entry.held_high_power >= entry.held_low_power ? corner.voltage : 0.0;
            const MeasuredPoint* held = nullptr;
            for (const auto& point : measurement.points)
                if (here(point.temperature, point.voltage) && point.state == entry.state && point.condition == "held" &&
                    point.held == output && point.hold_voltage == rail)
                    held = &point;
            if (!held || entry.state >= result.states.size()) {
                result.error = fmt::format("disabled state {} has no held point at {:g} V", entry.state, rail);
                return result;
            }
            result.states[entry.state].point = held;
            result.states[entry.state].power = written;
        }
    }
    return result;
}

}  // namespace idle_nadir
