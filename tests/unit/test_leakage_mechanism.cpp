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

// Rows of a deck's output that start with the marker, split into words after it
std::vector<std::vector<std::string>> rows_of(const std::string& output, const std::string& marker) {
    std::vector<std::vector<std::string>> rows;
    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);) {
        auto words = split_words(line);
        if (words.empty() || words[0] != marker) continue;
        rows.emplace_back(words.begin() + 1, words.end());
    }
    return rows;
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

// mux4_1's cold corner

TEST(MuxColdCorner, GidlCarriesTheWellCurrent) {
    auto output = run_case("audit/mux4_1_cold_gidl.sp");
    auto supply = rows_of(output, "@@supply");
    ASSERT_EQ(supply.size(), 1u) << output;
    ASSERT_EQ(supply[0].size(), 4u) << output;
    const double well = -std::stod(supply[0][1]);
    ASSERT_GT(well, 0) << output;

    // igidl and igisl, each positive from VPB into the device
    auto devices = rows_of(output, "@@gidl");
    ASSERT_EQ(devices.size(), 13u) << output;
    double gidl = 0;
    std::map<std::string, double> large;
    for (const auto& device : devices) {
        ASSERT_EQ(device.size(), 3u) << output;
        double current = std::stod(device[1]) + std::stod(device[2]);
        EXPECT_GE(current, 0) << device[0];
        gidl += current;
        if (current > 0.01 * well) large[device[0]] = current / well;
    }
    EXPECT_GE(gidl / well, 0.99);
    EXPECT_LE(gidl / well, 1.005);

    // X0 carries it at drain and source, X1, X7, X18 and X20 at one side each
    EXPECT_EQ(large.size(), 5u);
    for (const char* name : {"x0", "x1", "x7", "x18", "x20"}) EXPECT_TRUE(large.count(name)) << name;
}
