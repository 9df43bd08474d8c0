// Report of the state-resolved model: grid residuals, refinement and the unseen-point gate
#pragma once

#include "kit/kit.h"
#include "standby/model_step.h"

#include <string>
#include <vector>

namespace idle_nadir {

struct ModelReport {
    std::string markdown;
    std::vector<std::string> failures;  // models that could not be built or that miss the unseen points, by name
};

// From the store's points and model grids of every cell, netlist and process of the plan's grid
ModelReport model_report(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                         const std::vector<std::string>& netlists, const ModelPlan& plan, const std::string& command);

}  // namespace idle_nadir
