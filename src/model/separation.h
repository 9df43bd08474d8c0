// The separation model of the leakage power of one state, and its residual table over the grid
#pragma once

#include "model/spline.h"

#include <array>
#include <string>
#include <vector>

namespace idle_nadir {

// V* of the separation terms, volts
constexpr double separation_reference_voltage = 1.80;

// The range of the grid; a point outside it in either axis is extrapolated
struct ModelRange {
    double temperature_low = -40.0;   // Celsius
    double temperature_high = 125.0;
    double voltage_low = 1.40;
    double voltage_high = 1.95;

    bool extrapolated(double temperature, double voltage) const;
};

// 1, 1/T, ln T, (V - V*)/T and ((V - V*)/T)^2, with T in kelvin from a Celsius temperature
std::array<double, 5> separation_terms(double temperature, double voltage);

// ln P = sum of coefficients times terms
struct SeparationFit {
    std::array<double, 5> coefficients{};
    double ln_power(double temperature, double voltage) const;
};

// One measured power on the grid
struct GridValue {
    double temperature = 0.0;  // Celsius
    double voltage = 0.0;
    double power = 0.0;        // W
};

// Least squares of ln power on the five terms (Eigen). Throws naming `what` when a power is not finite or
// not positive, or when the design is singular, as it is with every point at one temperature.
SeparationFit fit_separation(const std::vector<GridValue>& values, const std::string& what);

// A model value, and whether its point lies outside the range of the grid
struct ModelValue {
    double power = 0.0;            // W
    double separation_power = 0.0; // the separation terms alone, without the residual
    bool extrapolated = false;
};

// The separation fit of one state plus its residual ln P - fit over the grid, kept as a table over 1/T
// (kelvin) and V and interpolated by a SplineTable, so that the model returns the measured value at every
// grid point. The residual is held at its edge value outside the grid.
struct StateModel {
    SeparationFit fit;
    std::vector<double> temperatures;  // Celsius, ascending
    std::vector<double> voltages;      // ascending
    SplineTable residual;              // rows 1/T ascending, so the hottest temperature first
    ModelRange range;

    // Throws naming `what` when the value is not finite
    ModelValue at(double temperature, double voltage, const std::string& what = "model") const;

    // Largest |residual| in ln over the grid
    double largest_residual() const;
};

// Every (temperature, voltage) pair of the two axes must be in `values` once. Throws naming `what` on a
// missing or doubled point, an axis of fewer than two values, a power that is not finite or not positive, and
// a singular design.
StateModel fit_state_model(const std::vector<double>& temperatures, const std::vector<double>& voltages,
                           const std::vector<GridValue>& values, const std::string& what,
                           const ModelRange& range = {});

}  // namespace idle_nadir
