// The kit's shipped hd Liberty files: headers mapped to corners, and their leakage
#pragma once

#include "leakage/corner.h"
#include "liberty/reader.h"

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// The threshold attributes that every shipped header must carry, in percent of the swing
const std::vector<std::string>& threshold_names();

// One shipped file's header. Every header says `process : 1.0`, so the process comes from the name of the
// operating_conditions group (design review L2), and the temperature and supplies from its attributes and
// the voltage_map.
struct ShippedHeader {
    std::filesystem::path file;
    std::string library;            // name of the library group
    Corner corner;                  // name as the operating_conditions group, voltage of VPWR
    bool noise = false;             // a _ccsnoise file, which repeats a plain file's names
    double leakage_unit = 0.0;      // W per unit of leakage_power_unit
    double time_unit = 0.0;         // s
    double voltage_unit = 0.0;      // V
    double current_unit = 0.0;      // A
    double capacitance_unit = 0.0;  // F, from capacitive_load_unit
    std::map<std::string, double> voltage_map;  // V
    std::map<std::string, double> thresholds;   // percent, every name of threshold_names()
};

// A condition name such as tt_100C_1v80 or ss_n40C_1v28, or nullopt where it does not parse
std::optional<Corner> parse_condition_name(const std::string& name);

// A unit string such as "1nW" in its base unit ("W"), or nullopt where it is not one
std::optional<double> parse_unit(const std::string& text, const std::string& base);

// Throws "FILE:LINE: ..." where the header cannot be mapped: a condition name that does not parse, a
// temperature or supply that disagrees with it, a missing unit, threshold or voltage_map entry.
ShippedHeader map_header(const liberty::Group& library, const std::filesystem::path& file);

struct ShippedState {
    std::string when;
    double power = 0.0;  // W
    int line = 0;
};

struct ShippedCell {
    std::string name;
    std::vector<std::string> inputs;  // input pins in file order
    std::vector<ShippedState> states;
    std::optional<double> cell_leakage_power;  // W
    int line = 0;
};

// The leakage of the named cells, or of every cell when the list is empty. Throws on a leakage_power group
// without a value or a when, a value that is not a number, or a named cell that the file lacks.
std::vector<ShippedCell> shipped_leakage(const liberty::Group& library, const ShippedHeader& header,
                                         const std::vector<std::string>& cells = {});

// Every difference of a twin's leakage from its plain file's, by cell and when. Values must be equal as read.
std::vector<std::string> leakage_differences(const std::vector<ShippedCell>& plain,
                                             const std::vector<ShippedCell>& twin);

struct ShippedCorner {
    ShippedHeader header;
    std::vector<ShippedCell> cells;
};

struct ShippedSet {
    std::vector<ShippedCorner> corners;  // the fixed set's order
    std::vector<ShippedHeader> twins;    // noise files, checked equal to their plain files
};

// Reads every .lib file of folder. Throws when a header cannot be mapped, a file's corner lies outside the
// fixed set, a corner of the set has no plain file or two, a noise file has no plain twin, or a twin's
// leakage differs from its plain file's. The leakage of every cell is compared for the twins, and kept for
// the named cells only.
ShippedSet read_shipped(const std::filesystem::path& folder, const std::vector<std::string>& fixed_set,
                        const std::vector<std::string>& cells);

// The corners of the set, in its order. Each written corner of the audit must be one of them, with the
// process, temperature and supply of its header.
std::vector<Corner> audited_corners(const ShippedSet& set, const std::vector<Corner>& written);

// The audit's fixed set of corner names, [audit] corners of config/audit.toml
std::vector<std::string> read_audit_set(const std::filesystem::path& file);

}  // namespace idle_nadir
