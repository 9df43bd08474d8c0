#include "device/fits.h"

#include <Eigen/Dense>
#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace idle_nadir {

namespace {

constexpr double boltzmann = 1.380649e-23;        // J/K, exact since 2019
constexpr double charge = 1.602176634e-19;        // C, exact since 2019
constexpr double tolerance = 1e-9;                // of parsed temperatures and voltages
constexpr double largest_condition = 1e8;       // past it a fit keeps under half the digits of a double

bool same(double a, double b) { return std::fabs(a - b) <= tolerance; }

bool finite(const TerminalCurrents& current) {
    return std::isfinite(current.drain) && std::isfinite(current.gate) && std::isfinite(current.source) &&
           std::isfinite(current.bulk);
}

void check_finite(const OffPoint& point) {
    if (!std::isfinite(point.temperature) || !std::isfinite(point.voltage) || !finite(point.current))
        throw std::runtime_error(
            fmt::format("off point at {:g} C, {:g} V has a value that is not finite", point.temperature, point.voltage));
}

void check_finite(const SweepPoint& point) {
    if (!std::isfinite(point.temperature) || !std::isfinite(point.drain_voltage) || !std::isfinite(point.gate_drive) ||
        !finite(point.current))
        throw std::runtime_error(fmt::format("sweep point at {:g} C, drive {:g} V has a value that is not finite",
                                             point.temperature, point.gate_drive));
}

bool above_floor(const FitRules& rules, double current, double voltage) {
    return current > channel_floor(rules, voltage);
}

// Scale the columns to unit length first, so that the condition number compares the shapes of the
// columns and not their units. A singular or near-singular system throws rather than returning a fit.
Eigen::VectorXd least_squares(const Eigen::MatrixXd& design, const Eigen::VectorXd& target, const std::string& what) {
    if (design.rows() < design.cols())
        throw std::runtime_error(fmt::format("{}: {} points for {} unknowns", what, design.rows(), design.cols()));

    Eigen::VectorXd scale = design.colwise().norm().transpose();
    for (Eigen::Index column = 0; column < scale.size(); ++column)
        if (!(scale(column) > 0) || !std::isfinite(scale(column)))
            throw std::runtime_error(fmt::format("{}: singular fit", what));
    Eigen::MatrixXd scaled = design * scale.cwiseInverse().asDiagonal();

    Eigen::JacobiSVD<Eigen::MatrixXd> svd(scaled, Eigen::ComputeThinU | Eigen::ComputeThinV);
    const auto& values = svd.singularValues();
    double condition = values(0) / values(values.size() - 1);
    if (!(condition < largest_condition))
        throw std::runtime_error(fmt::format("{}: singular fit (condition number {:.3g})", what, condition));

    Eigen::VectorXd solution = svd.solve(target).cwiseQuotient(scale);
    if (!solution.allFinite()) throw std::runtime_error(fmt::format("{}: fit is not finite", what));
    return solution;
}

template <typename Error>
double worst_of(const std::vector<Error>& errors) {
    double worst = 0.0;
    for (const auto& error : errors)
        if (std::fabs(error.error) > std::fabs(worst)) worst = error.error;
    return worst;
}

template <typename Error>
FitRange range_of(const std::vector<Error>& errors, double voltage_low, double voltage_high, std::size_t total) {
    auto [low, high] = std::minmax_element(errors.begin(), errors.end(),
                                           [](const auto& a, const auto& b) { return a.temperature < b.temperature; });
    return {low->temperature, high->temperature, voltage_low, voltage_high, errors.size(), total - errors.size()};
}

void check_result(const DeviceFit& fit) {
    std::vector<double> values{fit.n_reference, fit.thermal.i0, fit.thermal.vth_eff, fit.thermal.worst_error,
                               fit.doubling, fit.voltage.alpha, fit.voltage.beta, fit.voltage.worst_error};
    for (const auto& slope : fit.slopes) values.insert(values.end(), {slope.n, slope.drive_low, slope.drive_high});
    for (const auto& error : fit.thermal.errors) values.insert(values.end(), {error.measured, error.model, error.error});
    for (const auto& error : fit.voltage.errors) values.insert(values.end(), {error.measured, error.model, error.error});
    if (!std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); }))
        throw std::runtime_error("a fitted value is not finite");
}

}  // namespace

double kelvin(double celsius) { return celsius + 273.15; }

double thermal_voltage(double kelvin) { return boltzmann * kelvin / charge; }

const SlopeFit& slope_at(const std::vector<SlopeFit>& slopes, double temperature) {
    for (const auto& slope : slopes)
        if (same(slope.temperature, temperature)) return slope;
    throw std::runtime_error(fmt::format("no subthreshold slope at {:g} C", temperature));
}

double channel_floor(const FitRules& rules, double voltage) { return rules.floor_factor * rules.gmin * voltage; }

SlopeFit fit_slope(const std::vector<SweepPoint>& sweep, const Flavour& flavour, const FitRules& rules) {
    if (sweep.empty()) throw std::runtime_error("no sweep points");
    if (!(flavour.width_um > 0) || !(flavour.length_um > 0))
        throw std::runtime_error(fmt::format("{} has no positive width and length", flavour.name));
    if (!(rules.threshold_current > 0) || !(rules.window_low > 0) || !(rules.window_low < rules.window_high))
        throw std::runtime_error("slope window is empty");

    double temperature = sweep.front().temperature;
    for (const auto& point : sweep) {
        check_finite(point);
        if (!same(point.temperature, temperature))
            throw std::runtime_error(
                fmt::format("sweep points of {:g} C and {:g} C in one slope fit", temperature, point.temperature));
    }

    // Window
    double threshold = rules.threshold_current * flavour.width_um / flavour.length_um;
    double low = rules.window_low * threshold;
    double high = rules.window_high * threshold;
    std::vector<const SweepPoint*> used;
    for (const auto& point : sweep) {
        double channel = point.current.channel();
        if (channel >= low && channel <= high && above_floor(rules, channel, point.drain_voltage)) used.push_back(&point);
    }
    if (used.size() < rules.least_slope_points || used.size() < 2)
        throw std::runtime_error(fmt::format("{} sweep points at {:g} C in the slope window of {:.3g} A to {:.3g} A, "
                                             "needs {}",
                                             used.size(), temperature, low, high, rules.least_slope_points));

    // Gate drive against ln Is
    Eigen::MatrixXd design(used.size(), 2);
    Eigen::VectorXd drive(used.size());
    for (std::size_t row = 0; row < used.size(); ++row) {
        design(row, 0) = 1.0;
        design(row, 1) = std::log(used[row]->current.channel());
        drive(row) = used[row]->gate_drive;
    }
    auto solution = least_squares(design, drive, fmt::format("slope at {:g} C", temperature));

    SlopeFit fit;
    fit.temperature = temperature;
    fit.n = solution(1) / thermal_voltage(kelvin(temperature));
    if (!(fit.n > 0))
        throw std::runtime_error(fmt::format("channel current at {:g} C does not rise with the gate drive", temperature));
    fit.points = used.size();
    fit.drive_low = drive.minCoeff();
    fit.drive_high = drive.maxCoeff();

    // local n, which the least squares averages
    std::vector<const SweepPoint*> ordered = used;
    std::stable_sort(ordered.begin(), ordered.end(),
                     [](const SweepPoint* left, const SweepPoint* right) { return left->gate_drive < right->gate_drive; });
    fit.local_low = std::numeric_limits<double>::infinity();
    fit.local_high = -std::numeric_limits<double>::infinity();
    for (std::size_t i = 1; i < ordered.size(); ++i) {
        double rise = std::log(ordered[i]->current.channel() / ordered[i - 1]->current.channel());
        double local = (ordered[i]->gate_drive - ordered[i - 1]->gate_drive) / (rise * thermal_voltage(kelvin(temperature)));
        if (!std::isfinite(local) || !(local > 0))
            throw std::runtime_error(fmt::format("channel current at {:g} C does not rise from {:g} V to {:g} V of gate "
                                                 "drive",
                                                 temperature, ordered[i - 1]->gate_drive, ordered[i]->gate_drive));
        fit.local_low = std::min(fit.local_low, local);
        fit.local_high = std::max(fit.local_high, local);
    }
    return fit;
}

double doubling_temperature(double t1, double i1, double t2, double i2) {
    if (!std::isfinite(t1) || !std::isfinite(t2) || !std::isfinite(i1) || !std::isfinite(i2))
        throw std::runtime_error("doubling temperature of a value that is not finite");
    if (!(i1 > 0) || !(i2 > 0)) throw std::runtime_error("doubling temperature of a current not above 0");
    if (same(t1, t2)) throw std::runtime_error(fmt::format("doubling temperature of two points at {:g} C", t1));
    if (t2 < t1) {
        std::swap(t1, t2);
        std::swap(i1, i2);
    }

    double growth = std::log(i2 / i1);
    if (growth == 0.0) throw std::runtime_error(fmt::format("current of {:.4g} A at {:g} C and {:g} C", i1, t1, t2));
    if (growth < 0)
        throw std::runtime_error(
            fmt::format("current falls from {:.4g} A at {:g} C to {:.4g} A at {:g} C", i1, t1, i2, t2));
    return (t2 - t1) * std::log(2.0) / growth;
}

ThermalFit fit_thermal(const std::vector<OffPoint>& at_reference, double n, const FitRules& rules) {
    if (!std::isfinite(n) || n <= 0) throw std::runtime_error(fmt::format("thermal fit given n = {:g}", n));
    std::vector<OffPoint> used;
    for (std::size_t index = 0; index < at_reference.size(); ++index) {
        const auto& point = at_reference[index];
        check_finite(point);
        if (!same(point.voltage, rules.reference_voltage))
            throw std::runtime_error(fmt::format("thermal fit given a point at {:g} V, not at V* = {:g} V", point.voltage,
                                                 rules.reference_voltage));
        for (std::size_t other = 0; other < index; ++other)
            if (same(at_reference[other].temperature, point.temperature))
                throw std::runtime_error(fmt::format("two points at {:g} C, {:g} V", point.temperature, point.voltage));
        if (above_floor(rules, point.current.channel(), point.voltage)) used.push_back(point);
    }
    if (used.size() < 3)
        throw std::runtime_error(fmt::format("{} temperatures above the channel floor at {:g} V, the thermal fit needs 3",
                                             used.size(), rules.reference_voltage));
    std::sort(used.begin(), used.end(), [](const auto& a, const auto& b) { return a.temperature < b.temperature; });

    // ln I - 2 ln(T/T*) = ln I0 - Vth_eff / (n VT)
    double reference = kelvin(rules.reference_temperature);
    std::vector<double> slope_voltage;
    Eigen::MatrixXd design(used.size(), 2);
    Eigen::VectorXd target(used.size());
    for (std::size_t row = 0; row < used.size(); ++row) {
        double absolute = kelvin(used[row].temperature);
        slope_voltage.push_back(n * thermal_voltage(absolute));
        design(row, 0) = 1.0;
        design(row, 1) = -1.0 / slope_voltage.back();
        target(row) = std::log(used[row].current.channel()) - 2.0 * std::log(absolute / reference);
    }
    auto solution = least_squares(design, target, "thermal fit");

    ThermalFit fit;
    fit.i0 = std::exp(solution(0));
    fit.vth_eff = solution(1);
    for (std::size_t row = 0; row < used.size(); ++row) {
        TemperatureError error;
        error.temperature = used[row].temperature;
        error.measured = used[row].current.channel();
        double ratio = kelvin(error.temperature) / reference;
        error.model = fit.i0 * ratio * ratio * std::exp(-fit.vth_eff / slope_voltage[row]);
        error.error = error.model / error.measured - 1.0;
        fit.errors.push_back(error);
    }
    fit.worst_error = worst_of(fit.errors);
    return fit;
}

VoltageFit fit_voltage(const std::vector<OffPoint>& off, const FitRules& rules) {
    double reference_voltage = rules.reference_voltage;
    for (const auto& point : off) check_finite(point);

    // Points with their V* point, both above the floor
    std::vector<VoltageError> used;
    for (std::size_t index = 0; index < off.size(); ++index) {
        const auto& point = off[index];
        const OffPoint* reference = nullptr;
        for (std::size_t other = 0; other < off.size(); ++other) {
            if (!same(off[other].temperature, point.temperature)) continue;
            if (other != index && same(off[other].voltage, point.voltage))
                throw std::runtime_error(fmt::format("two points at {:g} C, {:g} V", point.temperature, point.voltage));
            if (same(off[other].voltage, reference_voltage)) reference = &off[other];
        }
        if (reference == nullptr)
            throw std::runtime_error(fmt::format("no off point at V* = {:g} V at {:g} C", reference_voltage, point.temperature));
        if (!above_floor(rules, point.current.channel(), point.voltage) ||
            !above_floor(rules, reference->current.channel(), reference->voltage))
            continue;

        VoltageError error;
        error.temperature = point.temperature;
        error.voltage = point.voltage;
        error.measured = point.current.channel() / reference->current.channel();
        used.push_back(error);
    }
    std::sort(used.begin(), used.end(), [](const auto& a, const auto& b) {
        return a.temperature < b.temperature || (a.temperature == b.temperature && a.voltage < b.voltage);
    });

    std::vector<const VoltageError*> away;
    for (const auto& error : used)
        if (!same(error.voltage, reference_voltage)) away.push_back(&error);
    if (away.size() < 3)
        throw std::runtime_error(fmt::format("{} points away from V* above the channel floor, the voltage fit needs 3",
                                             away.size()));

    // fV - 1 = alpha x + beta x^2
    Eigen::MatrixXd design(away.size(), 2);
    Eigen::VectorXd target(away.size());
    for (std::size_t row = 0; row < away.size(); ++row) {
        double x = (away[row]->voltage - reference_voltage) / kelvin(away[row]->temperature);
        design(row, 0) = x;
        design(row, 1) = x * x;
        target(row) = away[row]->measured - 1.0;
    }
    auto solution = least_squares(design, target, "voltage fit");

    VoltageFit fit;
    fit.alpha = solution(0);
    fit.beta = solution(1);
    for (auto& error : used) {
        double x = (error.voltage - reference_voltage) / kelvin(error.temperature);
        error.model = 1.0 + fit.alpha * x + fit.beta * x * x;
        error.error = error.model / error.measured - 1.0;
    }
    fit.errors = std::move(used);
    fit.worst_error = worst_of(fit.errors);
    return fit;
}

DeviceFit fit_device(const DeviceMeasurement& measurement, const FitRules& rules) {
    try {
        DeviceFit fit;
        fit.flavour = measurement.flavour;
        fit.process = measurement.process;
        for (const auto& point : measurement.off) check_finite(point);
        for (const auto& point : measurement.sweep) check_finite(point);
        if (measurement.sweep.empty()) throw std::runtime_error("no sweep points");
        if (measurement.gmin != rules.gmin)
            throw std::runtime_error(fmt::format("the session solved at gmin {:g} S, and the floor assumes {:g} S",
                                                 measurement.gmin, rules.gmin));

        // Slopes
        std::vector<double> temperatures;
        for (const auto& point : measurement.sweep)
            if (std::none_of(temperatures.begin(), temperatures.end(),
                             [&](double known) { return same(known, point.temperature); }))
                temperatures.push_back(point.temperature);
        std::sort(temperatures.begin(), temperatures.end());
        for (double temperature : temperatures) {
            std::vector<SweepPoint> points;
            for (const auto& point : measurement.sweep)
                if (same(point.temperature, temperature)) points.push_back(point);
            fit.slopes.push_back(fit_slope(points, measurement.flavour, rules));
        }
        fit.n_reference = slope_at(fit.slopes, rules.reference_temperature).n;

        // Thermal
        for (const auto& point : measurement.off)
            if (same(point.voltage, rules.reference_voltage)) fit.reference.push_back(point);
        std::stable_sort(fit.reference.begin(), fit.reference.end(),
                         [](const auto& a, const auto& b) { return a.temperature < b.temperature; });
        fit.thermal = fit_thermal(fit.reference, fit.n_reference, rules);
        fit.thermal_range = range_of(fit.thermal.errors, rules.reference_voltage, rules.reference_voltage,
                                     fit.reference.size());

        // Doubling
        auto channel_at = [&](double temperature) {
            for (const auto& point : fit.reference)
                if (same(point.temperature, temperature)) {
                    if (!above_floor(rules, point.current.channel(), point.voltage))
                        throw std::runtime_error(fmt::format("channel current at {:g} C, {:g} V is under the floor",
                                                             temperature, point.voltage));
                    return point.current.channel();
                }
            throw std::runtime_error(fmt::format("no off point at {:g} C, {:g} V", temperature, rules.reference_voltage));
        };
        double first = rules.reference_temperature;
        double second = rules.reference_temperature + 25.0;
        fit.doubling = doubling_temperature(first, channel_at(first), second, channel_at(second));

        // Voltage
        fit.voltage = fit_voltage(measurement.off, rules);
        auto [low, high] = std::minmax_element(fit.voltage.errors.begin(), fit.voltage.errors.end(),
                                               [](const auto& a, const auto& b) { return a.voltage < b.voltage; });
        fit.voltage_range = range_of(fit.voltage.errors, low->voltage, high->voltage, measurement.off.size());

        check_result(fit);
        return fit;
    } catch (const std::exception& failure) {
        throw std::runtime_error(
            fmt::format("{} {}: {}", measurement.flavour.name, measurement.process, failure.what()));
    }
}

}  // namespace idle_nadir
