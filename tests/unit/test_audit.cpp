// The audit's comparison, its pending rows and one shipped corner against a second simulation
#include "audit/audit_step.h"
#include "leakage/recorded.h"
#include "kit/kit.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <regex>
#include <sstream>

namespace idle_nadir {
namespace {

using testing::cases;
using testing::run_folder;

// A shipped set of one corner and one two-input cell, with values in picowatts
ShippedSet small_set(const std::vector<std::pair<std::string, double>>& states, double mean_pw) {
    ShippedCorner corner;
    corner.header.corner = {"tt_025C_1v80", "tt", 25, 1.8};
    ShippedCell cell{"sky130_fd_sc_hd__nand2_1", {"A", "B"}, {}, mean_pw * 1e-12, 1};
    for (const auto& [when, power] : states) cell.states.push_back({when, power * 1e-12, 1});
    corner.cells.push_back(cell);
    ShippedSet set;
    set.corners.push_back(corner);
    return set;
}

MeasuredCorner small_measurement(const std::string& netlist, std::vector<double> picowatts) {
    MeasuredCorner corner{"sky130_fd_sc_hd__nand2_1", netlist, {"tt_025C_1v80", "tt", 25, 1.8}, {"B", "A"}, {}};
    for (double value : picowatts) corner.power.push_back(value * 1e-12);
    return corner;
}

// Ratios and the median by hand: states are numbered in our input order, B first, so "A&!B" is state 2.
// Shipped 2, 6, 3 and 12 pW against measured 1, 2, 4 and 10 pW for !A&!B, A&!B, !A&B and A&B give ratios
// 2, 3, 0.75 and 1.2, so |ratio - 1| is 1, 2, 0.25 and 0.2, and the median of the four is (0.25 + 1) / 2.
TEST(AuditComparison, RatioAndMedianByHand) {
    auto shipped = small_set({{"!A&!B", 2}, {"A&!B", 6}, {"!A&B", 3}, {"A&B", 12}}, 5.75);
    std::vector<std::string> errors;
    auto findings = compare_with_shipped(shipped, {"plain"}, {small_measurement("plain", {1, 4, 2, 10})}, errors);
    ASSERT_TRUE(errors.empty()) << errors.front();
    ASSERT_EQ(findings.states.size(), 4u);
    EXPECT_EQ(findings.states[1].when, "A&!B");
    EXPECT_EQ(findings.states[1].states, (std::vector<unsigned>{2}));
    EXPECT_NEAR(findings.states[1].ratio(), 3.0, 1e-12);
    EXPECT_NEAR(findings.states[2].ratio(), 0.75, 1e-12);

    ASSERT_EQ(findings.medians.size(), 1u);
    EXPECT_NEAR(findings.medians[0].median, 0.625, 1e-12);
    EXPECT_DOUBLE_EQ(findings.medians[0].limit, 0.5);
    EXPECT_FALSE(findings.medians[0].met());
    EXPECT_TRUE(findings.coverage.empty());
    EXPECT_TRUE(findings.mean.empty());

    // a when of two states is compared with their mean
    auto partial = small_set({{"!A", 2}, {"A&!B", 6}, {"A&B", 12}}, 5.75);
    findings = compare_with_shipped(partial, {"plain"}, {small_measurement("plain", {1, 4, 3, 10})}, errors);
    ASSERT_EQ(findings.states.size(), 3u);
    EXPECT_EQ(findings.states[0].states, (std::vector<unsigned>{0, 1}));
    EXPECT_NEAR(findings.states[0].measured, 2.5e-12, 1e-24);
    EXPECT_EQ(findings.mean.size(), 1u);
}

// At 1.80 V the floor is 18 fW: a state just under it has no ratio and is counted apart, one just over it counts
TEST(AuditComparison, StatesUnderTheFloorHaveNoRatio) {
    auto shipped = small_set({{"!A&!B", 2}, {"A&!B", 6}, {"!A&B", 3}, {"A&B", 12}}, 5.75);
    std::vector<std::string> errors;
    auto findings = compare_with_shipped(shipped, {"plain"}, {small_measurement("plain", {0.0179, 4, -0.002, 10})}, errors);
    ASSERT_TRUE(errors.empty()) << errors.front();
    ASSERT_EQ(findings.states.size(), 2u);
    ASSERT_EQ(findings.unresolved.size(), 2u);
    EXPECT_EQ(findings.unresolved[0].when, "!A&!B");
    EXPECT_EQ(findings.unresolved[1].when, "A&!B");
    ASSERT_EQ(findings.medians.size(), 1u);
    EXPECT_EQ(findings.medians[0].values, 2u);
    EXPECT_EQ(findings.medians[0].unresolved, 2u);

    findings = compare_with_shipped(shipped, {"plain"}, {small_measurement("plain", {0.0181, 4, 2, 10})}, errors);
    EXPECT_EQ(findings.states.size(), 4u);
    EXPECT_TRUE(findings.unresolved.empty());

    // every state under the floor leaves no median, which is an error of the audit
    compare_with_shipped(shipped, {"plain"}, {small_measurement("plain", {0.001, 0.001, 0.001, 0.001})}, errors);
    EXPECT_FALSE(errors.empty());
}

TEST(AuditComparison, WhatCannotBeComparedIsAnError) {
    auto shipped = small_set({{"!A&!B", 2}, {"A&!B", 6}, {"!A&B", 3}, {"A&B", 12}}, 5.75);
    std::vector<std::string> errors;

    // no measurement of the corner
    compare_with_shipped(shipped, {"plain"}, {}, errors);
    EXPECT_FALSE(errors.empty());
    errors.clear();
    compare_with_shipped(shipped, {}, {small_measurement("plain", {1, 4, 2, 10})}, errors);
    EXPECT_FALSE(errors.empty());

    // other inputs, and too few values
    errors.clear();
    auto other = small_measurement("plain", {1, 4, 2, 10});
    other.inputs = {"A", "C"};
    compare_with_shipped(shipped, {"plain"}, {other}, errors);
    ASSERT_EQ(errors.size(), 2u);
    EXPECT_NE(errors[0].find("inputs differ"), std::string::npos) << errors[0];

    errors.clear();
    compare_with_shipped(shipped, {"plain"}, {small_measurement("plain", {1, 4, 2})}, errors);
    EXPECT_FALSE(errors.empty());

    // a when that names a pin the cell lacks
    errors.clear();
    compare_with_shipped(small_set({{"!A&!C", 2}}, 2), {"plain"}, {small_measurement("plain", {1, 4, 2, 10})}, errors);
    EXPECT_FALSE(errors.empty());
}

CornerMedian missed(const std::string& netlist, double median) {
    CornerMedian row;
    row.corner = "tt_100C_1v80";
    row.netlist = netlist;
    row.values = 10;
    row.median = median;
    row.limit = netlist == "plain" ? 0.5 : 0.25;
    return row;
}

TEST(AuditPendingRows, EachMissedMedianNeedsItsKitRow) {
    auto plain = missed("plain", 2.63);
    auto extracted = missed("extracted", 0.20);
    const std::string key = "audit:median:tt_100C_1v80/plain";

    // the row as it must be, and with the median just within and just past 1%
    EXPECT_TRUE(check_median_rows({plain, extracted}, {{key, "kit: median 263% against 50%", 1}}).empty());
    EXPECT_TRUE(check_median_rows({plain}, {{key, "kit: median 265.5% against 50%", 1}}).empty());
    EXPECT_EQ(check_median_rows({plain}, {{key, "kit: median 265.7% against 50%", 1}}).size(), 1u);
    EXPECT_EQ(check_median_rows({plain}, {{key, "kit: median 260.3% against 50%", 1}}).size(), 1u);

    // missing, without 'kit:', without the median
    EXPECT_EQ(check_median_rows({plain}, {}).size(), 1u);
    EXPECT_EQ(check_median_rows({plain}, {{key, "median 263% against 50%", 1}}).size(), 1u);
    EXPECT_EQ(check_median_rows({plain}, {{key, "kit: the shipped values are high", 1}}).size(), 1u);

    // a row for a met median, and one for a corner that was not audited
    EXPECT_EQ(check_median_rows({extracted}, {{"audit:median:tt_100C_1v80/extracted", "kit: median 20%", 1}}).size(), 1u);
    EXPECT_EQ(check_median_rows({plain}, {{key, "kit: median 263%", 1}, {"audit:median:tt_100C_1v80/nokit", "kit: median 1%", 2}})
                  .size(),
              1u);

    // other rows are not the audit's
    EXPECT_TRUE(check_median_rows({extracted}, {{"idle-nadir:unbuilt:fits", "not built yet", 1}}).empty());
}

TEST(AuditPendingRows, JustPastEachLimit) {
    EXPECT_TRUE(missed("extracted", 0.2499).met());
    EXPECT_FALSE(missed("extracted", 0.2501).met());
    EXPECT_TRUE(missed("plain", 0.4999).met());
    EXPECT_FALSE(missed("plain", 0.5001).met());
}

TEST(AuditCorners, WrittenCornersMustMatchTheirHeaders) {
    ShippedSet set;
    ShippedCorner corner;
    corner.header.corner = {"ss_n40C_1v60", "ss", -40, 1.6};
    set.corners.push_back(corner);
    EXPECT_EQ(audited_corners(set, {{"ss_n40C_1v60", "ss", -40, 1.6}}).size(), 1u);
    EXPECT_THROW(audited_corners(set, {{"ss_n40C_1v60", "ss", -40, 1.62}}), std::runtime_error);
    EXPECT_THROW(audited_corners(set, {{"ss_n40C_1v60", "tt", -40, 1.6}}), std::runtime_error);
    EXPECT_THROW(audited_corners(set, {{"tt_025C_1v80", "tt", 25, 1.8}}), std::runtime_error);
}

// A store of one two-input cell whose output Z is disabled in state 2
Measurement three_state_store(double held_low, double held_high, double floating) {
    Measurement measurement;
    for (unsigned state = 0; state < 4; ++state) {
        MeasuredPoint point;
        point.temperature = 25;
        point.voltage = 1.8;
        point.state = state;
        point.levels = state_levels(state, 2);
        point.outputs = {"Z"};
        point.output_voltage.assign(1, state == 2 ? 0.7 : 1.8);
        point.power = (state == 2 ? floating : 10.0 + state) * 1e-12;
        point.supply_current = {-point.power / 1.8, 0, point.power / 1.8, 0};
        measurement.points.push_back(point);
    }
    for (auto [condition, rail, power] : {std::make_tuple("held", 0.0, held_low), std::make_tuple("held", 1.8, held_high),
                                          std::make_tuple("forced", 0.7, floating)}) {
        auto point = measurement.points[2];
        point.held = "Z";
        point.condition = condition;
        point.hold_voltage = rail;
        point.power = power * 1e-12;
        point.supply_current = {-power * 1e-12 / 1.8, 0, 0, 0};
        measurement.points.push_back(point);
    }
    return measurement;
}

TEST(AuditRecordedStates, DisabledStateCarriesTheLargerHeldValue) {
    const Corner corner{"tt_025C_1v80", "tt", 25, 1.8};
    const ThreeStateOutputs outputs{{"Z", {2}}};

    // both orders of the two held values
    for (auto [low, high, larger_rail] : {std::make_tuple(5.0, 7.0, 1.8), std::make_tuple(7.0, 5.0, 0.0)}) {
        auto store = three_state_store(low, high, 4.0);
        auto recorded = recorded_states(store, corner, 2, outputs);
        ASSERT_TRUE(recorded.error.empty()) << recorded.error;
        ASSERT_EQ(recorded.states.size(), 4u);
        EXPECT_NEAR(recorded.states[2].power, 7e-12, 1e-24);
        EXPECT_EQ(recorded.states[2].point->hold_voltage, larger_rail);
        EXPECT_NEAR(recorded.states[3].power, 13e-12, 1e-24);
    }

    // a floating value above a held one fails the record, and passes in a study
    auto high_float = three_state_store(5.0, 7.0, 9.0);
    EXPECT_FALSE(recorded_states(high_float, corner, 2, outputs).error.empty());
    EXPECT_TRUE(recorded_states(high_float, corner, 2, outputs, true).error.empty());

    // a missing state, and another corner
    auto missing = three_state_store(5.0, 7.0, 4.0);
    missing.points.erase(missing.points.begin() + 3);
    EXPECT_FALSE(recorded_states(missing, corner, 2, outputs).error.empty());
    EXPECT_FALSE(recorded_states(three_state_store(5, 7, 4), {"tt_100C_1v80", "tt", 100, 1.8}, 2, outputs).error.empty());
}

TEST(AuditRecordedStates, OnlyAStudyPassesOverTheGminCheck) {
    const Corner corner{"tt_025C_1v80", "tt", 25, 1.8};
    auto store = three_state_store(5.0, 7.0, 4.0);

    // the gmin check flags an accepted point
    PointFailure flagged;
    flagged.temperature = 25;
    flagged.voltage = 1.8;
    flagged.state = 0;
    flagged.reasons = {"gmin 1e-12, least-leaking state: moves by 40%"};
    store.failures.push_back(flagged);
    EXPECT_FALSE(recorded_states(store, corner, 2, {{"Z", {2}}}).error.empty());
    EXPECT_TRUE(recorded_states(store, corner, 2, {{"Z", {2}}}, true).error.empty());

    // a point that no step accepted fails a study too
    store.points.erase(store.points.begin());
    EXPECT_FALSE(recorded_states(store, corner, 2, {{"Z", {2}}}, true).error.empty());
}

// One state at a shipped corner, measured as the audit measures it, against a deck written out in full,
// and the audit's ratio against the shipped value over the second deck's
TEST(AuditSecondSimulation, ShippedCornerStateAgreesWithASecondDeck) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    const std::string cell = "sky130_fd_sc_hd__a2111oi_1";
    auto file = kit.hd_liberty_dir() / "sky130_fd_sc_hd__tt_100C_1v80.lib";
    auto library = liberty::read_liberty(file);
    auto header = map_header(library, file);
    ASSERT_DOUBLE_EQ(header.corner.temperature, 100);

    // B1 high alone, state 4 in port order A1 A2 B1 C1 D1
    auto plan = testing::canned_plan();
    plan.points = {{4, header.corner.temperature, header.corner.voltage}};
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto measurement = measure(plan, testing::leakage_template(), testing::patterns(), runner);
    ASSERT_EQ(measurement.points.size(), 1u);
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures.front().describe();
    double ours = measurement.points[0].power;

    auto output = run_ngspice(folder, kit.spinit(), "second.sp",
                              read_text(cases() / "audit/second_a2111oi_1_tt_100C_1v80_B1.sp"));
    auto current = testing::printed_currents(output);
    ASSERT_EQ(current.size(), 4u) << output;
    double second = -1.8 * (current["vrail"] + current["vwell"]);
    EXPECT_NEAR(ours, second, std::max(0.005 * second, 1e-14 * 1.8));

    // the audit's ratio for that when, against the shipped value over the second deck's
    ShippedSet set;
    set.corners.push_back({header, shipped_leakage(library, header, {cell})});
    MeasuredCorner mine{cell, "plain", header.corner, plan.inputs, std::vector<double>(32, 1e-12)};
    mine.power[4] = ours;
    std::vector<std::string> errors;
    auto findings = compare_with_shipped(set, {"plain"}, {mine}, errors);
    ASSERT_TRUE(errors.empty()) << errors.front();
    auto value = std::find_if(findings.states.begin(), findings.states.end(),
                              [](const StateValue& v) { return v.when == "!A1&!A2&B1&!C1&!D1"; });
    ASSERT_NE(value, findings.states.end());
    double shipped = 0;
    for (const auto& state : set.corners[0].cells[0].states)
        if (state.when == value->when) shipped = state.power;
    EXPECT_GT(shipped, 0);
    EXPECT_NEAR(value->ratio(), shipped / second, 0.005 * shipped / second);
}

}  // namespace
}  // namespace idle_nadir
