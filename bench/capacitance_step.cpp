// capacitance-step-bench: pin capacitance at coarser time steps against a 5 ps step
#include "capacitance/capacitance.h"
#include "kit/kit.h"
#include "leakage/corner.h"
#include "sim/messages.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "sim/text.h"
#include "standby/characterise.h"

#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstring>
#include <ctime>
#include <exception>
#include <fstream>
#include <map>
#include <mutex>
#include <regex>
#include <string>
#include <thread>
#include <vector>

using namespace idle_nadir;
namespace fs = std::filesystem;

namespace {

struct Variant {
    std::string name;
    std::string folder;
    double step = 0.0;
    bool free_maximum = false;  // TMAX left to ngspice, which then takes a fiftieth of the transient
};

// The first is the reference
const std::vector<Variant>& variants() {
    static const std::vector<Variant> list{
        {"5 ps", "step05", 5e-12, false},
        {"10 ps", "step10", 10e-12, false},
        {"20 ps", "step20", 20e-12, false},
        {"40 ps", "step40", 40e-12, false},
        {"10 ps, free TMAX", "step10_free", 10e-12, true},
    };
    return list;
}

struct Run {
    std::string cell;
    std::string netlist;
    std::size_t variant = 0;
    CapacitancePlan plan;
    CapacitanceMeasurement measurement;
    double ngspice_seconds = 0.0;
    long transients = 0;
    long time_points = 0;
    std::string error;
};

struct Deviation {
    double share = 0.0;
    std::string where = "-";

    void offer(double value, double reference, const std::string& place) {
        double moved = std::fabs(value - reference) / reference;
        if (moved >= share) {
            share = moved;
            where = place;
        }
    }
};

struct Comparison {
    Deviation rise, fall, means;
    long compared = 0;
    long missing = 0;
};

// What the measurement's own checks saw
struct Checks {
    long failed_pins = 0;
    long settling_failures = 0;
    long leakage_failures = 0;
    long laddered_sides = 0;
    double settling_share = 0.0;  // of its limit, over the accepted side states
    double leakage_share = 0.0;
};

std::string utc_seconds() {
    auto now = std::chrono::system_clock::to_time_t(std::chrono::system_clock::now());
    std::tm parts{};
    gmtime_r(&now, &parts);
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M:%S UTC", &parts);
    return text;
}

std::string load_average() {
    std::ifstream in("/proc/loadavg");
    std::string one, five, fifteen;
    in >> one >> five >> fifteen;
    return fmt::format("{} {} {}", one, five, fifteen);
}

std::string short_name(const std::string& cell) {
    const std::string prefix = "sky130_fd_sc_hd__";
    return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

std::string percent(double share) { return fmt::format("{:.4f}", 100 * share); }

// The deck for a variant; free TMAX also needs nostepsizelimit, since ngspice-45 otherwise caps TMAX at TSTEP
std::string variant_template(const std::string& text, const Variant& variant) {
    if (!variant.free_maximum) return text;
    auto replaced = text;
    auto swap = [&](const std::string& from, const std::string& to) {
        auto at = replaced.find(from);
        if (at == std::string::npos)
            throw std::runtime_error(fmt::format("templates/capacitance.sp has no '{}' to change for free TMAX", from));
        replaced.replace(at, from.size(), to);
    };
    swap("tran $&step $&fall_end 0 $&step\n", "tran $&step $&fall_end\n");
    swap("set num_threads=1\n", "set num_threads=1\nset nostepsizelimit\n");
    return replaced;
}

std::string corner_name(const std::vector<Corner>& corners, double temperature, double voltage) {
    for (const auto& corner : corners)
        if (corner.temperature == temperature && corner.voltage == voltage) return corner.name;
    return fmt::format("{:g}C_{:g}V", temperature, voltage);
}

std::size_t pin_index(const CapacitancePlan& plan, const std::string& pin) {
    for (std::size_t k = 0; k < plan.pins.size(); ++k)
        if (plan.pins[k].pin == pin) return k;
    throw std::runtime_error(fmt::format("{}: pin {} is not in the plan", plan.cell, pin));
}

Comparison compare(const Run& run, const Run& reference, const std::vector<Corner>& corners) {
    Comparison result;
    for (const auto& pin : run.measurement.pins) {
        auto found = std::find_if(reference.measurement.pins.begin(), reference.measurement.pins.end(),
                                  [&](const PinCapacitance& other) {
                                      return other.pin == pin.pin && other.temperature == pin.temperature &&
                                             other.voltage == pin.voltage;
                                  });
        if (found == reference.measurement.pins.end()) {
            result.missing += static_cast<long>(pin.sides.size());
            continue;
        }
        auto corner = corner_name(corners, pin.temperature, pin.voltage);
        auto k = pin_index(run.plan, pin.pin);
        result.means.offer(pin.rise_farad, found->rise_farad, fmt::format("{} rise, {}", pin.pin, corner));
        result.means.offer(pin.fall_farad, found->fall_farad, fmt::format("{} fall, {}", pin.pin, corner));
        for (const auto& side : pin.sides) {
            auto other = std::find_if(found->sides.begin(), found->sides.end(),
                                      [&](const SideCapacitance& s) { return s.side_state == side.side_state; });
            if (other == found->sides.end()) {
                ++result.missing;
                continue;
            }
            auto place = fmt::format("{} {}, {}", pin.pin, side_levels(run.plan, k, side.side_state), corner);
            result.rise.offer(side.rise_farad, other->rise_farad, place);
            result.fall.offer(side.fall_farad, other->fall_farad, place);
            ++result.compared;
        }
    }
    return result;
}

Checks checks_of(const Run& run) {
    Checks checks;
    const auto& timing = run.plan.timing;
    for (const auto& failure : run.measurement.failures) {
        ++checks.failed_pins;
        for (std::size_t at = failure.find("still settling"); at != std::string::npos;
             at = failure.find("still settling", at + 1))
            ++checks.settling_failures;
        for (std::size_t at = failure.find("DC current"); at != std::string::npos; at = failure.find("DC current", at + 1))
            ++checks.leakage_failures;
    }
    for (const auto& pin : run.measurement.pins)
        for (const auto& side : pin.sides) {
            if (side.gmin > run.plan.gmin) ++checks.laddered_sides;
            double charge = std::min(side.rise_farad, side.fall_farad) * pin.voltage;
            double tail = std::max(std::fabs(side.high_ampere - side.leakage_high_ampere),
                                   std::fabs(side.low_ampere - side.leakage_low_ampere));
            double leakage = std::max(std::fabs(side.leakage_high_ampere), std::fabs(side.leakage_low_ampere));
            checks.settling_share = std::max(checks.settling_share, tail * timing.settle / charge / tail_charge_limit);
            checks.leakage_share = std::max(checks.leakage_share,
                                            leakage * (timing.ramp + timing.settle) / charge / leakage_charge_limit);
        }
    return checks;
}

// Transients and their accepted time points, from ngspice's row counts; an op prints one row
void count_rows(const std::string& output, Run& run) {
    static const std::regex rows(R"(No\. of Data Rows : (\d+))");
    for (std::sregex_iterator it(output.begin(), output.end(), rows), end; it != end; ++it) {
        long count = std::stol((*it)[1]);
        if (count <= 1) continue;
        ++run.transients;
        run.time_points += count;
    }
}

int usage() {
    fmt::print(stderr, "usage: capacitance-step-bench [--cell CELL]... [--netlist plain|extracted]... [--out FOLDER]\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> cells, netlists;
    fs::path out = "build/bench/capacitance_step";
    for (int i = 1; i < argc; ++i) {
        if (i + 1 >= argc) return usage();
        if (!std::strcmp(argv[i], "--cell")) cells.push_back(argv[++i]);
        else if (!std::strcmp(argv[i], "--netlist")) netlists.push_back(argv[++i]);
        else if (!std::strcmp(argv[i], "--out")) out = argv[++i];
        else return usage();
    }

    try {
        ProjectPaths paths;
        auto kit = open_kit("sky130");
        if (cells.empty()) cells = read_cell_list(paths.config() / "cells.toml");
        if (netlists.empty()) netlists = netlist_names();
        auto capacitance_template = read_text(paths.templates() / "capacitance.sp");
        auto patterns = read_message_patterns(paths.config() / "ngspice_messages.toml");

        // tt standby corners
        std::vector<Corner> corners;
        for (const auto& corner : read_corners("signoff/standby.limits.toml"))
            if (corner.process == "tt") corners.push_back(corner);
        if (corners.size() != 2) throw std::runtime_error("expected two tt standby corners");

        auto runs_root = out / "runs";
        fs::remove_all(runs_root);
        fs::create_directories(runs_root);
        auto simulator = ngspice_version(runs_root / "version");
        auto started = utc_seconds();
        auto load_before = load_average();

        // plans as characterise builds them
        std::vector<Run> runs;
        for (const auto& cell : cells) {
            ThreeStateOutputs three_state;
            for (const auto& netlist : netlists) {
                auto source = netlist_file(paths, kit, netlist, cell, runs_root);
                auto session = plan_session(kit, cell, source, "tt", corners);
                if (netlist == netlists.front())
                    three_state = three_state_outputs(kit, session, paths.templates(), out / "verilog" / cell);
                auto plan = plan_capacitance(session, three_state, corners);
                for (std::size_t v = 0; v < variants().size(); ++v) {
                    Run run;
                    run.cell = cell;
                    run.netlist = netlist;
                    run.variant = v;
                    run.plan = plan;
                    run.plan.timing.step = variants()[v].step;
                    runs.push_back(run);
                }
            }
            for (const auto& [output, disabled] : three_state) {
                std::string states;
                for (auto state : disabled) states += fmt::format("{}{}", states.empty() ? "" : ", ", state);
                fmt::print("{}: three-state {} measured in states {}\n", cell, output, states);
            }
        }

        // Start the dearest runs first, so that two workers finish close together.
        std::vector<std::size_t> order(runs.size());
        for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
        auto cost = [&](std::size_t i) {
            const auto& variant = variants()[runs[i].variant];
            double scale = variant.free_maximum ? 0.3 : 10e-12 / variant.step;
            return double(capacitance_points(runs[i].plan).size()) * scale * (runs[i].netlist == "extracted" ? 1.3 : 1.0);
        };
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return cost(a) > cost(b); });

        std::mutex lock;
        std::vector<Job> jobs;
        for (auto index : order) {
            auto name = fmt::format("{} {} {}", short_name(runs[index].cell), runs[index].netlist,
                                    variants()[runs[index].variant].name);
            jobs.push_back({name, [&, index, name](const fs::path&) {
                auto& run = runs[index];
                const auto& variant = variants()[run.variant];

                // Each run gets its own folder at the pool's depth, so the extracted netlist's relative path holds.
                auto folder = runs_root / fmt::format("{}_{}_{}", run.netlist, short_name(run.cell), variant.folder);
                fs::create_directories(folder);
                auto deck_template = variant_template(capacitance_template, variant);
                auto runner = [&](const std::string& deck_name, const std::string& deck_text) {
                    auto start = std::chrono::steady_clock::now();
                    auto output = run_ngspice(folder, kit.spinit(), deck_name, deck_text);
                    std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
                    run.ngspice_seconds += seconds.count();
                    count_rows(output, run);
                    return output;
                };
                try {
                    run.measurement = measure_capacitance(run.plan, deck_template, patterns, runner);
                } catch (const std::exception& error) {
                    run.error = error.what();
                }
                std::lock_guard<std::mutex> guard(lock);
                fmt::print("{}: {} sessions, {:.1f} s, {} failed pin-corners{}\n", name, run.measurement.sessions,
                           run.ngspice_seconds, run.measurement.failures.size(), run.error.empty() ? "" : ", " + run.error);
                std::fflush(stdout);
            }});
        }

        auto pool_start = std::chrono::steady_clock::now();
        auto errors = run_pool(jobs, runs_root / "pool", 2);
        std::chrono::duration<double> pool_wall = std::chrono::steady_clock::now() - pool_start;
        for (const auto& error : errors) fmt::print(stderr, "FAILED {}: {}\n", error.job, error.message);
        auto finished = utc_seconds();

        // compare every run with its 5 ps run
        auto find_run = [&](const std::string& cell, const std::string& netlist, std::size_t variant) -> const Run& {
            for (const auto& run : runs)
                if (run.cell == cell && run.netlist == netlist && run.variant == variant) return run;
            throw std::runtime_error("run missing");
        };
        std::vector<Comparison> comparisons(runs.size());
        for (std::size_t i = 0; i < runs.size(); ++i)
            if (runs[i].variant != 0)
                comparisons[i] = compare(runs[i], find_run(runs[i].cell, runs[i].netlist, 0), corners);

        // totals per step
        std::size_t count = variants().size();
        std::vector<double> wall(count, 0.0);
        std::vector<long> transients(count, 0), time_points(count, 0), missing(count, 0);
        std::vector<Comparison> worst(count);
        std::vector<Checks> checks(count);
        for (std::size_t i = 0; i < runs.size(); ++i) {
            const auto& run = runs[i];
            auto v = run.variant;
            wall[v] += run.ngspice_seconds;
            transients[v] += run.transients;
            time_points[v] += run.time_points;

            auto own = checks_of(run);
            auto& total = checks[v];
            total.failed_pins += own.failed_pins + (run.error.empty() ? 0 : 1);
            total.settling_failures += own.settling_failures;
            total.leakage_failures += own.leakage_failures;
            total.laddered_sides += own.laddered_sides;
            total.settling_share = std::max(total.settling_share, own.settling_share);
            total.leakage_share = std::max(total.leakage_share, own.leakage_share);
            if (v == 0) continue;

            const auto& comparison = comparisons[i];
            missing[v] += comparison.missing;
            worst[v].compared += comparison.compared;
            auto place = [&](const Deviation& deviation) {
                return Deviation{deviation.share,
                                 fmt::format("{} {}, {}", short_name(run.cell), run.netlist, deviation.where)};
            };
            if (comparison.rise.share >= worst[v].rise.share) worst[v].rise = place(comparison.rise);
            if (comparison.fall.share >= worst[v].fall.share) worst[v].fall = place(comparison.fall);
            if (comparison.means.share >= worst[v].means.share) worst[v].means = place(comparison.means);
        }

        std::string report = "# Capacitance time step\n\n";
        report += fmt::format("Started {}, finished {}, {} hardware threads, load {} before and {} after, {}, "
                              "two runs at a time, {:.0f} s in all.\n\n",
                              started, finished, std::thread::hardware_concurrency(), load_before, load_average(),
                              simulator, pool_wall.count());
        report += "Moves are |C - C(5 ps)| / C(5 ps) in percent, over both tt standby corners. Side states give the "
                  "inputs in port order with the measured pin as '-'. Wall times are the sums of the ngspice runs.\n\n";

        // per step
        report += "| Step | Time points a transient | Wall (s) | Against 10 ps | Side states compared | "
                  "Largest side state move, rise (%) | at | Largest side state move, fall (%) | at | "
                  "Largest pin mean move (%) | at |\n";
        report += "|---|---:|---:|---:|---:|---:|---|---:|---|---:|---|\n";
        for (std::size_t v = 0; v < count; ++v) {
            bool reference = v == 0;
            auto cell = [&](const std::string& text) { return reference ? std::string("-") : text; };
            report += fmt::format("| {} | {:.0f} | {:.1f} | {:.2f} | {} | {} | {} | {} | {} | {} | {} |\n",
                                  variants()[v].name, transients[v] ? double(time_points[v]) / double(transients[v]) : 0.0,
                                  wall[v], wall[v] / wall[1], cell(std::to_string(worst[v].compared)),
                                  cell(percent(worst[v].rise.share)), cell(worst[v].rise.where),
                                  cell(percent(worst[v].fall.share)), cell(worst[v].fall.where),
                                  cell(percent(worst[v].means.share)), cell(worst[v].means.where));
        }

        // the measurement's own checks per step
        report += "\n| Step | Failed pin-corners | Settling failures | DC current failures | Side states on the gmin "
                  "ladder | Not compared | Largest settling share of its limit | Largest DC share of its limit |\n";
        report += "|---|---:|---:|---:|---:|---:|---:|---:|\n";
        for (std::size_t v = 0; v < count; ++v)
            report += fmt::format("| {} | {} | {} | {} | {} | {} | {:.3f} | {:.3f} |\n", variants()[v].name,
                                  checks[v].failed_pins, checks[v].settling_failures, checks[v].leakage_failures,
                                  checks[v].laddered_sides, v == 0 ? "-" : std::to_string(missing[v]),
                                  checks[v].settling_share, checks[v].leakage_share);

        // per cell and netlist, wall time and the largest moves
        report += "\n| Cell | Netlist | Sessions |";
        for (const auto& variant : variants()) report += fmt::format(" {} (s) |", variant.name);
        report += "\n|---|---|---:|";
        for (std::size_t v = 0; v < count; ++v) report += "---:|";
        report += "\n";
        for (const auto& netlist : netlists)
            for (const auto& cell : cells) {
                report += fmt::format("| {} | {} | {} |", short_name(cell), netlist, find_run(cell, netlist, 0).measurement.sessions);
                for (std::size_t v = 0; v < count; ++v) report += fmt::format(" {:.1f} |", find_run(cell, netlist, v).ngspice_seconds);
                report += "\n";
            }

        report += "\n| Cell | Netlist |";
        for (std::size_t v = 1; v < count; ++v) report += fmt::format(" Side state, {} (%) |", variants()[v].name);
        for (std::size_t v = 1; v < count; ++v) report += fmt::format(" Pin mean, {} (%) |", variants()[v].name);
        report += "\n|---|---|";
        for (std::size_t v = 1; v < count; ++v) report += "---:|---:|";
        report += "\n";
        for (const auto& netlist : netlists)
            for (const auto& cell : cells) {
                std::vector<const Comparison*> row;
                for (std::size_t i = 0; i < runs.size(); ++i)
                    if (runs[i].cell == cell && runs[i].netlist == netlist && runs[i].variant != 0) row.push_back(&comparisons[i]);
                report += fmt::format("| {} | {} |", short_name(cell), netlist);
                for (const auto* comparison : row)
                    report += fmt::format(" {} |", percent(std::max(comparison->rise.share, comparison->fall.share)));
                for (const auto* comparison : row) report += fmt::format(" {} |", percent(comparison->means.share));
                report += "\n";
            }

        // in detail
        report += "\n## Detail\n\n| Cell | Netlist | Step | Sessions | Wall (s) | Side state rise (%) | at | "
                  "Side state fall (%) | at | Pin means (%) | at | Failed |\n";
        report += "|---|---|---|---:|---:|---:|---|---:|---|---:|---|---:|\n";
        for (const auto& netlist : netlists)
            for (const auto& cell : cells)
                for (std::size_t v = 0; v < count; ++v) {
                    const auto& run = find_run(cell, netlist, v);
                    const auto& comparison = comparisons[static_cast<std::size_t>(&run - runs.data())];
                    auto value = [&](const std::string& text) { return v == 0 ? std::string("-") : text; };
                    report += fmt::format("| {} | {} | {} | {} | {:.1f} | {} | {} | {} | {} | {} | {} | {} |\n",
                                          short_name(cell), netlist, variants()[v].name, run.measurement.sessions,
                                          run.ngspice_seconds, value(percent(comparison.rise.share)),
                                          value(comparison.rise.where), value(percent(comparison.fall.share)),
                                          value(comparison.fall.where), value(percent(comparison.means.share)),
                                          value(comparison.means.where),
                                          run.measurement.failures.size() + (run.error.empty() ? 0 : 1));
                }

        // failures in full
        std::string failures;
        for (const auto& run : runs) {
            for (const auto& failure : run.measurement.failures)
                failures += fmt::format("- {}: {}\n", variants()[run.variant].name, failure);
            if (!run.error.empty()) failures += fmt::format("- {}: {}\n", variants()[run.variant].name, run.error);
        }
        if (!failures.empty()) report += "\n## Failures\n\n" + failures;

        fmt::print("\n{}", report);
        write_text(out / "report.md", report);
        return errors.empty() ? 0 : 1;
    } catch (const std::exception& error) {
        fmt::print(stderr, "capacitance-step-bench: {}\n", error.what());
        return 1;
    }
}
