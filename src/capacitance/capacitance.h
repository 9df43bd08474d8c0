// Pin capacitance as charge over swing on a slow ramp
#pragma once

#include "leakage/measure.h"
#include "sim/messages.h"

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace idle_nadir {

// side state: bit i is inputs[i]; the pin's own bit is ignored
struct CapacitancePin {
    std::string pin;
    std::vector<unsigned> side_states;
};

// One pulse per measurement: lead, ramp up, settle high, ramp down, settle low
struct RampTiming {
    double lead = 0.2e-9;
    double ramp = 2e-9;
    double settle = 2e-9;
    double step = 20e-12;   // largest time step; the deck also prints at it
};

struct CapacitancePlan {
    std::string cell;
    std::string netlist;
    std::string process;
    std::string models;
    std::string netlist_file;
    std::vector<std::string> ports;    // as SessionPlan
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<CapacitancePin> pins;  // inputs, or three-state outputs measured with their driver off
    std::vector<std::pair<double, double>> corners;  // (temperature C, voltage V) of this process
    RampTiming timing;
    double gmin = 1e-18;
};

// One transient of the session, in the order the deck runs them: corners, then pins, then side states
struct CapacitancePoint {
    std::size_t pin = 0;     // index into plan.pins
    unsigned side_state = 0; // with the pin's own bit cleared
    double temperature = 0.0;
    double voltage = 0.0;
};

struct SideCapacitance {
    unsigned side_state = 0;
    double rise_farad = 0.0;
    double fall_farad = 0.0;
    double high_ampere = 0.0;  // pin current at the end of the high settle
    double low_ampere = 0.0;   // and of the low settle
    double leakage_high_ampere = 0.0;  // DC pin current, pin at the supply
    double leakage_low_ampere = 0.0;   // and at 0 V
    double gmin = 0.0;                 // of the session that solved it
};

struct SideExtreme {
    unsigned side_state = 0;
    double farad = 0.0;
};

struct PinCapacitance {
    std::string pin;
    double temperature = 0.0;
    double voltage = 0.0;
    std::vector<SideCapacitance> sides;
    double rise_farad = 0.0;   // means over the side states
    double fall_farad = 0.0;
    SideExtreme rise_least, rise_greatest, fall_least, fall_greatest;
};

struct CapacitanceMeasurement {
    std::vector<PinCapacitance> pins;    // corners, then pins, in plan order; failed ones left out
    std::vector<std::string> failures;   // one per failed pin and corner, by name
    std::map<std::string, int> counted;  // counted messages
    int sessions = 0;
    std::string simulator;
};

// What the parser read of one point
struct CapacitanceReading {
    std::string failure;        // why the point failed, if it did
    bool has_row = false;
    double rise_charge = 0.0;   // integral of i(Vpin), current into the + terminal
    double fall_charge = 0.0;
    double high_current = 0.0;
    double low_current = 0.0;
    double leakage_low = 0.0;
    double leakage_high = 0.0;
};

struct CapacitanceSessionReading {
    std::vector<CapacitanceReading> points;  // one per planned point, in plan order
    std::map<std::string, int> counted;
};

// Shares of a point's charge that its DC current over the ramp and settle, and its settling
// current times the settle, may reach
constexpr double leakage_charge_limit = 0.001;
constexpr double tail_charge_limit = 0.02;

// Every state of the other inputs, ascending, the pin's own bit clear
std::vector<unsigned> every_side_state(std::size_t input_count, std::size_t pin_index);

// Input levels of a side state, inputs[0] first, the measured input as '-'
std::string side_levels(const CapacitancePlan& plan, std::size_t pin, unsigned side_state);

std::vector<CapacitancePoint> capacitance_points(const CapacitancePlan& plan);

std::string render_capacitance_deck(const std::string& template_text, const CapacitancePlan& plan);

// A point's own faults fail the point; a fault outside every point throws SessionError
CapacitanceSessionReading parse_capacitance_output(const std::string& text, const CapacitancePlan& plan,
                                                   const std::vector<MessagePattern>& patterns);

// Mean, least and greatest over the side states; no side state is an error
PinCapacitance summarise_sides(const std::string& pin, double temperature, double voltage,
                               const std::vector<SideCapacitance>& sides);

// One session over the plan. A point that fails is solved again in a fresh session at each larger gmin
// of the ladder, one session per corner. A session that fails as a whole fails every pin and corner
// of it by name, as does a point that fails at every step.
CapacitanceMeasurement measure_capacitance(const CapacitancePlan& plan, const std::string& template_text,
                                           const std::vector<MessagePattern>& patterns,
                                           const SessionRunner& runner,
                                           const std::vector<double>& ladder = gmin_ladder());

// STORE/NETLIST/CELL/PROCESS.capacitance.json
std::filesystem::path capacitance_file(const std::filesystem::path& store, const std::string& netlist,
                                       const std::string& cell, const std::string& process);

void save_capacitance(const std::filesystem::path& file, const CapacitanceMeasurement& measurement);

// Throws on a missing or garbled file
CapacitanceMeasurement load_capacitance(const std::filesystem::path& file);

}  // namespace idle_nadir
