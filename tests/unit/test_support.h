// Shared helpers of the unit tests
#pragma once

#include "leakage/measure.h"
#include "sim/deck.h"
#include "sim/messages.h"
#include "sim/ngspice.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

namespace idle_nadir::testing {

inline std::filesystem::path source_dir() { return IDLE_NADIR_SOURCE_DIR; }
inline std::filesystem::path cases() { return source_dir() / "tests/cases"; }

inline const std::vector<MessagePattern>& patterns() {
    static auto loaded = read_message_patterns(source_dir() / "config/ngspice_messages.toml");
    return loaded;
}

inline std::string leakage_template() { return read_text(source_dir() / "templates/leakage.sp"); }

// The plan of the canned sessions in tests/cases/ngspice, as `idle-nadir deck` renders them
inline SessionPlan canned_plan(const std::string& process = "tt") {
    SessionPlan plan;
    plan.cell = "sky130_fd_sc_hd__a2111oi_1";
    plan.netlist = "plain";
    plan.process = process;
    plan.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    plan.netlist_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    plan.ports = {"A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y"};
    plan.inputs = {"A1", "A2", "B1", "C1", "D1"};
    plan.outputs = {"Y"};
    plan.points = {{0, 125, 1.6}, {1, 125, 1.6}, {2, 125, 1.6}};
    return ladder_session(plan, 0);
}

// A fresh folder of the running test under build/test-runs, named from its suite and name.
// ctest runs the tests as separate processes side by side, so no two tests may share a folder.
inline std::filesystem::path run_folder(const std::string& part = "") {
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    if (test == nullptr) throw std::logic_error("run_folder called outside a running test");

    auto folder = std::filesystem::path(IDLE_NADIR_BINARY_DIR) / "test-runs" / test->test_suite_name() / test->name();
    if (!part.empty()) folder /= part;
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

// Source currents as a second deck's `print i(...)` gives them, by lower-case source name
inline std::map<std::string, double> printed_currents(const std::string& output) {
    std::map<std::string, double> current;
    std::regex line(R"(^i\((v\w+)\) = ([-+0-9.eE]+)$)");
    std::istringstream stream(output);
    for (std::string text; std::getline(stream, text);) {
        std::smatch match;
        if (std::regex_match(text, match, line)) current[match[1]] = std::stod(match[2]);
    }
    return current;
}

}  // namespace idle_nadir::testing
