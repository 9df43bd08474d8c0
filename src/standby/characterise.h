// Standby characterisation: measure every state of each cell at the standby corners
#pragma once

#include "capacitance/capacitance.h"
#include "kit/kit.h"
#include "leakage/corner.h"
#include "leakage/measure.h"
#include "leakage/three_state.h"
#include "netlist/subckt.h"

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct ProjectPaths {
    std::filesystem::path root = ".";  // the project's root; every other path is below it
    std::filesystem::path templates() const { return root / "templates"; }
    std::filesystem::path config() const { return root / "config"; }
    std::filesystem::path store() const { return root / "build/store"; }
    std::filesystem::path runs() const { return root / "build/runs"; }
    std::filesystem::path libraries() const { return root / "build/lib"; }
    std::filesystem::path extracted() const { return root / "build/extracted"; }
    std::filesystem::path cache() const { return root / "build/cache"; }
};

// The netlists that a corner is written from
inline const std::vector<std::string>& netlist_names() {
    static const std::vector<std::string> names{"plain", "extracted"};
    return names;
}

// The kit's plain netlist, or our extraction under build/extracted, named for decks run in folders
// one level below run_root. Project files are named relative to the run folder, so that a copy of
// the project renders the same deck text.
NetlistFile netlist_file(const ProjectPaths& paths, const Kit& kit, const std::string& netlist,
                         const std::string& cell, const std::filesystem::path& run_root);

std::vector<std::string> read_cell_list(const std::filesystem::path& file, const std::string& table = "standby");

// The plan of one leakage session: the cell's ports from the netlist, its inputs and outputs from the LEF,
// every state at each corner of the process and then at each further point that no corner holds
SessionPlan plan_session(const Kit& kit, const std::string& cell, const NetlistFile& netlist,
                         const std::string& process, const std::vector<Corner>& corners,
                         const std::vector<std::pair<double, double>>& further = {});

// Marks every point of the plan at a breakdown corner of its process. A corner of the process that the plan
// does not hold throws, since the breakdown adds no session of its own.
void mark_breakdown(SessionPlan& plan, const std::vector<Corner>& breakdown);

struct CharacteriseResult {
    std::vector<std::string> errors;      // session errors and failed points, by name
    int sessions = 0;
    std::string pool;                     // jobs, ngspice runs, cache hits and wall time
};

// What the model adds to the sessions: its points at each of its processes, and the corners that are
// written from it off the grid, which get pin capacitance but no leakage point of their own
struct ModelSessions {
    std::vector<std::string> processes;
    std::vector<std::pair<double, double>> points;
    std::vector<Corner> corners;
};

// One job per cell, netlist and process on the pool; each result goes to the store. Every state is measured
// at the written corners, at the audited ones and at the model's points, in the same session, and pin
// capacitance at the written corners and the model's corners. Every state at a breakdown corner is also
// split into its mechanisms.
CharacteriseResult characterise(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                const std::vector<std::string>& netlists, const std::vector<Corner>& written,
                                const std::vector<Corner>& audited, const ModelSessions& model = {},
                                const std::vector<Corner>& breakdown = {}, unsigned workers = 2);

// From the truth table of the kit's Verilog model, run in Icarus Verilog in folder. States follow
// the plan's inputs, which are in the plain netlist's port order for every netlist.
ThreeStateOutputs three_state_outputs(const Kit& kit, const SessionPlan& plan,
                                      const std::filesystem::path& templates, const std::filesystem::path& folder);

// The leakage session of a plan, which also holds and forces its three-state output in the states that
// disable it. A cell with two three-state outputs fails.
SessionPlan leakage_session(const SessionPlan& plan, const ThreeStateOutputs& three_state);

// The capacitance session beside a leakage session: every input over every side state, and each
// three-state output in the states that disable it
CapacitancePlan plan_capacitance(const SessionPlan& plan,
                                 const ThreeStateOutputs& three_state,
                                 const std::vector<Corner>& corners);

}  // namespace idle_nadir
