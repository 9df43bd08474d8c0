// inv_1's model off the grid against a deck written by hand
#include "kit/kit.h"
#include "leakage/three_state.h"
#include "model/cell_model.h"
#include "standby/characterise.h"
#include "test_support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

// i(V) of VPWR, VPB, VGND and VNB, and of the input's source, into each + terminal
struct DeckCurrents {
    std::array<double, 4> supply{};
    double input = 0.0;
};

// The deck's @@supply rows, by state
std::map<unsigned, DeckCurrents> supply_rows(const std::string& output) {
    std::map<unsigned, DeckCurrents> rows;
    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);) {
        auto words = split_words(line);
        if (words.empty() || words[0] != "@@supply") continue;
        if (words.size() != 7) throw std::runtime_error("short @@supply row: " + line);

        std::array<double, 6> values{};
        for (std::size_t i = 0; i < values.size(); ++i)
            if (!parse_number(words[i + 1], values[i])) throw std::runtime_error("garbled @@supply row: " + line);
        auto state = static_cast<unsigned>(values[0]);
        if (rows.count(state)) throw std::runtime_error("state given twice: " + line);
        rows[state] = {{values[1], values[2], values[3], values[4]}, values[5]};
    }
    return rows;
}

}  // namespace

TEST(ModelSecondSimulation, Inverter1OffGridAgreesWithAHandWrittenDeck) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    const std::string cell = "sky130_fd_sc_hd__inv_1";
    const double temperature = 56.0;
    const double voltage = 1.63;
    const ThreeStateOutputs three_state;  // inv_1 has no three-state output

    // the session over the whole grid
    auto axes = read_grid_axes(source_dir() / "config/grid.toml");
    auto points = grid_points(axes.temperatures, axes.voltages);
    ASSERT_EQ(points.size(), 48u);
    auto netlist = netlist_file(ProjectPaths{source_dir()}, kit, "plain", cell, folder);
    auto plan = plan_session(kit, cell, netlist, "tt", {}, points);
    ASSERT_EQ(plan.inputs, std::vector<std::string>{"A"});
    ASSERT_EQ(plan.points.size(), 96u);

    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    auto measurement = measure(leakage_session(plan, three_state), leakage_template(), patterns(), runner);
    ASSERT_TRUE(measurement.failures.empty()) << measurement.failures.front().describe();
    ASSERT_EQ(measurement.points.size(), 96u);

    // the model at the off-grid point
    auto model = fit_cell_model(measurement, cell, "plain", "tt", axes.temperatures, axes.voltages,
                                plan.inputs.size(), three_state);
    auto low = model.written(0, temperature, voltage);
    auto high = model.written(1, temperature, voltage);
    EXPECT_FALSE(low.extrapolated);
    EXPECT_FALSE(high.extrapolated);

    // the second deck
    auto output = run_ngspice(folder, kit.spinit(), "inv_1_offgrid.sp", read_text(cases() / "model/inv_1_offgrid.sp"));
    auto rows = supply_rows(output);
    ASSERT_EQ(rows.size(), 2u) << output;
    ASSERT_TRUE(rows.count(0) && rows.count(1)) << output;

    // Sum -V*I by hand rather than through leakage_power, so that a sign slip there shows here. We leave out
    // the input source's share, as the model does, since the cell that drives A pays for it. It is checked to
    // be far below the bound, so the choice cannot move the result.
    const std::array<double, 4> rail{voltage, voltage, 0.0, 0.0};
    const std::array<double, 2> input_level{0.0, voltage};
    std::array<double, 2> second{};
    std::array<double, 2> input_share{};
    for (unsigned state = 0; state < 2; ++state) {
        for (std::size_t k = 0; k < rail.size(); ++k) second[state] -= rail[k] * rows[state].supply[k];
        input_share[state] = -input_level[state] * rows[state].input;
    }

    // against the model's bound
    const ModelBound bound;
    const std::array<double, 2> modelled{low.power, high.power};
    for (unsigned state = 0; state < 2; ++state) {
        const double allowance = bound.allowance(second[state], voltage);
        EXPECT_GT(second[state], 0.0) << "state " << state;
        EXPECT_LT(std::fabs(input_share[state]), 0.01 * allowance) << "state " << state;
        EXPECT_NEAR(modelled[state], second[state], allowance) << "state " << state;

        auto line = fmt::format("state {}: model {:.4f} pW, second simulation {:.4f} pW, difference {:+.4f} pW "
                                "({:+.2f}%), bound {:.4f} pW",
                                state, modelled[state] * 1e12, second[state] * 1e12,
                                (modelled[state] - second[state]) * 1e12,
                                100 * (modelled[state] - second[state]) / second[state], allowance * 1e12);
        std::cout << line << "\n";
        RecordProperty(fmt::format("state{}", state), line);
    }

    // The two states lie closer together than the bound, whose 0.5 pA floor (0.815 pW at 1.63 V) covers both,
    // so a swap of the states would pass the check above. We record the gap rather than assert it.
    const double gap = std::fabs(second[0] - second[1]);
    auto gap_line = fmt::format("state gap {:.4f} pW, bound {:.4f} pW", gap * 1e12,
                                bound.allowance(std::min(second[0], second[1]), voltage) * 1e12);
    std::cout << gap_line << "\n";
    RecordProperty("gap", gap_line);

    // Hold each state to the bound's 5% alone as well, since the floor would also pass a model at half its
    // value. A swap of the states misses this by far.
    for (unsigned state = 0; state < 2; ++state)
        EXPECT_NEAR(modelled[state], second[state], bound.fraction * second[state]) << "state " << state;
    EXPECT_GT(std::fabs(modelled[0] - second[1]), bound.fraction * second[1]);
    EXPECT_GT(std::fabs(modelled[1] - second[0]), bound.fraction * second[0]);
}
