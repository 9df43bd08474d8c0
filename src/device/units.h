// Unit terms of the device sessions: GIDL of each drawn size and the junction currents per area and sidewall
#pragma once

#include "device/device.h"
#include "device/fits.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace idle_nadir {

// The channel sizes of each flavour that the cells draw, by flavour name after sky130_fd_pr__, ascending in
// width and then length, each rounded to whole nanometres. Throws on a missing cell, a device whose model is
// not a sky130_fd_pr__ device, or a width or length that is not above 0.
std::map<std::string, std::vector<DrawnSize>> drawn_sizes(const std::filesystem::path& netlist,
                                                          const std::vector<std::string>& cells);

// The junction currents per unit area and per unit sidewall length
struct JunctionUnits {
    double area = 0.0;       // A/um^2
    double sidewall = 0.0;   // A/um
};

// Two geometries whose area and sidewall rows enclose a smaller sine than this are refused. Below it a
// relative error in the two currents comes out more than a hundred times larger in Ja and Jsw.
constexpr double least_junction_determinant = 0.01;

// A predicted check current may differ from the simulated one by this share of it
constexpr double junction_check_tolerance = 0.02;

// |A1 S2 - A2 S1| over the lengths of the rows (A1, S1) and (A2, S2), the sine of the angle between them
double relative_determinant(const JunctionGeometry& first, const JunctionGeometry& second);

// Throws naming both geometries when their relative determinant lies under least_junction_determinant, or a
// geometry has no area or no sidewall above 0
void check_junction_pair(const JunctionGeometry& first, const JunctionGeometry& second);

// Ja and Jsw from current = Ja A + Jsw (P - W) at both geometries, each current without its gmin share.
// Throws as check_junction_pair does, and on a current that is not finite.
JunctionUnits solve_junctions(const JunctionGeometry& first, double first_current, const JunctionGeometry& second,
                              double second_current);

// Ja A + Jsw (P - W) of a geometry
double junction_current(const JunctionUnits& units, const JunctionGeometry& geometry);

// The fits' floor rule: a current is solved or judged only above floor_factor * gmin * voltage
bool above_unit_floor(const FitRules& rules, double current, double voltage);

// Whether a predicted current lies within junction_check_tolerance of the simulated one. Throws on a
// simulated current that is not above 0 or a value that is not finite.
bool check_within(double predicted, double simulated);

// The unit terms of every off point of a measurement, in its order. Throws naming the flavour and process on
// a point without its unit instances, a value that is not finite, a singular pair of geometries, or a session
// whose gmin is not the rules' gmin.
std::vector<UnitPoint> unit_terms(const DeviceMeasurement& measurement, const FitRules& rules);

// The judged point whose check ratio lies farthest from 1, or none
const UnitPoint* worst_check(const std::vector<UnitPoint>& points);

// Throws naming the flavour, process and point, with the predicted and the simulated current, where a judged
// check misses by more than junction_check_tolerance, and where no point could be judged at all
void check_unit_terms(const std::vector<UnitPoint>& points, const std::string& flavour, const std::string& process);

}  // namespace idle_nadir
