// The n-well to substrate diode of a cell, for the audit's definition study
#pragma once

#include "leakage/measure.h"
#include "sim/messages.h"

#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace idle_nadir {

// The n-well of a cell as Magic extracts it: area and perimeter of the nwell resist class on node VPB.
struct WellGeometry {
    std::string cell;
    double area_um2 = 0;
    double perimeter_um = 0;
};

// Reads the node line of node in Magic's .ext file of the cell. Throws on a missing file, a missing, repeated
// or garbled style, scale, resistclasses or node line, a style whose lengths are not microns, or an n-well
// of zero area or perimeter.
WellGeometry read_well_geometry(const std::filesystem::path& ext_file, const std::string& cell,
                                const std::string& node = "VPB");

// One deck per process, with one diode per cell between its own pair of supplies
struct WellDiodePlan {
    std::string process;
    std::string models;   // as the deck names it, through $PDK_ROOT (Kit::deck_path)
    double gmin = 1e-18;
    std::vector<WellGeometry> cells;
    std::vector<std::pair<double, double>> corners;  // (temperature C, supply V)
};

// Fills templates/well_diode.sp with one op at each corner and one labelled row per cell and corner.
// Throws on a plan without cells or corners, a cell named twice or with a name that cannot go into an echo,
// an n-well without area or perimeter, a supply that is not above 0 V, or a gmin that is not above 0 S.
std::string render_well_diode_deck(const std::string& template_text, const WellDiodePlan& plan);

// Current that a cell's well source delivers into its diode, in amperes, positive when the diode leaks from
// the well to the substrate, as it does under reverse bias
struct WellDiodeCurrent {
    std::string cell;
    double temperature = 0;
    double voltage = 0;
    double current = 0;

    double power() const;  // supply times current
};

// Every planned row must appear once, in plan order (corner by corner, cells in plan order), with finite
// values and a substrate current that returns the well's. A line that no pattern knows, a convergence
// message or a corner without an operating point fails the deck. Throws naming the row on any miss.
std::vector<WellDiodeCurrent> parse_well_diode_output(const std::string& output, const WellDiodePlan& plan,
                                                      const std::vector<MessagePattern>& patterns);

// Renders the plan's deck, runs it as well_diode_PROCESS.sp and parses its output
std::vector<WellDiodeCurrent> measure_well_diodes(const WellDiodePlan& plan, const std::string& template_text,
                                                  const std::vector<MessagePattern>& patterns,
                                                  const SessionRunner& runner);

}  // namespace idle_nadir
