// Leakage by mechanism in real sessions: Tellegen's sum, the breakdown's reltol and its instance paths
#include "device/fit_step.h"
#include "device/session.h"
#include "device/units.h"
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

// Two states against a hand calculation from the unit GIDL table of the device session. Every PMOS is off
// in both states, with its gate and bulk at the supply, so a terminal at a strong 0 sees the unit's bias of
// 1.80 V from drain to bulk and from gate to drain, and carries the unit GIDL of its drawn size.
TEST(MechanismSession, GidlOfTwoStatesFromTheUnitTable) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();

    // the unit GIDL of pfet_01v8_hvt at tt, 25 C and 1.80 V
    auto config = read_device_config(source_dir() / "config/devices.toml", source_dir() / "config/grid.toml");
    auto flavour = *std::find_if(config.flavours.begin(), config.flavours.end(),
                                 [](const Flavour& f) { return f.name == "pfet_01v8_hvt"; });
    auto cells = read_cell_list(source_dir() / "config/cells.toml");
    auto sizes = drawn_sizes(kit.hd_netlist(), cells).at("pfet_01v8_hvt");
    auto device_plan = plan_device(config, flavour, "tt", kit.deck_path(kit.models()), sizes);
    device_plan.temperatures = {25};
    device_plan.voltages = {1.8};
    device_plan.drives = {0.0};
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto device = measure_device(device_plan, read_text(source_dir() / "templates/device.sp"), patterns(), runner);
    auto units = unit_terms(device, fit_rules(config));
    ASSERT_EQ(units.size(), 1u);
    auto gidl_of = [&](double width) {
        for (std::size_t i = 0; i < sizes.size(); ++i)
            if (std::fabs(sizes[i].width_um - width) < 1e-6 && std::fabs(sizes[i].length_um - 0.15) < 1e-6)
                return units[0].gidl[i];
        throw std::runtime_error(fmt::format("no drawn size {:g} um", width));
    };

    // a2111oi_1, every input high: X4's drain sits on Y at 0 V
    auto a2111oi = breakdown_plan(kit, "sky130_fd_sc_hd__a2111oi_1", "tt", 25, 1.8, {31}, folder);
    auto a2111oi_measured = measure(ladder_session(a2111oi, 0), leakage_template(), patterns(), runner);
    ASSERT_TRUE(a2111oi_measured.failures.empty()) << a2111oi_measured.failures.front().describe();
    const auto& a2111oi_power = point_of(a2111oi_measured, 31).breakdown->power;
    const double a2111oi_hand = gidl_of(1.0) * 1.8;

    // mux4_1, every input high: six PMOS terminals at a strong 0, all 0.42 um, on X0's drain and source, X1's
    // source, X7's drain, X18's drain and X20's source. X8 and X15 see a weak 0 at 0.41 V and are left out.
    auto mux = breakdown_plan(kit, "sky130_fd_sc_hd__mux4_1", "tt", 25, 1.8, {63}, folder);
    auto mux_measured = measure(ladder_session(mux, 0), leakage_template(), patterns(), runner);
    ASSERT_TRUE(mux_measured.failures.empty()) << mux_measured.failures.front().describe();
    const auto& mux_power = point_of(mux_measured, 63).breakdown->power;
    const double mux_hand = 6 * gidl_of(0.42) * 1.8;

    EXPECT_NEAR(a2111oi_power.gate_induced(), a2111oi_hand, 0.02 * a2111oi_hand);
    EXPECT_NEAR(mux_power.gate_induced(), mux_hand, 0.02 * mux_hand);
    EXPECT_GT(mux_power.gisl, 0.3 * mux_power.gate_induced());
    std::cout << fmt::format("unit GIDL {:.5g} A at 1 um, {:.5g} A at 0.42 um; a2111oi_1 {:.5g} W against {:.5g} W, "
                             "mux4_1 {:.5g} W against {:.5g} W\n",
                             gidl_of(1.0), gidl_of(0.42), a2111oi_power.gate_induced(), a2111oi_hand,
                             mux_power.gate_induced(), mux_hand);
}

// The junction power of one state against a hand calculation from the undrawn junction of the device session.
// a2111oi_1 plain at ss, -40 C and 1.60 V with every input low holds Y at the supply, and four NMOS junctions sit
// on Y in reverse (X0's and X3's drains, X1's and X7's sources), each at ngspice's fixed current.
TEST(MechanismSession, JunctionPowerOfOneStateFromTheUndrawnJunction) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };

    auto config = read_device_config(source_dir() / "config/devices.toml", source_dir() / "config/grid.toml");
    auto flavour = *std::find_if(config.flavours.begin(), config.flavours.end(),
                                 [](const Flavour& f) { return f.name == "nfet_01v8"; });
    auto sizes = drawn_sizes(kit.hd_netlist(), read_cell_list(source_dir() / "config/cells.toml")).at("nfet_01v8");
    auto device_plan = plan_device(config, flavour, "ss", kit.deck_path(kit.models()), sizes);
    device_plan.temperatures = {-40};
    device_plan.voltages = {1.6};
    device_plan.drives = {0.0};
    auto device = measure_device(device_plan, read_text(source_dir() / "templates/device.sp"), patterns(), runner);
    auto units = unit_terms(device, fit_rules(config));
    ASSERT_EQ(units.size(), 1u);
    const double hand = 4 * units[0].undrawn_junction * 1.6;

    auto plan = breakdown_plan(kit, "sky130_fd_sc_hd__a2111oi_1", "ss", -40, 1.6, {0}, folder);
    auto measurement = measure(ladder_session(plan, 0), leakage_template(), patterns(), runner);
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures.front().describe();
    const auto& point = point_of(measurement, 0);
    EXPECT_NEAR(point.breakdown->power.junction, hand, 0.02 * hand);
    EXPECT_EQ(dominant_mechanism(point.breakdown->power), Mechanism::junction);
    std::cout << fmt::format("undrawn junction {:.6g} A; junction power {:.6g} W against {:.6g} W, of {:.6g} W\n",
                             units[0].undrawn_junction, point.breakdown->power.junction, hand, point.power);
}
