#include "leakage/checks.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace idle_nadir;

TEST(PointChecks, CurrentSumJustInsideAndPastOnePercent) {
    // largest 1e-10 A, sums of 0.99% and 1.01% of it, of either sign
    EXPECT_FALSE(check_current_sum({-1e-10, 0.99e-12, 1e-10, 0.0}));
    EXPECT_FALSE(check_current_sum({-1e-10, 0.0, 1e-10, -0.99e-12}));
    EXPECT_TRUE(check_current_sum({-1e-10, 1.01e-12, 1e-10, 0.0}));
    EXPECT_TRUE(check_current_sum({-1e-10, 0.0, 1e-10, -1.01e-12}));
}

TEST(PointChecks, CurrentSumFloorOfTenFemtoamperes) {
    // 1% of 2e-13 A is 2e-15 A, so the floor of 1e-14 A decides
    EXPECT_FALSE(check_current_sum({-2e-13, 0.0, 2e-13 - 0.99e-14, 0.0}));
    EXPECT_TRUE(check_current_sum({-2e-13, 0.0, 2e-13 - 1.01e-14, 0.0}));
}

TEST(PointChecks, CurrentSumNotFiniteFails) {
    EXPECT_TRUE(check_current_sum({NAN, 0.0, 0.0, 0.0}));
}

TEST(PointChecks, InputCurrentJustInsideAndPast) {
    std::vector<double> supplies{-1e-10, 0.0, 1e-10, 0.0};
    std::vector<std::string> inputs{"A", "B"};
    EXPECT_FALSE(check_input_currents(supplies, {0.99e-12, -0.99e-12}, inputs));
    auto failure = check_input_currents(supplies, {0.0, -1.01e-12}, inputs);
    ASSERT_TRUE(failure);
    EXPECT_NE(failure->find("input B"), std::string::npos);
    EXPECT_TRUE(check_input_currents(supplies, {1.01e-12, 0.0}, inputs));
}

TEST(PointChecks, InputCurrentFloor) {
    std::vector<double> supplies{-1e-13, 0.0, 1e-13, 0.0};
    EXPECT_FALSE(check_input_currents(supplies, {0.99e-14}, {"A"}));
    EXPECT_TRUE(check_input_currents(supplies, {1.01e-14}, {"A"}));
    EXPECT_TRUE(check_input_currents(supplies, {}, {"A"}));
}

TEST(PointChecks, GminSensitivityJustInsideAndPast) {
    // 100 pW at 1.6 V: the bound is 1% of it, 1 pW, so a change of 9 pW is the limit
    EXPECT_FALSE(check_gmin_sensitivity(100e-12, 100e-12 + 8.9e-12, 1.6));
    EXPECT_TRUE(check_gmin_sensitivity(100e-12, 100e-12 + 9.1e-12, 1.6));
    EXPECT_TRUE(check_gmin_sensitivity(100e-12, 100e-12 - 9.1e-12, 1.6));
}

TEST(PointChecks, GminSensitivityFloor) {
    // 0.08 pW at 1.95 V: the floor is 0.1 pA times 1.95 V, 0.195 pW, so a change of 1.755 pW is the limit
    EXPECT_FALSE(check_gmin_sensitivity(0.08e-12, 0.08e-12 + 1.74e-12, 1.95));
    EXPECT_TRUE(check_gmin_sensitivity(0.08e-12, 0.08e-12 + 1.77e-12, 1.95));
    EXPECT_TRUE(check_gmin_sensitivity(NAN, 0.08e-12, 1.95));
}

TEST(PointChecks, LeakagePowerCountsAllFourSupplies) {
    // VPWR delivers 1e-12 A and VPB 2e-12 A at 1.8 V; VGND and VNB at 0 V deliver no power
    EXPECT_NEAR(leakage_power({-1e-12, -2e-12, 2.5e-12, 0.5e-12}, 1.8), 5.4e-12, 1e-24);
}
