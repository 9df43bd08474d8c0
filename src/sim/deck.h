// Leakage session plans and their decks
#pragma once

#include "sim/text.h"

#include <string>
#include <vector>

namespace idle_nadir {

struct PlannedPoint {
    unsigned state = 0;  // bit i is the level of inputs[i]
    double temperature = 0.0;
    double voltage = 0.0;
    double hold_voltage = 0.0;  // the held output's source, where the plan holds one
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
    std::string held;           // output held by the ideal source VHOLD, or empty
    std::string label;          // names the session's deck beside cell, netlist and process
    double gmin = 1e-18;
    std::vector<PlannedPoint> points;  // the order the deck runs them in
};

// The source that holds an output of a plan
inline const char* hold_source_name() { return "VHOLD"; }

inline const std::vector<std::string>& supply_names() {
    static const std::vector<std::string> names{"VPWR", "VPB", "VGND", "VNB"};
    return names;
}

// Input levels of a state, inputs[0] first, as '0' and '1'
std::string state_levels(unsigned state, std::size_t input_count);

// Sources whose current a row prints first: the four supplies, then VHOLD where the plan holds an output
std::size_t source_count(const SessionPlan& plan);

// Every state at each (T, V), states innermost
std::vector<PlannedPoint> full_plan(std::size_t input_count,
                                    const std::vector<std::pair<double, double>>& temperature_voltage);

std::string render_leakage_deck(const std::string& template_text, const SessionPlan& plan);

}  // namespace idle_nadir
