// Standby Liberty from the measurement store
#pragma once

#include "kit/kit.h"
#include "leakage/corner.h"
#include "standby/characterise.h"
#include "standby/model_step.h"

#include <string>
#include <vector>

namespace idle_nadir {

struct WriteResult {
    std::vector<std::string> written;  // files
    std::vector<std::string> errors;   // cells and corners left out, with the reason, and cells not read
};

// Each output's level in every state must lie within 10% of a rail, and the function read from
// the levels must equal the kit's Verilog model. A corner with a failed point is left out.
//
// Without a model plan every value is the measurement at the corner. With one, the leakage comes from the
// state-resolved model of the cell, netlist and process, and a cell whose model misses the unseen points is
// left out at every corner of that process. At a corner that was not measured, the output levels are those
// of every point of the model's grid, and the library's comment says where its values come from.
WriteResult write_standby_liberty(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                  const std::string& netlist, const std::vector<Corner>& corners,
                                  const std::string& command, const ModelPlan* model = nullptr);

// The library's comment for leakage from the model at a corner, on the grid or off it, inside the grid's
// range or extrapolated
std::string model_comment(const CellModel& model, const Corner& corner);

// The kit's name of a corner, as in ss_085C_1v72 and tt_n40C_1v95, with "_extrapolated" after it for a corner
// outside the model's range. A temperature or supply that such a name cannot carry exactly fails.
std::string model_corner_name(const std::string& process, double temperature, double voltage,
                              const ModelRange& range = {});

// Parses a name of model_corner_name, with or without its suffix; nothing for another name
std::optional<Corner> parse_corner_name(const std::string& name);

// '0' or '1' for a level within 10% of a rail, else '?'
char logic_level(double volts, double supply);

}  // namespace idle_nadir
