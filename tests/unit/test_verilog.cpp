#include "kit/kit.h"
#include "kit/verilog.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <stdexcept>
#include <string>

using namespace idle_nadir;
using idle_nadir::testing::run_folder;

namespace {

namespace fs = std::filesystem;

const fs::path templates_dir = fs::path(IDLE_NADIR_SOURCE_DIR) / "templates";

template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error thrown";
    return "";
}

}  // namespace

TEST(Verilog, A2111oiMatchesItsFunction) {
    auto kit = open_kit("sky130");
    std::vector<std::string> inputs{"A1", "A2", "B1", "C1", "D1"};
    auto table = verilog_truth_table(kit, "sky130_fd_sc_hd__a2111oi_1", inputs, {"Y"}, templates_dir,
                                     run_folder());
    ASSERT_EQ(table.size(), 1u);
    ASSERT_EQ(table[0].size(), 32u);

    for (unsigned state = 0; state < 32; ++state) {
        bool a1 = state & 1, a2 = state & 2, b1 = state & 4, c1 = state & 8, d1 = state & 16;
        char expected = !((a1 && a2) || b1 || c1 || d1) ? '1' : '0';
        EXPECT_EQ(table[0][state], expected) << "state " << state;
    }

    // A1 alone, A2 alone, both, and B1 alone tell a swapped bit order apart
    EXPECT_EQ(table[0][0b00001], '1');
    EXPECT_EQ(table[0][0b00010], '1');
    EXPECT_EQ(table[0][0b00011], '0');
    EXPECT_EQ(table[0][0b00100], '0');
    EXPECT_EQ(table[0][0b10000], '0');
}

TEST(Verilog, Mux4FollowsTheSelectedInput) {
    auto kit = open_kit("sky130");
    std::vector<std::string> inputs{"A0", "A1", "A2", "A3", "S0", "S1"};
    auto table = verilog_truth_table(kit, "sky130_fd_sc_hd__mux4_1", inputs, {"X"}, templates_dir,
                                     run_folder());
    ASSERT_EQ(table.size(), 1u);
    ASSERT_EQ(table[0].size(), 64u);

    for (unsigned state = 0; state < 64; ++state) {
        unsigned select = (state >> 4) & 3;
        char expected = (state >> select & 1) ? '1' : '0';
        EXPECT_EQ(table[0][state], expected) << "state " << state;
    }

    // S0=1 S1=0 picks A1, S0=0 S1=1 picks A2
    EXPECT_EQ(table[0][0b010010], '1');
    EXPECT_EQ(table[0][0b010100], '0');
    EXPECT_EQ(table[0][0b100100], '1');
    EXPECT_EQ(table[0][0b100010], '0');
}

TEST(Verilog, CellWithoutInputsAndTristateOutput) {
    auto kit = open_kit("sky130");
    auto tie = verilog_truth_table(kit, "sky130_fd_sc_hd__conb_1", {}, {"HI", "LO"}, templates_dir,
                                   run_folder("conb_1"));
    EXPECT_EQ(tie, (std::vector<std::string>{"1", "0"}));

    auto buffer = verilog_truth_table(kit, "sky130_fd_sc_hd__ebufn_1", {"A", "TE_B"}, {"Z"}, templates_dir,
                                      run_folder("ebufn_1"));
    EXPECT_EQ(buffer, (std::vector<std::string>{"01zz"}));
}

TEST(Verilog, CellTheKitLacksFailsWithItsLog) {
    auto kit = open_kit("sky130");
    auto message = error_of([&] {
        verilog_truth_table(kit, "sky130_fd_sc_hd__nocell_1", {"A"}, {"Y"}, templates_dir, run_folder());
    });
    EXPECT_NE(message.find("iverilog exited"), std::string::npos) << message;
    EXPECT_NE(message.find("_iverilog.log"), std::string::npos) << message;
}

TEST(Verilog, MissingToolFailsWithItsLog) {
    auto kit = open_kit("sky130");
    auto empty_folder = run_folder("empty_path");
    std::string saved_path = std::getenv("PATH") ? std::getenv("PATH") : "";

    setenv("PATH", empty_folder.c_str(), 1);
    auto message = error_of([&] {
        verilog_truth_table(kit, "sky130_fd_sc_hd__inv_1", {"A"}, {"Y"}, templates_dir, run_folder("no_tool"));
    });
    setenv("PATH", saved_path.c_str(), 1);

    EXPECT_NE(message.find("cannot start iverilog"), std::string::npos) << message;
    EXPECT_NE(message.find("_iverilog.log"), std::string::npos) << message;
}

TEST(Verilog, InputsJustPastTheLimitFail) {
    auto kit = open_kit("sky130");
    std::vector<std::string> inputs;
    for (std::size_t i = 0; i <= max_truth_table_inputs; ++i) inputs.push_back("A" + std::to_string(i));
    auto message = error_of([&] {
        verilog_truth_table(kit, "sky130_fd_sc_hd__inv_1", inputs, {"Y"}, templates_dir, run_folder());
    });
    EXPECT_NE(message.find("at most 16"), std::string::npos) << message;
}

TEST(Verilog, BenchDrivesInputsByBit) {
    auto bench = render_truth_bench("{{cell}} {{input_width}} {{output_width}} {{state_count}}\n{{connections}}\n",
                                    "sky130_fd_sc_hd__o21ai_1", {"A1", "A2", "B1"}, {"Y"});
    EXPECT_NE(bench.find("sky130_fd_sc_hd__o21ai_1 3 1 8"), std::string::npos) << bench;
    EXPECT_NE(bench.find(".A1(state_bits[0])"), std::string::npos) << bench;
    EXPECT_NE(bench.find(".B1(state_bits[2])"), std::string::npos) << bench;
    EXPECT_NE(bench.find(".Y(output_bits[0])"), std::string::npos) << bench;

    EXPECT_THROW(render_truth_bench("{{cell}} {{connections}}", "sky130_fd_sc_hd__inv_1", {"A"}, {"Y"}),
                 std::runtime_error);
    EXPECT_THROW(render_truth_bench("{{cell}} {{input_width}} {{output_width}} {{state_count}} {{connections}} {{cells}}",
                                    "sky130_fd_sc_hd__inv_1", {"A"}, {"Y"}),
                 std::runtime_error);
    EXPECT_THROW(render_truth_bench("", "sky130_fd_sc_hd__inv_1", {"A", "A"}, {"Y"}), std::runtime_error);
}

TEST(Verilog, ParserReadsLevelsPerOutput) {
    auto table = parse_truth_output(
        "@@truth 2 1 z\nbench.v:20: $finish called at 4000 (1ps)\n@@truth 0 0 x\n@@truth 3 1 1\n@@truth 1 0 0\n", 2, 2,
        "canned");
    ASSERT_EQ(table.size(), 2u);
    EXPECT_EQ(table[0], "0011");
    EXPECT_EQ(table[1], "x0z1");
}

TEST(Verilog, ParserRejectsMissingRow) {
    auto message = error_of([] { parse_truth_output("@@truth 0 1\n@@truth 1 0\n@@truth 3 0\n", 2, 1, "canned"); });
    EXPECT_NE(message.find("no row for state 2"), std::string::npos) << message;
}

TEST(Verilog, ParserRejectsGarbledRows) {
    const std::string good = "@@truth 0 1\n@@truth 1 0\n";
    EXPECT_NO_THROW(parse_truth_output(good, 1, 1, "canned"));

    EXPECT_THROW(parse_truth_output(good + "@@truth 1 0\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output(good + "@@truth 2 0\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output("@@truth 0 1\n@@truth 1\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output("@@truth 0 1\n@@truth 1 0 1\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output("@@truth 0 1\n@@truth 1 q\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output("@@truth 0 1\n@@truth one 0\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output(good + "@@trut 0 1\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output(good + "@@\n", 1, 1, "canned"), std::runtime_error);
    EXPECT_THROW(parse_truth_output("", 1, 1, "canned"), std::runtime_error);
}
