// Parser of a leakage session's merged output stream
#pragma once

#include "sim/deck.h"
#include "sim/messages.h"

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace idle_nadir {

// The session as a whole cannot be trusted; no point of it is used
struct SessionError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct PointReading {
    std::vector<std::string> retried;   // the first convergence message of each attempt before the last
    std::size_t attempt = 0;            // the last attempt, which the fields below describe
    std::string convergence;            // first convergence message of the last attempt, if any
    bool has_row = false;
    std::array<double, 4> supply{};      // i(V) of VPWR VPB VGND VNB, current into the + terminal
    double held = 0.0;                   // i(VHOLD), where the plan holds an output
    std::vector<double> input_current;
    std::vector<double> output_voltage;
    bool has_check = false;
    std::array<double, 4> supply_check{};  // the same at ten times gmin
    double held_check = 0.0;
    std::vector<double> first_parts;     // the breakdown row after the point's own op
    bool breakdown_open = false;         // between its @@solve and @@solved markers
    bool has_breakdown = false;          // the breakdown's markers came and closed
    std::string breakdown_convergence;   // first convergence message of the op at breakdown reltol, if any
    std::vector<double> parts;           // the row after that op, empty where it found no operating point
    int parts_next = 0;                  // the next line is the first row (1) or the tight one (2)
};

struct SessionReading {
    std::vector<PointReading> points;          // one per planned point, in plan order
    std::map<std::string, int> counted;        // counted message pattern, times seen
};

// Every line must be a marker, a row, or a known message; rows come in the planned order. A point may
// make further attempts at the plan's retries, each after an op that found no operating point. A breakdown
// point that printed its row must print its breakdown row after it, and after its check row the markers of
// the op at breakdown reltol, each row with breakdown_layout's count of values.
SessionReading parse_session_output(const std::string& text, const SessionPlan& plan,
                                    const std::vector<MessagePattern>& patterns);

}  // namespace idle_nadir
