#include "kit/kit.h"

#include <fmt/format.h>

#include <cstdlib>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

fs::path Kit::models() const { return root / "libs.tech/combined/sky130.lib.spice"; }
fs::path Kit::spinit() const { return root / "libs.tech/combined/spinit"; }
fs::path Kit::hd_netlist() const { return root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; }
fs::path Kit::hd_lef() const { return root / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"; }
fs::path Kit::hd_verilog_dir() const { return root / "libs.ref/sky130_fd_sc_hd/verilog"; }
fs::path Kit::hd_liberty_dir() const { return root / "libs.ref/sky130_fd_sc_hd/lib"; }
fs::path Kit::hd_gds() const { return root / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"; }
fs::path Kit::magicrc() const { return root / ("libs.tech/magic/" + name + ".magicrc"); }

std::string Kit::deck_path(const fs::path& file) const {
    auto relative = file.lexically_relative(root.parent_path());
    if (relative.empty() || *relative.begin() == "..")
        throw std::runtime_error(fmt::format("{} is not a file of kit {}", file.string(), name));
    return "$PDK_ROOT/" + relative.generic_string();
}

Kit open_kit(const std::string& name) {
    std::string directory = name == "sky130" ? "sky130A" : name;
    if (directory != "sky130A")
        throw std::runtime_error(fmt::format("kit '{}' is not on this machine; Idle-Nadir knows sky130 (sky130A) only", name));

    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        throw std::runtime_error("PDK_ROOT is not set, so kit sky130A cannot be found");

    Kit kit{directory, fs::path(pdk_root) / directory};
    for (const auto& file : {kit.models(), kit.spinit(), kit.hd_netlist(), kit.hd_lef()})
        if (!fs::exists(file))
            throw std::runtime_error(fmt::format("kit {}: {} is missing", name, file.string()));
    return kit;
}

}  // namespace idle_nadir
