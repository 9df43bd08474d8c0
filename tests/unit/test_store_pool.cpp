#include "kit/kit.h"
#include "leakage/store.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <mutex>
#include <set>

using namespace idle_nadir;
using namespace idle_nadir::testing;

TEST(Store, KeepsEveryCurrentOfAPoint) {
    Measurement measurement;
    MeasuredPoint point;
    point.cell = "sky130_fd_sc_hd__a2111oi_1";
    point.netlist = "plain";
    point.process = "ss";
    point.temperature = -40;
    point.voltage = 1.95;
    point.state = 6;
    point.levels = "01100";
    point.inputs = {"A1", "A2", "B1", "C1", "D1"};
    point.input_current = {0, 1e-16, 0, -2e-16, 0};
    point.outputs = {"Y"};
    point.output_voltage = {0.0};
    point.supply_current = {-1e-13, -2e-14, 1.1e-13, 1e-14};
    point.gmin = 1e-16;
    point.power = 2.34e-13;
    point.power_at_ten_gmin = 2.35e-13;
    measurement.points.push_back(point);
    measurement.simulator = "ngspice-45";
    measurement.finished_utc = "2026-12-22 00:00 UTC";

    auto file = store_file(run_folder(), "plain", point.cell, "ss");
    std::filesystem::create_directories(file.parent_path());
    save_measurement(file, measurement);
    auto loaded = load_measurement(file);
    ASSERT_EQ(loaded.points.size(), 1u);
    const auto& back = loaded.points[0];
    EXPECT_EQ(back.supply_current, point.supply_current);
    EXPECT_EQ(back.input_current, point.input_current);
    EXPECT_EQ(back.levels, "01100");
    EXPECT_DOUBLE_EQ(back.gmin, 1e-16);
    EXPECT_DOUBLE_EQ(back.power, 2.34e-13);
    EXPECT_EQ(loaded.simulator, "ngspice-45");
}

TEST(Store, MissingOrGarbledFileFails) {
    auto folder = run_folder();
    EXPECT_THROW(load_measurement(folder / "none.json"), std::runtime_error);
    write_text(folder / "cut.json", "{\"points\": [ {\"cell\": \"x\"");
    EXPECT_THROW(load_measurement(folder / "cut.json"), std::runtime_error);
    write_text(folder / "short.json", "{\"points\": [ {\"cell\": \"x\"} ], \"failures\": []}");
    EXPECT_THROW(load_measurement(folder / "short.json"), std::runtime_error);
}

TEST(Pool, EachWorkerHasItsOwnFolderAndEveryJobRuns) {
    auto root = run_folder();
    std::mutex lock;
    std::set<std::string> folders;
    std::vector<Job> jobs;
    for (int i = 0; i < 6; ++i)
        jobs.push_back({"job " + std::to_string(i), [&, i](const std::filesystem::path& folder) {
            {
                std::lock_guard<std::mutex> guard(lock);
                folders.insert(folder.filename().string());
            }
            if (i == 2) throw std::runtime_error("planned failure");
        }});
    auto errors = run_pool(jobs, root, 2);
    ASSERT_EQ(errors.size(), 1u);
    EXPECT_EQ(errors[0].job, "job 2");
    for (const auto& folder : folders) EXPECT_TRUE(folder == "worker-1" || folder == "worker-2") << folder;
}

TEST(RealSession, DeckPastItsPointLimitFails) {
    // the loop stops at the deck's count of points, whatever the lists hold
    auto kit = open_kit("sky130");
    auto plan = canned_plan();
    auto deck = render_leakage_deck(leakage_template(), plan);
    auto limit = deck.find("let point_limit = 3");
    ASSERT_NE(limit, std::string::npos);
    deck.replace(limit, 19, "let point_limit = 2");
    try {
        run_ngspice(run_folder(), kit.spinit(), "limit.sp", deck);
        FAIL() << "a deck past its limit passed";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("exited with 1"), std::string::npos) << error.what();
    }
}

TEST(Pool, LongestFirstKeepsTheListOrderOfEqualCosts) {
    auto names = [](const std::vector<Job>& jobs) {
        std::vector<std::string> list;
        for (const auto& job : jobs) list.push_back(job.name);
        return list;
    };
    std::vector<Job> jobs{{"short", nullptr, 1.0}, {"long", nullptr, 9.0}, {"tie one", nullptr, 4.0},
                          {"tie two", nullptr, 4.0}};
    EXPECT_EQ(names(longest_first(jobs)), (std::vector<std::string>{"long", "tie one", "tie two", "short"}));
    std::swap(jobs[0], jobs[1]);
    EXPECT_EQ(names(longest_first(jobs)), (std::vector<std::string>{"long", "tie one", "tie two", "short"}));
    EXPECT_TRUE(longest_first({}).empty());
}
