// The state-resolved model of every cell: its grid, its refinement and the unseen-point gate
#pragma once

#include "kit/kit.h"
#include "model/cell_model.h"
#include "standby/characterise.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// The fit grid and the unseen points, from config/grid.toml and config/unseen.toml
struct ModelPlan {
    GridAxes grid;
    std::vector<GridPoint> unseen;
};

ModelPlan read_model_plan(const ProjectPaths& paths);

// Points that each leakage session of a grid process runs beside its corners: the grid, the midpoints of
// its intervals, and the unseen points
std::vector<GridPoint> session_points(const ModelPlan& plan);

// Refinement stops after this many rounds of added points; a midpoint that then misses fails the cell
constexpr int refinement_rounds = 3;

// One check of the midpoints, and what it added to the axes
struct RefinementRound {
    int round = 0;
    std::size_t midpoints = 0;
    std::vector<PointError> misses;
    std::vector<double> added_temperatures;
    std::vector<double> added_voltages;
};

// The axes that a cell, netlist and process ended with, and every round of its refinement
struct ModelRecord {
    std::vector<double> temperatures;
    std::vector<double> voltages;
    std::vector<RefinementRound> rounds;
    std::optional<PointError> worst_midpoint;  // of the last round
};

// STORE/NETLIST/CELL/PROCESS.grid.json
std::filesystem::path model_record_file(const std::filesystem::path& store, const std::string& netlist,
                                        const std::string& cell, const std::string& process);
void save_model_record(const std::filesystem::path& file, const ModelRecord& record);
// Throws on a missing or garbled file
ModelRecord load_model_record(const std::filesystem::path& file);

struct RefineResult {
    std::vector<std::string> errors;
    int sessions = 0;
    std::string pool;
    std::vector<std::pair<std::string, ModelRecord>> records;  // "CELL NETLIST PROCESS" and its record, as saved
};

// Checks each model at its midpoints at half the model's bound, and where one misses, adds its temperature
// and supply to the axes, runs the new points in one session, and checks again, at most refinement_rounds
// times. Each job's store file gains the new points, and its record file is written.
RefineResult refine_models(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                           const std::vector<std::string>& netlists, const std::vector<std::string>& processes,
                           const ModelPlan& plan, unsigned workers);

// A cell's inputs in state order and its three-state output, from the netlist and the kit's Verilog model
struct CellShape {
    std::size_t input_count = 0;
    ThreeStateOutputs three_state;
};
CellShape cell_shape(const ProjectPaths& paths, const Kit& kit, const std::string& cell, const std::string& netlist);

// The model of one cell, netlist and process over the axes of its record, fitted on the store's measurement
// of that cell, netlist and process
CellModel load_cell_model(const ProjectPaths& paths, const Measurement& measurement, const std::string& cell,
                          const std::string& netlist, const std::string& process, const CellShape& shape);

// The model at the unseen points against the direct runs of the store
struct UnseenResult {
    std::string cell;
    std::string netlist;
    std::string process;
    std::size_t compared = 0;
    std::optional<PointError> worst;
    std::vector<PointError> misses;
    std::string error;           // the gate could not run
    bool passed() const { return error.empty() && misses.empty() && worst.has_value(); }
};

UnseenResult judge_unseen(const CellModel& model, const Measurement& measurement, const CellShape& shape,
                          const ModelPlan& plan);

}  // namespace idle_nadir
