#include "kit/kit.h"
#include "leakage/corner.h"
#include "leakage/three_state.h"
#include "sim/session_output.h"
#include "standby/characterise.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <fmt/format.h>
#include <regex>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

DisabledState state_of(double floating, double low, double high, double forced = 0.0) {
    DisabledState state;
    state.levels = "11";
    state.floating_power = floating;
    state.held_low_power = low;
    state.held_high_power = high;
    state.forced_current = forced;
    return state;
}

SessionPlan ebufn_plan(const Kit& kit, std::vector<PlannedPoint> points) {
    SessionPlan plan;
    plan.cell = "sky130_fd_sc_hd__ebufn_8";
    plan.netlist = "plain";
    plan.process = "tt";
    plan.models = kit.deck_path(kit.models());
    plan.netlist_file = kit.deck_path(kit.hd_netlist());
    plan.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    plan.inputs = {"A", "TE_B"};
    plan.outputs = {"Z"};
    plan.points = std::move(points);
    return plan;
}

MeasuredPoint stored(unsigned state, const std::string& held, const std::string& condition, double hold, double power) {
    MeasuredPoint point;
    point.temperature = 125;
    point.voltage = 1.6;
    point.state = state;
    point.levels = state == 2 ? "01" : "11";
    point.outputs = {"Z"};
    point.output_voltage.assign(1, held.empty() ? 0.28 : hold);
    point.held = held;
    point.condition = condition;
    point.hold_voltage = hold;
    point.power = power;
    return point;
}

}  // namespace

TEST(ThreeState, WrittenValueIsTheLargerHeldOneInBothOrders) {
    EXPECT_DOUBLE_EQ(state_of(100e-12, 200e-12, 300e-12).written_power(), 300e-12);
    EXPECT_DOUBLE_EQ(state_of(100e-12, 300e-12, 200e-12).written_power(), 300e-12);
}

TEST(ThreeState, FloatingValueJustUnderAndPastTheLowerHeldOne) {
    // the floor is 1e-14 A times 1.6 V, 16 fW, over the lower held value in either order
    double voltage = 1.6, floor = 1e-14 * voltage;
    for (bool low_is_lower : {true, false}) {
        double lower = 200e-12, upper = 400e-12;
        double low = low_is_lower ? lower : upper, high = low_is_lower ? upper : lower;
        EXPECT_FALSE(check_disabled_state(state_of(lower + 0.99 * floor, low, high), voltage)) << low_is_lower;
        auto failure = check_disabled_state(state_of(lower + 1.01 * floor, low, high), voltage);
        ASSERT_TRUE(failure) << low_is_lower;
        EXPECT_NE(failure->find("above the lower held value"), std::string::npos);
    }
    // far under both held values is the normal case
    EXPECT_FALSE(check_disabled_state(state_of(50e-12, 200e-12, 400e-12), voltage));
}

TEST(ThreeState, ForcedCurrentJustUnderAndPastTheFloorOnEachSide) {
    for (double sign : {1.0, -1.0}) {
        EXPECT_FALSE(check_disabled_state(state_of(100e-12, 200e-12, 300e-12, sign * 0.99e-14), 1.6));
        auto failure = check_disabled_state(state_of(100e-12, 200e-12, 300e-12, sign * 1.01e-14), 1.6);
        ASSERT_TRUE(failure);
        EXPECT_NE(failure->find("draws"), std::string::npos);
    }
}

TEST(ThreeState, ValueThatIsNotFiniteFails) {
    EXPECT_TRUE(check_disabled_state(state_of(NAN, 200e-12, 300e-12), 1.6));
    EXPECT_TRUE(check_disabled_state(state_of(100e-12, 200e-12, INFINITY), 1.6));
}

TEST(ThreeState, PlansHoldEachRailThenForceTheFloatingLevel) {
    auto kit = open_kit("sky130");
    auto plan = ebufn_plan(kit, full_plan(2, {{125, 1.6}, {-40, 1.95}}));
    auto disabled = disabled_states("01zz");
    ASSERT_EQ(disabled, (std::vector<unsigned>{2, 3}));

    auto session = three_state_plan(plan, "Z", disabled);
    EXPECT_EQ(session.held, "Z");
    ASSERT_EQ(session.points.size(), 8u + 12u);
    for (std::size_t i = 0; i < 8; ++i) EXPECT_TRUE(session.points[i].condition.empty()) << i;

    // 125 C: held low, held high, forced, then the same at -40 C
    const auto* at = &session.points[8];
    EXPECT_EQ(at[0].condition, "held");
    EXPECT_EQ(at[0].state, 2u);
    EXPECT_DOUBLE_EQ(at[0].hold_voltage, 0.0);
    EXPECT_EQ(at[1].state, 3u);
    EXPECT_DOUBLE_EQ(at[2].hold_voltage, 1.6);
    EXPECT_EQ(at[4].condition, "forced");
    EXPECT_EQ(at[4].source, 2);
    EXPECT_EQ(at[5].source, 3);
    EXPECT_DOUBLE_EQ(at[6].temperature, -40.0);
    EXPECT_DOUBLE_EQ(at[8].hold_voltage, 1.95);
    EXPECT_EQ(at[11].source, 7);

    EXPECT_THROW(three_state_plan(plan, "A", disabled), std::runtime_error);
    EXPECT_THROW(three_state_plan(session, "Z", disabled), std::runtime_error);
}

TEST(ThreeState, MissingOrDoubledConditionFails) {
    Measurement measurement;
    measurement.points = {stored(3, "", "", 0, 177e-12), stored(3, "Z", "held", 0, 432e-12),
                          stored(3, "Z", "held", 1.6, 177.1e-12), stored(3, "Z", "forced", 1.57, 177e-12)};
    auto found = disabled_at(measurement, 125, 1.6, "Z", {3});
    ASSERT_TRUE(found.error.empty()) << found.error;
    EXPECT_DOUBLE_EQ(found.states[0].written_power(), 432e-12);

    auto missing = measurement;
    missing.points.pop_back();
    EXPECT_NE(disabled_at(missing, 125, 1.6, "Z", {3}).error.find("0 forced"), std::string::npos);

    auto doubled = measurement;
    doubled.points.push_back(doubled.points[1]);
    EXPECT_NE(disabled_at(doubled, 125, 1.6, "Z", {3}).error.find("2 held low"), std::string::npos);

    auto unknown = measurement;
    unknown.points[3].condition = "tied";
    EXPECT_FALSE(disabled_at(unknown, 125, 1.6, "Z", {3}).error.empty());
}

// A real run of ebufn_8 with A and TE_B high at tt, 125 C and 1.60 V, against the bench deck of
// tests/cases/three_state, whose benches hold and force Z with sources of their own
TEST(RealSession, DisabledStateAgreesWithTheBenchDeck) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto plan = three_state_plan(ebufn_plan(kit, {{3, 125, 1.6}}), "Z", {3});
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    EXPECT_EQ(measurement.sessions, 1);
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures[0].describe();
    auto found = disabled_at(measurement, 125, 1.6, "Z", {3});
    ASSERT_TRUE(found.error.empty()) << found.error;
    const auto& ours = found.states[0];

    auto output = run_ngspice(folder, kit.spinit(), "bench.sp", read_text(cases() / "three_state/ebufn_8_disabled.sp"));
    std::map<std::string, std::vector<double>> bench;
    std::regex row(R"(^@@row 125 1.6 (\w+) (.*)$)");
    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);) {
        std::smatch match;
        if (!std::regex_match(line, match, row)) continue;
        std::istringstream values(match[2].str());
        for (double value; values >> value;) bench[match[1]].push_back(value);
    }
    // columns: v(Z), four supply currents, i(VZ), current sum, power
    for (const char* name : {"high_float", "high_hold_vgnd", "high_hold_vpwr", "high_force"})
        ASSERT_EQ(bench[name].size(), 8u) << name << "\n" << output;

    auto close = [](double a, double b) { return std::fabs(a - b) <= std::max(0.005 * std::fabs(b), 1e-14 * 1.6); };
    EXPECT_TRUE(close(ours.floating_power, bench["high_float"][7])) << ours.floating_power;
    EXPECT_TRUE(close(ours.held_low_power, bench["high_hold_vgnd"][7])) << ours.held_low_power;
    EXPECT_TRUE(close(ours.held_high_power, bench["high_hold_vpwr"][7])) << ours.held_high_power;
    EXPECT_NEAR(ours.floating_level, bench["high_float"][0], 1e-4);

    // the quoted case: 431.921 pW held at 0 V, against 176.995 pW floating
    EXPECT_NEAR(ours.written_power(), 431.921e-12, 0.005 * 431.921e-12);
    EXPECT_FALSE(check_disabled_state(ours, 1.6)) << *check_disabled_state(ours, 1.6);
    EXPECT_LT(std::fabs(ours.forced_current), 1e-14);
}

// The committed session of ebufn_8 at tt, as `idle-nadir deck --cell sky130_fd_sc_hd__ebufn_8 --corners
// signoff/standby.limits.toml` renders it. Its forced points take their level from a vector that the
// free points filled, and Z must sit at that level to seven significant digits, where $& would keep six.
TEST(RealSession, ForcedLevelFromAVectorKeepsSevenDigits) {
    auto kit = open_kit("sky130");
    auto corners = read_corners(source_dir() / "signoff/standby.limits.toml");
    ProjectPaths paths;
    const std::string cell = "sky130_fd_sc_hd__ebufn_8";
    auto free_plan = plan_session(kit, cell, netlist_file(paths, kit, "plain", cell, paths.runs()), "tt", corners);
    auto plan = ladder_session(three_state_plan(free_plan, "Z", {2, 3}), 0);
    auto deck = read_text(cases() / "three_state/ebufn_8_session.sp");
    ASSERT_EQ(render_leakage_deck(leakage_template(), plan), deck)
        << "renew tests/cases/three_state/ebufn_8_session.sp with the command above";

    auto folder = run_folder();
    auto reading = parse_session_output(run_ngspice(folder, kit.spinit(), "session.sp", deck), plan, patterns());
    int forced = 0;
    for (std::size_t i = 0; i < plan.points.size(); ++i) {
        if (plan.points[i].condition != "forced") continue;
        ++forced;
        const auto& point = reading.points[i];
        const auto& source = reading.points[static_cast<std::size_t>(plan.points[i].source)];
        ASSERT_TRUE(point.has_row && source.has_row) << i;
        double floating = source.output_voltage[0];
        EXPECT_GT(floating, 0.05) << i;
        EXPECT_LE(std::fabs(point.output_voltage[0] - floating), 1e-7 * floating)
            << "point " << i << ": forced to " << point.output_voltage[0] << " V, floated at " << floating << " V";
        EXPECT_LT(std::fabs(point.held), 1e-14) << i;
    }
    EXPECT_EQ(forced, 4);
}

// ebufn_8 extracted at ss, -40 C and 1.60 V: the free point of state 01 converged only at 1e-15 S, and its
// junction shunts lift it 7% above the held value, while the forced solve at 1e-18 S lies within the floor
TEST(ThreeState, FloatingValueComesFromTheSolveWithLessGmin) {
    auto state = state_of(4.23092e-13, 3.5534e-12, 3.9393e-13, 4.0315e-15);
    state.forced_power = 3.9907e-13;
    state.floating_gmin = 1e-15;
    state.forced_gmin = 1e-18;
    EXPECT_DOUBLE_EQ(state.floating_value(), 3.9907e-13);
    EXPECT_FALSE(check_disabled_state(state, 1.6).has_value());

    // at equal gmin, and with the forced solve at the larger one, the free point counts
    state.forced_gmin = 1e-15;
    EXPECT_DOUBLE_EQ(state.floating_value(), 4.23092e-13);
    EXPECT_TRUE(check_disabled_state(state, 1.6).has_value());
    state.floating_gmin = 1e-18;
    state.forced_gmin = 1e-17;
    EXPECT_TRUE(check_disabled_state(state, 1.6).has_value());

    // a forced solve just past the floor above the lower held value fails
    state.floating_gmin = 1e-15;
    state.forced_gmin = 1e-18;
    state.forced_power = 3.9393e-13 + 1.61e-14;
    EXPECT_TRUE(check_disabled_state(state, 1.6).has_value());
    state.forced_power = 3.9393e-13 + 1.59e-14;
    EXPECT_FALSE(check_disabled_state(state, 1.6).has_value());
}
