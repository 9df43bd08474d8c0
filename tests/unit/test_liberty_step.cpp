#include "capacitance/capacitance.h"
#include "kit/kit.h"
#include "leakage/store.h"
#include "liberty/writer.h"
#include "standby/liberty_step.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

const std::string cell = "sky130_fd_sc_hd__a2111oi_1";

// A stored tt measurement of a2111oi_1 at both tt standby corners, Y = !((A1&A2)|B1|C1|D1)
Measurement stored_measurement(const std::vector<Corner>& corners) {
    Measurement measurement;
    for (const auto& corner : corners) {
        for (unsigned state = 0; state < 32; ++state) {
            MeasuredPoint point;
            point.cell = cell;
            point.netlist = "plain";
            point.process = "tt";
            point.temperature = corner.temperature;
            point.voltage = corner.voltage;
            point.state = state;
            point.levels = state_levels(state, 5);
            point.inputs = {"A1", "A2", "B1", "C1", "D1"};
            point.input_current.assign(5, 0.0);
            point.outputs = {"Y"};
            bool high = !(((state & 3u) == 3u) || (state & 4u) || (state & 8u) || (state & 16u));
            point.output_voltage = {high ? corner.voltage : 0.0};
            double current = 1e-12 * (1 + state);
            point.supply_current = {-current, 0.0, current, 0.0};
            point.gmin = 1e-18;
            point.power = current * corner.voltage;
            point.power_at_ten_gmin = point.power;
            measurement.points.push_back(point);
        }
    }
    measurement.simulator = "ngspice-45";
    measurement.finished_utc = "canned";
    return measurement;
}

// Made-up pin capacitance of each pin at each corner
CapacitanceMeasurement stored_loads(const std::vector<Corner>& corners, const std::vector<std::string>& pins) {
    CapacitanceMeasurement loads;
    for (const auto& corner : corners)
        for (std::size_t i = 0; i < pins.size(); ++i) {
            PinCapacitance pin;
            pin.pin = pins[i];
            pin.temperature = corner.temperature;
            pin.voltage = corner.voltage;
            pin.rise_farad = 1e-15 * static_cast<double>(i + 1);
            pin.fall_farad = pin.rise_farad;
            pin.sides = {{0, pin.rise_farad, pin.fall_farad}};
            loads.pins.push_back(pin);
        }
    loads.simulator = "ngspice-45";
    return loads;
}

struct Fixture {
    ProjectPaths paths;
    std::vector<Corner> corners{{"tt_125C_1v60", "tt", 125, 1.6}, {"tt_n40C_1v95", "tt", -40, 1.95}};
    Kit kit = open_kit("sky130");

    Fixture() {
        paths.root = run_folder();
        std::filesystem::create_directories(paths.templates());
        std::filesystem::copy_file(source_dir() / "templates/truth_table.v", paths.templates() / "truth_table.v");
    }

    WriteResult write(const Measurement& measurement) {
        save_measurement(store_file(paths.store(), "plain", cell, "tt"), measurement);
        save_capacitance(capacitance_file(paths.store(), "plain", cell, "tt"),
                         stored_loads(corners, {"A1", "A2", "B1", "C1", "D1"}));
        return write_standby_liberty(paths, kit, {cell}, "plain", corners, "idle-nadir test");
    }
};

}  // namespace

TEST(LibertyStep, LogicLevelJustInsideAndPastTenPercent) {
    EXPECT_EQ(logic_level(0.099 * 1.6, 1.6), '0');
    EXPECT_EQ(logic_level(0.101 * 1.6, 1.6), '?');
    EXPECT_EQ(logic_level(0.901 * 1.6, 1.6), '1');
    EXPECT_EQ(logic_level(0.899 * 1.6, 1.6), '?');
    EXPECT_EQ(logic_level(-0.05, 1.6), '0');
}

TEST(LibertyStep, WritesEveryCornerOfAGoodStore) {
    Fixture fixture;
    auto result = fixture.write(stored_measurement(fixture.corners));
    ASSERT_TRUE(result.errors.empty()) << result.errors[0];
    ASSERT_EQ(result.written.size(), 2u);
    auto text = read_text(result.written[0]);
    EXPECT_NE(text.find("function : \"!((A1&A2)|B1|C1|D1)\""), std::string::npos);
    EXPECT_NE(text.find("area : 10.0096"), std::string::npos);
}

TEST(LibertyStep, FunctionDifferentFromTheVerilogModelLeavesTheCornerOut) {
    Fixture fixture;
    auto measurement = stored_measurement(fixture.corners);
    // state 3 has A1 and A2 high, so Y is low; write it high at the cold corner only
    measurement.points[32 + 3].output_voltage = {1.95};
    auto result = fixture.write(measurement);
    ASSERT_EQ(result.written.size(), 1u);
    ASSERT_EQ(result.errors.size(), 1u);
    EXPECT_NE(result.errors[0].find("tt_n40C_1v95 left out"), std::string::npos);
    EXPECT_NE(result.errors[0].find("Verilog model"), std::string::npos);
}

TEST(LibertyStep, OutputAwayFromTheRailsLeavesTheCornerOut) {
    Fixture fixture;
    auto measurement = stored_measurement(fixture.corners);
    measurement.points[5].output_voltage = {0.8};
    auto result = fixture.write(measurement);
    ASSERT_EQ(result.errors.size(), 1u);
    EXPECT_NE(result.errors[0].find("state 5"), std::string::npos);
    EXPECT_NE(result.errors[0].find("tt_125C_1v60 left out"), std::string::npos);
}

TEST(LibertyStep, FailedOrMissingPointLeavesTheCornerOut) {
    Fixture fixture;
    auto measurement = stored_measurement(fixture.corners);
    measurement.failures.push_back({cell, "plain", "tt", -40, 1.95, 7, "11100", "", "", 0.0, {"gmin 1e-18: no convergence"}});
    measurement.points.erase(measurement.points.begin() + 32 + 7);
    measurement.points.erase(measurement.points.begin() + 9);
    auto result = fixture.write(measurement);
    EXPECT_TRUE(result.written.empty());
    ASSERT_EQ(result.errors.size(), 2u);
    EXPECT_NE(result.errors[0].find("state 9 was not measured"), std::string::npos);
    EXPECT_NE(result.errors[1].find("failed point"), std::string::npos);
}

TEST(LibertyStep, MissingStoreFails) {
    Fixture fixture;
    auto result = write_standby_liberty(fixture.paths, fixture.kit, {cell}, "plain", fixture.corners, "idle-nadir test");
    ASSERT_EQ(result.errors.size(), 1u);
    EXPECT_NE(result.errors[0].find("no measurement stored"), std::string::npos);
}

namespace {

// ebufn_8 at both tt standby corners: Z = A while TE_B is low, and each disabled state floating,
// held at 0 V, held at the supply and forced to its floating level
Measurement stored_three_state(const std::vector<Corner>& corners, double floating_scale) {
    Measurement measurement;
    auto add = [&](const Corner& corner, unsigned state, const std::string& condition, double hold, double level,
                   double power, double held_current) {
        MeasuredPoint point;
        point.cell = "sky130_fd_sc_hd__ebufn_8";
        point.netlist = "plain";
        point.process = "tt";
        point.temperature = corner.temperature;
        point.voltage = corner.voltage;
        point.state = state;
        point.levels = state_levels(state, 2);
        point.inputs = {"A", "TE_B"};
        point.input_current.assign(2, 0.0);
        point.outputs = {"Z"};
        point.output_voltage = {level};
        point.held = condition.empty() ? "" : "Z";
        point.condition = condition;
        point.hold_voltage = hold;
        point.held_current = held_current;
        point.gmin = 1e-18;
        point.power = power;
        point.power_at_ten_gmin = power;
        measurement.points.push_back(point);
    };
    for (const auto& corner : corners) {
        add(corner, 0, "", 0, 0.0, 400e-12, 0);
        add(corner, 1, "", 0, corner.voltage, 300e-12, 0);
        for (unsigned state : {2u, 3u}) {
            double floating = floating_scale * 100e-12 * state;
            add(corner, state, "", 0, 0.3, floating, 0);
            add(corner, state, "held", 0, 0, 150e-12 * state, 1e-10);
            add(corner, state, "held", corner.voltage, corner.voltage, 120e-12 * state, -1e-10);
            add(corner, state, "forced", 0.3, 0.3, floating, 2e-17);
        }
    }
    measurement.simulator = "ngspice-45";
    measurement.finished_utc = "canned";
    return measurement;
}

}  // namespace

TEST(LibertyStep, DisabledStatesCarryTheLargerHeldValue) {
    Fixture fixture;
    const std::string buffer = "sky130_fd_sc_hd__ebufn_8";
    save_measurement(store_file(fixture.paths.store(), "plain", buffer, "tt"), stored_three_state(fixture.corners, 1.0));
    save_capacitance(capacitance_file(fixture.paths.store(), "plain", buffer, "tt"),
                     stored_loads(fixture.corners, {"A", "TE_B", "Z"}));
    auto result = write_standby_liberty(fixture.paths, fixture.kit, {buffer}, "plain", fixture.corners, "idle-nadir test");
    ASSERT_TRUE(result.errors.empty()) << result.errors[0];
    ASSERT_EQ(result.written.size(), 2u);
    auto library = read_text(result.written[0]);
    EXPECT_NE(library.find("function : \"A\";\n            three_state : \"TE_B\";"), std::string::npos) << library;
    EXPECT_NE(library.find("when : \"!A&TE_B\";\n            value : 300.0000;"), std::string::npos);
    EXPECT_NE(library.find("when : \"A&TE_B\";\n            value : 450.0000;"), std::string::npos);
    EXPECT_NE(library.find("when : \"!A&!TE_B\";\n            value : 400.0000;"), std::string::npos);
    EXPECT_NE(library.find("three_state : \"TE_B\";\n            capacitance : 0.0030000;"), std::string::npos);
}

TEST(LibertyStep, PinWithoutCapacitanceLeavesItsCornerOut) {
    // Z was never measured with its driver off at -40 C
    Fixture fixture;
    const std::string buffer = "sky130_fd_sc_hd__ebufn_8";
    save_measurement(store_file(fixture.paths.store(), "plain", buffer, "tt"), stored_three_state(fixture.corners, 1.0));
    auto loads = stored_loads(fixture.corners, {"A", "TE_B", "Z"});
    loads.pins.pop_back();
    save_capacitance(capacitance_file(fixture.paths.store(), "plain", buffer, "tt"), loads);
    auto result = write_standby_liberty(fixture.paths, fixture.kit, {buffer}, "plain", fixture.corners, "idle-nadir test");
    ASSERT_EQ(result.written.size(), 1u);
    ASSERT_EQ(result.errors.size(), 1u);
    EXPECT_NE(result.errors[0].find("tt_n40C_1v95 left out: no capacitance of Z"), std::string::npos) << result.errors[0];
}

TEST(LibertyStep, FloatingValueAboveAHeldOneLeavesTheCornerOut) {
    // 2.5 times puts state 3 at 750 pW floating, above both held values
    Fixture fixture;
    const std::string buffer = "sky130_fd_sc_hd__ebufn_8";
    save_measurement(store_file(fixture.paths.store(), "plain", buffer, "tt"), stored_three_state(fixture.corners, 2.5));
    save_capacitance(capacitance_file(fixture.paths.store(), "plain", buffer, "tt"),
                     stored_loads(fixture.corners, {"A", "TE_B", "Z"}));
    auto result = write_standby_liberty(fixture.paths, fixture.kit, {buffer}, "plain", fixture.corners, "idle-nadir test");
    EXPECT_TRUE(result.written.empty());
    ASSERT_EQ(result.errors.size(), 2u);
    EXPECT_NE(result.errors[0].find("above the lower held value"), std::string::npos) << result.errors[0];
}

// A solve at or below zero carries the floor, 1e-14 A times the supply, which the file's comment names;
// a solve just above zero is written as it came out
TEST(LibertyStep, SolveAtOrBelowZeroCarriesTheFloor) {
    Fixture fixture;
    auto measurement = stored_measurement(fixture.corners);
    measurement.points[32 + 0].power = -1.68e-15;
    measurement.points[32 + 1].power = 0.0;
    measurement.points[32 + 2].power = 1e-20;
    auto result = fixture.write(measurement);
    ASSERT_TRUE(result.errors.empty()) << result.errors[0];
    ASSERT_EQ(result.written.size(), 2u);

    auto cold = read_text(result.written[1]);
    EXPECT_NE(cold.find("upper bound:\n     !A1&!A2&!B1&!C1&!D1 A1&!A2&!B1&!C1&!D1\n"), std::string::npos) << cold;
    EXPECT_NE(cold.find("when : \"!A1&!A2&!B1&!C1&!D1\";\n            value : 0.01950;"), std::string::npos);
    EXPECT_NE(cold.find("when : \"!A1&A2&!B1&!C1&!D1\";\n            value : 0.00000001000;"), std::string::npos);
    EXPECT_EQ(read_text(result.written[0]).find("upper bound"), std::string::npos);
}

// Corners written from the model

namespace {

const std::vector<double> model_temperatures{-40, 25, 125};
const std::vector<double> model_voltages{1.60, 1.80, 1.95};
const std::vector<GridPoint> model_unseen{{-10, 1.66}, {90, 1.86}};

// a2111oi_1 at every grid and unseen point, with a smooth power of 0.1 to 30 nA times the supply
Measurement gridded_measurement(double unseen_scale) {
    std::vector<Corner> points;
    for (const auto& [temperature, voltage] : grid_points(model_temperatures, model_voltages))
        points.push_back({"grid", "tt", temperature, voltage});
    for (const auto& [temperature, voltage] : model_unseen) points.push_back({"unseen", "tt", temperature, voltage});
    auto measurement = stored_measurement(points);
    for (auto& point : measurement.points) {
        double current = 1e-10 * (1 + point.state) * std::exp(point.temperature / 50.0) * (1 + 0.3 * point.voltage);
        if (point.temperature == -10.0 || point.temperature == 90.0) current *= unseen_scale;
        point.supply_current = {-current, 0.0, current, 0.0};
        point.power = current * point.voltage;
        point.power_at_ten_gmin = point.power;
    }
    return measurement;
}

struct ModelFixture : Fixture {
    ModelPlan plan{{{"tt"}, model_temperatures, model_voltages}, model_unseen};
    Corner between{"tt_085C_1v72", "tt", 85, 1.72};

    WriteResult write_from_model(const Measurement& measurement) {
        save_measurement(store_file(paths.store(), "plain", cell, "tt"), measurement);
        auto loaded = corners;
        loaded.push_back(between);
        save_capacitance(capacitance_file(paths.store(), "plain", cell, "tt"),
                         stored_loads(loaded, {"A1", "A2", "B1", "C1", "D1"}));
        save_model_record(model_record_file(paths.store(), "plain", cell, "tt"),
                          {model_temperatures, model_voltages, {}, {}});
        auto written = corners;
        written.push_back(between);
        return write_standby_liberty(paths, kit, {cell}, "plain", written, "idle-nadir test", &plan);
    }
};

}  // namespace

TEST(LibertyStep, ModelWritesTheGridCornersAsMeasuredAndSaysWhereValuesComeFrom) {
    ModelFixture fixture;
    auto measurement = gridded_measurement(1.0);
    auto result = fixture.write_from_model(measurement);
    ASSERT_TRUE(result.errors.empty()) << result.errors[0];
    ASSERT_EQ(result.written.size(), 3u);

    // state 0 at 125 C and 1.60 V as the store holds it, in picowatts
    auto hot = read_text(result.written[0]);
    double stored = 0.0;
    for (const auto& point : measurement.points)
        if (point.temperature == 125.0 && point.voltage == 1.60 && point.state == 0) stored = point.power;
    EXPECT_NE(hot.find(liberty::format_picowatt(stored)), std::string::npos) << stored;
    EXPECT_NE(hot.find("at one of its grid points, where it returns our measurement"), std::string::npos);

    auto between = read_text(result.written[2]);
    EXPECT_NE(result.written[2].find("tt_085C_1v72"), std::string::npos);
    EXPECT_NE(between.find("between its grid points, with no run at this corner"), std::string::npos);
    EXPECT_NE(between.find("function : \"!((A1&A2)|B1|C1|D1)\""), std::string::npos);
}

TEST(LibertyStep, ModelThatMissesAnUnseenPointLeavesTheCellOut) {
    ModelFixture fixture;
    // the direct runs at the unseen points lie 10% over any smooth model, far past its 5%
    auto result = fixture.write_from_model(gridded_measurement(1.10));
    EXPECT_TRUE(result.written.empty());
    ASSERT_EQ(result.errors.size(), 3u);
    for (const auto& error : result.errors) EXPECT_NE(error.find("misses"), std::string::npos) << error;
}
