// Separation model fits of one device flavour (the reference paper, section 4)
#pragma once

#include "device/device.h"

#include <cstddef>
#include <string>
#include <vector>

namespace idle_nadir {

double kelvin(double celsius);

// k_B T / q in volts, with T in kelvin. Every figure takes VT from here.
double thermal_voltage(double kelvin);

struct FitRules {
    double gmin = 1e-18;                // of the sessions, in siemens
    double floor_factor = 100.0;        // a channel current is fitted only above floor_factor * gmin * V
    double reference_voltage = 1.80;    // V*, volts
    double reference_temperature = 25.0;  // T*, Celsius (298.15 K)
    double threshold_current = 1e-7;    // constant-current threshold per square, times W/L
    double window_low = 1e-4;           // slope window, as shares of the constant-current threshold
    double window_high = 1e-2;
    std::size_t least_slope_points = 3;
};

// n at one temperature, from the sweep points whose channel current lies in the slope window
struct SlopeFit {
    double temperature = 0.0;
    double n = 0.0;
    std::size_t points = 0;
    double drive_low = 0.0;             // gate drives of the first and last point used
    double drive_high = 0.0;
    double local_low = 0.0;             // least and greatest n between neighbouring points of the window
    double local_high = 0.0;
};

// The paper's table 1: fT's error at one temperature, model over measured less one
struct TemperatureError {
    double temperature = 0.0;
    double measured = 0.0;              // channel current at V*, amperes
    double model = 0.0;
    double error = 0.0;
};

// I(T) at V* = I0 (T/T*)^2 exp(-Vth_eff/(n VT)), with the one n of the sweep at T*, as the paper's equation 8
// takes one characterised n
struct ThermalFit {
    double i0 = 0.0;                    // amperes
    double vth_eff = 0.0;               // volts
    std::vector<TemperatureError> errors;  // every temperature used
    double worst_error = 0.0;           // signed error of largest magnitude
};

// fV at one point, measured as I(V, T)/I(V*, T)
struct VoltageError {
    double temperature = 0.0;
    double voltage = 0.0;
    double measured = 0.0;
    double model = 0.0;
    double error = 0.0;                 // model over measured less one
};

// fV(V, T) = 1 + alpha (V - V*)/T + beta ((V - V*)/T)^2, T in kelvin
struct VoltageFit {
    double alpha = 0.0;                 // K/V
    double beta = 0.0;                  // K^2/V^2
    std::vector<VoltageError> errors;   // every point used, V* included
    double worst_error = 0.0;           // signed error of largest magnitude
};

// The off points that a fit used, as ranges, and how many fell under the floor
struct FitRange {
    double temperature_low = 0.0;
    double temperature_high = 0.0;
    double voltage_low = 0.0;
    double voltage_high = 0.0;
    std::size_t used = 0;
    std::size_t under_floor = 0;
};

struct DeviceFit {
    Flavour flavour;
    std::string process;
    std::vector<SlopeFit> slopes;       // every grid temperature
    double n_reference = 0.0;           // n at T*
    ThermalFit thermal;
    FitRange thermal_range;
    double doubling = 0.0;              // kelvin, from the channel current at T* and T* + 25 K, at V*
    VoltageFit voltage;
    FitRange voltage_range;
    std::vector<OffPoint> reference;    // the off points at V*, channel beside bulk, every temperature
};

// The slope fitted at a temperature; throws when there is none
const SlopeFit& slope_at(const std::vector<SlopeFit>& slopes, double temperature);

// The channel floor of a supply: floor_factor * gmin * voltage
double channel_floor(const FitRules& rules, double voltage);

// Least squares of the gate drive on ln Is over the window, n = slope / VT. Throws when fewer than
// least_slope_points lie in the window, or a value is not finite.
SlopeFit fit_slope(const std::vector<SweepPoint>& sweep, const Flavour& flavour, const FitRules& rules);

// The temperature step that doubles a current, (t2 - t1) ln 2 / ln(i2/i1). Equal for either order of
// the two points. Throws on a current that is not above 0, equal temperatures or currents, or a current
// that falls as the temperature rises.
double doubling_temperature(double t1, double i1, double t2, double i2);

// Least squares for ln I0 and Vth_eff over the points above the floor. Throws on fewer than 3 of them, a
// point off V*, two points at one temperature, or an n that is not finite and above 0.
ThermalFit fit_thermal(const std::vector<OffPoint>& at_reference, double n, const FitRules& rules);

VoltageFit fit_voltage(const std::vector<OffPoint>& off, const FitRules& rules);

// Every figure of one flavour and process. Throws naming the flavour and process on a singular fit,
// a value that is not finite, a temperature without a slope, too few points above the floor, or a
// session whose gmin is not the rules' gmin.
DeviceFit fit_device(const DeviceMeasurement& measurement, const FitRules& rules);

}  // namespace idle_nadir
