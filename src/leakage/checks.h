// Acceptance checks of one operating point
#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

struct PointBounds {
    double fraction = 0.01;        // of the largest supply current
    double floor_ampere = 1e-14;   // numerical floor of the branch currents (design review B2)
    double gmin_fraction = 0.01;   // a fifth of the 5% acceptance bound
    double gmin_floor_ampere = 0.1e-12;  // a fifth of the 0.5 pA acceptance floor
};

// Power delivered by VPWR, VPB, VGND and VNB, and by the source that holds an output where there is one.
// i(V) is the current into each source's + terminal.
double leakage_power(const std::array<double, 4>& supply_current, double voltage, double held_current = 0.0,
                     double hold_voltage = 0.0);

// The value written for a state whose solve comes out at or below zero: the floor of the point checks times
// the supply. No current under that floor is more than a bound (design review B2), so this is an upper bound.
double floor_power(double voltage, const PointBounds& bounds = {});

// The supply currents, with a holding source's, sum to zero
std::optional<std::string> check_current_sum(const std::vector<double>& supply_current,
                                             const PointBounds& bounds = {});

// No input source carries more than a leak's share
std::optional<std::string> check_input_currents(const std::vector<double>& supply_current,
                                                const std::vector<double>& input_current,
                                                const std::vector<std::string>& inputs,
                                                const PointBounds& bounds = {});

// The change from gmin to ten times gmin, over nine, estimates the error that gmin leaves
std::optional<std::string> check_gmin_sensitivity(double power, double power_at_ten_gmin, double voltage,
                                                  const PointBounds& bounds = {});

}  // namespace idle_nadir
