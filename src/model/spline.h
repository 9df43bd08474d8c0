// Natural cubic splines, in one axis and as a tensor product over two
#pragma once

#include <string>
#include <vector>

namespace idle_nadir {

// Through (x[i], y[i]) with x strictly ascending, at least two knots, second derivative zero at both ends.
// Two knots give the straight line. Outside the knots the value is held at the end knot's value.
class NaturalSpline {
public:
    NaturalSpline() = default;
    // Throws on fewer than two knots, unequal lengths, x not strictly ascending or a value that is not finite
    NaturalSpline(std::vector<double> x, std::vector<double> y);

    double operator()(double at) const;
    const std::vector<double>& knots() const { return x_; }
    const std::vector<double>& second_derivatives() const { return second_; }

private:
    std::vector<double> x_, y_, second_;
};

// values[r][c] at (rows[r], columns[c]). Evaluates a natural spline along the columns in each row, then a
// natural spline along the rows through those values. Outside the table each coordinate is held at its edge,
// so the value there is that of the nearest edge.
class SplineTable {
public:
    SplineTable() = default;
    // Throws as NaturalSpline does, and on a row whose length is not that of columns
    SplineTable(std::vector<double> rows, std::vector<double> columns, std::vector<std::vector<double>> values);

    double operator()(double row, double column) const;
    const std::vector<double>& rows() const { return rows_; }
    const std::vector<double>& columns() const { return columns_; }
    const std::vector<std::vector<double>>& values() const { return values_; }

private:
    std::vector<double> rows_, columns_;
    std::vector<std::vector<double>> values_;
    std::vector<NaturalSpline> along_columns_;  // one per row
};

}  // namespace idle_nadir
