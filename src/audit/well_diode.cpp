#include "audit/well_diode.h"

#include "sim/text.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

// (nwell)/well is the third resist class in the extract section of the kit's sky130A.tech
constexpr std::size_t nwell_class = 2;

// node "NAME" R C x y type, then an area and a perimeter per resist class
constexpr std::size_t node_fields = 7;

const std::string diode_model = "sky130_fd_pr__model__parasitic__diode_pd2nw";

// Equal to within the six digits that echo prints of each
bool returns_current(double well, double substrate) {
    return std::fabs(well + substrate) <= 1e-5 * std::max(std::fabs(well), std::fabs(substrate));
}

}  // namespace

WellGeometry read_well_geometry(const fs::path& ext_file, const std::string& cell, const std::string& node) {
    auto fail = [&](const std::string& why) {
        return std::runtime_error(fmt::format("{}: {}: {}", cell, ext_file.string(), why));
    };
    if (!fs::is_regular_file(ext_file)) throw fail("no such .ext file");

    std::vector<std::string> style, scale, classes, node_line;
    const std::string quoted = "\"" + node + "\"";
    std::istringstream in(read_text(ext_file));
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto words = split_words(line);
        if (words.empty()) continue;

        std::vector<std::string>* target = nullptr;
        if (words[0] == "style") target = &style;
        else if (words[0] == "scale") target = &scale;
        else if (words[0] == "resistclasses") target = &classes;
        else if (words[0] == "node" && words.size() > 1 && words[1] == quoted) target = &node_line;
        if (!target) continue;
        if (!target->empty()) throw fail(fmt::format("a second {} line: {}", words[0], line));
        *target = words;
    }

    // style and scale
    if (style.empty()) throw fail("no style line");
    if (style.size() != 2 || style[1].rfind("ngspice(", 0) != 0 || style[1] == "ngspice(si)")
        throw fail(fmt::format("style '{}' is not one of the kit's ngspice styles that write microns",
                               fmt::join(style.begin() + 1, style.end(), " ")));
    if (scale.empty()) throw fail("no scale line");
    double lscale = 0;
    if (scale.size() != 4 || !parse_number(scale[3], lscale) || lscale <= 0)
        throw fail(fmt::format("garbled scale line: {}", fmt::join(scale, " ")));

    // Magic's D in `scale R C D` is the centimicrons in one unit of the file's lengths, and the kit's ngspice
    // styles (lambda 1E6) inflate it by 1e6 so that ext2spice writes microns. One unit is D * 1e-8 um, so
    // 0.005 um at a2111oi_1's D = 500000.
    const double unit_um = lscale * 1e-8;

    // resist classes
    if (classes.empty()) throw fail("no resistclasses line");
    for (std::size_t i = 1; i < classes.size(); ++i) {
        double value = 0;
        if (!parse_number(classes[i], value)) throw fail(fmt::format("garbled resistclasses line: {}", fmt::join(classes, " ")));
    }
    const std::size_t class_count = classes.size() - 1;
    if (class_count <= nwell_class)
        throw fail(fmt::format("{} resist classes, too few to hold the nwell class", class_count));

    // the node's n-well
    if (node_line.empty()) throw fail(fmt::format("no node line of {}", node));
    if (node_line.size() != node_fields + 2 * class_count)
        throw fail(fmt::format("node line of {} has {} fields where {} resist classes need {}", node,
                               node_line.size(), class_count, node_fields + 2 * class_count));
    std::vector<double> values(node_line.size(), 0.0);
    for (std::size_t i = 2; i < node_line.size(); ++i) {
        if (i == node_fields - 1) continue;  // the tile type
        if (!parse_number(node_line[i], values[i]) || (i >= node_fields && values[i] < 0))
            throw fail(fmt::format("garbled value '{}' in the node line of {}", node_line[i], node));
    }
    const double area_units = values[node_fields + 2 * nwell_class];
    const double perimeter_units = values[node_fields + 2 * nwell_class + 1];
    if (area_units <= 0 || perimeter_units <= 0)
        throw fail(fmt::format("node {} has no n-well (area {:g}, perimeter {:g})", node, area_units, perimeter_units));

    return {cell, area_units * unit_um * unit_um, perimeter_units * unit_um};
}

std::string render_well_diode_deck(const std::string& template_text, const WellDiodePlan& plan) {
    auto fail = [&](const std::string& why) {
        return std::runtime_error(fmt::format("well diodes {}: {}", plan.process, why));
    };
    if (!is_word(plan.process)) throw fail(fmt::format("'{}' is not a section name of the models", plan.process));
    if (plan.models.empty()) throw fail("no model library");
    if (!std::isfinite(plan.gmin) || plan.gmin <= 0) throw fail(fmt::format("gmin {:g} S is not above 0 S", plan.gmin));
    if (plan.cells.empty()) throw fail("a plan without cells");
    if (plan.corners.empty()) throw fail("a plan without corners");

    // compose takes fewer than 1000 arguments
    if (plan.corners.size() > 900) throw fail(fmt::format("{} corners, more than a deck's lists hold", plan.corners.size()));

    std::vector<double> temperatures, voltages;
    for (const auto& [temperature, voltage] : plan.corners) {
        if (!std::isfinite(temperature)) throw fail("a corner without a finite temperature");
        if (!std::isfinite(voltage) || voltage <= 0)
            throw fail(fmt::format("supply {:g} V at {:g} C does not put the n-well above the substrate", voltage,
                                   temperature));
        temperatures.push_back(temperature);
        voltages.push_back(voltage);
    }

    std::string diodes, supply_alters, rows;
    std::set<std::string> seen;
    for (std::size_t i = 0; i < plan.cells.size(); ++i) {
        const auto& cell = plan.cells[i];
        if (!is_word(cell.cell)) throw fail(fmt::format("'{}' is not a cell name that a row can carry", cell.cell));
        if (!seen.insert(cell.cell).second) throw fail(fmt::format("{} is planned twice", cell.cell));
        if (!std::isfinite(cell.area_um2) || cell.area_um2 <= 0 || !std::isfinite(cell.perimeter_um) ||
            cell.perimeter_um <= 0)
            throw fail(fmt::format("{}: an n-well of {:g} um^2 and {:g} um", cell.cell, cell.area_um2, cell.perimeter_um));

        // area in um^2 and perimeter in um, as Magic's own sky130 diode lines pass them (a=area*1E12 p=perim*1E6)
        diodes += fmt::format("* {}\nVWELL{} well{} 0 0\nVSUB{} substrate{} 0 0\nXWELL{} substrate{} well{} {} area={} perim={}\n",
                              cell.cell, i, i, i, i, i, i, i, diode_model, deck_number(cell.area_um2),
                              deck_number(cell.perimeter_um));

        // alter from the vector, not from $&, which would round the supply to six digits
        supply_alters += fmt::format("  alter VWELL{} dc = supply\n", i);
        rows += fmt::format("    echo \"@@well {} $&corner $&temperature $&supply $&i(VWELL{}) $&i(VSUB{})\"\n",
                            cell.cell, i, i);
    }
    diodes.pop_back();
    supply_alters.pop_back();
    rows.pop_back();

    return fill_template(template_text, {
        {"process", plan.process},
        {"cell_count", std::to_string(plan.cells.size())},
        {"gmin", fmt::format("{:g}", plan.gmin)},
        {"models", plan.models},
        {"diodes", diodes},
        {"corner_temp", compose_values(temperatures)},
        {"corner_vdd", compose_values(voltages)},
        {"corner_count", std::to_string(plan.corners.size())},
        {"supply_alters", supply_alters},
        {"first_source", "VWELL0"},
        {"rows", rows},
    });
}

double WellDiodeCurrent::power() const { return voltage * current; }

std::vector<WellDiodeCurrent> parse_well_diode_output(const std::string& output, const WellDiodePlan& plan,
                                                      const std::vector<MessagePattern>& patterns) {
    if (plan.cells.empty() || plan.corners.empty())
        throw std::runtime_error(fmt::format("well diodes {}: a plan without cells or corners", plan.process));

    std::vector<WellDiodeCurrent> currents;
    const std::size_t corners = plan.corners.size();
    std::size_t corner = 0;    // the corner whose rows come next
    std::size_t next = 0;      // the cell whose row comes next
    bool open = false;         // the corner's marker came and its rows are due
    bool done = false;
    int line_number = 0;

    auto row_name = [&](std::size_t at, std::size_t cell) {
        return fmt::format("the row of {} at {:g} C and {:g} V", plan.cells[cell].cell, plan.corners[at].first,
                           plan.corners[at].second);
    };
    auto fail = [&](const std::string& why, const std::string& line) {
        return std::runtime_error(fmt::format("well diodes {} gmin {:g}, output line {}: {}: '{}'", plan.process,
                                              plan.gmin, line_number, why, line));
    };

    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (done) {
            auto* known = classify(patterns, line);
            if (!known || known->kind != MessageKind::Quiet) throw fail("line after the deck's end", line);
            continue;
        }

        if (line.rfind("@@", 0) != 0) {
            auto* known = classify(patterns, line);
            if (!known) throw fail("message that no known pattern matches", line);
            if (known->kind == MessageKind::Convergence)
                throw fail(open ? fmt::format("convergence message before {}", row_name(corner, next))
                                : "convergence message outside a corner",
                           line);
            continue;
        }

        auto fields = split_words(line);
        const auto& marker = fields[0];
        double index = -1;

        if (marker == "@@done") {
            if (open) throw fail(fmt::format("deck ended before {}", row_name(corner, next)), line);
            if (fields.size() != 2 || !parse_number(fields[1], index) || index != double(corners) || corner != corners)
                throw fail(fmt::format("deck ended after {} of {} corners", corner, corners), line);
            done = true;
            continue;
        }
        if (marker == "@@corner") {
            if (open) throw fail(fmt::format("next corner began before {}", row_name(corner, next)), line);
            if (corner >= corners) throw fail("a corner beyond the plan", line);
            double temperature = 0, voltage = 0;
            if (fields.size() != 4 || !parse_number(fields[1], index) || index != double(corner) ||
                !parse_number(fields[2], temperature) || !parse_number(fields[3], voltage) ||
                !printed_equal(temperature, plan.corners[corner].first) ||
                !printed_equal(voltage, plan.corners[corner].second))
                throw fail(fmt::format("corner marker is not corner {} at {:g} C and {:g} V", corner,
                                       plan.corners[corner].first, plan.corners[corner].second), line);
            open = true;
            continue;
        }
        if (marker == "@@unsolved") {
            if (!open) throw fail("unsolved marker outside a corner", line);
            throw fail(fmt::format("no operating point at {:g} C and {:g} V", plan.corners[corner].first,
                                   plan.corners[corner].second), line);
        }
        if (marker != "@@well") throw fail("unknown marker", line);

        // @@well CELL corner T V i(VWELL) i(VSUB)
        if (!open && corner == 0) throw fail("row before the first corner", line);
        if (!open)
            throw fail(fmt::format("extra row after the rows at {:g} C and {:g} V", plan.corners[corner - 1].first,
                                   plan.corners[corner - 1].second), line);
        const auto& planned = plan.cells[next];
        const auto& [temperature, voltage] = plan.corners[corner];
        if (fields.size() < 2 || fields[1] != planned.cell)
            throw fail(fmt::format("row of {} where {} is due", fields.size() < 2 ? "no cell" : fields[1],
                                   row_name(corner, next)), line);
        if (fields.size() != 7) throw fail(fmt::format("{} has the wrong count of values", row_name(corner, next)), line);
        std::vector<double> values;
        for (std::size_t i = 2; i < fields.size(); ++i) {
            double value = 0;
            if (!parse_number(fields[i], value))
                throw fail(fmt::format("{} has a value that does not parse", row_name(corner, next)), line);
            values.push_back(value);
        }
        if (values[0] != double(corner) || !printed_equal(values[1], temperature) || !printed_equal(values[2], voltage))
            throw fail(fmt::format("{} carries another corner", row_name(corner, next)), line);
        if (!returns_current(values[3], values[4]))
            throw fail(fmt::format("{}: the substrate does not return the well's current", row_name(corner, next)), line);

        // i(VWELL) is the current into the source's + terminal, so the source delivers its negative
        currents.push_back({planned.cell, temperature, voltage, -values[3]});
        if (++next == plan.cells.size()) {
            next = 0;
            ++corner;
            open = false;
        }
    }

    if (!done) {
        if (corner < corners) throw fail(fmt::format("output ends before {}", row_name(corner, next)), "");
        throw fail("output ends without the deck's end marker", "");
    }
    return currents;
}

std::vector<WellDiodeCurrent> measure_well_diodes(const WellDiodePlan& plan, const std::string& template_text,
                                                  const std::vector<MessagePattern>& patterns,
                                                  const SessionRunner& runner) {
    auto deck = render_well_diode_deck(template_text, plan);
    return parse_well_diode_output(runner(fmt::format("well_diode_{}.sp", plan.process), deck), plan, patterns);
}

}  // namespace idle_nadir
