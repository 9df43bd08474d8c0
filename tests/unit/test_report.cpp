#include "capacitance/capacitance.h"
#include "leakage/store.h"
#include "report/leakage_report.h"
#include "report/netlist_comparison.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace idle_nadir;

namespace {

// The junction deck's recorded output under a test's own root, where the report reads it
void copy_junction_output(const ProjectPaths& paths) {
    write_text(paths.root / junction_output, read_text(idle_nadir::testing::source_dir() / junction_output));
}

// One netlist of a canned cell at tt: every state's power at each corner, in pW, corner by corner.
// A NaN leaves its state out.
void save_canned_cell(const ProjectPaths& paths, const std::string& cell, const std::string& netlist,
                      const std::vector<std::string>& inputs, const std::vector<Corner>& corners,
                      const std::vector<double>& picowatts) {
    Measurement measurement;
    std::size_t index = 0;
    for (const auto& corner : corners)
        for (unsigned state = 0; state < (1u << inputs.size()); ++state) {
            double power = picowatts.at(index++) * 1e-12;
            if (std::isnan(power)) continue;
            MeasuredPoint point;
            point.cell = cell;
            point.netlist = netlist;
            point.process = "tt";
            point.temperature = corner.temperature;
            point.voltage = corner.voltage;
            point.state = state;
            point.levels = state_levels(state, inputs.size());
            point.inputs = inputs;
            point.input_current = std::vector<double>(inputs.size(), 0.0);
            point.outputs = {"Y"};
            point.output_voltage = {0.0};
            point.supply_current = {-power / corner.voltage, 0.0, power / corner.voltage, 0.0};
            point.power = point.power_at_ten_gmin = power;
            point.gmin = 1e-18;
            measurement.points.push_back(point);
        }
    save_measurement(store_file(paths.store(), netlist, cell, "tt"), measurement);

    CapacitanceMeasurement loads;
    for (const auto& corner : corners)
        for (const auto& input : inputs) {
            PinCapacitance pin;
            pin.pin = input;
            pin.temperature = corner.temperature;
            pin.voltage = corner.voltage;
            pin.rise_farad = pin.fall_farad = 2e-15;
            pin.sides = {{0, 2e-15, 2e-15}};
            loads.pins.push_back(pin);
        }
    save_capacitance(capacitance_file(paths.store(), netlist, cell, "tt"), loads);
}

}  // namespace

TEST(LeakageReport, ShareOfACurrentAboveTheFloor) {
    EXPECT_EQ(share_text(2.5e-12, 10e-12), "25.0%");
    EXPECT_EQ(share_text(-1.01e-14, 1e-12), "-1.0%");
    EXPECT_EQ(share_text(1.01e-14, 1e-12), "1.0%");
}

TEST(LeakageReport, ShareUnderTheFloorIsABound) {
    EXPECT_EQ(share_text(0.99e-14, 1e-12), "< 1%");
    EXPECT_EQ(share_text(-0.99e-14, 1e-12), "< 1%");
    EXPECT_EQ(share_text(0.0, 4e-14), "< 25%");
    EXPECT_EQ(share_text(0.0, 0.5e-14), "under the floor");
}

TEST(LeakageReport, ShareOfNothingFails) {
    EXPECT_THROW(share_text(1e-12, 0.0), std::runtime_error);
    EXPECT_THROW(share_text(1e-12, -1e-12), std::runtime_error);
    EXPECT_THROW(share_text(NAN, 1e-12), std::runtime_error);
}

TEST(LeakageReport, CornerWithAMissingStateHasNoMean) {
    ProjectPaths paths;
    paths.root = idle_nadir::testing::run_folder();
    std::vector<Corner> corners{{"tt_125C_1v60", "tt", 125, 1.6}, {"tt_n40C_1v95", "tt", -40, 1.95}};

    // a one-input cell, both states at the hot corner and only state 0 at the cold one
    Measurement measurement;
    auto add = [&](unsigned state, double temperature, double voltage, double power) {
        MeasuredPoint point;
        point.cell = "canned_inv";
        point.netlist = "plain";
        point.process = "tt";
        point.temperature = temperature;
        point.voltage = voltage;
        point.state = state;
        point.levels = state_levels(state, 1);
        point.inputs = {"A"};
        point.input_current = {0.0};
        point.outputs = {"Y"};
        point.output_voltage = {state ? 0.0 : voltage};
        point.supply_current = {-power / voltage, 0.0, power / voltage, 0.0};
        point.power = power;
        point.power_at_ten_gmin = power;
        point.gmin = 1e-18;
        measurement.points.push_back(point);
    };
    add(0, 125, 1.6, 10e-12);
    add(1, 125, 1.6, 30e-12);
    add(0, -40, 1.95, 1e-12);
    auto file = store_file(paths.store(), "plain", "canned_inv", "tt");
    std::filesystem::create_directories(file.parent_path());
    save_measurement(file, measurement);

    // A's capacitance at the hot corner only
    CapacitanceMeasurement loads;
    PinCapacitance pin;
    pin.pin = "A";
    pin.temperature = 125;
    pin.voltage = 1.6;
    pin.rise_farad = 2.25e-15;
    pin.fall_farad = 2.5e-15;
    pin.sides = {{0, 2.25e-15, 2.5e-15}};
    loads.pins = {pin};
    save_capacitance(capacitance_file(paths.store(), "plain", "canned_inv", "tt"), loads);

    auto report = leakage_report(paths, {"canned_inv"}, {"plain"}, corners, "idle-nadir test");
    EXPECT_NE(report.find("| mean (`cell_leakage_power`) | 20.0000 | left out |"), std::string::npos) << report;
    EXPECT_NE(report.find("| `A` | 30.0000 | not measured |"), std::string::npos) << report;
    EXPECT_NE(report.find("| A | 2.250 / 2.500 | not measured |"), std::string::npos) << report;
}

TEST(LeakageReport, ThreeStateSectionIsCarriedOver) {
    const std::string generated = "# Standby leakage\n\n## cell\n\n| a |\n\n";
    const std::string previous = "# Old\n\n## cell\n\nold\n\n## Three-state outputs\n\nbench\n\n"
                                 "### Case 1\n\nheld\n\n\n## Later\n\nnot kept\n";
    EXPECT_EQ(with_kept_section(generated, previous, three_state_heading),
              generated + "## Three-state outputs\n\nbench\n\n### Case 1\n\nheld\n");

    // the section at the end, without a last newline
    EXPECT_EQ(with_kept_section(generated, "## Three-state outputs\n\nbench", three_state_heading),
              generated + "## Three-state outputs\n\nbench\n");
}

TEST(LeakageReport, MissingOrDoubledThreeStateSectionFails) {
    const std::string generated = "# Standby leakage\n\n## cell\n\n";
    EXPECT_THROW(with_kept_section(generated, "# Old\n\n## cell\n", three_state_heading), std::runtime_error);
    EXPECT_THROW(with_kept_section(generated, "", three_state_heading), std::runtime_error);
    EXPECT_THROW(with_kept_section(generated, "## Three-state outputs and more\n\nx\n", three_state_heading),
                 std::runtime_error);
    EXPECT_THROW(with_kept_section(generated + "## Three-state outputs\n\nnew\n", "## Three-state outputs\n\nold\n",
                                   three_state_heading),
                 std::runtime_error);
}

TEST(LeakageReport, DisabledStateShowsTheLargerHeldValue) {
    ProjectPaths paths;
    paths.root = idle_nadir::testing::run_folder();
    std::vector<Corner> corners{{"tt_125C_1v60", "tt", 125, 1.6}};

    // a buffer with enable TE_B, disabled in states 2 and 3, each floating, held and forced.
    // State 3 floats at 30 pW, above its 20 pW held at 0 V, so its check fails.
    Measurement measurement;
    auto add = [&](unsigned state, const std::string& condition, double hold, double power, double held_current) {
        MeasuredPoint point;
        point.cell = "canned_buffer";
        point.netlist = "plain";
        point.process = "tt";
        point.temperature = 125;
        point.voltage = 1.6;
        point.state = state;
        point.levels = state_levels(state, 2);
        point.inputs = {"A", "TE_B"};
        point.input_current = {0.0, 0.0};
        point.outputs = {"Z"};
        point.output_voltage = {condition.empty() ? 0.5 : hold};
        point.held = condition.empty() ? "" : "Z";
        point.condition = condition;
        point.hold_voltage = hold;
        point.held_current = held_current;
        point.supply_current = {-power / 1.6, 0.0, power / 1.6, 0.0};
        point.power = power;
        point.power_at_ten_gmin = power;
        point.gmin = 1e-18;
        measurement.points.push_back(point);
    };
    add(0, "", 0, 40e-12, 0);
    add(1, "", 0, 50e-12, 0);
    for (unsigned state : {2u, 3u}) {
        add(state, "", 0, 10e-12 * state, 0);
        add(state, "held", 0, state == 2 ? 70e-12 : 20e-12, 2e-11);
        add(state, "held", 1.6, state == 2 ? 60e-12 : 90e-12, -2e-11);
        add(state, "forced", 0.5, 10e-12 * state, 1e-17);
    }
    save_measurement(store_file(paths.store(), "plain", "canned_buffer", "tt"), measurement);
    CapacitanceMeasurement loads;
    for (const char* name : {"A", "TE_B", "Z"}) {
        PinCapacitance pin;
        pin.pin = name;
        pin.temperature = 125;
        pin.voltage = 1.6;
        pin.rise_farad = pin.fall_farad = 2e-15;
        pin.sides = {{0, 2e-15, 2e-15}};
        loads.pins.push_back(pin);
    }
    save_capacitance(capacitance_file(paths.store(), "plain", "canned_buffer", "tt"), loads);

    auto report = leakage_report(paths, {"canned_buffer"}, {"plain"}, corners, "idle-nadir test");
    EXPECT_NE(report.find("| `!A&TE_B` | 70.0000 (0 V) |"), std::string::npos) << report;
    EXPECT_NE(report.find("| `A&TE_B` | 90.0000 (VPWR) |"), std::string::npos) << report;
    EXPECT_NE(report.find("| mean (`cell_leakage_power`) | 62.5000 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| tt_125C_1v60 | `A&TE_B` | 0.500000 | 30.0000 | 20.0000 | 90.0000 | 90.0000 | 0.010 | fails |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| tt_125C_1v60 | `!A&TE_B` | 0.500000 | 20.0000 | 70.0000 | 60.0000 | 70.0000 | 0.010 | passes |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| Z (driver off) | 2.000 / 2.000 |"), std::string::npos) << report;
}

TEST(LeakageReport, ExtractedOverPlainAndRaisedGminAreListed) {
    ProjectPaths paths;
    paths.root = idle_nadir::testing::run_folder();
    std::vector<Corner> corners{{"tt_125C_1v60", "tt", 125, 1.6}, {"tt_n40C_1v95", "tt", -40, 1.95}};

    // a one-input cell in both netlists; the extracted state 1 at -40 C was solved at 1e-16 S
    auto store = [&](const std::string& netlist, std::vector<double> powers, double cold_gmin) {
        Measurement measurement;
        std::size_t index = 0;
        for (const auto& corner : corners)
            for (unsigned state = 0; state < 2; ++state) {
                MeasuredPoint point;
                point.cell = "canned_inv";
                point.netlist = netlist;
                point.process = "tt";
                point.temperature = corner.temperature;
                point.voltage = corner.voltage;
                point.state = state;
                point.levels = state_levels(state, 1);
                point.inputs = {"A"};
                point.input_current = {0.0};
                point.outputs = {"Y"};
                point.output_voltage = {state ? 0.0 : corner.voltage};
                double power = powers[index++];
                point.supply_current = {-power / corner.voltage, 0.0, power / corner.voltage, 0.0};
                point.power = point.power_at_ten_gmin = power;
                point.gmin = corner.temperature < 0 && state == 1 ? cold_gmin : 1e-18;
                measurement.points.push_back(point);
            }
        save_measurement(store_file(paths.store(), netlist, "canned_inv", "tt"), measurement);
        CapacitanceMeasurement loads;
        for (const auto& corner : corners) {
            PinCapacitance pin;
            pin.pin = "A";
            pin.temperature = corner.temperature;
            pin.voltage = corner.voltage;
            pin.rise_farad = pin.fall_farad = 2e-15;
            pin.sides = {{0, 2e-15, 2e-15}};
            loads.pins.push_back(pin);
        }
        save_capacitance(capacitance_file(paths.store(), netlist, "canned_inv", "tt"), loads);
    };
    copy_junction_output(paths);
    store("plain", {10e-12, 20e-12, 1e-12, 4e-12}, 1e-18);
    store("extracted", {15e-12, 10e-12, 3e-12, 1e-12}, 1e-16);

    auto report = leakage_report(paths, {"canned_inv"}, {"plain", "extracted"}, corners, "idle-nadir test");
    EXPECT_NE(report.find("### Leakage power, pW, plain netlist"), std::string::npos) << report;
    EXPECT_NE(report.find("### Leakage power, pW, extracted netlist"), std::string::npos) << report;
    // extracted over plain, larger and smaller in both orders
    EXPECT_NE(report.find("| `!A` | 1.500 | 3.000 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| `A` | 0.500 | 0.250 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| extracted | tt_n40C_1v95 | `A` | free | 1e-16 |"), std::string::npos) << report;
    EXPECT_EQ(report.find("| plain | tt_n40C_1v95"), std::string::npos) << report;

    // one netlist alone has no comparison, and a store solved at 1e-18 S throughout says so
    auto plain_only = leakage_report(paths, {"canned_inv"}, {"plain"}, corners, "idle-nadir test");
    EXPECT_EQ(plain_only.find("Extracted over plain"), std::string::npos);
    EXPECT_NE(plain_only.find("Every point of canned_inv converged at gmin 1e-18 S."), std::string::npos) << plain_only;
}

// the section on both netlists

namespace {

const std::vector<Corner> comparison_corners{{"tt_125C_1v60", "tt", 125, 1.6}, {"tt_n40C_1v95", "tt", -40, 1.95}};

// Two canned cells whose extracted over plain is, at 125 C, 2 and 0.5 (inv) and 4, 1, 3 and 0.25 (nand), and
// at -40 C, 5 and 0.1 (inv) and 1, 2, 0.5 and 1.2 (nand). The largest and smallest lie in the second cell at
// the hot corner and in the first at the cold one. Plain inv with A high at -40 C lies under the floor.
ProjectPaths comparison_store() {
    ProjectPaths paths;
    paths.root = idle_nadir::testing::run_folder();
    copy_junction_output(paths);
    save_canned_cell(paths, "canned_inv", "plain", {"A"}, comparison_corners, {10, 10, 10, 0.01});
    save_canned_cell(paths, "canned_inv", "extracted", {"A"}, comparison_corners, {20, 5, 50, 0.001});
    save_canned_cell(paths, "canned_nand", "plain", {"A", "B"}, comparison_corners, {10, 10, 10, 10, 10, 10, 10, 10});
    save_canned_cell(paths, "canned_nand", "extracted", {"A", "B"}, comparison_corners, {40, 10, 30, 2.5, 10, 20, 5, 12});
    return paths;
}

}  // namespace

TEST(NetlistComparison, MedianAndExtremesOverEveryCell) {
    auto paths = comparison_store();
    auto report = leakage_report(paths, {"canned_inv", "canned_nand"}, {"plain", "extracted"}, comparison_corners,
                                 "idle-nadir test");

    // median of six, the mean of the middle two
    EXPECT_NE(report.find("| tt_125C_1v60 | 6 | 0 | 1.50 | 0.250 | canned_nand | `A&B` | 4.00 | canned_nand | `!A&!B` |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| tt_n40C_1v95 | 6 | 1 | 1.10 | 0.100 | canned_inv | `A`, under the floor | 5.00 | canned_inv | `!A` |"),
              std::string::npos) << report;

    // ahead of the cells, and its figures from the data
    EXPECT_LT(report.find("## Plain and extracted netlists"), report.find("## canned_inv")) << report;
    EXPECT_NE(report.find("a median of 1.50 at tt at the hot corners, and of 1.10 at tt at the cold ones"),
              std::string::npos) << report;
    EXPECT_NE(report.find("carries 1.00018e-14 A (`ibd`)"), std::string::npos) << report;
    EXPECT_NE(report.find("1.8e-18 A at -40 C, 0.51 fA at 25 C and 7.1 pA at 125 C"), std::string::npos) << report;
}

TEST(NetlistComparison, SmallestAndLargestInEitherOrder) {
    std::vector<Corner> corners{comparison_corners[0]};
    std::vector<StatePair> rising{{"a", "s0", corners[0].name, 1, 0.5, 1.6}, {"a", "s1", corners[0].name, 1, 3, 1.6},
                                  {"b", "s0", corners[0].name, 1, 2, 1.6}};
    auto forward = compare_netlists(rising, corners);
    ASSERT_EQ(forward.size(), 1u);
    EXPECT_EQ(forward[0].smallest.cell + forward[0].smallest.state, "as0");
    EXPECT_EQ(forward[0].largest.cell + forward[0].largest.state, "as1");
    EXPECT_DOUBLE_EQ(forward[0].median, 2);

    std::vector<StatePair> falling(rising.rbegin(), rising.rend());
    auto backward = compare_netlists(falling, corners);
    EXPECT_EQ(backward[0].smallest.cell + backward[0].smallest.state, "as0");
    EXPECT_EQ(backward[0].largest.cell + backward[0].largest.state, "as1");
    EXPECT_DOUBLE_EQ(backward[0].median, 2);
}

TEST(NetlistComparison, MissingNetlistOrStateFails) {
    auto paths = comparison_store();
    const std::vector<std::string> cells{"canned_inv", "canned_nand"};
    const std::vector<std::string> both{"plain", "extracted"};

    auto error = [&]() -> std::string {
        try {
            leakage_report(paths, cells, both, comparison_corners, "idle-nadir test");
        } catch (const std::runtime_error& failure) {
            return failure.what();
        }
        return "no error";
    };

    // nand extracted without !A&B at -40 C
    save_canned_cell(paths, "canned_nand", "extracted", {"A", "B"}, comparison_corners, {40, 10, 30, 2.5, 10, 20, NAN, 12});
    EXPECT_EQ(error(), "canned_nand: `!A&B` has no extracted value at tt_n40C_1v95");

    // nand without its extracted store
    std::filesystem::remove(store_file(paths.store(), "extracted", "canned_nand", "tt"));
    EXPECT_NE(error().find("no measurement stored"), std::string::npos) << error();

    // a power with no ratio, and a corner without states
    std::vector<Corner> corners{comparison_corners[0]};
    EXPECT_THROW(compare_netlists({{"a", "s0", corners[0].name, 0.0, 1.0, 1.6}}, corners), std::runtime_error);
    EXPECT_THROW(compare_netlists({}, corners), std::runtime_error);
}
