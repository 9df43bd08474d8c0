#include "audit/findings.h"
#include "liberty/reader.h"
#include "sim/text.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

using namespace idle_nadir;

namespace {

struct CellWhens {
    std::vector<std::string> inputs;
    std::vector<std::string> whens;
};

// Input pins in file order and the when of every leakage_power group of the file's one cell
CellWhens read_whens(const std::string& file) {
    auto library = liberty::read_liberty(idle_nadir::testing::cases() / "audit" / file);
    auto cells = library.groups_of("cell");
    EXPECT_EQ(cells.size(), 1u);
    CellWhens result;
    for (const auto* pin : cells.at(0)->groups_of("pin")) {
        const auto* direction = pin->attribute("direction");
        if (direction && direction->values.at(0) == "input") result.inputs.push_back(pin->names.at(0));
    }
    for (const auto* group : cells.at(0)->groups_of("leakage_power"))
        result.whens.push_back(group->attribute("when")->values.at(0));
    return result;
}

StateValue state_value(const std::string& when, unsigned state, double shipped_picowatt, double measured_picowatt) {
    StateValue value;
    value.cell = "cov3";
    value.corner = "tt_025C_1v80";
    value.netlist = "plain";
    value.when = when;
    value.inputs = {"A", "B"};
    value.states.push_back(state);
    value.shipped = shipped_picowatt * 1e-12;
    value.measured = measured_picowatt * 1e-12;
    return value;
}

// Rows of a CSV file without quoted fields, header first
std::vector<std::vector<std::string>> read_csv(const std::filesystem::path& file) {
    std::istringstream text(read_text(file));
    std::vector<std::vector<std::string>> rows;
    for (std::string line; std::getline(text, line);) {
        std::vector<std::string> fields;
        std::istringstream row(line);
        for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
        rows.push_back(fields);
    }
    return rows;
}

double number(const std::string& text) {
    double value = 0;
    EXPECT_TRUE(parse_number(text, value)) << text;
    return value;
}

}  // namespace

TEST(Coverage, WhensThatMissAState) {
    auto cell = read_whens("coverage_missing.lib");
    ASSERT_EQ(cell.inputs, (std::vector<std::string>{"A", "B", "C"}));
    auto coverage = cover_states(cell.inputs, cell.whens);
    EXPECT_EQ(coverage.missing, (std::vector<unsigned>{5}));  // A=1 B=0 C=1
    EXPECT_TRUE(coverage.overlapping.empty());
    ASSERT_EQ(coverage.covered.size(), 5u);
    EXPECT_EQ(coverage.covered[2], (std::vector<unsigned>{2, 6}));
    EXPECT_EQ(coverage.covered[3], (std::vector<unsigned>{3, 7}));
}

TEST(Coverage, WhensThatOverlap) {
    auto cell = read_whens("coverage_overlap.lib");
    auto coverage = cover_states(cell.inputs, cell.whens);
    EXPECT_TRUE(coverage.missing.empty());
    EXPECT_EQ(coverage.overlapping, (std::vector<unsigned>{6, 7}));  // B=1 C=1, A either
    auto finding = coverage_finding("cov3_overlap", "tt_025C_1v80", cell.inputs, cell.whens);
    ASSERT_TRUE(finding);
    EXPECT_EQ(finding->overlapping, coverage.overlapping);
}

TEST(Coverage, CompleteSetCoversEachStateOnce) {
    std::vector<std::string> inputs{"A", "B", "C"};
    auto coverage = cover_states(inputs, {"!A", "A&B", "A !B"});
    EXPECT_TRUE(coverage.missing.empty());
    EXPECT_TRUE(coverage.overlapping.empty());
    EXPECT_EQ(coverage.covered[0], (std::vector<unsigned>{0, 2, 4, 6}));
    EXPECT_EQ(coverage.covered[1], (std::vector<unsigned>{3, 7}));
    EXPECT_EQ(coverage.covered[2], (std::vector<unsigned>{1, 5}));
    EXPECT_FALSE(coverage_finding("cov3", "tt_025C_1v80", inputs, {"!A", "A&B", "A !B"}));
}

TEST(Coverage, UnknownPinOrGarbledWhenThrowsNamingIt) {
    std::vector<std::string> inputs{"A", "B", "C"};
    try {
        cover_states(inputs, {"!A", "A&D"});
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("\"A&D\""), std::string::npos) << error.what();
    }
    try {
        cover_states(inputs, {"A&"});
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("\"A&\""), std::string::npos) << error.what();
    }
    EXPECT_THROW(cover_states({"A", "A"}, {"A"}), std::runtime_error);
}

TEST(Order, ReversedPairInBothInputOrders) {
    CornerValue hot{"ss_100C_1v60", 20e-12, 10e-12, 0.1e-12};
    CornerValue typical{"tt_025C_1v80", 10e-12, 15e-12, 0.1e-12};
    CornerValue cold{"ff_n40C_1v95", 5e-12, 2e-12, 0.1e-12};  // in step with both
    CornerValue equal{"ss_n40C_1v60", 10e-12, 30e-12, 0.1e-12};  // shipped ties with typical

    auto findings = reversed_orders("cov3", "plain", "!A", {hot, typical, cold});
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].first, "ss_100C_1v60");
    EXPECT_EQ(findings[0].second, "tt_025C_1v80");
    EXPECT_EQ(findings[0].shipped_first, 20e-12);
    EXPECT_EQ(findings[0].measured_second, 15e-12);

    findings = reversed_orders("cov3", "plain", "!A", {cold, typical, hot});
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].first, "tt_025C_1v80");
    EXPECT_EQ(findings[0].second, "ss_100C_1v60");
    EXPECT_EQ(findings[0].shipped_first, 10e-12);
    EXPECT_EQ(findings[0].measured_second, 10e-12);

    EXPECT_TRUE(reversed_orders("cov3", "plain", "!A", {typical, equal}).empty());
    EXPECT_THROW(reversed_orders("cov3", "plain", "!A", {hot, hot}), std::runtime_error);
    EXPECT_THROW(reversed_orders("cov3", "plain", "!A", {hot, {"tt_025C_1v80", 0.0, 1e-12, 0.0}}), std::runtime_error);
}

TEST(Order, MeasuredDifferenceJustUnderAndPastTheLargerResolution) {
    // the resolutions are 0.1 and 0.5 pW, so 0.5 pW decides whichever corner carries it
    for (bool swapped : {false, true}) {
        double first_resolution = swapped ? 0.5e-12 : 0.1e-12;
        double second_resolution = swapped ? 0.1e-12 : 0.5e-12;
        CornerValue first{"ss_100C_1v60", 20e-12, 10e-12, first_resolution};
        EXPECT_TRUE(reversed_orders("cov3", "plain", "!A", {first, {"tt_025C_1v80", 10e-12, 10.49e-12, second_resolution}})
                        .empty());
        EXPECT_EQ(reversed_orders("cov3", "plain", "!A", {first, {"tt_025C_1v80", 10e-12, 10.51e-12, second_resolution}})
                      .size(),
                  1u);
    }
}

TEST(Median, EvenOddAndEmpty) {
    EXPECT_EQ(median({4.0, 1.0, 3.0, 2.0}), 2.5);
    EXPECT_EQ(median({5.0, 1.0, 3.0}), 3.0);
    EXPECT_THROW(median({}), std::runtime_error);
    EXPECT_THROW(median({1.0, NAN}), std::runtime_error);
}

TEST(Median, ErrorOfANonPositiveValueThrows) {
    EXPECT_THROW(median_error({state_value("!A", 0, 10, 0)}), std::runtime_error);
    EXPECT_THROW(median_error({state_value("!A", 0, -10, 10)}), std::runtime_error);
    EXPECT_THROW(median_error({}), std::runtime_error);
}

TEST(Median, LimitJustPastEachNetlist) {
    auto row = [](const std::string& netlist, double value) {
        return CornerMedian{"tt_025C_1v80", netlist, 100, value, median_limit(netlist)};
    };
    EXPECT_FALSE(row("extracted", 0.2501).met());
    EXPECT_TRUE(row("extracted", 0.2499).met());
    EXPECT_FALSE(row("plain", 0.5001).met());
    EXPECT_TRUE(row("plain", 0.4999).met());
    EXPECT_THROW(median_limit("layout"), std::runtime_error);
    EXPECT_THROW((CornerMedian{"tt_025C_1v80", "plain", 0, 0.0, 0.5}.met()), std::runtime_error);
}

TEST(WriteFindings, HandRatioAndMedianAgainstTheFiles) {
    // 12/10, 4.5/9 and 27/30 pW: ratios 1.2, 0.5 and 0.9, errors 0.2, 0.5 and 0.1, median 0.2
    Findings findings;
    findings.states = {state_value("!A&!B", 0, 12, 10), state_value("A&!B", 1, 4.5, 9), state_value("B", 3, 27, 30)};
    findings.medians = corner_medians(findings.states);
    ASSERT_EQ(findings.medians.size(), 1u);
    EXPECT_NEAR(findings.medians[0].median, 0.2, 1e-12);

    auto folder = idle_nadir::testing::run_folder();
    write_findings(folder, findings, "idle-nadir audit --test");

    auto states = read_csv(folder / "findings_state.csv");
    ASSERT_EQ(states.size(), 4u);
    EXPECT_EQ(states[0].back(), "ratio");
    EXPECT_EQ(states[2][5], "10");
    EXPECT_EQ(states[3][5], "11");
    EXPECT_NEAR(number(states[1][8]), 1.2, 1e-6);
    EXPECT_NEAR(number(states[2][8]), 0.5, 1e-6);
    EXPECT_NEAR(number(states[3][8]), 0.9, 1e-6);
    EXPECT_NEAR(number(states[2][6]), 4.5, 1e-6);

    auto medians = read_csv(folder / "medians.csv");
    ASSERT_EQ(medians.size(), 2u);
    EXPECT_EQ(medians[1][2], "3");
    EXPECT_EQ(medians[1][3], "0");
    EXPECT_NEAR(number(medians[1][4]), 0.2, 1e-6);
    EXPECT_NEAR(number(medians[1][5]), 0.5, 1e-6);
    EXPECT_EQ(medians[1][6], "yes");
    EXPECT_NE(read_text(folder / "findings.md").find("`idle-nadir audit --test`"), std::string::npos);
}

TEST(WriteFindings, LargestFirstInEitherInputOrder) {
    // |log10| of 0.5 is larger than of 1.5, so A&!B leads either way round
    auto small = state_value("!A&!B", 0, 15, 10);
    auto large = state_value("A&!B", 1, 5, 10);
    for (const auto& states : {std::vector<StateValue>{small, large}, std::vector<StateValue>{large, small}}) {
        Findings findings;
        findings.states = states;
        auto folder = idle_nadir::testing::run_folder();
        write_findings(folder, findings, "idle-nadir audit --test", 1);
        auto text = read_text(folder / "findings.md");
        EXPECT_NE(text.find("`A&!B`"), std::string::npos);
        EXPECT_EQ(text.find("`!A&!B`"), std::string::npos);
    }
}

TEST(MeanFinding, JustUnderAndPastTheBoundEitherSide) {
    // the mean of 1 and 3 pW is 2 pW, and the bound is 0.1% of it
    for (const auto& whens : {std::vector<double>{1e-12, 3e-12}, std::vector<double>{3e-12, 1e-12}}) {
        EXPECT_FALSE(mean_finding("cov3", "tt_025C_1v80", whens, 2e-12 * 1.00099));
        EXPECT_FALSE(mean_finding("cov3", "tt_025C_1v80", whens, 2e-12 * 0.99901));
        auto above = mean_finding("cov3", "tt_025C_1v80", whens, 2e-12 * 1.00101);
        ASSERT_TRUE(above);
        EXPECT_NEAR(above->mean, 2e-12, 1e-24);
        EXPECT_TRUE(mean_finding("cov3", "tt_025C_1v80", whens, 2e-12 * 0.99899));
    }
    EXPECT_THROW(mean_finding("cov3", "tt_025C_1v80", {}, 2e-12), std::runtime_error);
    EXPECT_THROW(mean_finding("cov3", "tt_025C_1v80", {1e-12, NAN}, 2e-12), std::runtime_error);
    EXPECT_THROW(mean_finding("cov3", "tt_025C_1v80", {1e-12}, INFINITY), std::runtime_error);
}

TEST(WriteFindings, CoverageMeanAndOrderRows) {
    Findings findings;
    findings.coverage.push_back(*coverage_finding("cov3_missing", "tt_025C_1v80", {"A", "B", "C"},
                                                  {"!A&!B&!C", "A&!B&!C", "!A&B", "A B", "!A&!B&C"}));
    findings.mean.push_back(*mean_finding("cov3", "tt_025C_1v80", {1e-12, 3e-12}, 2.5e-12));
    findings.order = reversed_orders("cov3", "plain", "A|B", {{"ss_100C_1v60", 20e-12, 10e-12, 0.0},
                                                              {"tt_025C_1v80", 10e-12, 40e-12, 0.0}});
    auto folder = idle_nadir::testing::run_folder();
    write_findings(folder, findings, "idle-nadir audit --test");

    auto coverage = read_csv(folder / "findings_coverage.csv");
    ASSERT_EQ(coverage.size(), 2u);
    EXPECT_EQ(coverage[1][3], "101");
    auto mean = read_csv(folder / "findings_mean.csv");
    ASSERT_EQ(mean.size(), 2u);
    EXPECT_NEAR(number(mean[1][4]), 1.25, 1e-6);
    auto order = read_csv(folder / "findings_order.csv");
    ASSERT_EQ(order.size(), 2u);
    EXPECT_NEAR(number(order[1][9]), 2.0, 1e-6);
    EXPECT_NEAR(number(order[1][10]), 0.25, 1e-6);
    // an or inside a table cell
    EXPECT_NE(read_text(folder / "findings.md").find("`A\\|B`"), std::string::npos);
}
