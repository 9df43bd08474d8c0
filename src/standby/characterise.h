// Standby characterisation: measure every state of each cell at the standby corners
#pragma once

#include "capacitance/capacitance.h"
#include "kit/kit.h"
#include "leakage/corner.h"
#include "leakage/measure.h"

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
    std::filesystem::path cache() const { return root / "build/cache"; }
};

std::vector<std::string> read_cell_list(const std::filesystem::path& file, const std::string& table = "standby");

// The plan of one leakage session: the cell's ports from the netlist, its inputs and outputs from the LEF
SessionPlan plan_session(const Kit& kit, const std::string& cell, const std::string& netlist,
                         const std::string& process, const std::vector<Corner>& corners);

struct CharacteriseResult {
    std::vector<std::string> errors;      // session errors and failed points, by name
    int sessions = 0;
    std::string pool;                     // jobs, ngspice runs, cache hits and wall time
};

// One job per cell and process on the pool; each result goes to the store
CharacteriseResult characterise(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                                const std::string& netlist, const std::vector<Corner>& corners, unsigned workers = 2);

// The capacitance session beside a leakage session: every input over every side state, and each
// three-state output in the states that disable it
CapacitancePlan plan_capacitance(const SessionPlan& plan,
                                 const std::vector<std::pair<std::string, std::vector<unsigned>>>& three_state,
                                 const std::vector<Corner>& corners);

}  // namespace idle_nadir
