// SPICE subcircuit reader
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct Device {
    std::string name;                // X0
    std::string model;               // sky130_fd_pr__nfet_01v8
    std::vector<std::string> nodes;  // drain gate source bulk
    double width_um = 0.0;
    double length_um = 0.0;

    // Junction geometry in the kit's units (`.option scale=1u`), as Magic writes it. The kit's plain netlist
    // draws none, so these stay 0 there.
    double drain_area_um2 = 0.0;     // ad
    double source_area_um2 = 0.0;    // as
    double drain_perimeter_um = 0.0;   // pd
    double source_perimeter_um = 0.0;  // ps
    double fingers = 1.0;              // nf
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;  // in the order of the .subckt line
    std::vector<Device> devices;
};

// A cell's netlist file, as we read it and as a deck in a run folder names it
struct NetlistFile {
    std::string netlist;                 // plain or extracted
    std::filesystem::path file;
    std::string deck_path;               // through $PDK_ROOT, or relative to the run folder
};

// Reads one subcircuit by name; a missing file or cell is an error naming both, and so is a w, l, ad, as, pd,
// ps or nf that does not parse, a negative one, or an nf under 1
Subckt read_subckt(const std::filesystem::path& netlist, const std::string& cell);

}  // namespace idle_nadir
