// Single transistors of the hd flavours, off and in the subthreshold region
#pragma once

#include <array>
#include <string>
#include <vector>

namespace idle_nadir {

enum class Polarity { nmos, pmos };

// A drawn drain junction of one finger, in the kit's units (`.option scale=1u`), with the source drawn alike.
// Every bin sets `permod` 1 and `jswgs` 0, so the sidewall current runs along the perimeter less the gate edge.
struct JunctionGeometry {
    double width_um = 0.0;
    double area_um2 = 0.0;
    double perimeter_um = 0.0;

    double sidewall_um() const { return perimeter_um - width_um; }
};

// A flavour as the device deck instantiates it
struct Flavour {
    std::string name;            // after sky130_fd_pr__, e.g. "nfet_01v8"
    Polarity polarity = Polarity::nmos;
    double width_um = 1.0;
    double length_um = 0.15;
    std::array<JunctionGeometry, 3> junctions{};  // two for the area and sidewall solve, then the check
};

// A channel size that the cells draw
struct DrawnSize {
    double width_um = 0.0;
    double length_um = 0.0;
};

// Terminal currents of one solve in amperes, each positive in the direction that an off NMOS leaks:
// into the drain, out of the source, out of the bulk and into the gate. A PMOS's are negated, so that
// an off device of either polarity leaks positive currents, and the drain current is about source plus bulk.
struct TerminalCurrents {
    double drain = 0.0;
    double gate = 0.0;
    double source = 0.0;
    double bulk = 0.0;

    // the subthreshold channel current is the source current (design review F2)
    double channel() const { return source; }
};

// The BSIM4 instance currents of one solve, as ngspice prints them. ngspice normalises a PMOS's values by
// type, so both polarities read alike: a positive `gidl` flows from drain to bulk of an NMOS and from bulk
// to drain of a PMOS, and a reverse-biased junction reads negative. `ibd` and `ibs` hold each junction's
// gmin conductance as well.
struct DeviceParts {
    double channel = 0.0;        // id
    double gidl = 0.0;           // igidl
    double gisl = 0.0;           // igisl
    double drain_junction = 0.0; // ibd
    double source_junction = 0.0;  // ibs
    double impact = 0.0;         // isub, leaving at the effective drain

    // gate-induced drain and source leakage into the bulk
    double gate_induced() const { return gidl + gisl; }

    // reverse current of both junctions into the bulk
    double junctions() const { return -(drain_junction + source_junction); }

    // the bulk terminal current that the parts add up to, signed as TerminalCurrents::bulk
    double bulk() const { return gate_induced() + junctions() + impact; }
};

// The instance quantities of DeviceParts, in its order, as decks print them
inline const std::vector<std::string>& part_quantities() {
    static const std::vector<std::string> names{"id", "igidl", "igisl", "ibd", "ibs", "isub"};
    return names;
}

// From values printed in part_quantities() order; the caller checks the count
inline DeviceParts device_parts(const std::vector<double>& printed) {
    return {printed[0], printed[1], printed[2], printed[3], printed[4], printed[5]};
}

// The off device: gate at its off level, drain at the supply, source and bulk at the other rail
struct OffPoint {
    double temperature = 0.0;    // Celsius
    double voltage = 0.0;        // across drain and source
    TerminalCurrents current;
    DeviceParts parts;
    std::vector<DeviceParts> units{};  // the unit instances, biased alike: each drawn size, then the three junctions
};

// A point of the gate sweep, the gate moved gate_drive volts from its off level toward on
struct SweepPoint {
    double temperature = 0.0;
    double drain_voltage = 0.0;
    double gate_drive = 0.0;
    TerminalCurrents current;
};

// The unit terms of one off point, in amperes, A/um^2 and A/um. A current at or under the fits' floor is kept
// as measured, and a solve or check that would need it is not made.
struct UnitPoint {
    double temperature = 0.0;
    double voltage = 0.0;
    std::vector<double> gidl;            // igidl of each drawn size
    double undrawn_junction = 0.0;       // -ibd of the main device, which draws no junction, with its gmin share
    std::array<double, 3> junctions{};   // -ibd of each drawn junction, with its gmin share
    bool solved = false;                 // both solve currents lie above the floor
    double area_current = 0.0;           // Ja, where solved
    double sidewall_current = 0.0;       // Jsw, where solved
    bool judged = false;                 // solved, and the check current lies above the floor
    double predicted_check = 0.0;        // -ibd of the check junction from Ja and Jsw, with its gmin share

    double check_ratio() const { return predicted_check / junctions[2]; }
};

// One session of one flavour and process
struct DeviceMeasurement {
    Flavour flavour;
    std::string process;
    double gmin = 0.0;
    std::vector<DrawnSize> drawn;    // the flavour's sizes in the cells, the order of each point's unit instances
    std::vector<OffPoint> off;       // plan order: temperature by temperature, each over the supplies
    std::vector<SweepPoint> sweep;   // plan order: temperature by temperature, each over the gate drives
    std::vector<UnitPoint> unit_terms;  // one per off point, in its order
    std::string simulator;           // as `ngspice --version` names itself
    std::string finished_utc;        // when the store file was written
};

}  // namespace idle_nadir
