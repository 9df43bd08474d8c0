#include "model/separation.h"
#include "model/spline.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>

using namespace idle_nadir;

namespace {

const std::vector<double> grid_temperatures{-40, -15, 10, 25, 50, 75, 100, 125};
const std::vector<double> grid_voltages{1.40, 1.50, 1.60, 1.70, 1.80, 1.95};

// ln P of about -20 at 25 C, 1.80 V, rising with temperature and voltage
const SeparationFit known{{-25.0, -4200.0, 2.0, 150.0, 9000.0}};

std::string failure_of(const std::function<void()>& step) {
    try {
        step();
    } catch (const std::exception& failure) {
        return failure.what();
    }
    return "";
}

bool names(const std::string& failure, const std::string& part) { return failure.find(part) != std::string::npos; }

// A bump that no combination of the separation terms describes
double bump(double temperature, double voltage) {
    return 0.05 * std::exp(-std::pow((temperature - 60.0) / 40.0, 2)) * (voltage - 1.60);
}

std::vector<GridValue> grid_of(const std::function<double(double, double)>& ln_power) {
    std::vector<GridValue> values;
    for (double temperature : grid_temperatures)
        for (double voltage : grid_voltages)
            values.push_back({temperature, voltage, std::exp(ln_power(temperature, voltage))});
    return values;
}

std::vector<GridValue> bumped_grid() {
    return grid_of([](double t, double v) { return known.ln_power(t, v) + bump(t, v); });
}

double residual_at(const StateModel& model, double temperature, double voltage) {
    auto value = model.at(temperature, voltage);
    return std::log(value.power / value.separation_power);
}

// Corners 1, 4, 6 and 9 and middles 2, 3, 7, 5, 8, all different
SplineTable small_table() { return SplineTable({0, 1, 2}, {0, 1, 2}, {{1, 2, 4}, {3, 7, 5}, {6, 8, 9}}); }

}  // namespace

TEST(Spline, TwoKnotsGiveTheStraightLine) {
    NaturalSpline line({1, 3}, {2, 8});
    EXPECT_DOUBLE_EQ(line(2.5), 6.5);
    EXPECT_DOUBLE_EQ(line(1), 2);
    EXPECT_DOUBLE_EQ(line(3), 8);
}

TEST(Spline, LastIntervalOfThreeEqualKnots) {
    // M1 = 1.5 (2 + 2 + 3) = 10.5, and at 1.75
    // S = 10.5 (0.25)^3 / 6 + (-1 - 10.5 / 6) 0.25 + 3 (0.75) = 0.02734375 - 0.6875 + 2.25 = 1.58984375
    NaturalSpline spline({0, 1, 2}, {2, -1, 3});
    EXPECT_NEAR(spline.second_derivatives()[1], 10.5, 1e-12);
    EXPECT_NEAR(spline(1.75), 1.58984375, 1e-12);
    EXPECT_DOUBLE_EQ(spline.second_derivatives().front(), 0);
    EXPECT_DOUBLE_EQ(spline.second_derivatives().back(), 0);
}

TEST(Spline, UnequalKnots) {
    // Knots 0, 1, 3, 4 with values 0, 1, 0, 2, so spacings 1, 2, 1. The inner rows are
    //   6 M1 + 2 M2 = 6 (-1/2 - 1) = -9
    //   2 M1 + 6 M2 = 6 (2 + 1/2) = 15
    // which give M2 = 3.375 and M1 = -2.625. On [1, 3] at 2, with h = 2,
    // S = (M1 + M2) / 12 + (1 - 4 M1 / 6) / 2 + (0 - 4 M2 / 6) / 2 = 0.0625 + 1.375 - 1.125 = 0.3125
    NaturalSpline spline({0, 1, 3, 4}, {0, 1, 0, 2});
    EXPECT_NEAR(spline.second_derivatives()[1], -2.625, 1e-12);
    EXPECT_NEAR(spline.second_derivatives()[2], 3.375, 1e-12);
    EXPECT_NEAR(spline(2), 0.3125, 1e-12);
}

TEST(Spline, TableOffTheGridInTheLastIntervals) {
    // Along the columns at 1.5, M1 = 1.5 (y0 - 2 y1 + y2) and S = M1 / 48 + (y1 - M1 / 6) / 2 + y2 / 2
    //   row 0 (1, 2, 4): M1 = 1.5,  S = 2.90625
    //   row 1 (3, 7, 5): M1 = -9,   S = 6.5625
    //   row 2 (6, 8, 9): M1 = -1.5, S = 8.59375
    // Along the rows at 1.25 through those, M1 = 1.5 (2.90625 - 13.125 + 8.59375) = -2.4375 and
    // S = M1 (0.75)^3 / 6 + (6.5625 - M1 / 6) 0.75 + 8.59375 (0.25) = -0.17138671875 + 5.2265625 + 2.1484375
    auto table = small_table();
    EXPECT_NEAR(table(1.25, 1.5), 7.20361328125, 1e-12);
}

TEST(Spline, TableGivesItsValuesOnTheGrid) {
    auto table = small_table();
    for (std::size_t row = 0; row < 3; ++row)
        for (std::size_t column = 0; column < 3; ++column)
            EXPECT_NEAR(table(row, column), table.values()[row][column], 1e-12) << row << ", " << column;
}

TEST(SplineClamp, OutsideTheKnotsHoldsTheEdge) {
    NaturalSpline spline({0, 1, 2}, {2, -1, 3});
    EXPECT_DOUBLE_EQ(spline(-5), 2);
    EXPECT_DOUBLE_EQ(spline(7), 3);

    auto table = small_table();
    EXPECT_NEAR(table(-1, 5), 4, 1e-12);
    EXPECT_NEAR(table(3, -2), 6, 1e-12);
    EXPECT_NEAR(table(9, 9), 9, 1e-12);
    EXPECT_NEAR(table(7, 1.5), 8.59375, 1e-12);  // row 2 at 1.5, from the table test above
}

TEST(SplineInput, BadKnotsAndValuesThrow) {
    EXPECT_THROW(NaturalSpline({0}, {1}), std::runtime_error);
    EXPECT_THROW(NaturalSpline({}, {}), std::runtime_error);
    EXPECT_THROW(NaturalSpline({0, 1}, {1, 2, 3}), std::runtime_error);
    EXPECT_THROW(NaturalSpline({0, 2, 1}, {1, 2, 3}), std::runtime_error);
    EXPECT_THROW(NaturalSpline({0, 1, 1}, {1, 2, 3}), std::runtime_error);
    EXPECT_THROW(NaturalSpline({0, 1, 2}, {1, NAN, 3}), std::runtime_error);
    EXPECT_THROW(NaturalSpline({0, NAN, 2}, {1, 2, 3}), std::runtime_error);

    EXPECT_THROW(SplineTable({0, 1}, {0, 1, 2}, {{1, 2, 3}, {4, 5}}), std::runtime_error);
    EXPECT_THROW(SplineTable({0, 1}, {0, 1}, {{1, 2}}), std::runtime_error);
    EXPECT_THROW(SplineTable({1, 0}, {0, 1}, {{1, 2}, {3, 4}}), std::runtime_error);
    EXPECT_THROW(SplineTable({0, 1}, {0, 1}, {{1, 2}, {3, INFINITY}}), std::runtime_error);
}

TEST(Separation, RangeEdgesAreNotExtrapolated) {
    ModelRange range;
    EXPECT_FALSE(range.extrapolated(-40, 1.40));
    EXPECT_FALSE(range.extrapolated(125, 1.95));
    EXPECT_TRUE(range.extrapolated(-41, 1.80));
    EXPECT_TRUE(range.extrapolated(126, 1.80));
    EXPECT_TRUE(range.extrapolated(25, 1.39));
    EXPECT_TRUE(range.extrapolated(25, 1.96));
}

TEST(Separation, TermsAtTwentyFiveC) {
    auto terms = separation_terms(25, 1.50);
    EXPECT_DOUBLE_EQ(terms[0], 1);
    EXPECT_DOUBLE_EQ(terms[1], 1 / 298.15);
    EXPECT_DOUBLE_EQ(terms[2], std::log(298.15));
    EXPECT_NEAR(terms[3], -0.30 / 298.15, 1e-15);
    EXPECT_NEAR(terms[4], std::pow(0.30 / 298.15, 2), 1e-18);
}

TEST(Separation, RecoversKnownCoefficients) {
    auto fit = fit_separation(grid_of([](double t, double v) { return known.ln_power(t, v); }), "synthetic");
    for (auto [temperature, voltage] : {std::pair{0.0, 1.55}, {37.0, 1.75}, {110.0, 1.90}, {-30.0, 1.42}}) {
        double expected = known.ln_power(temperature, voltage);
        EXPECT_NEAR(fit.ln_power(temperature, voltage), expected, 1e-9 * std::fabs(expected))
            << temperature << " C, " << voltage << " V";
    }
}

TEST(Separation, SingularDesignThrowsNamingTheState) {
    std::vector<GridValue> one_temperature;
    for (double voltage : grid_voltages) one_temperature.push_back({25, voltage, 1e-9 * voltage});
    auto failure = failure_of([&] { fit_separation(one_temperature, "nand2_1 state 01"); });
    EXPECT_TRUE(names(failure, "singular")) << failure;
    EXPECT_TRUE(names(failure, "nand2_1 state 01")) << failure;

    std::vector<GridValue> one_point(6, GridValue{25, 1.50, 1e-9});
    failure = failure_of([&] { fit_separation(one_point, "inv_1 state 1"); });
    EXPECT_TRUE(names(failure, "singular")) << failure;
    EXPECT_TRUE(names(failure, "inv_1 state 1")) << failure;

    std::vector<GridValue> four{{-40, 1.40, 1e-9}, {25, 1.60, 2e-9}, {75, 1.80, 3e-9}, {125, 1.95, 4e-9}};
    EXPECT_THROW(fit_separation(four, "four"), std::runtime_error);
}

TEST(Separation, BadPowerThrowsNamingThePoint) {
    for (double power : {0.0, -1e-9, double(NAN), double(INFINITY)}) {
        auto values = grid_of([](double t, double v) { return known.ln_power(t, v); });
        values[27].power = power;  // 50 C, 1.70 V
        auto failure = failure_of([&] { fit_separation(values, "nor2_1 state 10"); });
        EXPECT_TRUE(names(failure, "nor2_1 state 10")) << failure;
        EXPECT_TRUE(names(failure, "50 C, 1.7 V")) << failure;
    }
}

TEST(StateModel, ReturnsTheMeasuredValueOnTheGrid) {
    auto values = bumped_grid();
    auto model = fit_state_model(grid_temperatures, grid_voltages, values, "bumped");
    for (const auto& point : values) {
        auto value = model.at(point.temperature, point.voltage);
        EXPECT_NEAR(value.power, point.power, 1e-12 * point.power) << point.temperature << " C, " << point.voltage;
        EXPECT_FALSE(value.extrapolated);
    }

    // The bump is what the fit leaves, so the residual is not zero and its largest is on the table
    EXPECT_GT(model.largest_residual(), 1e-3);
    double largest = 0;
    for (const auto& point : values) {
        double left = std::log(point.power) - model.fit.ln_power(point.temperature, point.voltage);
        largest = std::max(largest, std::fabs(left));
    }
    EXPECT_NEAR(model.largest_residual(), largest, 1e-12);
}

TEST(StateModel, TableRowsRunHottestFirst) {
    auto model = fit_state_model(grid_temperatures, grid_voltages, bumped_grid(), "bumped");
    ASSERT_EQ(model.residual.rows().size(), grid_temperatures.size());
    EXPECT_DOUBLE_EQ(model.residual.rows().front(), 1 / 398.15);
    EXPECT_DOUBLE_EQ(model.residual.rows().back(), 1 / 233.15);
    EXPECT_EQ(model.residual.columns(), grid_voltages);
}

TEST(StateModel, ResidualHeldAtTheEdge) {
    auto model = fit_state_model(grid_temperatures, grid_voltages, bumped_grid(), "bumped");
    EXPECT_NEAR(residual_at(model, 130, 1.60), residual_at(model, 125, 1.60), 1e-12);
    EXPECT_NEAR(residual_at(model, 130, 1.65), residual_at(model, 125, 1.65), 1e-12);
    EXPECT_NEAR(residual_at(model, -55, 1.50), residual_at(model, -40, 1.50), 1e-12);
    EXPECT_NEAR(residual_at(model, 60, 2.00), residual_at(model, 60, 1.95), 1e-12);
    EXPECT_NEAR(residual_at(model, 60, 1.30), residual_at(model, 60, 1.40), 1e-12);

    // Past the edge the separation terms still move
    auto hot = model.at(130, 1.60);
    EXPECT_GT(hot.separation_power, model.at(125, 1.60).separation_power);
}

TEST(StateModel, ExtrapolatedOnlyPastTheRange) {
    auto model = fit_state_model(grid_temperatures, grid_voltages, bumped_grid(), "bumped");
    EXPECT_TRUE(model.at(-41, 1.60).extrapolated);
    EXPECT_TRUE(model.at(126, 1.60).extrapolated);
    EXPECT_TRUE(model.at(25, 1.39).extrapolated);
    EXPECT_TRUE(model.at(25, 1.96).extrapolated);
    EXPECT_FALSE(model.at(-40, 1.60).extrapolated);
    EXPECT_FALSE(model.at(125, 1.60).extrapolated);
    EXPECT_FALSE(model.at(25, 1.40).extrapolated);
    EXPECT_FALSE(model.at(25, 1.95).extrapolated);
}

TEST(StateModel, MissingOrDoubledPointThrows) {
    auto values = bumped_grid();
    values.erase(values.begin() + 34);  // 75 C, 1.80 V
    auto failure = failure_of([&] { fit_state_model(grid_temperatures, grid_voltages, values, "a21oi_1 state 011"); });
    EXPECT_TRUE(names(failure, "a21oi_1 state 011")) << failure;
    EXPECT_TRUE(names(failure, "75 C, 1.8 V")) << failure;

    values = bumped_grid();
    values.push_back(values[11]);  // -15 C, 1.95 V
    failure = failure_of([&] { fit_state_model(grid_temperatures, grid_voltages, values, "a21oi_1 state 011"); });
    EXPECT_TRUE(names(failure, "a21oi_1 state 011")) << failure;
    EXPECT_TRUE(names(failure, "-15 C, 1.95 V")) << failure;
}

TEST(StateModel, BadAxesThrow) {
    auto values = bumped_grid();
    EXPECT_THROW(fit_state_model({25}, grid_voltages, values, "axes"), std::runtime_error);
    EXPECT_THROW(fit_state_model(grid_temperatures, {1.80, 1.40}, values, "axes"), std::runtime_error);
}
