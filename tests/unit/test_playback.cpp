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
const Corner cold{"tt_n40C_1v95", "tt", -40, 1.95};

// ebufn_8 as the writer writes it, with values unequal in every state, near those of tt_125C_1v60 times scale
std::string written_buffer(double scale = 1.0, const Corner& corner = hot) {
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
    liberty::write_library(out, {"plain", corner, "idle-nadir test", ""}, cell);
    return out.str();
}

std::filesystem::path written_file(const std::string& text) {
    auto file = run_folder() / "sky130_fd_sc_hd__ebufn_8.lib";
    write_text(file, text);
    return file;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

// Line of the first occurrence of part, counting from 1
int line_of(const std::string& text, const std::string& part) {
    auto at = text.find(part);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

PlaybackBench buffer_bench() {
    PlaybackBench bench;
    bench.cell = "sky130_fd_sc_hd__ebufn_8";
    bench.netlist = "plain";
    bench.process = "tt";
    bench.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    bench.netlist_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    bench.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    bench.inputs = {"A", "TE_B"};
    bench.corners = {hot, cold};
    return bench;
}

// The free states 0 and 1 at 125 C, and state 3 held at both rails at -40 C
LeakageDeck buffer_deck() {
    return {buffer_bench(), "Z", {{0, 0, false, 0.0}, {0, 1, false, 0.0}, {1, 3, true, 0.0}, {1, 3, true, 1.95}},
            gmin_ladder()};
}

std::string playback_template() { return read_text(source_dir() / "templates/playback.sp"); }
std::string capacitance_playback_template() { return read_text(source_dir() / "templates/playback_capacitance.sp"); }

PlaybackTemplates playback_templates() { return {playback_template(), capacitance_playback_template()}; }

std::vector<std::vector<double>> labels_of(const LeakageDeck& deck) {
    std::vector<std::vector<double>> labels;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) labels.push_back(leakage_labels(deck, i));
    return labels;
}

// A deck's output as ngspice prints it, every case solved at gmin with the given values
std::string deck_output(const std::vector<std::vector<double>>& labels, const std::vector<std::vector<double>>& rows,
                        double gmin = 1e-18) {
    std::string text = "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * Idle-Nadir playback\n\n";
    for (std::size_t i = 0; i < rows.size(); ++i) {
        text += fmt::format("@@start {}\nDoing analysis at TEMP = {:f} and TNOM = 27.000000\n\n", i, labels[i][0]);
        text += fmt::format("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1\n@@row {}", i);
        for (double label : labels[i]) text += fmt::format(" {:g}", label);
        text += fmt::format(" {:G}", gmin);
        for (double value : rows[i]) text += fmt::format(" {:.6G}", value);
        text += fmt::format("\n@@end {}\n", i);
    }
    return text + fmt::format("@@done {}\nngspice-45 done\n", rows.size());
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

// A value written as the floor, 16 fW at 1.60 V, is an upper bound: a direct run at or below zero meets it,
// and one above it by just past the floor misses
TEST(Playback, FloorBoundJustInsideAndPastItsAllowance) {
    EXPECT_TRUE(written_as_floor(16e-15, 1.6));
    EXPECT_TRUE(written_as_floor(16.001e-15, 1.6));
    EXPECT_FALSE(written_as_floor(16.01e-15, 1.6));
    EXPECT_FALSE(written_as_floor(15.99e-15, 1.6));

    EXPECT_FALSE(check_playback_bound(16e-15, -1.68e-15, 1.6));
    EXPECT_FALSE(check_playback_bound(16e-15, 31.9e-15, 1.6));
    EXPECT_TRUE(check_playback_bound(16e-15, 32.1e-15, 1.6));
    EXPECT_TRUE(check_playback_bound(16e-15, std::nan(""), 1.6));

    // the same pair judged as a value misses, so only a written floor is judged as a bound
    EXPECT_TRUE(check_playback(16e-15, -1.68e-15, 1.6));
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
    const auto none = std::string::npos;
    auto text = render_leakage_playback(playback_template(), buffer_deck());
    EXPECT_NE(text.find("\nXplay a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_8\n"), none) << text;
    EXPECT_NE(text.find("\nVHOLD hold 0 0\nRHOLD hold z 1e30\n"), none);
    EXPECT_NE(text.find("set dyngmin\noptran 1 1 0 0 10u 0\n"), none);

    // one run for each corner, and every case's state and hold
    EXPECT_NE(text.find("compose run_temp values (125) (-40) (-40)\ncompose run_vdd values (1.6) (1.95) (1.95)\n"
                        "compose run_last values (1) (3) (3)\n"),
              none) << text;
    EXPECT_NE(text.find("compose case_state values (0) (1) (3) (3) (3)\ncompose case_held values (0) (0) (1) (1) (1)\n"
                        "compose case_hold values (0) (0) (0) (1.95) (1.95)\n"),
              none);
    EXPECT_NE(text.find("compose ladder values (1e-18) (1e-17) (1e-16) (1e-15) (1e-15)\nlet runs = 2\nlet steps = 4\n"), none);
    EXPECT_NE(text.find("      let level = floor(state / 2) % 2 * supply\n      alter VTE_B dc = $&level\n"), none);
    EXPECT_NE(text.find("      if held > 0\n        alter RHOLD = 10\n      else\n        alter RHOLD = 1e30\n      end\n"
                        "      alter VHOLD dc = hold_level\n      option gmin = $&step_gmin\n      op\n"),
              none);
    EXPECT_NE(text.find("let power = -(supply * (i(VVPWR) + i(VVPB)) + hold_level * i(VHOLD))\n"), none);
    EXPECT_NE(text.find("echo \"@@row $&number $&temperature $&supply $&state $&held $&hold_level $&step_gmin $&power\"\n"), none);
    EXPECT_EQ(text.find("\"/"), none);

    // a cell with no three-state output has no holding source, and a fresh deck climbs from its own step
    auto free = buffer_deck();
    free.three_state.clear();
    free.cases.resize(2);
    free.ladder = {1e-16, 1e-15};
    text = render_leakage_playback(playback_template(), free);
    EXPECT_EQ(text.find("HOLD"), none) << text;
    EXPECT_NE(text.find("let power = -(supply * (i(VVPWR) + i(VVPB)))\n"), none);
    EXPECT_NE(text.find(".option gmin=1e-16 itl1=500\n"), none);
    EXPECT_NE(text.find("compose ladder values (1e-16) (1e-15) (1e-15)\nlet runs = 1\nlet steps = 2\n"), none);

    free.cases = buffer_deck().cases;
    EXPECT_THROW(render_leakage_playback(playback_template(), free), std::runtime_error);

    // ngspice would print the node's voltage where the script prints its vector of that name
    auto clash = buffer_deck();
    clash.bench.ports.push_back("STATE");
    EXPECT_THROW(render_leakage_playback(playback_template(), clash), std::runtime_error);
}

namespace {

// The text without the whole line that starts with start
std::string without_line(const std::string& text, const std::string& start) {
    auto at = text.find("\n" + start);
    if (at == std::string::npos) throw std::logic_error("no line '" + start + "' in the text");
    return text.substr(0, at + 1) + text.substr(text.find('\n', at + 1) + 1);
}

std::string line_starting(const std::string& text, const std::string& start) {
    auto at = text.find("\n" + start) + 1;
    return text.substr(at, text.find('\n', at) - at);
}

}  // namespace

TEST(Playback, OutputMissingACaseOrWithAnUnknownLineFails) {
    auto labels = labels_of(buffer_deck());
    auto good = deck_output(labels, {{4.73e-10}, {3.99e-10}, {4.31e-11}, {2.23e-11}});
    auto read = [&](const std::string& text) { return read_case_rows(text, labels, 1, gmin_ladder(), patterns(), "playback"); };
    auto readings = read(good);
    ASSERT_EQ(readings.size(), 4u);
    EXPECT_DOUBLE_EQ(readings[1].row.at(0), 3.99e-10);
    EXPECT_EQ(readings[3].gmin, 1e-18);
    for (const auto& reading : readings) EXPECT_TRUE(reading.reasons.empty());

    // A case without its row, with a garbled one, with no block at all or with an unknown line fails alone
    auto only_case_fails = [&](const std::string& text, std::size_t index, const std::string& why) {
        auto got = read(text);
        for (std::size_t i = 0; i < got.size(); ++i) {
            EXPECT_EQ(got[i].broken, i == index) << i;
            EXPECT_EQ(got[i].row.empty(), i == index) << i;
        }
        ASSERT_EQ(got[index].reasons.size(), 1u);
        EXPECT_NE(got[index].reasons[0].find(why), std::string::npos) << got[index].reasons[0];
    };
    only_case_fails(without_line(good, "@@row 1 "), 1, "no row");
    only_case_fails(replaced(good, "3.99E-10", "3.99E-1O"), 1, "garbled row '@@row 1 125 1.6 1 0 0 1E-18 3.99E-1O'");
    only_case_fails(without_line(without_line(good, "@@end 1"), "@@row 1 "), 1, "no end marker before case 2");
    auto block = good.substr(good.find("@@start 1\n"), good.find("@@start 2\n") - good.find("@@start 1\n"));
    only_case_fails(replaced(good, block, ""), 1, "no output; case 2 follows case 0");
    only_case_fails(replaced(good, "@@row 2 ", "Error: unknown thing\n@@row 2 "), 2, "no known pattern");

    // a line that belongs to no case, or a missing end, fails the deck
    EXPECT_THROW(read(without_line(good, "@@done")), DeckError);
    EXPECT_THROW(read(replaced(good, "@@done", "Error: unknown thing\n@@done")), DeckError);
    EXPECT_THROW(read(replaced(good, "@@done", "Warning: singular matrix:  check node z\n@@done")), DeckError);
    EXPECT_THROW(read(replaced(good, "@@done 4", "@@done 3")), DeckError);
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
    auto near = play_back({{file, hot}}, kit, plain, playback_templates(), patterns(), runner);
    ASSERT_EQ(near.size(), 1u);
    EXPECT_TRUE(near[0].misses.empty()) << near[0].misses[0];

    write_text(file, written_buffer(0.98));
    auto result = play_back({{file, hot}}, kit, plain, playback_templates(), patterns(), runner).at(0);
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
    const auto none = std::string::npos;
    CapacitanceDeck deck{buffer_bench(), "Z", {{0, "A", 2}, {0, "TE_B", 1}, {1, "A", 0}}, 1e-18};
    auto text = render_capacitance_playback(capacitance_playback_template(), deck);
    EXPECT_NE(text.find("* tt_125C_1v60\nset temp = 125\nalter VVPWR dc = 1.6\nalter VVPB dc = 1.6\n"
                        "* case 0, A at side state 2\necho \"@@start 0\"\nalter @VTE_B[pulse] = [ 1.6 1.6 "),
              none) << text;
    EXPECT_NE(text.find("alter @VA[pulse] = [ 0 1.6 2e-10 2e-09 2e-09 2e-09 1.64e-08 ]\ntran 2e-11 8.2e-09 0 2e-11\n"), none);
    EXPECT_NE(text.find("meas tran q_fall integ i(VTE_B) from=4.2e-09 to=8.2e-09"), none);
    EXPECT_NE(text.find("echo \"@@row 1 125 1.6 1 1 1e-18 $&q_rise $&q_fall\"\necho \"@@end 1\"\ndestroy all\n"), none);
    EXPECT_NE(text.find("* tt_n40C_1v95\nset temp = -40\nalter VVPWR dc = 1.95\nalter VVPB dc = 1.95\n* case 2,"), none);
    // no output case, so no output bench
    EXPECT_EQ(text.find("VZ_"), none);

    // the three-state output is driven on a bench of its own, which rests in its first case's state meanwhile
    deck.cases.push_back({0, "Z", 3});
    text = render_capacitance_playback(capacitance_playback_template(), deck);
    EXPECT_NE(text.find("\nVZ_Z z_z 0 pulse(0 0 0 1n 1n 1n 1)\n"), none) << text;
    EXPECT_NE(text.find("\nXplay_z z_a z_te_b vgnd vnb vpb vpwr z_z sky130_fd_sc_hd__ebufn_8\n"), none);
    EXPECT_NE(text.find("alter @VTE_B[pulse] = [ 1.6 1.6 2e-10 2e-09 2e-09 2e-09 1.64e-08 ]\n"
                        "alter @VZ_A[pulse] = [ 1.6 1.6 2e-10 2e-09 2e-09 2e-09 1.64e-08 ]\n"
                        "alter @VZ_TE_B[pulse] = [ 1.6 1.6 2e-10 2e-09 2e-09 2e-09 1.64e-08 ]\n"
                        "alter @VZ_Z[pulse] = [ 0 0 2e-10 2e-09 2e-09 2e-09 1.64e-08 ]\n"
                        "alter @VA[pulse] = [ 0 1.6 "),
              none);
    EXPECT_NE(text.find("* case 3, Z at side state 3\necho \"@@start 3\"\nalter @VA[pulse] = [ 1.6 1.6 "), none);
    EXPECT_NE(text.find("alter @VZ_Z[pulse] = [ 0 1.6 2e-10 2e-09 2e-09 2e-09 1.64e-08 ]\ntran "), none);
    EXPECT_NE(text.find("echo \"@@row 3 125 1.6 2 3 1e-18 $&q_rise $&q_fall\""), none);
}

TEST(Playback, CapacitanceOutputOfTheWrongSignOrShortFails) {
    CapacitanceDeck deck{buffer_bench(), "", {{0, "A", 0}, {0, "A", 2}}, 1e-18};
    std::vector<std::vector<double>> labels{capacitance_labels(deck, 0), capacitance_labels(deck, 1)};
    auto good = replaced(deck_output(labels, {{-6.4e-15, 6.4e-15}, {-8e-15, 8.16e-15}}), "@@row 0",
                         "q_rise              =  -6.4e-15 from=  2.0e-10 to=  4.2e-09\n@@row 0");
    auto read = [&](const std::string& text) {
        return read_case_rows(text, labels, 2, {1e-18}, patterns(), "capacitance playback");
    };
    auto readings = read(good);
    ASSERT_EQ(readings.size(), 2u);
    auto farads = capacitance_of_charges(readings[1].row, 1.6);
    EXPECT_DOUBLE_EQ(farads.first, 5e-15);
    EXPECT_DOUBLE_EQ(farads.second, 5.1e-15);
    EXPECT_THROW(capacitance_of_charges({8e-15, 8.16e-15}, 1.6), std::runtime_error);
    EXPECT_THROW(capacitance_of_charges({-8e-15, -8.16e-15}, 1.6), std::runtime_error);
    EXPECT_TRUE(read(replaced(good, "-8E-15 8.16E-15", "-8E-15"))[1].broken);
    EXPECT_TRUE(read(without_line(good, "@@row 1 "))[1].broken);
    EXPECT_FALSE(read(without_line(good, "@@row 1 "))[0].broken);
    // a deck that does not climb the ladder in itself takes no retry
    EXPECT_TRUE(read(replaced(good, "@@row 1 ", "@@retry 1 1E-17\n@@row 1 "))[1].broken);
}

// Grouped decks: ebufn_8 written at 125 C and 1.60 V and at -40 C and 1.95 V, played back from one
// leakage deck and one capacitance deck

namespace {

struct BufferGroup {
    PlaybackGroup group;
    std::string leakage;       // output that gives every written value back
    std::string capacitance;
};

// Each case prints the written value, and a state held at the supply half of it, so that the value held
// at 0 V is the larger
BufferGroup buffer_group() {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    NetlistFile plain{"plain", kit.hd_netlist(), kit.deck_path(kit.hd_netlist())};
    std::vector<std::pair<std::filesystem::path, Corner>> files;
    for (const auto& [corner, scale] : {std::pair{hot, 1.0}, std::pair{cold, 0.1}}) {
        auto file = folder / corner.name / "sky130_fd_sc_hd__ebufn_8.lib";
        std::filesystem::create_directories(file.parent_path());
        write_text(file, written_buffer(scale, corner));
        files.emplace_back(file, corner);
    }
    BufferGroup buffer{plan_playback(files, kit, plain), "", ""};
    const auto& group = buffer.group;

    std::vector<std::vector<double>> labels, rows;
    for (std::size_t i = 0; i < group.leakage.cases.size(); ++i) {
        const auto& entry = group.leakage.cases[i];
        double watt = group.written[entry.corner].states[entry.state].written_watt;
        labels.push_back(leakage_labels(group.leakage, i));
        rows.push_back({entry.hold_voltage > 0 ? watt / 2 : watt});
    }
    buffer.leakage = deck_output(labels, rows);

    labels.clear();
    rows.clear();
    for (std::size_t i = 0; i < group.capacitance.cases.size(); ++i) {
        const auto& entry = group.capacitance.cases[i];
        double voltage = group.capacitance.bench.corners[entry.corner].voltage;
        for (const auto& load : group.written[entry.corner].loads) {
            if (load.pin != entry.pin) continue;
            labels.push_back(capacitance_labels(group.capacitance, i));
            rows.push_back({-(load.rise_farad > 0 ? load.rise_farad : load.farad) * voltage,
                            (load.fall_farad > 0 ? load.fall_farad : load.farad) * voltage});
        }
    }
    buffer.capacitance = deck_output(labels, rows);
    return buffer;
}

std::vector<PlaybackResult> judged(const BufferGroup& buffer, const std::string& leakage, const std::string& capacitance) {
    auto answer = [](const std::string& text) {
        return [text](const std::string&, const std::string&) { return text; };
    };
    return judge_playback(buffer.group, play_leakage(buffer.group, playback_template(), patterns(), answer(leakage)),
                          play_capacitance(buffer.group, capacitance_playback_template(), patterns(), answer(capacitance)));
}

// Misses that name the file, its corner and what
::testing::AssertionResult misses_by_name(const PlaybackResult& result, const std::vector<std::string>& whats,
                                          const std::string& corner) {
    if (result.misses.size() != whats.size())
        return ::testing::AssertionFailure() << result.misses.size() << " misses where " << whats.size() << " are due";
    for (std::size_t i = 0; i < whats.size(); ++i) {
        const auto& miss = result.misses[i];
        if (miss.rfind(result.file + ":", 0) != 0 || miss.find(whats[i] + ": not played back at " + corner + ": ") == std::string::npos)
            return ::testing::AssertionFailure() << "miss " << i << " is '" << miss << "'";
    }
    return ::testing::AssertionSuccess();
}

}  // namespace

TEST(PlaybackGroup, EveryCornerOfTheGroupIsJudged) {
    auto buffer = buffer_group();
    ASSERT_EQ(buffer.group.leakage.cases.size(), 12u);
    ASSERT_EQ(buffer.group.capacitance.cases.size(), 12u);
    auto results = judged(buffer, buffer.leakage, buffer.capacitance);
    ASSERT_EQ(results.size(), 2u);
    for (const auto& result : results) {
        EXPECT_EQ(result.values, 10u);
        EXPECT_TRUE(result.misses.empty()) << result.misses[0];
    }
    EXPECT_NE(results[1].file.find("tt_n40C_1v95"), std::string::npos);
}

TEST(PlaybackGroup, MissingRowFailsThatCornerByName) {
    auto buffer = buffer_group();
    // state 1 at -40 C is leakage case 7, and TE_B's first side state there capacitance case 8
    auto results = judged(buffer, without_line(buffer.leakage, "@@row 7 -40 1.95 1 "),
                          without_line(buffer.capacitance, "@@row 8 -40 1.95 1 0 "));
    ASSERT_EQ(results.size(), 2u);
    EXPECT_TRUE(results[0].misses.empty()) << results[0].misses[0];
    EXPECT_EQ(results[0].values, 10u);
    EXPECT_EQ(results[1].values, 10u);
    EXPECT_TRUE(misses_by_name(results[1], {"when \"A&!TE_B\"", "cell_leakage_power", "capacitance of TE_B"}, "tt_n40C_1v95"));
    EXPECT_NE(results[1].misses[0].find("case 7, state 1: output line"), std::string::npos) << results[1].misses[0];
    EXPECT_NE(results[1].misses[0].find("no row"), std::string::npos);
    auto line = line_of(written_buffer(0.1, cold), "when : \"A&!TE_B\"");
    EXPECT_EQ(results[1].misses[0].rfind(fmt::format("{}:{}: ", results[1].file, line), 0), 0u) << results[1].misses[0];
}

TEST(PlaybackGroup, GarbledRowFailsThatCornerByName) {
    auto buffer = buffer_group();
    auto row = line_starting(buffer.leakage, "@@row 7 ");
    auto results = judged(buffer, replaced(buffer.leakage, row, replaced(row, "E-11", "E-1l")), buffer.capacitance);
    EXPECT_TRUE(results[0].misses.empty()) << results[0].misses[0];
    EXPECT_TRUE(misses_by_name(results[1], {"when \"A&!TE_B\"", "cell_leakage_power"}, "tt_n40C_1v95"));
    EXPECT_NE(results[1].misses[0].find("garbled row"), std::string::npos) << results[1].misses[0];

    // a row cut short, and a held row that names the other rail
    row = line_starting(buffer.leakage, "@@row 11 ");
    results = judged(buffer, replaced(buffer.leakage, row, row.substr(0, row.rfind(' '))), buffer.capacitance);
    EXPECT_TRUE(results[0].misses.empty()) << results[0].misses[0];
    EXPECT_TRUE(misses_by_name(results[1], {"when \"A&TE_B\", held", "cell_leakage_power"}, "tt_n40C_1v95"));
    EXPECT_NE(results[1].misses[0].find("case 11, state 3 held at 1.95 V"), std::string::npos) << results[1].misses[0];
    results = judged(buffer, replaced(buffer.leakage, row, replaced(row, " 1 1.95 ", " 1 0 ")), buffer.capacitance);
    EXPECT_TRUE(misses_by_name(results[1], {"when \"A&TE_B\", held", "cell_leakage_power"}, "tt_n40C_1v95"));
    EXPECT_NE(results[1].misses[0].find("is not case 11"), std::string::npos) << results[1].misses[0];
}

TEST(PlaybackGroup, CornersInSwappedOrderFail) {
    auto buffer = buffer_group();
    // state 0 at 125 C is case 0 and at -40 C case 6
    auto hot_row = line_starting(buffer.leakage, "@@row 0 "), cold_row = line_starting(buffer.leakage, "@@row 6 ");
    auto swapped = replaced(replaced(buffer.leakage, hot_row, "SWAP"), cold_row, hot_row);
    auto results = judged(buffer, replaced(swapped, "SWAP", cold_row), buffer.capacitance);
    EXPECT_TRUE(misses_by_name(results[0], {"when \"!A&!TE_B\"", "cell_leakage_power"}, "tt_125C_1v60"));
    EXPECT_TRUE(misses_by_name(results[1], {"when \"!A&!TE_B\"", "cell_leakage_power"}, "tt_n40C_1v95"));

    // the same with each row renumbered to fit its place: its corner still gives it away
    auto renumbered = replaced(replaced(swapped, "SWAP", replaced(cold_row, "@@row 6 ", "@@row 0 ")), hot_row,
                               replaced(hot_row, "@@row 0 ", "@@row 6 "));
    results = judged(buffer, renumbered, buffer.capacitance);
    EXPECT_TRUE(misses_by_name(results[0], {"when \"!A&!TE_B\"", "cell_leakage_power"}, "tt_125C_1v60"));
    EXPECT_TRUE(misses_by_name(results[1], {"when \"!A&!TE_B\"", "cell_leakage_power"}, "tt_n40C_1v95"));
    EXPECT_NE(results[0].misses[0].find("is not case 0 (125 1.6 0 0 0)"), std::string::npos) << results[0].misses[0];

    // and so do two corners' blocks in swapped order
    auto first = buffer.leakage.find("@@start 0\n"), second = buffer.leakage.find("@@start 1\n");
    auto moved = buffer.leakage.substr(first, second - first);
    auto out_of_order = replaced(replaced(buffer.leakage, moved, ""), "@@start 7\n", moved + "@@start 7\n");
    results = judged(buffer, out_of_order, buffer.capacitance);
    EXPECT_FALSE(results[0].misses.empty());
    EXPECT_FALSE(results[1].misses.empty());
}

// The committed deck of a2111oi_1 extracted at tt, as playback renders it, and its real output. Five states
// at -40 C and 1.95 V find no operating point at 1e-18 S and are solved again in the deck at 1e-17 S.
TEST(Playback, CasesRetriedInARealDeckTakeTheNextStep) {
    PlaybackBench bench;
    bench.cell = "sky130_fd_sc_hd__a2111oi_1";
    bench.netlist = "extracted";
    bench.process = "tt";
    bench.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    bench.netlist_file = "../../../extracted/sky130_fd_sc_hd__a2111oi_1.spice";
    bench.ports = {"VNB", "VPWR", "VGND", "VPB", "D1", "C1", "B1", "A1", "Y", "A2"};
    bench.inputs = {"A1", "A2", "B1", "C1", "D1"};
    bench.corners = {hot, cold};
    LeakageDeck deck{bench, "", {}, gmin_ladder()};
    for (std::size_t corner = 0; corner < 2; ++corner)
        for (unsigned state = 0; state < 32; ++state) deck.cases.push_back({corner, state, false, 0.0});

    // the canned output belongs to this deck; a template change must renew both
    auto text = render_leakage_playback(playback_template(), deck);
    write_text(run_folder() / "a2111oi_1_extracted_tt.sp", text);
    EXPECT_EQ(text, read_text(cases() / "playback/a2111oi_1_extracted_tt.sp"));

    auto readings = read_case_rows(read_text(cases() / "playback/a2111oi_1_extracted_tt.out"), labels_of(deck), 1,
                                   gmin_ladder(), patterns(), "playback");
    std::set<unsigned> retried;
    for (std::size_t i = 0; i < readings.size(); ++i) {
        ASSERT_FALSE(readings[i].row.empty()) << i;
        if (readings[i].gmin == 1e-18) {
            EXPECT_TRUE(readings[i].reasons.empty()) << i;
            continue;
        }
        EXPECT_EQ(readings[i].gmin, 1e-17) << i;
        EXPECT_EQ(readings[i].reasons, std::vector<std::string>{"gmin 1e-18: Warning: Dynamic gmin stepping failed"}) << i;
        EXPECT_EQ(deck.cases[i].corner, 1u);
        retried.insert(deck.cases[i].state);
    }
    EXPECT_EQ(retried, (std::set<unsigned>{15, 23, 27, 30, 31}));
    EXPECT_DOUBLE_EQ(readings[32 + 15].row[0], 8.7734e-14);
}

// gmin ladder of the playback decks

namespace {

// The output of a deck of cases with the given powers, labelled by their first case's number and on. A case
// in `failing` prints a failed gmin stepping and then its row, and a case in `retried` finds no operating
// point and is solved again in the deck at the next step.
std::string case_output(const std::vector<double>& powers, const std::set<std::size_t>& failing, double gmin = 1e-18,
                        std::size_t first = 0, const std::set<std::size_t>& retried = {}, double next = 0.0) {
    std::string text = "Note: Compatibility modes selected: hs a\n";
    for (std::size_t i = 0; i < powers.size(); ++i) {
        text += fmt::format("@@start {}\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", i);
        double solved = gmin;
        if (retried.count(i)) {
            text += "Note: Starting source stepping\nWarning: source stepping failed\n\nLast Node Voltages\n"
                    "------------------\n\nvpwr  1.95  1.95\nop simulation(s) aborted\n"
                    "Warning from checkvalid: vector vvpwr#branch is not available or has zero length.\n"
                    "Error: RHS \"length(i(vvpwr))\" invalid\n";
            text += fmt::format("@@retry {} {:G}\nReset re-loads circuit * Idle-Nadir playback\n", i, next);
            solved = next;
        }
        if (failing.count(i))
            text += "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n";
        text += fmt::format("@@row {} {} {:G} {:g}\n@@end {}\n", i, first + i, solved, powers[i], i);
    }
    return text + fmt::format("@@done {}\n", powers.size());
}

std::vector<std::vector<double>> numbered(std::size_t count) {
    std::vector<std::vector<double>> labels;
    for (std::size_t i = 0; i < count; ++i) labels.push_back({double(i)});
    return labels;
}

}  // namespace

TEST(PlaybackLadder, CaseSolvedAtThirdStepTakesThatValue) {
    // case 2 of four fails at 1e-18 and 1e-17 S and converges at 1e-16 S, each step in a fresh deck
    std::vector<std::pair<double, std::vector<std::size_t>>> asked;
    std::vector<std::string> names;
    auto render = [&](const std::vector<std::size_t>& cases, std::size_t step) {
        asked.emplace_back(gmin_ladder()[step], cases);
        return fmt::format("{:g}", gmin_ladder()[step]);
    };
    auto runner = [&](const std::string& name, const std::string& deck) {
        names.push_back(name);
        double gmin = std::stod(deck);
        if (gmin == 1e-18) return case_output({1e-13, 2e-13, 9e-13, 4e-13}, {2});
        return case_output({3e-13}, gmin < 1e-16 ? std::set<std::size_t>{0} : std::set<std::size_t>{}, gmin, 2);
    };
    auto rows = laddered_cases(numbered(4), 1, false, render, runner, "stem", patterns(), "playback of a case");
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[0].row, std::vector<double>{1e-13});
    EXPECT_EQ(rows[2].row, std::vector<double>{3e-13});
    EXPECT_EQ(rows[2].gmin, 1e-16);
    EXPECT_EQ(rows[2].reasons.size(), 2u);
    EXPECT_EQ(rows[3].row, std::vector<double>{4e-13});
    ASSERT_EQ(asked.size(), 3u);
    EXPECT_EQ(asked[0].second, (std::vector<std::size_t>{0, 1, 2, 3}));
    EXPECT_EQ(asked[1], (std::pair<double, std::vector<std::size_t>>{1e-17, {2}}));
    EXPECT_EQ(asked[2].first, 1e-16);
    EXPECT_EQ(names, (std::vector<std::string>{"stem.sp", "stem_gmin1e-17.sp", "stem_gmin1e-16.sp"}));
}

TEST(PlaybackLadder, CaseRetriedInTheDeckTakesTheNextStep) {
    // Case 1 finds no operating point at 1e-18 S and is solved in the same deck at 1e-17 S. Case 2 prints a
    // row after a failed gmin stepping, so it runs again in a fresh deck at 1e-17 S, where it is solved.
    std::vector<std::pair<std::size_t, std::vector<std::size_t>>> asked;
    auto render = [&](const std::vector<std::size_t>& cases, std::size_t step) {
        asked.emplace_back(step, cases);
        return std::to_string(step);
    };
    auto runner = [&](const std::string&, const std::string& deck) {
        if (deck == "0") return case_output({1e-13, 2e-13, 9e-13}, {2}, 1e-18, 0, {1}, 1e-17);
        return case_output({3e-13}, {}, 1e-17, 2);
    };
    auto rows = laddered_cases(numbered(3), 1, true, render, runner, "stem", patterns(), "playback of a case");
    EXPECT_EQ(rows[1].row, std::vector<double>{2e-13});
    EXPECT_EQ(rows[1].gmin, 1e-17);
    EXPECT_EQ(rows[1].reasons, std::vector<std::string>{"gmin 1e-18: Warning: source stepping failed"});
    EXPECT_EQ(rows[2].row, std::vector<double>{3e-13});
    EXPECT_EQ(rows[2].reasons, std::vector<std::string>{"gmin 1e-18: Warning: Dynamic gmin stepping failed"});
    EXPECT_EQ(asked, (std::vector<std::pair<std::size_t, std::vector<std::size_t>>>{{0, {0, 1, 2}}, {1, {2}}}));

    // a retry at a gmin that is not the deck's next step fails its case
    auto wrong = [&](const std::string&, const std::string&) {
        return case_output({1e-13, 2e-13}, {}, 1e-18, 0, {1}, 1e-16);
    };
    rows = laddered_cases(numbered(2), 1, true, render, wrong, "stem", patterns(), "playback of a case");
    EXPECT_FALSE(rows[0].failed());
    ASSERT_TRUE(rows[1].failed());
    EXPECT_NE(rows[1].reasons.back().find("retry marker out of place"), std::string::npos) << rows[1].reasons.back();
}

TEST(PlaybackLadder, CaseFailingAtEveryStepFailsByName) {
    int decks = 0;
    auto render = [](const std::vector<std::size_t>& cases, std::size_t step) {
        return fmt::format("{} {}", cases.size(), step);
    };
    auto runner = [&](const std::string&, const std::string& deck) {
        ++decks;
        auto gmin = gmin_ladder()[std::stoul(deck.substr(2))];
        return deck[0] == '2' ? case_output({1e-13, 2e-13}, {1}, gmin) : case_output({2e-13}, {0}, gmin, 1);
    };
    auto rows = laddered_cases(numbered(2), 1, false, render, runner, "stem", patterns(),
                               "playback of a2111oi_1 at tt_n40C_1v95");
    EXPECT_FALSE(rows[0].failed());
    ASSERT_TRUE(rows[1].failed());
    EXPECT_EQ(rows[1].reasons, (std::vector<std::string>{"gmin 1e-18: Warning: Dynamic gmin stepping failed",
                                                         "gmin 1e-17: Warning: Dynamic gmin stepping failed",
                                                         "gmin 1e-16: Warning: Dynamic gmin stepping failed",
                                                         "gmin 1e-15: Warning: Dynamic gmin stepping failed"}));
    EXPECT_EQ(decks, 4);

    // in a deck that climbs the ladder itself, a case with no operating point at any step has no row
    std::string retries = "@@start 0\n";
    for (std::size_t step = 0; step < 4; ++step) {
        if (step > 0) retries += fmt::format("@@retry 0 {:G}\n", gmin_ladder()[step]);
        retries += "Warning: source stepping failed\nop simulation(s) aborted\n";
    }
    retries += "Reset re-loads circuit * Idle-Nadir playback\n@@end 0\n@@done 1\n";
    decks = 0;
    auto once = [&](const std::string&, const std::string&) {
        ++decks;
        return retries;
    };
    rows = laddered_cases(numbered(1), 1, true, render, once, "stem", patterns(), "playback");
    ASSERT_TRUE(rows[0].failed());
    EXPECT_EQ(rows[0].reasons.size(), 4u);
    EXPECT_EQ(rows[0].reasons.back(), "gmin 1e-15: Warning: source stepping failed");
    EXPECT_EQ(decks, 1);
}

TEST(PlaybackLadder, UnknownLineFailsAtOnce) {
    int decks = 0;
    auto render = [](const std::vector<std::size_t>&, std::size_t) { return std::string(); };
    auto runner = [&](const std::string&, const std::string&) {
        ++decks;
        return "Error: no such vector power\n" + case_output({1e-13}, {});
    };
    auto rows = laddered_cases(numbered(1), 1, true, render, runner, "stem", patterns(), "playback");
    ASSERT_TRUE(rows[0].failed());
    EXPECT_NE(rows[0].reasons[0].find("deck stem.sp failed: playback at gmin 1e-18, output line 1: message that no "
                                      "known pattern matches: 'Error: no such vector power'"),
              std::string::npos) << rows[0].reasons[0];
    EXPECT_EQ(decks, 1);

    // and so does an ngspice run that fails
    auto failing = [&](const std::string&, const std::string&) -> std::string {
        ++decks;
        throw std::runtime_error("ngspice exited with 1");
    };
    rows = laddered_cases(numbered(2), 1, true, render, failing, "stem", patterns(), "playback");
    EXPECT_TRUE(rows[0].failed() && rows[1].failed());
    EXPECT_EQ(rows[1].reasons, std::vector<std::string>{"deck stem.sp failed: ngspice exited with 1"});
    EXPECT_EQ(decks, 2);
}

TEST(PlaybackGroup, ModelCornerTakesTheModelBoundAndNeedsItsComment) {
    auto kit = open_kit("sky130");
    NetlistFile plain{"plain", kit.hd_netlist(), kit.deck_path(kit.hd_netlist())};
    const Corner model_corner{"tt_085C_1v72", "tt", 85, 1.72};
    auto folder = run_folder();
    auto write = [&](const Corner& corner, const std::string& comment) {
        auto file = folder / corner.name / "sky130_fd_sc_hd__ebufn_8.lib";
        std::filesystem::create_directories(file.parent_path());
        auto text = written_buffer(1.0, corner);
        if (!comment.empty()) text = replaced(text, "    delay_model", "    comment : \"" + comment + "\";\n    delay_model");
        write_text(file, text);
        return file;
    };
    const std::vector<std::string> from_model{model_corner.name};

    // a file at a model corner must say where its values come from
    auto silent = write(model_corner, "");
    EXPECT_THROW(plan_playback({{silent, model_corner}}, kit, plain, from_model), std::runtime_error);

    auto labelled = write(model_corner, "Leakage from the state-resolved model between its grid points.");
    auto grid = write(hot, "");
    auto group = plan_playback({{grid, hot}, {labelled, model_corner}}, kit, plain, from_model);
    ASSERT_EQ(group.bounds.size(), 2u);
    EXPECT_EQ(group.bounds[0].fraction, PlaybackBound{}.fraction);
    EXPECT_EQ(group.bounds[1].fraction, model_playback_bound().fraction);
    EXPECT_EQ(group.bounds[1].floor_ampere, model_playback_bound().floor_ampere);

    // every case played back 3% under its written value, inside 5% and past 0.5%
    std::vector<std::vector<double>> labels, rows;
    for (std::size_t i = 0; i < group.leakage.cases.size(); ++i) {
        const auto& entry = group.leakage.cases[i];
        labels.push_back(leakage_labels(group.leakage, i));
        rows.push_back({group.written[entry.corner].states[entry.state].written_watt / 1.03});
    }
    auto leakage = deck_output(labels, rows);
    labels.clear();
    rows.clear();
    for (std::size_t i = 0; i < group.capacitance.cases.size(); ++i) {
        const auto& entry = group.capacitance.cases[i];
        double voltage = group.capacitance.bench.corners[entry.corner].voltage;
        for (const auto& load : group.written[entry.corner].loads) {
            if (load.pin != entry.pin) continue;
            labels.push_back(capacitance_labels(group.capacitance, i));
            rows.push_back({-(load.rise_farad > 0 ? load.rise_farad : load.farad) * voltage,
                            (load.fall_farad > 0 ? load.fall_farad : load.farad) * voltage});
        }
    }
    auto capacitance = deck_output(labels, rows);
    auto answer = [](const std::string& text) { return [text](const std::string&, const std::string&) { return text; }; };
    auto results = judge_playback(group, play_leakage(group, playback_template(), patterns(), answer(leakage)),
                                  play_capacitance(group, capacitance_playback_template(), patterns(), answer(capacitance)));
    ASSERT_EQ(results.size(), 2u);
    EXPECT_EQ(results[0].misses.size(), 5u);
    EXPECT_TRUE(results[1].misses.empty()) << results[1].misses.front();
}
