// Standby Liberty, one library per corner, netlist and cell
#pragma once

#include "leakage/corner.h"

#include <cstddef>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace idle_nadir::liberty {

// 2^16 leakage groups are already far past the widest cell of the kit
constexpr std::size_t max_cell_inputs = 16;

struct OutputPin {
    std::string name;
    std::string function;     // Liberty syntax, as derive_function writes it
    std::string three_state;  // the condition that disables the pin, or empty
};

struct StatePower {
    std::string levels;  // one '0' or '1' per input, inputs[0] first
    double power_watt = 0.0;
    bool bound = false;  // the floor of the point checks, written for a solve at or below zero
};

// Charge over swing of a pin, for a rising and a falling ramp
struct PinLoad {
    double rise_farad = 0.0;
    double fall_farad = 0.0;
};

// Rise and fall are written apart where they differ by more than this share of the smaller
constexpr double rise_fall_split = 0.01;

struct CellView {
    std::string name;
    double area_um2 = 0.0;
    std::vector<std::string> inputs;
    std::vector<OutputPin> outputs;
    std::vector<StatePower> states;  // every input state once, written in this order
    std::map<std::string, PinLoad> loads;  // every input and three-state output, and no other pin
};

struct LibraryHeader {
    std::string netlist;  // plain or extracted
    Corner corner;
    std::string command;  // the Idle-Nadir command that made the file
    std::string comment;  // the library's comment attribute, where the values need one
};

// "!A1&A2&!B1&!C1&!D1" for levels "01000"; an empty string for a cell without inputs
std::string when_string(const std::vector<std::string>& inputs, const std::string& levels);

// Picowatts in fixed notation with at least 4 significant digits and 4 decimals.
// A value that is not finite and positive, in watts or in picowatts, is an error.
std::string format_picowatt(double watt);

// Library CELL__NETLIST__CORNER. Throws unless the states cover every input state exactly once
// with finite positive power, so that no file with a hole or a default in it is ever written.
void write_library(std::ostream& out, const LibraryHeader& header, const CellView& cell);

}  // namespace idle_nadir::liberty
