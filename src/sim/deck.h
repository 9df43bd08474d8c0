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
    double gmin = 1e-18;
    std::vector<PlannedPoint> points;  // the order the deck runs them in
};

inline const std::vector<std::string>& supply_names() {
    static const std::vector<std::string> names{"VPWR", "VPB", "VGND", "VNB"};
    return names;
}

// Input levels of a state, inputs[0] first, as '0' and '1'
std::string state_levels(unsigned state, std::size_t input_count);

// Every state at each (T, V), states innermost
std::vector<PlannedPoint> full_plan(std::size_t input_count,
                                    const std::vector<std::pair<double, double>>& temperature_voltage);

std::string render_leakage_deck(const std::string& template_text, const SessionPlan& plan);

}  // namespace idle_nadir
