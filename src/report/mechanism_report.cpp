#include "report/mechanism_report.h"

#include "leakage/store.h"
#include "liberty/writer.h"
#include "report/markdown.h"

#include <fmt/format.h>

#include <cmath>
#include <set>
#include <stdexcept>

namespace idle_nadir {

namespace {

std::string percent(double part, double total) { return fmt::format("{:.1f}%", 100.0 * part / total); }

}  // namespace

std::vector<BrokenDownPoint> broken_down_points(const std::map<std::string, Measurement>& by_process,
                                                const std::vector<Corner>& corners) {
    std::vector<BrokenDownPoint> points;
    for (const auto& corner : corners) {
        auto measurement = by_process.find(corner.process);
        if (measurement == by_process.end())
            throw std::runtime_error(fmt::format("no store of process {} for corner {}", corner.process, corner.name));

        std::map<unsigned, std::size_t> free, held;
        std::size_t first = points.size();
        for (const auto& point : measurement->second.points) {
            if (point.temperature != corner.temperature || point.voltage != corner.voltage) continue;
            if (!point.breakdown)
                throw std::runtime_error(fmt::format("{} {} at {}: state {} has no breakdown", point.cell,
                                                     point.netlist, corner.name, point.levels));
            BrokenDownPoint entry;
            entry.cell = point.cell;
            entry.netlist = point.netlist;
            entry.corner = corner.name;
            entry.state = liberty::when_string(point.inputs, point.levels);
            entry.condition = point.condition;
            entry.voltage = point.voltage;
            entry.power = point.power;
            entry.breakdown = *point.breakdown;
            points.push_back(entry);

            // the written point: the free one, or the larger held one of a disabled state
            auto index = points.size() - 1;
            if (point.condition.empty()) free[point.state] = index;
            if (point.condition == "held") {
                auto found = held.find(point.state);
                if (found == held.end() || point.power > points[found->second].power) held[point.state] = index;
            }
        }
        if (points.size() == first)
            throw std::runtime_error(fmt::format("corner {}: no point in the store", corner.name));
        for (const auto& [state, index] : free) points[held.count(state) ? held[state] : index].written = true;
        for (const auto& [state, index] : held)
            if (!free.count(state))
                throw std::runtime_error(fmt::format("corner {}: a held state without its free point", corner.name));
    }
    return points;
}

std::string mechanism_share(double part, double total) {
    if (!std::isfinite(part) || !std::isfinite(total) || total <= 0)
        throw std::runtime_error("a mechanism share of a total that is not finite and positive");
    return fmt::format("{:.1f}", 100.0 * part / total + 0.0);
}

std::vector<MechanismSummary> summarise_mechanisms(const std::vector<BrokenDownPoint>& points,
                                                   const std::vector<Corner>& corners,
                                                   const std::vector<std::string>& netlists) {
    std::vector<MechanismSummary> summaries;
    for (const auto& corner : corners)
        for (const auto& netlist : netlists) {
            MechanismSummary summary;
            summary.corner = corner.name;
            summary.netlist = netlist;
            bool any = false;
            for (const auto& point : points) {
                if (point.corner != corner.name || point.netlist != netlist) continue;
                any = true;
                ++summary.points;
                summary.loose += point.breakdown.reltol != breakdown_reltol;
                const auto& power = point.breakdown.power;
                double miss = std::fabs(power.total() - point.breakdown.delivered) / (tellegen_ampere * point.voltage);
                if (!std::isfinite(miss))
                    throw std::runtime_error(fmt::format("{} {}: a breakdown that is not finite", point.cell, point.state));
                if (miss > summary.worst_miss || summary.worst_state.empty()) {
                    summary.worst_miss = miss;
                    summary.worst_state = fmt::format("{} `{}`", point.cell, point.state);
                }
                summary.largest_gate = std::max(summary.largest_gate, std::fabs(power.gate));
                if (!point.written) continue;
                ++summary.states;
                summary.total += power;
                ++summary.dominant[static_cast<std::size_t>(dominant_mechanism(power))];
            }
            if (!any) throw std::runtime_error(fmt::format("no breakdown of the {} netlist at {}", netlist, corner.name));
            summaries.push_back(summary);
        }
    return summaries;
}

std::string mechanism_section(const ProjectPaths& paths, const StoreReader& read, const std::vector<std::string>& cells,
                              const std::vector<std::string>& netlists, const std::vector<Corner>& breakdown,
                              const std::vector<Corner>& state_corners) {
    for (const auto& corner : state_corners)
        if (std::none_of(breakdown.begin(), breakdown.end(), [&](const Corner& c) { return c.name == corner.name; }))
            throw std::runtime_error(fmt::format("corner {} of the state tables is no breakdown corner", corner.name));

    // every breakdown point of every cell and netlist
    std::vector<BrokenDownPoint> points;
    std::set<std::string> finished;
    for (const auto& netlist : netlists)
        for (const auto& cell : cells) {
            std::map<std::string, Measurement> by_process;
            for (const auto& process : processes_of(breakdown)) {
                by_process[process] = read(store_file(paths.store(), netlist, cell, process));
                finished.insert(by_process[process].finished_utc);
            }
            auto more = broken_down_points(by_process, breakdown);
            points.insert(points.end(), more.begin(), more.end());
        }

    // the text names both tolerances as people write them, where {:g} would print 1e-06
    static_assert(breakdown_reltol == 1e-6 && default_reltol == 1e-3, "renew the section's text");
    std::string text = fmt::format(
        "## Leakage by mechanism\n\n"
        "At every standby corner and at tt, 25 C and 1.80 V, each state of a cell's session prints the BSIM4 "
        "instance quantities of every transistor after its own op and after one more op at reltol {}. The "
        "second row stands, since the quantities are those of the last Newton iterate. Where that op finds no "
        "operating point, as at -40 C in most states of the extracted cells, the first row stands, at "
        "ngspice's default of {}. The power of a "
        "mechanism is each device's current times the voltage across the terminals that it joins, taken with "
        "ngspice's conventions. The channel carries `id` across |Vds|, GIDL is `igidl` and `igisl` between drain "
        "or source and bulk, the junction power is `ibd` and `ibs` with the `gmin` conductance that they already "
        "hold, and the rest is impact ionisation (`isub`) and the gate currents. The devices' powers must add up "
        "to the power that every source delivers, the inputs included, within {:g} A times the supply "
        "(Tellegen's theorem), or the state fails by name. The tables give the written value of each state, so "
        "a disabled three-state state is the larger held one. The stores were written by `idle-nadir standby` "
        "at {}.\n\n",
        "1e-6", "1e-3", tellegen_ampere, [&] {
            std::string joined;
            for (const auto& item : finished) joined += (joined.empty() ? "" : ", ") + item;
            return joined;
        }());

    // summary per corner and netlist
    auto summaries = summarise_mechanisms(points, breakdown, netlists);
    std::vector<std::vector<std::string>> rows;
    double largest_gate = 0.0;
    for (const auto& summary : summaries) {
        const auto& total = summary.total;
        const double sum = total.total();
        rows.push_back({summary.corner, summary.netlist, std::to_string(summary.states),
                        liberty::format_picowatt(sum), percent(total.channel, sum), percent(total.gate_induced(), sum),
                        percent(total.junction, sum), percent(total.other(), sum),
                        fmt::format("{} / {} / {}", summary.dominant[0], summary.dominant[1], summary.dominant[2]),
                        fmt::format("{} of {}", summary.loose, summary.points), fmt::format("{:.3f}", summary.worst_miss),
                        summary.worst_state});
        largest_gate = std::max(largest_gate, summary.largest_gate);
    }
    text += "### Six cells together\n\n"
            "Each row sums the written value of every state of the six cells at one corner. The shares are those "
            "of that sum, and the counts give the states whose largest mechanism is the channel, GIDL or the "
            "junctions. The points at reltol 1e-3 and the worst miss of Tellegen's sum count every point of the "
            "corner, floating and forced ones included, and the miss is a share of its bound.\n\n";
    text += markdown_table({"Corner", "Netlist", "States", "Sum, pW", "Channel", "GIDL", "Junction", "Other",
                        "States led by channel / GIDL / junction", "Points at reltol 1e-3", "Worst miss of the bound",
                        "At"},
                       rows, {0, 1, 11});
    text += largest_gate == 0.0
                ? "The gate currents are zero at every point, since the kit sets `igcmod` and `igbmod` to 0.\n\n"
                : fmt::format("The largest gate current power of any point is {:.3g} W.\n\n", largest_gate);

    // each state at the state corners
    for (const auto& cell : cells)
        for (const auto& netlist : netlists) {
            std::vector<std::string> header{"State"};
            for (const auto& corner : state_corners) header.push_back(corner.name);
            std::vector<std::string> order;
            std::map<std::pair<std::string, std::string>, const BrokenDownPoint*> by_state;
            for (const auto& point : points) {
                if (point.cell != cell || point.netlist != netlist || !point.written) continue;
                if (std::find(order.begin(), order.end(), point.state) == order.end()) order.push_back(point.state);
                by_state[{point.state, point.corner}] = &point;
            }
            std::vector<std::vector<std::string>> state_rows;
            for (const auto& state : order) {
                std::vector<std::string> row{"`" + state + "`"};
                for (const auto& corner : state_corners) {
                    auto found = by_state.find({state, corner.name});
                    if (found == by_state.end())
                        throw std::runtime_error(fmt::format("{} {}: `{}` has no breakdown at {}", cell, netlist,
                                                             state, corner.name));
                    const auto& power = found->second->breakdown.power;
                    row.push_back(fmt::format("{} / {} / {}", mechanism_share(power.channel, power.total()),
                                              mechanism_share(power.gate_induced(), power.total()),
                                              mechanism_share(power.junction, power.total())));
                }
                state_rows.push_back(row);
            }
            text += fmt::format("### {}, {} netlist\n\nShares of channel / GIDL / junction power, in percent.\n\n",
                                cell, netlist);
            text += markdown_table(header, state_rows);
        }
    return text;
}

}  // namespace idle_nadir
