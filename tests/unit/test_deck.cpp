#include "sim/deck.h"
#include "test_support.h"

#include <gtest/gtest.h>

using namespace idle_nadir;
using namespace idle_nadir::testing;

TEST(Deck, StateLevelsPutTheFirstInputFirst) {
    EXPECT_EQ(state_levels(0b00010, 5), "01000");
    EXPECT_EQ(state_levels(0b01000, 5), "00010");
    EXPECT_EQ(state_levels(0b11111, 5), "11111");
}

TEST(Deck, FullPlanRunsEveryStateAtEachPoint) {
    auto points = full_plan(2, {{125, 1.6}, {-40, 1.95}});
    ASSERT_EQ(points.size(), 8u);
    EXPECT_EQ(points[3].state, 3u);
    EXPECT_DOUBLE_EQ(points[4].temperature, -40);
    EXPECT_EQ(points[4].state, 0u);
}

TEST(Deck, RunsAreMergedAndNegativeValuesBracketed) {
    auto plan = canned_plan();
    plan.points = {{0, 125, 1.6}, {1, 125, 1.6}, {3, 125, 1.6}, {0, -40, 1.95}};
    auto deck = render_leakage_deck(leakage_template(), plan);
    EXPECT_NE(deck.find("compose run_temp values (125) (125) (-40) (-40)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("compose run_first values (0) (3) (0) (0)"), std::string::npos);
    EXPECT_NE(deck.find("compose run_last values (1) (3) (0) (0)"), std::string::npos);
    EXPECT_NE(deck.find("let runs = 3"), std::string::npos);
    EXPECT_NE(deck.find("let point_limit = 4"), std::string::npos);
    EXPECT_NE(deck.find("Xdut a1 a2 b1 c1 d1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a2111oi_1"), std::string::npos);
    // no absolute path, so copies of the project render the same text
    EXPECT_EQ(deck.find("\"/"), std::string::npos);
    EXPECT_NE(deck.find(".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt"), std::string::npos);
}

TEST(Deck, UnknownPlaceholderFails) {
    EXPECT_THROW(fill_template("a {{nothing}} b", {{"cell", "x"}}), std::runtime_error);
    EXPECT_THROW(fill_template("a {{cell b", {{"cell", "x"}}), std::runtime_error);
    EXPECT_THROW(fill_template("a {{cell}} b", {{"cell", "x"}, {"gmin", "1e-18"}}), std::runtime_error);
    EXPECT_EQ(fill_template("a {{cell}} b {{cell}}", {{"cell", "x"}}), "a x b x");
}

TEST(Deck, EmptyPlanFails) {
    auto plan = canned_plan();
    plan.points.clear();
    EXPECT_THROW(render_leakage_deck(leakage_template(), plan), std::runtime_error);
}

TEST(Deck, HeldOutputHasItsSourceInEveryRow) {
    auto plan = canned_plan();
    plan.held = "Y";
    plan.label = "held";
    plan.points = {{0, 125, 1.6, 0.0}, {1, 125, 1.6, 0.0}, {1, 125, 1.6, 1.6}, {2, 125, 1.6, 0.282919345214}};
    auto deck = render_leakage_deck(leakage_template(), plan);
    EXPECT_NE(deck.find("\nVHOLD y 0 0\n"), std::string::npos) << deck;

    // a change of hold voltage starts a run, and the level keeps its twelve digits
    EXPECT_NE(deck.find("compose run_hold values (0) (1.6) (0.282919345214) (0.282919345214)"), std::string::npos);
    EXPECT_NE(deck.find("compose run_first values (0) (1) (2) (2)"), std::string::npos);
    EXPECT_NE(deck.find("alter VHOLD dc = hold\n"), std::string::npos);
    EXPECT_NE(deck.find("$&i(VVNB) $&i(VHOLD) $&i(VA1)"), std::string::npos);
    EXPECT_NE(deck.find("echo \"@@check $&point $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&i(VHOLD)\""),
              std::string::npos);
}

TEST(Deck, FreeOutputHasNoHoldingSource) {
    auto deck = render_leakage_deck(leakage_template(), canned_plan());
    EXPECT_EQ(deck.find("VHOLD"), std::string::npos);
    EXPECT_NE(deck.find("let level_mv0 = floor(v(y) * 1000)"), std::string::npos);
    EXPECT_NE(deck.find("$&i(VD1) $&level_mv0 $&level_rest0\""), std::string::npos);
}

TEST(Deck, HeldPinThatIsNoOutputFails) {
    auto plan = canned_plan();
    plan.held = "A1";
    EXPECT_THROW(render_leakage_deck(leakage_template(), plan), std::runtime_error);
}

TEST(Deck, NumbersParseWholeAndFinite) {
    double value = 0;
    EXPECT_TRUE(parse_number("-6.69403E-11", value));
    EXPECT_DOUBLE_EQ(value, -6.69403e-11);
    for (const char* bad : {"", "1.6x", "8.09367E-1l", "nan", "inf", "1e999"}) EXPECT_FALSE(parse_number(bad, value)) << bad;
    EXPECT_TRUE(printed_equal(1.60001, 1.6));
    EXPECT_FALSE(printed_equal(1.6001, 1.6));
    EXPECT_EQ(split_words("  @@row 0\t1  "), (std::vector<std::string>{"@@row", "0", "1"}));
    EXPECT_EQ(node_name("TE_B"), "te_b");
    EXPECT_EQ(deck_number(0.282919345214), "0.282919345214");
}
