#include "leakage/corner.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <stdexcept>

namespace idle_nadir {

std::vector<Corner> read_corners(const std::filesystem::path& limits_file) {
    if (!std::filesystem::exists(limits_file))
        throw std::runtime_error(fmt::format("{}: corner file not found", limits_file.string()));

    toml::table table;
    try {
        table = toml::parse_file(limits_file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", limits_file.string(),
                                             error.source().begin.line, error.description()));
    }

    auto* list = table["corner"].as_array();
    if (!list || list->empty())
        throw std::runtime_error(fmt::format("{}: no [[corner]] entries", limits_file.string()));

    std::vector<Corner> corners;
    for (auto& node : *list) {
        auto* entry = node.as_table();
        if (!entry) throw std::runtime_error(fmt::format("{}: a corner is not a table", limits_file.string()));
        Corner corner;
        auto name = (*entry)["name"].value<std::string>();
        auto process = (*entry)["process"].value<std::string>();
        auto voltage = (*entry)["vdd"].value<double>();
        auto temperature = (*entry)["temp"].value<double>();
        if (!name || !process || !voltage || !temperature)
            throw std::runtime_error(fmt::format("{}: corner {} lacks name, process, vdd or temp",
                                                 limits_file.string(), name.value_or("?")));
        corner.name = *name;
        corner.process = *process;
        corner.voltage = *voltage;
        corner.temperature = *temperature;
        corners.push_back(corner);
    }
    return corners;
}

std::vector<Corner> merge_corners(const std::vector<Corner>& first, const std::vector<Corner>& second) {
    std::vector<Corner> merged;
    for (const auto* list : {&first, &second})
        for (const auto& corner : *list) {
            auto same = [&](const Corner& other) {
                return other.process == corner.process && other.temperature == corner.temperature &&
                       other.voltage == corner.voltage;
            };
            auto named = std::find_if(merged.begin(), merged.end(), [&](const Corner& c) { return c.name == corner.name; });
            if (named != merged.end()) {
                if (!same(*named))
                    throw std::runtime_error(fmt::format("corner {} is given twice with other values", corner.name));
                continue;
            }
            auto clash = std::find_if(merged.begin(), merged.end(), same);
            if (clash != merged.end())
                throw std::runtime_error(fmt::format("corners {} and {} are the same process, temperature and supply",
                                                     clash->name, corner.name));
            merged.push_back(corner);
        }
    return merged;
}

std::vector<std::string> processes_of(const std::vector<Corner>& corners) {
    std::vector<std::string> processes;
    for (const auto& corner : corners)
        if (std::find(processes.begin(), processes.end(), corner.process) == processes.end())
            processes.push_back(corner.process);
    return processes;
}

}  // namespace idle_nadir
