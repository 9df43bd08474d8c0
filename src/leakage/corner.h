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

// Corners of both lists once each, the first list's order first. A name in both lists must mean the same
// corner, and two names may not share a process, temperature and supply, since their points would clash.
std::vector<Corner> merge_corners(const std::vector<Corner>& first, const std::vector<Corner>& second);

// Processes in first-seen order
std::vector<std::string> processes_of(const std::vector<Corner>& corners);

}  // namespace idle_nadir
