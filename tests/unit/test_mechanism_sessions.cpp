// Leakage by mechanism in real sessions: Tellegen's sum, the breakdown's reltol and its instance paths
#include "kit/kit.h"
#include "leakage/mechanism.h"
#include "leakage/three_state.h"
#include "sim/session_output.h"
#include "standby/characterise.h"
#include "test_support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

SessionPlan breakdown_plan(const Kit& kit, const std::string& cell, const std::string& process, double temperature,
                           double voltage, const std::vector<unsigned>& states, const std::filesystem::path& folder) {
    auto netlist = netlist_file(ProjectPaths{source_dir()}, kit, "plain", cell, folder);
    auto plan = plan_session(kit, cell, netlist, process, {});
    for (auto state : states) plan.points.push_back({state, temperature, voltage});
    for (auto& point : plan.points) point.breakdown = true;
    return plan;
}

const MeasuredPoint& point_of(const Measurement& measurement, unsigned state) {
    for (const auto& point : measurement.points)
        if (point.state == state) return point;
    throw std::runtime_error(fmt::format("state {} not measured", state));
}

}  // namespace

TEST(MechanismSession, A2111oi1SplitsIntoGidlAndChannelAndClosesTellegen) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto plan = breakdown_plan(kit, "sky130_fd_sc_hd__a2111oi_1", "tt", 25, 1.8, {31, 0}, folder);
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto measurement = measure(ladder_session(plan, 0), leakage_template(), patterns(), runner);
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures.front().describe();

    // every input high: one PMOS's GIDL is nearly all of it
    const auto& high = point_of(measurement, 31);
    ASSERT_TRUE(high.breakdown);
    EXPECT_NEAR(high.breakdown->power.gidl, 1.499e-12 * 1.8, 0.01 * 1.499e-12 * 1.8);
    EXPECT_EQ(dominant_mechanism(high.breakdown->power), Mechanism::gate_induced);
    EXPECT_NEAR(high.breakdown->delivered, high.power, 1e-3 * high.power);

    // every input low: the off NMOS channels, X1 and X7 in reverse
    const auto& low = point_of(measurement, 0);
    ASSERT_TRUE(low.breakdown);
    EXPECT_EQ(dominant_mechanism(low.breakdown->power), Mechanism::channel);
    EXPECT_LT(std::fabs(low.breakdown->power.total() - low.breakdown->delivered), tellegen_ampere * 1.8);
    std::cout << fmt::format("state 31: GIDL {:.6g} W of {:.6g} W; state 0: channel {:.6g} W of {:.6g} W\n",
                             high.breakdown->power.gidl, high.breakdown->delivered, low.breakdown->power.channel,
                             low.breakdown->delivered);
}

TEST(MechanismSession, Ebufn8HeldAndFloatingCloseTellegenAtBothStandbyCorners) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    const std::string cell = "sky130_fd_sc_hd__ebufn_8";
    auto netlist = netlist_file(ProjectPaths{source_dir()}, kit, "plain", cell, folder);
    auto plan = plan_session(kit, cell, netlist, "tt", {});
    plan.points = full_plan(plan.inputs.size(), {{125, 1.6}, {-40, 1.95}});
    for (auto& point : plan.points) point.breakdown = true;
    auto three_state = three_state_outputs(kit, plan, source_dir() / "templates", folder / "verilog");
    auto session = leakage_session(plan, three_state);

    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto measurement = measure(ladder_session(session, 0), leakage_template(), patterns(), runner);
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures.front().describe();
    ASSERT_EQ(measurement.points.size(), session.points.size());

    std::size_t held = 0, forced = 0;
    for (const auto& point : measurement.points) {
        ASSERT_TRUE(point.breakdown) << point.state;
        held += point.condition == "held";
        forced += point.condition == "forced";
        double miss = point.breakdown->power.total() - point.breakdown->delivered;
        EXPECT_LT(std::fabs(miss), tellegen_ampere * point.voltage) << point.state << " " << point.condition;
        std::cout << fmt::format("state {} {} {:g} C: devices {:.9g} W, sources {:.9g} W, miss {:.2g} W\n",
                                 point.state, point.condition, point.temperature, point.breakdown->power.total(),
                                 point.breakdown->delivered, miss);
    }
    EXPECT_GT(held, 0u);
    EXPECT_GT(forced, 0u);
}

// The reltol of the breakdown, against a copy of the deck patched back to ngspice's default (design review M5)
TEST(MechanismSession, O32ai4AtFfHotClosesAtTheBreakdownReltolAndMissesAtTheDefault) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    std::vector<unsigned> states(32);
    for (unsigned state = 0; state < 32; ++state) states[state] = state;
    auto plan = breakdown_plan(kit, "sky130_fd_sc_hd__o32ai_4", "ff", 125, 1.6, states, folder);

    auto count_misses = [&](bool patched) {
        auto runner = [&](const std::string& name, std::string deck) {
            if (patched) {
                const std::string tight = fmt::format("option reltol = {:g}", breakdown_reltol);
                auto at = deck.find(tight);
                if (at == std::string::npos) throw std::runtime_error("the deck sets no breakdown reltol");
                deck.replace(at, tight.size(), "option reltol = 0.001");
            }
            return run_ngspice(folder, kit.spinit(), name, deck);
        };
        auto measurement = measure(ladder_session(plan, 0), leakage_template(), patterns(), runner);
        std::size_t misses = 0;
        for (const auto& failure : measurement.failures) {
            EXPECT_NE(failure.reasons.front().find("Tellegen"), std::string::npos) << failure.describe();
            ++misses;
        }
        return misses;
    };
    EXPECT_EQ(count_misses(false), 0u);
    auto misses = count_misses(true);
    EXPECT_GE(misses, 1u);
    std::cout << fmt::format("o32ai_4 ff 125 C 1.60 V: {} of 32 states miss at reltol 1e-3\n", misses);
}

TEST(MechanismSession, AnInstancePathThatDoesNotAnswerFailsTheSession) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto plan = breakdown_plan(kit, "sky130_fd_sc_hd__a2111oi_1", "tt", 25, 1.8, {31}, folder);
    plan.devices.front().name = "X99";
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    EXPECT_THROW(measure(ladder_session(plan, 0), leakage_template(), patterns(), runner), SessionError);
}

// One deck shows that the kit computes no gate current in either flavour, on or off, so the breakdown's
// gate term is zero and its sign convention is never exercised here.
TEST(MechanismSession, GateCurrentsAreZeroInBothFlavoursOnAndOff) {
    auto kit = open_kit("sky130");
    auto output = run_ngspice(run_folder(), kit.spinit(), "gate_currents.sp",
                              read_text(cases() / "mechanism/gate_currents.sp"));
    std::size_t rows = 0;
    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);) {
        auto words = split_words(line);
        if (words.empty() || words[0] != "@@gate") continue;
        ASSERT_EQ(words.size(), 8u) << line;
        for (std::size_t i = 2; i < words.size(); ++i) {
            double value = 1.0;
            ASSERT_TRUE(parse_number(words[i], value)) << line;
            EXPECT_EQ(value, 0.0) << line;
        }
        ++rows;
    }
    EXPECT_EQ(rows, 4u) << output;
}
