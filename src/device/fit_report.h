// The device fit report, doc/fits.md, with its CSV and residual plots
#pragma once

#include "device/fits.h"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace idle_nadir {

// The unit terms of one flavour and process, as its store file holds them
struct FittedUnits {
    Flavour flavour;                    // with its three junctions
    std::vector<DrawnSize> drawn;       // empty where the cells draw no such device
    std::vector<UnitPoint> points;      // every off point of the grid
};

// One flavour and process as the report sees it
struct FittedFlavour {
    std::string flavour;
    std::string process;
    std::string simulator;              // of its session, e.g. "ngspice-45"
    std::string finished_utc;           // when its store file was written
    std::optional<DeviceFit> fit;       // empty when the session or the fit failed
    std::string failure;                // the reason, when it failed
    std::optional<FittedUnits> units{};  // empty when the session failed
    std::string units_failure{};        // a check junction that missed, with both currents
};

// The reference paper's 70 nm values (sections 4.1 to 4.3 and table 1). The report prints them beside
// ours and compares our worst errors with them, and no fit reads them.
struct PaperValues {
    double n = 1.598;
    double doubling_nmos = 19.0;        // kelvin
    double doubling_pmos = 16.0;
    double thermal_error_nmos = 0.02;   // fT's error between the two temperatures below
    double thermal_error_pmos = 0.13;
    double thermal_low = 300.0;         // kelvin
    double thermal_high = 400.0;
    double voltage_error = 0.01;        // fV's separation error stays under this
    double alpha = 188.5;               // K/V, about
    double beta = 8460.0;               // K^2/V^2, about
};

// The one set of paper values, as above
const PaperValues& paper_values();

// doc/fits.md as Markdown, with the plots linked under plot_folder, relative to the report. Failed
// entries are listed with their reasons and the others reported in full. Throws on an empty list, an
// entry with neither a fit nor a failure or with both, a flavour and process given twice, a fit that
// names another flavour or process, a fit whose errors or reference points are missing or not finite, unit
// terms of another flavour, without a point at V* or with a value that is not finite, and a unit failure
// without unit terms.
std::string fit_report(const std::vector<FittedFlavour>& entries, const FitRules& rules,
                       const std::string& command, const std::string& plot_folder);

// Every figure of every fitted flavour and process as CSV, one row per figure, for build/fits/fits.csv.
// Columns are flavour, process, figure, temperature (C), voltage (V), value and unit, with the
// temperature and voltage empty where a figure has none. A channel current at or under the floor is given as
// its bound, under the figure channel_at_reference_under, and so is a unit current, under its figure's name
// with _under after it. The unit terms follow the fits at V*. Throws as fit_report does.
std::string fits_csv(const std::vector<FittedFlavour>& entries, const FitRules& rules);

// Writes thermal_FLAVOUR.png (fT's error over temperature, a line per process) and voltage_FLAVOUR.png
// (fV's error over supply, a panel per process and a line per temperature) for every flavour with at
// least one fit, and unit_FLAVOUR.png (the unit terms at V* over temperature, a panel per process) for every
// flavour with unit terms, in folder, each beside its script and data file. Reads fit_thermal.gp,
// fit_voltage.gp and fit_units.gp from templates. Returns the PNGs in flavour order. Throws as fit_report
// does, on a missing template, and as run_gnuplot does.
std::vector<std::filesystem::path> plot_fits(const std::vector<FittedFlavour>& entries,
                                             const std::filesystem::path& folder,
                                             const std::filesystem::path& templates, const FitRules& rules);

}  // namespace idle_nadir
