#include "kit/kit.h"
#include "report/netlist_comparison.h"
#include "standby/characterise.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

std::string run_case(const std::string& deck) {
    auto kit = open_kit("sky130");
    auto path = cases() / deck;
    return run_ngspice(run_folder(), kit.spinit(), path.filename().string(), read_text(path));
}

}  // namespace

// undrawn and drawn junctions

TEST(JunctionGeometry, KitPlainNetlistDrawsNoJunction) {
    auto kit = open_kit("sky130");
    auto cells = read_cell_list(source_dir() / "config/cells.toml");
    std::istringstream stream(read_text(kit.hd_netlist()));
    std::string inside;
    std::set<std::string> seen;
    for (std::string line; std::getline(stream, line);) {
        auto words = split_words(line);
        if (words.size() >= 2 && words[0] == ".subckt") inside = words[1];
        if (!words.empty() && words[0] == ".ends") inside.clear();
        if (std::find(cells.begin(), cells.end(), inside) == cells.end() || words.empty() || words[0][0] != 'X') continue;
        seen.insert(inside);
        for (const auto& word : words)
            for (const char* key : {"ad=", "as=", "pd=", "ps="})
                EXPECT_NE(word.rfind(key, 0), 0u) << inside << ": " << line;
    }
    EXPECT_EQ(seen.size(), cells.size());
}

TEST(JunctionGeometry, UndrawnIsFixedAndDrawnFollowsTemperature) {
    auto output = run_case("device/junction_geometry.sp");
    auto rows = parse_junction_output(output);
    ASSERT_EQ(rows.size(), 3u) << output;
    EXPECT_EQ(rows[0].temperature, -40);
    EXPECT_EQ(rows[1].temperature, 25);
    EXPECT_EQ(rows[2].temperature, 125);

    // one saturation current at both widths and every temperature
    const double undrawn = std::fabs(rows[0].narrow);
    EXPECT_NEAR(undrawn, 1.0e-14, 0.01e-14);
    for (const auto& row : rows)
        for (double current : {row.narrow, row.wide}) EXPECT_NEAR(std::fabs(current), undrawn, 1e-3 * undrawn);

    // the drawn one by at least five decades
    EXPECT_GE(std::fabs(rows[2].drawn) / std::fabs(rows[0].drawn), 1e5);
    EXPECT_LT(std::fabs(rows[0].drawn), std::fabs(rows[1].drawn));

    // the recorded output, which the leakage report quotes
    auto recorded = parse_junction_output(read_text(source_dir() / junction_output));
    ASSERT_EQ(recorded.size(), rows.size());
    for (std::size_t i = 0; i < rows.size(); ++i) {
        EXPECT_EQ(recorded[i].temperature, rows[i].temperature);
        for (auto [fresh, kept] : {std::pair{rows[i].narrow, recorded[i].narrow}, std::pair{rows[i].wide, recorded[i].wide},
                                   std::pair{rows[i].drawn, recorded[i].drawn}})
            EXPECT_NEAR(fresh, kept, 1e-5 * std::fabs(kept)) << "row " << i;
    }
}

TEST(JunctionGeometry, GarbledOrShortOutputFails) {
    const std::string good = "@@ibd -40 -1e-14 -1e-14 -1.8e-18\n@@ibd 125 -1e-14 -1e-14 -7.1e-12\n";
    EXPECT_EQ(parse_junction_output(good).size(), 2u);
    EXPECT_THROW(parse_junction_output("@@ibd -40 -1e-14 -1e-14 -1.8e-18\n"), std::runtime_error);
    EXPECT_THROW(parse_junction_output(good + "@@ibd 25 -1e-14 -1e-14\n"), std::runtime_error);
    EXPECT_THROW(parse_junction_output(good + "@@ibd 25 -1e-14 -1e-14 -5.O5e-16\n"), std::runtime_error);
}
