#include "device/fits.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>

using namespace idle_nadir;

namespace {

constexpr double reference_kelvin = 298.15;
const std::vector<double> grid_temperatures{-40, -15, 10, 25, 50, 75, 100, 125};
const std::vector<double> grid_voltages{1.40, 1.50, 1.60, 1.70, 1.80, 1.95};

// A device whose channel current follows the separation model exactly
struct SyntheticDevice {
    double i0 = 3e-7;
    double vth0 = 0.55;
    double alpha = 160.0;
    double beta = 9000.0;
    double bulk = 0.0;
    double n_slope = 5e-4;   // per kelvin; 0 for a device that the thermal fit recovers exactly

    double n(double celsius) const { return 1.45 + n_slope * celsius; }

    double f_v(double celsius, double voltage) const {
        double x = (voltage - 1.80) / kelvin(celsius);
        return 1.0 + alpha * x + beta * x * x;
    }

    double channel(double celsius, double voltage, double drive) const {
        double ratio = kelvin(celsius) / reference_kelvin;
        double slope_voltage = n(celsius) * thermal_voltage(kelvin(celsius));
        return i0 * ratio * ratio * std::exp((drive - vth0) / slope_voltage) * f_v(celsius, voltage);
    }

    TerminalCurrents currents(double celsius, double voltage, double drive) const {
        TerminalCurrents current;
        current.source = channel(celsius, voltage, drive);
        current.bulk = bulk;
        current.drain = current.source + bulk;
        return current;
    }

    DeviceMeasurement measure(const std::string& flavour, double width, double length) const {
        DeviceMeasurement measurement;
        auto polarity = flavour[0] == 'p' ? Polarity::pmos : Polarity::nmos;
        measurement.flavour = {flavour, polarity, width, length};
        measurement.process = "tt";
        measurement.gmin = 1e-18;
        for (double temperature : grid_temperatures) {
            for (double voltage : grid_voltages)
                measurement.off.push_back({temperature, voltage, currents(temperature, voltage, 0.0), {}});
            for (int step = 0; step <= 120; ++step) {
                double drive = step * 0.01;
                measurement.sweep.push_back({temperature, 1.80, drive, currents(temperature, 1.80, drive)});
            }
        }
        return measurement;
    }
};

std::string failure_of(const std::function<void()>& step) {
    try {
        step();
    } catch (const std::exception& failure) {
        return failure.what();
    }
    return "";
}

SweepPoint sweep_point(double celsius, double drive, double channel) {
    TerminalCurrents current;
    current.source = channel;
    current.drain = channel;
    return {celsius, 1.80, drive, current};
}

OffPoint off_point(double celsius, double voltage, double channel) {
    TerminalCurrents current;
    current.source = channel;
    current.drain = channel;
    return {celsius, voltage, current, {}};
}

// An exponential sweep of slope n at 75 C, 0 to 1.2 V in 10 mV, from 1e-14 A to past the window
std::vector<SweepPoint> sweep_at_75(double n, double start = 1e-14) {
    std::vector<SweepPoint> sweep;
    double slope_voltage = n * thermal_voltage(kelvin(75));
    for (int step = 0; step <= 120; ++step)
        sweep.push_back(sweep_point(75, step * 0.01, start * std::exp(step * 0.01 / slope_voltage)));
    return sweep;
}

// Off points at V* of the synthetic device at the grid temperatures, with their slopes
std::vector<OffPoint> reference_points(const SyntheticDevice& device) {
    std::vector<OffPoint> points;
    for (double temperature : grid_temperatures)
        points.push_back({temperature, 1.80, device.currents(temperature, 1.80, 0.0), {}});
    return points;
}

// A device of constant n, whose off current the thermal fit describes exactly
SyntheticDevice constant_slope_device() {
    SyntheticDevice device;
    device.n_slope = 0;
    return device;
}

std::vector<OffPoint> voltage_points(const SyntheticDevice& device, const std::vector<double>& temperatures) {
    std::vector<OffPoint> points;
    for (double temperature : temperatures)
        for (double voltage : grid_voltages) points.push_back({temperature, voltage, device.currents(temperature, voltage, 0.0), {}});
    return points;
}

const Flavour narrow{"nfet_01v8", Polarity::nmos, 0.36, 0.15};

}  // namespace

TEST(FitsUnits, ThermalVoltageAndKelvin) {
    EXPECT_NEAR(thermal_voltage(kelvin(25)), 0.025693, 1e-6);
    EXPECT_DOUBLE_EQ(kelvin(-40), 233.15);
    EXPECT_NEAR(thermal_voltage(kelvin(125)) / thermal_voltage(kelvin(-40)), 398.15 / 233.15, 1e-12);
    EXPECT_DOUBLE_EQ(channel_floor(FitRules{}, 1.80), 1.8e-16);
    EXPECT_DOUBLE_EQ(channel_floor(FitRules{}, 1.40), 1.4e-16);
}

TEST(FitsSlope, RecoversSlopeAt75C) {
    auto fit = fit_slope(sweep_at_75(1.37), narrow, FitRules{});
    EXPECT_DOUBLE_EQ(fit.temperature, 75);
    EXPECT_NEAR(fit.n, 1.37, 1.37e-9);

    // window of 2.4e-11 A to 2.4e-9 A, with W/L = 2.4
    double slope_voltage = 1.37 * thermal_voltage(kelvin(75));
    double first = std::ceil(slope_voltage * std::log(2.4e-11 / 1e-14) / 0.01);
    double last = std::floor(slope_voltage * std::log(2.4e-9 / 1e-14) / 0.01);
    EXPECT_EQ(fit.points, static_cast<std::size_t>(last - first + 1));
    EXPECT_NEAR(fit.drive_low, first * 0.01, 1e-12);
    EXPECT_NEAR(fit.drive_high, last * 0.01, 1e-12);
}

TEST(FitsSlope, LocalSlopesOfABentSweepInBothOrders) {
    // n of 1.3 over the first five steps of the window, then 1.6
    double step_voltage = thermal_voltage(kelvin(75));
    std::vector<SweepPoint> sweep;
    double channel = 1.01 * 1e-4 * 2.4e-7;
    for (int step = 0; step < 12; ++step) {
        sweep.push_back(sweep_point(75, 0.2 + 0.01 * step, channel));
        channel *= std::exp(0.01 / ((step < 5 ? 1.3 : 1.6) * step_voltage));
    }
    auto fit = fit_slope(sweep, narrow, FitRules{});
    EXPECT_NEAR(fit.local_low, 1.3, 1e-9);
    EXPECT_NEAR(fit.local_high, 1.6, 1e-9);
    EXPECT_GT(fit.n, 1.3);
    EXPECT_LT(fit.n, 1.6);

    std::reverse(sweep.begin(), sweep.end());
    auto reversed = fit_slope(sweep, narrow, FitRules{});
    EXPECT_NEAR(reversed.local_low, 1.3, 1e-9);
    EXPECT_NEAR(reversed.local_high, 1.6, 1e-9);

    auto straight = fit_slope(sweep_at_75(1.37), narrow, FitRules{});
    EXPECT_NEAR(straight.local_low, 1.37, 1e-6);
    EXPECT_NEAR(straight.local_high, 1.37, 1e-6);
}

TEST(FitsSlope, SweepNeverInWindowThrowsNamingTemperature) {
    auto sweep = sweep_at_75(1.37, 1e-20);
    sweep.resize(40);
    auto failure = failure_of([&] { fit_slope(sweep, narrow, FitRules{}); });
    EXPECT_NE(failure.find("75 C"), std::string::npos) << failure;
}

TEST(FitsSlope, NotFiniteThrows) {
    auto sweep = sweep_at_75(1.37);
    sweep[3].current.source = NAN;
    EXPECT_THROW(fit_slope(sweep, narrow, FitRules{}), std::runtime_error);
    sweep = sweep_at_75(1.37);
    sweep[100].current.bulk = INFINITY;
    EXPECT_THROW(fit_slope(sweep, narrow, FitRules{}), std::runtime_error);
}

TEST(FitsSlope, TwoTemperaturesThrow) {
    auto sweep = sweep_at_75(1.37);
    sweep[50].temperature = 100;
    EXPECT_THROW(fit_slope(sweep, narrow, FitRules{}), std::runtime_error);
    EXPECT_THROW(fit_slope({}, narrow, FitRules{}), std::runtime_error);
}

TEST(FitsSlope, PointLimitAndWindowEdges) {
    double low = 1e-4 * 2.4e-7;
    double high = 1e-2 * 2.4e-7;
    double slope_voltage = 1.37 * thermal_voltage(kelvin(75));
    auto point = [&](double channel) { return sweep_point(75, slope_voltage * std::log(channel / 1e-14), channel); };

    // two inside, the outer two just past the edges
    std::vector<SweepPoint> sweep{point(0.99 * low), point(1.01 * low), point(10 * low), point(1.01 * high)};
    EXPECT_THROW(fit_slope(sweep, narrow, FitRules{}), std::runtime_error);

    sweep.push_back(point(0.99 * high));
    auto fit = fit_slope(sweep, narrow, FitRules{});
    EXPECT_EQ(fit.points, 3u);
    EXPECT_NEAR(fit.n, 1.37, 1.37e-9);

    // a floor just over the lowest point inside leaves two
    FitRules raised;
    raised.gmin = 1.02 * low / (raised.floor_factor * 1.80);
    EXPECT_THROW(fit_slope(sweep, narrow, raised), std::runtime_error);
}

TEST(FitsSlope, FallingCurrentThrows) {
    auto sweep = sweep_at_75(1.37);
    for (auto& point : sweep) point.gate_drive = -point.gate_drive;
    EXPECT_THROW(fit_slope(sweep, narrow, FitRules{}), std::runtime_error);
}

TEST(FitsDoubling, KnownPairInBothOrders) {
    EXPECT_NEAR(doubling_temperature(25, 1e-14, 50, 4e-14), 12.5, 1e-12);
    EXPECT_DOUBLE_EQ(doubling_temperature(25, 1e-14, 50, 3e-14), doubling_temperature(50, 3e-14, 25, 1e-14));
    EXPECT_NEAR(doubling_temperature(50, 3e-14, 25, 1e-14), 25 * std::log(2.0) / std::log(3.0), 1e-12);
}

TEST(FitsDoubling, BadPairsThrow) {
    EXPECT_THROW(doubling_temperature(25, 3e-14, 50, 1e-14), std::runtime_error);
    EXPECT_THROW(doubling_temperature(50, 1e-14, 25, 3e-14), std::runtime_error);
    EXPECT_THROW(doubling_temperature(25, 1e-14, 25, 3e-14), std::runtime_error);
    EXPECT_THROW(doubling_temperature(25, 1e-14, 50, 1e-14), std::runtime_error);
    EXPECT_THROW(doubling_temperature(25, 0.0, 50, 1e-14), std::runtime_error);
    EXPECT_THROW(doubling_temperature(25, 1e-14, 50, -1e-14), std::runtime_error);
    EXPECT_THROW(doubling_temperature(25, NAN, 50, 1e-14), std::runtime_error);
    EXPECT_THROW(doubling_temperature(25, 1e-14, NAN, 3e-14), std::runtime_error);
}

TEST(FitsThermal, RecoversI0AndThreshold) {
    auto device = constant_slope_device();
    auto fit = fit_thermal(reference_points(device), 1.45, FitRules{});
    EXPECT_NEAR(fit.i0, 3e-7, 3e-7 * 1e-9);
    EXPECT_NEAR(fit.vth_eff, 0.55, 0.55 * 1e-9);
    ASSERT_EQ(fit.errors.size(), 8u);
    EXPECT_DOUBLE_EQ(fit.errors.front().temperature, -40);
    EXPECT_DOUBLE_EQ(fit.errors.back().temperature, 125);
    EXPECT_NEAR(fit.worst_error, 0.0, 1e-9);

    // another n reads the same currents with another threshold and leaves errors
    auto other = fit_thermal(reference_points(device), 1.60, FitRules{});
    EXPECT_GT(std::fabs(other.vth_eff - 0.55), 0.01);
}

TEST(FitsThermal, PointUnderFloorIsLeftOut) {
    auto device = constant_slope_device();
    auto points = reference_points(device);
    points[1].current.source = 1.7e-16;
    auto fit = fit_thermal(points, 1.45, FitRules{});
    EXPECT_EQ(fit.errors.size(), 7u);
    for (const auto& error : fit.errors) EXPECT_NE(error.temperature, -15);
    EXPECT_NEAR(fit.vth_eff, 0.55, 0.55 * 1e-9);
}

TEST(FitsThermal, ThreeTemperaturesAboveFloor) {
    auto device = constant_slope_device();
    auto points = reference_points(device);
    for (std::size_t index = 0; index < 5; ++index) points[index].current.source = 1e-16;
    auto fit = fit_thermal(points, 1.45, FitRules{});
    EXPECT_EQ(fit.errors.size(), 3u);
    EXPECT_NEAR(fit.i0, 3e-7, 3e-7 * 1e-9);

    points[5].current.source = 1e-16;
    EXPECT_THROW(fit_thermal(points, 1.45, FitRules{}), std::runtime_error);
}

TEST(FitsThermal, BadSlopeOrGarbledPointsThrow) {
    auto device = constant_slope_device();
    EXPECT_THROW(fit_thermal(reference_points(device), 0.0, FitRules{}), std::runtime_error);
    EXPECT_THROW(fit_thermal(reference_points(device), -1.45, FitRules{}), std::runtime_error);
    EXPECT_THROW(fit_thermal(reference_points(device), NAN, FitRules{}), std::runtime_error);

    auto points = reference_points(device);
    points[2].voltage = 1.70;
    EXPECT_THROW(fit_thermal(points, 1.45, FitRules{}), std::runtime_error);
    points = reference_points(device);
    points[2].current.source = NAN;
    EXPECT_THROW(fit_thermal(points, 1.45, FitRules{}), std::runtime_error);
    points = reference_points(device);
    points[2].temperature = points[3].temperature;
    EXPECT_THROW(fit_thermal(points, 1.45, FitRules{}), std::runtime_error);
}

TEST(FitsThermal, WorstErrorKeepsItsSignInBothDirections) {
    auto device = constant_slope_device();
    for (double factor : {1.2, 1 / 1.2}) {
        auto points = reference_points(device);
        points[4].current.source *= factor;
        auto fit = fit_thermal(points, 1.45, FitRules{});
        auto worst = std::max_element(fit.errors.begin(), fit.errors.end(),
                                      [](const auto& a, const auto& b) { return std::fabs(a.error) < std::fabs(b.error); });
        EXPECT_DOUBLE_EQ(worst->temperature, 50);
        EXPECT_EQ(fit.worst_error, worst->error);
        EXPECT_EQ(fit.worst_error < 0, factor > 1) << factor;
    }
}

TEST(FitsVoltage, RecoversAlphaAndBetaWithKelvin) {
    SyntheticDevice device;
    auto fit = fit_voltage(voltage_points(device, {-40, 25, 125}), FitRules{});
    EXPECT_NEAR(fit.alpha, 160.0, 160.0 * 1e-9);
    EXPECT_NEAR(fit.beta, 9000.0, 9000.0 * 1e-7);
    ASSERT_EQ(fit.errors.size(), 18u);
    EXPECT_NEAR(fit.worst_error, 0.0, 1e-9);
    for (const auto& error : fit.errors)
        if (error.voltage == 1.80) {
            EXPECT_EQ(error.error, 0.0);
        }
}

TEST(FitsVoltage, CelsiusDataDoesNotFit) {
    std::vector<OffPoint> points;
    for (double temperature : {-40.0, 25.0, 125.0})
        for (double voltage : grid_voltages) {
            double x = (voltage - 1.80) / temperature;
            points.push_back(off_point(temperature, voltage, 1e-12 * (1 + 0.2 * x + 0.004 * x * x)));
        }
    auto fit = fit_voltage(points, FitRules{});
    EXPECT_GT(std::fabs(fit.worst_error), 1e-3);
}

TEST(FitsVoltage, PointLimitAndSingularSets) {
    SyntheticDevice device;
    std::vector<OffPoint> points;
    for (double temperature : {25.0, 75.0}) points.push_back({temperature, 1.80, device.currents(temperature, 1.80, 0), {}});
    EXPECT_THROW(fit_voltage(points, FitRules{}), std::runtime_error);

    points.push_back({25, 1.40, device.currents(25, 1.40, 0), {}});
    points.push_back({75, 1.95, device.currents(75, 1.95, 0), {}});
    EXPECT_THROW(fit_voltage(points, FitRules{}), std::runtime_error);

    points.push_back({75, 1.50, device.currents(75, 1.50, 0), {}});
    auto fit = fit_voltage(points, FitRules{});
    EXPECT_NEAR(fit.alpha, 160.0, 160.0 * 1e-9);
    EXPECT_EQ(fit.errors.size(), 5u);

    // a point given twice, within the parse tolerance
    points.push_back({75 + 1e-12, 1.50, device.currents(75, 1.50, 0), {}});
    EXPECT_THROW(fit_voltage(points, FitRules{}), std::runtime_error);
}

TEST(FitsVoltage, TemperatureWithoutReferencePointThrows) {
    SyntheticDevice device;
    auto points = voltage_points(device, {-40, 25, 125});
    points.erase(points.begin() + 10);
    auto failure = failure_of([&] { fit_voltage(points, FitRules{}); });
    EXPECT_NE(failure.find("25 C"), std::string::npos) << failure;

    points = voltage_points(device, {-40, 25, 125});
    points[7].current.source = NAN;
    EXPECT_THROW(fit_voltage(points, FitRules{}), std::runtime_error);
}

TEST(FitsVoltage, FloorLeavesOutPointAndItsTemperature) {
    SyntheticDevice device;
    auto points = voltage_points(device, {-40, 25, 125});
    points[5].current.source = 1.9e-16;   // -40 C, 1.95 V, just under its floor of 1.95e-16 A
    points[16].current.source = 1.7e-16;  // 125 C, V*, under 1.8e-16 A, so all of 125 C goes
    auto fit = fit_voltage(points, FitRules{});
    EXPECT_EQ(fit.errors.size(), 11u);
    EXPECT_NEAR(fit.beta, 9000.0, 9000.0 * 1e-7);
    for (const auto& error : fit.errors) {
        EXPECT_NE(error.temperature, 125);
        EXPECT_FALSE(error.temperature == -40 && error.voltage == 1.95);
    }

    // just over the floor of 1.4e-16 A at 1.40 V, though under that of V*
    points = voltage_points(device, {-40, 25, 125});
    points[0].current.source = 1.45e-16;
    EXPECT_EQ(fit_voltage(points, FitRules{}).errors.size(), 18u);
}

TEST(FitsVoltage, WorstErrorKeepsItsSignInBothDirections) {
    SyntheticDevice device;
    for (double factor : {1.1, 1 / 1.1}) {
        auto points = voltage_points(device, {-40, 25, 125});
        points[6].current.source *= factor;
        auto fit = fit_voltage(points, FitRules{});
        auto worst = std::max_element(fit.errors.begin(), fit.errors.end(),
                                      [](const auto& a, const auto& b) { return std::fabs(a.error) < std::fabs(b.error); });
        EXPECT_EQ(fit.worst_error, worst->error);
        EXPECT_DOUBLE_EQ(worst->temperature, 25);
        EXPECT_DOUBLE_EQ(worst->voltage, 1.40);
        EXPECT_EQ(fit.worst_error < 0, factor > 1) << factor;
    }
}

TEST(FitsDevice, RecoversEveryFigureOnFullGrid) {
    auto device = constant_slope_device();
    auto measurement = device.measure("nfet_01v8", 0.65, 0.15);
    std::reverse(measurement.off.begin(), measurement.off.end());
    auto fit = fit_device(measurement, FitRules{});

    ASSERT_EQ(fit.slopes.size(), 8u);
    for (std::size_t index = 0; index < 8; ++index) {
        EXPECT_DOUBLE_EQ(fit.slopes[index].temperature, grid_temperatures[index]);
        EXPECT_NEAR(fit.slopes[index].n, device.n(grid_temperatures[index]), 1e-9);
    }
    EXPECT_NEAR(fit.n_reference, 1.45, 1.45 * 1e-6);
    EXPECT_NEAR(fit.thermal.i0, 3e-7, 3e-7 * 1e-6);
    EXPECT_NEAR(fit.thermal.vth_eff, 0.55, 0.55 * 1e-6);
    EXPECT_NEAR(fit.voltage.alpha, 160.0, 160.0 * 1e-6);
    EXPECT_NEAR(fit.voltage.beta, 9000.0, 9000.0 * 1e-6);
    EXPECT_NEAR(fit.thermal.worst_error, 0.0, 1e-9);
    EXPECT_NEAR(fit.voltage.worst_error, 0.0, 1e-9);

    double expected = 25 * std::log(2.0) / std::log(device.channel(50, 1.80, 0) / device.channel(25, 1.80, 0));
    EXPECT_NEAR(fit.doubling, expected, expected * 1e-9);

    EXPECT_DOUBLE_EQ(fit.thermal_range.temperature_low, -40);
    EXPECT_DOUBLE_EQ(fit.thermal_range.temperature_high, 125);
    EXPECT_DOUBLE_EQ(fit.thermal_range.voltage_low, 1.80);
    EXPECT_DOUBLE_EQ(fit.thermal_range.voltage_high, 1.80);
    EXPECT_EQ(fit.thermal_range.used, 8u);
    EXPECT_EQ(fit.thermal_range.under_floor, 0u);
    EXPECT_DOUBLE_EQ(fit.voltage_range.voltage_low, 1.40);
    EXPECT_DOUBLE_EQ(fit.voltage_range.voltage_high, 1.95);
    EXPECT_EQ(fit.voltage_range.used, 48u);
    EXPECT_EQ(fit.voltage_range.under_floor, 0u);

    ASSERT_EQ(fit.reference.size(), 8u);
    for (std::size_t index = 0; index < 8; ++index) {
        EXPECT_DOUBLE_EQ(fit.reference[index].temperature, grid_temperatures[index]);
        EXPECT_DOUBLE_EQ(fit.reference[index].voltage, 1.80);
    }
}

TEST(FitsDevice, SlopesFollowTemperatureAndFTTakesTheSlopeAt25C) {
    SyntheticDevice device;
    auto fit = fit_device(device.measure("nfet_01v8", 0.65, 0.15), FitRules{});
    ASSERT_EQ(fit.slopes.size(), 8u);
    for (std::size_t index = 0; index < 8; ++index)
        EXPECT_NEAR(fit.slopes[index].n, device.n(grid_temperatures[index]), 1e-9);
    EXPECT_NEAR(fit.n_reference, 1.4625, 1.4625 * 1e-6);

    auto thermal = fit_thermal(fit.reference, fit.n_reference, FitRules{});
    EXPECT_DOUBLE_EQ(fit.thermal.vth_eff, thermal.vth_eff);
    EXPECT_DOUBLE_EQ(fit.thermal.worst_error, thermal.worst_error);
}

TEST(FitsDevice, ColdChannelUnderFloorIsLeftOut) {
    auto device = constant_slope_device();
    device.vth0 = 0.70;
    for (double voltage : grid_voltages) {
        EXPECT_LT(device.channel(-15, voltage, 0), channel_floor(FitRules{}, voltage));
        EXPECT_GT(device.channel(10, voltage, 0), channel_floor(FitRules{}, voltage));
    }

    auto fit = fit_device(device.measure("nfet_01v8_lvt", 0.65, 0.15), FitRules{});
    EXPECT_EQ(fit.slopes.size(), 8u);
    EXPECT_NEAR(fit.thermal.vth_eff, 0.70, 0.70 * 1e-6);
    EXPECT_NEAR(fit.voltage.alpha, 160.0, 160.0 * 1e-6);
    EXPECT_DOUBLE_EQ(fit.thermal_range.temperature_low, 10);
    EXPECT_DOUBLE_EQ(fit.thermal_range.temperature_high, 125);
    EXPECT_EQ(fit.thermal_range.used, 6u);
    EXPECT_EQ(fit.thermal_range.under_floor, 2u);
    EXPECT_DOUBLE_EQ(fit.voltage_range.temperature_low, 10);
    EXPECT_EQ(fit.voltage_range.used, 36u);
    EXPECT_EQ(fit.voltage_range.under_floor, 12u);
    EXPECT_EQ(fit.reference.size(), 8u);
}

TEST(FitsDevice, DoublingFollowsChannelNotBulk) {
    // channel 4.6 fA at 25 C beside a flat bulk of 1.5 pA
    auto device = constant_slope_device();
    device.vth0 = device.n(25) * thermal_voltage(kelvin(25)) * std::log(device.i0 / 4.6e-15);
    device.bulk = 1.5e-12;
    ASSERT_NEAR(device.channel(25, 1.80, 0), 4.6e-15, 1e-20);

    auto fit = fit_device(device.measure("pfet_01v8_hvt", 0.42, 0.15), FitRules{});
    double channel = doubling_temperature(25, device.channel(25, 1.80, 0), 50, device.channel(50, 1.80, 0));
    double drain = doubling_temperature(25, device.currents(25, 1.80, 0).drain, 50, device.currents(50, 1.80, 0).drain);
    EXPECT_NEAR(fit.doubling, channel, channel * 1e-9);
    EXPECT_NEAR(fit.n_reference, device.n(25), 1e-9);
    EXPECT_NEAR(fit.thermal.vth_eff, device.vth0, 1e-9);
    EXPECT_LT(fit.doubling, 20);
    EXPECT_GT(drain, 300);
}

TEST(FitsDevice, FailureNamesFlavourAndProcess) {
    SyntheticDevice device;
    auto prefix = std::string("pfet_01v8_hvt tt: ");
    auto starts = [&](const std::string& failure) { return failure.rfind(prefix, 0) == 0; };
    auto base = device.measure("pfet_01v8_hvt", 0.42, 0.15);

    auto measurement = base;
    measurement.off[9].current.drain = NAN;
    auto failure = failure_of([&] { fit_device(measurement, FitRules{}); });
    EXPECT_TRUE(starts(failure)) << failure;

    measurement = base;
    measurement.sweep[500].current.source = NAN;
    EXPECT_TRUE(starts(failure_of([&] { fit_device(measurement, FitRules{}); })));

    // no sweep at 25 C
    measurement = base;
    measurement.sweep.erase(std::remove_if(measurement.sweep.begin(), measurement.sweep.end(),
                                           [](const auto& point) { return point.temperature == 25; }),
                            measurement.sweep.end());
    failure = failure_of([&] { fit_device(measurement, FitRules{}); });
    EXPECT_TRUE(starts(failure)) << failure;

    // the 50 C sweep stops before the window
    measurement = base;
    measurement.sweep.erase(std::remove_if(measurement.sweep.begin(), measurement.sweep.end(),
                                           [](const auto& point) { return point.temperature == 50 && point.gate_drive > 0.05; }),
                            measurement.sweep.end());
    failure = failure_of([&] { fit_device(measurement, FitRules{}); });
    EXPECT_TRUE(starts(failure)) << failure;
    EXPECT_NE(failure.find("50 C"), std::string::npos) << failure;

    // no off point at 50 C, V*, for the doubling
    measurement = base;
    measurement.off.erase(std::remove_if(measurement.off.begin(), measurement.off.end(),
                                         [](const auto& point) { return point.temperature == 50 && point.voltage == 1.80; }),
                          measurement.off.end());
    EXPECT_TRUE(starts(failure_of([&] { fit_device(measurement, FitRules{}); })));

    measurement = base;
    measurement.off.clear();
    measurement.sweep.clear();
    EXPECT_TRUE(starts(failure_of([&] { fit_device(measurement, FitRules{}); })));

    // a session at another gmin than the floor assumes
    measurement = base;
    measurement.gmin = 1e-15;
    failure = failure_of([&] { fit_device(measurement, FitRules{}); });
    EXPECT_TRUE(starts(failure)) << failure;
    EXPECT_NE(failure.find("gmin"), std::string::npos) << failure;
}
