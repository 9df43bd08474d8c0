// Playback of the written standby library
#pragma once

#include "kit/kit.h"
#include "leakage/corner.h"
#include "playback/playback.h"
#include "standby/characterise.h"

#include <string>
#include <vector>

namespace idle_nadir {

struct PlaybackStepResult {
    std::vector<PlaybackResult> files;
    std::vector<std::string> errors;   // groups of files that could not be read or played back
    std::size_t unplayed = 0;          // files in those groups
    std::string pool;                  // jobs, ngspice runs, cache hits and wall time
};

// Every file build/lib/NETLIST/CORNER/CELL.lib of the given cells, netlists and corners. The files of one cell,
// netlist and process share a leakage job and a capacitance job, each with its deck. The corners named in
// model_corners were written from the model off its grid, and their leakage plays back against its bound.
PlaybackStepResult play_back_library(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                     const std::vector<std::string>& netlists, const std::vector<Corner>& corners,
                                     const std::vector<std::string>& model_corners = {}, unsigned workers = 2);

}  // namespace idle_nadir
