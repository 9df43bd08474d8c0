#include "leakage/mechanism.h"

#include <fmt/format.h>

#include <cmath>
#include <stdexcept>

namespace idle_nadir {

const std::vector<std::string>& instance_quantities() {
    static const std::vector<std::string> names = [] {
        auto all = part_quantities();
        all.insert(all.end(), {"igs", "igd", "igb", "igcs", "igcd"});
        return all;
    }();
    return names;
}

InstanceCurrents instance_currents(const std::vector<double>& printed) {
    if (printed.size() != instance_quantities().size())
        throw std::runtime_error(fmt::format("{} instance quantities where a device prints {}", printed.size(),
                                             instance_quantities().size()));
    const auto gate = printed.begin() + static_cast<long>(part_quantities().size());
    InstanceCurrents current;
    current.parts = device_parts({printed.begin(), gate});
    current.gate_source = gate[0];
    current.gate_drain = gate[1];
    current.gate_bulk = gate[2];
    current.gate_channel_source = gate[3];
    current.gate_channel_drain = gate[4];
    return current;
}

MechanismPower& MechanismPower::operator+=(const MechanismPower& more) {
    channel += more.channel;
    gidl += more.gidl;
    gisl += more.gisl;
    junction += more.junction;
    impact += more.impact;
    gate += more.gate;
    return *this;
}

MechanismPower device_power(bool pmos, const TerminalVoltages& v, const InstanceCurrents& current) {
    const auto& i = current.parts;
    // type times a terminal difference gives the NMOS sense for either polarity
    const double type = pmos ? -1.0 : 1.0;
    const double forward = type * (v.drain - v.source);
    const double effective_drain = forward >= 0 ? v.drain : v.source;

    MechanismPower power;
    power.channel = i.channel * std::fabs(v.drain - v.source);
    power.gidl = i.gidl * type * (v.drain - v.bulk);
    power.gisl = i.gisl * type * (v.source - v.bulk);
    power.junction = i.drain_junction * type * (v.bulk - v.drain) + i.source_junction * type * (v.bulk - v.source);
    power.impact = i.impact * type * (effective_drain - v.bulk);
    power.gate = type * (current.gate_source * (v.gate - v.source) + current.gate_drain * (v.gate - v.drain) +
                         current.gate_bulk * (v.gate - v.bulk) + current.gate_channel_source * (v.gate - v.source) +
                         current.gate_channel_drain * (v.gate - v.drain));
    return power;
}

bool is_pmos_model(const std::string& model) {
    bool n = model.find("nfet") != std::string::npos;
    bool p = model.find("pfet") != std::string::npos;
    if (n == p) throw std::runtime_error(fmt::format("model {} is neither an nfet nor a pfet", model));
    return p;
}

std::string mechanism_name(Mechanism mechanism) {
    switch (mechanism) {
    case Mechanism::channel: return "channel";
    case Mechanism::gate_induced: return "GIDL";
    case Mechanism::junction: return "junction";
    case Mechanism::other: return "other";
    }
    return "unknown";
}

Mechanism dominant_mechanism(const MechanismPower& power) {
    const std::pair<Mechanism, double> parts[] = {{Mechanism::channel, power.channel},
                                                  {Mechanism::gate_induced, power.gate_induced()},
                                                  {Mechanism::junction, power.junction},
                                                  {Mechanism::other, power.other()}};
    auto best = parts[0];
    for (const auto& part : parts)
        if (part.second > best.second) best = part;
    return best.first;
}

std::optional<std::string> check_tellegen(double devices, double delivered, double supply) {
    if (!std::isfinite(devices) || !std::isfinite(delivered) || !std::isfinite(supply) || supply <= 0)
        return fmt::format("Tellegen's sum cannot be judged: devices {:.9g} W, sources {:.9g} W at {:g} V",
                           devices, delivered, supply);
    const double bound = tellegen_ampere * supply;
    const double miss = devices - delivered;
    if (std::fabs(miss) <= bound) return std::nullopt;
    return fmt::format("Tellegen's sum misses: the devices' mechanism powers add up to {:.9g} W where the sources "
                       "deliver {:.9g} W, "
                       "a miss of {:.3g} W against {:.3g} W",
                       devices, delivered, miss, bound);
}

}  // namespace idle_nadir
