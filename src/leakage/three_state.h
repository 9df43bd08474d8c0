// Disabled states of a three-state output: held, floating and forced runs
#pragma once

#include "leakage/checks.h"
#include "leakage/measure.h"

#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// Each output that the kit's Verilog model floats in some states, with those states
using ThreeStateOutputs = std::vector<std::pair<std::string, std::vector<unsigned>>>;

// States whose truth table entry is 'z'
std::vector<unsigned> disabled_states(const std::string& truth);

// The free plan with `output` behind the holding source, and after its points each disabled state that it
// measures held at 0 V and then at the supply, then forced to the level it floated at, corner by corner
SessionPlan three_state_plan(const SessionPlan& free_plan, const std::string& output,
                             const std::vector<unsigned>& disabled);

// One disabled state at one corner, from the store
struct DisabledState {
    unsigned state = 0;
    std::string levels;
    double floating_power = 0.0;
    double floating_level = 0.0;
    double held_low_power = 0.0;      // output at 0 V
    double held_high_power = 0.0;     // output at the supply
    double forced_current = 0.0;      // of the source forcing the floating level
    double forced_power = 0.0;        // with the output forced to its floating level
    double floating_gmin = 0.0;       // of the free point's accepted solve
    double forced_gmin = 0.0;

    // A bus holds the wire at a rail, so the library carries the larger held value (design review S2)
    double written_power() const;

    // The power of the floating state. Where the free point needed a larger gmin than the forced one, the
    // forced solve gives it: the output sits at the same level, and its gmin error is smaller. At 1e-15 S the
    // junction shunts of ebufn_8 add several percent to its femtoampere states.
    double floating_value() const;
};

struct DisabledStates {
    std::vector<DisabledState> states;
    std::string error;  // a point missing, or stored twice
};

DisabledStates disabled_at(const Measurement& measurement, double temperature, double voltage,
                           const std::string& output, const std::vector<unsigned>& disabled);

// The floating value lies no higher than either held value, and forcing the floating level draws
// no current, each within the floor of the point checks (design review S3)
std::optional<std::string> check_disabled_state(const DisabledState& state, double voltage,
                                                const PointBounds& bounds = {});

}  // namespace idle_nadir
