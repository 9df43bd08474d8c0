#include "audit/shipped.h"

#include "sim/text.h"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <exception>
#include <mutex>
#include <regex>
#include <set>
#include <thread>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

const std::string noise_suffix = "_ccsnoise";

// Supplies of the hd cells, in volts relative to VPWR: the wells follow their rails
const std::vector<std::pair<std::string, bool>>& mapped_supplies() {
    static const std::vector<std::pair<std::string, bool>> supplies{
        {"VPWR", true}, {"VPB", true}, {"VGND", false}, {"VNB", false}};
    return supplies;
}

[[noreturn]] void fail(const fs::path& file, int line, const std::string& problem) {
    throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), line, problem));
}

double number_of(const liberty::Attribute& attribute, std::size_t index, const fs::path& file) {
    double value = 0.0;
    if (index >= attribute.values.size() || !parse_number(attribute.values[index], value))
        fail(file, attribute.line, fmt::format("{} does not give a number", attribute.name));
    return value;
}

const liberty::Attribute& required(const liberty::Group& group, const std::string& name, const fs::path& file) {
    const auto* attribute = group.attribute(name);
    if (!attribute) fail(file, group.line, fmt::format("{} \"{}\" has no {}", group.type,
                                                      group.names.empty() ? "" : group.names[0], name));
    return *attribute;
}

double required_number(const liberty::Group& group, const std::string& name, const fs::path& file) {
    return number_of(required(group, name, file), 0, file);
}

bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b)); }

std::string stem_of(const fs::path& file) { return file.stem().string(); }

bool is_noise_file(const fs::path& file) {
    auto stem = stem_of(file);
    return stem.size() > noise_suffix.size() &&
           stem.compare(stem.size() - noise_suffix.size(), noise_suffix.size(), noise_suffix) == 0;
}

// One file, read, mapped and reduced to its leakage
struct ReadFile {
    ShippedHeader header;
    std::vector<ShippedCell> cells;
};

ReadFile read_one(const fs::path& file) {
    auto library = liberty::read_liberty(file);
    ReadFile read;
    read.header = map_header(library, file);
    read.cells = shipped_leakage(library, read.header);
    return read;
}

// Files read side by side, a few at a time, since a noise file's tree takes a few hundred MB
std::vector<ReadFile> read_all(const std::vector<fs::path>& files) {
    std::vector<ReadFile> read(files.size());
    std::vector<std::exception_ptr> errors(files.size());
    std::atomic<std::size_t> next{0};
    auto work = [&]() {
        for (auto index = next++; index < files.size(); index = next++) {
            try {
                read[index] = read_one(files[index]);
            } catch (...) {
                errors[index] = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    unsigned count = std::min<unsigned>(4, std::max(1u, std::thread::hardware_concurrency()));
    for (unsigned t = 0; t < count; ++t) threads.emplace_back(work);
    for (auto& thread : threads) thread.join();
    for (const auto& error : errors)
        if (error) std::rethrow_exception(error);
    return read;
}

}  // namespace

const std::vector<std::string>& threshold_names() {
    static const std::vector<std::string> names{
        "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
        "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"};
    return names;
}

std::optional<Corner> parse_condition_name(const std::string& name) {
    static const std::regex pattern{R"(^(tt|ss|ff|sf|fs)_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$)"};
    std::smatch match;
    if (!std::regex_match(name, match, pattern)) return std::nullopt;
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temperature = std::stod(match[3]) * (match[2].length() ? -1.0 : 1.0);
    corner.voltage = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

std::optional<double> parse_unit(const std::string& text, const std::string& base) {
    static const std::map<std::string, double> prefixes{{"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
                                                         {"m", 1e-3},  {"", 1.0},    {"k", 1e3}};
    if (text.size() <= base.size() || text.compare(text.size() - base.size(), base.size(), base) != 0)
        return std::nullopt;
    auto body = text.substr(0, text.size() - base.size());
    std::size_t digits = 0;
    while (digits < body.size() && (std::isdigit(static_cast<unsigned char>(body[digits])) || body[digits] == '.'))
        ++digits;
    double scale = 0.0;
    auto prefix = prefixes.find(body.substr(digits));
    if (digits == 0 || prefix == prefixes.end() || !parse_number(body.substr(0, digits), scale) || scale <= 0)
        return std::nullopt;
    return scale * prefix->second;
}

ShippedHeader map_header(const liberty::Group& library, const fs::path& file) {
    if (library.type != "library" || library.names.size() != 1)
        fail(file, library.line, "the file's top group is not one named library");

    ShippedHeader header;
    header.file = file;
    header.library = library.names[0];
    header.noise = is_noise_file(file);
    auto stem = stem_of(file);
    if (header.noise) stem.resize(stem.size() - noise_suffix.size());
    if (header.library != stem)
        fail(file, library.line, fmt::format("library \"{}\" is not named as its file", header.library));

    // the default operating conditions, named for their corner
    const auto& default_name = required(library, "default_operating_conditions", file);
    const liberty::Group* conditions = nullptr;
    for (const auto* group : library.groups_of("operating_conditions"))
        if (!group->names.empty() && !default_name.values.empty() && group->names[0] == default_name.values[0])
            conditions = group;
    if (!conditions)
        fail(file, default_name.line, "default_operating_conditions names no operating_conditions group");
    auto parsed = parse_condition_name(conditions->names[0]);
    if (!parsed)
        fail(file, conditions->line,
             fmt::format("operating_conditions \"{}\" is not named PROCESS_TEMPERATUREC_VOLTAGE, such as tt_100C_1v80",
                         conditions->names[0]));
    header.corner = *parsed;
    if (header.library.size() < header.corner.name.size() + 2 ||
        header.library.substr(header.library.size() - header.corner.name.size() - 2) != "__" + header.corner.name)
        fail(file, library.line, fmt::format("library \"{}\" is not named for its condition {}", header.library,
                                             header.corner.name));

    // temperature and supply of the name, against the attributes
    required(*conditions, "process", file);
    auto agree = [&](const liberty::Group& group, const std::string& name, double expected) {
        double value = required_number(group, name, file);
        if (!same_value(value, expected))
            fail(file, required(group, name, file).line,
                 fmt::format("{} is {:g} where the condition name {} gives {:g}", name, value, header.corner.name,
                             expected));
    };
    agree(*conditions, "temperature", header.corner.temperature);
    agree(*conditions, "voltage", header.corner.voltage);
    agree(library, "nom_temperature", header.corner.temperature);
    agree(library, "nom_voltage", header.corner.voltage);

    // units
    auto unit = [&](const std::string& name, const std::string& base) {
        const auto& attribute = required(library, name, file);
        auto value = attribute.values.empty() ? std::nullopt : parse_unit(attribute.values[0], base);
        if (!value)
            fail(file, attribute.line, fmt::format("{} \"{}\" is not a unit of {}", name,
                                                   attribute.values.empty() ? "" : attribute.values[0], base));
        return *value;
    };
    header.leakage_unit = unit("leakage_power_unit", "W");
    header.time_unit = unit("time_unit", "s");
    header.voltage_unit = unit("voltage_unit", "V");
    header.current_unit = unit("current_unit", "A");
    const auto& load = required(library, "capacitive_load_unit", file);
    double load_scale = number_of(load, 0, file);
    std::string load_unit = load.values.size() == 2 ? load.values[1] : "";
    std::transform(load_unit.begin(), load_unit.end(), load_unit.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    if (load_scale <= 0 || (load_unit != "ff" && load_unit != "pf"))
        fail(file, load.line, "capacitive_load_unit is not a number of ff or pf");
    header.capacitance_unit = load_scale * (load_unit == "ff" ? 1e-15 : 1e-12);

    // thresholds
    for (const auto& name : threshold_names()) {
        double value = required_number(library, name, file);
        if (!(value > 0.0 && value < 100.0))
            fail(file, required(library, name, file).line, fmt::format("{} is {:g}, not a share of the swing", name, value));
        header.thresholds[name] = value;
    }

    // supplies: the wells follow their rails
    for (const auto& attribute : library.attributes) {
        if (attribute.name != "voltage_map") continue;
        if (attribute.values.size() != 2) fail(file, attribute.line, "voltage_map does not name one supply and its voltage");
        header.voltage_map[attribute.values[0]] = number_of(attribute, 1, file) * header.voltage_unit;
    }
    for (const auto& [supply, high] : mapped_supplies()) {
        auto found = header.voltage_map.find(supply);
        if (found == header.voltage_map.end()) fail(file, library.line, fmt::format("no voltage_map for {}", supply));
        double expected = high ? header.corner.voltage : 0.0;
        if (!same_value(found->second, expected))
            fail(file, library.line, fmt::format("voltage_map gives {} {:g} V where the condition {} gives {:g} V", supply,
                                                 found->second, header.corner.name, expected));
    }
    return header;
}

std::vector<ShippedCell> shipped_leakage(const liberty::Group& library, const ShippedHeader& header,
                                         const std::vector<std::string>& cells) {
    std::vector<ShippedCell> found;
    for (const auto* group : library.groups_of("cell")) {
        if (group->names.size() != 1) fail(header.file, group->line, "a cell group without one name");
        if (!cells.empty() && std::find(cells.begin(), cells.end(), group->names[0]) == cells.end()) continue;

        ShippedCell cell;
        cell.name = group->names[0];
        cell.line = group->line;
        for (const auto* pin : group->groups_of("pin")) {
            const auto* direction = pin->attribute("direction");
            if (direction && !direction->values.empty() && direction->values[0] == "input" && !pin->names.empty())
                cell.inputs.push_back(pin->names[0]);
        }
        for (const auto* leakage : group->groups_of("leakage_power")) {
            const auto* value = leakage->attribute("value");
            const auto* when = leakage->attribute("when");
            if (!value || !when || when->values.size() != 1)
                fail(header.file, leakage->line, fmt::format("{}: a leakage_power group without a value or a when", cell.name));
            cell.states.push_back({when->values[0], number_of(*value, 0, header.file) * header.leakage_unit, leakage->line});
        }
        if (const auto* mean = group->attribute("cell_leakage_power"))
            cell.cell_leakage_power = number_of(*mean, 0, header.file) * header.leakage_unit;
        found.push_back(std::move(cell));
    }

    for (const auto& name : cells)
        if (std::none_of(found.begin(), found.end(), [&](const ShippedCell& cell) { return cell.name == name; }))
            fail(header.file, library.line, fmt::format("no cell {}", name));
    return found;
}

std::vector<std::string> leakage_differences(const std::vector<ShippedCell>& plain,
                                             const std::vector<ShippedCell>& twin) {
    std::vector<std::string> differences;
    std::map<std::string, const ShippedCell*> by_name;
    for (const auto& cell : twin) by_name[cell.name] = &cell;
    for (const auto& cell : plain) {
        auto found = by_name.find(cell.name);
        if (found == by_name.end()) {
            differences.push_back(fmt::format("{} is missing from the twin", cell.name));
            continue;
        }
        const auto& other = *found->second;
        by_name.erase(found);
        if (cell.cell_leakage_power != other.cell_leakage_power)
            differences.push_back(fmt::format("{}: cell_leakage_power differs", cell.name));
        if (cell.states.size() != other.states.size()) {
            differences.push_back(fmt::format("{}: {} leakage groups against {}", cell.name, cell.states.size(),
                                              other.states.size()));
            continue;
        }
        for (std::size_t i = 0; i < cell.states.size(); ++i)
            if (cell.states[i].when != other.states[i].when || cell.states[i].power != other.states[i].power)
                differences.push_back(fmt::format("{} when \"{}\": {:.10g} W against \"{}\" {:.10g} W", cell.name,
                                                  cell.states[i].when, cell.states[i].power, other.states[i].when,
                                                  other.states[i].power));
    }
    for (const auto& [name, cell] : by_name) differences.push_back(fmt::format("{} is only in the twin", name));
    return differences;
}

ShippedSet read_shipped(const fs::path& folder, const std::vector<std::string>& fixed_set,
                        const std::vector<std::string>& cells) {
    if (!fs::is_directory(folder)) throw std::runtime_error(fmt::format("{}: no such folder", folder.string()));
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".lib") files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    if (files.empty()) throw std::runtime_error(fmt::format("{}: no Liberty files", folder.string()));

    auto read = read_all(files);

    // one plain file for each corner of the set
    std::map<std::string, ReadFile*> plain;
    std::vector<ReadFile*> noise;
    std::set<std::string> wanted(fixed_set.begin(), fixed_set.end());
    for (auto& file : read) {
        const auto& name = file.header.corner.name;
        if (!wanted.count(name))
            throw std::runtime_error(fmt::format("{}: corner {} is not in the audit's fixed set",
                                                 file.header.file.string(), name));
        if (file.header.noise) {
            noise.push_back(&file);
            continue;
        }
        if (plain.count(name))
            throw std::runtime_error(fmt::format("{}: corner {} is shipped twice, also in {}", file.header.file.string(),
                                                 name, plain[name]->header.file.string()));
        plain[name] = &file;
    }
    for (const auto& name : fixed_set)
        if (!plain.count(name))
            throw std::runtime_error(fmt::format("{}: no plain file of corner {} of the audit's fixed set",
                                                 folder.string(), name));

    // twins carry the same leakage and count once
    ShippedSet set;
    for (const auto* twin : noise) {
        const auto* original = plain[twin->header.corner.name];
        auto differences = leakage_differences(original->cells, twin->cells);
        if (!differences.empty()) {
            std::string text;
            for (std::size_t i = 0; i < std::min<std::size_t>(differences.size(), 5); ++i) text += "\n    " + differences[i];
            throw std::runtime_error(fmt::format("{}: leakage differs from {} in {} places:{}", twin->header.file.string(),
                                                 original->header.file.string(), differences.size(), text));
        }
        set.twins.push_back(twin->header);
    }

    for (const auto& name : fixed_set) {
        auto* file = plain[name];
        ShippedCorner corner{file->header, {}};
        for (const auto& cell_name : cells) {
            auto found = std::find_if(file->cells.begin(), file->cells.end(),
                                      [&](const ShippedCell& cell) { return cell.name == cell_name; });
            if (found == file->cells.end())
                throw std::runtime_error(fmt::format("{}: no cell {}", file->header.file.string(), cell_name));
            corner.cells.push_back(*found);
        }
        set.corners.push_back(std::move(corner));
    }
    return set;
}

std::vector<Corner> audited_corners(const ShippedSet& set, const std::vector<Corner>& written) {
    std::vector<Corner> corners;
    for (const auto& corner : set.corners) corners.push_back(corner.header.corner);
    for (const auto& corner : written) {
        auto found = std::find_if(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == corner.name; });
        if (found == corners.end())
            throw std::runtime_error(fmt::format("written audit corner {} is not a shipped corner of the set", corner.name));
        if (found->process != corner.process || found->temperature != corner.temperature || found->voltage != corner.voltage)
            throw std::runtime_error(fmt::format("written audit corner {} is {} at {:g} C and {:g} V, where its header "
                                                 "gives {} at {:g} C and {:g} V", corner.name, corner.process,
                                                 corner.temperature, corner.voltage, found->process,
                                                 found->temperature, found->voltage));
    }
    return corners;
}

std::vector<std::string> read_audit_set(const fs::path& file) {
    toml::table table;
    try {
        table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(fmt::format("{}:{}: {}", file.string(), error.source().begin.line, error.description()));
    }
    auto* list = table["audit"]["corners"].as_array();
    if (!list || list->empty()) throw std::runtime_error(fmt::format("{}: [audit] has no corners", file.string()));
    std::vector<std::string> corners;
    for (auto& node : *list) {
        auto name = node.value<std::string>();
        if (!name || !parse_condition_name(*name))
            throw std::runtime_error(fmt::format("{}: a corner of [audit] is not a condition name", file.string()));
        if (std::find(corners.begin(), corners.end(), *name) != corners.end())
            throw std::runtime_error(fmt::format("{}: corner {} is listed twice", file.string(), *name));
        corners.push_back(*name);
    }
    return corners;
}

}  // namespace idle_nadir
