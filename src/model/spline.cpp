#include "model/spline.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace idle_nadir {

namespace {

void check_knots(const std::vector<double>& x, const std::string& what) {
    if (x.size() < 2)
        throw std::runtime_error(fmt::format("{}: a spline needs at least two knots, got {}", what, x.size()));
    for (std::size_t i = 0; i < x.size(); ++i) {
        if (!std::isfinite(x[i]))
            throw std::runtime_error(fmt::format("{}: knot {} is not finite", what, i));
        if (i > 0 && !(x[i] > x[i - 1]))
            throw std::runtime_error(
                fmt::format("{}: knots not strictly ascending ({:g} after {:g})", what, x[i], x[i - 1]));
    }
}

void check_values(const std::vector<double>& y, const std::string& what) {
    for (std::size_t i = 0; i < y.size(); ++i)
        if (!std::isfinite(y[i])) throw std::runtime_error(fmt::format("{}: value {} is not finite", what, i));
}

}  // namespace

NaturalSpline::NaturalSpline(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    check_knots(x_, "spline");
    if (y_.size() != x_.size())
        throw std::runtime_error(fmt::format("spline: {} knots and {} values", x_.size(), y_.size()));
    check_values(y_, "spline");

    // Tridiagonal system of the inner second derivatives, by forward elimination and back substitution
    std::size_t count = x_.size();
    second_.assign(count, 0.0);
    if (count == 2) return;

    std::vector<double> diagonal(count, 0.0), right(count, 0.0);
    for (std::size_t i = 1; i + 1 < count; ++i) {
        double before = x_[i] - x_[i - 1];
        double after = x_[i + 1] - x_[i];
        diagonal[i] = 2.0 * (before + after);
        right[i] = 6.0 * ((y_[i + 1] - y_[i]) / after - (y_[i] - y_[i - 1]) / before);
        if (i > 1) {
            double factor = before / diagonal[i - 1];
            diagonal[i] -= factor * before;
            right[i] -= factor * right[i - 1];
        }
    }

    for (std::size_t i = count - 2; i >= 1; --i) {
        double after = x_[i + 1] - x_[i];
        second_[i] = (right[i] - after * second_[i + 1]) / diagonal[i];
    }
}

double NaturalSpline::operator()(double at) const {
    if (x_.empty()) throw std::runtime_error("spline has no knots");
    if (std::isnan(at)) return std::numeric_limits<double>::quiet_NaN();

    at = std::clamp(at, x_.front(), x_.back());
    std::size_t upper = std::upper_bound(x_.begin(), x_.end(), at) - x_.begin();
    upper = std::clamp<std::size_t>(upper, 1, x_.size() - 1);
    std::size_t lower = upper - 1;

    double width = x_[upper] - x_[lower];
    double left = x_[upper] - at;
    double right = at - x_[lower];
    double curve = (second_[lower] * left * left * left + second_[upper] * right * right * right) / (6.0 * width);
    double line = ((y_[lower] - second_[lower] * width * width / 6.0) * left +
                   (y_[upper] - second_[upper] * width * width / 6.0) * right) / width;
    return curve + line;
}

SplineTable::SplineTable(std::vector<double> rows, std::vector<double> columns,
                         std::vector<std::vector<double>> values)
    : rows_(std::move(rows)), columns_(std::move(columns)), values_(std::move(values)) {
    check_knots(rows_, "spline table rows");
    check_knots(columns_, "spline table columns");
    if (values_.size() != rows_.size())
        throw std::runtime_error(
            fmt::format("spline table: {} rows of values for {} row coordinates", values_.size(), rows_.size()));

    for (std::size_t row = 0; row < values_.size(); ++row) {
        if (values_[row].size() != columns_.size())
            throw std::runtime_error(fmt::format("spline table: row {} has {} values for {} columns", row,
                                                 values_[row].size(), columns_.size()));
        check_values(values_[row], fmt::format("spline table row {}", row));
        along_columns_.emplace_back(columns_, values_[row]);
    }
}

double SplineTable::operator()(double row, double column) const {
    if (along_columns_.empty()) throw std::runtime_error("spline table is empty");
    if (std::isnan(row) || std::isnan(column)) return std::numeric_limits<double>::quiet_NaN();

    std::vector<double> through;
    through.reserve(along_columns_.size());
    for (const auto& spline : along_columns_) through.push_back(spline(column));
    return NaturalSpline(rows_, std::move(through))(row);
}

}  // namespace idle_nadir
