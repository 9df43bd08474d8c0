// idle-nadir: state-dependent leakage of sky130_fd_sc_hd cells
#include "audit/audit_step.h"
#include "audit/shipped.h"
#include "device/fit_step.h"
#include "device/units.h"
#include "kit/kit.h"
#include "leakage/corner.h"
#include "report/leakage_report.h"
#include "report/model_report.h"
#include "report/pending.h"
#include "sim/deck.h"
#include "sim/ngspice.h"
#include "standby/characterise.h"
#include "standby/corner_step.h"
#include "standby/model_step.h"
#include "standby/extract_step.h"
#include "standby/liberty_step.h"
#include "standby/playback_step.h"

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>

using namespace idle_nadir;

namespace {

struct Options {
    std::string kit = "sky130";
    std::vector<std::string> netlists = netlist_names();
    std::string corners = "signoff/standby.limits.toml";
    std::string audit_corners = "signoff/audit.limits.toml";
    std::string audit_set = "config/audit.toml";
    std::string cell_list = "config/cells.toml";
    std::string model_corners = "config/model_corners.toml";
    std::string mechanism_corners = "config/mechanism.toml";
    std::vector<std::string> cells;
    unsigned workers = 2;
};

void add_common(CLI::App* command, Options& options) {
    command->add_option("--kit", options.kit, "process kit")->capture_default_str();
    command->add_option("--netlist", options.netlists, "netlists the cells are taken from, plain or extracted")
        ->capture_default_str();
    command->add_option("--corners", options.corners, "TOML file with the standby [[corner]] entries")->capture_default_str();
    command->add_option("--audit-corners", options.audit_corners,
                        "TOML file with the shipped [[corner]] entries that the audit writes Liberty for")
        ->capture_default_str();
    command->add_option("--audit-set", options.audit_set, "TOML file with the audit's fixed set of shipped corners")
        ->capture_default_str();
    command->add_option("--cell-list", options.cell_list, "TOML file with the default cells")->capture_default_str();
    command->add_option("--cell", options.cells, "cell to run instead of the default list");
    command->add_option("--model-corners", options.model_corners,
                        "TOML file with the corners that the model writes off its grid")
        ->capture_default_str();
    command->add_option("--mechanism-corners", options.mechanism_corners,
                        "TOML file with the corners whose every state is split into its leakage mechanisms")
        ->capture_default_str();
}

int report(const std::vector<std::string>& errors) {
    for (const auto& error : errors) fmt::print(stderr, "FAILED {}\n", error);
    return errors.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"Idle-Nadir: state-dependent leakage of sky130_fd_sc_hd cells, measured in ngspice"};
    app.require_subcommand(1);
    Options options;

    auto* standby = app.add_subcommand("standby", "characterise the cells and write their standby Liberty");
    auto* characterise_command = app.add_subcommand("characterise", "measure every state at every corner into the store");
    auto* write_command = app.add_subcommand("write-liberty", "write Liberty from the store");
    for (auto* command : {standby, characterise_command, write_command}) add_common(command, options);
    for (auto* command : {standby, characterise_command})
        command->add_option("--workers", options.workers, "simulation workers")->check(CLI::Range(1u, 64u))->capture_default_str();

    auto* report_command = app.add_subcommand("report-leakage", "write the standby values and supply shares as Markdown");
    add_common(report_command, options);
    std::string report_file = "doc/leakage.md";
    report_command->add_option("--out", report_file, "Markdown file")->capture_default_str();

    auto* playback_command =
        app.add_subcommand("playback", "play every written leakage value back against a direct ngspice run");
    add_common(playback_command, options);
    playback_command->add_option("--workers", options.workers, "simulation workers")->check(CLI::Range(1u, 64u))->capture_default_str();
    std::vector<std::string> playback_corners;
    playback_command->add_option("--corner", playback_corners, "corner to play back instead of every standby corner");

    auto* model_command = app.add_subcommand(
        "report-model", "write the model report, and fail where a model misses its bound at the unseen points");
    add_common(model_command, options);
    std::string model_file = "doc/model.md";
    model_command->add_option("--out", model_file, "Markdown file")->capture_default_str();

    auto* corner_command = app.add_subcommand(
        "corner", "write any corner of every cell from the state-resolved model, with pin capacitance run at the corner");
    add_common(corner_command, options);
    corner_command->add_option("--workers", options.workers, "simulation workers")->check(CLI::Range(1u, 64u))->capture_default_str();
    std::string corner_process;
    double corner_temperature = 0.0, corner_voltage = 0.0;
    corner_command->add_option("--process", corner_process, "model section, tt, ss or ff")->required();
    corner_command->add_option("--temperature", corner_temperature, "Celsius")->required();
    corner_command->add_option("--voltage", corner_voltage, "VPWR and VPB, volts")->required();

    auto* audit_command = app.add_subcommand(
        "audit", "compare the kit's shipped leakage with the store at every shipped corner, and write its corrected Liberty");
    add_common(audit_command, options);
    audit_command->add_option("--workers", options.workers, "simulation workers")->check(CLI::Range(1u, 64u))->capture_default_str();
    std::string audit_pending = "signoff/pending";
    audit_command->add_option("--pending", audit_pending, "pending list that carries each missed median")
        ->capture_default_str();

    auto* deck_command = app.add_subcommand("deck", "print the leakage deck of one cell, or the device deck of one flavour, and process");
    std::string deck_cell, deck_process = "tt";
    std::vector<unsigned> deck_states;
    std::vector<double> deck_temperatures{25}, deck_voltages{1.8};
    deck_command->add_option("--kit", options.kit, "process kit")->capture_default_str();
    deck_command->add_option("--cell", deck_cell, "cell");
    std::string deck_flavour;
    std::vector<double> deck_drives{0.0};
    deck_command->add_option("--flavour", deck_flavour, "device flavour of config/devices.toml, in place of a cell");
    deck_command->add_option("--drive", deck_drives, "gate drives of a device deck's sweep, volts")->capture_default_str();
    deck_command->add_option("--process", deck_process, "model section")->capture_default_str();
    std::string deck_netlist = "plain";
    deck_command->add_option("--netlist", deck_netlist, "plain or extracted")->capture_default_str();
    std::string deck_corners;
    bool deck_breakdown = false;
    deck_command->add_flag("--breakdown", deck_breakdown, "split every point into its leakage mechanisms");
    deck_command->add_option("--state", deck_states, "input states, bit i for input i in port order");
    deck_command->add_option("--corners", deck_corners,
                             "TOML file with [[corner]] entries: every state at each corner of the process, "
                             "as characterise runs it");
    deck_command->add_option("--temperature", deck_temperatures, "Celsius, one or more")->capture_default_str();
    deck_command->add_option("--voltage", deck_voltages, "VPWR and VPB, one or more; every pair is run")->capture_default_str();

    auto* extract_command =
        app.add_subcommand("extract", "extract the cells from the kit's GDS with Magic and check them against the plain netlist");
    extract_command->add_option("--kit", options.kit, "process kit")->capture_default_str();
    extract_command->add_option("--cell-list", options.cell_list, "TOML file with the default cells")->capture_default_str();
    extract_command->add_option("--cell", options.cells, "cell to extract instead of the default list");
    extract_command->add_option("--workers", options.workers, "Magic workers")->check(CLI::Range(1u, 64u))->capture_default_str();

    auto* fits_command = app.add_subcommand(
        "report-fits", "run one transistor of each flavour over the grid, fit the separation model and write the fit report");
    fits_command->add_option("--kit", options.kit, "process kit")->capture_default_str();
    fits_command->add_option("--workers", options.workers, "simulation workers")->check(CLI::Range(1u, 64u))->capture_default_str();
    std::string fits_report = "doc/fits.md";
    fits_command->add_option("--out", fits_report, "Markdown report; its plots go to the folder of its stem beside it")
        ->capture_default_str();

    auto* hand_command = app.add_subcommand(
        "check-fits", "print the fitted n and doubling temperature of the store over their hand values");
    hand_command->add_option("--kit", options.kit, "process kit")->capture_default_str();
    std::string hand_file = "tests/cases/device/hand_check.toml";
    hand_command->add_option("--hand", hand_file, "hand values with their working")->capture_default_str();

    auto* pending_command = app.add_subcommand("check-pending", "fail when an accuracy gate stands on the pending list");
    std::string pending_file = "signoff/pending";
    pending_command->add_option("file", pending_file, "pending list")->capture_default_str();

    CLI11_PARSE(app, argc, argv);

    if (*pending_command) {
        try {
            auto rows = read_pending(pending_file);
            auto standing = standing_accuracy_rows(rows);
            for (const auto& row : standing) fmt::print(stderr, "FAILED {}: {}\n", pending_file, row);
            fmt::print("{} rows, {} accuracy gates standing\n", rows.size(), standing.size());
            return standing.empty() ? 0 : 1;
        } catch (const std::exception& error) {
            fmt::print(stderr, "idle-nadir: {}\n", error.what());
            return 2;
        }
    }

    try {
        ProjectPaths paths;
        auto kit = open_kit(options.kit);

        if (*deck_command) kit.require_model_section(deck_process);
        if (*deck_command && !deck_flavour.empty()) {
            if (!deck_cell.empty()) throw std::runtime_error("deck: give --cell or --flavour, not both");
            auto config = read_device_config(paths.config() / "devices.toml", paths.config() / "grid.toml");
            auto flavour = std::find_if(config.flavours.begin(), config.flavours.end(),
                                        [&](const Flavour& f) { return f.name == deck_flavour; });
            if (flavour == config.flavours.end())
                throw std::runtime_error(fmt::format("deck: no flavour {} in config/devices.toml", deck_flavour));
            auto drawn = drawn_sizes(kit.hd_netlist(), read_cell_list(paths.config() / "cells.toml"));
            auto plan = plan_device(config, *flavour, deck_process, kit.deck_path(kit.models()), drawn[flavour->name]);
            plan.temperatures = deck_temperatures;
            plan.voltages = deck_voltages;
            plan.drives = deck_drives;
            fmt::print("{}", render_device_deck(read_text(paths.templates() / "device.sp"), plan));
            return 0;
        }
        if (*deck_command) {
            if (deck_cell.empty()) throw std::runtime_error("deck: give --cell or --flavour");
            if (deck_corners.empty() == deck_states.empty())
                throw std::runtime_error("deck: give either --state or --corners");
            auto source = netlist_file(paths, kit, deck_netlist, deck_cell, paths.runs());
            auto plan = plan_session(kit, deck_cell, source, deck_process,
                                     deck_corners.empty() ? std::vector<Corner>{} : read_corners(deck_corners));
            for (auto temperature : deck_temperatures)
                for (auto voltage : deck_voltages)
                    for (auto state : deck_states) plan.points.push_back({state, temperature, voltage});
            for (auto& point : plan.points) point.breakdown = deck_breakdown;

            // a three-state output is held and forced in the same session, as characterise runs it
            auto three_state = three_state_outputs(kit, plan, paths.templates(), paths.runs() / "verilog" / deck_cell);
            fmt::print("{}", render_leakage_deck(read_text(paths.templates() / "leakage.sp"),
                                                 ladder_session(leakage_session(plan, three_state), 0)));
            return 0;
        }

        if (*fits_command || *hand_command) {
            auto config = read_device_config(paths.config() / "devices.toml", paths.config() / "grid.toml");
            if (*hand_command) {
                auto hand = read_hand_check(hand_file);
                auto measurement = load_device_measurement(device_store_file(paths.store(), hand.flavour, hand.process));
                auto comparison = compare_with_hand(hand, measurement, fit_rules(config));
                // only the two ratios are printed as figures, since signoff judges every "name = number" line
                fmt::print("{} {} n at {:g} C: fitted {:.5g}, hand calculation {:.5g}\n", hand.flavour, hand.process,
                           hand.slope_temperature, comparison.n_fitted, comparison.n_hand);
                fmt::print("{} {} doubling temperature: fitted {:.5g} K, hand calculation {:.5g} K\n", hand.flavour, hand.process,
                           comparison.doubling_fitted, comparison.doubling_hand);
                fmt::print("n_over_hand = {:.6g}\ndoubling_over_hand = {:.6g}\n", comparison.n_ratio(),
                           comparison.doubling_ratio());
                return 0;
            }

            auto start = std::chrono::steady_clock::now();
            auto result = run_device_fits(paths, kit, config, options.workers);
            std::filesystem::path out = fits_report;
            auto plots = out.parent_path() / out.stem();
            auto rules = fit_rules(config);
            auto relative = plots.lexically_relative(out.parent_path()).generic_string();
            write_text(out, fit_report(result.entries, rules, "idle-nadir report-fits --out " + fits_report, relative));
            // gnuplot works under build/fits, and only the PNGs go beside the report
            const auto work = paths.root / "build/fits";
            write_text(work / "fits.csv", fits_csv(result.entries, rules));
            auto pngs = plot_fits(result.entries, work / "plots", paths.templates(), rules);
            std::filesystem::create_directories(plots);
            for (const auto& png : pngs)
                std::filesystem::copy_file(png, plots / png.filename(), std::filesystem::copy_options::overwrite_existing);
            for (const auto& entry : result.entries) {
                if (!entry.fit) continue;
                const auto& fit = *entry.fit;
                const auto& used = fit.voltage_range;
                fmt::print("{} {}: n {:.4f} at 25 C, doubling {:.2f} K, fT worst {:+.2f}% over {:g} to {:g} C, "
                           "fV worst {:+.2f}% over {:g} to {:g} C and {:g} to {:g} V ({} points, {} under the floor)\n",
                           entry.flavour, entry.process, fit.n_reference, fit.doubling, 100 * fit.thermal.worst_error,
                           fit.thermal_range.temperature_low, fit.thermal_range.temperature_high,
                           100 * fit.voltage.worst_error, used.temperature_low, used.temperature_high, used.voltage_low,
                           used.voltage_high, used.used, used.under_floor);
            }
            for (const auto& entry : result.entries) {
                if (!entry.units) continue;
                std::size_t judged = 0;
                for (const auto& point : entry.units->points) judged += point.judged;
                if (const auto* worst = worst_check(entry.units->points))
                    fmt::print("{} {}: junction check worst {:.5f} at {:g} C and {:g} V, {} of {} points judged\n",
                               entry.flavour, entry.process, worst->check_ratio(), worst->temperature, worst->voltage,
                               judged, entry.units->points.size());
            }
            fmt::print("wrote {}, {} plots under {}\n", out.string(), pngs.size(), plots.string());
            fmt::print("{}\n", result.pool);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            fmt::print("fits: {} sessions, {} flavours at {} processes, {:.1f} s\n", result.sessions,
                       config.flavours.size(), config.processes.size(), seconds);
            return report(result.errors);
        }

        auto cells = options.cells.empty() ? read_cell_list(options.cell_list) : options.cells;

        // Magic's extraction, checked against the plain netlist; returns the messages of failed cells
        auto extract = [&]() {
            auto result = extract_cells(paths, kit, cells, options.workers);
            for (const auto& done : result.cells)
                fmt::print("{}: {} of {} devices matched, {} capacitors, Magic {:.2f} s\n", done.cell, done.devices.matched,
                           done.devices.extracted, done.capacitors, done.magic_seconds);
            if (result.errors.empty()) return result.errors;

            std::size_t passed = 0;
            for (const auto& done : result.cells) passed += done.devices.messages.empty();
            std::fflush(stdout);
            for (const auto& error : result.errors) fmt::print(stderr, "{}\n", error);
            fmt::print(stderr, "FAILED extraction check: {} of {} cells\n", cells.size() - passed, cells.size());
            return result.errors;
        };
        if (*extract_command) return extract().empty() ? 0 : 1;

        auto corners = read_corners(options.corners);
        std::vector<std::string> errors;

        if (*report_command) {
            auto generated = leakage_report(paths, cells, options.netlists, corners,
                                            "idle-nadir report-leakage --out " + report_file,
                                            read_corners(options.mechanism_corners));
            if (std::filesystem::exists(report_file))
                generated = with_kept_section(generated, read_text(report_file), three_state_heading);
            write_text(report_file, generated);
            fmt::print("wrote {}\n", report_file);
            return 0;
        }

        if (*audit_command) {
            auto start = std::chrono::steady_clock::now();
            auto written = read_corners(options.audit_corners);
            auto shipped = read_shipped(kit.hd_liberty_dir(), read_audit_set(options.audit_set), cells);
            audited_corners(shipped, written);
            AuditRequest request{cells, options.netlists, written, audit_pending, "idle-nadir audit", options.workers};
            auto result = run_audit(paths, kit, shipped, request);

            for (const auto& median : result.findings.medians)
                fmt::print("{} {}: median {:.1f}% of {} values against {:.0f}%, {}\n", median.corner, median.netlist,
                           100 * median.median, median.values, 100 * median.limit,
                           median.met() ? "met" : "missed, a finding on the kit");
            for (const auto& row : result.definitions)
                fmt::print("definitions {} {}: record {}, VPWR only {}, {}default gmin {}\n", row.corner, row.netlist,
                           definition_text(row.record), definition_text(row.vpwr_only),
                           row.well_diode ? "n-well diode " + definition_text(*row.well_diode) + ", " : "",
                           definition_text(row.default_gmin));
            fmt::print("audit: {} state values, {} coverage, {} mean and {} order findings, {} corrected Liberty files\n",
                       result.findings.states.size(), result.findings.coverage.size(), result.findings.mean.size(),
                       result.findings.order.size(), result.written.size());
            fmt::print("{}\n", result.pool);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            fmt::print("audit: {} shipped corners, {} twins, {:.1f} s\n", shipped.corners.size(), shipped.twins.size(), seconds);
            for (const auto& error : result.errors) errors.push_back("audit " + error);
            return report(errors);
        }

        if (*playback_command) {
            // every written corner, the standby ones, the audit's and those that the model writes off its grid
            auto model_corners = read_model_corners(options.model_corners);
            corners = merge_corners(merge_corners(corners, read_corners(options.audit_corners)), model_corners);
            std::vector<std::string> from_model;
            for (const auto& corner : model_corners) from_model.push_back(corner.name);
            if (!playback_corners.empty()) {
                std::vector<Corner> chosen;
                for (const auto& name : playback_corners) {
                    auto found = std::find_if(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == name; });
                    if (found != corners.end()) {
                        chosen.push_back(*found);
                        continue;
                    }
                    // any other corner is one that `idle-nadir corner` wrote from the model
                    auto parsed = parse_corner_name(name);
                    if (!parsed)
                        throw std::runtime_error(fmt::format("playback: no corner {} in {}, {} or {}, and no name of a "
                                                             "corner written from the model", name, options.corners,
                                                             options.audit_corners, options.model_corners));
                    chosen.push_back(*parsed);
                    from_model.push_back(name);
                }
                corners = chosen;
            }
            auto result = play_back_library(paths, kit, cells, options.netlists, corners, from_model, options.workers);
            std::size_t values = 0, misses = 0;
            for (const auto& file : result.files) {
                values += file.values;
                misses += file.misses.size();
                fmt::print("{}: {} values, worst {:.3f}% at {}, worst {:.3f} of its bound at {}\n", file.file,
                           file.values, 100 * file.worst_fraction, file.worst_what, file.worst_share,
                           file.worst_share_what);
                for (const auto& miss : file.misses) errors.push_back("playback " + miss);
            }
            errors.insert(errors.end(), result.errors.begin(), result.errors.end());
            fmt::print("playback: {} files, {} values, {} misses, {} files not played back\n", result.files.size(),
                       values, misses, result.unplayed);
            fmt::print("{}\n", result.pool);
            return report(errors);
        }

        // the standby job extracts first; a failed extraction leaves the extracted netlist out of this run
        bool extracted = std::find(options.netlists.begin(), options.netlists.end(), "extracted") != options.netlists.end();
        if (*standby && extracted && !extract().empty()) {
            errors.push_back("extraction check: the extracted netlist is left out of this run");
            options.netlists.erase(std::find(options.netlists.begin(), options.netlists.end(), "extracted"));
        }

        if (*standby || *characterise_command) {
            // the audit's shipped corners join the same sessions, and its written corners get capacitance too
            auto start = std::chrono::steady_clock::now();
            auto audit_written = read_corners(options.audit_corners);
            auto shipped = read_shipped(kit.hd_liberty_dir(), read_audit_set(options.audit_set), cells);
            auto audited = audited_corners(shipped, audit_written);
            auto written = merge_corners(corners, audit_written);
            double reading = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            fmt::print("mapped {} shipped corners from {} files in {:.2f} s\n", audited.size(),
                       audited.size() + shipped.twins.size(), reading);

            // the model's grid, midpoints and unseen points join the same sessions
            auto model_plan = read_model_plan(paths);
            ModelSessions model{model_plan.grid.processes, session_points(model_plan),
                                read_model_corners(options.model_corners)};

            start = std::chrono::steady_clock::now();
            auto breakdown = read_corners(options.mechanism_corners);
            auto result = characterise(paths, kit, cells, options.netlists, written, audited, model, breakdown,
                                       options.workers);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            fmt::print("characterised {} cells at {} written and {} audited corners and {} model points in {} sessions, "
                       "{:.1f} s on {} workers\n",
                       cells.size(), written.size(), merge_corners(written, audited).size() - written.size(),
                       model.points.size(), result.sessions, seconds, options.workers);
            fmt::print("{}\n", result.pool);
            errors.insert(errors.end(), result.errors.begin(), result.errors.end());

            // refinement of each model at its midpoints
            if (result.errors.empty()) {
                std::vector<std::string> processes;
                for (const auto& process : processes_of(merge_corners(written, audited)))
                    if (std::count(model.processes.begin(), model.processes.end(), process)) processes.push_back(process);
                start = std::chrono::steady_clock::now();
                auto refined = refine_models(paths, kit, cells, options.netlists, processes, model_plan, options.workers);
                seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                std::size_t added = 0;
                std::sort(refined.records.begin(), refined.records.end(),
                          [](const auto& a, const auto& b) { return a.first < b.first; });
                for (const auto& [name, record] : refined.records)
                    for (const auto& round : record.rounds) {
                        if (round.added_temperatures.empty() && round.added_voltages.empty()) continue;
                        added += round.misses.size();
                        fmt::print("model {} round {}: {} values missed at {} midpoints, added {} C and {} V\n", name,
                                   round.round, round.misses.size(), round.midpoints,
                                   fmt::join(round.added_temperatures, ", "), fmt::join(round.added_voltages, ", "));
                    }
                fmt::print("refined the models in {} sessions, {} missed midpoint values, {:.1f} s on {} workers\n",
                           refined.sessions, added, seconds, options.workers);
                fmt::print("{}\n", refined.pool);
                errors.insert(errors.end(), refined.errors.begin(), refined.errors.end());
            }
        }
        if (*model_command) {
            auto model_plan = read_model_plan(paths);
            auto result = model_report(paths, kit, cells, options.netlists, model_plan,
                                       "idle-nadir report-model --out " + model_file);
            write_text(model_file, result.markdown);
            fmt::print("wrote {}, {} models failing\n", model_file, result.failures.size());
            return report(result.failures);
        }

        if (*corner_command) {
            auto name = model_corner_name(corner_process, corner_temperature, corner_voltage);
            Corner corner{name, corner_process, corner_temperature, corner_voltage};
            kit.require_model_section(corner_process);
            auto model_plan = read_model_plan(paths);
            auto capacitance = capacitance_at(paths, kit, cells, options.netlists, corner, options.workers);
            fmt::print("capacitance at {}: {} sessions\n{}\n", name, capacitance.sessions, capacitance.pool);
            errors.insert(errors.end(), capacitance.errors.begin(), capacitance.errors.end());
            auto command = fmt::format("idle-nadir corner --process {} --temperature {:g} --voltage {:g}", corner_process,
                                       corner_temperature, corner_voltage);
            for (const auto& netlist : options.netlists) {
                auto result = write_standby_liberty(paths, kit, cells, netlist, {corner}, command, &model_plan);
                fmt::print("wrote {} Liberty files under {}\n", result.written.size(),
                           (paths.libraries() / netlist / name).string());
                errors.insert(errors.end(), result.errors.begin(), result.errors.end());
            }
            if (ModelRange{}.extrapolated(corner_temperature, corner_voltage))
                fmt::print("{} lies outside the model's grid of -40 to 125 C and 1.40 to 1.95 V, so its leakage is "
                           "extrapolated\n", name);
            return report(errors);
        }

        if (*standby || *write_command) {
            auto command = *standby ? "idle-nadir standby" : "idle-nadir write-liberty";
            // the standby corners and the model's corners off the grid, all from the model
            auto model_plan = read_model_plan(paths);
            corners = merge_corners(corners, read_model_corners(options.model_corners));
            for (const auto& netlist : options.netlists) {
                auto result = write_standby_liberty(paths, kit, cells, netlist, corners, command, &model_plan);
                fmt::print("wrote {} Liberty files under {}\n", result.written.size(),
                           (paths.libraries() / netlist).string());
                errors.insert(errors.end(), result.errors.begin(), result.errors.end());
            }
        }
        return report(errors);
    } catch (const std::exception& error) {
        fmt::print(stderr, "idle-nadir: {}\n", error.what());
        return 2;
    }
}
