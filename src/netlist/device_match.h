// Extraction check: every extracted transistor against the plain netlist
#pragma once

#include "netlist/subckt.h"

#include <cstddef>
#include <string>
#include <vector>

namespace idle_nadir {

struct DeviceMatch {
    std::size_t extracted = 0;          // transistors of the extracted subcircuit
    std::size_t plain = 0;
    std::size_t matched = 0;            // under the best net mapping found
    std::vector<std::string> messages;  // one per difference, each naming the devices and both values
};

// Ports match by name and internal nets by connectivity. Each extracted transistor must equal one plain
// transistor in flavour, width, length and nets, with drain and source interchangeable. Identical parallel
// fingers are a multiset, so no finger is ever paired with a particular one. A non-transistor device throws.
DeviceMatch match_devices(const Subckt& extracted, const Subckt& plain);

}  // namespace idle_nadir
