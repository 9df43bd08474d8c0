#include "device/fit_report.h"

#include "report/markdown.h"

#include "device/session.h"
#include "device/units.h"
#include "report/gnuplot.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <limits>
#include <optional>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

constexpr double zero_celsius = 273.15;

// The first text_columns are left-aligned and the others right-aligned
struct Table {
    std::vector<std::string> header;
    std::vector<std::vector<std::string>> rows;
    std::size_t text_columns = 1;
};

std::string markdown(const Table& table) { return markdown_table(table.header, table.rows, table.text_columns); }

// Failure reasons often carry simulator output over several lines, which would break a table or a paragraph
std::string one_line(const std::string& text) {
    std::string line;
    for (char character : text) {
        if (character == '\n' || character == '\r') line += ' ';
        else if (character == '|') line += "\\|";
        else line += character;
    }
    return line;
}

std::string owner(const FittedFlavour& entry) { return entry.flavour + " at " + entry.process; }

// A GitHub heading anchor
std::string anchor(const std::string& heading) {
    std::string text = "#";
    for (unsigned char character : heading) {
        if (character == ' ') text += '-';
        else if (std::isalnum(character) || character == '_' || character == '-')
            text += static_cast<char>(std::tolower(character));
    }
    return text;
}

std::string current_text(double ampere) { return fmt::format("{:.3e}", ampere); }

// A channel current at or under the floor is a bound, not a value: the PMOS channels there read as one or two
// steps of 2^-60 A (design review J2)
std::string channel_text(double ampere, double floor) {
    return ampere <= floor ? fmt::format("under {:.2g}", floor) : current_text(ampere);
}
std::string n_text(double n) { return fmt::format("{:.3f}", n); }
std::string percent_text(double fraction) { return fmt::format("{:+.2f}", 100.0 * fraction); }
std::string celsius_text(double celsius) { return fmt::format("{:g} C", celsius); }
std::string volt_text(double volt) { return fmt::format("{:.2f} V", volt); }
std::string ratio_text(double ratio) {
    return ratio >= 100.0 ? fmt::format("{:.0f}", ratio) : fmt::format("{:.3g}", ratio);
}

// Names joined with commas and a last "and"
std::string listed(const std::vector<std::string>& names) {
    std::string text = names[0];
    for (std::size_t i = 1; i < names.size(); ++i) text += (i + 1 == names.size() ? " and " : ", ") + names[i];
    return text;
}

std::string polarity_name(Polarity polarity) { return polarity == Polarity::nmos ? "NMOS" : "PMOS"; }

double paper_doubling(Polarity polarity) {
    return polarity == Polarity::nmos ? paper_values().doubling_nmos : paper_values().doubling_pmos;
}

double paper_thermal_error(Polarity polarity) {
    return polarity == Polarity::nmos ? paper_values().thermal_error_nmos : paper_values().thermal_error_pmos;
}

template <typename Error>
const Error& worst_of(const std::vector<Error>& errors) {
    return *std::max_element(errors.begin(), errors.end(), [](const Error& left, const Error& right) {
        return std::fabs(left.error) < std::fabs(right.error);
    });
}

std::vector<OffPoint> by_temperature(std::vector<OffPoint> points) {
    std::stable_sort(points.begin(), points.end(),
                     [](const OffPoint& left, const OffPoint& right) { return left.temperature < right.temperature; });
    return points;
}

void check_fit(const FittedFlavour& entry) {
    const auto& fit = *entry.fit;
    auto where = owner(entry);
    if (fit.flavour.name != entry.flavour || fit.process != entry.process)
        throw std::runtime_error(fmt::format("{}: the fit is of {} at {}", where, fit.flavour.name, fit.process));
    if (fit.slopes.empty() || fit.reference.empty() || fit.thermal.errors.empty() || fit.voltage.errors.empty())
        throw std::runtime_error(fmt::format("{}: the fit lacks its slopes, reference points or errors", where));

    // a sum is finite only when both its parts are
    std::vector<double> values{fit.n_reference, fit.thermal.i0, fit.thermal.vth_eff, fit.doubling,
                               fit.voltage.alpha, fit.voltage.beta};
    for (const auto& slope : fit.slopes) values.push_back(slope.n);
    for (const auto& error : fit.thermal.errors) values.push_back(error.error + error.model);
    for (const auto& error : fit.voltage.errors) values.push_back(error.error + error.model + error.voltage);
    for (const auto& point : fit.reference)
        values.push_back(point.current.channel() + point.current.bulk + point.parts.gate_induced() +
                         point.parts.junctions() + point.parts.impact);
    if (!std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); }))
        throw std::runtime_error(fmt::format("{}: a figure, error or current is not finite", where));

    // reference points, each with its slope
    for (std::size_t i = 0; i < fit.reference.size(); ++i) {
        const auto& point = fit.reference[i];
        for (std::size_t j = 0; j < i; ++j)
            if (fit.reference[j].temperature == point.temperature)
                throw std::runtime_error(
                    fmt::format("{}: two reference points at {}", where, celsius_text(point.temperature)));
        if (std::none_of(fit.slopes.begin(), fit.slopes.end(),
                         [&](const SlopeFit& slope) { return slope.temperature == point.temperature; }))
            throw std::runtime_error(fmt::format("{}: no slope at {}", where, celsius_text(point.temperature)));
    }
    for (const auto& error : fit.thermal.errors)
        if (std::none_of(fit.reference.begin(), fit.reference.end(),
                         [&](const OffPoint& point) { return point.temperature == error.temperature; }))
            throw std::runtime_error(fmt::format("{}: an fT error at {} without a reference point", where,
                                                 celsius_text(error.temperature)));

    // the worst errors as the fit recorded them
    if (std::fabs(worst_of(fit.thermal.errors).error - fit.thermal.worst_error) > 1e-12 ||
        std::fabs(worst_of(fit.voltage.errors).error - fit.voltage.worst_error) > 1e-12)
        throw std::runtime_error(fmt::format("{}: a worst error is not the largest of its errors", where));
}

void check_units(const FittedFlavour& entry) {
    auto where = owner(entry);
    if (!entry.units) {
        if (!entry.units_failure.empty()) throw std::runtime_error(fmt::format("{}: a unit failure without unit terms", where));
        return;
    }
    const auto& units = *entry.units;
    if (units.flavour.name != entry.flavour)
        throw std::runtime_error(fmt::format("{}: the unit terms are of {}", where, units.flavour.name));
    if (units.points.empty()) throw std::runtime_error(fmt::format("{}: unit terms without points", where));
    for (const auto& point : units.points) {
        if (point.gidl.size() != units.drawn.size())
            throw std::runtime_error(fmt::format("{}: a unit point with {} GIDL values for {} drawn sizes", where,
                                                 point.gidl.size(), units.drawn.size()));
        std::vector<double> values(point.gidl);
        values.insert(values.end(), point.junctions.begin(), point.junctions.end());
        values.insert(values.end(), {point.temperature, point.voltage, point.undrawn_junction, point.area_current,
                                     point.sidewall_current, point.predicted_check});
        if (!std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); }))
            throw std::runtime_error(fmt::format("{}: a unit term at {} and {} is not finite", where,
                                                 celsius_text(point.temperature), volt_text(point.voltage)));
        if (point.judged && !(point.junctions[2] > 0))
            throw std::runtime_error(fmt::format("{}: a judged check junction without a current above 0", where));
    }
}

void check_entries(const std::vector<FittedFlavour>& entries) {
    if (entries.empty()) throw std::runtime_error("fit report of no flavours");
    for (std::size_t i = 0; i < entries.size(); ++i) {
        const auto& entry = entries[i];
        if (entry.fit.has_value() == !entry.failure.empty())
            throw std::runtime_error(fmt::format("{}: needs either a fit or a failure", owner(entry)));
        for (std::size_t j = 0; j < i; ++j)
            if (entries[j].flavour == entry.flavour && entries[j].process == entry.process)
                throw std::runtime_error(fmt::format("{}: given twice", owner(entry)));
        if (entry.fit) check_fit(entry);
        check_units(entry);
    }
}

std::vector<std::string> flavour_order(const std::vector<FittedFlavour>& entries) {
    std::vector<std::string> flavours;
    for (const auto& entry : entries)
        if (std::find(flavours.begin(), flavours.end(), entry.flavour) == flavours.end())
            flavours.push_back(entry.flavour);
    return flavours;
}

std::string plot_link(const std::string& plot_folder, const std::string& file) {
    auto folder = plot_folder;
    while (!folder.empty() && folder.back() == '/') folder.pop_back();
    return fmt::format("[{}]({})", file, folder.empty() ? file : folder + "/" + file);
}

std::vector<std::string> summary_row(const FittedFlavour& entry) {
    if (!entry.fit) {
        std::vector<std::string> row{entry.flavour, entry.process,
                                     fmt::format("failed ({}), see [{}]({})", one_line(entry.failure), owner(entry),
                                                 anchor(owner(entry)))};
        row.resize(8);
        return row;
    }
    const auto& fit = *entry.fit;
    return {entry.flavour, entry.process, n_text(fit.n_reference), fmt::format("{:.1f}", fit.doubling),
            fmt::format("{:.4g}", fit.voltage.alpha), fmt::format("{:.4g}", fit.voltage.beta),
            percent_text(fit.thermal.worst_error), percent_text(fit.voltage.worst_error)};
}

std::string figure_table(const DeviceFit& fit, const FitRules& rules) {
    const auto& paper = paper_values();
    auto polarity = fit.flavour.polarity;
    auto [least, greatest] = std::minmax_element(fit.slopes.begin(), fit.slopes.end(),
                                                 [](const auto& left, const auto& right) { return left.n < right.n; });
    const auto& thermal_worst = worst_of(fit.thermal.errors);
    const auto& voltage_worst = worst_of(fit.voltage.errors);
    const auto& thermal = fit.thermal_range;
    const auto& voltage = fit.voltage_range;

    Table table{{"Figure", "sky130", "Paper, 70 nm"}, {}};
    table.rows = {
        {fmt::format("n at {}", celsius_text(rules.reference_temperature)), n_text(fit.n_reference),
         fmt::format("{:g}", paper.n)},
        {fmt::format("local n over the window at {}", celsius_text(rules.reference_temperature)),
         fmt::format("{} to {}", n_text(slope_at(fit.slopes, rules.reference_temperature).local_low),
                     n_text(slope_at(fit.slopes, rules.reference_temperature).local_high)),
         "not given"},
        {"n over the grid",
         fmt::format("{} at {} to {} at {}", n_text(least->n), celsius_text(least->temperature), n_text(greatest->n),
                     celsius_text(greatest->temperature)),
         "not given"},
        {"I0 (A)", current_text(fit.thermal.i0), "not given"},
        {"Vth_eff (V)", fmt::format("{:.4f}", fit.thermal.vth_eff), "not given"},
        {"Doubling temperature (K)", fmt::format("{:.1f}", fit.doubling), fmt::format("{:g}", paper_doubling(polarity))},
        {"alpha_V (K/V)", fmt::format("{:.4g}", fit.voltage.alpha), fmt::format("about {:g}", paper.alpha)},
        {"beta_V (K^2/V^2)", fmt::format("{:.4g}", fit.voltage.beta), fmt::format("about {:g}", paper.beta)},
        {"Worst fT error (%)",
         fmt::format("{} at {}", percent_text(thermal_worst.error), celsius_text(thermal_worst.temperature)),
         fmt::format("{:g} between {:g} K and {:g} K", 100.0 * paper_thermal_error(polarity), paper.thermal_low,
                     paper.thermal_high)},
        {"Worst fV error (%)",
         fmt::format("{} at {} and {}", percent_text(voltage_worst.error), celsius_text(voltage_worst.temperature),
                     volt_text(voltage_worst.voltage)),
         fmt::format("under {:g}", 100.0 * paper.voltage_error)},
        {"Temperatures used by fT",
         fmt::format("{} to {}, {} points with {} under the floor", celsius_text(thermal.temperature_low),
                     celsius_text(thermal.temperature_high), thermal.used, thermal.under_floor),
         fmt::format("{:g} K to {:g} K", paper.thermal_low, paper.thermal_high)},
        {"Temperatures and supplies used by fV",
         fmt::format("{} to {} and {} to {}, {} points with {} under the floor", celsius_text(voltage.temperature_low),
                     celsius_text(voltage.temperature_high), volt_text(voltage.voltage_low),
                     volt_text(voltage.voltage_high), voltage.used, voltage.under_floor),
         "not given"},
    };
    return markdown(table);
}

// The paper's table 1 for one device, a row per grid temperature, with the bulk current by its parts
std::string table_one(const DeviceFit& fit, const FitRules& rules) {
    Table table{{"T (C)", "T (K)", "channel at V* (A)", "GIDL at V* (A)", "junctions at V* (A)",
                 "impact ionisation at V* (A)", "fT model (A)", "error (%)", "n"},
                {}};
    for (const auto& point : by_temperature(fit.reference)) {
        auto same = [&](const auto& item) { return item.temperature == point.temperature; };
        auto error = std::find_if(fit.thermal.errors.begin(), fit.thermal.errors.end(), same);
        auto slope = std::find_if(fit.slopes.begin(), fit.slopes.end(), same);
        bool used = error != fit.thermal.errors.end();
        table.rows.push_back({fmt::format("{:g}", point.temperature),
                              fmt::format("{:.2f}", point.temperature + zero_celsius),
                              channel_text(point.current.channel(), channel_floor(rules, point.voltage)),
                              current_text(point.parts.gate_induced()), current_text(point.parts.junctions()),
                              current_text(point.parts.impact), used ? current_text(error->model) : "under the floor",
                              used ? percent_text(error->error) : "under the floor", n_text(slope->n)});
    }
    return markdown(table);
}

std::string process_section(const FittedFlavour& entry, const FitRules& rules, const std::string& plot_folder) {
    std::string text = fmt::format("### {}\n\n", owner(entry));
    if (!entry.fit) {
        text += fmt::format("We have no figures for {} at {}, because its session or its fit failed. The reason "
                            "given is \"{}\".\n\n",
                            entry.flavour, entry.process, one_line(entry.failure));
        return text;
    }
    const auto& fit = *entry.fit;
    text += fmt::format("From the {} session whose store file was written at {}, W = {:g} um, L = {:g} um.\n\n",
                        entry.simulator, entry.finished_utc, fit.flavour.width_um, fit.flavour.length_um);
    text += figure_table(fit, rules);
    text += fmt::format("The table below follows the paper's table 1, with the channel current and the three parts of "
                        "the bulk current at V* = {} beside the fT model.\n\n",
                        volt_text(rules.reference_voltage));
    text += table_one(fit, rules);
    text += fmt::format("The plots of fT's error over temperature and fV's error over supply for every process of {} "
                        "are {} and {}.\n\n",
                        entry.flavour, plot_link(plot_folder, "thermal_" + entry.flavour + ".png"),
                        plot_link(plot_folder, "voltage_" + entry.flavour + ".png"));
    return text;
}

// Temperatures at which one part of the bulk current exceeds the channel current at V*, and by how much where
// the channel lies above the floor. A channel under the floor gives no ratio, since the model does not resolve
// it there.
std::string part_sentence(const FittedFlavour& entry, const FitRules& rules, const std::string& part_name,
                          double (*part_of)(const DeviceParts&)) {
    auto points = by_temperature(entry.fit->reference);
    std::vector<std::size_t> over;
    std::vector<std::string> under_floor;
    double largest = 0.0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        double part = part_of(points[i].parts);
        double channel = points[i].current.channel();
        if (part <= channel) continue;
        over.push_back(i);
        if (channel > channel_floor(rules, points[i].voltage))
            largest = std::max(largest, part / channel);
        else
            under_floor.push_back(celsius_text(points[i].temperature));
    }
    if (over.empty()) return "";

    // a run of neighbouring grid temperatures as a range, others one by one
    std::vector<std::string> names;
    for (auto i : over) names.push_back(celsius_text(points[i].temperature));
    auto where = "at " + listed(names);
    if (over.size() > 1 && over.back() - over.front() + 1 == over.size())
        where = fmt::format("from {} to {}", names.front(), names.back());
    auto by_how_much = largest > 0.0 ? fmt::format(", by up to {} times", ratio_text(largest)) : std::string();
    auto floor_note = under_floor.empty()
                          ? std::string()
                          : fmt::format(" At {} the channel current lies under the floor, so no ratio is given there.",
                                        listed(under_floor));
    return fmt::format("In {} at {} the {} exceeds the channel current {}{}.{}", entry.flavour, entry.process,
                       part_name, where, by_how_much, floor_note);
}

double gate_induced_part(const DeviceParts& parts) { return parts.gate_induced(); }
double junction_part(const DeviceParts& parts) { return parts.junctions(); }
double impact_part(const DeviceParts& parts) { return parts.impact; }

std::string departures(const std::vector<FittedFlavour>& entries, const FitRules& rules) {
    const auto& paper = paper_values();
    std::vector<std::string> sentences;
    for (const auto& entry : entries) {
        if (!entry.fit) continue;
        const auto& fit = *entry.fit;
        for (auto sentence : {part_sentence(entry, rules, "gate-induced drain and source leakage", gate_induced_part),
                              part_sentence(entry, rules, "junction current", junction_part),
                              part_sentence(entry, rules, "impact ionisation current", impact_part)})
            if (!sentence.empty()) sentences.push_back(sentence);

        const auto& thermal = worst_of(fit.thermal.errors);
        auto polarity = fit.flavour.polarity;
        if (std::fabs(thermal.error) > paper_thermal_error(polarity))
            sentences.push_back(fmt::format(
                "In {} at {} the worst fT error is {}% at {}, over the paper's {:g}% for {} between {:g} K and {:g} K.",
                entry.flavour, entry.process, percent_text(thermal.error), celsius_text(thermal.temperature),
                100.0 * paper_thermal_error(polarity), polarity_name(polarity), paper.thermal_low, paper.thermal_high));

        const auto& voltage = worst_of(fit.voltage.errors);
        if (std::fabs(voltage.error) > paper.voltage_error)
            sentences.push_back(fmt::format("In {} at {} the worst fV error is {}% at {} and {}, over the paper's {:g}%.",
                                            entry.flavour, entry.process, percent_text(voltage.error),
                                            celsius_text(voltage.temperature), volt_text(voltage.voltage),
                                            100.0 * paper.voltage_error));
    }
    if (sentences.empty())
        return fmt::format("No fitted flavour and process has a part of its bulk current over its channel current at V*, an fT "
                           "error over the paper's for its polarity, or an fV error over {:g}%.\n\n",
                           100.0 * paper.voltage_error);
    std::string text;
    for (const auto& sentence : sentences) text += sentence + "\n\n";
    return text;
}

// What each part of the bulk current holds, with its range at V* taken from the fits
std::string bulk_parts_text(const std::vector<FittedFlavour>& entries) {
    double junction_low = std::numeric_limits<double>::infinity();
    double junction_high = -junction_low;
    const OffPoint* impact = nullptr;
    const FittedFlavour* impact_owner = nullptr;
    for (const auto& entry : entries) {
        if (!entry.fit) continue;
        for (const auto& point : entry.fit->reference) {
            junction_low = std::min(junction_low, point.parts.junctions());
            junction_high = std::max(junction_high, point.parts.junctions());
            if (!impact || point.parts.impact > impact->parts.impact) {
                impact = &point;
                impact_owner = &entry;
            }
        }
    }
    if (!impact) return "";
    auto low = fmt::format("{:.5e}", junction_low);
    auto high = fmt::format("{:.5e}", junction_high);
    auto junction_range = low == high ? fmt::format("is {} A", low) : fmt::format("lies between {} and {} A", low, high);
    return fmt::format(
        "The bulk current is reported by its parts and never fitted. ngspice prints each part as an instance quantity of "
        "the BSIM4 model at every off point, and a session fails at a point whose parts miss its bulk terminal current "
        "by more than {:g} A per volt of supply. Gate-induced drain and source leakage (GIDL, `igidl` and `igisl`) flows "
        "from the drain and source into the bulk, and the kit's GIDL equation has no temperature term. The junction "
        "current (`ibd` and `ibs`) is the reverse current of both junctions, with their `gmin` conductance. The main "
        "devices draw no junction geometry, as no device of the kit's plain netlist does, so ngspice gives each junction its "
        "fixed saturation current of 1e-14 A, whatever the width and temperature. At V* the junction current {} in "
        "every flavour, process and temperature below. Impact ionisation (`isub`) is the third part, at most {} A at "
        "V* ({} at {}, {}).\n\n",
        part_tolerance, junction_range, current_text(impact->parts.impact),
        impact_owner->flavour, impact_owner->process, celsius_text(impact->temperature));
}


// Unit terms

std::string unit_current_text(double ampere, double floor) {
    return ampere <= floor ? fmt::format("under {:.2g}", floor) : fmt::format("{:.4e}", ampere);
}

std::string size_text(const DrawnSize& size) { return fmt::format("{:g}/{:g} um", size.width_um, size.length_um); }

std::string ratio_of_check(double ratio) { return fmt::format("{:.5f}", ratio); }

// The unit points at V*, by temperature
std::vector<UnitPoint> units_at_reference(const FittedUnits& units, const FitRules& rules) {
    std::vector<UnitPoint> points;
    for (const auto& point : units.points)
        if (std::fabs(point.voltage - rules.reference_voltage) < 1e-9) points.push_back(point);
    std::stable_sort(points.begin(), points.end(),
                     [](const UnitPoint& left, const UnitPoint& right) { return left.temperature < right.temperature; });
    return points;
}

std::string junction_geometry_table(const Flavour& flavour) {
    Table table{{"Junction", "W (um)", "A (um^2)", "P (um)", "P - W (um)"}, {}};
    const char* names[] = {"first of the solve", "second of the solve", "check"};
    for (std::size_t i = 0; i < flavour.junctions.size(); ++i) {
        const auto& junction = flavour.junctions[i];
        table.rows.push_back({names[i], fmt::format("{:g}", junction.width_um), fmt::format("{:g}", junction.area_um2),
                              fmt::format("{:g}", junction.perimeter_um), fmt::format("{:g}", junction.sidewall_um())});
    }
    return markdown(table);
}

// How far the GIDL of any one size moves over temperature at V*, as a share of its least value above the floor,
// or below 0 when no size carries GIDL above the floor
double gidl_spread(const FittedUnits& units, const std::vector<UnitPoint>& points, double floor) {
    double spread = -1.0;
    for (std::size_t size = 0; size < units.drawn.size(); ++size) {
        double low = std::numeric_limits<double>::infinity(), high = -low;
        for (const auto& point : points)
            if (point.gidl[size] > floor) {
                low = std::min(low, point.gidl[size]);
                high = std::max(high, point.gidl[size]);
            }
        if (high >= low) spread = std::max(spread, (high - low) / low);
    }
    return spread;
}

std::string check_text(const FittedFlavour& entry) {
    const auto& points = entry.units->points;
    std::size_t judged = 0;
    for (const auto& point : points) judged += point.judged;
    const auto* worst = worst_check(points);
    if (!worst)
        return fmt::format("No point of the grid has its solve and check currents above the floor, so the check "
                           "junction is never judged, and {} fails.\n\n", owner(entry));
    auto text = fmt::format("The check junction is judged at {} of the grid's {} points. Its current from Ja and Jsw "
                            "over its simulated current lies farthest from 1 at {} and {}, at {}.",
                            judged, points.size(), celsius_text(worst->temperature), volt_text(worst->voltage),
                            ratio_of_check(worst->check_ratio()));
    if (!entry.units_failure.empty())
        text += fmt::format(" That is more than {:g}% apart, so the unit terms of {} fail.", 100.0 * junction_check_tolerance,
                            owner(entry));
    return text + "\n\n";
}

std::string unit_process_section(const FittedFlavour& entry, const FitRules& rules) {
    std::string text = fmt::format("#### Unit terms of {}\n\n", owner(entry));
    const auto& units = *entry.units;
    auto points = units_at_reference(units, rules);
    const double floor = channel_floor(rules, rules.reference_voltage);
    text += fmt::format("From the {} session whose store file was written at {}, at V* = {}.\n\n", entry.simulator,
                        entry.finished_utc, volt_text(rules.reference_voltage));

    // GIDL of each drawn size
    double spread = gidl_spread(units, points, floor);
    if (units.drawn.empty()) {
        text += fmt::format("The standby cells draw no {}, so it has no GIDL table.\n\n", entry.flavour);
    } else if (spread < 0) {
        std::vector<std::string> sizes;
        for (const auto& size : units.drawn) sizes.push_back(size_text(size));
        text += fmt::format("The standby cells draw {} at {}. None of these carries GIDL above the floor at V* at any "
                            "grid temperature, so we give no table of bounds.\n\n",
                            entry.flavour, listed(sizes));
    } else {
        Table gidl{{"T (C)"}, {}};
        for (const auto& size : units.drawn) gidl.header.push_back(fmt::format("GIDL at {} (A)", size_text(size)));
        for (const auto& point : points) {
            std::vector<std::string> row{fmt::format("{:g}", point.temperature)};
            for (double current : point.gidl) row.push_back(unit_current_text(current, floor));
            gidl.rows.push_back(row);
        }
        text += markdown(gidl);
        text += fmt::format("From {} to {} the GIDL of each size moves by at most {:.1e} of its value at V*.\n\n",
                            celsius_text(points.front().temperature), celsius_text(points.back().temperature), spread);
    }

    // junctions
    Table junctions{{"T (C)", "undrawn junction (A)", "first of the solve (A)", "second of the solve (A)", "check (A)",
                     "Ja (A/um^2)", "Jsw (A/um)", "check from Ja and Jsw over simulated"},
                    {}};
    for (const auto& point : points)
        junctions.rows.push_back({fmt::format("{:g}", point.temperature),
                                  point.undrawn_junction <= floor ? unit_current_text(point.undrawn_junction, floor)
                                                                  : fmt::format("{:.5e}", point.undrawn_junction),
                                  unit_current_text(point.junctions[0], floor), unit_current_text(point.junctions[1], floor),
                                  unit_current_text(point.junctions[2], floor),
                                  point.solved ? fmt::format("{:.4e}", point.area_current) : "not solved",
                                  point.solved ? fmt::format("{:.4e}", point.sidewall_current) : "not solved",
                                  point.judged ? ratio_of_check(point.check_ratio()) : "not judged"});
    text += markdown(junctions) + check_text(entry);
    return text;
}

// The unit terms at V* as rows of fits_csv, a current at or under the floor as its bound
std::string unit_rows(const FittedFlavour& entry, const FitRules& rules) {
    std::string text;
    auto row = [&](const std::string& figure, double temperature, double voltage, double value, const std::string& unit) {
        text += fmt::format("{},{},{},{:g},{:g},{:.9g},{}\n", entry.flavour, entry.process, figure, temperature, voltage,
                            value, unit);
    };
    auto current = [&](const std::string& figure, const UnitPoint& point, double value) {
        double floor = channel_floor(rules, point.voltage);
        if (value <= floor) row(figure + "_under", point.temperature, point.voltage, floor, "A");
        else row(figure, point.temperature, point.voltage, value, "A");
    };
    const auto& units = *entry.units;
    for (const auto& point : units_at_reference(units, rules)) {
        for (std::size_t i = 0; i < units.drawn.size(); ++i)
            current(fmt::format("gidl_w{:g}_l{:g}", units.drawn[i].width_um, units.drawn[i].length_um), point, point.gidl[i]);
        current("undrawn_junction", point, point.undrawn_junction);
        if (point.solved) {
            row("junction_area_current", point.temperature, point.voltage, point.area_current, "A/um^2");
            row("junction_sidewall_current", point.temperature, point.voltage, point.sidewall_current, "A/um");
        }
        if (point.judged) row("junction_check_ratio", point.temperature, point.voltage, point.check_ratio(), "1");
    }
    if (const auto* worst = worst_check(units.points))
        row("junction_check_worst", worst->temperature, worst->voltage, worst->check_ratio(), "1");
    return text;
}

std::string unit_section(const std::vector<FittedFlavour>& entries, const FitRules& rules, const std::string& plot_folder) {
    std::string text = fmt::format(
        "## Unit terms\n\n"
        "The unit terms are the parts from which the state model will build the current into the wells. Each session "
        "measures them beside its main device. Its deck holds a unit instance for every channel size that the standby "
        "cells draw, with no junction geometry, and three drawn junctions of the flavour. They share four sources of "
        "their own and are biased as the main device at every off point. GIDL (`igidl`, with the drain at the supply) is "
        "a table over the drawn sizes, because the kit's models are binned by width and give it no value per micron. The "
        "undrawn junction current is the main device's `-ibd`, ngspice's fixed saturation current with its `gmin` share. "
        "We solve the junction current per unit area, Ja, and per unit sidewall length, Jsw, from the first two drawn "
        "junctions as -ibd = Ja A + Jsw (P - W) + gmin V. The sidewall runs along the perimeter less the gate edge, "
        "because every bin sets `permod` 1 and `jswgs` 0. The third junction, of another width, checks the pair. Its "
        "current from Ja and Jsw must lie within {:g}% of its simulated current at every point of the grid, or the "
        "flavour and process fail. A current at or under the floor ({:.2g} A at V*) is printed as a bound, and no "
        "solve or check is made from it. The tables give the values at V* = {} over temperature.\n\n",
        100.0 * junction_check_tolerance, channel_floor(rules, rules.reference_voltage), volt_text(rules.reference_voltage));

    for (const auto& flavour : flavour_order(entries)) {
        const FittedFlavour* first = nullptr;
        for (const auto& entry : entries)
            if (entry.flavour == flavour && entry.units) {
                first = &entry;
                break;
            }
        text += fmt::format("### Unit terms of {}\n\n", flavour);
        if (!first) {
            text += fmt::format("We have no unit terms of {}, because its sessions failed.\n\n", flavour);
            continue;
        }
        text += "The junctions are drawn with ad = as and pd = ps, in the kit's units.\n\n";
        text += junction_geometry_table(first->units->flavour);
        text += fmt::format("The plot of the unit terms at V* over temperature for every process of {} is {}.\n\n", flavour,
                            plot_link(plot_folder, "unit_" + flavour + ".png"));
        for (const auto& entry : entries)
            if (entry.flavour == flavour && entry.units) text += unit_process_section(entry, rules);
    }
    return text;
}

}  // namespace

const PaperValues& paper_values() {
    static const PaperValues values;
    return values;
}

std::string fit_report(const std::vector<FittedFlavour>& entries, const FitRules& rules, const std::string& command,
                       const std::string& plot_folder) {
    check_entries(entries);
    for (const auto& entry : entries) {
        if (entry.fit)
            for (const auto& point : entry.fit->reference)
                if (std::fabs(point.voltage - rules.reference_voltage) > 1e-9)
                    throw std::runtime_error(fmt::format("{}: a reference point at {} is not at V* = {}", owner(entry),
                                                         volt_text(point.voltage), volt_text(rules.reference_voltage)));
        if (entry.units && units_at_reference(*entry.units, rules).empty())
            throw std::runtime_error(fmt::format("{}: no unit terms at V* = {}", owner(entry), volt_text(rules.reference_voltage)));
    }

    const auto& paper = paper_values();

    // title and design
    std::string text = "# Device fits\n\n";
    text += fmt::format("This report is generated by `{}` from the device store. Do not edit it by hand. To change it, "
                        "run the command again.\n\n", command);
    text += fmt::format(
        "We measure one transistor of each flavour at the width and length given in its sections, with every terminal on "
        "its own source. Each device is held off at every temperature and supply of the grid, with the gate at its off "
        "level and the drain at the supply. At every grid temperature its gate is also swept with the drain at "
        "V* = {}. Every figure follows the channel current, which is the source current. "
        "Points whose channel current is at or under {:g} times gmin ({:g} S) times the supply are left out. The model "
        "is the separation model of \"Analysis and Modeling of Subthreshold Leakage of RT-Components under PTV and State "
        "Variation\" (Helms, Ehmen and Nebel, ISLPED 2006), section 4. Its 70 nm values are printed beside ours and never "
        "used in a computation.\n\n",
        volt_text(rules.reference_voltage), rules.floor_factor, rules.gmin);
    text += bulk_parts_text(entries);
    text += fmt::format(
        "n is the slope of the gate drive over ln Is, divided by VT, where the channel current Is lies between {:g}% and "
        "{:g}% of {:g} uA W/L, the constant-current threshold. fT takes the one n at {}, as the paper's equation 8 takes one characterised n, and fits "
        "I0 and Vth_eff over the temperatures at V*. The doubling temperature comes from the channel currents at {} and "
        "{} at V*. alpha_V and beta_V are fitted over every grid point whose channel current and whose current at V* "
        "both lie above the floor, with T in kelvin.\n\n",
        100 * rules.window_low, 100 * rules.window_high, 1e6 * rules.threshold_current,
        celsius_text(rules.reference_temperature), celsius_text(rules.reference_temperature),
        celsius_text(rules.reference_temperature + 25));

    // summary
    Table summary{{"Flavour", "Process", fmt::format("n at {}", celsius_text(rules.reference_temperature)),
                   "Doubling (K)", "alpha_V (K/V)", "beta_V (K^2/V^2)", "Worst fT error (%)", "Worst fV error (%)"},
                  {}, 2};
    for (const auto& entry : entries) summary.rows.push_back(summary_row(entry));
    summary.rows.push_back({"Paper, 70 nm", "", fmt::format("{:g}", paper.n),
                            fmt::format("{:g} NMOS, {:g} PMOS", paper.doubling_nmos, paper.doubling_pmos),
                            fmt::format("about {:g}", paper.alpha), fmt::format("about {:g}", paper.beta),
                            fmt::format("{:g} NMOS, {:g} PMOS", 100.0 * paper.thermal_error_nmos,
                                        100.0 * paper.thermal_error_pmos),
                            fmt::format("under {:g}", 100.0 * paper.voltage_error)});
    text += "## Summary\n\n" + markdown(summary);

    // a section per flavour
    for (const auto& flavour : flavour_order(entries)) {
        text += fmt::format("## {}\n\n", flavour);
        for (const auto& entry : entries)
            if (entry.flavour == flavour && entry.fit) {
                auto nmos = entry.fit->flavour.polarity == Polarity::nmos;
                text += fmt::format("This flavour is {}, so the paper's {} values stand beside ours.\n\n",
                                    nmos ? "an NMOS" : "a PMOS", nmos ? "NMOS" : "PMOS");
                break;
            }
        for (const auto& entry : entries)
            if (entry.flavour == flavour) text += process_section(entry, rules, plot_folder);
    }

    text += unit_section(entries, rules, plot_folder);
    text += "## Where the paper's model does not describe sky130\n\n" + departures(entries, rules);

    // failed entries
    Table failed{{"Flavour", "Process", "Reason"}, {}, 3};
    for (const auto& entry : entries) {
        if (!entry.fit) failed.rows.push_back({entry.flavour, entry.process, one_line(entry.failure)});
        if (!entry.units_failure.empty()) failed.rows.push_back({entry.flavour, entry.process, one_line(entry.units_failure)});
    }
    if (!failed.rows.empty()) text += "## Failed\n\n" + markdown(failed);

    while (text.size() > 1 && text.compare(text.size() - 2, 2, "\n\n") == 0) text.pop_back();
    return text;
}

std::string fits_csv(const std::vector<FittedFlavour>& entries, const FitRules& rules) {
    check_entries(entries);
    std::string text = "flavour,process,figure,temperature,voltage,value,unit\n";
    for (const auto& entry : entries) {
        if (!entry.fit) continue;
        const auto& fit = *entry.fit;
        auto row = [&](const std::string& figure, const std::string& temperature, const std::string& voltage,
                       double value, const std::string& unit) {
            text += fmt::format("{},{},{},{},{},{:.9g},{}\n", entry.flavour, entry.process, figure, temperature, voltage,
                                value, unit);
        };
        auto at = [](double value) { return fmt::format("{:g}", value); };

        row("n_reference", "", "", fit.n_reference, "1");
        row("n_local_low", at(rules.reference_temperature), "", slope_at(fit.slopes, rules.reference_temperature).local_low, "1");
        row("n_local_high", at(rules.reference_temperature), "", slope_at(fit.slopes, rules.reference_temperature).local_high, "1");
        for (const auto& slope : fit.slopes) row("n", at(slope.temperature), "", slope.n, "1");
        row("i0", "", "", fit.thermal.i0, "A");
        row("vth_eff", "", "", fit.thermal.vth_eff, "V");
        row("doubling", "", "", fit.doubling, "K");
        row("alpha_v", "", "", fit.voltage.alpha, "K/V");
        row("beta_v", "", "", fit.voltage.beta, "K^2/V^2");

        const auto& thermal = worst_of(fit.thermal.errors);
        const auto& voltage = worst_of(fit.voltage.errors);
        row("ft_worst_error", at(thermal.temperature), "", 100.0 * thermal.error, "%");
        row("fv_worst_error", at(voltage.temperature), at(voltage.voltage), 100.0 * voltage.error, "%");
        row("ft_used", "", "", static_cast<double>(fit.thermal_range.used), "points");
        row("ft_under_floor", "", "", static_cast<double>(fit.thermal_range.under_floor), "points");
        row("fv_used", "", "", static_cast<double>(fit.voltage_range.used), "points");
        row("fv_under_floor", "", "", static_cast<double>(fit.voltage_range.under_floor), "points");

        for (const auto& point : by_temperature(fit.reference)) {
            // a channel at or under the floor is given as its bound
            double floor = channel_floor(rules, point.voltage);
            if (point.current.channel() <= floor)
                row("channel_at_reference_under", at(point.temperature), at(point.voltage), floor, "A");
            else
                row("channel_at_reference", at(point.temperature), at(point.voltage), point.current.channel(), "A");
            row("gidl_at_reference", at(point.temperature), at(point.voltage), point.parts.gate_induced(), "A");
            row("junctions_at_reference", at(point.temperature), at(point.voltage), point.parts.junctions(), "A");
            row("impact_at_reference", at(point.temperature), at(point.voltage), point.parts.impact, "A");
        }
        for (const auto& error : fit.thermal.errors) {
            row("ft_model", at(error.temperature), "", error.model, "A");
            row("ft_error", at(error.temperature), "", 100.0 * error.error, "%");
        }
        for (const auto& error : fit.voltage.errors)
            row("fv_error", at(error.temperature), at(error.voltage), 100.0 * error.error, "%");
    }
    for (const auto& entry : entries)
        if (entry.units) text += unit_rows(entry, rules);
    return text;
}

namespace {

std::string gnuplot_string(const std::string& text) {
    std::string quoted = "'";
    for (char character : text) quoted += character == '\'' ? std::string("''") : std::string(1, character);
    return quoted + "'";
}

std::string joined(const std::vector<std::string>& items) {
    std::string text;
    for (const auto& item : items) text += (text.empty() ? "" : ", ") + item;
    return text;
}

// Flavour names become file names, so we keep them to plain characters
void check_file_part(const std::string& part) {
    bool plain = !part.empty() && std::all_of(part.begin(), part.end(), [](unsigned char character) {
        return std::isalnum(character) || character == '_' || character == '-' || character == '.';
    });
    if (!plain) throw std::runtime_error(fmt::format("'{}' cannot name a plot file", part));
}

// A range with room around it, never empty
std::pair<double, double> padded(double low, double high) {
    double room = high > low ? 0.05 * (high - low) : std::max(0.05 * std::fabs(low), 0.01);
    return {low - room, high + room};
}

// Writes stem.dat and stem.gp in folder and plots stem.png
fs::path plot(const fs::path& folder, const std::string& stem, const std::string& data, const std::string& template_text,
              std::vector<std::pair<std::string, std::string>> values) {
    values.push_back({"png", gnuplot_string(stem + ".png")});
    values.push_back({"data", gnuplot_string(stem + ".dat")});
    write_text(folder / (stem + ".dat"), data);
    write_text(folder / (stem + ".gp"), fill_template(template_text, values));
    run_gnuplot(folder, stem + ".gp", stem + ".png");
    return folder / (stem + ".png");
}

// The blocks of a plot with a panel per process, as fit_voltage.gp and fit_units.gp read them
struct PanelBlocks {
    std::vector<std::string> processes, first_blocks, block_counts, titles, line_types;
};

std::vector<std::pair<std::string, std::string>> panel_values(const std::string& title, const std::string& size,
                                                              const PanelBlocks& blocks, std::pair<double, double> x,
                                                              std::pair<double, double> y) {
    return {{"title", gnuplot_string(title)},
            {"size", size},
            {"panels", std::to_string(blocks.processes.size())},
            {"blocks", std::to_string(blocks.titles.size())},
            {"processes", joined(blocks.processes)},
            {"first_blocks", joined(blocks.first_blocks)},
            {"block_counts", joined(blocks.block_counts)},
            {"titles", joined(blocks.titles)},
            {"line_types", joined(blocks.line_types)},
            {"xlow", fmt::format("{:.9g}", x.first)},
            {"xhigh", fmt::format("{:.9g}", x.second)},
            {"ylow", fmt::format("{:.9g}", y.first)},
            {"yhigh", fmt::format("{:.9g}", y.second)}};
}

fs::path plot_thermal(const fs::path& folder, const std::string& template_text, const std::string& flavour,
                      const std::vector<const DeviceFit*>& fits) {
    std::string data;
    std::vector<std::string> processes;
    for (const auto* fit : fits) {
        auto errors = fit->thermal.errors;
        std::sort(errors.begin(), errors.end(),
                  [](const auto& left, const auto& right) { return left.temperature < right.temperature; });
        for (const auto& error : errors) data += fmt::format("{:.9g} {:.9g}\n", error.temperature, 100.0 * error.error);
        data += "\n\n";
        processes.push_back(gnuplot_string(fit->process));
    }
    return plot(folder, "thermal_" + flavour, data, template_text,
                {{"title", gnuplot_string(flavour + ", fT error over temperature at V*")},
                 {"lines", std::to_string(fits.size())},
                 {"processes", joined(processes)}});
}

fs::path plot_voltage(const fs::path& folder, const std::string& template_text, const std::string& flavour,
                      const std::vector<const DeviceFit*>& fits) {
    // every temperature of the flavour, for the line types
    std::vector<double> temperatures, voltages, errors{0.0};
    for (const auto* fit : fits)
        for (const auto& error : fit->voltage.errors) {
            temperatures.push_back(error.temperature);
            voltages.push_back(error.voltage);
            errors.push_back(100.0 * error.error);
        }
    std::sort(temperatures.begin(), temperatures.end());
    temperatures.erase(std::unique(temperatures.begin(), temperatures.end()), temperatures.end());

    // a block per process and temperature
    std::string data;
    PanelBlocks blocks;
    auto& [processes, first_blocks, block_counts, titles, line_types] = blocks;
    for (const auto* fit : fits) {
        auto points = fit->voltage.errors;
        std::sort(points.begin(), points.end(), [](const auto& left, const auto& right) {
            return std::make_pair(left.temperature, left.voltage) < std::make_pair(right.temperature, right.voltage);
        });
        processes.push_back(gnuplot_string(fit->process));
        first_blocks.push_back(std::to_string(titles.size()));
        auto before = titles.size();
        for (std::size_t i = 0; i < points.size(); ++i) {
            if (i == 0 || points[i].temperature != points[i - 1].temperature) {
                data += i == 0 ? "" : "\n\n";
                auto type = std::find(temperatures.begin(), temperatures.end(), points[i].temperature) -
                            temperatures.begin();
                titles.push_back(gnuplot_string(celsius_text(points[i].temperature)));
                line_types.push_back(std::to_string(type + 1));
            }
            data += fmt::format("{:.9g} {:.9g}\n", points[i].voltage, 100.0 * points[i].error);
        }
        data += "\n\n";
        block_counts.push_back(std::to_string(titles.size() - before));
    }

    return plot(folder, "voltage_" + flavour, data, template_text,
                panel_values(flavour + ", fV error over supply",
                             fmt::format("{},400", std::max<std::size_t>(640, 320 * fits.size())), blocks,
                             padded(*std::min_element(voltages.begin(), voltages.end()),
                                    *std::max_element(voltages.begin(), voltages.end())),
                             padded(*std::min_element(errors.begin(), errors.end()),
                                    *std::max_element(errors.begin(), errors.end()))));
}

// A block per process and term, each over temperature at V*. A term with no value above the floor in a
// process is left out of its panel, since gnuplot refuses a block without points.
fs::path plot_units(const fs::path& folder, const std::string& template_text, const std::string& flavour,
                    const std::vector<const FittedFlavour*>& entries, const FitRules& rules) {
    struct Term {
        std::string title;
        std::function<std::optional<double>(const UnitPoint&)> value;
    };
    const auto& drawn = entries.front()->units->drawn;
    std::vector<Term> terms;
    for (std::size_t i = 0; i < drawn.size(); ++i)
        terms.push_back({fmt::format("GIDL {} (A)", size_text(drawn[i])), [i, &rules](const UnitPoint& point) {
                             return point.gidl[i] > channel_floor(rules, point.voltage) ? std::optional<double>(point.gidl[i])
                                                                                         : std::nullopt;
                         }});
    terms.push_back({"undrawn junction (A)", [&rules](const UnitPoint& point) {
                         return point.undrawn_junction > channel_floor(rules, point.voltage)
                                    ? std::optional<double>(point.undrawn_junction)
                                    : std::nullopt;
                     }});
    terms.push_back({"Ja (A/um^2)", [](const UnitPoint& point) {
                         return point.solved && point.area_current > 0 ? std::optional<double>(point.area_current)
                                                                       : std::nullopt;
                     }});
    terms.push_back({"Jsw (A/um)", [](const UnitPoint& point) {
                         return point.solved && point.sidewall_current > 0 ? std::optional<double>(point.sidewall_current)
                                                                           : std::nullopt;
                     }});

    std::string data;
    PanelBlocks blocks;
    auto& [processes, first_blocks, block_counts, titles, line_types] = blocks;
    std::vector<double> temperatures, values;
    for (const auto* entry : entries) {
        auto points = units_at_reference(*entry->units, rules);
        processes.push_back(gnuplot_string(entry->process));
        first_blocks.push_back(std::to_string(titles.size()));
        auto before = titles.size();
        for (std::size_t term = 0; term < terms.size(); ++term) {
            std::string block;
            bool any = false;
            for (const auto& point : points) {
                auto value = terms[term].value(point);
                temperatures.push_back(point.temperature);
                if (value) {
                    any = true;
                    values.push_back(*value);
                    block += fmt::format("{:.9g} {:.9g}\n", point.temperature, *value);
                } else {
                    block += fmt::format("{:.9g} ?\n", point.temperature);
                }
            }
            if (!any) continue;
            data += block + "\n\n";
            titles.push_back(gnuplot_string(terms[term].title));
            line_types.push_back(std::to_string(term + 1));
        }
        block_counts.push_back(std::to_string(titles.size() - before));
        if (titles.size() == before)
            throw std::runtime_error(fmt::format("{} at {}: no unit term above the floor to plot", flavour, entry->process));
    }

    // a log axis, so a factor of 3 either side
    return plot(folder, "unit_" + flavour, data, template_text,
                panel_values(flavour + ", unit terms at V* over temperature",
                             fmt::format("{},560", std::max<std::size_t>(640, 420 * entries.size())), blocks,
                             padded(*std::min_element(temperatures.begin(), temperatures.end()),
                                    *std::max_element(temperatures.begin(), temperatures.end())),
                             {*std::min_element(values.begin(), values.end()) / 3.0,
                              *std::max_element(values.begin(), values.end()) * 3.0}));
}

}  // namespace

std::vector<fs::path> plot_fits(const std::vector<FittedFlavour>& entries, const fs::path& folder,
                                const fs::path& templates, const FitRules& rules) {
    auto thermal_template = read_text(templates / "fit_thermal.gp");
    auto voltage_template = read_text(templates / "fit_voltage.gp");
    auto units_template = read_text(templates / "fit_units.gp");
    check_entries(entries);

    std::vector<fs::path> pngs;
    fs::create_directories(folder);
    for (const auto& flavour : flavour_order(entries)) {
        std::vector<const DeviceFit*> fits;
        std::vector<const FittedFlavour*> units;
        for (const auto& entry : entries) {
            if (entry.flavour == flavour && entry.fit) fits.push_back(&*entry.fit);
            if (entry.flavour == flavour && entry.units) units.push_back(&entry);
        }

        check_file_part(flavour);
        if (!fits.empty()) {
            pngs.push_back(plot_thermal(folder, thermal_template, flavour, fits));
            pngs.push_back(plot_voltage(folder, voltage_template, flavour, fits));
        }
        if (!units.empty()) pngs.push_back(plot_units(folder, units_template, flavour, units, rules));
    }
    return pngs;
}

}  // namespace idle_nadir
