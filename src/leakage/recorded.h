// Each state's value of record at one corner, from the measurement store
#pragma once

#include "leakage/corner.h"
#include "leakage/measure.h"
#include "leakage/three_state.h"

#include <string>
#include <vector>

namespace idle_nadir {

struct RecordedState {
    unsigned state = 0;
    const MeasuredPoint* point = nullptr;  // the free point, or the held point whose value is written
    const MeasuredPoint* free_point = nullptr;  // with the output levels of the state
    double power = 0.0;                    // W, as the Liberty writer writes it
};

struct RecordedCorner {
    std::vector<RecordedState> states;  // every input state, in order
    std::string error;                  // a missing, doubled or failed point, or a failed check
};

// The value that the Liberty writer writes for every state at the corner, before a solve at or below zero
// takes the floor. A disabled state of a
// three-state output carries the larger of its two held values (design review S2), once the floating value
// and the forced solve pass their checks (S3). With `study` set, for the definition study, a failure of the
// gmin check alone is passed over, since a study at another gmin is expected to fail it, and the S3 checks
// are not made. Every other failure at the corner is an error. With `floating_checks` clear the S3 checks are
// not made either, for a point whose floating value is written nowhere, such as a point of the model's grid.
RecordedCorner recorded_states(const Measurement& measurement, const Corner& corner, std::size_t input_count,
                               const ThreeStateOutputs& three_state, bool study = false, bool floating_checks = true);

}  // namespace idle_nadir
