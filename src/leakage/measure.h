// Leakage of every planned point, through the gmin ladder
#pragma once

#include "leakage/mechanism.h"
#include "sim/deck.h"
#include "sim/messages.h"

#include <array>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// A breakdown point's devices' powers summed by mechanism, from its op at breakdown_reltol, or from its own op
// at ngspice's default where the tight one finds no operating point
struct Breakdown {
    MechanismPower power;
    double delivered = 0.0;              // by every source at that solve, the input sources included
    double reltol = 0.0;                 // of that solve
};

struct MeasuredPoint {
    std::string cell;
    std::string netlist;
    std::string process;
    double temperature = 0.0;
    double voltage = 0.0;
    unsigned state = 0;
    std::string levels;                  // inputs in port order
    std::array<double, 4> supply_current{};  // VPWR VPB VGND VNB, into the + terminal
    std::vector<std::string> inputs;
    std::vector<double> input_current;
    std::vector<std::string> outputs;
    std::vector<double> output_voltage;
    std::string held;                    // output held by an ideal source, or empty where it is free
    std::string condition;               // empty, "held" at a rail or "forced" to its floating level
    double hold_voltage = 0.0;
    double held_current = 0.0;           // into the holding source's + terminal
    double gmin = 0.0;
    double power = 0.0;                  // delivered by the four supplies and the holding source
    double power_at_ten_gmin = 0.0;
    std::optional<Breakdown> breakdown;  // at the plan's breakdown points
};

// A point that no step of the ladder accepts, or a corner whose gmin check fails
struct PointFailure {
    std::string cell;
    std::string netlist;
    std::string process;
    double temperature = 0.0;
    double voltage = 0.0;
    unsigned state = 0;
    std::string levels;
    std::string held;                    // as in MeasuredPoint
    std::string condition;
    double hold_voltage = 0.0;           // of a point held at a rail
    std::vector<std::string> reasons;    // one per step tried

    std::string describe() const;
};

struct Measurement {
    std::vector<MeasuredPoint> points;   // plan order, accepted points only
    std::vector<PointFailure> failures;
    std::map<std::string, int> counted;  // counted messages over all sessions
    int sessions = 0;
    std::string simulator;               // as `ngspice --version` names itself
    std::string finished_utc;            // when the store file was written
};

// The breakdown of one point from its printed row in breakdown_layout order. The sources' power uses the
// planned supply and input levels and the printed hold voltage. Throws on a row of another length.
Breakdown breakdown_of(const SessionPlan& plan, const BreakdownLayout& layout, const PlannedPoint& point,
                       const std::vector<double>& parts);

// Points, failures, messages and sessions of `more` added to `into`
void append_measurement(Measurement& into, const Measurement& more);

// Writes the deck into the worker's run folder, runs ngspice and returns the merged output
using SessionRunner = std::function<std::string(const std::string& deck_name, const std::string& deck_text)>;

const std::vector<double>& gmin_ladder();

// The plan's session that starts at ladder[step] and retries at each larger step
SessionPlan ladder_session(const SessionPlan& plan, std::size_t step, const std::vector<double>& ladder = gmin_ladder());

// A session error (unknown message, missing row, ngspice exit) throws; failed points are returned
Measurement measure(const SessionPlan& plan, const std::string& template_text,
                    const std::vector<MessagePattern>& patterns, const SessionRunner& runner,
                    const std::vector<double>& ladder = gmin_ladder());

}  // namespace idle_nadir
