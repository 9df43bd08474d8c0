#include "audit/findings.h"

#include "liberty/boolean.h"
#include "report/markdown.h"
#include "sim/deck.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <numeric>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t max_inputs = 24;

bool finite_positive(double value) { return std::isfinite(value) && value > 0.0; }

}  // namespace

Coverage cover_states(const std::vector<std::string>& inputs, const std::vector<std::string>& whens) {
    if (inputs.size() > max_inputs)
        throw std::runtime_error(fmt::format("{} inputs, over the {} that a state number holds", inputs.size(), max_inputs));
    for (std::size_t i = 0; i < inputs.size(); ++i)
        if (std::find(inputs.begin(), inputs.begin() + static_cast<std::ptrdiff_t>(i), inputs[i]) !=
            inputs.begin() + static_cast<std::ptrdiff_t>(i))
            throw std::runtime_error(fmt::format("input {} given twice", inputs[i]));

    // parse and check pins
    std::vector<liberty::BooleanExpression> expressions;
    for (const auto& when : whens) {
        try {
            expressions.push_back(liberty::BooleanExpression::parse(when));
        } catch (const std::exception& error) {
            throw std::runtime_error(fmt::format("when \"{}\" does not parse: {}", when, error.what()));
        }
        for (const auto& name : expressions.back().names())
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
                throw std::runtime_error(fmt::format("when \"{}\" names {}, which is not an input", when, name));
    }

    // evaluate each state
    unsigned states = 1u << inputs.size();
    Coverage coverage;
    coverage.covered.resize(whens.size());
    for (unsigned state = 0; state < states; ++state) {
        auto level = [&](const std::string& name) {
            auto position = std::find(inputs.begin(), inputs.end(), name) - inputs.begin();
            return ((state >> position) & 1u) != 0;
        };
        std::size_t count = 0;
        for (std::size_t when = 0; when < expressions.size(); ++when)
            if (expressions[when].evaluate(level)) {
                coverage.covered[when].push_back(state);
                ++count;
            }
        if (count == 0) coverage.missing.push_back(state);
        if (count > 1) coverage.overlapping.push_back(state);
    }
    return coverage;
}

double StateValue::ratio() const {
    if (!finite_positive(shipped) || !finite_positive(measured))
        throw std::runtime_error(fmt::format("{} {} {} when \"{}\": shipped {} W over measured {} W is no ratio", cell,
                                             corner, netlist, when, shipped, measured));
    return shipped / measured;
}

std::optional<CoverageFinding> coverage_finding(const std::string& cell, const std::string& corner,
                                                const std::vector<std::string>& inputs,
                                                const std::vector<std::string>& whens) {
    Coverage coverage;
    try {
        coverage = cover_states(inputs, whens);
    } catch (const std::exception& error) {
        throw std::runtime_error(fmt::format("{} at {}: {}", cell, corner, error.what()));
    }
    if (coverage.missing.empty() && coverage.overlapping.empty()) return std::nullopt;
    return CoverageFinding{cell, corner, inputs, coverage.missing, coverage.overlapping};
}

std::optional<MeanFinding> mean_finding(const std::string& cell, const std::string& corner,
                                        const std::vector<double>& when_values, double cell_leakage_power) {
    if (when_values.empty()) throw std::runtime_error(fmt::format("{} at {}: no when values", cell, corner));
    if (!std::isfinite(cell_leakage_power))
        throw std::runtime_error(fmt::format("{} at {}: cell_leakage_power is not finite", cell, corner));
    for (double value : when_values)
        if (!std::isfinite(value)) throw std::runtime_error(fmt::format("{} at {}: a when value is not finite", cell, corner));

    double mean = std::accumulate(when_values.begin(), when_values.end(), 0.0) / static_cast<double>(when_values.size());
    if (std::fabs(cell_leakage_power - mean) <= mean_bound_fraction * std::fabs(mean)) return std::nullopt;
    return MeanFinding{cell, corner, cell_leakage_power, mean};
}

std::vector<OrderFinding> reversed_orders(const std::string& cell, const std::string& netlist, const std::string& when,
                                          const std::vector<CornerValue>& values) {
    for (std::size_t i = 0; i < values.size(); ++i) {
        const auto& value = values[i];
        auto where = [&] { return fmt::format("{} {} when \"{}\" at {}", cell, netlist, when, value.corner); };
        if (!finite_positive(value.shipped) || !finite_positive(value.measured))
            throw std::runtime_error(where() + ": shipped and measured power must be finite and positive");
        if (!std::isfinite(value.resolution) || value.resolution < 0.0)
            throw std::runtime_error(where() + ": resolution must be finite and not negative");
        for (std::size_t j = 0; j < i; ++j)
            if (values[j].corner == value.corner) throw std::runtime_error(where() + ": corner given twice");
    }

    std::vector<OrderFinding> findings;
    for (std::size_t i = 0; i < values.size(); ++i)
        for (std::size_t j = i + 1; j < values.size(); ++j) {
            const auto& first = values[i];
            const auto& second = values[j];
            if (first.shipped == second.shipped) continue;
            if (std::fabs(first.measured - second.measured) <= std::max(first.resolution, second.resolution)) continue;
            if ((first.shipped > second.shipped) == (first.measured > second.measured)) continue;
            findings.push_back({cell, netlist, when, first.corner, second.corner, first.shipped, second.shipped,
                                first.measured, second.measured});
        }
    return findings;
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median of no values");
    for (double value : values)
        if (!std::isfinite(value)) throw std::runtime_error("median of a value that is not finite");

    std::sort(values.begin(), values.end());
    auto middle = values.size() / 2;
    if (values.size() % 2) return values[middle];
    return (values[middle - 1] + values[middle]) / 2.0;
}

double median_error(const std::vector<StateValue>& values) {
    if (values.empty()) throw std::runtime_error("median error of no state values");
    std::vector<double> errors;
    for (const auto& value : values) errors.push_back(std::fabs(value.ratio() - 1.0));
    return median(errors);
}

double median_limit(const std::string& netlist) {
    if (netlist == "extracted") return 0.25;
    if (netlist == "plain") return 0.50;
    throw std::runtime_error(fmt::format("no median limit for netlist '{}'; plain and extracted have one", netlist));
}

bool CornerMedian::met() const {
    if (values == 0 || !(limit > 0.0) || !std::isfinite(median))
        throw std::runtime_error(fmt::format("{} {}: median {} of {} values against limit {} is not a result", corner,
                                             netlist, median, values, limit));
    return median <= limit;
}

std::vector<CornerMedian> corner_medians(const std::vector<StateValue>& values) {
    std::vector<std::pair<std::string, std::string>> keys;
    for (const auto& value : values) {
        std::pair<std::string, std::string> key{value.corner, value.netlist};
        if (std::find(keys.begin(), keys.end(), key) == keys.end()) keys.push_back(key);
    }

    std::vector<CornerMedian> medians;
    for (const auto& [corner, netlist] : keys) {
        std::vector<StateValue> group;
        for (const auto& value : values)
            if (value.corner == corner && value.netlist == netlist) group.push_back(value);
        medians.push_back({corner, netlist, group.size(), median_error(group), median_limit(netlist)});
    }
    return medians;
}

namespace {

// Report text

std::string picowatt(double watt) {
    if (!std::isfinite(watt)) throw std::runtime_error(fmt::format("power {} W is not finite", watt));
    return fmt::format("{:.7g}", watt * 1e12);
}

std::string short_picowatt(double watt) { return fmt::format("{:.4g}", watt * 1e12); }

std::string state_list(const std::vector<unsigned>& states, const std::vector<std::string>& inputs,
                       const std::string& owner) {
    std::string text;
    for (auto state : states) {
        if (inputs.size() > max_inputs || (state >> inputs.size()) != 0)
            throw std::runtime_error(fmt::format("{}: state {} does not fit {} inputs", owner, state, inputs.size()));
        text += (text.empty() ? "" : " ") + state_levels(state, inputs.size());
    }
    return text;
}

std::string words(const std::vector<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : " ") + name;
    return text;
}

std::string csv_field(const std::string& text) {
    if (text.find_first_of(",\"\n") == std::string::npos) return text;
    std::string quoted = "\"";
    for (char character : text) quoted += character == '"' ? std::string("\"\"") : std::string(1, character);
    return quoted + "\"";
}

std::string csv_line(const std::vector<std::string>& fields) {
    std::string text;
    for (std::size_t i = 0; i < fields.size(); ++i) text += (i ? "," : "") + csv_field(fields[i]);
    return text + "\n";
}

std::string csv(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows) {
    std::string text = csv_line(header);
    for (const auto& row : rows) text += csv_line(row);
    return text;
}

// A when's '|' would end a Markdown table cell
std::string code(const std::string& text) {
    std::string escaped;
    for (char character : text) escaped += character == '|' ? std::string("\\|") : std::string(1, character);
    return "`" + escaped + "`";
}

// The first `largest` indices by descending size, ties in input order
std::vector<std::size_t> largest_first(const std::vector<double>& sizes, std::size_t largest) {
    std::vector<std::size_t> order(sizes.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return sizes[a] > sizes[b]; });
    if (order.size() > largest) order.resize(largest);
    return order;
}

std::string count_text(std::size_t count, const std::string& one, const std::string& many, std::size_t shown) {
    if (count == 0) return fmt::format("There are no {}.\n\n", many);
    auto text = fmt::format("There {} {} {}.", count == 1 ? "is" : "are", count, count == 1 ? one : many);
    if (count > shown) text += fmt::format(" The {} largest follow.", shown);
    return text + "\n\n";
}

double order_size(const OrderFinding& finding) {
    for (double value : {finding.shipped_first, finding.shipped_second, finding.measured_first, finding.measured_second})
        if (!finite_positive(value))
            throw std::runtime_error(fmt::format("{} {} when \"{}\" at {} and {}: a power that is not finite and positive",
                                                 finding.cell, finding.netlist, finding.when, finding.first,
                                                 finding.second));
    double shipped_ratio = finding.shipped_first / finding.shipped_second;
    double measured_ratio = finding.measured_first / finding.measured_second;
    return std::fabs(std::log10(shipped_ratio / measured_ratio));
}

// A mean of zero under a shipped value that is not zero ranks first, with an infinite ratio
double mean_ratio(const MeanFinding& finding) {
    if (!std::isfinite(finding.shipped) || !std::isfinite(finding.mean))
        throw std::runtime_error(fmt::format("{} at {}: cell_leakage_power {} W against a mean of {} W", finding.cell,
                                             finding.corner, finding.shipped, finding.mean));
    if (finding.mean == 0.0) return finding.shipped == 0.0 ? 1.0 : HUGE_VAL;
    return finding.shipped / finding.mean;
}

}  // namespace

void write_findings(const fs::path& folder, const Findings& findings, const std::string& command, std::size_t largest) {
    // state values
    std::vector<std::vector<std::string>> state_rows;
    std::vector<double> state_sizes;
    for (const auto& value : findings.states) {
        if (value.inputs.empty())
            throw std::runtime_error(fmt::format("{} {} {} when \"{}\": no inputs to name its states", value.cell,
                                                 value.corner, value.netlist, value.when));
        if (value.states.empty())
            throw std::runtime_error(fmt::format("{} {} {} when \"{}\": no states", value.cell, value.corner,
                                                 value.netlist, value.when));
        double ratio = value.ratio();
        state_sizes.push_back(std::fabs(std::log10(ratio)));
        state_rows.push_back({value.cell, value.corner, value.netlist, value.when, words(value.inputs),
                              state_list(value.states, value.inputs, value.cell), picowatt(value.shipped),
                              picowatt(value.measured), fmt::format("{:.7g}", ratio)});
    }

    // values under the floor
    std::vector<std::vector<std::string>> unresolved_rows;
    for (const auto& value : findings.unresolved) {
        if (value.inputs.empty() || value.states.empty())
            throw std::runtime_error(fmt::format("{} {} {} when \"{}\": no inputs or states", value.cell, value.corner,
                                                 value.netlist, value.when));
        unresolved_rows.push_back({value.cell, value.corner, value.netlist, value.when, words(value.inputs),
                                   state_list(value.states, value.inputs, value.cell), picowatt(value.shipped),
                                   picowatt(value.measured)});
    }

    // coverage
    std::vector<std::vector<std::string>> coverage_rows;
    std::vector<double> coverage_sizes;
    for (const auto& finding : findings.coverage) {
        auto owner = finding.cell + " at " + finding.corner;
        coverage_rows.push_back({finding.cell, finding.corner, words(finding.inputs),
                                 state_list(finding.missing, finding.inputs, owner),
                                 state_list(finding.overlapping, finding.inputs, owner)});
        coverage_sizes.push_back(static_cast<double>(finding.missing.size() + finding.overlapping.size()));
    }

    // mean
    std::vector<std::vector<std::string>> mean_rows;
    std::vector<double> mean_sizes;
    for (const auto& finding : findings.mean) {
        double ratio = mean_ratio(finding);
        mean_sizes.push_back(std::fabs(ratio - 1.0));
        mean_rows.push_back({finding.cell, finding.corner, picowatt(finding.shipped), picowatt(finding.mean),
                             fmt::format("{:.7g}", ratio)});
    }

    // order
    std::vector<std::vector<std::string>> order_rows;
    std::vector<double> order_sizes;
    for (const auto& finding : findings.order) {
        order_sizes.push_back(order_size(finding));
        order_rows.push_back({finding.cell, finding.netlist, finding.when, finding.first, finding.second,
                              picowatt(finding.shipped_first), picowatt(finding.shipped_second),
                              picowatt(finding.measured_first), picowatt(finding.measured_second),
                              fmt::format("{:.7g}", finding.shipped_first / finding.shipped_second),
                              fmt::format("{:.7g}", finding.measured_first / finding.measured_second)});
    }

    // medians
    std::vector<std::vector<std::string>> median_rows, median_table;
    for (const auto& row : findings.medians) {
        bool met = row.met();
        median_rows.push_back({row.corner, row.netlist, std::to_string(row.values), std::to_string(row.unresolved),
                               fmt::format("{:.7g}", row.median), fmt::format("{:.7g}", row.limit), met ? "yes" : "no"});
        median_table.push_back({row.corner, row.netlist, std::to_string(row.values), std::to_string(row.unresolved),
                                fmt::format("{:.2f}%", 100.0 * row.median), fmt::format("{:.0f}%", 100.0 * row.limit),
                                met ? "met" : "missed"});
    }

    // Markdown
    std::string text = "# Audit findings\n\n";
    text += fmt::format("The audit writes this file and the CSV files beside it in full each time it runs "
                        "`{}`, so edits made here are lost.\n\n",
                        command);

    text += "## Medians\n\n";
    text += "Each row is the median of `|shipped/measured - 1|` over the state values of one corner and netlist, "
            "against the specification's limit. States whose measured value lies under 1e-14 A times the supply "
            "are only bounds, so they have no ratio and are counted apart.\n\n";
    text += markdown_table({"Corner", "Netlist", "Values", "Under the floor", "Median error", "Limit", "Result"},
                           median_table, 2);

    text += "## State values\n\n";
    text += "Each row is one shipped `when` against the mean of our measured states that it covers, largest "
            "`|log10 ratio|` first.\n\n";
    auto shown = largest_first(state_sizes, largest);
    text += count_text(findings.states.size(), "state value", "state values", shown.size());
    std::vector<std::vector<std::string>> rows;
    for (auto i : shown) {
        const auto& value = findings.states[i];
        rows.push_back({value.cell, value.corner, value.netlist, code(value.when), short_picowatt(value.shipped),
                        short_picowatt(value.measured), fmt::format("{:.4g}", value.ratio())});
    }
    if (!rows.empty())
        text += markdown_table({"Cell", "Corner", "Netlist", "When", "Shipped (pW)", "Measured (pW)", "Ratio"}, rows, 4);

    text += "## Coverage\n\n";
    text += "Each row is a cell whose `when` strings miss an input state or cover one twice, most such states first, "
            "with states as the levels of the inputs in port order.\n\n";
    shown = largest_first(coverage_sizes, largest);
    text += count_text(findings.coverage.size(), "coverage finding", "coverage findings", shown.size());
    rows.clear();
    for (auto i : shown)
        rows.push_back({findings.coverage[i].cell, findings.coverage[i].corner, coverage_rows[i][2],
                        coverage_rows[i][3].empty() ? "none" : coverage_rows[i][3],
                        coverage_rows[i][4].empty() ? "none" : coverage_rows[i][4]});
    if (!rows.empty()) text += markdown_table({"Cell", "Corner", "Inputs", "Missing", "Overlapping"}, rows, 5);

    text += "## Cell leakage against the mean of the whens\n\n";
    text += fmt::format("Each row is a `cell_leakage_power` that differs from the plain mean of the cell's `when` "
                        "values by more than {:g}% of the mean, largest difference first.\n\n",
                        100.0 * mean_bound_fraction);
    shown = largest_first(mean_sizes, largest);
    text += count_text(findings.mean.size(), "mean finding", "mean findings", shown.size());
    rows.clear();
    for (auto i : shown) {
        const auto& finding = findings.mean[i];
        rows.push_back({finding.cell, finding.corner, short_picowatt(finding.shipped), short_picowatt(finding.mean),
                        fmt::format("{:+.3f}%", 100.0 * (mean_ratio(finding) - 1.0))});
    }
    if (!rows.empty())
        text += markdown_table({"Cell", "Corner", "cell_leakage_power (pW)", "Mean of whens (pW)", "Difference"}, rows, 2);

    text += "## Order of corners\n\n";
    text += "Each row is a pair of corners where the shipped value of a `when` rises while our measured value falls, "
            "or the other way round, largest reversal first by the shipped ratio over the measured ratio.\n\n";
    shown = largest_first(order_sizes, largest);
    text += count_text(findings.order.size(), "order finding", "order findings", shown.size());
    rows.clear();
    for (auto i : shown) {
        const auto& finding = findings.order[i];
        rows.push_back({finding.cell, finding.netlist, code(finding.when), finding.first, finding.second,
                        fmt::format("{:.4g}", finding.shipped_first / finding.shipped_second),
                        fmt::format("{:.4g}", finding.measured_first / finding.measured_second)});
    }
    if (!rows.empty())
        text += markdown_table({"Cell", "Netlist", "When", "First", "Second", "Shipped first/second",
                                "Measured first/second"},
                               rows, 5);
    while (text.size() > 1 && text.compare(text.size() - 2, 2, "\n\n") == 0) text.pop_back();

    // files
    write_text(folder / "findings_state.csv",
               csv({"cell", "corner", "netlist", "when", "inputs", "states", "shipped_pW", "measured_pW", "ratio"},
                   state_rows));
    write_text(folder / "findings_unresolved.csv",
               csv({"cell", "corner", "netlist", "when", "inputs", "states", "shipped_pW", "measured_pW"}, unresolved_rows));
    write_text(folder / "findings_coverage.csv", csv({"cell", "corner", "inputs", "missing", "overlapping"}, coverage_rows));
    write_text(folder / "findings_mean.csv",
               csv({"cell", "corner", "cell_leakage_power_pW", "mean_pW", "shipped_over_mean"}, mean_rows));
    write_text(folder / "findings_order.csv",
               csv({"cell", "netlist", "when", "first", "second", "shipped_first_pW", "shipped_second_pW",
                    "measured_first_pW", "measured_second_pW", "shipped_ratio", "measured_ratio"},
                   order_rows));
    write_text(folder / "medians.csv", csv({"corner", "netlist", "values", "unresolved", "median_error", "limit", "met"}, median_rows));
    write_text(folder / "findings.md", text);
}

}  // namespace idle_nadir
