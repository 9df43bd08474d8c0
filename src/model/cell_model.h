// The state-resolved model of one cell, netlist and process, its self-check and the unseen-point gate
#pragma once

#include "leakage/measure.h"
#include "leakage/three_state.h"
#include "model/separation.h"

#include <filesystem>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace idle_nadir {

using GridPoint = std::pair<double, double>;  // Celsius, volts

// The fit grid of config/grid.toml
struct GridAxes {
    std::vector<std::string> processes;
    std::vector<double> temperatures;  // Celsius, ascending
    std::vector<double> voltages;      // ascending
};

GridAxes read_grid_axes(const std::filesystem::path& file);

// Every pair of the two axes, temperatures outermost
std::vector<GridPoint> grid_points(const std::vector<double>& temperatures, const std::vector<double>& voltages);

// The centre of every grid interval in both axes, where the model checks itself
std::vector<GridPoint> midpoints(const std::vector<double>& temperatures, const std::vector<double>& voltages);

// What a state's model stands for: its free power, or, in a disabled three-state state, its power with the
// output held at 0 V or at the supply
enum class Condition { free, held_low, held_high };
std::string condition_name(Condition condition);

struct FittedCondition {
    unsigned state = 0;
    std::string levels;
    Condition condition = Condition::free;
    StateModel model;
};

// The value that the Liberty writer writes for one state
struct WrittenValue {
    double power = 0.0;
    double separation_power = 0.0;
    bool extrapolated = false;
    Condition condition = Condition::free;  // the model that gave it
};

struct CellModel {
    std::string cell;
    std::string netlist;
    std::string process;
    std::vector<double> temperatures;
    std::vector<double> voltages;
    std::size_t input_count = 0;
    std::vector<FittedCondition> fitted;  // free states, then each disabled state held low and held high
    std::size_t floor_values = 0;         // grid values at or below zero, which the fit took as the floor

    std::string name() const;  // "CELL NETLIST PROCESS"

    // A free state's model, or the larger of a disabled state's two held models, since which one is larger
    // changes along a line in (T, V) (design review S2). Throws naming the cell on a value that is not finite.
    WrittenValue written(unsigned state, double temperature, double voltage) const;

    // Largest |residual| in ln over every condition's grid, with its state and condition
    struct Residual {
        double value = 0.0;
        unsigned state = 0;
        Condition condition = Condition::free;
    };
    Residual largest_residual() const;
};

// Fits every state from the points of `measurement` that lie on the two axes, and reads no other point.
// A grid point that is missing or failed, and a power that is not finite, throw naming the cell, netlist,
// process and point. A power at or below zero is taken as the floor of the point checks, 1e-14 A times the
// supply, as the writer takes it. The checks of a floating three-state value (design review S3) belong to
// the corners where it is written, so they are not made here.
CellModel fit_cell_model(const Measurement& measurement, const std::string& cell, const std::string& netlist,
                         const std::string& process, const std::vector<double>& temperatures,
                         const std::vector<double>& voltages, std::size_t input_count,
                         const ThreeStateOutputs& three_state);

// The model's own bound at the unseen points: 5%, or 0.5 pA times the supply where that is larger. Its
// self-check at the midpoints uses half of it.
struct ModelBound {
    double fraction = 0.05;
    double floor_ampere = 0.5e-12;

    double allowance(double direct_watt, double voltage) const;
    ModelBound half() const { return {fraction / 2, floor_ampere / 2}; }
};

// One fitted condition against a direct run at one point
struct PointError {
    double temperature = 0.0;
    double voltage = 0.0;
    unsigned state = 0;
    std::string levels;
    Condition condition = Condition::free;
    double model_watt = 0.0;
    double direct_watt = 0.0;
    double relative = 0.0;     // (model - direct) / direct, or over the floor of the point checks where direct <= 0
    double share = 0.0;        // |model - direct| over the allowance, so 1 is the bound
    bool extrapolated = false;

    bool missed() const { return share > 1.0; }
    std::string describe() const;
};

struct Comparison {
    std::vector<PointError> errors;  // every fitted condition at every point
    // the largest share of the bound, the first of equal ones
    std::optional<PointError> worst() const;
    std::vector<PointError> misses() const;
};

// Every fitted condition at every point against the direct run that `measurement` holds there. A point
// that was not measured, or whose run failed, throws naming the cell and point.
Comparison compare_with_direct(const CellModel& model, const Measurement& measurement,
                               const std::vector<GridPoint>& points, const ThreeStateOutputs& three_state,
                               const ModelBound& bound);

// The worst of errors by share of the bound, the first of equal ones; nothing for an empty list
std::optional<PointError> worst_error(const std::vector<PointError>& errors);

// The axes with the temperature and the supply of every missed midpoint added, so that the tensor grid
// stays whole
std::pair<std::vector<double>, std::vector<double>> refined_axes(const std::vector<double>& temperatures,
                                                                 const std::vector<double>& voltages,
                                                                 const std::vector<PointError>& misses);

// The unseen points of config/unseen.toml. Throws on a missing or garbled file, a point on the grid or
// outside it in either axis, a point at a fraction k/8 of its interval (which refinement could make a
// grid point), a point given twice, and a list with no point in the last interval of either axis.
std::vector<GridPoint> read_unseen_points(const std::filesystem::path& file, const GridAxes& grid);

}  // namespace idle_nadir
