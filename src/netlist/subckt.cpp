#include "netlist/subckt.h"

#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

double scaled(double value, const std::string& suffix) {
    if (suffix.rfind("meg", 0) == 0) return value * 1e6;
    if (suffix.empty()) return value;
    switch (suffix[0]) {
        case 't': return value * 1e12;
        case 'g': return value * 1e9;
        case 'k': return value * 1e3;
        case 'm': return value * 1e-3;
        case 'u': return value * 1e-6;
        case 'n': return value * 1e-9;
        case 'p': return value * 1e-12;
        case 'f': return value * 1e-15;
        default: return value;
    }
}

// SPICE number with scale suffix; false on text that is no number, or a suffix of other than letters
bool parse_spice_number(const std::string& text, double& result) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    std::string suffix = lower(text.substr(used));
    if (!std::isfinite(value) ||
        !std::all_of(suffix.begin(), suffix.end(), [](unsigned char c) { return std::isalpha(c); }))
        return false;
    result = scaled(value, suffix);
    return true;
}

}  // namespace

Subckt read_subckt(const std::filesystem::path& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in) throw std::runtime_error(fmt::format("{}: netlist not found", netlist.string()));

    // join continuation lines
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }

    Subckt subckt;
    bool inside = false;
    for (const auto& line : lines) {
        auto fields = split_words(line);
        if (fields.empty() || fields[0][0] == '*') continue;
        auto keyword = lower(fields[0]);
        if (!inside) {
            if (keyword == ".subckt" && fields.size() >= 2 && fields[1] == cell) {
                inside = true;
                subckt.name = cell;
                for (std::size_t i = 2; i < fields.size() && fields[i].find('=') == std::string::npos; ++i)
                    subckt.ports.push_back(fields[i]);
            }
            continue;
        }
        if (keyword == ".ends") return subckt;

        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(fields[0][0])));
        if (kind != 'x' && kind != 'm') continue;
        Device device;
        device.name = fields[0];
        std::size_t first_parameter = fields.size();
        for (std::size_t i = 1; i < fields.size(); ++i)
            if (fields[i].find('=') != std::string::npos) { first_parameter = i; break; }
        if (first_parameter < 3)
            throw std::runtime_error(fmt::format("{}: device {} of {} has no model", netlist.string(), device.name, cell));
        device.model = fields[first_parameter - 1];
        device.nodes.assign(fields.begin() + 1, fields.begin() + static_cast<long>(first_parameter) - 1);
        for (std::size_t i = first_parameter; i < fields.size(); ++i) {
            auto equal = fields[i].find('=');
            auto key = lower(fields[i].substr(0, equal));
            auto text = fields[i].substr(equal + 1);
            double* target = key == "w"    ? &device.width_um
                             : key == "l"  ? &device.length_um
                             : key == "ad" ? &device.drain_area_um2
                             : key == "as" ? &device.source_area_um2
                             : key == "pd" ? &device.drain_perimeter_um
                             : key == "ps" ? &device.source_perimeter_um
                             : key == "nf" ? &device.fingers
                                           : nullptr;
            if (!target) continue;
            double value = 0.0;
            if (!parse_spice_number(text, value) || value < 0 || (key == "nf" && value < 1))
                throw std::runtime_error(fmt::format("{}: device {} of {} has {} = '{}', which is no size", netlist.string(),
                                                     device.name, cell, key, text));
            *target = value;
        }
        subckt.devices.push_back(device);
    }
    if (inside) throw std::runtime_error(fmt::format("{}: subcircuit {} has no .ends", netlist.string(), cell));
    throw std::runtime_error(fmt::format("{}: netlist has no subcircuit {}", netlist.string(), cell));
}

}  // namespace idle_nadir
