// A corner on request, written from the model
#pragma once

#include "kit/kit.h"
#include "leakage/corner.h"
#include "standby/characterise.h"

#include <string>
#include <vector>

namespace idle_nadir {

struct CapacitanceAtCorner {
    std::vector<std::string> errors;
    int sessions = 0;          // capacitance sessions run; a corner already in the store needs none
    std::string pool;
};

// Pin capacitance at one corner for every cell and netlist whose store lacks it, in one session each, added to
// the capacitance file of the corner's process. That file must exist, so the standby job runs first.
CapacitanceAtCorner capacitance_at(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                   const std::vector<std::string>& netlists, const Corner& corner, unsigned workers = 2);

// The corners of config/model_corners.toml, which the standby job writes from the model off its grid. Each
// must be named as model_corner_name names it.
std::vector<Corner> read_model_corners(const std::filesystem::path& file);

}  // namespace idle_nadir
