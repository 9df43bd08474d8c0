#include "leakage/measure.h"
#include "sim/deck.h"
#include "test_support.h"

#include <gtest/gtest.h>

using namespace idle_nadir;
using namespace idle_nadir::testing;

TEST(Deck, ComposeValuesBracketsEachAndRepeatsTheLast) {
    EXPECT_EQ(compose_values({125, -40}), "(125) (-40) (-40)");
    EXPECT_EQ(compose_values({1.95}), "(1.95) (1.95)");
    EXPECT_THROW(compose_values({}), std::runtime_error);
    EXPECT_TRUE(is_word("nfet_01v8"));
    EXPECT_FALSE(is_word("pfet 01v8"));
    EXPECT_FALSE(is_word(""));
}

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
    plan.points = {{0, 125, 1.6}, {1, 125, 1.6}, {2, 125, 1.6}};
    for (double hold : {0.0, 1.6}) {
        plan.points.push_back({1, 125, 1.6, hold, "held"});
        plan.points.push_back({2, 125, 1.6, hold, "held"});
    }
    plan.points.push_back({1, 125, 1.6, 0.0, "forced", 1});
    plan.points.push_back({2, 125, 1.6, 0.0, "forced", 2});
    auto deck = render_leakage_deck(leakage_template(), plan);
    EXPECT_NE(deck.find("\nVHOLD hold_node 0 0\nRHOLD hold_node y 1e30\n"), std::string::npos) << deck;

    // a change of condition or hold voltage starts a run, and a forced run names its first free point
    EXPECT_NE(deck.find("compose run_mode values (0) (1) (1) (2) (2)"), std::string::npos);
    EXPECT_NE(deck.find("compose run_hold values (0) (0) (1.6) (0) (0)"), std::string::npos);
    EXPECT_NE(deck.find("compose run_source values (-1) (-1) (-1) (1) (1)"), std::string::npos);
    EXPECT_NE(deck.find("compose run_first values (0) (1) (1) (1) (1)"), std::string::npos);
    EXPECT_NE(deck.find("let floating_level = vector(9) * 0\n"), std::string::npos);
    EXPECT_NE(deck.find("let hold_level = floating_level[run_source[run] + state - run_first[run]]\n"), std::string::npos);
    EXPECT_NE(deck.find("let floating_level[point] = v(y)\n"), std::string::npos);
    EXPECT_NE(deck.find("alter VHOLD dc = hold_level\n"), std::string::npos);
    EXPECT_NE(deck.find("$&i(VVNB) $&i(VHOLD) $&i(VA1)"), std::string::npos);
    EXPECT_NE(deck.find("echo \"@@check $&point $&i(VVPWR) $&i(VVPB) $&i(VVGND) $&i(VVNB) $&i(VHOLD)\""),
              std::string::npos);
}

TEST(Deck, ForcedPointNeedsItsFreePointBeforeIt) {
    auto plan = canned_plan();
    plan.held = "Y";
    plan.points = {{1, 125, 1.6}, {1, 125, 1.6, 0.0, "forced", 0}};
    EXPECT_NO_THROW(render_leakage_deck(leakage_template(), plan));

    auto after = plan;
    after.points = {{1, 125, 1.6, 0.0, "forced", 1}, {1, 125, 1.6}};
    EXPECT_THROW(render_leakage_deck(leakage_template(), after), std::runtime_error);

    auto other_state = plan;
    other_state.points[0].state = 2;
    EXPECT_THROW(render_leakage_deck(leakage_template(), other_state), std::runtime_error);

    auto other_corner = plan;
    other_corner.points[0].temperature = -40;
    EXPECT_THROW(render_leakage_deck(leakage_template(), other_corner), std::runtime_error);

    auto unheld = plan;
    unheld.held.clear();
    EXPECT_THROW(render_leakage_deck(leakage_template(), unheld), std::runtime_error);

    auto unknown = plan;
    unknown.points[1].condition = "tied";
    EXPECT_THROW(render_leakage_deck(leakage_template(), unknown), std::runtime_error);
}

TEST(Deck, PortNamedLikeAScriptVectorFails) {
    // after an op, the node vector of such a port would stand in for the script's own
    auto plan = canned_plan();
    EXPECT_NO_THROW(render_leakage_deck(leakage_template(), plan));
    for (const char* port : {"STATE", "Supply", "temperature"}) {
        auto clash = plan;
        clash.ports.push_back(port);
        EXPECT_THROW(render_leakage_deck(leakage_template(), clash), std::runtime_error) << port;
    }
}

TEST(Deck, RetriesFollowTheFirstGmin) {
    auto plan = ladder_session(canned_plan(), 1);
    auto deck = render_leakage_deck(leakage_template(), plan);
    EXPECT_NE(deck.find(".option gmin=1e-17 itl1=500\n"), std::string::npos);
    EXPECT_NE(deck.find("compose attempt_gmin values (1e-17) (1e-16) (1e-15) (1e-15)\n"), std::string::npos);
    EXPECT_NE(deck.find("let attempts = 3\n"), std::string::npos);
    EXPECT_THROW(ladder_session(canned_plan(), 4), std::runtime_error);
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
