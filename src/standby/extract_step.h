// Extraction of the cells from the kit's GDS, checked against the plain netlist
#pragma once

#include "kit/kit.h"
#include "netlist/device_match.h"
#include "standby/characterise.h"

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct CellExtraction {
    std::string cell;
    std::filesystem::path netlist;  // build/extracted/CELL.spice, removed again when the check fails
    std::filesystem::path log;      // Magic's log in the cell's run folder
    double magic_seconds = 0.0;
    std::size_t capacitors = 0;
    DeviceMatch devices;
};

struct ExtractionResult {
    std::vector<CellExtraction> cells;  // every cell that reached the check, in the order asked
    std::vector<std::string> errors;    // failed runs and every mismatch, each naming its cell
};

std::filesystem::path extracted_netlist(const ProjectPaths& paths, const std::string& cell);

// One Magic run per cell on the pool, each in build/extracted/magic/CELL. A cell passes when its port
// set and every transistor match the kit's plain netlist.
ExtractionResult extract_cells(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                               unsigned workers = 2);

}  // namespace idle_nadir
