#include "report/leakage_report.h"

#include "capacitance/capacitance.h"
#include "leakage/checks.h"
#include "leakage/store.h"
#include "leakage/three_state.h"
#include "liberty/writer.h"
#include "report/markdown.h"
#include "report/mechanism_report.h"
#include "report/netlist_comparison.h"
#include "sim/deck.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

namespace idle_nadir {

namespace {

struct Table {
    std::string title;
    std::vector<std::string> header;
    std::vector<std::vector<std::string>> rows;
};

std::string markdown(const Table& table) {
    return "### " + table.title + "\n\n" + markdown_table(table.header, table.rows);
}

}  // namespace

std::string share_text(double part_current, double total_current) {
    const double floor_ampere = PointBounds{}.floor_ampere;
    if (!std::isfinite(part_current) || !std::isfinite(total_current) || total_current <= 0)
        throw std::runtime_error("a supply share of a current that is not finite and positive");
    if (std::fabs(part_current) < floor_ampere) {
        double bound = 100.0 * floor_ampere / total_current;
        return bound >= 100.0 ? "under the floor" : fmt::format("< {:.2g}%", bound);
    }
    return fmt::format("{:.1f}%", 100.0 * part_current / total_current);
}

std::string with_kept_section(const std::string& generated, const std::string& previous,
                              const std::string& heading) {
    auto heading_at = [&heading](const std::string& text) -> std::size_t {
        if (text.rfind(heading + "\n", 0) == 0) return 0;
        auto position = text.find("\n" + heading + "\n");
        return position == std::string::npos ? position : position + 1;
    };

    if (heading_at(generated) != std::string::npos)
        throw std::runtime_error(fmt::format("the generated report has its own '{}' section", heading));
    auto start = heading_at(previous);
    if (start == std::string::npos)
        throw std::runtime_error(fmt::format("the previous report has no '{}' section to keep", heading));

    auto end = previous.find("\n## ", start + heading.size());
    auto section = previous.substr(start, end == std::string::npos ? std::string::npos : end + 1 - start);
    while (section.size() > 1 && section.compare(section.size() - 2, 2, "\n\n") == 0) section.pop_back();
    return generated + (section.back() == '\n' ? section : section + "\n");
}

namespace {

// One netlist's tables of a cell, and the values that the comparison and the gmin table take from them
struct NetlistSection {
    std::string text;
    std::vector<std::string> inputs;
    std::map<std::pair<std::string, unsigned>, double> written;   // (corner, state) to power
    std::vector<std::vector<std::string>> gmin_rows;             // points solved above the ladder's first step
};

NetlistSection netlist_section(const ProjectPaths& paths, const StoreReader& read, const std::string& cell,
                               const std::string& netlist,
                               const std::vector<Corner>& corners, std::set<std::string>& simulators,
                               std::set<std::string>& finished) {
    NetlistSection section;
    std::map<std::string, Measurement> by_process;
    for (const auto& process : processes_of(corners)) {
        by_process[process] = read(store_file(paths.store(), netlist, cell, process));
        simulators.insert(by_process[process].simulator);
        finished.insert(by_process[process].finished_utc);
    }
    // point of every state at every corner, the larger held one where an output is disabled
    std::map<std::pair<std::string, unsigned>, const MeasuredPoint*> points;
    std::vector<std::string> inputs;
    std::string held_output;
    std::set<unsigned> disabled;
    for (const auto& corner : corners)
        for (const auto& point : by_process[corner.process].points) {
            if (point.temperature != corner.temperature || point.voltage != corner.voltage) continue;
            inputs = point.inputs;
            if (point.held.empty()) {
                points.emplace(std::make_pair(corner.name, point.state), &point);
                continue;
            }
            held_output = point.held;
            disabled.insert(point.state);
        }
    if (inputs.empty()) throw std::runtime_error(fmt::format("{}: nothing stored for {}", cell, netlist));
    section.inputs = inputs;
    for (const auto& corner : corners)
        for (const auto& point : by_process[corner.process].points) {
            if (point.temperature != corner.temperature || point.voltage != corner.voltage) continue;
            if (point.condition != "held") continue;
            auto key = std::make_pair(corner.name, point.state);
            auto found = points.find(key);
            if (found == points.end() || found->second->held.empty() || point.power > found->second->power)
                points[key] = &point;
        }

    Table power{fmt::format("Leakage power, pW, {} netlist", netlist), {"State"}, {}};
    Table well{fmt::format("Share of the power delivered through VPB, {} netlist", netlist), {"State"}, {}};
    Table substrate{fmt::format("Share of the return current through VNB, {} netlist", netlist), {"State"}, {}};
    for (const auto& corner : corners)
        for (auto* table : {&power, &well, &substrate}) table->header.push_back(corner.name);

    std::vector<double> sums(corners.size(), 0.0);
    std::vector<bool> complete(corners.size(), true);
    unsigned states = 1u << inputs.size();
    for (unsigned state = 0; state < states; ++state) {
        auto label = "`" + liberty::when_string(inputs, state_levels(state, inputs.size())) + "`";
        std::vector<std::string> power_row{label}, well_row{label}, substrate_row{label};
        for (std::size_t c = 0; c < corners.size(); ++c) {
            auto found = points.find({corners[c].name, state});
            if (found == points.end()) {
                complete[c] = false;
                for (auto* row : {&power_row, &well_row, &substrate_row}) row->push_back("not measured");
                continue;
            }
            const auto& point = *found->second;
            const auto& current = point.supply_current;
            sums[c] += point.power;
            section.written[{corners[c].name, state}] = point.power;
            power_row.push_back(liberty::format_picowatt(point.power) +
                                (point.held.empty() ? "" : point.hold_voltage == 0.0 ? " (0 V)" : " (VPWR)"));
            well_row.push_back(share_text(-current[1], point.power / point.voltage));
            // a holding source that sinks current returns it too
            substrate_row.push_back(share_text(current[3], current[2] + current[3] + std::max(0.0, point.held_current)));
        }
        power.rows.push_back(power_row);
        well.rows.push_back(well_row);
        substrate.rows.push_back(substrate_row);
    }
    std::vector<std::string> mean_row{"mean (`cell_leakage_power`)"};
    // a corner with a state missing is not written, so it has no mean either
    for (std::size_t c = 0; c < corners.size(); ++c)
        mean_row.push_back(complete[c] ? liberty::format_picowatt(sums[c] / states) : "left out");
    power.rows.push_back(mean_row);

    std::string finished_text;
    for (const auto& [process, measurement] : by_process)
        finished_text += fmt::format("{}{} at {}", finished_text.empty() ? "" : ", ", process, measurement.finished_utc);
    section.text += fmt::format("The {} netlist's store was written by `idle-nadir standby` ({}).\n\n", netlist,
                                finished_text) +
                    markdown(power) + markdown(well) + markdown(substrate);

    // pin capacitance, rise and fall
    Table loads{fmt::format("Pin capacitance, fF, rise / fall, {} netlist", netlist), {"Pin"}, {}};
    for (const auto& corner : corners) loads.header.push_back(corner.name);
    std::map<std::string, CapacitanceMeasurement> loads_by_process;
    for (const auto& process : processes_of(corners))
        loads_by_process[process] = load_capacitance(capacitance_file(paths.store(), netlist, cell, process));
    std::vector<std::string> pins;
    for (const auto& entry : loads_by_process.begin()->second.pins)
        if (std::find(pins.begin(), pins.end(), entry.pin) == pins.end()) pins.push_back(entry.pin);
    for (const auto& pin : pins) {
        std::vector<std::string> row{pin == held_output ? pin + " (driver off)" : pin};
        for (const auto& corner : corners) {
            std::string text = "not measured";
            for (const auto& entry : loads_by_process[corner.process].pins)
                if (entry.pin == pin && entry.temperature == corner.temperature && entry.voltage == corner.voltage)
                    text = fmt::format("{:.3f} / {:.3f}", entry.rise_farad * 1e15, entry.fall_farad * 1e15);
            row.push_back(text);
        }
        loads.rows.push_back(row);
    }
    section.text += markdown(loads);

    // disabled states, floating, held and forced
    if (!held_output.empty()) {
        Table off{fmt::format("Disabled states of {}, pW, {} netlist", held_output, netlist),
                  {"Corner", "State", held_output + " floating (V)", "floating", "held at 0 V", "held at VPWR",
                   "written", "forcing current (fA)", "check"},
                  {}};
        for (const auto& corner : corners) {
            auto found = disabled_at(by_process[corner.process], corner.temperature, corner.voltage, held_output,
                                     std::vector<unsigned>(disabled.begin(), disabled.end()));
            if (!found.error.empty()) {
                off.rows.push_back({corner.name, "all", found.error, "", "", "", "", "", "not made"});
                continue;
            }
            for (const auto& state : found.states) {
                auto failure = check_disabled_state(state, corner.voltage);
                off.rows.push_back({corner.name, "`" + liberty::when_string(inputs, state.levels) + "`",
                                    fmt::format("{:.6f}", state.floating_level),
                                    liberty::format_picowatt(state.floating_power),
                                    liberty::format_picowatt(state.held_low_power),
                                    liberty::format_picowatt(state.held_high_power),
                                    liberty::format_picowatt(state.written_power()),
                                    fmt::format("{:.3f}", state.forced_current * 1e15),
                                    failure ? "fails" : "passes"});
            }
        }
        section.text += markdown(off);
    }

    // points solved above the first step of the gmin ladder
    for (const auto& corner : corners)
        for (const auto& point : by_process[corner.process].points) {
            if (point.temperature != corner.temperature || point.voltage != corner.voltage) continue;
            if (point.gmin == gmin_ladder().front()) continue;
            auto condition = point.condition.empty() ? std::string("free")
                             : point.condition == "held" ? fmt::format("held at {:g} V", point.hold_voltage)
                                                         : "forced";
            section.gmin_rows.push_back({netlist, corner.name, "`" + liberty::when_string(inputs, point.levels) + "`",
                                         condition, fmt::format("{:g}", point.gmin)});
        }
    return section;
}

}  // namespace

std::string leakage_report(const ProjectPaths& paths, const std::vector<std::string>& cells,
                           const std::vector<std::string>& netlists, const std::vector<Corner>& corners,
                           const std::string& command, const std::vector<Corner>& breakdown) {
    std::set<std::string> simulators, finished;
    std::string body;
    const bool both = std::count(netlists.begin(), netlists.end(), "plain") &&
                      std::count(netlists.begin(), netlists.end(), "extracted");
    std::vector<StatePair> pairs;

    // each store file once, for the cell sections and the mechanism section alike
    std::map<std::filesystem::path, Measurement> stores;
    StoreReader read = [&stores](const std::filesystem::path& file) -> const Measurement& {
        auto found = stores.find(file);
        if (found == stores.end()) found = stores.emplace(file, load_measurement(file)).first;
        return found->second;
    };

    for (const auto& cell : cells) {
        body += fmt::format("## {}\n\n", cell);
        std::map<std::string, NetlistSection> sections;
        for (const auto& netlist : netlists) {
            sections[netlist] = netlist_section(paths, read, cell, netlist, corners, simulators, finished);
            body += sections[netlist].text;
        }

        // extracted against plain, state by state
        if (sections.count("plain") && sections.count("extracted")) {
            const auto& plain = sections["plain"];
            const auto& extracted = sections["extracted"];
            if (plain.inputs != extracted.inputs)
                throw std::runtime_error(fmt::format("{}: the netlists store their inputs in different orders", cell));
            Table ratio{"Extracted over plain, per state", {"State"}, {}};
            for (const auto& corner : corners) ratio.header.push_back(corner.name);
            for (unsigned state = 0; state < (1u << plain.inputs.size()); ++state) {
                auto when = liberty::when_string(plain.inputs, state_levels(state, plain.inputs.size()));
                std::vector<std::string> row{"`" + when + "`"};
                for (const auto& corner : corners) {
                    auto a = plain.written.find({corner.name, state});
                    auto b = extracted.written.find({corner.name, state});
                    // a missing state would leave the comparison's median short, so it fails
                    if (a == plain.written.end() || b == extracted.written.end())
                        throw std::runtime_error(fmt::format("{}: `{}` has no {} value at {}", cell, when,
                                                             a == plain.written.end() ? "plain" : "extracted",
                                                             corner.name));
                    row.push_back(fmt::format("{:.3f}", b->second / a->second));
                    pairs.push_back({cell, when, corner.name, a->second, b->second, corner.voltage});
                }
                ratio.rows.push_back(row);
            }
            body += markdown(ratio);
        }

        // gmin above 1e-18 S
        std::vector<std::vector<std::string>> gmin_rows;
        for (const auto& netlist : netlists)
            gmin_rows.insert(gmin_rows.end(), sections[netlist].gmin_rows.begin(), sections[netlist].gmin_rows.end());
        if (gmin_rows.empty())
            body += fmt::format("Every point of {} converged at gmin {:g} S.\n\n", cell, gmin_ladder().front());
        else
            body += markdown({fmt::format("Points solved at a gmin above {:g} S", gmin_ladder().front()),
                              {"Netlist", "Corner", "State", "Output", "gmin, S"},
                              gmin_rows});
    }


    // both netlists over every cell, ahead of the cells
    std::string comparison;
    if (both)
        comparison = netlist_comparison_section(compare_netlists(pairs, corners),
                                                parse_junction_output(read_text(paths.root / junction_output)));

    // leakage by mechanism, with every state at the breakdown corners of tt
    if (!breakdown.empty()) {
        std::vector<Corner> typical;
        for (const auto& corner : breakdown)
            if (corner.process == "tt") typical.push_back(corner);
        comparison += mechanism_section(paths, read, cells, netlists, breakdown, typical);
    }

    auto join = [](const std::set<std::string>& items) {
        std::string text;
        for (const auto& item : items) text += (text.empty() ? "" : ", ") + item;
        return text;
    };
    std::string head = fmt::format(
        "# Standby leakage\n\n"
        "Generated by `{}` from the measurement store. Do not edit; run the command again. "
        "The store was written by `idle-nadir standby` with {} at {}.\n\n"
        "Each value is the leakage power that VPWR, VPB, VGND and VNB deliver together in one input state, "
        "as the Liberty files under `build/lib/NETLIST` carry it, for the kit's plain netlist and for our "
        "extraction of its layout. A state is named by its `when` condition. "
        "VGND and VNB sit at 0 V and deliver no power, so the power comes from VPWR and VPB, and the current "
        "returns through VGND and VNB. The two share tables split each total that way. A supply current under "
        "1e-14 A is at the numerical floor of the point checks, so its share is given only as a bound. "
        "A disabled three-state output is held by a source at 0 V and at VPWR through 10 ohm in the cell's "
        "own session, and a state value "
        "marked (0 V) or (VPWR) is the larger of the two, which the library carries. That source's power "
        "counts in the total, and a source that sinks current counts among the returns. The table of "
        "disabled states gives the floating value too, and the check that it lies no higher than either "
        "held value within 1e-14 A times the supply, with Z forced to its floating level drawing under "
        "1e-14 A. Pin capacitance is the mean over the side states of the charge over swing on a 2 ns ramp "
        "(`doc/capacitance.md`), and the library writes the mean of rise and fall. The closing section on three-state outputs comes from a bench run of its own, which it "
        "names, and this command carries it over unchanged.\n\n"
        "When both netlists are reported, the section on them comes first. It compares their values over every "
        "cell and explains the difference from the recorded output of a one-device deck.\n\n",
        command, join(simulators), join(finished));
    return head + comparison + body;
}

}  // namespace idle_nadir
