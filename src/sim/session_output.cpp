#include "sim/session_output.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <sstream>

namespace idle_nadir {

SessionReading parse_session_output(const std::string& text, const SessionPlan& plan,
                                    const std::vector<MessagePattern>& patterns) {
    SessionReading reading;
    reading.points.resize(plan.points.size());

    const std::size_t inputs = plan.inputs.size();
    const std::size_t outputs = plan.outputs.size();
    const std::size_t sources = source_count(plan);
    const std::size_t attempts = attempt_gmin(plan).size();
    bool any_breakdown = std::any_of(plan.points.begin(), plan.points.end(),
                                     [](const PlannedPoint& point) { return point.breakdown; });
    const std::size_t part_count = any_breakdown ? breakdown_layout(plan).vectors.size() : 0;
    long current = -1;        // point whose markers are open
    std::size_t next = 0;     // next planned point
    bool done = false;
    int line_number = 0;

    auto fail = [&](const std::string& why, const std::string& line) {
        throw SessionError(fmt::format("{} {} {} gmin {:g}, output line {}: {}: '{}'", plan.cell, plan.netlist,
                                       plan.process, plan.gmin, line_number, why, line));
    };

    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (done && !line.empty()) {
            auto* known = classify(patterns, line);
            if (!known || known->kind != MessageKind::Quiet) fail("line after the session's end", line);
            continue;
        }

        if (line.rfind("@@", 0) == 0) {
            auto fields = split_words(line);
            const auto& marker = fields[0];
            double index = -1;
            if (fields.size() < 2 || !parse_number(fields[1], index)) fail("marker without a point number", line);

            if (marker == "@@start") {
                if (current >= 0) fail("start marker inside another point", line);
                if (index != double(next) || next >= plan.points.size()) fail("start marker out of plan order", line);
                current = static_cast<long>(next);
                continue;
            }
            if (marker == "@@done") {
                if (current >= 0) fail("end of session inside a point", line);
                if (index != double(plan.points.size()) || next != plan.points.size())
                    fail(fmt::format("session ended after {} of {} points", next, plan.points.size()), line);
                done = true;
                continue;
            }
            if (current < 0 || index != double(current)) fail("marker outside its point", line);
            auto& point = reading.points[static_cast<std::size_t>(current)];
            const auto& planned = plan.points[static_cast<std::size_t>(current)];
            if (point.parts_next) fail("marker where the breakdown row belongs", line);

            if (marker == "@@retry") {
                // the script retries only after an op that left no vectors
                if (fields.size() != 3 || fields[2] != std::to_string(point.attempt + 1) ||
                    point.attempt + 1 >= attempts)
                    fail("retry marker out of order", line);
                if (point.convergence.empty() && point.has_row && point.has_check)
                    fail("retry after an attempt that printed its rows", line);
                point.retried.push_back(point.convergence.empty() ? "no operating point and no message"
                                                                  : point.convergence);
                point.convergence.clear();
                point.has_row = point.has_check = false;
                point.input_current.clear();
                point.output_voltage.clear();
                point.first_parts.clear();
                ++point.attempt;
                continue;
            }
            if (marker == "@@solve") {
                if (!planned.breakdown) fail("breakdown of a point that the plan does not break down", line);
                if (!point.has_check || point.breakdown_open || point.has_breakdown || point.first_parts.empty())
                    fail("breakdown marker out of order", line);
                point.breakdown_open = true;
                continue;
            }
            if (marker == "@@parts") {
                if (!planned.breakdown) fail("breakdown of a point that the plan does not break down", line);
                if (!point.has_row || point.has_check || point.parts_next || !point.first_parts.empty())
                    fail("breakdown row marker out of order", line);
                point.parts_next = 1;
                continue;
            }
            if (marker == "@@tight") {
                if (!point.breakdown_open || point.parts_next || !point.parts.empty())
                    fail("breakdown row marker out of order", line);
                point.parts_next = 2;
                continue;
            }
            if (marker == "@@solved") {
                if (!point.breakdown_open || point.parts_next) fail("breakdown closed out of order", line);
                point.breakdown_open = false;
                point.has_breakdown = true;
                continue;
            }
            if (marker == "@@end") {
                if (point.convergence.empty() && (!point.has_row || !point.has_check))
                    fail("point ended without its rows", line);
                if (point.parts_next || point.breakdown_open ||
                    (planned.breakdown && point.convergence.empty() &&
                     (point.first_parts.empty() || (point.has_check && !point.has_breakdown))))
                    fail("point ended without its breakdown", line);
                if (!point.has_row && point.attempt + 1 < attempts)
                    fail("point ended after an op that found no operating point, without its retries", line);
                current = -1;
                ++next;
                continue;
            }
            if (marker == "@@row" || marker == "@@check") {
                if ((marker == "@@row" && point.has_row) || (marker == "@@check" && point.has_check))
                    fail("extra row", line);

                // the convergence message already fails the attempt, so its values are not read
                if (!point.convergence.empty()) {
                    (marker == "@@row" ? point.has_row : point.has_check) = true;
                    continue;
                }

                std::vector<double> values;
                for (std::size_t i = 2; i < fields.size(); ++i) {
                    double value = 0;
                    if (!parse_number(fields[i], value)) fail("value that does not parse", line);
                    values.push_back(value);
                }
                if (marker == "@@check") {
                    if (values.size() != sources) fail("check row with the wrong count of values", line);
                    std::copy(values.begin(), values.begin() + 4, point.supply_check.begin());
                    if (sources > 4) point.held_check = values[4];
                    point.has_check = true;
                    continue;
                }

                // state, T, V, the sources, the inputs, then each output as whole millivolts and the rest
                if (values.size() != 3 + sources + inputs + 2 * outputs) fail("row with the wrong count of values", line);
                if (values[0] != double(planned.state) || !printed_equal(values[1], planned.temperature) ||
                    !printed_equal(values[2], planned.voltage))
                    fail(fmt::format("row is not state {} at {:g} C and {:g} V", planned.state,
                                     planned.temperature, planned.voltage), line);
                auto at = values.begin() + 3;
                std::copy(at, at + 4, point.supply.begin());
                if (sources > 4) point.held = at[4];
                at += static_cast<long>(sources);
                point.input_current.assign(at, at + static_cast<long>(inputs));
                at += static_cast<long>(inputs);
                point.output_voltage.clear();
                for (std::size_t o = 0; o < outputs; ++o, at += 2) {
                    if (at[0] != std::floor(at[0]) || at[1] < 0.0 || at[1] > 1.0)
                        fail("output level that is not whole millivolts and a rest", line);
                    point.output_voltage.push_back((at[0] + at[1]) / 1000.0);
                }
                point.has_row = true;
                continue;
            }
            fail("unknown marker", line);
        }

        if (current >= 0 && reading.points[static_cast<std::size_t>(current)].parts_next) {
            auto& point = reading.points[static_cast<std::size_t>(current)];
            auto& target = point.parts_next == 1 ? point.first_parts : point.parts;
            if (auto why = parse_printed_vector(line, "parts", target)) fail("breakdown row: " + *why, line);
            if (target.size() != part_count)
                fail(fmt::format("breakdown row of {} values where the plan prints {}", target.size(), part_count), line);
            point.parts_next = 0;
            continue;
        }
        if (current >= 0 && reading.points[static_cast<std::size_t>(current)].breakdown_open) {
            auto& point = reading.points[static_cast<std::size_t>(current)];
            if (!point.breakdown_convergence.empty()) continue;
            auto* known = classify(patterns, line);
            if (!known) fail("message that no known pattern matches", line);
            if (known->kind == MessageKind::Convergence) point.breakdown_convergence = line;
            else if (known->kind == MessageKind::Counted) ++reading.counted[known->text];
            continue;
        }

        auto* known = classify(patterns, line);
        if (current >= 0 && !reading.points[static_cast<std::size_t>(current)].convergence.empty()) {
            // the dump that follows a failed op belongs to the failed point
            continue;
        }
        if (!known) fail("message that no known pattern matches", line);
        if (known->kind == MessageKind::Convergence) {
            if (current < 0) fail("convergence message that cannot be tied to a point", line);
            reading.points[static_cast<std::size_t>(current)].convergence = line;
            continue;
        }
        if (known->kind == MessageKind::Counted) ++reading.counted[known->text];
    }

    if (current >= 0) fail("output ends inside a point", "");
    if (!done) fail(fmt::format("output ends after {} of {} points, without its end marker", next, plan.points.size()), "");
    return reading;
}

}  // namespace idle_nadir
