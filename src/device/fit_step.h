// Device sessions on the pool, the fits of every flavour and process, and the hand check of n
#pragma once

#include "device/fit_report.h"
#include "device/fits.h"
#include "device/session.h"
#include "kit/kit.h"
#include "standby/characterise.h"

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

// The fit rules of the device configuration: its gmin and floor, the rest as the plan defines them
FitRules fit_rules(const DeviceConfig& config);

struct DeviceFitsRun {
    std::vector<FittedFlavour> entries;   // flavour order, each at every process in grid order
    std::vector<std::string> errors;      // failed sessions and fits, by flavour and process
    int sessions = 0;
    std::string pool;
};

// One session per flavour and process on the pool, through the result cache, each saved to the store and
// fitted. A failed session or fit fails its own entry, and the others still run.
DeviceFitsRun run_device_fits(const ProjectPaths& paths, const Kit& kit, const DeviceConfig& config,
                              unsigned workers = 2);

// Hand values of n and the doubling temperature, with the points they were worked from
struct HandCheck {
    std::string flavour;
    std::string process;
    double slope_temperature = 0.0;
    double slope_drain = 0.0;
    double thermal_voltage = 0.0;
    double drive_low = 0.0, channel_low = 0.0;
    double drive_high = 0.0, channel_high = 0.0;
    double n = 0.0;
    double doubling_voltage = 0.0;
    double temperature_low = 0.0, doubling_channel_low = 0.0;
    double temperature_high = 0.0, doubling_channel_high = 0.0;
    double doubling = 0.0;
};

// Throws on a missing or garbled file, an unknown key, or a value that is not finite and above 0
HandCheck read_hand_check(const std::filesystem::path& file);

// Each stated value against its own working from the stated points may differ by this share of the working
constexpr double hand_working_tolerance = 1e-4;

// Works VT, n and the doubling temperature again from the points that the file states, and throws with both
// numbers where a stated value differs from its working by more than hand_working_tolerance of it
void check_hand_working(const HandCheck& hand);

struct HandComparison {
    double n_fitted = 0.0;
    double n_hand = 0.0;
    double doubling_fitted = 0.0;
    double doubling_hand = 0.0;
    double n_ratio() const { return n_fitted / n_hand; }
    double doubling_ratio() const { return doubling_fitted / doubling_hand; }
};

// Throws unless the doubling is worked from the fit's own temperatures and supply, and each point that the
// hand values were worked from is in the measurement to the five digits that the case gives. A case that
// fails here belongs to another run.
void check_hand_points(const HandCheck& hand, const DeviceMeasurement& measurement, const FitRules& rules = {});

// The fitted n at the slope's temperature and the fitted doubling temperature of the measurement, beside
// the hand values, after check_hand_working and check_hand_points. Each figure is fitted as fit_device fits it, from its own
// points alone.
HandComparison compare_with_hand(const HandCheck& hand, const DeviceMeasurement& measurement, const FitRules& rules);

}  // namespace idle_nadir
