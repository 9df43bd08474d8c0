// Measurement store
#pragma once

#include "leakage/measure.h"

#include <filesystem>
#include <vector>

namespace idle_nadir {

// One file for each cell, netlist and process: STORE/NETLIST/CELL/PROCESS.json
std::filesystem::path store_file(const std::filesystem::path& store, const std::string& netlist,
                                 const std::string& cell, const std::string& process);

void save_measurement(const std::filesystem::path& file, const Measurement& measurement);

// Throws on a missing or garbled file
Measurement load_measurement(const std::filesystem::path& file);

}  // namespace idle_nadir
