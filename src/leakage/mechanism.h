// Leakage of one state by mechanism, from the BSIM4 instance currents of every transistor
#pragma once

#include "device/device.h"

#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// The instance quantities of one transistor as ngspice prints them after an op: the parts that the device
// sessions read, with DeviceParts' conventions, and the gate currents. `id` keeps its sign in reverse
// conduction, and `isub` leaves at the effective drain.
struct InstanceCurrents {
    DeviceParts parts;                 // id igidl igisl ibd ibs isub
    double gate_source = 0.0;          // igs
    double gate_drain = 0.0;           // igd
    double gate_bulk = 0.0;            // igb
    double gate_channel_source = 0.0;  // igcs
    double gate_channel_drain = 0.0;   // igcd
};

// The quantities in the order that a breakdown row prints them for each device
const std::vector<std::string>& instance_quantities();

// From the printed quantities in instance_quantities() order; a count that differs throws
InstanceCurrents instance_currents(const std::vector<double>& printed);

struct TerminalVoltages {
    double drain = 0.0;
    double gate = 0.0;
    double source = 0.0;
    double bulk = 0.0;
};

// Power of each mechanism in watts, each current times the voltage across the terminals that it joins
struct MechanismPower {
    double channel = 0.0;
    double gidl = 0.0;
    double gisl = 0.0;
    double junction = 0.0;
    double impact = 0.0;
    double gate = 0.0;

    double gate_induced() const { return gidl + gisl; }
    double other() const { return impact + gate; }
    double total() const { return channel + gidl + gisl + junction + impact + gate; }
    MechanismPower& operator+=(const MechanismPower& more);
};

// The gate currents are zero throughout this kit (`igcmod` and `igbmod` are 0). They count from the gate
// to the terminal that each one names, as BSIM4 defines them for an NMOS, and no deck has checked that
// sign on a model that computes them.
MechanismPower device_power(bool pmos, const TerminalVoltages& voltage, const InstanceCurrents& current);

// A transistor's polarity from its kit model name; a name with neither nfet nor pfet throws
bool is_pmos_model(const std::string& model);

// The mechanisms that the report shares a state among. GIDL holds GISL too.
enum class Mechanism { channel, gate_induced, junction, other };

std::string mechanism_name(Mechanism mechanism);

// The mechanism with the largest power; the first of equal ones in enum order
Mechanism dominant_mechanism(const MechanismPower& power);

// Tellegen's sum: the devices' powers against the power that all sources deliver, the input sources
// included, within tellegen_ampere times the supply
constexpr double tellegen_ampere = 1e-14;

// The breakdown points are solved again at this reltol, since the instance quantities are those of the
// last Newton iterate (design review M5). A point that finds no operating point there keeps the quantities
// of its own op at ngspice's default reltol, and Tellegen's sum judges either.
constexpr double breakdown_reltol = 1e-6;
constexpr double default_reltol = 1e-3;

std::optional<std::string> check_tellegen(double devices, double delivered, double supply);

}  // namespace idle_nadir
