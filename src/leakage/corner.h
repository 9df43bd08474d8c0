// Standby and other corners
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct Corner {
    std::string name;     // as the kit names its files, e.g. tt_125C_1v60
    std::string process;  // section of the combined model library
    double temperature = 0.0;  // Celsius
    double voltage = 0.0;      // VPWR and VPB; VGND and VNB are 0 V
};

// Reads every [[corner]] of a signoff limits file such as signoff/standby.limits.toml
std::vector<Corner> read_corners(const std::filesystem::path& limits_file);

// Processes in first-seen order
std::vector<std::string> processes_of(const std::vector<Corner>& corners);

}  // namespace idle_nadir
