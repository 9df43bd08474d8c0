// Process kit views on this machine
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct Kit {
    std::string name;             // directory under $PDK_ROOT, e.g. sky130A
    std::filesystem::path root;   // $PDK_ROOT/name, resolved

    std::filesystem::path models() const;        // combined model library
    std::filesystem::path spinit() const;        // copied as .spiceinit into each run folder
    std::filesystem::path hd_netlist() const;    // plain SPICE of sky130_fd_sc_hd
    std::filesystem::path hd_lef() const;
    std::filesystem::path hd_verilog_dir() const;
    std::filesystem::path hd_liberty_dir() const;
    std::filesystem::path hd_gds() const;       // layout of every hd cell, read by Magic
    std::filesystem::path magicrc() const;      // Magic's start-up file for the kit's technology

    // The same files as decks name them, through $PDK_ROOT, so that deck text holds no absolute path
    std::string deck_path(const std::filesystem::path& file) const;

    // The sections that the combined model library defines with `.lib NAME`, tt, ss, ff and the rest
    std::vector<std::string> model_sections() const;

    // Throws naming the process and the sections when the model library does not define it
    void require_model_section(const std::string& process) const;
};

// Accepts the signoff kit name sky130 or the directory name sky130A; anything else is an error
Kit open_kit(const std::string& name);

}  // namespace idle_nadir
