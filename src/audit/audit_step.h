// The audit of the kit's shipped leakage against our own measurement
#pragma once

#include "audit/findings.h"
#include "audit/shipped.h"
#include "kit/kit.h"
#include "report/pending.h"
#include "standby/characterise.h"

#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// Our value of every state of one cell at one corner and netlist
struct MeasuredCorner {
    std::string cell;
    std::string netlist;
    Corner corner;
    std::vector<std::string> inputs;  // plain netlist's port order; state bit i is inputs[i]
    std::vector<double> power;        // W, one per state
};

// State value, coverage, mean and order findings and the median of each corner and netlist. Every shipped
// cell must be measured on each netlist, with the same inputs by name. A state whose measured value lies
// under the floor goes to the unresolved values. Whatever cannot be compared goes to errors by name.
Findings compare_with_shipped(const ShippedSet& shipped, const std::vector<std::string>& netlists,
                              const std::vector<MeasuredCorner>& measured, std::vector<std::string>& errors);

// Each missed median must stand in the pending list as audit:median:CORNER/NETLIST with a reason that starts
// with 'kit:' and gives the median as "median N%" within 1% of it, and a met median may have no row. Returns
// one message for each row that is missing, wrong or left over.
std::vector<std::string> check_median_rows(const std::vector<CornerMedian>& medians,
                                           const std::vector<PendingRow>& rows);

// The pending key of a corner's median
std::string median_key(const CornerMedian& median);

// A median of the study, over the states whose value lies above the floor. Where none does, there is no median.
struct DefinitionValue {
    std::optional<double> median;
    std::size_t values = 0;
    std::size_t unresolved = 0;
};

// "263%", with the count of states under the floor where there are any, or "none of N above the floor"
std::string definition_text(const DefinitionValue& value);

// One corner and netlist of the definition study: the median under each definition that a characteriser
// might have used, beside the definition of record
struct DefinitionMedian {
    std::string corner;
    std::string netlist;
    DefinitionValue record;                  // all four supplies, gmin 1e-18 S, extracted without the well diode
    DefinitionValue vpwr_only;               // the power that VPWR alone delivers
    std::optional<DefinitionValue> well_diode;  // extracted, with the n-well to substrate diode
    DefinitionValue default_gmin;            // all four supplies at ngspice's default gmin of 1e-12 S
};

struct AuditRequest {
    std::vector<std::string> cells;
    std::vector<std::string> netlists;
    std::vector<Corner> written;          // shipped corners written as corrected Liberty
    std::filesystem::path pending;        // the pending list, which must carry each missed median
    std::string command;                  // named in the generated files
    unsigned workers = 2;
};

struct AuditResult {
    Findings findings;
    std::vector<DefinitionMedian> definitions;
    std::vector<std::string> written;     // Liberty files
    std::vector<std::string> errors;
    std::string pool;                     // of the definition study's sessions
};

// Reads the store at every shipped corner, writes the findings, histograms and the definition study under
// build/audit, and the corrected Liberty of the written corners under build/lib
AuditResult run_audit(const ProjectPaths& paths, const Kit& kit, const ShippedSet& shipped,
                      const AuditRequest& request);

}  // namespace idle_nadir
