// Report of the written standby values with each supply's share
#pragma once

#include "leakage/corner.h"
#include "standby/characterise.h"

#include <string>
#include <vector>

namespace idle_nadir {

// Markdown tables from the store, per cell and netlist: the power of every state at each corner, the
// share of that power delivered through VPB, the share of the return current through VNB, pin
// capacitance and disabled states; then extracted over plain, and every point solved above 1e-18 S.
// With both netlists, a section ahead of the cells compares them over every cell at each corner and quotes
// the junction deck's recorded output under paths.root. A cell without either store, or a state missing at
// a corner, is then an error.
// With breakdown corners, the section on leakage by mechanism follows, with every state's shares at the
// breakdown corners of tt.
std::string leakage_report(const ProjectPaths& paths, const std::vector<std::string>& cells,
                           const std::vector<std::string>& netlists, const std::vector<Corner>& corners,
                           const std::string& command, const std::vector<Corner>& breakdown = {});

// Heading of the three-state section. Until ebufn_8 is characterised, its figures come from a bench
// run of their own, and report-leakage carries the section over from the report it replaces.
inline const std::string three_state_heading = "## Three-state outputs";

// The generated report followed by the section under `heading` in the previous report, up to the
// next second-level heading. A previous report without that section, or a generated one that
// already has it, is an error.
std::string with_kept_section(const std::string& generated, const std::string& previous,
                              const std::string& heading);

// A supply's share in percent, or a bound where its current lies under the 1e-14 A floor
std::string share_text(double part_current, double total_current);

}  // namespace idle_nadir
