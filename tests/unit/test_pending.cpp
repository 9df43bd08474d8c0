#include "report/pending.h"
#include "test_support.h"

#include <gtest/gtest.h>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

std::vector<PendingRow> rows_of(const std::string& text) {
    auto file = run_folder() / "pending";
    write_text(file, text);
    return read_pending(file);
}

}  // namespace

TEST(Pending, ReadsRowsAndSkipsComments) {
    auto rows = rows_of("# open items\n\nidle-nadir:unbuilt:playback   not built yet\nstandby_plain:arcs:x  tool: seen\n");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].key, "idle-nadir:unbuilt:playback");
    EXPECT_EQ(rows[0].reason, "not built yet");
    EXPECT_EQ(rows[1].line, 4);
}

TEST(Pending, GarbledRowsFail) {
    EXPECT_THROW(rows_of("idle-nadir:unbuilt:playback\n"), std::runtime_error);
    EXPECT_THROW(rows_of("idle-nadir  no check in the key\n"), std::runtime_error);
    EXPECT_THROW(rows_of("a:b:c:d  too many parts\n"), std::runtime_error);
    EXPECT_THROW(rows_of("  idle-nadir:unbuilt:x  indented\n"), std::runtime_error);
    EXPECT_THROW(read_pending(cases() / "pending/none"), std::runtime_error);
}

TEST(Pending, UnbuiltPartsMayStand) {
    auto rows = rows_of("idle-nadir:unbuilt:playback  not built yet\nidle-nadir:unbuilt:unseen-points  not built yet\n");
    EXPECT_TRUE(standing_accuracy_rows(rows).empty());
}

TEST(Pending, MissedAccuracyGatesMayNotStand) {
    auto rows = rows_of("idle-nadir:playback:mux4_1  0.7% off\n"
                        "idle-nadir:model:unseen  6% at 118 C\n"
                        "idle-nadir:block-standby:adder  12% in state 3\n"
                        "audit_plain:arcs  tool: something\n"
                        "standby_plain:reference  median 30%\n"
                        "idle-nadir:capacitance:ebufn_8  not measured yet\n");
    auto standing = standing_accuracy_rows(rows);
    ASSERT_EQ(standing.size(), 5u);
    EXPECT_NE(standing[0].find("line 1"), std::string::npos);
    EXPECT_NE(standing[4].find("line 5"), std::string::npos);
}

TEST(Pending, AuditMedianNeedsAKitFinding) {
    auto rows = rows_of("audit:median:tt_025C_1v80/plain  kit: median 2600%\n"
                        "audit:median:tt_100C_1v80/plain  median 2600%\n"
                        "audit:median:ff_n40C_1v95/extracted  Kit: median 40%\n");
    auto standing = standing_accuracy_rows(rows);
    ASSERT_EQ(standing.size(), 2u);
    EXPECT_NE(standing[0].find("tt_100C_1v80"), std::string::npos);
    EXPECT_NE(standing[1].find("ff_n40C_1v95"), std::string::npos);
}
