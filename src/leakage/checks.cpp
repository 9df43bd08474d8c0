#include "leakage/checks.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>

namespace idle_nadir {

namespace {

double largest(const std::vector<double>& currents) {
    double value = 0;
    for (double current : currents) value = std::max(value, std::fabs(current));
    return value;
}

bool all_finite(const std::vector<double>& currents) {
    return std::all_of(currents.begin(), currents.end(), [](double value) { return std::isfinite(value); });
}

}  // namespace

double leakage_power(const std::array<double, 4>& supply_current, double voltage, double held_current,
                     double hold_voltage) {
    const std::array<double, 4> source_voltage{voltage, voltage, 0.0, 0.0};
    double power = -hold_voltage * held_current;
    for (std::size_t i = 0; i < 4; ++i) power -= source_voltage[i] * supply_current[i];
    return power;
}

double floor_power(double voltage, const PointBounds& bounds) { return bounds.floor_ampere * voltage; }

std::optional<std::string> check_current_sum(const std::vector<double>& supply_current, const PointBounds& bounds) {
    if (supply_current.empty()) return std::string("no supply current");
    if (!all_finite(supply_current)) return std::string("a supply current is not finite");
    double sum = 0;
    for (double current : supply_current) sum += current;
    double bound = std::max(bounds.fraction * largest(supply_current), bounds.floor_ampere);
    if (std::fabs(sum) <= bound) return std::nullopt;
    return fmt::format("supply currents sum to {:.4g} A, over the bound of {:.4g} A", sum, bound);
}

std::optional<std::string> check_input_currents(const std::vector<double>& supply_current,
                                                const std::vector<double>& input_current,
                                                const std::vector<std::string>& inputs, const PointBounds& bounds) {
    if (input_current.size() != inputs.size()) return std::string("input currents missing");
    double bound = std::max(bounds.fraction * largest(supply_current), bounds.floor_ampere);
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (!std::isfinite(input_current[i])) return fmt::format("input {} current is not finite", inputs[i]);
        if (std::fabs(input_current[i]) > bound)
            return fmt::format("input {} carries {:.4g} A, over the bound of {:.4g} A", inputs[i], input_current[i], bound);
    }
    return std::nullopt;
}

std::optional<std::string> check_gmin_sensitivity(double power, double power_at_ten_gmin, double voltage,
                                                  const PointBounds& bounds) {
    if (!std::isfinite(power) || !std::isfinite(power_at_ten_gmin))
        return std::string("leakage power is not finite");
    double error = std::fabs(power_at_ten_gmin - power) / 9.0;
    double bound = std::max(bounds.gmin_fraction * std::fabs(power), bounds.gmin_floor_ampere * voltage);
    if (error <= bound) return std::nullopt;
    return fmt::format("gmin leaves an estimated {:.4g} W, over the bound of {:.4g} W", error, bound);
}

}  // namespace idle_nadir
