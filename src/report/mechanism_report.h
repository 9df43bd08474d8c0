// Leakage by mechanism, the leakage report's section on the breakdown points
#pragma once

#include "leakage/corner.h"
#include "leakage/measure.h"
#include "standby/characterise.h"

#include <array>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace idle_nadir {

// One breakdown point of a store, as the section reads it
struct BrokenDownPoint {
    std::string cell;
    std::string netlist;
    std::string corner;
    std::string state;           // its `when`
    std::string condition;       // as the store keeps it
    bool written = false;        // the value that the library carries: the free point, or the larger held one
    double voltage = 0.0;
    double power = 0.0;          // the point's leakage power
    Breakdown breakdown;
};

// The breakdown points of one cell and netlist at the corners, each written value marked. A corner whose
// points carry no breakdown, or a state that has no written point, throws.
std::vector<BrokenDownPoint> broken_down_points(const std::map<std::string, Measurement>& by_process,
                                                const std::vector<Corner>& corners);

// The written states of one corner and netlist over every cell
struct MechanismSummary {
    std::string corner;
    std::string netlist;
    std::size_t states = 0;
    MechanismPower total;                      // summed over the written states
    std::array<std::size_t, 4> dominant{};     // written states by their dominant mechanism, in enum order
    double worst_miss = 0.0;                   // of every point, as a share of the Tellegen bound
    std::string worst_state;                   // cell and state of that miss
    double largest_gate = 0.0;                 // the largest |gate current power| of every point
    std::size_t points = 0;                    // every point, floating and forced ones included
    std::size_t loose = 0;                     // points whose op at breakdown reltol found no operating point
};

// One summary per corner and netlist in the corners' order, netlists in their order. The worst miss is
// the largest |devices - sources| over the Tellegen bound, the first in the given order among equal ones.
// A corner without points throws.
std::vector<MechanismSummary> summarise_mechanisms(const std::vector<BrokenDownPoint>& points,
                                                   const std::vector<Corner>& corners,
                                                   const std::vector<std::string>& netlists);

// A mechanism's share of a state's devices' total in percent with one decimal. A share under 0.05% is "0.0";
// a total that is not finite and positive throws.
std::string mechanism_share(double part, double total);

// A store file's measurement, loaded once for every section of a report that reads it
using StoreReader = std::function<const Measurement&(const std::filesystem::path& file)>;

// "## Leakage by mechanism" with its summary at every breakdown corner and, for every cell and netlist,
// each written state's shares of channel, GIDL and junction power at the state corners
std::string mechanism_section(const ProjectPaths& paths, const StoreReader& read, const std::vector<std::string>& cells,
                              const std::vector<std::string>& netlists, const std::vector<Corner>& breakdown,
                              const std::vector<Corner>& state_corners);

}  // namespace idle_nadir
