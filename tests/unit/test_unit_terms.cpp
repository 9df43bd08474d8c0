// The unit terms: drawn sizes, the area and sidewall solve, its check and the floor
#include "device/units.h"
#include "kit/kit.h"
#include "sim/text.h"
#include "standby/characterise.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

namespace idle_nadir {
namespace {

using testing::cases;
using testing::run_folder;
using testing::source_dir;

// 1 um wide with 0.26 um and 1 um of diffusion, and 0.42 um wide with 0.29 um, as config/devices.toml draws them
const JunctionGeometry short_diffusion{1.0, 0.26, 2.52};
const JunctionGeometry long_diffusion{1.0, 1.0, 4.0};
const JunctionGeometry narrow{0.42, 0.1218, 1.42};

// Known currents: 2e-11 A/um^2 and 4.5e-12 A/um
const JunctionUnits known{2.0e-11, 4.5e-12};

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// A measurement of one flavour at 1.80 V whose junction currents follow `units`, each with its gmin share,
// at the temperatures given. No size is drawn.
DeviceMeasurement synthetic(const std::vector<std::pair<double, JunctionUnits>>& points) {
    DeviceMeasurement measurement;
    measurement.flavour = {"nfet_01v8", Polarity::nmos, 1.0, 0.15, {short_diffusion, long_diffusion, narrow}};
    measurement.process = "tt";
    measurement.gmin = 1e-18;
    for (const auto& [temperature, units] : points) {
        OffPoint off;
        off.temperature = temperature;
        off.voltage = 1.80;
        off.parts.drain_junction = -1.00018e-14;
        for (const auto& junction : measurement.flavour.junctions) {
            DeviceParts parts;
            parts.drain_junction = -(junction_current(units, junction) + 1e-18 * 1.80);
            off.units.push_back(parts);
        }
        measurement.off.push_back(off);
    }
    return measurement;
}

UnitPoint judged_point(double temperature, double voltage, double ratio) {
    UnitPoint point;
    point.temperature = temperature;
    point.voltage = voltage;
    point.junctions = {1e-11, 3e-11, 6e-12};
    point.solved = true;
    point.judged = true;
    point.predicted_check = ratio * 6e-12;
    return point;
}

}  // namespace

// solve

TEST(JunctionSolve, TwoSyntheticGeometriesGiveTheKnownAnswer) {
    auto first = junction_current(known, short_diffusion);
    auto second = junction_current(known, long_diffusion);
    EXPECT_DOUBLE_EQ(first, 2.0e-11 * 0.26 + 4.5e-12 * 1.52);

    auto units = solve_junctions(short_diffusion, first, long_diffusion, second);
    EXPECT_NEAR(units.area, known.area, 1e-12 * known.area);
    EXPECT_NEAR(units.sidewall, known.sidewall, 1e-12 * known.sidewall);

    // either order of the two
    auto swapped = solve_junctions(long_diffusion, second, short_diffusion, first);
    EXPECT_NEAR(swapped.area, known.area, 1e-12 * known.area);
    EXPECT_NEAR(swapped.sidewall, known.sidewall, 1e-12 * known.sidewall);

    // and the third geometry follows
    EXPECT_NEAR(junction_current(units, narrow), 2.0e-11 * 0.1218 + 4.5e-12 * 1.0, 1e-24);
}

// Sidewalls along the whole perimeter would give another answer: the gate edge is left out
TEST(JunctionSolve, SidewallIsThePerimeterLessTheGateEdge) {
    EXPECT_DOUBLE_EQ(short_diffusion.sidewall_um(), 1.52);
    EXPECT_DOUBLE_EQ(narrow.sidewall_um(), 1.0);
}

TEST(JunctionSolve, SingularPairIsRefusedByName) {
    // twice the area and twice the sidewall of the first
    const JunctionGeometry doubled{1.0, 0.52, 4.04};
    auto text = error_of([&] { solve_junctions(short_diffusion, 1e-11, doubled, 2e-11); });
    EXPECT_TRUE(has(text, "singular")) << text;
    EXPECT_TRUE(has(text, "W 1 um, A 0.26 um^2, P 2.52 um")) << text;
    EXPECT_TRUE(has(text, "W 1 um, A 0.52 um^2, P 4.04 um")) << text;
    EXPECT_THROW(check_junction_pair(doubled, short_diffusion), std::runtime_error);
    EXPECT_THROW(check_junction_pair(short_diffusion, short_diffusion), std::runtime_error);

    // a junction without sidewall, or without area
    EXPECT_THROW(check_junction_pair(short_diffusion, {1.0, 0.5, 1.0}), std::runtime_error);
    EXPECT_THROW(check_junction_pair({1.0, 0.0, 3.0}, long_diffusion), std::runtime_error);
    EXPECT_THROW(solve_junctions(short_diffusion, NAN, long_diffusion, 1e-11), std::runtime_error);
}

// A = 1 um^2 against A = 1 um^2 with a sidewall of 1 um against s: the determinant is |s - 1| over the lengths
TEST(JunctionSolve, DeterminantJustInsideAndJustPastItsLimit) {
    const JunctionGeometry square{1.0, 1.0, 2.0};
    auto with_sidewall = [](double sidewall) { return JunctionGeometry{1.0, 1.0, 1.0 + sidewall}; };
    auto inside = with_sidewall(1.0205);
    auto past = with_sidewall(1.0201);
    ASSERT_GT(relative_determinant(square, inside), least_junction_determinant);
    ASSERT_LT(relative_determinant(square, inside), 1.02 * least_junction_determinant);
    ASSERT_LT(relative_determinant(square, past), least_junction_determinant);
    ASSERT_GT(relative_determinant(square, past), 0.98 * least_junction_determinant);
    EXPECT_NO_THROW(check_junction_pair(square, inside));
    EXPECT_THROW(check_junction_pair(square, past), std::runtime_error);

    // the project's pairs lie well inside
    EXPECT_GT(relative_determinant(short_diffusion, long_diffusion), 10 * least_junction_determinant);
    EXPECT_GT(relative_determinant({0.40, 0.06, 1.10}, {0.40, 0.80, 4.80}), 5 * least_junction_determinant);
}

// check

TEST(JunctionCheck, JustInsideAndJustPastTwoPercentInBothDirections) {
    EXPECT_TRUE(check_within(1.0199e-12, 1e-12));
    EXPECT_FALSE(check_within(1.0201e-12, 1e-12));
    EXPECT_TRUE(check_within(0.9801e-12, 1e-12));
    EXPECT_FALSE(check_within(0.9799e-12, 1e-12));
    EXPECT_THROW(check_within(1e-12, 0.0), std::runtime_error);
    EXPECT_THROW(check_within(NAN, 1e-12), std::runtime_error);

    // through the points, naming the point and both currents
    EXPECT_NO_THROW(check_unit_terms({judged_point(125, 1.8, 1.0199), judged_point(100, 1.8, 0.9801)}, "nfet_01v8", "tt"));
    auto high = error_of([] { check_unit_terms({judged_point(25, 1.8, 1.0), judged_point(125, 1.6, 1.0201)}, "nfet_01v8", "ss"); });
    EXPECT_TRUE(has(high, "unit terms of nfet_01v8 ss: at 125 C and 1.6 V")) << high;
    EXPECT_TRUE(has(high, "is 6.120600e-12 A and its simulated current 6.000000e-12 A, +2.01%")) << high;
    auto low = error_of([] { check_unit_terms({judged_point(75, 1.95, 0.9799)}, "pfet_01v8_hvt", "ff"); });
    EXPECT_TRUE(has(low, "at 75 C and 1.95 V")) << low;
    EXPECT_TRUE(has(low, "-2.01%")) << low;
}

TEST(JunctionCheck, PointsOutsideTheCheckAreNotJudged) {
    auto unjudged = judged_point(125, 1.8, 1.5);
    unjudged.judged = false;
    EXPECT_NO_THROW(check_unit_terms({unjudged, judged_point(100, 1.8, 1.01)}, "nfet_01v8", "tt"));

    // a check that never runs fails
    auto text = error_of([&] { check_unit_terms({unjudged}, "nfet_01v8", "tt"); });
    EXPECT_TRUE(has(text, "cannot be judged")) << text;
    EXPECT_THROW(check_unit_terms({}, "nfet_01v8", "tt"), std::runtime_error);
}

TEST(JunctionCheck, WorstIsTheFarthestFromOneInEitherOrder) {
    std::vector<UnitPoint> points{judged_point(25, 1.8, 1.01), judged_point(125, 1.6, 0.985), judged_point(50, 1.8, 1.0)};
    auto unjudged = judged_point(-40, 1.8, 2.0);
    unjudged.judged = false;
    points.push_back(unjudged);
    for (int order = 0; order < 2; ++order) {
        const auto* worst = worst_check(points);
        ASSERT_NE(worst, nullptr);
        EXPECT_EQ(worst->temperature, 125);
        EXPECT_DOUBLE_EQ(worst->check_ratio(), 0.985);
        std::reverse(points.begin(), points.end());
    }
    EXPECT_EQ(worst_check({unjudged}), nullptr);
}

// floor and the unit terms of a measurement

TEST(UnitTerms, FloorRuleLeavesCurrentsAtOrUnderItUnsolvedButKept) {
    FitRules rules;
    // 100 times 1e-18 S times 1.80 V
    EXPECT_FALSE(above_unit_floor(rules, 1.8e-16, 1.80));
    EXPECT_TRUE(above_unit_floor(rules, 1.81e-16, 1.80));

    // hot: every current far above the floor; cold: the short diffusion under it; warm: only the check under it
    auto measurement = synthetic({{125, known}, {-40, {2e-20, 1e-20}}, {25, {2.0e-16, 1.0e-16}}});
    auto points = unit_terms(measurement, rules);
    ASSERT_EQ(points.size(), 3u);

    const auto& hot = points[0];
    EXPECT_TRUE(hot.solved);
    EXPECT_TRUE(hot.judged);
    EXPECT_NEAR(hot.area_current, known.area, 1e-9 * known.area);
    EXPECT_NEAR(hot.sidewall_current, known.sidewall, 1e-9 * known.sidewall);
    EXPECT_NEAR(hot.check_ratio(), 1.0, 1e-9);
    EXPECT_DOUBLE_EQ(hot.undrawn_junction, 1.00018e-14);

    const auto& cold = points[1];
    EXPECT_FALSE(cold.solved);
    EXPECT_FALSE(cold.judged);
    EXPECT_DOUBLE_EQ(cold.junctions[0], 2e-20 * 0.26 + 1e-20 * 1.52 + 1.8e-18);

    // the check junction carries 2.0e-16 * 0.1218 + 1.0e-16 + 1.8e-18 A, under 1.8e-16 A
    const auto& warm = points[2];
    EXPECT_TRUE(warm.solved);
    EXPECT_FALSE(warm.judged);
    EXPECT_LT(warm.junctions[2], 1.8e-16);
    EXPECT_NO_THROW(check_unit_terms(points, "nfet_01v8", "tt"));
}

// The gmin share comes off before the solve: with it left in, the sidewall current would carry it
TEST(UnitTerms, GminShareIsTakenOffBeforeTheSolve) {
    auto points = unit_terms(synthetic({{125, {1e-15, 1e-15}}}), FitRules{});
    ASSERT_TRUE(points[0].solved);
    EXPECT_NEAR(points[0].area_current, 1e-15, 1e-24);
    EXPECT_NEAR(points[0].sidewall_current, 1e-15, 1e-24);
}

TEST(UnitTerms, MissingOrBrokenUnitInstancesFail) {
    auto measurement = synthetic({{125, known}});
    auto short_point = measurement;
    short_point.off[0].units.pop_back();
    auto text = error_of([&] { unit_terms(short_point, FitRules{}); });
    EXPECT_TRUE(has(text, "unit terms of nfet_01v8 tt: the off point at 125 C and 1.8 V has 2 unit instances")) << text;

    auto not_finite = measurement;
    not_finite.off[0].units[1].drain_junction = NAN;
    EXPECT_THROW(unit_terms(not_finite, FitRules{}), std::runtime_error);

    auto other_gmin = measurement;
    other_gmin.gmin = 1e-15;
    EXPECT_THROW(unit_terms(other_gmin, FitRules{}), std::runtime_error);

    auto singular = measurement;
    singular.flavour.junctions[1] = {1.0, 0.52, 4.04};
    EXPECT_THROW(unit_terms(singular, FitRules{}), std::runtime_error);

    // a drawn size without its instance
    auto drawn = measurement;
    drawn.drawn = {{0.42, 0.15}};
    EXPECT_THROW(unit_terms(drawn, FitRules{}), std::runtime_error);
}

// drawn sizes

TEST(DrawnSizes, StandbyCellsDrawTheseSizes) {
    auto kit = open_kit("sky130");
    auto sizes = drawn_sizes(kit.hd_netlist(), read_cell_list(source_dir() / "config/cells.toml"));
    ASSERT_EQ(sizes.size(), 2u);
    auto widths = [&](const std::string& flavour) {
        std::vector<double> list;
        for (const auto& size : sizes.at(flavour)) {
            EXPECT_DOUBLE_EQ(size.length_um, 0.15);
            list.push_back(size.width_um);
        }
        return list;
    };
    EXPECT_EQ(widths("nfet_01v8"), (std::vector<double>{0.42, 0.60, 0.64, 0.65}));
    EXPECT_EQ(widths("pfet_01v8_hvt"), (std::vector<double>{0.42, 0.63, 0.64, 0.84, 0.94, 1.0}));
    EXPECT_EQ(sizes.count("special_nfet_01v8"), 0u);
}

TEST(DrawnSizes, EachSizeOnceInOrder) {
    auto sizes = drawn_sizes(cases() / "device/drawn_geometry.spice", {"drawn_geometry"});
    ASSERT_EQ(sizes.size(), 2u);
    ASSERT_EQ(sizes.at("nfet_01v8").size(), 2u);
    EXPECT_EQ(sizes.at("nfet_01v8")[0].width_um, 0.42);
    EXPECT_EQ(sizes.at("nfet_01v8")[1].width_um, 0.65);
    ASSERT_EQ(sizes.at("pfet_01v8_hvt").size(), 2u);
    EXPECT_EQ(sizes.at("pfet_01v8_hvt")[0].width_um, 0.84);
    EXPECT_EQ(sizes.at("pfet_01v8_hvt")[1].width_um, 1.0);
}

TEST(DrawnSizes, OtherDevicesOrMissingCellsFail) {
    auto folder = run_folder();
    write_text(folder / "other.spice", ".subckt other A Y\nX1 Y A VGND VNB nshort w=0.42 l=0.15\n.ends\n");
    EXPECT_THROW(drawn_sizes(folder / "other.spice", {"other"}), std::runtime_error);
    write_text(folder / "zero.spice", ".subckt zero A Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=0.15\n.ends\n");
    EXPECT_THROW(drawn_sizes(folder / "zero.spice", {"zero"}), std::runtime_error);
    EXPECT_THROW(drawn_sizes(cases() / "device/drawn_geometry.spice", {"drawn_geometry", "absent"}), std::runtime_error);
}

}  // namespace idle_nadir
