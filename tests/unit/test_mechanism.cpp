// Powers by mechanism, Tellegen's sum and the breakdown rows of a session
#include "kit/kit.h"
#include "leakage/mechanism.h"
#include "leakage/store.h"
#include "netlist/subckt.h"
#include "report/mechanism_report.h"
#include "sim/session_output.h"
#include "standby/characterise.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

// Every current distinct, so that a swapped terminal or quantity moves a power
InstanceCurrents distinct_currents() {
    InstanceCurrents current;
    current.parts.channel = 2.0e-13;
    current.parts.gidl = 3.0e-15;
    current.parts.gisl = 5.0e-16;
    current.parts.drain_junction = -1.1e-14;
    current.parts.source_junction = -7.0e-17;
    current.parts.impact = 1.3e-16;
    return current;
}

void expect_power(const MechanismPower& power, double channel, double gidl, double gisl, double junction,
                  double impact) {
    const double tight = 1e-9;
    EXPECT_NEAR(power.channel, channel, tight * std::fabs(channel) + 1e-30);
    EXPECT_NEAR(power.gidl, gidl, tight * std::fabs(gidl) + 1e-30);
    EXPECT_NEAR(power.gisl, gisl, tight * std::fabs(gisl) + 1e-30);
    EXPECT_NEAR(power.junction, junction, tight * std::fabs(junction) + 1e-30);
    EXPECT_NEAR(power.impact, impact, tight * std::fabs(impact) + 1e-30);
    EXPECT_EQ(power.gate, 0.0);
}

// The breakdown session of a2111oi_1 at tt, 25 C and 1.80 V, states 31 and 0, as make_cases.py renders it,
// with the devices of the kit's plain netlist
SessionPlan breakdown_plan() {
    auto plan = canned_plan();
    for (const auto& device : read_subckt(open_kit("sky130").hd_netlist(), plan.cell).devices)
        plan.devices.push_back({device.name, device.model, {device.nodes[0], device.nodes[1], device.nodes[2], device.nodes[3]}});
    plan.points = {{31, 25, 1.8}, {0, 25, 1.8}};
    for (auto& point : plan.points) point.breakdown = true;
    return plan;
}

SessionReading parse_breakdown(const std::string& file) {
    return parse_session_output(read_text(cases() / "ngspice" / file), breakdown_plan(), patterns());
}

Measurement measure_canned(const std::string& file) {
    auto canned = read_text(cases() / "ngspice" / file);
    return measure(breakdown_plan(), leakage_template(), patterns(),
                   [&](const std::string&, const std::string&) { return canned; });
}

}  // namespace

// one transistor, forward and reverse, against a hand calculation

TEST(DevicePower, NmosForward) {
    // drain 1.80 V, gate, source and bulk at 0 V
    auto power = device_power(false, {1.8, 0.0, 0.0, 0.0}, distinct_currents());
    expect_power(power, 2.0e-13 * 1.8, 3.0e-15 * 1.8, 0.0, 1.1e-14 * 1.8, 1.3e-16 * 1.8);
}

TEST(DevicePower, NmosReverse) {
    // drain and source swapped: id keeps its sign, isub leaves at the source, the source junction is reversed
    auto power = device_power(false, {0.0, 0.0, 1.8, 0.0}, distinct_currents());
    expect_power(power, 2.0e-13 * 1.8, 0.0, 5.0e-16 * 1.8, 7.0e-17 * 1.8, 1.3e-16 * 1.8);
}

TEST(DevicePower, PmosForward) {
    // source and bulk at 1.60 V, drain at 0.2 V, gate at 1.60 V
    auto power = device_power(true, {0.2, 1.6, 1.6, 1.6}, distinct_currents());
    expect_power(power, 2.0e-13 * 1.4, 3.0e-15 * 1.4, 0.0, 1.1e-14 * 1.4, 1.3e-16 * 1.4);
}

TEST(DevicePower, PmosReverse) {
    // drain at the supply and source low: the effective drain is the source, the lower terminal
    auto power = device_power(true, {1.6, 1.6, 0.2, 1.6}, distinct_currents());
    expect_power(power, 2.0e-13 * 1.4, 0.0, 5.0e-16 * 1.4, 7.0e-17 * 1.4, 1.3e-16 * 1.4);
}

TEST(DevicePower, GateCurrentsCountFromTheGate) {
    InstanceCurrents current;
    current.gate_source = 1e-15;
    current.gate_bulk = 2e-16;
    auto power = device_power(false, {1.8, 1.8, 0.0, 0.0}, current);
    EXPECT_NEAR(power.gate, 1e-15 * 1.8 + 2e-16 * 1.8, 1e-30);
    EXPECT_NEAR(power.other(), power.gate, 1e-30);
}

TEST(DevicePower, QuantitiesInTheirPrintedOrder) {
    std::vector<double> printed{1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11};
    auto current = instance_currents(printed);
    EXPECT_EQ(current.parts.channel, 1);
    EXPECT_EQ(current.parts.gidl, 2);
    EXPECT_EQ(current.parts.gisl, 3);
    EXPECT_EQ(current.parts.drain_junction, 4);
    EXPECT_EQ(current.parts.source_junction, 5);
    EXPECT_EQ(current.parts.impact, 6);
    EXPECT_EQ(current.gate_channel_drain, 11);
    EXPECT_EQ(instance_quantities().size(), printed.size());
    printed.pop_back();
    EXPECT_THROW(instance_currents(printed), std::runtime_error);
}

TEST(DevicePower, PolarityFromTheModelName) {
    EXPECT_FALSE(is_pmos_model("sky130_fd_pr__nfet_01v8"));
    EXPECT_TRUE(is_pmos_model("sky130_fd_pr__pfet_01v8_hvt"));
    EXPECT_TRUE(is_pmos_model("sky130_fd_pr__special_pfet_01v8_hvt"));
    EXPECT_THROW(is_pmos_model("sky130_fd_pr__res_generic_po"), std::runtime_error);
    EXPECT_THROW(is_pmos_model("nfet_pfet"), std::runtime_error);
}

// Tellegen's sum at 1e-14 A times the supply

TEST(Tellegen, JustInsideAndJustPastTheBound) {
    const double supply = 1.8, delivered = 7.2e-13, bound = 1e-14 * supply;
    EXPECT_FALSE(check_tellegen(delivered + 0.99 * bound, delivered, supply));
    EXPECT_FALSE(check_tellegen(delivered - 0.99 * bound, delivered, supply));
    EXPECT_TRUE(check_tellegen(delivered + 1.01 * bound, delivered, supply));
    EXPECT_TRUE(check_tellegen(delivered - 1.01 * bound, delivered, supply));
}

TEST(Tellegen, UnjudgeableSumFails) {
    EXPECT_TRUE(check_tellegen(std::nan(""), 1e-12, 1.8));
    EXPECT_TRUE(check_tellegen(1e-12, INFINITY, 1.8));
    EXPECT_TRUE(check_tellegen(1e-12, 1e-12, 0.0));
}

// the dominant mechanism

TEST(DominantMechanism, PicksTheLargestInEitherOrder) {
    // channel against GIDL, where GIDL and GISL add up
    MechanismPower power;
    power.channel = 3e-13;
    power.gidl = 1e-13;
    power.gisl = 1.5e-13;
    EXPECT_EQ(dominant_mechanism(power), Mechanism::channel);
    power.channel = 2e-13;
    EXPECT_EQ(dominant_mechanism(power), Mechanism::gate_induced);

    // channel against the junctions
    MechanismPower junction;
    junction.channel = 1e-15;
    junction.junction = 2e-15;
    EXPECT_EQ(dominant_mechanism(junction), Mechanism::junction);
    std::swap(junction.channel, junction.junction);
    EXPECT_EQ(dominant_mechanism(junction), Mechanism::channel);

    // GIDL against the rest, impact ionisation and gate current together
    MechanismPower other;
    other.gidl = 4.5e-15;
    other.impact = 4e-15;
    other.gate = 1e-15;
    EXPECT_EQ(dominant_mechanism(other), Mechanism::other);
    other.gidl = 5.5e-15;
    EXPECT_EQ(dominant_mechanism(other), Mechanism::gate_induced);
}

// the breakdown row of a session

TEST(BreakdownLayout, NamesPortsAtTheTopAndOtherNetsInsideTheInstance) {
    auto layout = breakdown_layout(breakdown_plan());
    EXPECT_EQ(layout.sources, 4u + 5u);
    EXPECT_EQ(layout.vectors[0], "i(VVPWR)");
    EXPECT_EQ(layout.vectors[4], "i(VA1)");
    ASSERT_EQ(layout.nets.size(), 14u);
    EXPECT_EQ(layout.vectors[layout.sources], "v(y)");
    auto internal = std::find(layout.nets.begin(), layout.nets.end(), "a_316_297#") - layout.nets.begin();
    EXPECT_EQ(layout.vectors[layout.sources + static_cast<std::size_t>(internal)], "v(xdut.a_316_297#)");
    EXPECT_EQ(layout.vectors.size(), layout.sources + layout.nets.size() + 10 * instance_quantities().size());
    EXPECT_EQ(layout.vectors.back(), "@m.xdut.x9.msky130_fd_pr__pfet_01v8_hvt[igcd]");

    auto plan = breakdown_plan();
    plan.devices[3].model = "sky130_fd_pr__res_generic_po";
    EXPECT_THROW(breakdown_layout(plan), std::runtime_error);
    plan = breakdown_plan();
    plan.devices[3].nets[1] = "bad net";
    EXPECT_THROW(breakdown_layout(plan), std::runtime_error);
}

TEST(BreakdownLayout, SourcesPowerCountsTheInputsAtTheirLevels) {
    // one NMOS, drain on the output, its gate on A1 at the supply: every value but the sources at zero
    auto plan = breakdown_plan();
    plan.devices = {{"X0", "sky130_fd_pr__nfet_01v8", {"Y", "A1", "VGND", "VNB"}}};
    auto layout = breakdown_layout(plan);
    std::vector<double> parts(layout.vectors.size(), 0.0);
    parts[0] = -1e-12;   // VPWR delivers 1 pA
    parts[1] = -2e-13;   // VPB delivers 0.2 pA
    parts[4] = -3e-14;   // A1 delivers 30 fA at its high level
    parts[5] = -5e-14;   // A2 is low, so it delivers nothing
    PlannedPoint point{1, 25, 1.8};
    auto breakdown = breakdown_of(plan, layout, point, parts);
    EXPECT_NEAR(breakdown.delivered, 1.8 * (1e-12 + 2e-13 + 3e-14), 1e-27);
    EXPECT_EQ(breakdown.power.total(), 0.0);

    parts.pop_back();
    EXPECT_THROW(breakdown_of(plan, layout, point, parts), std::runtime_error);
}

TEST(BreakdownRows, RealSessionParsesAndCloses) {
    auto reading = parse_breakdown("breakdown_tt.out");
    auto count = breakdown_layout(breakdown_plan()).vectors.size();
    for (const auto& point : reading.points) {
        EXPECT_TRUE(point.has_breakdown);
        EXPECT_TRUE(point.breakdown_convergence.empty());
        EXPECT_EQ(point.first_parts.size(), count);
        EXPECT_EQ(point.parts.size(), count);
    }

    auto measurement = measure_canned("breakdown_tt.out");
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures.front().describe();
    ASSERT_EQ(measurement.points.size(), 2u);
    for (const auto& point : measurement.points) {
        ASSERT_TRUE(point.breakdown);
        EXPECT_EQ(point.breakdown->reltol, breakdown_reltol);
        EXPECT_LT(std::fabs(point.breakdown->power.total() - point.breakdown->delivered), 1e-14 * 1.8);
    }
}

TEST(BreakdownRows, MissingRowFails) { EXPECT_THROW(parse_breakdown("breakdown_missing_row.out"), SessionError); }
TEST(BreakdownRows, MissingFirstRowFails) {
    EXPECT_THROW(parse_breakdown("breakdown_missing_first_row.out"), SessionError);
}
TEST(BreakdownRows, GarbledRowFails) { EXPECT_THROW(parse_breakdown("breakdown_garbled_row.out"), SessionError); }
TEST(BreakdownRows, ShortRowFails) { EXPECT_THROW(parse_breakdown("breakdown_short_row.out"), SessionError); }
TEST(BreakdownRows, PointWithoutItsBreakdownFails) {
    EXPECT_THROW(parse_breakdown("breakdown_left_out.out"), SessionError);
}

TEST(BreakdownRows, BreakdownOfAPointThatThePlanDoesNotBreakDownFails) {
    auto plan = breakdown_plan();
    plan.points[0].breakdown = false;
    EXPECT_THROW(parse_session_output(read_text(cases() / "ngspice/breakdown_tt.out"), plan, patterns()),
                 SessionError);
}

TEST(BreakdownRows, TightOpWithoutAnOperatingPointKeepsTheRowOfThePointsOwnOp) {
    auto reading = parse_breakdown("breakdown_failed_op.out");
    EXPECT_FALSE(reading.points[0].breakdown_convergence.empty());
    EXPECT_TRUE(reading.points[0].parts.empty());
    EXPECT_FALSE(reading.points[0].first_parts.empty());
    EXPECT_TRUE(reading.points[0].convergence.empty());

    auto measurement = measure_canned("breakdown_failed_op.out");
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures.front().describe();
    ASSERT_EQ(measurement.points.size(), 2u);
    ASSERT_TRUE(measurement.points[0].breakdown && measurement.points[1].breakdown);
    EXPECT_EQ(measurement.points[0].breakdown->reltol, default_reltol);
    EXPECT_EQ(measurement.points[1].breakdown->reltol, breakdown_reltol);
}

namespace {

// The output with a gate current of 2e-14 A in place of one device's igcd in the row after the marker:
// X0's, whose gate C1 sits 1.80 V over its drain Y in state 31, or X9's, whose gate A2 sits 1.80 V under
// its drain VPWR in state 0. Either adds 3.6e-14 W that no source delivers, past 1e-14 A times 1.80 V.
std::string with_gate_current(std::string text, const std::string& marker, const std::string& device) {
    auto layout = breakdown_layout(breakdown_plan());
    auto expression = fmt::format("@m.xdut.{}.m{}[igcd]", device,
                                  device == "x0" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt");
    auto index = static_cast<std::size_t>(std::find(layout.vectors.begin(), layout.vectors.end(), expression) -
                                          layout.vectors.begin());
    if (index == layout.vectors.size()) throw std::runtime_error("no " + expression);

    auto at = text.find(marker + "\n");
    if (at == std::string::npos) throw std::runtime_error("no " + marker);
    auto begin = text.find('\n', at) + 1;
    auto end = text.find('\n', begin);
    auto fields = split_words(text.substr(begin, end - begin));
    if (fields.size() != layout.vectors.size() + 4 || std::stod(fields[3 + index]) != 0.0)
        throw std::runtime_error("a row that is not the plan's");
    fields[3 + index] = "2.000000000e-14";
    std::string row;
    for (const auto& field : fields) row += (row.empty() ? "" : " ") + field;
    text.replace(begin, end - begin, row);
    return text;
}

}  // namespace

TEST(BreakdownRows, FirstRowStandsOnlyWhereTheTightOpFoundNoOperatingPoint) {
    // the first row of state 0 spoilt: its tight row stands, so it passes
    auto text = with_gate_current(read_text(cases() / "ngspice/breakdown_tt.out"), "@@parts 1", "x9");
    auto measurement = measure(breakdown_plan(), leakage_template(), patterns(),
                               [&](const std::string&, const std::string&) { return text; });
    EXPECT_TRUE(measurement.failures.empty());

    // state 31's tight op failed, so its spoilt first row stands and fails Tellegen's sum
    text = with_gate_current(read_text(cases() / "ngspice/breakdown_failed_op.out"), "@@parts 0", "x0");
    measurement = measure(breakdown_plan(), leakage_template(), patterns(),
                          [&](const std::string&, const std::string&) { return text; });
    ASSERT_EQ(measurement.failures.size(), 1u);
    EXPECT_EQ(measurement.failures[0].state, 31u);
    EXPECT_NE(measurement.failures[0].reasons[0].find("breakdown at reltol 0.001: Tellegen"), std::string::npos)
        << measurement.failures[0].describe();
}

TEST(BreakdownRows, SumOutsideTheBoundFailsItsState) {
    auto text = with_gate_current(read_text(cases() / "ngspice/breakdown_tt.out"), "@@tight 1", "x9");
    auto measurement = measure(breakdown_plan(), leakage_template(), patterns(),
                               [&](const std::string&, const std::string&) { return text; });
    ASSERT_EQ(measurement.failures.size(), 1u);
    EXPECT_EQ(measurement.failures[0].state, 0u);
    EXPECT_NE(measurement.failures[0].reasons[0].find("Tellegen"), std::string::npos)
        << measurement.failures[0].describe();
}

TEST(BreakdownDeck, RenderedDeckIsTheCannedOne) {
    EXPECT_EQ(render_leakage_deck(leakage_template(), breakdown_plan()), read_text(cases() / "ngspice/breakdown_tt.sp"));
}

TEST(BreakdownDeck, PlanWithoutDevicesFails) {
    auto plan = breakdown_plan();
    plan.devices.clear();
    EXPECT_THROW(render_leakage_deck(leakage_template(), plan), std::runtime_error);
}

// the breakdown corners of a session

TEST(MarkBreakdown, MarksTheCornersOfItsProcessAndRefusesOneItDoesNotHold) {
    auto plan = breakdown_plan();
    plan.points = {{0, 25, 1.8}, {1, 25, 1.8}, {0, 125, 1.6}};
    for (auto& point : plan.points) point.breakdown = false;
    mark_breakdown(plan, {{"tt_025C_1v80", "tt", 25, 1.8}, {"ss_125C_1v60", "ss", 125, 1.6}});
    EXPECT_TRUE(plan.points[0].breakdown);
    EXPECT_TRUE(plan.points[1].breakdown);
    EXPECT_FALSE(plan.points[2].breakdown);
    EXPECT_THROW(mark_breakdown(plan, {{"tt_n40C_1v95", "tt", -40, 1.95}}), std::runtime_error);
}

// the store

TEST(Store, KeepsTheBreakdownAndFailsAGarbledOne) {
    auto measurement = measure_canned("breakdown_tt.out");
    auto folder = run_folder();
    auto file = folder / "tt.json";
    save_measurement(file, measurement);
    auto loaded = load_measurement(file);
    ASSERT_EQ(loaded.points.size(), 2u);
    for (std::size_t i = 0; i < 2; ++i) {
        ASSERT_TRUE(loaded.points[i].breakdown);
        EXPECT_EQ(loaded.points[i].breakdown->power.gidl, measurement.points[i].breakdown->power.gidl);
        EXPECT_EQ(loaded.points[i].breakdown->power.junction, measurement.points[i].breakdown->power.junction);
        EXPECT_EQ(loaded.points[i].breakdown->delivered, measurement.points[i].breakdown->delivered);
    }

    auto document = nlohmann::json::parse(read_text(file));
    document["points"][0]["breakdown"]["gidl"] = "abc";
    write_text(folder / "garbled.json", document.dump());
    EXPECT_THROW(load_measurement(folder / "garbled.json"), std::runtime_error);
    document["points"][0]["breakdown"].erase("gidl");
    write_text(folder / "missing.json", document.dump());
    EXPECT_THROW(load_measurement(folder / "missing.json"), std::runtime_error);
}

// the report's section

namespace {

MeasuredPoint stored_point(unsigned state, const std::string& condition, double hold, double power, double channel,
                           double gidl) {
    MeasuredPoint point;
    point.cell = "sky130_fd_sc_hd__ebufn_8";
    point.netlist = "plain";
    point.process = "tt";
    point.temperature = 125;
    point.voltage = 1.6;
    point.state = state;
    point.inputs = {"A", "TE_B"};
    point.levels = state_levels(state, 2);
    point.condition = condition;
    point.held = condition.empty() ? "" : "Z";
    point.hold_voltage = hold;
    point.power = power;
    Breakdown breakdown;
    breakdown.power.channel = channel;
    breakdown.power.gidl = gidl;
    breakdown.delivered = channel + gidl;
    point.breakdown = breakdown;
    return point;
}

}  // namespace

TEST(MechanismReport, WrittenPointIsTheFreeOneOrTheLargerHeldOne) {
    Measurement measurement;
    measurement.points = {stored_point(0, "", 0, 3e-12, 3e-12, 0), stored_point(2, "", 0, 1e-12, 1e-12, 0),
                          stored_point(2, "held", 0, 2e-12, 2e-12, 0), stored_point(2, "held", 1.6, 4e-12, 1e-12, 3e-12),
                          stored_point(2, "forced", 0.8, 1e-12, 1e-12, 0)};
    std::vector<Corner> corners{{"tt_125C_1v60", "tt", 125, 1.6}};
    auto points = broken_down_points({{"tt", measurement}}, corners);
    ASSERT_EQ(points.size(), 5u);
    std::vector<bool> written;
    for (const auto& point : points) written.push_back(point.written);
    EXPECT_EQ(written, (std::vector<bool>{true, false, false, true, false}));

    // the held points in the other order
    std::swap(measurement.points[2], measurement.points[3]);
    points = broken_down_points({{"tt", measurement}}, corners);
    written.clear();
    for (const auto& point : points) written.push_back(point.written);
    EXPECT_EQ(written, (std::vector<bool>{true, false, true, false, false}));

    // a point without its breakdown, or a corner with no point
    measurement.points[1].breakdown.reset();
    EXPECT_THROW(broken_down_points({{"tt", measurement}}, corners), std::runtime_error);
    EXPECT_THROW(broken_down_points({{"tt", measurement}}, {{"tt_n40C_1v95", "tt", -40, 1.95}}), std::runtime_error);
    EXPECT_THROW(broken_down_points({{"ss", measurement}}, corners), std::runtime_error);
}

TEST(MechanismReport, SummaryTakesTheWorstMissInEitherOrder) {
    std::vector<BrokenDownPoint> points(2);
    for (auto& point : points) {
        point.cell = "sky130_fd_sc_hd__a2111oi_1";
        point.netlist = "plain";
        point.corner = "tt_125C_1v60";
        point.voltage = 1.6;
        point.written = true;
        point.breakdown.power.channel = 1e-12;
    }
    points[0].state = "A1";
    points[0].breakdown.delivered = 1e-12 + 0.4e-14 * 1.6;
    points[1].state = "!A1";
    points[1].breakdown.delivered = 1e-12 - 0.7e-14 * 1.6;
    points[1].breakdown.power.gidl = 2e-12;
    points[1].breakdown.delivered += 2e-12;
    std::vector<Corner> corners{{"tt_125C_1v60", "tt", 125, 1.6}};

    for (int order = 0; order < 2; ++order) {
        auto summaries = summarise_mechanisms(points, corners, {"plain"});
        ASSERT_EQ(summaries.size(), 1u);
        EXPECT_NEAR(summaries[0].worst_miss, 0.7, 1e-6);
        EXPECT_EQ(summaries[0].worst_state, "sky130_fd_sc_hd__a2111oi_1 `!A1`");
        EXPECT_EQ(summaries[0].states, 2u);
        EXPECT_EQ(summaries[0].dominant[0], 1u);
        EXPECT_EQ(summaries[0].dominant[1], 1u);
        EXPECT_NEAR(summaries[0].total.channel, 2e-12, 1e-24);
        std::swap(points[0], points[1]);
    }
    EXPECT_THROW(summarise_mechanisms(points, corners, {"extracted"}), std::runtime_error);
}

TEST(MechanismReport, ShareOfATotalThatIsNotPositiveFails) {
    EXPECT_EQ(mechanism_share(0.25, 1.0), "25.0");
    EXPECT_EQ(mechanism_share(0.0004, 1.0), "0.0");
    EXPECT_THROW(mechanism_share(1.0, 0.0), std::runtime_error);
    EXPECT_THROW(mechanism_share(std::nan(""), 1.0), std::runtime_error);
}
