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
