// Device sessions: one transistor of one flavour and process over the fit grid
#pragma once

#include "device/device.h"
#include "leakage/measure.h"
#include "sim/messages.h"

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

// config/devices.toml with the grid of config/grid.toml
struct DeviceConfig {
    std::vector<Flavour> flavours;
    std::vector<std::string> processes;
    std::vector<double> temperatures;   // Celsius, ascending
    std::vector<double> voltages;       // volts, ascending
    double gmin = 0.0;
    double floor_factor = 0.0;
    double sweep_drain = 0.0;
    double drive_step = 0.0;
    double drive_stop = 0.0;
};

// Throws on a missing or garbled file, an unknown key, a flavour named twice, a polarity other than nmos or
// pmos, a size, gmin, floor or step that is not above 0, a grid list that is empty or not strictly ascending,
// a sweep drain voltage that is not a grid voltage, and a flavour without three junctions whose perimeter
// exceeds their width, whose solve pair is singular or whose check junction shares a width with the pair.
DeviceConfig read_device_config(const std::filesystem::path& devices_file, const std::filesystem::path& grid_file);

// The gate drives of the sweep, 0 to drive_stop in drive_step, each computed from its index
std::vector<double> sweep_drives(const DeviceConfig& config);

// The BSIM4 instance of a flavour inside XDEVICE, or inside another instance of the deck, as ngspice's
// `show` names it
std::string device_instance(const std::string& flavour, const std::string& instance = "XDEVICE");

// An off point's instance currents must add up to its bulk terminal current within this many amperes per volt
// of supply, as the leakage points' current sum does
constexpr double part_tolerance = 1e-14;

// One session
struct DevicePlan {
    Flavour flavour;
    std::string process;
    std::string models;                 // as the deck names it, through $PDK_ROOT
    double gmin = 0.0;
    std::vector<double> temperatures;
    std::vector<double> voltages;
    double sweep_drain = 0.0;
    std::vector<double> drives;
    std::vector<DrawnSize> drawn;       // a unit instance each, as the cells draw them

    std::size_t point_count() const { return temperatures.size() * (voltages.size() + drives.size()); }
};

// `drawn` is the flavour's entry of drawn_sizes(), empty where the cells draw no such device
DevicePlan plan_device(const DeviceConfig& config, const Flavour& flavour, const std::string& process,
                       const std::string& models, const std::vector<DrawnSize>& drawn);

// Fills templates/device.sp. Throws on a flavour or process that is not a plain word, an empty list,
// a size, junction, gmin or supply that is not above 0, or a drive outside 0 to the sweep's drain voltage.
std::string render_device_deck(const std::string& template_text, const DevicePlan& plan);

// Every planned row once, in plan order, with finite currents, and each off row followed at once by its unit
// row. A line that no pattern knows, a convergence message, a point without an operating point, a row out of
// order or with other voltages, an off point whose instance currents do not add up to its bulk current, a
// missing or garbled unit row, or a missing end fails the session, naming the point.
DeviceMeasurement parse_device_output(const std::string& output, const DevicePlan& plan,
                                      const std::vector<MessagePattern>& patterns);

// Renders the plan's deck, runs it as device_FLAVOUR_PROCESS.sp and parses its output. The unit terms are
// left for unit_terms().
DeviceMeasurement measure_device(const DevicePlan& plan, const std::string& template_text,
                                 const std::vector<MessagePattern>& patterns, const SessionRunner& runner);

// STORE/devices/FLAVOUR/PROCESS.json
std::filesystem::path device_store_file(const std::filesystem::path& store, const std::string& flavour,
                                        const std::string& process);

// Throws unless the measurement holds one unit point per off point
void save_device_measurement(const std::filesystem::path& file, const DeviceMeasurement& measurement);

// Throws on a missing or garbled file, and on unit parts or unit terms that miss their off points in count
DeviceMeasurement load_device_measurement(const std::filesystem::path& file);

}  // namespace idle_nadir
