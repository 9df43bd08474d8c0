#include "report/leakage_report.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace idle_nadir;

TEST(LeakageReport, ShareOfACurrentAboveTheFloor) {
    EXPECT_EQ(share_text(2.5e-12, 10e-12), "25.0%");
    EXPECT_EQ(share_text(-1.01e-14, 1e-12), "-1.0%");
    EXPECT_EQ(share_text(1.01e-14, 1e-12), "1.0%");
}

TEST(LeakageReport, ShareUnderTheFloorIsABound) {
    EXPECT_EQ(share_text(0.99e-14, 1e-12), "< 1%");
    EXPECT_EQ(share_text(-0.99e-14, 1e-12), "< 1%");
    EXPECT_EQ(share_text(0.0, 4e-14), "< 25%");
    EXPECT_EQ(share_text(0.0, 0.5e-14), "under the floor");
}

TEST(LeakageReport, ShareOfNothingFails) {
    EXPECT_THROW(share_text(1e-12, 0.0), std::runtime_error);
    EXPECT_THROW(share_text(1e-12, -1e-12), std::runtime_error);
    EXPECT_THROW(share_text(NAN, 1e-12), std::runtime_error);
}
