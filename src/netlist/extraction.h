// Magic extraction of one cell from the kit's GDS
#pragma once

#include "kit/kit.h"

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct MagicRun {
    std::filesystem::path netlist;  // Magic's own output in the run folder
    std::filesystem::path log;
    double seconds = 0.0;           // Magic's wall time
};

// Renders templates/extract.tcl for the cell into folder and runs Magic there. An error line in the log,
// a non-zero exit or a missing end marker throws, naming the cell and the log.
MagicRun run_magic_extraction(const Kit& kit, const std::string& cell, const std::string& script_template,
                              const std::filesystem::path& folder);

struct ExtractedSubckt {
    std::string cell;
    std::vector<std::string> ports;  // Magic's order
    std::vector<std::string> lines;  // .subckt through .ends, continuation lines joined
    std::size_t devices = 0;
    std::size_t capacitors = 0;
};

// The one .subckt block of the cell in Magic's output, with its devices and capacitors
ExtractedSubckt take_subckt(const std::string& magic_output, const std::string& cell);

// The extracted port set must equal the plain one by name; the error names every port that differs
void check_port_names(const ExtractedSubckt& extracted, const std::vector<std::string>& plain_ports);

// Writes the block under a temporary name and renames it into place
void write_extracted(const std::filesystem::path& file, const ExtractedSubckt& extracted);

}  // namespace idle_nadir
