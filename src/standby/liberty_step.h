// Standby Liberty from the measurement store
#pragma once

#include "kit/kit.h"
#include "leakage/corner.h"
#include "standby/characterise.h"

#include <string>
#include <vector>

namespace idle_nadir {

struct WriteResult {
    std::vector<std::string> written;  // files
    std::vector<std::string> errors;   // cells and corners left out, with the reason, and cells not read
};

// Each output's level in every state must lie within 10% of a rail, and the function read from
// the levels must equal the kit's Verilog model. A corner with a failed point is left out.
WriteResult write_standby_liberty(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                  const std::string& netlist, const std::vector<Corner>& corners,
                                  const std::string& command);

// '0' or '1' for a level within 10% of a rail, else '?'
char logic_level(double volts, double supply);

}  // namespace idle_nadir
