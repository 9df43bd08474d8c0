// Extracted over plain at the standby corners, and the junction deck that explains it
#pragma once

#include "leakage/corner.h"

#include <string>
#include <vector>

namespace idle_nadir {

// One state's written power from both netlists at one corner
struct StatePair {
    std::string cell;
    std::string state;   // its `when`
    std::string corner;
    double plain = 0.0;
    double extracted = 0.0;
    double voltage = 0.0;
};

struct RatioAt {
    std::string cell;
    std::string state;
    double ratio = 0.0;
    bool under_floor = false;
};

struct CornerComparison {
    Corner corner;
    std::size_t states = 0;
    std::size_t under_floor = 0;   // states where either netlist lies under 1e-14 A times the supply
    double median = 0.0;
    RatioAt smallest;
    RatioAt largest;
};

// Median, smallest and largest extracted over plain at each corner, in the corners' order. A corner
// without pairs, a pair at a corner not listed, or a power that is not finite and positive is an error.
// A tie keeps the first pair in the given order.
std::vector<CornerComparison> compare_netlists(const std::vector<StatePair>& pairs,
                                               const std::vector<Corner>& corners);

// One row of tests/cases/device/junction_geometry.sp: ibd of its three nfet_01v8 at one temperature
struct JunctionRow {
    double temperature = 0.0;
    double narrow = 0.0;   // W 0.42 um, no junction geometry
    double wide = 0.0;     // W 2 um, no junction geometry
    double drawn = 0.0;    // W 0.42 um, ad = as = 0.1218 um^2, pd = ps = 1.42 um
};

// The deck and its recorded output, relative to the project's root
inline const std::string junction_deck = "tests/cases/device/junction_geometry.sp";
inline const std::string junction_output = "tests/cases/device/junction_geometry.out";

// The `@@ibd` rows of the deck's output in their order; a garbled row, or fewer than two, is an error
std::vector<JunctionRow> parse_junction_output(const std::string& output);

// The report's section on the two netlists: the table of the comparison and why the two differ,
// with every figure taken from the comparison and from the deck's recorded rows
std::string netlist_comparison_section(const std::vector<CornerComparison>& comparison,
                                       const std::vector<JunctionRow>& junction);

}  // namespace idle_nadir
