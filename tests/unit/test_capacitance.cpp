#include "capacitance/capacitance.h"
#include "kit/kit.h"
#include "netlist/subckt.h"
#include "sim/session_output.h"
#include "test_support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <cmath>
#include <algorithm>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

std::string capacitance_template() { return read_text(source_dir() / "templates/capacitance.sp"); }

std::filesystem::path capacitance_cases() { return cases() / "capacitance"; }

// The plan of the canned session in tests/cases/capacitance: three measurements at each tt standby corner
CapacitancePlan canned_capacitance_plan() {
    CapacitancePlan plan;
    plan.cell = "sky130_fd_sc_hd__a2111oi_1";
    plan.netlist = "plain";
    plan.process = "tt";
    plan.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    plan.netlist_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    plan.ports = {"A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y"};
    plan.inputs = {"A1", "A2", "B1", "C1", "D1"};
    plan.outputs = {"Y"};
    plan.pins = {{"A1", {0b00000, 0b00010}}, {"B1", {0b00000}}};
    plan.corners = {{125, 1.6}, {-40, 1.95}};
    return plan;
}

CapacitancePlan ebufn_plan() {
    CapacitancePlan plan = canned_capacitance_plan();
    plan.cell = "sky130_fd_sc_hd__ebufn_8";
    plan.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    plan.inputs = {"A", "TE_B"};
    plan.outputs = {"Z"};
    plan.pins = {{"A", every_side_state(2, 0)}, {"TE_B", every_side_state(2, 1)}, {"Z", {0b10, 0b11}}};
    return plan;
}

CapacitanceMeasurement measure_case(const std::string& file) {
    auto output = read_text(capacitance_cases() / file);
    // one step of the ladder, since every session of the case gets the same output
    return measure_capacitance(canned_capacitance_plan(), capacitance_template(), patterns(),
                               [&](const std::string&, const std::string&) { return output; }, {1e-18});
}

bool has_failure(const CapacitanceMeasurement& measurement, const std::string& text) {
    for (const auto& failure : measurement.failures)
        if (failure.find(text) != std::string::npos) return true;
    return false;
}

std::string failures_of(const CapacitanceMeasurement& measurement) {
    std::string text;
    for (const auto& failure : measurement.failures) text += failure + "\n";
    return text;
}

struct CannedRow {
    double rise_charge = -3.2e-15;
    double fall_charge = 3.2e-15;
    double high_current = 0;
    double low_current = 0;
    double leakage_low = 0;
    double leakage_high = 0;
};

// Output in the form a session prints it, one row per planned point
std::string canned_output(const CapacitancePlan& plan, const std::vector<CannedRow>& rows) {
    auto points = capacitance_points(plan);
    std::string text = "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * canned\n\n";
    for (std::size_t i = 0; i < points.size(); ++i) {
        const auto& point = points[i];
        const auto& row = rows[i];
        text += fmt::format("@@start {}\nDoing analysis at TEMP = {:f} and TNOM = 27.000000\n\n"
                            "Using SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n"
                            "No. of Data Rows : 852\n",
                            i, point.temperature);
        text += fmt::format("@@row {} {} {} {:g} {:g} {:g} {:g} {:g} {:g} {:g} {:g}\n@@end {}\n", i, point.pin,
                            point.side_state, point.temperature, point.voltage, row.rise_charge, row.fall_charge,
                            row.high_current, row.low_current, row.leakage_low, row.leakage_high, i);
    }
    return text + fmt::format("@@done {}\nNote: Simulation executed from .control section \n", points.size());
}

CapacitancePlan one_point_plan() {
    auto plan = canned_capacitance_plan();
    plan.pins = {{"A1", {0}}};
    plan.corners = {{25, 1.8}};
    return plan;
}

CapacitanceMeasurement measure_rows(const CapacitancePlan& plan, const std::vector<CannedRow>& rows) {
    auto output = canned_output(plan, rows);
    return measure_capacitance(plan, capacitance_template(), patterns(),
                               [&](const std::string&, const std::string&) { return output; });
}

// The session of a plan on this machine's ngspice, in the test's own folder
CapacitanceMeasurement run_session(const Kit& kit, const CapacitancePlan& plan, const std::string& part = "") {
    auto folder = run_folder(part);
    return measure_capacitance(plan, capacitance_template(), patterns(), [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    });
}

CapacitancePlan a2111oi_plan(const Kit& kit, const std::vector<CapacitancePin>& pins,
                             std::vector<std::pair<double, double>> corners) {
    auto plan = canned_capacitance_plan();
    plan.models = kit.deck_path(kit.models());
    plan.netlist_file = kit.deck_path(kit.hd_netlist());
    plan.ports = read_subckt(kit.hd_netlist(), plan.cell).ports;
    plan.pins = pins;
    plan.corners = std::move(corners);
    return plan;
}

// One parameter of a model subcircuit, the same in every bin of it
double model_parameter(const std::filesystem::path& file, const std::string& model, const std::string& name) {
    std::ifstream in(file);
    if (!in) throw std::runtime_error(file.string() + ": not found");
    std::regex start("^\\.subckt\\s+" + model + "\\s");
    std::regex parameter("\\b" + name + "\\s*=\\s*([-+0-9.eE]+)");
    bool inside = false;
    std::vector<double> values;
    for (std::string line; std::getline(in, line);) {
        if (!inside) {
            inside = std::regex_search(line, start);
            continue;
        }
        if (line.rfind(".ends", 0) == 0) break;
        for (std::sregex_iterator it(line.begin(), line.end(), parameter), end; it != end; ++it)
            values.push_back(std::stod((*it)[1]));
    }
    if (values.empty()) throw std::runtime_error(fmt::format("{}: no {} for {}", file.string(), name, model));
    for (double value : values)
        if (value != values.front())
            throw std::runtime_error(fmt::format("{}: {} of {} differs between bins", file.string(), name, model));
    return values.front();
}

}  // namespace

// Plans and decks

TEST(Capacitance, EverySideStateLeavesThePinBitClear) {
    auto states = every_side_state(6, 2);
    ASSERT_EQ(states.size(), 32u);
    for (auto state : states) EXPECT_EQ(state & 0b100u, 0u);
    EXPECT_EQ(states[1], 1u);
    EXPECT_EQ(states[4], 8u);
}

TEST(Capacitance, PointsRunCornersThenPinsThenSideStates) {
    auto plan = canned_capacitance_plan();
    plan.pins[0].side_states = {0b00001, 0b00011};  // A1's own bit is ignored
    auto points = capacitance_points(plan);
    ASSERT_EQ(points.size(), 6u);
    EXPECT_EQ(points[1].side_state, 0b00010u);
    EXPECT_EQ(points[2].pin, 1u);
    EXPECT_DOUBLE_EQ(points[3].temperature, -40);
    EXPECT_EQ(side_levels(plan, 0, 0b00010), "-1000");
    EXPECT_EQ(side_levels(plan, 1, 0b00011), "11-00");
}

TEST(Capacitance, DeckConnectsPortsByNameAndRampsThePin) {
    auto deck = render_capacitance_deck(capacitance_template(), canned_capacitance_plan());
    EXPECT_NE(deck.find("Xdut a1 a2 b1 c1 d1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a2111oi_1\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"), std::string::npos);
    EXPECT_NE(deck.find("set num_threads=1"), std::string::npos);
    EXPECT_EQ(deck.find(" m="), std::string::npos);

    // B1 is pin 1: held at the supply for the op, ramped for the transient, else at its side level
    EXPECT_NE(deck.find("    if pin = 1\n      alter @VB1[pulse] = [ $&vdd $&vdd $&lead"), std::string::npos);
    EXPECT_NE(deck.find("    if pin = 1\n      alter @VB1[pulse] = [ 0 $&vdd $&lead $&ramp $&ramp $&settle $&period ]"),
              std::string::npos);
    EXPECT_NE(deck.find("      set pin_source = VB1\n    else\n      alter @VB1[pulse] = [ $&level $&level"), std::string::npos);
    EXPECT_NE(deck.find("    let level = floor(bench_state / 4) % 2 * vdd\n    if pin = 1"), std::string::npos);

    // C1 is no pin of this plan and only follows the side state
    EXPECT_NE(deck.find("    let level = floor(bench_state / 8) % 2 * vdd\n    alter @VC1[pulse] = [ $&level $&level"),
              std::string::npos);
    EXPECT_EQ(deck.find("set pin_source = VC1"), std::string::npos);

    EXPECT_NE(deck.find("compose measure_pin values (0) (0) (1) (1)"), std::string::npos);
    EXPECT_NE(deck.find("compose measure_side values (0) (2) (0) (0)"), std::string::npos);
    EXPECT_NE(deck.find("compose run_temp values (125) (-40) (-40)"), std::string::npos);
    EXPECT_NE(deck.find("let point_limit = 6"), std::string::npos);
}

TEST(Capacitance, ThreeStateOutputHasABenchOfItsOwn) {
    auto deck = render_capacitance_deck(capacitance_template(), ebufn_plan());
    // the input pins see Z unloaded; Z is driven on a second instance
    EXPECT_NE(deck.find("Xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_8\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("Xdut_z z_a z_te_b vgnd vnb vpb vpwr z_z sky130_fd_sc_hd__ebufn_8"), std::string::npos);
    EXPECT_EQ(deck.find("\nVZ z "), std::string::npos);
    EXPECT_NE(deck.find("VZ_Z z_z 0 pulse"), std::string::npos);

    // the Z bench idles at its first side state, TE_B high
    EXPECT_NE(deck.find("    let bench_state = 2\n    if pin = 2\n      let bench_state = s\n    end"), std::string::npos);
    EXPECT_NE(deck.find("      alter @VZ_Z[pulse] = [ 0 0 $&lead"), std::string::npos);
    EXPECT_NE(deck.find("      alter @VZ_Z[pulse] = [ 0 $&vdd $&lead"), std::string::npos);
    EXPECT_NE(deck.find("compose measure_side values (0) (2) (0) (1) (2) (3) (3)"), std::string::npos);
}

TEST(Capacitance, RenderedDeckIsTheCannedOne) {
    // the canned output belongs to this deck; a template change must renew both with make_cases.py
    auto deck = render_capacitance_deck(capacitance_template(), canned_capacitance_plan());
    write_text(run_folder() / "session_tt.sp", deck);
    EXPECT_EQ(deck, read_text(capacitance_cases() / "session_tt.sp"));
}

TEST(Capacitance, BadPlansFail) {
    auto plan = canned_capacitance_plan();
    plan.pins[0].side_states = {0b00000, 0b00001};  // the same side state once the pin's bit is ignored
    EXPECT_THROW(capacitance_points(plan), std::runtime_error);

    plan = canned_capacitance_plan();
    plan.pins[0].side_states = {0b100000};
    EXPECT_THROW(capacitance_points(plan), std::runtime_error);

    plan = canned_capacitance_plan();
    plan.pins.push_back({"VPWR", {0}});
    EXPECT_THROW(render_capacitance_deck(capacitance_template(), plan), std::runtime_error);

    plan = canned_capacitance_plan();
    plan.pins[1].side_states.clear();
    EXPECT_THROW(capacitance_points(plan), std::runtime_error);

    plan = canned_capacitance_plan();
    plan.corners.clear();
    EXPECT_THROW(render_capacitance_deck(capacitance_template(), plan), std::runtime_error);

    plan = canned_capacitance_plan();
    plan.timing.step = plan.timing.ramp / 5;
    EXPECT_THROW(render_capacitance_deck(capacitance_template(), plan), std::runtime_error);
}

// Canned session output

TEST(Capacitance, CannedSessionGivesEveryPinAndCorner) {
    auto measurement = measure_case("session_tt.out");
    ASSERT_TRUE(measurement.failures.empty()) << failures_of(measurement);
    ASSERT_EQ(measurement.pins.size(), 4u);
    EXPECT_EQ(measurement.sessions, 1);

    const auto& a1 = measurement.pins[0];
    EXPECT_EQ(a1.pin, "A1");
    EXPECT_DOUBLE_EQ(a1.temperature, 125);
    ASSERT_EQ(a1.sides.size(), 2u);
    EXPECT_EQ(a1.sides[1].side_state, 0b00010u);
    for (const auto& pin : measurement.pins) {
        EXPECT_GT(pin.rise_farad, 1e-15) << pin.pin;
        EXPECT_LT(pin.rise_farad, 3e-15) << pin.pin;
        EXPECT_GT(pin.fall_farad, 1e-15) << pin.pin;
        EXPECT_LT(pin.fall_farad, 3e-15) << pin.pin;
    }
    EXPECT_EQ(measurement.pins[3].pin, "B1");
    EXPECT_DOUBLE_EQ(measurement.pins[3].voltage, 1.95);
}

TEST(Capacitance, MissingRowFailsItsPinAndCorner) {
    auto measurement = measure_case("missing_row.out");
    ASSERT_EQ(measurement.failures.size(), 1u) << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "pin A1 at 125 C and 1.6 V\n    side state 2 (-1000): gmin 1e-18: missing row"))
        << failures_of(measurement);
    EXPECT_EQ(measurement.pins.size(), 3u);
}

TEST(Capacitance, GarbledValueFailsItsPinAndCorner) {
    auto measurement = measure_case("garbled_value.out");
    ASSERT_EQ(measurement.failures.size(), 1u) << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "pin A1 at 125 C and 1.6 V\n    side state 2 (-1000): gmin 1e-18: row value that does not parse"));
}

TEST(Capacitance, UnknownMessageFailsItsPinAndCorner) {
    auto measurement = measure_case("unknown_message.out");
    ASSERT_EQ(measurement.failures.size(), 1u) << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "pin B1 at 125 C and 1.6 V\n    side state 0 (00-00): gmin 1e-18: message that no known pattern"));
}

TEST(Capacitance, ConvergenceMessageFailsItsPinAndCorner) {
    auto measurement = measure_case("timestep_too_small.out");
    ASSERT_EQ(measurement.failures.size(), 1u) << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "pin A1 at -40 C and 1.95 V\n    side state 0 (-0000): gmin 1e-18: no convergence"));
    EXPECT_EQ(measurement.pins.size(), 3u);
}

TEST(Capacitance, NonPositiveChargeFailsItsPinAndCorner) {
    auto measurement = measure_case("non_positive_charge.out");
    ASSERT_EQ(measurement.failures.size(), 1u) << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "pin B1 at -40 C and 1.95 V\n    side state 0 (00-00): gmin 1e-18: fall charge"));
}

TEST(Capacitance, FaultOutsideEveryPointFailsEveryPinAndCorner) {
    for (const auto* file : {"stray_message.out", "truncated.out"}) {
        auto measurement = measure_case(file);
        EXPECT_EQ(measurement.failures.size(), 4u) << file;
        EXPECT_TRUE(measurement.pins.empty()) << file;
        EXPECT_TRUE(has_failure(measurement, "pin B1 at -40 C and 1.95 V\n    side state 0 (00-00): session failed")) << file;
    }
}

TEST(Capacitance, NgspiceExitFailsEveryPinAndCorner) {
    auto plan = canned_capacitance_plan();
    auto measurement = measure_capacitance(plan, capacitance_template(), patterns(), [](const std::string&, const std::string&) -> std::string {
        throw std::runtime_error("ngspice exited with 1");
    });
    EXPECT_EQ(measurement.failures.size(), 4u);
    EXPECT_TRUE(has_failure(measurement, "session failed: ngspice exited with 1"));
}

TEST(Capacitance, RowOfAnotherMeasurementFailsTheSession) {
    auto plan = canned_capacitance_plan();
    plan.pins[0].side_states = {0b00000, 0b00100};
    EXPECT_THROW(parse_capacitance_output(read_text(capacitance_cases() / "session_tt.out"), plan, patterns()), SessionError);
}

// Limits

TEST(Capacitance, ChargeOfTheWrongSignOrZeroFails) {
    auto plan = one_point_plan();
    CannedRow row;
    EXPECT_TRUE(measure_rows(plan, {row}).failures.empty());
    row.rise_charge = 1e-18;
    EXPECT_TRUE(has_failure(measure_rows(plan, {row}), "rise charge -1e-18 C is not a positive charge into the pin"));
    row.rise_charge = 0;
    EXPECT_EQ(measure_rows(plan, {row}).failures.size(), 1u);
    row = CannedRow{};
    row.fall_charge = -1e-18;
    EXPECT_TRUE(has_failure(measure_rows(plan, {row}), "fall charge"));
}

TEST(Capacitance, LeakageJustPastItsLimitFails) {
    // charge 3.2e-15 C; the DC current over the 4 ns ramp and settle may carry 0.1% of it
    auto plan = one_point_plan();
    double window = plan.timing.ramp + plan.timing.settle;
    double limit = leakage_charge_limit * 3.2e-15 / window;
    CannedRow row;
    row.leakage_high = row.high_current = 0.99 * limit;
    EXPECT_TRUE(measure_rows(plan, {row}).failures.empty());
    row.leakage_high = row.high_current = 1.01 * limit;
    EXPECT_TRUE(has_failure(measure_rows(plan, {row}), "DC current"));
    row = CannedRow{};
    row.leakage_low = row.low_current = -1.01 * limit;
    EXPECT_TRUE(has_failure(measure_rows(plan, {row}), "DC current"));
}

TEST(Capacitance, SettlingJustPastItsLimitFails) {
    // the current still flowing at the end of a settle, times the settle, may carry 2% of the charge
    auto plan = one_point_plan();
    double limit = tail_charge_limit * 3.2e-15 / plan.timing.settle;
    CannedRow row;
    row.high_current = -0.99 * limit;
    EXPECT_TRUE(measure_rows(plan, {row}).failures.empty());
    row.high_current = -1.01 * limit;
    EXPECT_TRUE(has_failure(measure_rows(plan, {row}), "still settling"));
    row = CannedRow{};
    row.low_current = 1.01 * limit;
    EXPECT_TRUE(has_failure(measure_rows(plan, {row}), "still settling"));

    // a DC current is leakage, not settling, and is judged against its own limit
    row = CannedRow{};
    row.leakage_high = 0.5 * leakage_charge_limit * 3.2e-15 / (plan.timing.ramp + plan.timing.settle);
    row.high_current = row.leakage_high - 0.99 * limit;
    EXPECT_TRUE(measure_rows(plan, {row}).failures.empty()) << failures_of(measure_rows(plan, {row}));
}

// Summary over side states

TEST(Capacitance, MeanLeastAndGreatestInEitherOrder) {
    std::vector<SideCapacitance> sides{{0, 1.0e-15, 1.6e-15}, {2, 2.0e-15, 1.2e-15}, {4, 1.5e-15, 2.3e-15}};
    for (int order = 0; order < 2; ++order) {
        auto pin = summarise_sides("A1", 125, 1.6, sides);
        EXPECT_NEAR(pin.rise_farad, 1.5e-15, 1e-27);
        EXPECT_NEAR(pin.fall_farad, 1.7e-15, 1e-27);
        EXPECT_EQ(pin.rise_least.side_state, 0u);
        EXPECT_DOUBLE_EQ(pin.rise_least.farad, 1.0e-15);
        EXPECT_EQ(pin.rise_greatest.side_state, 2u);
        EXPECT_EQ(pin.fall_least.side_state, 2u);
        EXPECT_EQ(pin.fall_greatest.side_state, 4u);
        EXPECT_DOUBLE_EQ(pin.fall_greatest.farad, 2.3e-15);
        std::reverse(sides.begin(), sides.end());
    }
    EXPECT_THROW(summarise_sides("A1", 125, 1.6, {}), std::runtime_error);
}

// Store

TEST(Capacitance, StoreKeepsEverySideState) {
    auto measurement = measure_case("missing_row.out");
    measurement.simulator = "ngspice-45";
    auto file = capacitance_file(run_folder() / "store", "plain", "sky130_fd_sc_hd__a2111oi_1", "tt");
    EXPECT_EQ(file.filename(), "tt.capacitance.json");
    EXPECT_EQ(file.parent_path().filename(), "sky130_fd_sc_hd__a2111oi_1");
    std::filesystem::create_directories(file.parent_path());
    save_capacitance(file, measurement);
    EXPECT_FALSE(std::filesystem::exists(file.string() + ".partial"));

    auto loaded = load_capacitance(file);
    ASSERT_EQ(loaded.pins.size(), measurement.pins.size());
    EXPECT_EQ(loaded.failures, measurement.failures);
    EXPECT_EQ(loaded.simulator, "ngspice-45");
    // A1 at -40 C, the second pin and corner left after the missing row
    const auto& pin = loaded.pins[1];
    const auto& saved = measurement.pins[1];
    EXPECT_EQ(pin.pin, "A1");
    EXPECT_DOUBLE_EQ(pin.rise_farad, saved.rise_farad);
    EXPECT_EQ(pin.fall_greatest.side_state, saved.fall_greatest.side_state);
    EXPECT_DOUBLE_EQ(pin.rise_least.farad, saved.rise_least.farad);
    ASSERT_EQ(pin.sides.size(), 2u);
    EXPECT_DOUBLE_EQ(pin.sides[1].fall_farad, saved.sides[1].fall_farad);
    EXPECT_DOUBLE_EQ(pin.sides[1].high_ampere, saved.sides[1].high_ampere);
    EXPECT_DOUBLE_EQ(pin.sides[1].leakage_high_ampere, saved.sides[1].leakage_high_ampere);
}

TEST(Capacitance, MissingOrGarbledStoreFails) {
    auto folder = run_folder();
    EXPECT_THROW(load_capacitance(folder / "none.capacitance.json"), std::runtime_error);

    auto file = folder / "tt.capacitance.json";
    save_capacitance(file, measure_case("session_tt.out"));
    auto text = read_text(file);

    write_text(file, text.substr(0, text.size() / 2));
    EXPECT_THROW(load_capacitance(file), std::runtime_error);

    auto first = text.find("\"rise_farad\": ");
    ASSERT_NE(first, std::string::npos);
    auto end = text.find(',', first);
    write_text(file, text.substr(0, first) + "\"rise_farad\": -1e-15" + text.substr(end));
    EXPECT_THROW(load_capacitance(file), std::runtime_error);

    write_text(file, std::regex_replace(text, std::regex("\"simulator\""), "\"simulation\""));
    EXPECT_THROW(load_capacitance(file), std::runtime_error);
}

// Real ngspice runs below: a missing ngspice or kit fails them

TEST(Capacitance, RealA1OfA2111oiAgreesWithItsGateArea) {
    auto kit = open_kit("sky130");
    auto plan = a2111oi_plan(kit, {{"A1", every_side_state(5, 0)}}, {{25, 1.8}});
    auto measurement = run_session(kit, plan);
    ASSERT_TRUE(measurement.failures.empty()) << failures_of(measurement);
    ASSERT_EQ(measurement.pins.size(), 1u);
    const auto& a1 = measurement.pins[0];
    ASSERT_EQ(a1.sides.size(), 16u);

    // gate area of the devices A1 drives, times eps_ox / toxe of their model cards
    auto models = kit.models().parent_path() / "continuous/models_fet.spice";
    const double vacuum = 8.8541878128e-12;
    double hand = 0;
    int gates = 0;
    for (const auto& device : read_subckt(kit.hd_netlist(), plan.cell).devices) {
        if (device.nodes.size() < 2 || device.nodes[1] != "A1") continue;
        double oxide = vacuum * model_parameter(models, device.model, "epsrox") / model_parameter(models, device.model, "toxe");
        hand += oxide * device.width_um * 1e-6 * device.length_um * 1e-6;
        ++gates;
    }
    ASSERT_EQ(gates, 2);

    // Over a full swing the channel charge stays below Cox W L (depletion below threshold, a shorter
    // channel for capacitance), while overlap and fringe add about a quarter of it and Miller charge
    // more when Y swings the other way; a factor of 2 either way lands outside.
    double ratio = a1.rise_farad / hand;
    std::cout << fmt::format("A1 rise {:.4f} fF, fall {:.4f} fF, hand {:.4f} fF, ratio {:.3f}\n", a1.rise_farad * 1e15,
                             a1.fall_farad * 1e15, hand * 1e15, ratio);
    EXPECT_GT(ratio, 0.7);
    EXPECT_LT(ratio, 1.35);
    EXPECT_GT(a1.fall_farad / hand, 0.7);
    EXPECT_LT(a1.fall_farad / hand, 1.35);
}

TEST(Capacitance, RealRiseAndFallAgreeWithASecondDeck) {
    auto kit = open_kit("sky130");

    // all other inputs low: the stack node under A1 floats, so rise and fall differ by a few percent
    auto plan = a2111oi_plan(kit, {{"A1", {0}}}, {{25, 1.8}});
    auto measurement = run_session(kit, plan, "ours");
    ASSERT_TRUE(measurement.failures.empty()) << failures_of(measurement);
    ASSERT_EQ(measurement.pins.size(), 1u);
    double rise = measurement.pins[0].rise_farad, fall = measurement.pins[0].fall_farad;

    auto deck = read_text(capacitance_cases() / "a2111oi_1_A1_tt_25C_1v80.sp");
    auto output = run_ngspice(run_folder("second"), kit.spinit(), "second.sp", deck);
    std::smatch match;
    ASSERT_TRUE(std::regex_search(output, match, std::regex(R"(\nsecond rise ([-+0-9.eE]+) fall ([-+0-9.eE]+)\n)")))
        << output;
    double second_rise = std::stod(match[1]), second_fall = std::stod(match[2]);
    std::cout << fmt::format("ours rise {:.4f} fall {:.4f} fF, second rise {:.4f} fall {:.4f} fF\n", rise * 1e15,
                             fall * 1e15, second_rise * 1e15, second_fall * 1e15);

    EXPECT_NEAR(rise / second_rise, 1.0, 0.01);
    EXPECT_NEAR(fall / second_fall, 1.0, 0.01);
    // the bound has the power to see rise and fall swapped in this state
    EXPECT_GT(std::fabs(rise / second_fall - 1.0), 0.02);
}

TEST(Capacitance, RealHalvingTheStepMovesNoSideStateByMoreThanAPerMil) {
    auto kit = open_kit("sky130");
    auto plan = a2111oi_plan(kit, {{"A1", every_side_state(5, 0)}}, {{125, 1.6}, {-40, 1.95}});
    auto coarse = run_session(kit, plan, "coarse");
    plan.timing.step /= 2;
    auto fine = run_session(kit, plan, "fine");
    ASSERT_TRUE(coarse.failures.empty()) << failures_of(coarse);
    ASSERT_TRUE(fine.failures.empty()) << failures_of(fine);
    ASSERT_EQ(coarse.pins.size(), 2u);
    ASSERT_EQ(fine.pins.size(), 2u);

    double worst = 0;
    for (std::size_t p = 0; p < coarse.pins.size(); ++p) {
        ASSERT_EQ(coarse.pins[p].sides.size(), 16u);
        for (std::size_t s = 0; s < coarse.pins[p].sides.size(); ++s) {
            const auto& a = coarse.pins[p].sides[s];
            const auto& b = fine.pins[p].sides[s];
            worst = std::max({worst, std::fabs(a.rise_farad / b.rise_farad - 1), std::fabs(a.fall_farad / b.fall_farad - 1)});
        }
    }
    std::cout << fmt::format("largest move on halving the step: {:.4f}%\n", 100 * worst);
    EXPECT_LT(worst, 0.001);
}

TEST(Capacitance, RealFailingOperatingPointFailsItsPinAndCorner) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    std::filesystem::copy_file(cases() / "ngspice/failing_cell.sp", folder / "failing_cell.sp");

    auto plan = canned_capacitance_plan();
    plan.cell = "failing_cell";
    plan.models = kit.deck_path(kit.models());
    plan.netlist_file = "failing_cell.sp";
    plan.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    plan.inputs = {"A"};
    plan.outputs = {"Y"};
    plan.pins = {{"A", {0}}};
    plan.corners = {{25, 1.8}};
    std::string output;
    auto measurement = measure_capacitance(plan, capacitance_template(), patterns(), [&](const std::string& name, const std::string& deck) {
        output = run_ngspice(folder, kit.spinit(), name, deck);
        return output;
    });
    ASSERT_EQ(measurement.failures.size(), 1u) << output;
    // every step of the ladder, each in a fresh session
    EXPECT_TRUE(has_failure(measurement, "failing_cell plain tt pin A at 25 C and 1.8 V\n    side state 0 (-): gmin 1e-18: no convergence"))
        << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "; gmin 1e-15: no convergence")) << failures_of(measurement);
    EXPECT_EQ(measurement.sessions, 4);
}

// gmin ladder

namespace {

// The canned output of a plan, with a failed gmin stepping inside the points listed
std::string output_failing(const CapacitancePlan& plan, const std::set<std::size_t>& failing) {
    auto text = canned_output(plan, std::vector<CannedRow>(capacitance_points(plan).size()));
    for (auto point : failing) {
        auto marker = fmt::format("@@start {}\n", point);
        text.replace(text.find(marker), marker.size(), marker + "Warning: Dynamic gmin stepping failed\n");
    }
    return text;
}

double deck_gmin(const std::string& deck) {
    std::smatch match;
    if (!std::regex_search(deck, match, std::regex(R"(\.option gmin=([0-9.e+-]+))"))) throw std::runtime_error("no gmin");
    return std::stod(match[1]);
}

}  // namespace

TEST(CapacitanceLadder, PointSolvedAtThirdStepKeepsThatGmin) {
    // point 4 is A1 with B1 high at -40 C; it fails at 1e-18 and 1e-17 S and passes at 1e-16 S
    auto plan = canned_capacitance_plan();
    std::vector<std::pair<double, std::size_t>> asked;
    auto runner = [&](const std::string&, const std::string& deck) {
        double gmin = deck_gmin(deck);
        if (gmin == 1e-18) {
            asked.emplace_back(gmin, capacitance_points(plan).size());
            return output_failing(plan, {4});
        }
        auto step = plan;
        step.corners = {{-40, 1.95}};
        step.pins = {{"A1", {0b00010}}};
        step.gmin = gmin;
        asked.emplace_back(gmin, capacitance_points(step).size());
        EXPECT_TRUE(render_capacitance_deck(capacitance_template(), step) == deck);
        return output_failing(step, gmin < 1e-16 ? std::set<std::size_t>{0} : std::set<std::size_t>{});
    };
    auto measurement = measure_capacitance(plan, capacitance_template(), patterns(), runner);
    EXPECT_EQ(asked, (std::vector<std::pair<double, std::size_t>>{{1e-18, 6}, {1e-17, 1}, {1e-16, 1}}));
    ASSERT_TRUE(measurement.failures.empty()) << failures_of(measurement);
    ASSERT_EQ(measurement.pins.size(), 4u);
    EXPECT_EQ(measurement.sessions, 3);

    const auto& cold_a1 = measurement.pins[2];
    EXPECT_EQ(cold_a1.pin, "A1");
    EXPECT_EQ(cold_a1.temperature, -40);
    ASSERT_EQ(cold_a1.sides.size(), 2u);
    EXPECT_EQ(cold_a1.sides[0].gmin, 1e-18);
    EXPECT_EQ(cold_a1.sides[1].side_state, 0b00010u);
    EXPECT_EQ(cold_a1.sides[1].gmin, 1e-16);
    EXPECT_EQ(measurement.pins[0].sides[0].gmin, 1e-18);
}

TEST(CapacitanceLadder, PointFailingAtEveryStepFailsByName) {
    auto plan = canned_capacitance_plan();
    int sessions = 0;
    auto runner = [&](const std::string&, const std::string& deck) {
        ++sessions;
        if (deck_gmin(deck) == 1e-18) return output_failing(plan, {5});
        auto step = plan;
        step.corners = {{-40, 1.95}};
        step.pins = {{"B1", {0}}};
        return output_failing(step, {0});
    };
    auto measurement = measure_capacitance(plan, capacitance_template(), patterns(), runner);
    EXPECT_EQ(sessions, 4);
    ASSERT_EQ(measurement.failures.size(), 1u) << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "sky130_fd_sc_hd__a2111oi_1 plain tt pin B1 at -40 C and 1.95 V\n"
                                         "    side state 0 (00-00): gmin 1e-18: no convergence"))
        << failures_of(measurement);
    EXPECT_TRUE(has_failure(measurement, "; gmin 1e-15: no convergence")) << failures_of(measurement);
    EXPECT_EQ(measurement.pins.size(), 3u);
}

TEST(CapacitanceLadder, SessionFailureIsNotLaddered) {
    auto plan = canned_capacitance_plan();
    int sessions = 0;
    auto runner = [&](const std::string&, const std::string&) -> std::string {
        ++sessions;
        throw std::runtime_error("ngspice exited with 1");
    };
    auto measurement = measure_capacitance(plan, capacitance_template(), patterns(), runner);
    EXPECT_EQ(sessions, 1);
    EXPECT_EQ(measurement.failures.size(), 4u);
    EXPECT_TRUE(has_failure(measurement, "session failed: ngspice exited with 1")) << failures_of(measurement);
}

TEST(Capacitance, PortNamedLikeAScriptVectorFails) {
    // mux2_1's select S would print in place of the side state after a transient
    auto plan = canned_capacitance_plan();
    EXPECT_NO_THROW(render_capacitance_deck(capacitance_template(), plan));
    for (const char* port : {"S", "T", "VDD"}) {
        auto clash = plan;
        clash.ports.push_back(port);
        EXPECT_THROW(render_capacitance_deck(capacitance_template(), clash), std::runtime_error) << port;
    }
}
