#include "playback/playback.h"

#include "sim/text.h"

#include <fmt/format.h>

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace {

// A gmin as a row prints it, with six digits
bool same_gmin(double printed, double planned) { return std::fabs(printed - planned) <= 1e-5 * std::fabs(planned); }

std::string label_text(const std::vector<double>& labels) {
    std::string text;
    for (double label : labels) text += (text.empty() ? "" : " ") + fmt::format("{:g}", label);
    return text;
}

}  // namespace

std::pair<double, double> capacitance_of_charges(const std::vector<double>& row, double voltage) {
    // charge flows out of the source's + terminal on the rise and back on the fall
    if (row.size() != 2 || row[0] >= 0 || row[1] <= 0)
        throw std::runtime_error(fmt::format("charges {} of the wrong sign", label_text(row)));
    return {-row[0] / voltage, row[1] / voltage};
}

std::vector<CaseReading> read_case_rows(const std::string& text, const std::vector<std::vector<double>>& labels,
                                        std::size_t values, const std::vector<double>& steps,
                                        const std::vector<MessagePattern>& patterns, const std::string& what) {
    const std::size_t count = labels.size();
    std::vector<CaseReading> readings(count);
    long open = -1;             // case whose block is open
    long last = -1;             // latest case started in order
    bool skipping = false;      // after a marker of no case in order; lines are not read up to the next start
    bool concluded = false;     // the open case has its row, or a failed attempt that printed one
    std::size_t attempt = 0;    // of the open case, into steps
    std::string convergence;    // first convergence message of the open attempt
    bool done = false;
    int line_number = 0;

    auto fail_deck = [&](const std::string& why, const std::string& line) {
        throw DeckError(fmt::format("{}, output line {}: {}: '{}'", what, line_number, why, line));
    };
    // The first reason stands, and a broken case keeps no row
    auto break_case = [&](std::size_t index, const std::string& why) {
        auto& reading = readings[index];
        if (reading.broken) return;
        reading.broken = true;
        reading.row.clear();
        reading.reasons.push_back(fmt::format("output line {}: {}", line_number, why));
    };
    auto gmin_reason = [&](const std::string& message) {
        return fmt::format("gmin {:g}: {}", steps[attempt], message.empty() ? "no operating point, and no message" : message);
    };
    auto close_open = [&](const std::string& why_unfinished) {
        auto& reading = readings[static_cast<std::size_t>(open)];
        if (!reading.broken && !concluded) {
            if (convergence.empty()) {
                break_case(static_cast<std::size_t>(open), why_unfinished);
            } else {
                reading.reasons.push_back(gmin_reason(convergence));
                reading.failed_step = attempt;
            }
        }
        open = -1;
    };
    auto mark_unseen = [&](std::size_t from, std::size_t to, const std::string& why) {
        for (auto index = from; index < to; ++index) break_case(index, why);
    };

    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (done) {
            auto* known = classify(patterns, line);
            if (!known || known->kind != MessageKind::Quiet) fail_deck("line after the deck's end", line);
            continue;
        }

        if (line.rfind("@@", 0) == 0) {
            auto fields = split_words(line);
            const auto& marker = fields[0];
            double number = -1;
            bool numbered = fields.size() >= 2 && parse_number(fields[1], number) && number >= 0 &&
                            number == std::floor(number);
            // a marker that cannot be tied to its case leaves that case without output
            if (!numbered) {
                if (open >= 0) break_case(static_cast<std::size_t>(open), fmt::format("garbled marker '{}'", line));
                else skipping = true;
                continue;
            }
            auto index = static_cast<long>(number);

            if (marker == "@@start") {
                if (open >= 0) close_open(fmt::format("no end marker before case {}", index));
                skipping = false;
                if (index >= static_cast<long>(count)) fail_deck(fmt::format("case beyond the {} planned", count), line);
                if (index <= last) {
                    // a block out of order fails itself and the block that overtook it
                    break_case(static_cast<std::size_t>(index), fmt::format("printed out of order, after case {}", last));
                    break_case(static_cast<std::size_t>(last), fmt::format("case {} follows it, out of order", index));
                    skipping = true;
                    continue;
                }
                mark_unseen(static_cast<std::size_t>(last + 1), static_cast<std::size_t>(index),
                            last < 0 ? fmt::format("no output; case {} comes first", index)
                                     : fmt::format("no output; case {} follows case {}", index, last));
                open = last = index;
                concluded = false;
                attempt = 0;
                convergence.clear();
                continue;
            }
            if (marker == "@@done") {
                if (open >= 0) close_open("no end marker before the deck's end");
                skipping = false;
                if (index != static_cast<double>(count))
                    fail_deck(fmt::format("the deck ran {} cases where {} are planned", index, count), line);
                mark_unseen(static_cast<std::size_t>(last + 1), count, "no output before the deck's end");
                done = true;
                continue;
            }
            if (open < 0) {
                skipping = true;
                continue;
            }
            auto& reading = readings[static_cast<std::size_t>(open)];
            if (index != open) {
                break_case(static_cast<std::size_t>(open), fmt::format("line of case {} inside it: '{}'", index, line));
                continue;
            }

            if (marker == "@@end") {
                close_open("no row");
                continue;
            }
            if (reading.broken) continue;
            if (marker == "@@retry") {
                double gmin = 0;
                if (concluded) {
                    break_case(static_cast<std::size_t>(open), fmt::format("retry after its row: '{}'", line));
                } else if (attempt + 1 >= steps.size() || fields.size() != 3 || !parse_number(fields[2], gmin) ||
                           !same_gmin(gmin, steps[attempt + 1])) {
                    break_case(static_cast<std::size_t>(open), fmt::format("retry marker out of place: '{}'", line));
                } else {
                    reading.reasons.push_back(gmin_reason(convergence));
                    ++attempt;
                    convergence.clear();
                }
                continue;
            }
            if (marker == "@@row") {
                if (concluded) {
                    break_case(static_cast<std::size_t>(open), fmt::format("second row '{}'", line));
                    continue;
                }
                concluded = true;
                // a failed attempt's row carries no value
                if (!convergence.empty()) {
                    reading.reasons.push_back(gmin_reason(convergence));
                    reading.failed_step = attempt;
                    continue;
                }
                const auto& planned = labels[static_cast<std::size_t>(open)];
                std::size_t expected = 2 + planned.size() + 1 + values;
                std::vector<double> numbers;
                for (std::size_t i = 2; i < fields.size(); ++i) {
                    double value = 0;
                    if (!parse_number(fields[i], value)) break;
                    numbers.push_back(value);
                }
                if (fields.size() != expected || numbers.size() != fields.size() - 2) {
                    break_case(static_cast<std::size_t>(open),
                               fmt::format("garbled row '{}', where {} numbers are due", line, expected - 2));
                    continue;
                }
                bool in_place = same_gmin(numbers[planned.size()], steps[attempt]);
                for (std::size_t i = 0; i < planned.size(); ++i) in_place = in_place && printed_equal(numbers[i], planned[i]);
                if (!in_place) {
                    break_case(static_cast<std::size_t>(open),
                               fmt::format("row '{}' is not case {} ({}) at gmin {:g}", line, open, label_text(planned),
                                           steps[attempt]));
                    continue;
                }
                reading.row.assign(numbers.begin() + static_cast<long>(planned.size()) + 1, numbers.end());
                reading.gmin = steps[attempt];
                continue;
            }
            break_case(static_cast<std::size_t>(open), fmt::format("unknown marker '{}'", line));
            continue;
        }

        // the dump that follows a failed op belongs to the failed attempt
        if (skipping) continue;
        if (open >= 0 && (!convergence.empty() || readings[static_cast<std::size_t>(open)].broken)) continue;
        auto* known = classify(patterns, line);
        if (open < 0) {
            if (!known) fail_deck("message that no known pattern matches", line);
            if (known->kind == MessageKind::Convergence) fail_deck("convergence message outside every case", line);
            continue;
        }
        if (!known) {
            break_case(static_cast<std::size_t>(open), fmt::format("message that no known pattern matches: '{}'", line));
            continue;
        }
        if (known->kind == MessageKind::Convergence) {
            if (concluded && !readings[static_cast<std::size_t>(open)].row.empty()) {
                // a message after the row still fails the attempt that printed it
                auto& reading = readings[static_cast<std::size_t>(open)];
                reading.row.clear();
                reading.failed_step = attempt;
                reading.reasons.push_back(gmin_reason(line));
            }
            convergence = line;
        }
    }

    if (!done) fail_deck(fmt::format("output ends after case {}, without the deck's end marker", last), "");
    return readings;
}

std::vector<CaseResult> laddered_cases(const std::vector<std::vector<double>>& labels, std::size_t values,
                                       bool climbs_in_deck, const RenderCases& render, const DeckRunner& runner,
                                       const std::string& stem, const std::vector<MessagePattern>& patterns,
                                       const std::string& what, const std::vector<double>& ladder) {
    std::vector<CaseResult> results(labels.size());
    std::vector<std::size_t> next_step(labels.size(), 0);
    std::vector<bool> open(labels.size(), true);

    for (std::size_t step = 0; step < ladder.size(); ++step) {
        std::vector<std::size_t> cases;
        for (std::size_t i = 0; i < labels.size(); ++i)
            if (open[i] && next_step[i] == step) cases.push_back(i);
        if (cases.empty()) continue;

        auto gmin = ladder[step];
        auto name = step == 0 ? stem + ".sp" : fmt::format("{}_gmin{:g}.sp", stem, gmin);
        std::vector<double> steps(ladder.begin() + static_cast<long>(step), climbs_in_deck ? ladder.end() : ladder.begin() + static_cast<long>(step) + 1);
        std::vector<std::vector<double>> deck_labels;
        for (auto index : cases) deck_labels.push_back(labels[index]);

        std::vector<CaseReading> readings;
        try {
            readings = read_case_rows(runner(name, render(cases, step)), deck_labels, values, steps, patterns,
                                      fmt::format("{} at gmin {:g}", what, gmin));
        } catch (const std::exception& error) {
            for (auto index : cases) {
                results[index].reasons.push_back(fmt::format("deck {} failed: {}", name, error.what()));
                open[index] = false;
            }
            continue;
        }

        for (std::size_t k = 0; k < cases.size(); ++k) {
            auto index = cases[k];
            auto& result = results[index];
            auto& reading = readings[k];
            result.reasons.insert(result.reasons.end(), reading.reasons.begin(), reading.reasons.end());
            if (!reading.row.empty()) {
                result.row = reading.row;
                result.gmin = reading.gmin;
                open[index] = false;
                continue;
            }
            next_step[index] = step + reading.failed_step + 1;
            if (reading.broken || next_step[index] >= ladder.size()) open[index] = false;
        }
    }
    for (auto& result : results)
        if (result.failed() && result.reasons.empty()) result.reasons.push_back("no deck ran it");
    return results;
}

std::vector<CaseResult> play_leakage(const PlaybackGroup& group, const std::string& template_text,
                                     const std::vector<MessagePattern>& patterns, const DeckRunner& runner) {
    const auto& deck = group.leakage;
    std::vector<std::vector<double>> labels;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) labels.push_back(leakage_labels(deck, i));
    auto render = [&](const std::vector<std::size_t>& cases, std::size_t first_step) {
        auto step = deck;
        step.cases.clear();
        for (auto index : cases) step.cases.push_back(deck.cases[index]);
        step.ladder.assign(deck.ladder.begin() + static_cast<long>(first_step), deck.ladder.end());
        return render_leakage_playback(template_text, step);
    };
    const auto& bench = deck.bench;
    return laddered_cases(labels, 1, true, render, runner,
                          fmt::format("playback_{}_{}_{}", bench.cell, bench.netlist, bench.process), patterns,
                          fmt::format("playback of {} {} {}", bench.cell, bench.netlist, bench.process), deck.ladder);
}

std::vector<CaseResult> play_capacitance(const PlaybackGroup& group, const std::string& template_text,
                                         const std::vector<MessagePattern>& patterns, const DeckRunner& runner) {
    const auto& deck = group.capacitance;
    const auto& ladder = gmin_ladder();
    std::vector<std::vector<double>> labels;
    for (std::size_t i = 0; i < deck.cases.size(); ++i) labels.push_back(capacitance_labels(deck, i));
    auto render = [&](const std::vector<std::size_t>& cases, std::size_t first_step) {
        auto step = deck;
        step.cases.clear();
        for (auto index : cases) step.cases.push_back(deck.cases[index]);
        step.gmin = ladder.at(first_step);
        return render_capacitance_playback(template_text, step);
    };
    const auto& bench = deck.bench;
    return laddered_cases(labels, 2, false, render, runner,
                          fmt::format("playback_{}_{}_{}_capacitance", bench.cell, bench.netlist, bench.process),
                          patterns, fmt::format("capacitance playback of {} {} {}", bench.cell, bench.netlist, bench.process),
                          ladder);
}

}  // namespace idle_nadir
