// The audit's findings against the shipped Liberty leakage, and their report files
#pragma once

#include <cstddef>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// The states that each `when` of a cell covers. State s has bit i equal to the level of inputs[i].
struct Coverage {
    std::vector<std::vector<unsigned>> covered;  // per when, ascending
    std::vector<unsigned> missing;                // states that no when covers
    std::vector<unsigned> overlapping;            // states that two or more whens cover
};

// Evaluates every when at every state. A when that does not parse or that names a pin outside inputs
// throws, naming the when, and so do repeated inputs or more than 24 of them.
Coverage cover_states(const std::vector<std::string>& inputs, const std::vector<std::string>& whens);

// One shipped `when` against our measurement of the states it covers (the mean of those states)
struct StateValue {
    std::string cell, corner, netlist, when;
    std::vector<std::string> inputs;  // the cell's inputs in port order, for the states' level strings
    std::vector<unsigned> states;
    double shipped = 0.0;   // W
    double measured = 0.0;  // W

    // shipped / measured. Throws, naming the when, unless both are finite and positive.
    double ratio() const;
};

struct CoverageFinding {
    std::string cell, corner;
    std::vector<std::string> inputs;
    std::vector<unsigned> missing, overlapping;
};

// cell_leakage_power against the mean of the whens
struct MeanFinding {
    std::string cell, corner;
    double shipped = 0.0, mean = 0.0;
};

struct OrderFinding {
    std::string cell, netlist, when;
    std::string first, second;  // corners
    double shipped_first = 0, shipped_second = 0, measured_first = 0, measured_second = 0;
};

// A finding when the cell's whens miss a state or cover one twice; throws as cover_states does
std::optional<CoverageFinding> coverage_finding(const std::string& cell, const std::string& corner,
                                                const std::vector<std::string>& inputs,
                                                const std::vector<std::string>& whens);

// The kit prints ten decimals of a nanowatt, so even its smallest when values (about 1e-6 nW at the cold
// corners) keep five significant digits and the printed mean moves by under 0.01%. A tenth of a percent
// leaves a tenfold margin over that rounding.
constexpr double mean_bound_fraction = 1e-3;

// cell_leakage_power against the plain mean of the cell's when values: a finding when they differ by
// more than mean_bound_fraction of the mean. Throws on an empty list or a non-finite value.
std::optional<MeanFinding> mean_finding(const std::string& cell, const std::string& corner,
                                        const std::vector<double>& when_values, double cell_leakage_power);

// One when of one cell and netlist at one corner
struct CornerValue {
    std::string corner;
    double shipped = 0, measured = 0;
    double resolution = 0;  // W, our measurement's bound at that point
};

// Pairs of corners whose shipped order is the reverse of the measured order. A pair counts only when
// both orders are strict and the measured values differ by more than the larger of the two resolutions,
// since a smaller difference lies inside our own accuracy. Each pair is reported once, first before
// second in input order. A repeated corner, a value that is not finite and positive, or a resolution
// that is negative or not finite throws.
std::vector<OrderFinding> reversed_orders(const std::string& cell, const std::string& netlist, const std::string& when,
                                          const std::vector<CornerValue>& values);

// The middle value, or the mean of the two middle values of an even count.
// Throws on an empty list or a value that is not finite.
double median(std::vector<double> values);

// Median of |shipped/measured - 1| over the values. Throws on an empty list or a non-positive value.
double median_error(const std::vector<StateValue>& values);

// The specification's bound on the audit median: 25% extracted, 50% plain. Throws on another netlist.
double median_limit(const std::string& netlist);

struct CornerMedian {
    std::string corner, netlist;
    std::size_t values = 0;
    double median = 0, limit = 0;
    std::size_t unresolved = 0;  // state values left out, since our value lies under the floor

    // median <= limit. Throws on a median of no values, a limit that is not positive, or a median that
    // is not finite, so that an unfilled row never reads as met.
    bool met() const;
};

// One median per corner and netlist, in the order each pair first appears; throws as median_error does
std::vector<CornerMedian> corner_medians(const std::vector<StateValue>& values);

struct Findings {
    std::vector<StateValue> states;
    // Our value of a state is only a bound where it lies under the floor of the point checks, 1e-14 A times the
    // supply (design review B2), and there it may even come out negative. Such a state has no ratio, so it is
    // left out of the ratios, medians and order findings.
    std::vector<StateValue> unresolved;
    std::vector<CoverageFinding> coverage;
    std::vector<MeanFinding> mean;
    std::vector<OrderFinding> order;
    std::vector<CornerMedian> medians;
};

// Writes findings_state.csv, findings_unresolved.csv, findings_coverage.csv, findings_mean.csv,
// findings_order.csv, medians.csv and findings.md into folder, each in full. CSV values are in picowatts with seven significant digits,
// and states are level strings. The Markdown holds the medians table, then per kind of finding its count
// and at most `largest` entries, largest first: by |log10 ratio| for state values, by the states missed
// or overlapped for coverage, by |shipped/mean - 1| for the mean, and by |log10| of the shipped ratio
// over the measured ratio for order. Every value is checked before a file is written. A state value
// without inputs or states, a state beyond its inputs, a ratio of a non-positive value, or a median row
// that met() refuses throws.
void write_findings(const std::filesystem::path& folder, const Findings& findings, const std::string& command,
                    std::size_t largest = 10);

}  // namespace idle_nadir
