// Leakage session plans and their decks
#pragma once

#include "sim/text.h"

#include <array>
#include <string>
#include <vector>

namespace idle_nadir {

struct PlannedPoint {
    unsigned state = 0;  // bit i is the level of inputs[i]
    double temperature = 0.0;
    double voltage = 0.0;
    double hold_voltage = 0.0;  // the rail that holds the plan's held output, in a "held" point
    std::string condition{};    // empty where the output is free, "held" at a rail, "forced" to a floating level
    long source = -1;           // a forced point's free point in the same plan, whose level it forces
    bool breakdown = false;     // solved again at breakdown reltol, with every transistor's instance quantities
};

// A transistor of the cell's subcircuit, as the breakdown reads it
struct PlanDevice {
    std::string name;                  // X0, as the netlist names it
    std::string model;                 // sky130_fd_pr__nfet_01v8
    std::array<std::string, 4> nets;   // drain gate source bulk, as the subcircuit names them
};

struct SessionPlan {
    std::string cell;
    std::string netlist;        // plain or extracted
    std::string process;        // section of the model library
    std::string models;         // as the deck names it, through $PDK_ROOT
    std::string netlist_file;   // as the deck names it
    std::vector<std::string> ports;    // order of the .subckt line
    std::vector<std::string> inputs;   // subset of ports, in port order
    std::vector<std::string> outputs;
    std::string held;           // output that VHOLD can hold, behind the switch RHOLD, or empty
    std::string label;          // names the session's deck beside cell, netlist and process
    double gmin = 1e-18;        // of every point's first attempt
    std::vector<double> retries;  // gmin of each further attempt after an op that finds no operating point
    std::vector<PlannedPoint> points;  // the order the deck runs them in
    std::vector<PlanDevice> devices;   // every transistor, for the breakdown points
};

// What a breakdown row prints, in order: the current of each source (the supplies, VHOLD and then the
// voltage behind it where the plan holds an output, then each input), the voltage of each net, and then
// every device's instance quantities
struct BreakdownLayout {
    std::size_t sources = 0;           // currents, with the hold voltage where there is one
    std::vector<std::string> nets;     // subcircuit nets in the order of their first terminal
    std::vector<std::string> vectors;  // the expression of every value
};

// Throws on a device whose terminals are not four nets, or whose model is neither an nfet nor a pfet
BreakdownLayout breakdown_layout(const SessionPlan& plan);

// The source that holds an output of a plan
inline const char* hold_source_name() { return "VHOLD"; }

inline const std::vector<std::string>& supply_names() {
    static const std::vector<std::string> names{"VPWR", "VPB", "VGND", "VNB"};
    return names;
}

// Input levels of a state, inputs[0] first, as '0' and '1'
std::string state_levels(unsigned state, std::size_t input_count);

// Sources whose current a row prints first: the four supplies, then VHOLD where the plan can hold an output
std::size_t source_count(const SessionPlan& plan);

// Every state at each (T, V), states innermost
std::vector<PlannedPoint> full_plan(std::size_t input_count,
                                    const std::vector<std::pair<double, double>>& temperature_voltage);

// The gmin of every attempt that the deck may make, the first one first
std::vector<double> attempt_gmin(const SessionPlan& plan);

std::string render_leakage_deck(const std::string& template_text, const SessionPlan& plan);

}  // namespace idle_nadir
