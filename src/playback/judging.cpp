#include "playback/playback.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

double playback_allowance(double played_watt, double voltage, const PlaybackBound& bound) {
    return std::max(bound.fraction * std::fabs(played_watt), bound.floor_ampere * voltage);
}

std::optional<std::string> check_playback(double written_watt, double played_watt, double voltage,
                                          const PlaybackBound& bound) {
    if (!std::isfinite(written_watt) || !std::isfinite(played_watt))
        return fmt::format("a value is not finite (written {} W, played back {} W)", written_watt, played_watt);
    double allowed = playback_allowance(played_watt, voltage, bound);
    double miss = std::fabs(written_watt - played_watt);
    if (miss <= allowed) return std::nullopt;
    return fmt::format("written {:.6g} pW, played back {:.6g} pW, off by {:.4g} pW against {:.4g} pW allowed",
                       written_watt * 1e12, played_watt * 1e12, miss * 1e12, allowed * 1e12);
}

bool written_as_floor(double written_watt, double voltage, const PlaybackBound& bound) {
    double floor = bound.floor_ampere * voltage;
    return std::fabs(written_watt - floor) <= 1e-4 * floor;
}

std::optional<std::string> check_playback_bound(double written_watt, double played_watt, double voltage,
                                                const PlaybackBound& bound) {
    if (!std::isfinite(written_watt) || !std::isfinite(played_watt))
        return fmt::format("a value is not finite (written {} W, played back {} W)", written_watt, played_watt);
    double allowed = playback_allowance(played_watt, voltage, bound);
    if (played_watt <= written_watt + allowed) return std::nullopt;
    return fmt::format("written as the bound {:.6g} pW, played back {:.6g} pW, above it by {:.4g} pW against {:.4g} pW "
                       "allowed", written_watt * 1e12, played_watt * 1e12, (played_watt - written_watt) * 1e12,
                       allowed * 1e12);
}

std::vector<PlaybackResult> judge_playback(const PlaybackGroup& group, const std::vector<CaseResult>& leakage,
                                           const std::vector<CaseResult>& capacitance) {
    if (leakage.size() != group.leakage.cases.size() || capacitance.size() != group.capacitance.cases.size())
        throw std::runtime_error(fmt::format("{}: results of {} and {} cases for {} and {} planned", group.leakage.bench.cell,
                                             leakage.size(), capacitance.size(), group.leakage.cases.size(),
                                             group.capacitance.cases.size()));
    auto reasons_of = [](const CaseResult& result) {
        std::string text;
        for (const auto& reason : result.reasons) text += (text.empty() ? "" : "; ") + reason;
        return text;
    };

    std::vector<PlaybackResult> results;
    for (std::size_t f = 0; f < group.files.size(); ++f) {
        const auto& written = group.written[f];
        const auto& corner = group.leakage.bench.corners[f];
        const auto file = group.files[f].string();
        const auto bound = f < group.bounds.size() ? group.bounds[f] : PlaybackBound{};
        PlaybackResult result;
        result.file = file;

        auto worst = [&](double fraction, double share, const std::string& what) {
            if (fraction >= result.worst_fraction) {
                result.worst_fraction = fraction;
                result.worst_what = what;
            }
            if (share >= result.worst_share) {
                result.worst_share = share;
                result.worst_share_what = what;
            }
        };
        auto compare = [&](double written_watt, double played_watt, const std::string& what, int line) {
            ++result.values;
            // the writer's floor is that of the point checks, whatever the bound of the corner
            bool floor = written_as_floor(written_watt, corner.voltage);
            double allowed = playback_allowance(played_watt, corner.voltage, bound);
            if (floor)
                worst(0.0, std::max(0.0, played_watt - written_watt) / allowed, what);
            else
                worst(std::fabs(written_watt - played_watt) / std::fabs(played_watt),
                      std::fabs(written_watt - played_watt) / allowed, what);
            auto miss = floor
                            ? check_playback_bound(written_watt, played_watt, corner.voltage, bound)
                            : check_playback(written_watt, played_watt, corner.voltage, bound);
            if (miss) result.misses.push_back(fmt::format("{}:{}: {}: {}", file, line, what, *miss));
        };
        auto unplayed = [&](const std::string& what, int line, const std::string& why) {
            ++result.values;
            result.misses.push_back(fmt::format("{}:{}: {}: not played back at {}: {}", file, line, what, corner.name, why));
        };

        // leakage of each state; a bus holds the wire at a rail, and the library carries the larger held value
        std::map<unsigned, double> played;
        std::map<unsigned, std::string> failed;
        for (std::size_t i = 0; i < group.leakage.cases.size(); ++i) {
            const auto& entry = group.leakage.cases[i];
            if (entry.corner != f) continue;
            const auto& outcome = leakage[i];
            if (outcome.failed()) {
                auto& why = failed[entry.state];
                why += fmt::format("{}case {}, state {}{}: {}", why.empty() ? "" : "; ", i, entry.state,
                                   entry.held ? fmt::format(" held at {:g} V", entry.hold_voltage) : "", reasons_of(outcome));
                continue;
            }
            auto found = played.find(entry.state);
            played[entry.state] = found == played.end() ? outcome.row[0] : std::max(found->second, outcome.row[0]);
        }

        double sum = 0.0;
        std::size_t missing = 0;
        for (const auto& state : written.states) {
            auto what = fmt::format("when \"{}\"{}", state.when, state.disabled ? ", held" : "");
            if (failed.count(state.state) || !played.count(state.state)) {
                unplayed(what, state.line, failed.count(state.state) ? failed[state.state] : "no case");
                ++missing;
                continue;
            }
            compare(state.written_watt, played[state.state], what, state.line);
            sum += played[state.state];
        }
        if (missing == 0)
            compare(written.cell_leakage_watt, sum / static_cast<double>(written.states.size()), "cell_leakage_power",
                    written.cell_leakage_line);
        else
            unplayed("cell_leakage_power", written.cell_leakage_line,
                     fmt::format("{} of {} states have no played back value", missing, written.states.size()));

        // pin capacitance, the mean over the side states
        std::map<std::string, std::pair<double, double>> sums;
        std::map<std::string, int> counts;
        std::map<std::string, std::string> load_failed;
        for (std::size_t i = 0; i < group.capacitance.cases.size(); ++i) {
            const auto& entry = group.capacitance.cases[i];
            if (entry.corner != f) continue;
            auto& why = load_failed[entry.pin];
            std::string reason = reasons_of(capacitance[i]);
            if (!capacitance[i].failed()) {
                try {
                    auto farads = capacitance_of_charges(capacitance[i].row, corner.voltage);
                    sums[entry.pin].first += farads.first;
                    sums[entry.pin].second += farads.second;
                    ++counts[entry.pin];
                    continue;
                } catch (const std::exception& error) {
                    reason = error.what();
                }
            }
            why += fmt::format("{}case {}, side state {}: {}", why.empty() ? "" : "; ", i, entry.side_state, reason);
        }

        // compared at 0.5% with no floor: a fF is far above any numerical floor of the charge
        auto compare_load = [&](double written_farad, double played_farad, const std::string& what, int line) {
            ++result.values;
            double fraction = std::fabs(written_farad - played_farad) / played_farad;
            double share = fraction / PlaybackBound{}.fraction;
            worst(fraction, share, what);
            if (share > 1.0)
                result.misses.push_back(fmt::format("{}:{}: {}: written {:.6g} fF, played back {:.6g} fF, off by {:.3f}%",
                                                    file, line, what, written_farad * 1e15, played_farad * 1e15,
                                                    100 * fraction));
        };
        for (const auto& load : written.loads) {
            std::vector<std::string> names{"capacitance of " + load.pin};
            if (load.rise_farad > 0) {
                names.push_back("rise_capacitance of " + load.pin);
                names.push_back("fall_capacitance of " + load.pin);
            }
            if (!load_failed[load.pin].empty() || !counts[load.pin]) {
                auto why = counts[load.pin] || !load_failed[load.pin].empty() ? load_failed[load.pin] : "no side state";
                for (const auto& name : names) unplayed(name, load.line, why);
                continue;
            }
            double rise = sums[load.pin].first / counts[load.pin], fall = sums[load.pin].second / counts[load.pin];
            compare_load(load.farad, (rise + fall) / 2, names[0], load.line);
            if (load.rise_farad > 0) {
                compare_load(load.rise_farad, rise, names[1], load.line);
                compare_load(load.fall_farad, fall, names[2], load.line);
            }
        }
        results.push_back(result);
    }
    return results;
}

std::vector<PlaybackResult> play_back(const std::vector<std::pair<fs::path, Corner>>& files, const Kit& kit,
                                      const NetlistFile& netlist, const PlaybackTemplates& templates,
                                      const std::vector<MessagePattern>& patterns, const DeckRunner& runner,
                                      const std::vector<std::string>& model_corners) {
    auto group = plan_playback(files, kit, netlist, model_corners);
    auto leakage = play_leakage(group, templates.leakage, patterns, runner);
    auto capacitance = play_capacitance(group, templates.capacitance, patterns, runner);
    return judge_playback(group, leakage, capacitance);
}

}  // namespace idle_nadir
