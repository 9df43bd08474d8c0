#include "report/netlist_comparison.h"

#include "leakage/checks.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

std::vector<CornerComparison> compare_netlists(const std::vector<StatePair>& pairs,
                                               const std::vector<Corner>& corners) {
    std::map<std::string, std::vector<const StatePair*>> by_corner;
    for (const auto& corner : corners) by_corner[corner.name];
    for (const auto& pair : pairs) {
        auto found = by_corner.find(pair.corner);
        if (found == by_corner.end())
            throw std::runtime_error(fmt::format("{} `{}`: corner {} is not one of the comparison's", pair.cell,
                                                 pair.state, pair.corner));
        for (double power : {pair.plain, pair.extracted})
            if (!std::isfinite(power) || power <= 0)
                throw std::runtime_error(fmt::format("{} `{}` at {}: a power of {:g} W has no ratio", pair.cell,
                                                     pair.state, pair.corner, power));
        found->second.push_back(&pair);
    }

    std::vector<CornerComparison> comparison;
    for (const auto& corner : corners) {
        const auto& members = by_corner[corner.name];
        if (members.empty()) throw std::runtime_error(fmt::format("no state of either netlist at {}", corner.name));

        CornerComparison row;
        row.corner = corner;
        row.states = members.size();
        std::vector<double> ratios;
        for (const auto* pair : members) {
            double ratio = pair->extracted / pair->plain;
            ratios.push_back(ratio);
            double floor = floor_power(pair->voltage);
            bool bound = pair->plain < floor || pair->extracted < floor;
            row.under_floor += bound;
            if (ratios.size() == 1 || ratio < row.smallest.ratio) row.smallest = {pair->cell, pair->state, ratio, bound};
            if (ratios.size() == 1 || ratio > row.largest.ratio) row.largest = {pair->cell, pair->state, ratio, bound};
        }

        std::sort(ratios.begin(), ratios.end());
        auto middle = ratios.size() / 2;
        row.median = ratios.size() % 2 ? ratios[middle] : 0.5 * (ratios[middle - 1] + ratios[middle]);
        comparison.push_back(row);
    }
    return comparison;
}

std::vector<JunctionRow> parse_junction_output(const std::string& output) {
    std::vector<JunctionRow> rows;
    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);) {
        auto words = split_words(line);
        if (words.empty() || words[0] != "@@ibd") continue;
        if (words.size() != 5) throw std::runtime_error("junction deck: garbled row '" + line + "'");
        JunctionRow row;
        if (!parse_number(words[1], row.temperature) || !parse_number(words[2], row.narrow) ||
            !parse_number(words[3], row.wide) || !parse_number(words[4], row.drawn))
            throw std::runtime_error("junction deck: garbled row '" + line + "'");
        rows.push_back(row);
    }
    if (rows.size() < 2) throw std::runtime_error(fmt::format("junction deck: {} rows, where it prints three", rows.size()));
    return rows;
}

namespace {

std::string short_cell(const std::string& cell) {
    const std::string prefix = "sky130_fd_sc_hd__";
    return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

std::string ratio_text(double ratio) { return fmt::format("{:#.3g}", ratio); }

std::string state_text(const RatioAt& at) { return "`" + at.state + "`" + (at.under_floor ? ", under the floor" : ""); }

// A current's magnitude to two digits, in fA or pA where those read well
std::string current_text(double ampere) {
    double value = std::fabs(ampere);
    if (value >= 1e-16 && value < 1e-13) return fmt::format("{:.2g} fA", value * 1e15);
    if (value >= 1e-13 && value < 1e-10) return fmt::format("{:.2g} pA", value * 1e12);
    return fmt::format("{:.2g} A", value);
}

std::string factor_text(double factor) {
    if (factor < 10) return fmt::format("{:.2g}", factor);
    double step = std::pow(10.0, std::floor(std::log10(factor)) - 1);
    return fmt::format("{:.0f}", std::round(factor / step) * step);
}

std::string listed(const std::vector<std::string>& items) {
    std::string text;
    for (std::size_t i = 0; i < items.size(); ++i)
        text += (i == 0 ? "" : i + 1 == items.size() ? " and " : ", ") + items[i];
    return text;
}

// "2.15 at tt, 7.48 at ss and 1.09 at ff", the medians of the corners above or below 25 C
std::string medians_text(const std::vector<CornerComparison>& comparison, bool hot) {
    std::vector<std::string> parts;
    for (const auto& row : comparison)
        if ((row.corner.temperature > 25) == hot)
            parts.push_back(fmt::format("{} at {}", ratio_text(row.median), row.corner.process));
    return listed(parts);
}

// The smallest ratio over the hot corners, or the largest over the cold ones
double extreme_of(const std::vector<CornerComparison>& comparison, bool hot) {
    double extreme = hot ? INFINITY : -INFINITY;
    for (const auto& row : comparison)
        if ((row.corner.temperature > 25) == hot)
            extreme = hot ? std::min(extreme, row.smallest.ratio) : std::max(extreme, row.largest.ratio);
    return extreme;
}

}  // namespace

std::string netlist_comparison_section(const std::vector<CornerComparison>& comparison,
                                       const std::vector<JunctionRow>& junction) {
    if (comparison.empty()) throw std::runtime_error("a netlist comparison without corners");
    if (junction.size() < 2) throw std::runtime_error("the junction deck's rows are missing");

    std::string text = "## Plain and extracted netlists\n\n";
    text += fmt::format(
        "The table gives, at each standby corner, the written value of our extraction over that of the kit's "
        "plain netlist for every state of every cell, {} states in all. The smallest and largest ratio name "
        "their cell and state. A state counts as under the floor where either value lies under 1e-14 A times "
        "the supply, so that its ratio compares bounds.\n\n",
        comparison.front().states);
    text += "| Corner | States | Under the floor | Median | Smallest | Cell | State | Largest | Cell | State |\n";
    text += "|---|---:|---:|---:|---:|---|---|---:|---|---|\n";
    for (const auto& row : comparison)
        text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", row.corner.name, row.states,
                            row.under_floor, ratio_text(row.median), ratio_text(row.smallest.ratio),
                            short_cell(row.smallest.cell), state_text(row.smallest), ratio_text(row.largest.ratio),
                            short_cell(row.largest.cell), state_text(row.largest));
    text += "\n";

    // undrawn and drawn junctions at the deck's coldest and hottest temperature
    double undrawn_low = INFINITY, undrawn_high = 0;
    std::vector<std::string> temperatures;
    for (const auto& row : junction) {
        for (double current : {row.narrow, row.wide}) {
            undrawn_low = std::min(undrawn_low, std::fabs(current));
            undrawn_high = std::max(undrawn_high, std::fabs(current));
        }
        temperatures.push_back(fmt::format("{:g}", row.temperature));
    }
    std::string undrawn = undrawn_low == undrawn_high
                              ? fmt::format("{:.6g} A", undrawn_low)
                              : fmt::format("between {:.6g} and {:.6g} A", undrawn_low, undrawn_high);
    std::vector<std::string> drawn;
    for (const auto& row : junction)
        drawn.push_back(fmt::format("{} at {:g} C", current_text(row.drawn), row.temperature));
    const auto& cold = junction.front();
    const auto& hot = junction.back();
    auto against_plain = [&](const JunctionRow& row) {
        double undrawn_mean = 0.5 * (std::fabs(row.narrow) + std::fabs(row.wide));
        double drawn_current = std::fabs(row.drawn);
        return drawn_current < undrawn_mean
                   ? fmt::format("overstates the junction at {:g} C by a factor of {}", row.temperature,
                                 factor_text(undrawn_mean / drawn_current))
                   : fmt::format("understates the junction at {:g} C by a factor of {}", row.temperature,
                                 factor_text(drawn_current / undrawn_mean));
    };

    // the deck's gmin across its drain junction, which ibd includes
    const double deck_gmin = 1e-18, deck_drain = 1.8;
    std::string gmin_part;
    if (deck_gmin * deck_drain > 0.5 * std::fabs(cold.drawn))
        gmin_part = fmt::format(" At {:g} C most of the drawn junction's current is the deck's gmin of {:g} S across "
                                "{:.2f} V, {:.2g} A, so the junction itself carries far less.",
                                cold.temperature, deck_gmin, deck_drain, deck_gmin * deck_drain);

    text += "### Why the two differ\n\n";
    text += fmt::format(
        "Every device of the kit's plain netlist draws no junction, since ad, as, pd and ps are all 0, while our "
        "extraction gives each drain and source its drawn area and perimeter. ngspice gives an undrawn junction "
        "a fixed saturation current, whatever the width and temperature. In `{}`, an nfet_01v8 at tt with its "
        "gate at 0 V and 1.80 V on its drain, the undrawn drain junction carries {} (`ibd`) at W = 0.42 um and at "
        "2 um, at {} C. A drawn junction follows the model's area and perimeter currents instead. With "
        "ad = as = 0.1218 um^2 and pd = ps = 1.42 um at W = 0.42 um it carries {}, {:.1f} decades from the "
        "coldest to the hottest. So the plain netlist {}, and {}.{}\n\n",
        junction_deck, undrawn, listed(temperatures), listed(drawn),
        std::log10(std::fabs(hot.drawn) / std::fabs(cold.drawn)), against_plain(cold), against_plain(hot), gmin_part);
    text += fmt::format(
        "The medians follow. Extracted over plain has a median of {} at the hot corners, and of {} at the cold "
        "ones. The smallest ratio at a hot corner is {}, and the largest at a cold corner is {}.\n\n",
        medians_text(comparison, true), medians_text(comparison, false), ratio_text(extreme_of(comparison, true)),
        ratio_text(extreme_of(comparison, false)));
    text += fmt::format(
        "`JunctionGeometry.UndrawnIsFixedAndDrawnFollowsTemperature` runs the deck in every test run. It checks "
        "that the undrawn junction gives the same current within 1e-3 at both widths and all three temperatures, "
        "near 1.0e-14 A, that the drawn one rises by at least five decades from -40 C to 125 C, and that the "
        "rows agree with its recorded output `{}`, which this section quotes.\n\n",
        junction_output);
    return text;
}

}  // namespace idle_nadir
