#include "kit/kit.h"
#include "liberty/writer.h"
#include "playback/playback.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

const Corner hot{"tt_125C_1v60", "tt", 125, 1.6};

// ebufn_8 as the writer writes it, with values unequal in every state, near those of tt_125C_1v60 times scale
std::string written_buffer(double scale = 1.0) {
    liberty::CellView cell;
    cell.name = "sky130_fd_sc_hd__ebufn_8";
    cell.area_um2 = 26.2752;
    cell.inputs = {"A", "TE_B"};
    cell.outputs = {{"Z", "A", "TE_B"}};
    cell.loads = {{"A", {scale * 4.185e-15, scale * 4.185e-15}},
                  {"TE_B", {scale * 9.916e-15, scale * 9.914e-15}},
                  {"Z", {scale * 12.085e-15, scale * 11.754e-15}}};
    cell.states = {{"00", scale * 473e-12}, {"10", scale * 399e-12}, {"01", scale * 331e-12}, {"11", scale * 431e-12}};
    std::ostringstream out;
    liberty::write_library(out, {"plain", hot, "idle-nadir test"}, cell);
    return out.str();
}

std::filesystem::path written_file(const std::string& text) {
    auto file = run_folder() / "sky130_fd_sc_hd__ebufn_8.lib";
    write_text(file, text);
    return file;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the written file");
    return text.replace(at, from.size(), to);
}

// Line of the first occurrence of part, counting from 1
int line_of(const std::string& text, const std::string& part) {
    auto at = text.find(part);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

PlaybackDeck buffer_deck(const std::string& held) {
    PlaybackDeck deck;
    deck.cell = "sky130_fd_sc_hd__ebufn_8";
    deck.netlist = "plain";
    deck.corner = hot;
    deck.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    deck.netlist_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    deck.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    deck.inputs = {"A", "TE_B"};
    deck.held = held;
    deck.cases = held.empty() ? std::vector<PlaybackCase>{{0, 0.0}, {1, 0.0}}
                              : std::vector<PlaybackCase>{{3, 0.0}, {3, 1.6}};
    return deck;
}

std::string playback_template() { return read_text(source_dir() / "templates/playback.sp"); }

PlaybackTemplates playback_templates() {
    return {playback_template(), read_text(source_dir() / "templates/playback_capacitance.sp")};
}

}  // namespace

TEST(Playback, JustInsideAndPastHalfAPercent) {
    // 100 pW played back: 0.5 pW allowed, far above the 16 fW floor at 1.6 V
    EXPECT_FALSE(check_playback(100.49e-12, 100e-12, 1.6));
    EXPECT_FALSE(check_playback(99.51e-12, 100e-12, 1.6));
    EXPECT_TRUE(check_playback(100.51e-12, 100e-12, 1.6));
    EXPECT_TRUE(check_playback(99.49e-12, 100e-12, 1.6));
}

TEST(Playback, JustInsideAndPastTheFloor) {
    // 50 fW played back: 0.5% is 0.25 fW, so the floor of 1e-14 A times 1.95 V, 19.5 fW, holds
    EXPECT_FALSE(check_playback(50e-15 + 19.4e-15, 50e-15, 1.95));
    EXPECT_FALSE(check_playback(50e-15 - 19.4e-15, 50e-15, 1.95));
    EXPECT_TRUE(check_playback(50e-15 + 19.6e-15, 50e-15, 1.95));
    EXPECT_TRUE(check_playback(50e-15 - 19.6e-15, 50e-15, 1.95));
    EXPECT_TRUE(check_playback(NAN, 50e-15, 1.95));
}

TEST(Playback, ReadsWhatTheWriterWrote) {
    auto text = written_buffer();
    auto written = read_written_leakage(written_file(text));
    EXPECT_EQ(written.cell, "sky130_fd_sc_hd__ebufn_8");
    EXPECT_EQ(written.inputs, (std::vector<std::string>{"A", "TE_B"}));
    EXPECT_EQ(written.three_state_output, "Z");
    ASSERT_EQ(written.states.size(), 4u);
    EXPECT_NEAR(written.states[1].written_watt, 399e-12, 1e-18);
    EXPECT_EQ(written.states[1].when, "A&!TE_B");
    EXPECT_EQ(written.states[1].line, line_of(text, "when : \"A&!TE_B\""));
    EXPECT_FALSE(written.states[1].disabled);
    EXPECT_TRUE(written.states[2].disabled);
    EXPECT_TRUE(written.states[3].disabled);
    EXPECT_NEAR(written.cell_leakage_watt, 408.5e-12, 1e-18);
}

TEST(Playback, UnitScalesEveryValue) {
    auto text = replaced(written_buffer(), "leakage_power_unit : \"1pW\"", "leakage_power_unit : \"1nW\"");
    auto written = read_written_leakage(written_file(text));
    EXPECT_NEAR(written.states[1].written_watt, 399e-9, 1e-15);
    EXPECT_THROW(read_written_leakage(written_file(replaced(written_buffer(), "\"1pW\"", "\"1pA\""))), std::runtime_error);
}

TEST(Playback, StateCoveredTwiceOrNotAtAllFailsWithItsLine) {
    auto text = replaced(written_buffer(), "when : \"A&!TE_B\"", "when : \"!A&!TE_B\"");
    try {
        read_written_leakage(written_file(text));
        FAIL() << "a state covered twice was read";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find(fmt::format(".lib:{}:", line_of(text, "when : \"!A&!TE_B\"") + 5)), std::string::npos)
            << message;
        EXPECT_NE(message.find("covered by"), std::string::npos) << message;
    }
    // the same swap leaves state 1 without a group once the first copy goes
    auto uncovered = replaced(text, "when : \"!A&!TE_B\"", "when : \"!A&TE_B&!A\"");
    EXPECT_THROW(read_written_leakage(written_file(uncovered)), std::runtime_error);
}

TEST(Playback, GarbledWhenFailsWithItsLine) {
    auto text = replaced(written_buffer(), "when : \"A&TE_B\"", "when : \"A&&TE_B\"");
    try {
        read_written_leakage(written_file(text));
        FAIL() << "a garbled when was read";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(fmt::format(".lib:{}:", line_of(text, "A&&TE_B"))), std::string::npos)
            << error.what();
    }
    EXPECT_THROW(read_written_leakage(written_file(replaced(written_buffer(), "when : \"A&TE_B\"", "when : \"A&OE\""))),
                 std::runtime_error);
}

TEST(Playback, MissingFileAndMissingValueFail) {
    EXPECT_THROW(read_written_leakage(run_folder() / "none.lib"), std::runtime_error);
    EXPECT_THROW(read_written_leakage(written_file(replaced(written_buffer(), "value : 399.0000;", "value : 0;"))),
                 std::runtime_error);
    EXPECT_THROW(read_written_leakage(written_file(replaced(written_buffer(), "cell_leakage_power", "cell_footprint"))),
                 std::runtime_error);
}

TEST(Playback, DeckSetsEachCaseAndCountsTheHoldingSource) {
    auto free = render_playback_deck(playback_template(), buffer_deck(""));
    EXPECT_NE(free.find("Xplay a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_8"), std::string::npos) << free;
    EXPECT_NE(free.find("* case 1, state 1\nalter VA dc = 1.6\nalter VTE_B dc = 0\nop\n"), std::string::npos);
    EXPECT_NE(free.find(".temp 125\n"), std::string::npos);
    EXPECT_EQ(free.find("VHOLD"), std::string::npos);

    auto held = render_playback_deck(playback_template(), buffer_deck("Z"));
    EXPECT_NE(held.find("\nVHOLD z 0 0\n"), std::string::npos);
    EXPECT_NE(held.find("alter VHOLD dc = 1.6\nop\nlet power = -(1.6 * (i(VVPWR) + i(VVPB)) + 1.6 * i(VHOLD))"),
              std::string::npos) << held;
    EXPECT_EQ(held.find("\"/"), std::string::npos);
}

TEST(Playback, OutputMissingACaseOrWithAnUnknownLineFails) {
    auto deck = buffer_deck("");
    std::string good = "\nCircuit: * Idle-Nadir playback\n\n@@case 0 4.73e-10\n@@case 1 3.99e-10\n@@done 2\n";
    auto powers = parse_playback_output(good, deck, patterns());
    ASSERT_EQ(powers.size(), 2u);
    EXPECT_DOUBLE_EQ(powers[1], 3.99e-10);
    EXPECT_THROW(parse_playback_output(replaced(good, "@@case 1 3.99e-10\n", ""), deck, patterns()), std::runtime_error);
    EXPECT_THROW(parse_playback_output(replaced(good, "3.99e-10", "3.99e-1O"), deck, patterns()), std::runtime_error);
    EXPECT_THROW(parse_playback_output(replaced(good, "@@done 2\n", ""), deck, patterns()), std::runtime_error);
    EXPECT_THROW(parse_playback_output(replaced(good, "@@done", "Error: unknown thing\n@@done"), deck, patterns()),
                 std::runtime_error);
    EXPECT_THROW(parse_playback_output(replaced(good, "@@done", "Warning: singular matrix:  check node z\n@@done"),
                                       deck, patterns()),
                 std::runtime_error);
}

// A real playback of ebufn_8 at tt, 125 C and 1.60 V. Leakage within 0.25% of the measured values and
// the capacitance measured in the standby job pass, and the same values 2% low all miss. The disabled state
// with A high plays back at the larger held value, 431.921 pW with Z at 0 V.
TEST(RealSession, PlaybackOfWrongValuesMissesEveryOne) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto file = folder / "sky130_fd_sc_hd__ebufn_8.lib";
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    NetlistFile plain{"plain", kit.hd_netlist(), kit.deck_path(kit.hd_netlist())};
    write_text(file, written_buffer());
    auto near = play_back(file, kit, plain, hot, playback_templates(), patterns(), runner);
    EXPECT_TRUE(near.misses.empty()) << near.misses[0];

    write_text(file, written_buffer(0.98));
    auto result = play_back(file, kit, plain, hot, playback_templates(), patterns(), runner);
    // four states, the mean, three capacitances, and Z's rise and fall
    EXPECT_EQ(result.values, 10u);
    ASSERT_EQ(result.misses.size(), 10u);
    EXPECT_NE(result.misses[3].find("when \"A&TE_B\", held: written 422.38 pW, played back 431.9"), std::string::npos)
        << result.misses[3];
    EXPECT_NE(result.misses[4].find("cell_leakage_power"), std::string::npos);
    EXPECT_NE(result.misses[9].find("fall_capacitance of Z: written 11.5189 fF, played back 11.7"), std::string::npos)
        << result.misses[9];
}

TEST(Playback, CapacitanceDeckRampsOnePinAndHoldsTheOthers) {
    CapacitanceDeck deck{buffer_deck(""), "", {{"A", 2}, {"TE_B", 1}}};
    deck.base.cases.clear();
    auto text = render_capacitance_playback(read_text(source_dir() / "templates/playback_capacitance.sp"), deck);
    EXPECT_NE(text.find("* case 0, A at side state 2\nalter @VTE_B[pulse] = [ 1.6 1.6 "), std::string::npos) << text;
    EXPECT_NE(text.find("alter @VA[pulse] = [ 0 1.6 2e-10 2e-09 2e-09 2e-09 1.64e-08 ]\ntran 2e-11 8.2e-09 0 2e-11\n"),
              std::string::npos) << text;
    EXPECT_NE(text.find("meas tran q_fall integ i(VTE_B) from=4.2e-09 to=8.2e-09"), std::string::npos);
    EXPECT_EQ(text.find("VZ "), std::string::npos);

    deck.driven_output = "Z";
    deck.cases = {{"Z", 3}};
    text = render_capacitance_playback(read_text(source_dir() / "templates/playback_capacitance.sp"), deck);
    EXPECT_NE(text.find("\nVZ z 0 pulse(0 0 0 1n 1n 1n 1)\n"), std::string::npos) << text;
}

TEST(Playback, CapacitanceOutputOfTheWrongSignOrShortFails) {
    CapacitanceDeck deck{buffer_deck(""), "", {{"A", 0}, {"A", 2}}};
    std::string good = "\nq_rise              =  -6.4e-15 from=  2.0e-10 to=  4.2e-09\n@@case 0 -6.4e-15 6.4e-15\n"
                       "@@case 1 -8e-15 8.16e-15\n@@done 2\n";
    auto farads = parse_capacitance_playback(good, deck, patterns());
    ASSERT_EQ(farads.size(), 2u);
    EXPECT_DOUBLE_EQ(farads[1].first, 5e-15);
    EXPECT_DOUBLE_EQ(farads[1].second, 5.1e-15);
    EXPECT_THROW(parse_capacitance_playback(replaced(good, "-8e-15 8.16e-15", "8e-15 8.16e-15"), deck, patterns()),
                 std::runtime_error);
    EXPECT_THROW(parse_capacitance_playback(replaced(good, "-8e-15 8.16e-15", "-8e-15 -8.16e-15"), deck, patterns()),
                 std::runtime_error);
    EXPECT_THROW(parse_capacitance_playback(replaced(good, "-8e-15 8.16e-15", "-8e-15"), deck, patterns()),
                 std::runtime_error);
    EXPECT_THROW(parse_capacitance_playback(replaced(good, "@@case 1 -8e-15 8.16e-15\n", ""), deck, patterns()),
                 std::runtime_error);
}

// gmin ladder of the playback decks

namespace {

// The output of a deck of cases with the given powers; a case in `failing` prints a failed gmin stepping first
std::string case_output(const std::vector<double>& powers, const std::set<std::size_t>& failing) {
    std::string text = "Note: Compatibility modes selected: hs a\n";
    for (std::size_t i = 0; i < powers.size(); ++i) {
        text += "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n";
        if (failing.count(i))
            text += "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n";
        text += fmt::format("@@case {} {:g}\n", i, powers[i]);
    }
    return text + fmt::format("@@done {}\n", powers.size());
}

}  // namespace

TEST(PlaybackLadder, CaseSolvedAtThirdStepTakesThatValue) {
    // case 2 of four fails at 1e-18 and 1e-17 S and converges at 1e-16 S
    std::vector<std::pair<double, std::vector<std::size_t>>> asked;
    std::vector<std::string> names;
    auto render = [&](const std::vector<std::size_t>& cases, double gmin) {
        asked.emplace_back(gmin, cases);
        return fmt::format("{:g}", gmin);
    };
    auto runner = [&](const std::string& name, const std::string& deck) {
        names.push_back(name);
        double gmin = std::stod(deck);
        if (gmin == 1e-18) return case_output({1e-13, 2e-13, 9e-13, 4e-13}, {2});
        return case_output({3e-13}, gmin < 1e-16 ? std::set<std::size_t>{0} : std::set<std::size_t>{});
    };
    auto rows = laddered_rows(4, 1, render, runner, "stem", patterns(), "playback of a case");
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[0][0], 1e-13);
    EXPECT_EQ(rows[2][0], 3e-13);
    EXPECT_EQ(rows[3][0], 4e-13);
    ASSERT_EQ(asked.size(), 3u);
    EXPECT_EQ(asked[0].second, (std::vector<std::size_t>{0, 1, 2, 3}));
    EXPECT_EQ(asked[1], (std::pair<double, std::vector<std::size_t>>{1e-17, {2}}));
    EXPECT_EQ(asked[2].first, 1e-16);
    EXPECT_EQ(names, (std::vector<std::string>{"stem.sp", "stem_gmin1e-17.sp", "stem_gmin1e-16.sp"}));
}

TEST(PlaybackLadder, CaseFailingAtEveryStepFailsByName) {
    int decks = 0;
    auto render = [](const std::vector<std::size_t>& cases, double) { return std::to_string(cases.size()); };
    auto runner = [&](const std::string&, const std::string& deck) {
        ++decks;
        return deck == "2" ? case_output({1e-13, 2e-13}, {1}) : case_output({2e-13}, {0});
    };
    try {
        laddered_rows(2, 1, render, runner, "stem", patterns(), "playback of a2111oi_1 at tt_n40C_1v95 (free)");
        FAIL() << "a case that never converged gave a row";
    } catch (const std::runtime_error& error) {
        std::string text = error.what();
        EXPECT_NE(text.find("playback of a2111oi_1 at tt_n40C_1v95 (free): 1 of 2 cases did not converge at any gmin\n"
                            "    case 1: gmin 1e-18: Warning: Dynamic gmin stepping failed;"),
                  std::string::npos) << text;
        EXPECT_NE(text.find("gmin 1e-15: Warning: Dynamic gmin stepping failed"), std::string::npos) << text;
    }
    EXPECT_EQ(decks, 4);
}

TEST(PlaybackLadder, UnknownLineFailsAtOnce) {
    int decks = 0;
    auto render = [](const std::vector<std::size_t>&, double) { return std::string(); };
    auto runner = [&](const std::string&, const std::string&) {
        ++decks;
        return "Error: no such vector power\n" + case_output({1e-13}, {});
    };
    EXPECT_THROW(laddered_rows(1, 1, render, runner, "stem", patterns(), "playback"), std::runtime_error);
    EXPECT_EQ(decks, 1);
}
