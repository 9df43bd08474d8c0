#include "leakage/corner.h"
#include "sim/ngspice.h"
#include "test_support.h"

#include <gtest/gtest.h>

using namespace idle_nadir;

TEST(Corner, ReadsTheLockedStandbyCorners) {
    auto corners = read_corners(std::string(IDLE_NADIR_SOURCE_DIR) + "/signoff/standby.limits.toml");
    ASSERT_EQ(corners.size(), 6u);
    EXPECT_EQ(corners[0].name, "tt_125C_1v60");
    EXPECT_DOUBLE_EQ(corners[1].temperature, -40);
    EXPECT_DOUBLE_EQ(corners[1].voltage, 1.95);
    EXPECT_EQ(processes_of(corners), (std::vector<std::string>{"tt", "ss", "ff"}));
}

TEST(Corner, MissingOrGarbledFileFails) {
    EXPECT_THROW(read_corners("tests/cases/corners/none.toml"), std::runtime_error);
    auto file = idle_nadir::testing::run_folder() / "garbled.toml";
    write_text(file, "[[corner]]\nname = \"tt_125C_1v60\"\nprocess = \"tt\"\nvdd = \n");
    EXPECT_THROW(read_corners(file), std::runtime_error);
    write_text(file, "[[corner]]\nname = \"tt_125C_1v60\"\nprocess = \"tt\"\nvdd = 1.6\n");
    EXPECT_THROW(read_corners(file), std::runtime_error);
}

TEST(Corner, MergedCornersComeOnceEach) {
    Corner hot{"tt_125C_1v60", "tt", 125, 1.6}, room{"tt_025C_1v80", "tt", 25, 1.8}, slow{"ss_n40C_1v60", "ss", -40, 1.6};
    auto merged = merge_corners({hot, room}, {room, slow});
    ASSERT_EQ(merged.size(), 3u);
    EXPECT_EQ(merged[0].name, "tt_125C_1v60");
    EXPECT_EQ(merged[1].name, "tt_025C_1v80");
    EXPECT_EQ(merged[2].name, "ss_n40C_1v60");

    // one name with two meanings, and two names for one corner, either way round
    auto moved = room;
    moved.voltage = 1.79;
    EXPECT_THROW(merge_corners({room}, {moved}), std::runtime_error);
    auto renamed = room;
    renamed.name = "tt_25C_1v8";
    EXPECT_THROW(merge_corners({room}, {renamed}), std::runtime_error);
    EXPECT_THROW(merge_corners({renamed}, {room}), std::runtime_error);
    auto other_process = room;
    other_process.process = "ff";
    other_process.name = "ff_025C_1v80";
    EXPECT_EQ(merge_corners({room}, {other_process}).size(), 2u);
}
