// Cell outlines and pins from the kit's LEF
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct LefPin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT or INOUT
    std::string use;        // SIGNAL, POWER, GROUND or CLOCK
};

struct LefMacro {
    std::string name;
    double width_um = 0.0;
    double height_um = 0.0;
    std::vector<LefPin> pins;  // in file order

    double area_um2() const;
};

// Reads one MACRO by its full kit name, e.g. sky130_fd_sc_hd__a2111oi_1.
// A missing file or macro, a macro without SIZE and any garbled statement are errors naming file and cell.
LefMacro read_lef_macro(const std::filesystem::path& lef, const std::string& cell);

}  // namespace idle_nadir
