#include "leakage/measure.h"

#include "leakage/checks.h"
#include "sim/session_output.h"

#include <fmt/format.h>

#include <cmath>

namespace idle_nadir {

const std::vector<double>& gmin_ladder() {
    static const std::vector<double> ladder{1e-18, 1e-17, 1e-16, 1e-15};
    return ladder;
}

std::string PointFailure::describe() const {
    std::string text = fmt::format("{} {} {} at {:g} C and {:g} V, state {} ({})", cell, netlist, process,
                                   temperature, voltage, state, levels);
    if (!held.empty()) text += fmt::format(" with {} held at {:.9g} V", held, hold_voltage);
    for (const auto& reason : reasons) text += "\n    " + reason;
    return text;
}

void append_measurement(Measurement& into, const Measurement& more) {
    into.points.insert(into.points.end(), more.points.begin(), more.points.end());
    into.failures.insert(into.failures.end(), more.failures.begin(), more.failures.end());
    for (const auto& [pattern, count] : more.counted) into.counted[pattern] += count;
    into.sessions += more.sessions;
}

Measurement measure(const SessionPlan& plan, const std::string& template_text,
                    const std::vector<MessagePattern>& patterns, const SessionRunner& runner,
                    const std::vector<double>& ladder) {
    Measurement measurement;
    std::vector<std::size_t> pending(plan.points.size());
    for (std::size_t i = 0; i < pending.size(); ++i) pending[i] = i;
    std::vector<std::vector<std::string>> reasons(plan.points.size());
    std::vector<std::optional<MeasuredPoint>> accepted(plan.points.size());

    for (double gmin : ladder) {
        if (pending.empty()) break;

        // fresh session of the points still open
        SessionPlan step = plan;
        step.gmin = gmin;
        step.points.clear();
        for (auto index : pending) step.points.push_back(plan.points[index]);

        auto deck_name = fmt::format("{}_{}_{}{}_gmin{:g}.sp", plan.cell, plan.netlist, plan.process,
                                     plan.label.empty() ? "" : "_" + plan.label, gmin);
        auto output = runner(deck_name, render_leakage_deck(template_text, step));
        auto reading = parse_session_output(output, step, patterns);
        ++measurement.sessions;
        for (const auto& [pattern, count] : reading.counted) measurement.counted[pattern] += count;

        std::vector<std::size_t> still_open;
        for (std::size_t k = 0; k < pending.size(); ++k) {
            auto index = pending[k];
            const auto& point = reading.points[k];
            std::optional<std::string> failure;
            if (!point.convergence.empty()) failure = "no convergence: " + point.convergence;
            std::vector<double> sources(point.supply.begin(), point.supply.end());
            std::vector<double> sources_check(point.supply_check.begin(), point.supply_check.end());
            if (!plan.held.empty()) {
                sources.push_back(point.held);
                sources_check.push_back(point.held_check);
            }
            if (!failure) failure = check_current_sum(sources);
            if (!failure) failure = check_current_sum(sources_check);
            if (!failure) failure = check_input_currents(sources, point.input_current, plan.inputs);
            if (failure) {
                reasons[index].push_back(fmt::format("gmin {:g}: {}", gmin, *failure));
                still_open.push_back(index);
                continue;
            }

            const auto& planned = plan.points[index];
            MeasuredPoint measured;
            measured.cell = plan.cell;
            measured.netlist = plan.netlist;
            measured.process = plan.process;
            measured.temperature = planned.temperature;
            measured.voltage = planned.voltage;
            measured.state = planned.state;
            measured.levels = state_levels(planned.state, plan.inputs.size());
            measured.supply_current = point.supply;
            measured.inputs = plan.inputs;
            measured.input_current = point.input_current;
            measured.outputs = plan.outputs;
            measured.output_voltage = point.output_voltage;
            measured.held = plan.held;
            measured.condition = plan.label;
            if (!plan.held.empty()) {
                measured.hold_voltage = planned.hold_voltage;
                measured.held_current = point.held;
            }
            measured.gmin = gmin;
            measured.power = leakage_power(point.supply, planned.voltage, measured.held_current, measured.hold_voltage);
            measured.power_at_ten_gmin =
                leakage_power(point.supply_check, planned.voltage, point.held_check, measured.hold_voltage);
            accepted[index] = measured;
        }
        pending = still_open;
    }

    auto failure_of = [&](const PlannedPoint& planned, std::vector<std::string> why) {
        return PointFailure{plan.cell, plan.netlist, plan.process, planned.temperature, planned.voltage,
                            planned.state, state_levels(planned.state, plan.inputs.size()), plan.held,
                            plan.held.empty() ? 0.0 : planned.hold_voltage, std::move(why)};
    };
    for (auto index : pending) measurement.failures.push_back(failure_of(plan.points[index], reasons[index]));

    // gmin check on the least-leaking state of each (T, V)
    std::map<std::pair<double, double>, std::size_t> least;
    for (std::size_t i = 0; i < accepted.size(); ++i) {
        if (!accepted[i]) continue;
        auto key = std::make_pair(accepted[i]->temperature, accepted[i]->voltage);
        auto found = least.find(key);
        if (found == least.end() || accepted[i]->power < accepted[found->second]->power) least[key] = i;
    }
    for (const auto& [key, index] : least) {
        const auto& point = *accepted[index];
        auto failure = check_gmin_sensitivity(point.power, point.power_at_ten_gmin, point.voltage);
        if (!failure) continue;
        measurement.failures.push_back(failure_of(plan.points[index],
                                                  {fmt::format("gmin {:g}, least-leaking state: {}", point.gmin, *failure)}));
    }

    for (auto& point : accepted)
        if (point) measurement.points.push_back(*point);
    return measurement;
}

}  // namespace idle_nadir
