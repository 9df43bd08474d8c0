#include "kit/kit.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>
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

std::vector<std::string> Kit::model_sections() const {
    std::ifstream in(models());
    if (!in) throw std::runtime_error(fmt::format("kit {}: cannot read {}", name, models().string()));

    // a section opens with `.lib NAME` alone, where an include reads `.lib "FILE" NAME`
    std::vector<std::string> sections;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string keyword, section, rest;
        if (!(words >> keyword >> section) || (words >> rest)) continue;
        std::transform(keyword.begin(), keyword.end(), keyword.begin(), [](unsigned char c) { return std::tolower(c); });
        if (keyword == ".lib") sections.push_back(section);
    }
    if (sections.empty()) throw std::runtime_error(fmt::format("kit {}: {} defines no section", name, models().string()));
    return sections;
}

void Kit::require_model_section(const std::string& process) const {
    auto sections = model_sections();
    if (std::find(sections.begin(), sections.end(), process) != sections.end()) return;
    std::string known;
    for (const auto& section : sections) known += (known.empty() ? "" : ", ") + section;
    throw std::runtime_error(fmt::format("process {} is not a section of the model library {} ({})", process,
                                         models().string(), known));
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
