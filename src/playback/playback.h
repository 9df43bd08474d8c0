// Playback of written leakage against fresh direct ngspice runs
#pragma once

#include "kit/kit.h"
#include "leakage/corner.h"
#include "leakage/measure.h"
#include "netlist/subckt.h"
#include "sim/messages.h"

#include <filesystem>
#include <functional>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace idle_nadir {

// 0.5%, or 1e-14 A times the supply where that is larger, at a corner whose points were measured
struct PlaybackBound {
    double fraction = 0.005;
    double floor_ampere = 1e-14;
};

// A corner that the model writes off its grid plays back against the model's own bound, 5% or 0.5 pA times
// the supply (design review F3)
inline PlaybackBound model_playback_bound() { return {0.05, 0.5e-12}; }

// The larger of the share and the floor, in watts
double playback_allowance(double played_watt, double voltage, const PlaybackBound& bound = {});

// The miss of one played back value, or nothing when it lies within the bound
std::optional<std::string> check_playback(double written_watt, double played_watt, double voltage,
                                          const PlaybackBound& bound = {});

// A value written as the floor of the point checks, 1e-14 A times the supply, which the writer gives a
// state whose solve came out at or below zero. It is an upper bound, so it plays back when the direct run
// lies no higher than it, within the same allowance.
bool written_as_floor(double written_watt, double voltage, const PlaybackBound& bound = {});
std::optional<std::string> check_playback_bound(double written_watt, double played_watt, double voltage,
                                                const PlaybackBound& bound = {});

// What a written file claims, read back with the Liberty reader and the boolean parser
struct WrittenState {
    unsigned state = 0;          // bit i is inputs[i]
    std::string when;            // of the group that covers the state
    int line = 0;
    double written_watt = 0.0;
    bool disabled = false;       // a three-state output is off here, so the state is played back held
};

// A pin's written capacitance; rise and fall are 0 where the file gives only capacitance
struct WrittenLoad {
    std::string pin;
    int line = 0;
    bool output = false;        // a three-state output, measured with its driver off
    double farad = 0.0;
    double rise_farad = 0.0;
    double fall_farad = 0.0;
};

struct WrittenLeakage {
    std::string cell;
    std::string comment;                // the library's comment attribute, or empty
    std::vector<std::string> inputs;    // the file's input pins, in its order
    std::string three_state_output;     // empty where none
    std::vector<WrittenState> states;   // every input state once, in state order
    double cell_leakage_watt = 0.0;
    int cell_leakage_line = 0;
    std::vector<WrittenLoad> loads;     // every input, then the three-state output
};

// Throws naming file and line on a syntax error, a unit it does not know, a state that no group or
// two groups cover, or a value that is not a positive number
WrittenLeakage read_written_leakage(const std::filesystem::path& file);

// One cell and netlist at the corners of one process: every deck of its playback loads the model once and
// loops over these corners
struct PlaybackBench {
    std::string cell;
    std::string netlist;
    std::string process;
    std::string models;         // as the deck names it
    std::string netlist_file;   // included as it is
    std::vector<std::string> ports;    // the .subckt line's order
    std::vector<std::string> inputs;
    std::vector<Corner> corners;       // one per file played back, in file order
};

// One op: a state at a corner. A held case ties the three-state output to VHOLD through RHOLD and counts
// VHOLD as a supply; a free case opens RHOLD.
struct LeakageCase {
    std::size_t corner = 0;     // index into the bench's corners
    unsigned state = 0;
    bool held = false;
    double hold_voltage = 0.0;
};

struct LeakageDeck {
    PlaybackBench bench;
    std::string three_state;            // the output behind RHOLD, or empty
    std::vector<LeakageCase> cases;
    std::vector<double> ladder;         // gmin steps that a case with no operating point climbs in the deck
};

// Rows "@@row CASE T V STATE HELD HOLD GMIN POWER"
std::string render_leakage_playback(const std::string& template_text, const LeakageDeck& deck);

// What a leakage case's row prints between its number and its gmin
std::vector<double> leakage_labels(const LeakageDeck& deck, std::size_t index);

// One transient: a pin ramped at one side state and corner
struct CapacitanceCase {
    std::size_t corner = 0;
    std::string pin;
    unsigned side_state = 0;    // full input state; the pin's own bit is ignored for an input
};

// The inputs on one bench, and a three-state output driven on a bench of its own, as the characterisation
// measures them
struct CapacitanceDeck {
    PlaybackBench bench;
    std::string three_state;            // the output bench's pin, or empty
    std::vector<CapacitanceCase> cases;
    double gmin = 1e-18;
};

// Rows "@@row CASE T V PIN SIDE GMIN Q_RISE Q_FALL", PIN counting the inputs and then the output
std::string render_capacitance_playback(const std::string& template_text, const CapacitanceDeck& deck);

std::vector<double> capacitance_labels(const CapacitanceDeck& deck, std::size_t index);

// Rise and fall capacitance of one case's charges; a charge of the wrong sign throws
std::pair<double, double> capacitance_of_charges(const std::vector<double>& row, double voltage);

// What one case gave over every deck that it ran in
struct CaseResult {
    std::vector<double> row;            // empty where the case failed
    double gmin = 0.0;                  // of the accepted row
    std::vector<std::string> reasons;   // one per failed attempt, and the last one why the case failed
    bool failed() const { return row.empty(); }
};

// What one deck's output gave for each of its cases
struct CaseReading {
    std::vector<double> row;            // the accepted row, or empty
    double gmin = 0.0;
    std::vector<std::string> reasons;
    std::size_t failed_step = 0;        // step of the deck's ladder whose attempt failed; a fresh deck may take the next
    bool broken = false;                // missing, garbled or out of place; no further step
};

// A deck's output as a whole cannot be read: a line outside every case that no known pattern matches,
// a convergence message outside every case, or an end marker that is missing or disagrees with the plan
struct DeckError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Cases "@@start N", then "@@retry N GMIN" before each attempt after the first, one row "@@row N LABELS GMIN
// VALUES", "@@end N", and "@@done COUNT" after the last. A row must carry its case's number, labels and
// attempt's gmin, or it fails that case and no other. A convergence message fails the attempt it lies in
// with every line up to the next marker, and an unknown line inside a case fails that case. A case whose
// block is missing fails as such, and the cases after it are still read. A block out of order fails with
// the block that overtook it. Throws DeckError.
std::vector<CaseReading> read_case_rows(const std::string& text, const std::vector<std::vector<double>>& labels,
                                        std::size_t values, const std::vector<double>& steps,
                                        const std::vector<MessagePattern>& patterns, const std::string& what);

using DeckRunner = std::function<std::string(const std::string& deck_name, const std::string& deck_text)>;

// The deck text of some cases, by index, starting at one step of the ladder
using RenderCases = std::function<std::string(const std::vector<std::size_t>& cases, std::size_t first_step)>;

// Every case through the gmin ladder. The first deck (STEM.sp) holds every case at the ladder's first step.
// Where the deck climbs the ladder itself, a case without an operating point is solved again in the same
// deck at each larger step. A case that failed an attempt yet printed a row runs again, with the others that
// did, in a fresh deck at the next step (STEM_gminG.sp). A case that fails at every step, or whose output is
// missing or garbled, fails with each reason; a deck that cannot run or be read fails every case in it.
std::vector<CaseResult> laddered_cases(const std::vector<std::vector<double>>& labels, std::size_t values,
                                       bool climbs_in_deck, const RenderCases& render, const DeckRunner& runner,
                                       const std::string& stem, const std::vector<MessagePattern>& patterns,
                                       const std::string& what, const std::vector<double>& ladder = gmin_ladder());

struct PlaybackTemplates {
    std::string leakage;
    std::string capacitance;
};

// The written files of one cell and netlist at the corners of one process, and the two decks that play
// them back
struct PlaybackGroup {
    std::vector<std::filesystem::path> files;
    std::vector<WrittenLeakage> written;    // one per file
    std::vector<PlaybackBound> bounds;      // of each file's leakage values
    LeakageDeck leakage;
    CapacitanceDeck capacitance;
};

// Reads every file; a file that cannot be read, or that disagrees with the others or with the netlist, throws.
// The leakage of a file at one of the model's corners plays back against the model's bound, and its comment
// must say that its values come from the model; every other file plays back at 0.5%.
PlaybackGroup plan_playback(const std::vector<std::pair<std::filesystem::path, Corner>>& files, const Kit& kit,
                            const NetlistFile& netlist, const std::vector<std::string>& model_corners = {});

std::vector<CaseResult> play_leakage(const PlaybackGroup& group, const std::string& template_text,
                                     const std::vector<MessagePattern>& patterns, const DeckRunner& runner);

std::vector<CaseResult> play_capacitance(const PlaybackGroup& group, const std::string& template_text,
                                         const std::vector<MessagePattern>& patterns, const DeckRunner& runner);

struct PlaybackResult {
    std::string file;
    std::size_t values = 0;            // values compared, and values that were not played back
    double worst_fraction = 0.0;       // largest |written - played| / played
    std::string worst_what;
    double worst_share = 0.0;          // largest miss over its bound, so 1 is the limit
    std::string worst_share_what;
    std::vector<std::string> misses;   // each with its when, line, both values and the bound, or why it has no value
};

// Every leakage group, cell_leakage_power and pin capacitance of each file against the cases of its corner.
// A value whose case failed misses with that case's reasons.
std::vector<PlaybackResult> judge_playback(const PlaybackGroup& group, const std::vector<CaseResult>& leakage,
                                           const std::vector<CaseResult>& capacitance);

// The three steps above in one
std::vector<PlaybackResult> play_back(const std::vector<std::pair<std::filesystem::path, Corner>>& files,
                                      const Kit& kit, const NetlistFile& netlist, const PlaybackTemplates& templates,
                                      const std::vector<MessagePattern>& patterns, const DeckRunner& runner,
                                      const std::vector<std::string>& model_corners = {});

}  // namespace idle_nadir
