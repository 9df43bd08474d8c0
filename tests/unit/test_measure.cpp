#include "kit/kit.h"
#include "leakage/checks.h"
#include "leakage/measure.h"
#include "netlist/extraction.h"
#include "netlist/subckt.h"
#include "report/leakage_report.h"
#include "sim/session_output.h"
#include "test_support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <regex>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

struct CannedPoint {
    std::array<double, 4> supply;
    std::array<double, 4> supply_check;
};

// Output in the form a session prints it, for plans of a one-input cell with output Y
std::string canned_output(const SessionPlan& plan, const std::vector<CannedPoint>& values) {
    std::string text = "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * canned\n\n";
    for (std::size_t i = 0; i < plan.points.size(); ++i) {
        const auto& point = plan.points[i];
        const auto& value = values[i];
        text += fmt::format("@@start {}\nDoing analysis at TEMP = {:f} and TNOM = 27.000000\n\n"
                            "Using SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n",
                            i, point.temperature);
        text += fmt::format("@@row {} {} {:g} {:g} {:g} {:g} {:g} {:g} 0 {:g} 0\n", i, point.state, point.temperature,
                            point.voltage, value.supply[0], value.supply[1], value.supply[2], value.supply[3],
                            point.voltage * 1000);
        text += fmt::format("@@check {} {:g} {:g} {:g} {:g}\n@@end {}\n", i, value.supply_check[0],
                            value.supply_check[1], value.supply_check[2], value.supply_check[3], i);
    }
    return text + fmt::format("@@done {}\nNote: Simulation executed from .control section \n", plan.points.size());
}

SessionPlan one_input_plan(std::vector<PlannedPoint> points) {
    SessionPlan plan;
    plan.cell = "canned_inv";
    plan.netlist = "plain";
    plan.process = "tt";
    plan.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    plan.netlist_file = "canned.spice";
    plan.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    plan.inputs = {"A"};
    plan.outputs = {"Y"};
    plan.points = std::move(points);
    return plan;
}

double gmin_of(const std::string& deck_text) {
    std::smatch match;
    std::regex pattern(R"(\.option gmin=([0-9.e+-]+))");
    if (!std::regex_search(deck_text, match, pattern)) throw std::runtime_error("deck without gmin");
    return std::stod(match[1]);
}

CannedPoint good(double current) { return {{-current, 0, current, 0}, {-current, 0, current, 0}}; }
CannedPoint unbalanced(double current) { return {{-current, 0, 0.5 * current, 0}, {-current, 0, 0.5 * current, 0}}; }

}  // namespace

TEST(GminLadder, PointSolvedAtThirdStepKeepsThatGmin) {
    auto plan = one_input_plan({{0, 25, 1.8}, {1, 25, 1.8}});
    std::vector<double> asked;
    auto runner = [&](const std::string&, const std::string& deck) {
        double gmin = gmin_of(deck);
        asked.push_back(gmin);
        if (gmin == 1e-18) return canned_output(plan, {good(1e-11), unbalanced(2e-11)});

        // state 1 breaks KCL below 1e-16 S
        SessionPlan step = plan;
        step.points = {plan.points[1]};
        return canned_output(step, {gmin < 1e-16 ? unbalanced(2e-11) : good(2e-11)});
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    EXPECT_EQ(asked, (std::vector<double>{1e-18, 1e-17, 1e-16}));
    ASSERT_TRUE(measurement.failures.empty());
    ASSERT_EQ(measurement.points.size(), 2u);
    EXPECT_DOUBLE_EQ(measurement.points[0].gmin, 1e-18);
    EXPECT_DOUBLE_EQ(measurement.points[1].gmin, 1e-16);
    EXPECT_NEAR(measurement.points[1].power, 1.8 * 2e-11, 1e-20);
}

TEST(GminLadder, PointFailingAtEveryStepFailsByName) {
    auto plan = one_input_plan({{0, -40, 1.95}, {1, -40, 1.95}});
    int sessions = 0;
    auto runner = [&](const std::string&, const std::string& deck) {
        ++sessions;
        double gmin = gmin_of(deck);
        if (gmin == 1e-18) return canned_output(plan, {good(1e-11), unbalanced(2e-11)});
        SessionPlan step = plan;
        step.points = {plan.points[1]};
        return canned_output(step, {unbalanced(2e-11)});
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    EXPECT_EQ(sessions, 4);
    ASSERT_EQ(measurement.points.size(), 1u);
    ASSERT_EQ(measurement.failures.size(), 1u);
    const auto& failure = measurement.failures[0];
    EXPECT_EQ(failure.state, 1u);
    EXPECT_EQ(failure.reasons.size(), 4u);
    auto text = failure.describe();
    EXPECT_NE(text.find("canned_inv plain tt at -40 C and 1.95 V, state 1 (1)"), std::string::npos);
    EXPECT_NE(text.find("gmin 1e-15"), std::string::npos);
}

TEST(GminLadder, SensitivityIsJudgedOnTheLeastLeakingState) {
    // one state moves by 20% between gmin and ten times gmin; only where it is the least state does it fail
    auto drifting = [](double current) {
        return CannedPoint{{-current, 0, current, 0}, {-1.2 * current, 0, 1.2 * current, 0}};
    };
    for (bool drifting_is_least : {true, false}) {
        auto plan = one_input_plan({{0, 25, 1.8}, {1, 25, 1.8}});
        double small = 1e-11, large = 5e-11;
        auto values = drifting_is_least ? std::vector<CannedPoint>{drifting(small), good(large)}
                                        : std::vector<CannedPoint>{drifting(large), good(small)};
        auto runner = [&](const std::string&, const std::string&) { return canned_output(plan, values); };
        auto measurement = measure(plan, leakage_template(), patterns(), runner);
        EXPECT_EQ(measurement.failures.size(), drifting_is_least ? 1u : 0u) << drifting_is_least;
        if (drifting_is_least) {
            EXPECT_EQ(measurement.failures[0].state, 0u);
        }
    }
}

namespace {

// A plan of the one-input cell whose output Y is held and forced after its free point
SessionPlan held_one_input_plan() {
    auto plan = one_input_plan({{1, 25, 1.8}});
    plan.held = "Y";
    plan.points.push_back({1, 25, 1.8, 0.0, "held"});
    plan.points.push_back({1, 25, 1.8, 0.0, "forced", 0});
    return plan;
}

// Rows with the holding source's current after the supplies, and Y at `level` volts
std::string canned_held_output(const SessionPlan& plan, const std::vector<CannedPoint>& values,
                               const std::vector<double>& held, double level) {
    std::string text = "\nCircuit: * canned\n\n";
    for (std::size_t i = 0; i < plan.points.size(); ++i) {
        const auto& point = plan.points[i];
        const auto& value = values[i];
        double millivolts = std::floor(level * 1000);
        text += fmt::format("@@start {}\n@@row {} {} {:g} {:g} {:g} {:g} {:g} {:g} {:g} 0 {:g} {:.6f}\n", i, i, point.state,
                            point.temperature, point.voltage, value.supply[0], value.supply[1], value.supply[2],
                            value.supply[3], held[i], millivolts, level * 1000 - millivolts);
        text += fmt::format("@@check {} {:g} {:g} {:g} {:g} {:g}\n@@end {}\n", i, value.supply_check[0],
                            value.supply_check[1], value.supply_check[2], value.supply_check[3], held[i], i);
    }
    return text + fmt::format("@@done {}\n", plan.points.size());
}

}  // namespace

// The free point breaks KCL at 1e-18 S, so its forced point, which needs the free point's level, goes with
// it to a fresh session at 1e-17 S, and the held point stays at 1e-18 S.
TEST(GminLadder, ForcedPointFollowsItsFreePointToTheNextStep) {
    auto plan = held_one_input_plan();
    // the held point's source sinks what VPWR delivers beyond VGND's return
    CannedPoint held_point{{-3e-11, 0, 1e-11, 0}, {-3e-11, 0, 1e-11, 0}};
    std::vector<double> asked;
    auto runner = [&](const std::string&, const std::string& deck) {
        double gmin = gmin_of(deck);
        asked.push_back(gmin);
        if (gmin == 1e-18)
            return canned_held_output(plan, {unbalanced(2e-11), held_point, good(2e-11)}, {0, 2e-11, 0}, 1.2345678);

        // the fresh session holds the free point and its forced point only
        SessionPlan step = plan;
        step.points = {plan.points[0], plan.points[2]};
        step.points[1].source = 0;
        return canned_held_output(step, {good(2e-11), good(2e-11)}, {0, 1e-16}, 0.8765432);
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    EXPECT_EQ(asked, (std::vector<double>{1e-18, 1e-17}));
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures[0].describe();
    ASSERT_EQ(measurement.points.size(), 3u);
    EXPECT_EQ(measurement.points[0].condition, "");
    EXPECT_DOUBLE_EQ(measurement.points[0].gmin, 1e-17);
    EXPECT_EQ(measurement.points[1].condition, "held");
    EXPECT_DOUBLE_EQ(measurement.points[1].gmin, 1e-18);
    EXPECT_EQ(measurement.points[2].condition, "forced");
    EXPECT_DOUBLE_EQ(measurement.points[2].gmin, 1e-17);
    EXPECT_NEAR(measurement.points[2].hold_voltage, 0.8765432, 1e-9);
}

// A free point that fails at every step leaves its forced point without a level, which fails it by name
TEST(GminLadder, ForcedPointWithoutItsFreePointFails) {
    auto plan = held_one_input_plan();
    CannedPoint held_point{{-3e-11, 0, 1e-11, 0}, {-3e-11, 0, 1e-11, 0}};
    auto runner = [&](const std::string&, const std::string& deck) {
        if (gmin_of(deck) == 1e-18)
            return canned_held_output(plan, {unbalanced(2e-11), held_point, good(2e-11)}, {0, 2e-11, 0}, 1.2);
        SessionPlan step = plan;
        step.points = {plan.points[0], plan.points[2]};
        step.points[1].source = 0;
        return canned_held_output(step, {unbalanced(2e-11), good(2e-11)}, {0, 0}, 1.2);
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    ASSERT_EQ(measurement.points.size(), 1u);
    EXPECT_EQ(measurement.points[0].condition, "held");
    ASSERT_EQ(measurement.failures.size(), 2u);
    auto text = measurement.failures[1].describe();
    EXPECT_NE(text.find("with Y forced to its floating level"), std::string::npos) << text;
    EXPECT_NE(text.find("gmin 1e-15: its free point found no floating level in this session"), std::string::npos) << text;
}

TEST(GminLadder, SessionErrorIsNotLaddered) {
    auto plan = one_input_plan({{0, 25, 1.8}});
    auto runner = [&](const std::string&, const std::string&) { return std::string("Error: something else\n"); };
    EXPECT_THROW(measure(plan, leakage_template(), patterns(), runner), SessionError);
}

// Real ngspice runs below: a missing ngspice fails them

TEST(RealSession, FailingOperatingPointIsTiedToItsPoint) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    std::filesystem::copy_file(cases() / "ngspice/failing_cell.sp", folder / "failing_cell.sp");

    auto plan = one_input_plan({{0, 25, 1.8}, {1, 25, 1.8}, {0, 125, 1.6}});
    plan.cell = "failing_cell";
    plan.netlist_file = "failing_cell.sp";
    std::vector<std::string> outputs;
    auto runner = [&](const std::string& name, const std::string& deck) {
        outputs.push_back(run_ngspice(folder, kit.spinit(), name, deck));
        return outputs.back();
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);

    // one session, which tried point 1 at every step of the ladder
    ASSERT_EQ(outputs.size(), 1u);
    ASSERT_EQ(measurement.failures.size(), 1u);
    EXPECT_EQ(measurement.failures[0].state, 1u);
    EXPECT_DOUBLE_EQ(measurement.failures[0].temperature, 25);
    const auto& reasons = measurement.failures[0].reasons;
    ASSERT_EQ(reasons.size(), 4u);
    for (std::size_t i = 0; i < reasons.size(); ++i) {
        EXPECT_EQ(reasons[i].rfind(fmt::format("gmin {:g}: no convergence", gmin_ladder()[i]), 0), 0u) << reasons[i];
    }
    ASSERT_EQ(measurement.points.size(), 2u);
    EXPECT_DOUBLE_EQ(measurement.points[1].temperature, 125);
    EXPECT_DOUBLE_EQ(measurement.points[1].gmin, 1e-18);

    // the messages lie between point 1's markers only
    auto reading = parse_session_output(outputs[0], ladder_session(plan, 0), patterns());
    EXPECT_TRUE(reading.points[0].convergence.empty());
    EXPECT_EQ(reading.points[1].retried.size(), 3u);
    EXPECT_FALSE(reading.points[1].convergence.empty());
    EXPECT_TRUE(reading.points[2].convergence.empty());
    EXPECT_TRUE(reading.points[2].retried.empty());
}

TEST(RealSession, NoiseFloorCaseOfO32ai4Passes) {
    // ss, -40 C, 1.80 V, only A3 high: VPB reads a few fA with no path to it (design review B2)
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    SessionPlan plan;
    plan.cell = "sky130_fd_sc_hd__o32ai_4";
    plan.netlist = "plain";
    plan.process = "ss";
    plan.models = kit.deck_path(kit.models());
    plan.netlist_file = kit.deck_path(kit.hd_netlist());
    plan.ports = {"A1", "A2", "A3", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"};
    plan.inputs = {"A1", "A2", "A3", "B1", "B2"};
    plan.outputs = {"Y"};
    plan.points = {{0b00100, -40, 1.8}};
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures[0].describe();
    ASSERT_EQ(measurement.points.size(), 1u);
    const auto& point = measurement.points[0];
    EXPECT_EQ(point.levels, "00100");
    EXPECT_DOUBLE_EQ(point.gmin, 1e-18);

    // the supplies do not sum to zero within 1% here; the 1e-14 A floor carries the point
    double sum = 0, largest = 0;
    for (double current : point.supply_current) {
        sum += current;
        largest = std::max(largest, std::fabs(current));
    }
    EXPECT_GT(std::fabs(sum), 0.01 * largest);
    EXPECT_LT(std::fabs(sum), 1e-14);
}

TEST(RealSession, StateAgreesWithASecondSimulation) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();

    // A2 high is state 2 in port order A1 A2 B1 C1 D1
    auto plan = canned_plan();
    plan.points = {{2, 125, 1.6}};
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    ASSERT_EQ(measurement.points.size(), 1u);
    double ours = measurement.points[0].power;

    auto deck = read_text(cases() / "second_simulation/a2111oi_1_tt_125C_1v60_A2.sp");
    auto output = run_ngspice(folder, kit.spinit(), "second.sp", deck);
    auto current = printed_currents(output);
    ASSERT_EQ(current.size(), 4u) << output;
    double second = -1.6 * (current["vrail"] + current["vwell"]);

    double bound = std::max(0.005 * second, 1e-14 * 1.6);
    EXPECT_NEAR(ours, second, bound);
    // the design review quotes 136.5 pW for this state
    EXPECT_NEAR(ours, 136.5e-12, 0.1e-12);

    // the report's share of the return current through VNB, against the second run's currents
    const auto& supply = measurement.points[0].supply_current;
    EXPECT_EQ(share_text(supply[3], supply[2] + supply[3]),
              share_text(current["vsub"], current["vgnd"] + current["vsub"]));
    double substrate_share = current["vsub"] / (current["vgnd"] + current["vsub"]);
    EXPECT_GT(substrate_share, 0.0);
    EXPECT_LT(substrate_share, 0.01);
}

// One state of a2111oi_1 from our extraction, against a deck written out in full that connects
// the cell in Magic's port order. The design review quotes 171.6 pW for this state extracted.
TEST(RealSession, ExtractedStateAgreesWithASecondSimulation) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    const std::string cell = "sky130_fd_sc_hd__a2111oi_1";
    auto magic = run_magic_extraction(kit, cell, read_text(source_dir() / "templates/extract.tcl"), folder / "magic");
    auto extracted = take_subckt(read_text(magic.netlist), cell);
    write_extracted(folder / (cell + ".spice"), extracted);

    // the second deck names the ports in this order
    ASSERT_EQ(read_subckt(folder / (cell + ".spice"), cell).ports,
              (std::vector<std::string>{"VNB", "VPWR", "VGND", "VPB", "D1", "C1", "B1", "A1", "Y", "A2"}));

    auto plan = canned_plan();
    plan.netlist = "extracted";
    plan.netlist_file = cell + ".spice";
    plan.ports = extracted.ports;
    plan.points = {{2, 125, 1.6}};
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto measurement = measure(plan, leakage_template(), patterns(), runner);
    ASSERT_EQ(measurement.points.size(), 1u);
    double ours = measurement.points[0].power;

    auto deck = read_text(cases() / "second_simulation/a2111oi_1_extracted_tt_125C_1v60_A2.sp");
    auto output = run_ngspice(folder, kit.spinit(), "second.sp", deck);
    auto current = printed_currents(output);
    ASSERT_EQ(current.size(), 4u) << output;
    double second = -1.6 * (current["vrail"] + current["vwell"]);

    EXPECT_NEAR(ours, second, std::max(0.005 * second, 1e-14 * 1.6));
    EXPECT_NEAR(ours, 171.6e-12, 0.1e-12);
}

// Review O2's case: a2111oi_1 extracted, at tt, -40 C and 1.95 V. State 15 finds no operating point at
// 1e-18 S. The session retries it at 1e-17 S after reset, and the retry must print the same six digits as
// a fresh session that starts at 1e-17 S, as must state 16 after it against a fresh session of its own.
TEST(GminLadder, RetryInTheSessionRepeatsAFreshSession) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    const std::string cell = "sky130_fd_sc_hd__a2111oi_1";
    std::filesystem::copy_file(cases() / "extraction" / (cell + ".spice"), folder / (cell + ".spice"));

    auto plan = canned_plan();
    plan.netlist = "extracted";
    plan.netlist_file = cell + ".spice";
    plan.ports = read_subckt(folder / (cell + ".spice"), cell).ports;
    auto run = [&](const std::string& name, SessionPlan session) {
        return parse_session_output(run_ngspice(folder, kit.spinit(), name, render_leakage_deck(leakage_template(), session)),
                                    session, patterns());
    };
    auto session = ladder_session(plan, 0);
    session.points = {{14, -40, 1.95}, {15, -40, 1.95}, {16, -40, 1.95}};
    auto together = run("together.sp", session);

    // the case still holds a failed op
    const auto& retried = together.points[1];
    ASSERT_EQ(retried.retried.size(), 1u) << "state 15 no longer fails at 1e-18 S";
    ASSERT_TRUE(retried.convergence.empty() && retried.has_row && retried.has_check);
    EXPECT_TRUE(together.points[0].retried.empty());
    EXPECT_TRUE(together.points[2].retried.empty());

    auto alone_15 = ladder_session(plan, 1);
    alone_15.points = {{15, -40, 1.95}};
    auto alone_16 = ladder_session(plan, 0);
    alone_16.points = {{16, -40, 1.95}};
    auto fresh = std::vector<PointReading>{run("fresh_15.sp", alone_15).points[0], run("fresh_16.sp", alone_16).points[0]};

    for (std::size_t k = 0; k < 2; ++k) {
        const auto& ours = together.points[k + 1];
        const auto& theirs = fresh[k];
        ASSERT_TRUE(theirs.convergence.empty() && theirs.retried.empty()) << "fresh session of point " << k + 1;
        for (std::size_t i = 0; i < 4; ++i) {
            EXPECT_EQ(ours.supply[i], theirs.supply[i]) << "state " << 15 + k << ", supply " << i;
            EXPECT_EQ(ours.supply_check[i], theirs.supply_check[i]) << "state " << 15 + k << ", supply " << i;
        }
        EXPECT_EQ(ours.input_current, theirs.input_current) << "state " << 15 + k;
        EXPECT_EQ(ours.output_voltage, theirs.output_voltage) << "state " << 15 + k;
    }
}
