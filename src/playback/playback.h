// Playback of written leakage against fresh direct ngspice runs
#pragma once

#include "kit/kit.h"
#include "leakage/corner.h"
#include "leakage/measure.h"
#include "netlist/subckt.h"
#include "sim/messages.h"

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// 0.5%, or 1e-14 A times the supply where that is larger, at a corner whose points were measured
struct PlaybackBound {
    double fraction = 0.005;
    double floor_ampere = 1e-14;
};

// The larger of the share and the floor, in watts
double playback_allowance(double played_watt, double voltage, const PlaybackBound& bound = {});

// The miss of one played back value, or nothing when it lies within the bound
std::optional<std::string> check_playback(double written_watt, double played_watt, double voltage,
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

// One ngspice deck of the cell at one corner. A held deck holds the three-state output at each
// case's hold voltage and counts the holding source as a supply.
struct PlaybackCase {
    unsigned state = 0;
    double hold_voltage = 0.0;
};

struct PlaybackDeck {
    std::string cell;
    std::string netlist;
    Corner corner;
    std::string models;         // as the deck names it
    std::string netlist_file;   // included as it is
    std::vector<std::string> ports;    // the .subckt line's order
    std::vector<std::string> inputs;
    std::string held;           // output held by VHOLD, or empty
    std::vector<PlaybackCase> cases;
    double gmin = 1e-18;
};

std::string render_playback_deck(const std::string& template_text, const PlaybackDeck& deck);

// One power per case, in case order, as one step of laddered_rows reads them. A convergence message,
// an unknown line, a missing or extra case or a value that does not parse throws.
std::vector<double> parse_playback_output(const std::string& text, const PlaybackDeck& deck,
                                          const std::vector<MessagePattern>& patterns);

// Capacitance of one pin at one side state, as charge over swing on the measurement's ramp
struct CapacitanceCase {
    std::string pin;
    unsigned side_state = 0;    // full input state; the pin's own bit is ignored for an input
};

struct CapacitanceDeck {
    PlaybackDeck base;          // cell, corner, files, ports and inputs; no cases, no held pin
    std::string driven_output;  // the three-state output that every case ramps, or empty for inputs
    std::vector<CapacitanceCase> cases;
};

std::string render_capacitance_playback(const std::string& template_text, const CapacitanceDeck& deck);

// Rise and fall capacitance per case, in case order, read as parse_playback_output reads powers
std::vector<std::pair<double, double>> parse_capacitance_playback(const std::string& text, const CapacitanceDeck& deck,
                                                                  const std::vector<MessagePattern>& patterns);

// Rise and fall capacitance per row of charges, in row order; a charge of the wrong sign throws
std::vector<std::pair<double, double>> capacitance_of_charges(const std::vector<std::vector<double>>& rows,
                                                              const CapacitanceDeck& deck);

struct PlaybackResult {
    std::string file;
    std::size_t values = 0;            // values compared
    double worst_fraction = 0.0;       // largest |written - played| / played
    std::string worst_what;
    double worst_share = 0.0;          // largest miss over its bound, so 1 is the limit
    std::string worst_share_what;
    std::vector<std::string> misses;   // each with its when, line, both values and the bound
};

using DeckRunner = std::function<std::string(const std::string& deck_name, const std::string& deck_text)>;

// The deck text of some of a deck's cases, by index, at one gmin
using RenderCases = std::function<std::string(const std::vector<std::size_t>& cases, double gmin)>;

// Rows of every case. The first deck holds every case at the ladder's first gmin, and a case that prints
// a convergence message runs again, with the others that did, in a fresh deck at each larger gmin
// (STEM_gminG.sp). A case that fails at every step throws with each step's message. An unknown line or
// a missing, extra or garbled row throws at once.
std::vector<std::vector<double>> laddered_rows(std::size_t count, std::size_t values, const RenderCases& render,
                                               const DeckRunner& runner, const std::string& stem,
                                               const std::vector<MessagePattern>& patterns, const std::string& what,
                                               const std::vector<double>& ladder = gmin_ladder());

struct PlaybackTemplates {
    std::string leakage;
    std::string capacitance;
};

// Every leakage group, cell_leakage_power and pin capacitance of one file against direct runs at its corner
PlaybackResult play_back(const std::filesystem::path& file, const Kit& kit, const NetlistFile& netlist,
                         const Corner& corner, const PlaybackTemplates& templates,
                         const std::vector<MessagePattern>& patterns, const DeckRunner& runner);

}  // namespace idle_nadir
