#include "model/separation.h"

#include "device/fits.h"

#include <Eigen/Dense>
#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace idle_nadir {

namespace {

constexpr std::size_t term_count = 5;
constexpr double rank_threshold = 1e-10;  // of a pivot against the largest, on the scaled design
constexpr double tolerance = 1e-9;        // of grid temperatures and voltages
const char* const term_names[term_count] = {"1", "1/T", "ln T", "(V - V*)/T", "((V - V*)/T)^2"};

bool same(double a, double b) { return std::fabs(a - b) <= tolerance; }

void check_axis(const std::vector<double>& axis, const char* name, const std::string& what) {
    if (axis.size() < 2)
        throw std::runtime_error(
            fmt::format("{}: {} axis needs at least two values, has {}", what, name, axis.size()));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw std::runtime_error(fmt::format("{}: {} axis has a value that is not finite", what, name));
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw std::runtime_error(
                fmt::format("{}: {} axis not strictly ascending ({:g} after {:g})", what, name, axis[i], axis[i - 1]));
    }
}

std::size_t index_on(const std::vector<double>& axis, double value) {
    for (std::size_t i = 0; i < axis.size(); ++i)
        if (same(axis[i], value)) return i;
    return axis.size();
}

}  // namespace

bool ModelRange::extrapolated(double temperature, double voltage) const {
    bool inside = temperature >= temperature_low && temperature <= temperature_high && voltage >= voltage_low &&
                  voltage <= voltage_high;
    return !inside;
}

std::array<double, 5> separation_terms(double temperature, double voltage) {
    double absolute = kelvin(temperature);
    double drive = (voltage - separation_reference_voltage) / absolute;
    return {1.0, 1.0 / absolute, std::log(absolute), drive, drive * drive};
}

double SeparationFit::ln_power(double temperature, double voltage) const {
    auto terms = separation_terms(temperature, voltage);
    double sum = 0.0;
    for (std::size_t i = 0; i < term_count; ++i) sum += coefficients[i] * terms[i];
    return sum;
}

SeparationFit fit_separation(const std::vector<GridValue>& values, const std::string& what) {
    if (values.size() < term_count)
        throw std::runtime_error(
            fmt::format("{}: {} points for {} separation terms", what, values.size(), term_count));

    // Design and target
    Eigen::MatrixXd design(values.size(), term_count);
    Eigen::VectorXd target(values.size());
    for (std::size_t row = 0; row < values.size(); ++row) {
        const auto& point = values[row];
        if (!std::isfinite(point.power) || !(point.power > 0))
            throw std::runtime_error(fmt::format("{}: power {:g} W at {:g} C, {:g} V is not finite and positive", what,
                                                 point.power, point.temperature, point.voltage));
        auto terms = separation_terms(point.temperature, point.voltage);
        for (std::size_t column = 0; column < term_count; ++column) design(row, column) = terms[column];
        if (!design.row(row).allFinite())
            throw std::runtime_error(fmt::format("{}: separation terms at {:g} C, {:g} V are not finite", what,
                                                 point.temperature, point.voltage));
        target(row) = std::log(point.power);
    }

    // Scale each column to unit length. Over 233 to 398 K the columns 1, 1/T and ln T are nearly collinear and
    // differ by orders of magnitude, so an unscaled rank test would judge the units and not the shapes.
    Eigen::VectorXd scale = design.colwise().norm().transpose();
    for (Eigen::Index column = 0; column < scale.size(); ++column)
        if (!(scale(column) > 0))
            throw std::runtime_error(fmt::format("{}: singular separation fit ({} is zero at every point)", what,
                                                 term_names[column]));
    Eigen::MatrixXd scaled = design * scale.cwiseInverse().asDiagonal();

    // Solve, rank first
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(scaled);
    solver.setThreshold(rank_threshold);
    if (solver.rank() < static_cast<Eigen::Index>(term_count))
        throw std::runtime_error(fmt::format("{}: singular separation fit (rank {} of {} over {} points)", what,
                                             solver.rank(), term_count, values.size()));
    Eigen::VectorXd solution = solver.solve(target).cwiseQuotient(scale);
    if (!solution.allFinite()) throw std::runtime_error(fmt::format("{}: separation fit is not finite", what));

    SeparationFit fit;
    for (std::size_t i = 0; i < term_count; ++i) fit.coefficients[i] = solution(static_cast<Eigen::Index>(i));
    return fit;
}

ModelValue StateModel::at(double temperature, double voltage, const std::string& what) const {
    double inverse = 1.0 / kelvin(temperature);
    double fitted = fit.ln_power(temperature, voltage);
    double correction = residual(inverse, voltage);

    ModelValue value;
    value.power = std::exp(fitted + correction);
    value.separation_power = std::exp(fitted);
    value.extrapolated = range.extrapolated(temperature, voltage);
    // exp can also round down to zero far outside the grid, which is no value either
    if (!std::isfinite(value.power) || !std::isfinite(value.separation_power) || !(value.power > 0.0))
        throw std::runtime_error(
            fmt::format("{}: model power at {:g} C, {:g} V is not finite and positive", what, temperature, voltage));
    return value;
}

double StateModel::largest_residual() const {
    double largest = 0.0;
    for (const auto& row : residual.values())
        for (double value : row) largest = std::max(largest, std::fabs(value));
    return largest;
}

StateModel fit_state_model(const std::vector<double>& temperatures, const std::vector<double>& voltages,
                           const std::vector<GridValue>& values, const std::string& what, const ModelRange& range) {
    check_axis(temperatures, "temperature", what);
    check_axis(voltages, "voltage", what);

    // Each grid point once
    std::vector<std::vector<const GridValue*>> grid(temperatures.size(),
                                                    std::vector<const GridValue*>(voltages.size(), nullptr));
    for (const auto& point : values) {
        std::size_t row = index_on(temperatures, point.temperature);
        std::size_t column = index_on(voltages, point.voltage);
        if (row == temperatures.size() || column == voltages.size())
            throw std::runtime_error(
                fmt::format("{}: point at {:g} C, {:g} V is not on the grid", what, point.temperature, point.voltage));
        if (grid[row][column])
            throw std::runtime_error(
                fmt::format("{}: point at {:g} C, {:g} V is given twice", what, point.temperature, point.voltage));
        grid[row][column] = &point;
    }
    for (std::size_t row = 0; row < temperatures.size(); ++row)
        for (std::size_t column = 0; column < voltages.size(); ++column)
            if (!grid[row][column])
                throw std::runtime_error(fmt::format("{}: no point at {:g} C, {:g} V", what, temperatures[row],
                                                     voltages[column]));

    StateModel model;
    model.fit = fit_separation(values, what);
    model.temperatures = temperatures;
    model.voltages = voltages;
    model.range = range;

    // Residual over 1/T ascending, so the hottest row first
    std::vector<double> rows;
    std::vector<std::vector<double>> table;
    for (std::size_t row = temperatures.size(); row-- > 0;) {
        rows.push_back(1.0 / kelvin(temperatures[row]));
        std::vector<double> line;
        for (std::size_t column = 0; column < voltages.size(); ++column) {
            const auto& point = *grid[row][column];
            line.push_back(std::log(point.power) - model.fit.ln_power(point.temperature, point.voltage));
        }
        table.push_back(std::move(line));
    }
    model.residual = SplineTable(std::move(rows), voltages, std::move(table));
    return model;
}

}  // namespace idle_nadir
