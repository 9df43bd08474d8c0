#include "capacitance/capacitance.h"

#include "sim/deck.h"
#include "sim/session_output.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace {

bool contains(const std::vector<std::string>& list, const std::string& name) {
    return std::find(list.begin(), list.end(), name) != list.end();
}

std::size_t index_of(const std::vector<std::string>& list, const std::string& name) {
    return static_cast<std::size_t>(std::find(list.begin(), list.end(), name) - list.begin());
}

bool is_input(const CapacitancePlan& plan, const CapacitancePin& pin) { return contains(plan.inputs, pin.pin); }

unsigned own_bit(const CapacitancePlan& plan, const CapacitancePin& pin) {
    return is_input(plan, pin) ? 1u << index_of(plan.inputs, pin.pin) : 0u;
}

void check_plan(const CapacitancePlan& plan) {
    auto fail = [&](const std::string& why) { throw std::runtime_error(fmt::format("{} capacitance plan: {}", plan.cell, why)); };
    if (plan.pins.empty()) fail("no pins");
    if (plan.corners.empty()) fail("no corners");
    if (plan.inputs.size() > 16) fail("more than 16 inputs");
    for (const auto& supply : supply_names())
        if (!contains(plan.ports, supply)) fail(fmt::format("no {} port", supply));
    for (const auto& port : plan.inputs)
        if (!contains(plan.ports, port)) fail(fmt::format("input {} is not a port", port));
    for (const auto& port : plan.outputs)
        if (!contains(plan.ports, port)) fail(fmt::format("output {} is not a port", port));

    std::set<std::string> seen;
    for (const auto& pin : plan.pins) {
        if (!seen.insert(pin.pin).second) fail(fmt::format("pin {} twice", pin.pin));
        if (!contains(plan.inputs, pin.pin) && !contains(plan.outputs, pin.pin))
            fail(fmt::format("pin {} is neither an input nor an output", pin.pin));
        if (pin.side_states.empty()) fail(fmt::format("pin {} has no side state", pin.pin));
        std::set<unsigned> states;
        for (auto state : pin.side_states) {
            if (state >= (1u << plan.inputs.size()))
                fail(fmt::format("pin {}: side state {} beyond {} inputs", pin.pin, state, plan.inputs.size()));
            if (!states.insert(state & ~own_bit(plan, pin)).second)
                fail(fmt::format("pin {}: side state {} twice, the pin's own bit ignored", pin.pin, state));
        }
    }
    auto& timing = plan.timing;
    if (!(timing.lead > 0 && timing.ramp > 0 && timing.settle > 0 && timing.step > 0) ||
        timing.step * 10 > std::min(timing.ramp, timing.settle))
        fail("ramp timing needs positive times and at least ten steps a ramp and a settle");
}

// Output pins are measured on an instance of their own, so that each input pin sees its outputs unloaded
struct Bench {
    std::string instance;
    std::string prefix;    // of its nodes and sources
    long pin = -1;         // index into plan.pins of its output pin, -1 for the input bench
    unsigned idle_state = 0;
};

std::vector<Bench> benches_of(const CapacitancePlan& plan) {
    std::vector<Bench> benches;
    bool any_input = std::any_of(plan.pins.begin(), plan.pins.end(), [&](const CapacitancePin& pin) { return is_input(plan, pin); });
    if (any_input) benches.push_back({"Xdut", "", -1, 0});
    for (std::size_t k = 0; k < plan.pins.size(); ++k) {
        const auto& pin = plan.pins[k];
        if (is_input(plan, pin)) continue;
        benches.push_back({"Xdut_" + node_name(pin.pin), pin.pin + "_", static_cast<long>(k), pin.side_states.front()});
    }
    return benches;
}

}  // namespace

std::vector<unsigned> every_side_state(std::size_t input_count, std::size_t pin_index) {
    std::vector<unsigned> states;
    for (unsigned state = 0; state < (1u << input_count); ++state)
        if (!((state >> pin_index) & 1u)) states.push_back(state);
    return states;
}

std::string side_levels(const CapacitancePlan& plan, std::size_t pin, unsigned side_state) {
    auto levels = state_levels(side_state, plan.inputs.size());
    if (pin < plan.pins.size() && is_input(plan, plan.pins[pin])) levels[index_of(plan.inputs, plan.pins[pin].pin)] = '-';
    return levels;
}

std::vector<CapacitancePoint> capacitance_points(const CapacitancePlan& plan) {
    check_plan(plan);
    std::vector<CapacitancePoint> points;
    for (const auto& [temperature, voltage] : plan.corners)
        for (std::size_t k = 0; k < plan.pins.size(); ++k)
            for (auto state : plan.pins[k].side_states)
                points.push_back({k, state & ~own_bit(plan, plan.pins[k]), temperature, voltage});
    return points;
}

std::string render_capacitance_deck(const std::string& template_text, const CapacitancePlan& plan) {
    auto points = capacitance_points(plan);

    // The input bench names its nodes after the ports, and after an op or a transient a node vector would
    // stand in for a script vector of the same name, such as s or t for a pin S or T.
    static const std::vector<std::string> script_names{
        "bench_state", "fall_end", "high_probe", "lead", "leakage", "level", "low_probe", "m", "measures",
        "period", "pin", "point", "point_limit", "ramp", "rise_end", "run", "runs", "s", "settle", "step", "t",
        "vdd", "q_rise", "q_fall", "i_high", "i_low", "leakage_low"};
    refuse_ports_named_like(plan.cell, plan.ports, script_names, "capacitance");
    std::size_t measures = points.size() / plan.corners.size();
    // compose takes fewer than 1000 arguments
    if (measures > 900 || plan.corners.size() > 900)
        throw std::runtime_error(fmt::format("{}: {} measurements a corner, more than a deck's lists hold", plan.cell, measures));

    auto benches = benches_of(plan);
    const std::string pulse_tail = " $&lead $&ramp $&ramp $&settle $&period ]";
    std::string sources, instances, alters, ramps;
    std::set<std::string> source_names;

    auto add_source = [&](const std::string& name, const std::string& node) {
        if (!source_names.insert(node_name(name)).second)
            throw std::runtime_error(fmt::format("{}: two sources named {}", plan.cell, name));
        sources += fmt::format("V{} {} 0 pulse(0 0 0 1n 1n 1n 1)\n", name, node);
    };
    // A measured pin is held at the supply for the op, then ramped; any other source holds its level.
    // Name every source in the alter text: ngspice reads @$name[pulse] as an index into a list
    // variable and then alters the source's DC value instead of its pulse.
    auto high_or_hold = [&](long pin, const std::string& source, const std::string& hold) {
        std::string text;
        text += fmt::format("    if pin = {}\n", pin);
        text += fmt::format("      alter @V{}[pulse] = [ $&vdd $&vdd{}\n", source, pulse_tail);
        text += fmt::format("      set pin_source = V{}\n", source);
        text += "    else\n";
        text += fmt::format("      alter @V{}[pulse] = [ {} {}{}\n", source, hold, hold, pulse_tail);
        text += "    end\n";
        ramps += fmt::format("    if pin = {}\n", pin);
        ramps += fmt::format("      alter @V{}[pulse] = [ 0 $&vdd{}\n", source, pulse_tail);
        ramps += "    end\n";
        return text;
    };

    for (const auto& bench : benches) {
        std::string instance = bench.instance;
        for (const auto& port : plan.ports) {
            bool supply = contains(supply_names(), port);
            instance += " " + node_name(supply ? port : bench.prefix + port);
        }
        instances += instance + " " + plan.cell + "\n";

        if (bench.pin < 0) {
            alters += fmt::format("    * {}, the input pins\n", bench.instance);
            alters += "    let bench_state = s\n";
        } else {
            alters += fmt::format("    * {}, at its first side state while another pin is measured\n", bench.instance);
            alters += fmt::format("    let bench_state = {}\n", bench.idle_state);
            alters += fmt::format("    if pin = {}\n      let bench_state = s\n    end\n", bench.pin);
        }
        for (std::size_t i = 0; i < plan.inputs.size(); ++i) {
            const auto& input = plan.inputs[i];
            auto source = bench.prefix + input;
            add_source(source, node_name(source));
            alters += fmt::format("    let level = floor(bench_state / {}) % 2 * vdd\n", 1u << i);
            auto measured = std::find_if(plan.pins.begin(), plan.pins.end(), [&](const CapacitancePin& pin) { return pin.pin == input; });
            if (bench.pin < 0 && measured != plan.pins.end())
                alters += high_or_hold(measured - plan.pins.begin(), source, "$&level");
            else
                alters += fmt::format("    alter @V{}[pulse] = [ $&level $&level{}\n", source, pulse_tail);
        }
        if (bench.pin >= 0) {
            auto source = bench.prefix + plan.pins[static_cast<std::size_t>(bench.pin)].pin;
            add_source(source, node_name(source));
            alters += high_or_hold(bench.pin, source, "0");
        }
    }
    if (!alters.empty()) alters.pop_back();
    if (!ramps.empty()) ramps.pop_back();
    if (!sources.empty()) sources.pop_back();
    if (!instances.empty()) instances.pop_back();

    // compose reads its values as expressions, so "125 -40" would be one value, 85; bracket each
    auto padded = [](const std::vector<double>& values) {
        std::string text;
        for (double value : values) text += "(" + deck_number(value) + ") ";
        return text + "(" + deck_number(values.back()) + ")";
    };
    std::vector<double> temperatures, voltages, measure_pins, measure_sides;
    for (const auto& [temperature, voltage] : plan.corners) {
        temperatures.push_back(temperature);
        voltages.push_back(voltage);
    }
    for (std::size_t i = 0; i < measures; ++i) {
        measure_pins.push_back(double(points[i].pin));
        measure_sides.push_back(double(points[i].side_state));
    }

    return fill_template(template_text, {
        {"cell", plan.cell},
        {"netlist", plan.netlist},
        {"process", plan.process},
        {"gmin", fmt::format("{:g}", plan.gmin)},
        {"models", plan.models},
        {"netlist_file", plan.netlist_file},
        {"pin_sources", sources},
        {"instances", instances},
        {"run_temp", padded(temperatures)},
        {"run_vdd", padded(voltages)},
        {"measure_pin", padded(measure_pins)},
        {"measure_side", padded(measure_sides)},
        {"run_count", std::to_string(plan.corners.size())},
        {"measure_count", std::to_string(measures)},
        {"point_count", std::to_string(points.size())},
        {"lead", deck_number(plan.timing.lead)},
        {"ramp", deck_number(plan.timing.ramp)},
        {"settle", deck_number(plan.timing.settle)},
        {"step", deck_number(plan.timing.step)},
        {"side_alters", alters},
        {"ramp_alters", ramps},
    });
}

CapacitanceSessionReading parse_capacitance_output(const std::string& text, const CapacitancePlan& plan,
                                                   const std::vector<MessagePattern>& patterns) {
    auto planned = capacitance_points(plan);
    CapacitanceSessionReading reading;
    reading.points.resize(planned.size());

    long current = -1;
    std::size_t next = 0;
    bool done = false;
    int line_number = 0;

    auto fail = [&](const std::string& why, const std::string& line) {
        throw SessionError(fmt::format("{} {} {} capacitance session, output line {}: {}: '{}'", plan.cell,
                                       plan.netlist, plan.process, line_number, why, line));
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
                if (index != double(next) || next >= planned.size()) fail("start marker out of plan order", line);
                current = static_cast<long>(next);
                continue;
            }
            if (marker == "@@done") {
                if (current >= 0) fail("end of session inside a point", line);
                if (index != double(planned.size()) || next != planned.size())
                    fail(fmt::format("session ended after {} of {} points", next, planned.size()), line);
                done = true;
                continue;
            }
            if (current < 0 || index != double(current)) fail("marker outside its point", line);
            auto& point = reading.points[static_cast<std::size_t>(current)];
            const auto& plan_point = planned[static_cast<std::size_t>(current)];

            if (marker == "@@end") {
                if (point.failure.empty() && !point.has_row) point.failure = "missing row";
                current = -1;
                ++next;
                continue;
            }
            if (marker == "@@row") {
                // A failed transient leaves its measures unset; the first reason stands.
                if (!point.failure.empty()) continue;
                if (point.has_row) fail("extra row", line);
                if (fields.size() != 12) {
                    point.failure = fmt::format("row with {} values instead of 10: '{}'", fields.size() - 2, line);
                    continue;
                }
                std::vector<double> values(10);
                for (std::size_t i = 0; i < 4; ++i)
                    if (!parse_number(fields[i + 2], values[i])) fail("row without its measurement", line);
                if (values[0] != double(plan_point.pin) || values[1] != double(plan_point.side_state) ||
                    !printed_equal(values[2], plan_point.temperature) || !printed_equal(values[3], plan_point.voltage))
                    fail(fmt::format("row is not pin {} side state {} at {:g} C and {:g} V",
                                     plan.pins[plan_point.pin].pin, plan_point.side_state,
                                     plan_point.temperature, plan_point.voltage), line);
                bool parsed = true;
                for (std::size_t i = 4; i < 10; ++i) parsed = parsed && parse_number(fields[i + 2], values[i]);
                if (!parsed) {
                    point.failure = fmt::format("row value that does not parse: '{}'", line);
                    continue;
                }
                point.rise_charge = values[4];
                point.fall_charge = values[5];
                point.high_current = values[6];
                point.low_current = values[7];
                point.leakage_low = values[8];
                point.leakage_high = values[9];
                point.has_row = true;
                continue;
            }
            fail("unknown marker", line);
        }

        auto* known = classify(patterns, line);
        if (current >= 0) {
            auto& point = reading.points[static_cast<std::size_t>(current)];
            // the lines that follow a failure belong to the failed point
            if (!point.failure.empty()) continue;
            if (!known) {
                point.failure = "message that no known pattern matches: " + line;
                continue;
            }
            if (known->kind == MessageKind::Convergence) {
                point.failure = "no convergence: " + line;
                continue;
            }
        } else {
            if (!known) fail("message that no known pattern matches", line);
            if (known->kind == MessageKind::Convergence) fail("convergence message that cannot be tied to a point", line);
        }
        if (known->kind == MessageKind::Counted) ++reading.counted[known->text];
    }

    if (current >= 0) fail("output ends inside a point", "");
    if (!done) fail(fmt::format("output ends after {} of {} points, without its end marker", next, planned.size()), "");
    return reading;
}

PinCapacitance summarise_sides(const std::string& pin, double temperature, double voltage,
                               const std::vector<SideCapacitance>& sides) {
    if (sides.empty()) throw std::runtime_error(fmt::format("pin {}: no side state to summarise", pin));
    PinCapacitance result;
    result.pin = pin;
    result.temperature = temperature;
    result.voltage = voltage;
    result.sides = sides;

    const auto& first = sides.front();
    result.rise_least = result.rise_greatest = {first.side_state, first.rise_farad};
    result.fall_least = result.fall_greatest = {first.side_state, first.fall_farad};
    double rise_sum = 0, fall_sum = 0;
    for (const auto& side : sides) {
        rise_sum += side.rise_farad;
        fall_sum += side.fall_farad;
        if (side.rise_farad < result.rise_least.farad) result.rise_least = {side.side_state, side.rise_farad};
        if (side.rise_farad > result.rise_greatest.farad) result.rise_greatest = {side.side_state, side.rise_farad};
        if (side.fall_farad < result.fall_least.farad) result.fall_least = {side.side_state, side.fall_farad};
        if (side.fall_farad > result.fall_greatest.farad) result.fall_greatest = {side.side_state, side.fall_farad};
    }
    result.rise_farad = rise_sum / double(sides.size());
    result.fall_farad = fall_sum / double(sides.size());
    return result;
}

CapacitanceMeasurement measure_capacitance(const CapacitancePlan& plan, const std::string& template_text,
                                           const std::vector<MessagePattern>& patterns,
                                           const SessionRunner& runner, const std::vector<double>& ladder) {
    auto planned = capacitance_points(plan);
    CapacitanceMeasurement measurement;
    const double window = plan.timing.ramp + plan.timing.settle;

    // A point's side capacitance, or why it fails
    auto judge = [&](const CapacitancePoint& point, const CapacitanceReading& reading, double gmin,
                     SideCapacitance& measured) {
        std::string why = reading.failure;
        double voltage = point.voltage;
        measured.side_state = point.side_state;
        measured.rise_farad = -reading.rise_charge / voltage;
        measured.fall_farad = reading.fall_charge / voltage;
        measured.high_ampere = reading.high_current;
        measured.low_ampere = reading.low_current;
        measured.leakage_high_ampere = reading.leakage_high;
        measured.leakage_low_ampere = reading.leakage_low;
        measured.gmin = gmin;

        if (why.empty() && !(std::isfinite(measured.rise_farad) && measured.rise_farad > 0))
            why = fmt::format("rise charge {:g} C is not a positive charge into the pin", -reading.rise_charge);
        if (why.empty() && !(std::isfinite(measured.fall_farad) && measured.fall_farad > 0))
            why = fmt::format("fall charge {:g} C is not a positive charge out of the pin", reading.fall_charge);
        double charge = std::min(measured.rise_farad, measured.fall_farad) * voltage;
        if (why.empty()) {
            double leakage = std::max(std::fabs(reading.leakage_low), std::fabs(reading.leakage_high));
            if (leakage * window > leakage_charge_limit * charge)
                why = fmt::format("DC current {:g} A over the ramp and settle is {:.3f}% of the charge", leakage,
                                  100 * leakage * window / charge);
        }
        if (why.empty()) {
            double tail = std::max(std::fabs(reading.high_current - reading.leakage_high),
                                   std::fabs(reading.low_current - reading.leakage_low));
            if (tail * plan.timing.settle > tail_charge_limit * charge)
                why = fmt::format("current {:g} A still settling, {:.2f}% of the charge for each e-fold of waiting",
                                  tail, 100 * tail * plan.timing.settle / charge);
        }
        return why;
    };

    // first step over the whole plan; a session that fails leaves every point with its reason
    std::vector<std::optional<SideCapacitance>> accepted(planned.size());
    std::vector<std::vector<std::string>> reasons(planned.size());
    std::vector<std::size_t> open;
    {
        std::vector<CapacitanceReading> readings(planned.size());
        bool session_failed = false;
        try {
            auto output = runner(fmt::format("{}_{}_{}_capacitance.sp", plan.cell, plan.netlist, plan.process),
                                 render_capacitance_deck(template_text, plan));
            ++measurement.sessions;
            auto reading = parse_capacitance_output(output, plan, patterns);
            readings = std::move(reading.points);
            measurement.counted = std::move(reading.counted);
        } catch (const std::exception& error) {
            session_failed = true;
            for (auto& reading : readings) reading.failure = fmt::format("session failed: {}", error.what());
        }
        for (std::size_t i = 0; i < planned.size(); ++i) {
            SideCapacitance measured;
            auto why = judge(planned[i], readings[i], plan.gmin, measured);
            if (why.empty()) {
                accepted[i] = measured;
                continue;
            }
            reasons[i].push_back(session_failed ? why : fmt::format("gmin {:g}: {}", plan.gmin, why));
            if (!session_failed) open.push_back(i);
        }
    }

    // Solve a failed point again in a fresh session at each larger gmin of the ladder, one session per
    // corner. Its charge over a few ns moves by far less than the checks' limits at 1e-15 S.
    for (double gmin : ladder) {
        if (gmin <= plan.gmin || open.empty()) continue;
        std::map<std::size_t, std::vector<std::size_t>> by_corner;
        for (auto index : open) {
            auto corner = index / (planned.size() / plan.corners.size());
            by_corner[corner].push_back(index);
        }
        std::vector<std::size_t> still_open;
        for (const auto& [corner, indices] : by_corner) {
            CapacitancePlan step = plan;
            step.gmin = gmin;
            step.corners = {plan.corners[corner]};
            step.pins.clear();
            std::vector<std::size_t> order;
            for (std::size_t k = 0; k < plan.pins.size(); ++k) {
                CapacitancePin pin{plan.pins[k].pin, {}};
                for (auto index : indices)
                    if (planned[index].pin == k) {
                        pin.side_states.push_back(planned[index].side_state);
                        order.push_back(index);
                    }
                if (!pin.side_states.empty()) step.pins.push_back(pin);
            }

            std::vector<CapacitanceReading> readings(order.size());
            try {
                auto output = runner(fmt::format("{}_{}_{}_capacitance_corner{}_gmin{:g}.sp", plan.cell, plan.netlist,
                                                 plan.process, corner, gmin),
                                     render_capacitance_deck(template_text, step));
                ++measurement.sessions;
                auto reading = parse_capacitance_output(output, step, patterns);
                readings = std::move(reading.points);
                for (const auto& [pattern, count] : reading.counted) measurement.counted[pattern] += count;
            } catch (const std::exception& error) {
                for (auto& reading : readings) reading.failure = fmt::format("session failed: {}", error.what());
            }
            for (std::size_t k = 0; k < order.size(); ++k) {
                auto index = order[k];
                SideCapacitance measured;
                auto why = judge(planned[index], readings[k], gmin, measured);
                if (why.empty()) {
                    accepted[index] = measured;
                    continue;
                }
                reasons[index].push_back(fmt::format("gmin {:g}: {}", gmin, why));
                still_open.push_back(index);
            }
        }
        std::sort(still_open.begin(), still_open.end());
        open = still_open;
    }

    // summarise each pin and corner
    std::size_t index = 0;
    for (const auto& [temperature, voltage] : plan.corners) {
        for (std::size_t k = 0; k < plan.pins.size(); ++k) {
            std::vector<SideCapacitance> sides;
            std::vector<std::string> failed;
            for (std::size_t side = 0; side < plan.pins[k].side_states.size(); ++side, ++index) {
                if (accepted[index]) {
                    sides.push_back(*accepted[index]);
                    continue;
                }
                std::string why;
                for (const auto& reason : reasons[index]) why += (why.empty() ? "" : "; ") + reason;
                failed.push_back(fmt::format("side state {} ({}): {}", planned[index].side_state,
                                             side_levels(plan, k, planned[index].side_state), why));
            }
            if (failed.empty()) {
                measurement.pins.push_back(summarise_sides(plan.pins[k].pin, temperature, voltage, sides));
                continue;
            }
            std::string failure = fmt::format("{} {} {} pin {} at {:g} C and {:g} V", plan.cell, plan.netlist,
                                              plan.process, plan.pins[k].pin, temperature, voltage);
            for (const auto& reason : failed) failure += "\n    " + reason;
            measurement.failures.push_back(failure);
        }
    }
    return measurement;
}

}  // namespace idle_nadir
