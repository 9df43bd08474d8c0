#include "leakage/measure.h"

#include "leakage/checks.h"
#include "sim/session_output.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <optional>
#include <tuple>

namespace idle_nadir {

const std::vector<double>& gmin_ladder() {
    static const std::vector<double> ladder{1e-18, 1e-17, 1e-16, 1e-15};
    return ladder;
}

SessionPlan ladder_session(const SessionPlan& plan, std::size_t step, const std::vector<double>& ladder) {
    if (step >= ladder.size())
        throw std::runtime_error(fmt::format("{}: step {} of a gmin ladder of {}", plan.cell, step, ladder.size()));
    SessionPlan session = plan;
    session.gmin = ladder[step];
    session.retries.assign(ladder.begin() + static_cast<long>(step) + 1, ladder.end());
    return session;
}

std::string PointFailure::describe() const {
    std::string text = fmt::format("{} {} {} at {:g} C and {:g} V, state {} ({})", cell, netlist, process,
                                   temperature, voltage, state, levels);
    if (condition == "forced") text += fmt::format(" with {} forced to its floating level", held);
    else if (!held.empty()) text += fmt::format(" with {} held at {:.9g} V", held, hold_voltage);
    for (const auto& reason : reasons) text += "\n    " + reason;
    return text;
}

namespace {

// The sources at the head of a breakdown row: the supplies with VHOLD, the voltage behind VHOLD, and the inputs
struct RowSources {
    std::vector<double> supplies;
    double hold_voltage = 0.0;
    std::vector<double> inputs;
    std::size_t end = 0;      // index of the first net voltage
};

RowSources row_sources(const SessionPlan& plan, const std::vector<double>& parts) {
    RowSources sources;
    std::size_t at = supply_names().size();
    sources.supplies.assign(parts.begin(), parts.begin() + static_cast<long>(at));
    if (!plan.held.empty()) {
        sources.supplies.push_back(parts[at]);
        sources.hold_voltage = parts[at + 1];
        at += 2;
    }
    sources.inputs.assign(parts.begin() + static_cast<long>(at),
                          parts.begin() + static_cast<long>(at + plan.inputs.size()));
    sources.end = at + plan.inputs.size();
    return sources;
}

}  // namespace

Breakdown breakdown_of(const SessionPlan& plan, const BreakdownLayout& layout, const PlannedPoint& point,
                       const std::vector<double>& parts) {
    if (parts.size() != layout.vectors.size())
        throw std::runtime_error(fmt::format("{}: a breakdown row of {} values where the plan prints {}", plan.cell,
                                             parts.size(), layout.vectors.size()));

    // VPWR and VPB at the supply, VGND and VNB at 0 V, VHOLD at its printed voltage, each input at its level
    auto sources = row_sources(plan, parts);
    Breakdown breakdown;
    breakdown.delivered = -point.voltage * (sources.supplies[0] + sources.supplies[1]);
    if (!plan.held.empty()) breakdown.delivered -= sources.hold_voltage * sources.supplies[4];
    for (std::size_t i = 0; i < plan.inputs.size(); ++i)
        breakdown.delivered -= ((point.state >> i) & 1u ? point.voltage : 0.0) * sources.inputs[i];

    std::size_t at = sources.end;
    std::map<std::string, double> voltage;
    for (const auto& net : layout.nets) voltage[net] = parts[at++];
    const auto quantities = instance_quantities().size();
    for (const auto& device : plan.devices) {
        TerminalVoltages terminals{voltage.at(device.nets[0]), voltage.at(device.nets[1]), voltage.at(device.nets[2]),
                                   voltage.at(device.nets[3])};
        std::vector<double> printed(parts.begin() + static_cast<long>(at), parts.begin() + static_cast<long>(at + quantities));
        at += quantities;
        breakdown.power += device_power(is_pmos_model(device.model), terminals, instance_currents(printed));
    }
    return breakdown;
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
    if (ladder.empty()) throw std::runtime_error(fmt::format("{}: an empty gmin ladder", plan.cell));
    const std::size_t count = plan.points.size();
    Measurement measurement;
    std::vector<std::size_t> next(count, 0);   // the ladder step of each point's next attempt
    std::vector<std::vector<std::string>> reasons(count);
    std::vector<std::optional<MeasuredPoint>> accepted(count);
    std::vector<std::optional<std::string>> breakdown_failure(count);
    std::optional<BreakdownLayout> layout;
    if (std::any_of(plan.points.begin(), plan.points.end(), [](const PlannedPoint& point) { return point.breakdown; }))
        layout = breakdown_layout(plan);

    auto source_of = [&](std::size_t index) -> std::optional<std::size_t> {
        const auto& point = plan.points[index];
        if (point.condition != "forced") return std::nullopt;
        if (point.source < 0 || static_cast<std::size_t>(point.source) >= count)
            throw std::runtime_error(fmt::format("{}: forced point {} has no free point", plan.cell, index));
        return static_cast<std::size_t>(point.source);
    };

    while (true) {
        // the open points of the lowest step, with the free points whose levels they force
        std::size_t start = ladder.size();
        for (std::size_t i = 0; i < count; ++i)
            if (!accepted[i] && next[i] < ladder.size()) start = std::min(start, next[i]);
        if (start == ladder.size()) break;
        std::vector<bool> member(count, false), helper(count, false);
        for (std::size_t i = 0; i < count; ++i) {
            if (accepted[i] || next[i] != start) continue;
            member[i] = true;
            if (auto source = source_of(i); source && !member[*source]) helper[*source] = true;
        }

        // a fresh session, which retries a point at the next steps after an op that finds no solution
        auto step = ladder_session(plan, start, ladder);
        step.points.clear();
        std::vector<std::size_t> original;
        std::vector<long> position(count, -1);
        for (std::size_t i = 0; i < count; ++i) {
            if (!member[i] && !helper[i]) continue;
            position[i] = static_cast<long>(original.size());
            original.push_back(i);
            step.points.push_back(plan.points[i]);
        }
        for (auto& point : step.points)
            if (point.condition == "forced") point.source = position[static_cast<std::size_t>(point.source)];

        auto deck_name = fmt::format("{}_{}_{}{}_gmin{:g}.sp", plan.cell, plan.netlist, plan.process,
                                     plan.label.empty() ? "" : "_" + plan.label, step.gmin);
        auto output = runner(deck_name, render_leakage_deck(template_text, step));
        auto reading = parse_session_output(output, step, patterns);
        ++measurement.sessions;
        for (const auto& [pattern, count] : reading.counted) measurement.counted[pattern] += count;

        // judge each point at its last attempt, free points first, since a forced point needs its level
        std::vector<std::optional<MeasuredPoint>> solved(original.size());
        std::vector<std::optional<std::string>> failed(original.size());
        std::vector<std::optional<std::string>> breakdown_failed(original.size());
        for (std::size_t k = 0; k < original.size(); ++k) {
            auto index = original[k];
            const auto& point = reading.points[k];
            const auto& planned = plan.points[index];
            double gmin = ladder[start + point.attempt];
            for (std::size_t a = 0; a < point.retried.size(); ++a)
                if (member[index])
                    reasons[index].push_back(fmt::format("gmin {:g}: no convergence: {}", ladder[start + a], point.retried[a]));

            std::optional<std::string> failure;
            if (!point.convergence.empty()) failure = "no convergence: " + point.convergence;
            bool holds = !planned.condition.empty();
            std::vector<double> sources(point.supply.begin(), point.supply.end());
            std::vector<double> sources_check(point.supply_check.begin(), point.supply_check.end());
            if (holds) {
                sources.push_back(point.held);
                sources_check.push_back(point.held_check);
            }
            if (!failure) failure = check_current_sum(sources);
            if (!failure) failure = check_current_sum(sources_check);
            if (!failure) failure = check_input_currents(sources, point.input_current, plan.inputs);

            double hold_voltage = planned.hold_voltage;
            if (!failure && planned.condition == "forced") {
                auto source = static_cast<std::size_t>(step.points[k].source);
                if (!solved[source]) failure = "its free point found no floating level in this session";
                else hold_voltage = solved[source]->output_voltage.at(static_cast<std::size_t>(
                         std::find(plan.outputs.begin(), plan.outputs.end(), plan.held) - plan.outputs.begin()));
            }
            if (failure) {
                failed[k] = fmt::format("gmin {:g}: {}", gmin, *failure);
                continue;
            }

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
            measured.condition = planned.condition;
            if (holds) {
                measured.held = plan.held;
                measured.hold_voltage = hold_voltage;
                measured.held_current = point.held;
            }
            measured.gmin = gmin;
            measured.power = leakage_power(point.supply, planned.voltage, measured.held_current, measured.hold_voltage);
            measured.power_at_ten_gmin =
                leakage_power(point.supply_check, planned.voltage, point.held_check, measured.hold_voltage);

            // the breakdown at the tight reltol, or from the point's own op where that finds no operating point,
            // with the point's convergence checks and then Tellegen's sum
            if (planned.breakdown) {
                bool tight = point.breakdown_convergence.empty() && !point.parts.empty();
                const auto& parts = tight ? point.parts : point.first_parts;
                std::optional<std::string> why;
                if (parts.size() != layout->vectors.size()) why = "no breakdown row";
                if (!why) {
                    auto sources = row_sources(plan, parts);
                    why = check_current_sum(sources.supplies);
                    if (!why) why = check_input_currents(sources.supplies, sources.inputs, plan.inputs);
                }
                if (!why) {
                    auto breakdown = breakdown_of(plan, *layout, planned, parts);
                    breakdown.reltol = tight ? breakdown_reltol : default_reltol;
                    why = check_tellegen(breakdown.power.total(), breakdown.delivered, planned.voltage);
                    measured.breakdown = breakdown;
                }
                if (why) breakdown_failed[k] = fmt::format("gmin {:g}, breakdown at reltol {:g}: {}", gmin,
                                                           tight ? breakdown_reltol : default_reltol, *why);
            }
            solved[k] = measured;
        }

        for (std::size_t k = 0; k < original.size(); ++k) {
            auto index = original[k];
            if (!member[index]) continue;
            if (solved[k]) {
                accepted[index] = solved[k];
                breakdown_failure[index] = breakdown_failed[k];
                continue;
            }
            reasons[index].push_back(*failed[k]);
            next[index] = start + reading.points[k].attempt + 1;
        }
    }

    auto failure_of = [&](std::size_t index, std::vector<std::string> why) {
        const auto& planned = plan.points[index];
        bool holds = !planned.condition.empty();
        return PointFailure{plan.cell, plan.netlist, plan.process, planned.temperature, planned.voltage,
                            planned.state, state_levels(planned.state, plan.inputs.size()),
                            holds ? plan.held : std::string(), planned.condition,
                            planned.condition == "held" ? planned.hold_voltage : 0.0, std::move(why)};
    };
    for (std::size_t i = 0; i < count; ++i) {
        if (!accepted[i]) measurement.failures.push_back(failure_of(i, reasons[i]));
        else if (breakdown_failure[i]) measurement.failures.push_back(failure_of(i, {*breakdown_failure[i]}));
    }

    // gmin check on the least-leaking state of each (T, V) and condition
    std::map<std::tuple<double, double, std::string>, std::size_t> least;
    for (std::size_t i = 0; i < count; ++i) {
        if (!accepted[i]) continue;
        auto key = std::make_tuple(accepted[i]->temperature, accepted[i]->voltage, accepted[i]->condition);
        auto found = least.find(key);
        if (found == least.end() || accepted[i]->power < accepted[found->second]->power) least[key] = i;
    }
    for (const auto& [key, index] : least) {
        const auto& point = *accepted[index];
        auto failure = check_gmin_sensitivity(point.power, point.power_at_ten_gmin, point.voltage);
        if (!failure) continue;
        measurement.failures.push_back(
            failure_of(index, {fmt::format("gmin {:g}, least-leaking state: {}", point.gmin, *failure)}));
    }

    for (auto& point : accepted)
        if (point) measurement.points.push_back(*point);
    return measurement;
}

}  // namespace idle_nadir
