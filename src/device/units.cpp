#include "device/units.h"

#include "netlist/subckt.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace idle_nadir {

namespace {

const std::string device_prefix = "sky130_fd_pr__";

double whole_nanometres(double micron) { return std::round(micron * 1000.0) / 1000.0; }

std::string geometry_text(const JunctionGeometry& geometry) {
    return fmt::format("W {:g} um, A {:g} um^2, P {:g} um", geometry.width_um, geometry.area_um2, geometry.perimeter_um);
}

bool finite(double value) { return std::isfinite(value); }

}  // namespace

std::map<std::string, std::vector<DrawnSize>> drawn_sizes(const std::filesystem::path& netlist,
                                                          const std::vector<std::string>& cells) {
    std::map<std::string, std::vector<DrawnSize>> sizes;
    for (const auto& cell : cells) {
        for (const auto& device : read_subckt(netlist, cell).devices) {
            if (device.model.rfind(device_prefix, 0) != 0)
                throw std::runtime_error(fmt::format("{}: device {} of {} is a {}, not a {} device", netlist.string(),
                                                     device.name, cell, device.model, device_prefix));
            if (!(device.width_um > 0) || !(device.length_um > 0) || !finite(device.width_um) || !finite(device.length_um))
                throw std::runtime_error(fmt::format("{}: device {} of {} has no width and length above 0",
                                                     netlist.string(), device.name, cell));
            DrawnSize size{whole_nanometres(device.width_um), whole_nanometres(device.length_um)};
            auto& list = sizes[device.model.substr(device_prefix.size())];
            if (std::none_of(list.begin(), list.end(), [&](const DrawnSize& known) {
                    return known.width_um == size.width_um && known.length_um == size.length_um;
                }))
                list.push_back(size);
        }
    }
    for (auto& [flavour, list] : sizes)
        std::sort(list.begin(), list.end(), [](const DrawnSize& left, const DrawnSize& right) {
            return std::make_pair(left.width_um, left.length_um) < std::make_pair(right.width_um, right.length_um);
        });
    return sizes;
}

double relative_determinant(const JunctionGeometry& first, const JunctionGeometry& second) {
    double determinant = first.area_um2 * second.sidewall_um() - second.area_um2 * first.sidewall_um();
    double lengths = std::hypot(first.area_um2, first.sidewall_um()) * std::hypot(second.area_um2, second.sidewall_um());
    return std::fabs(determinant) / lengths;
}

void check_junction_pair(const JunctionGeometry& first, const JunctionGeometry& second) {
    for (const auto* geometry : {&first, &second})
        if (!finite(geometry->area_um2) || !finite(geometry->sidewall_um()) || !(geometry->area_um2 > 0) ||
            !(geometry->sidewall_um() > 0))
            throw std::runtime_error(fmt::format("junction of {} has no area or no sidewall above 0", geometry_text(*geometry)));
    double determinant = relative_determinant(first, second);
    if (!(determinant >= least_junction_determinant))
        throw std::runtime_error(fmt::format("the junctions of {} and of {} are singular for the area and sidewall solve "
                                             "(relative determinant {:.3g}, under {:g})",
                                             geometry_text(first), geometry_text(second), determinant,
                                             least_junction_determinant));
}

JunctionUnits solve_junctions(const JunctionGeometry& first, double first_current, const JunctionGeometry& second,
                              double second_current) {
    check_junction_pair(first, second);
    if (!finite(first_current) || !finite(second_current))
        throw std::runtime_error("junction solve of a current that is not finite");

    // Cramer's rule on [A1 S1; A2 S2] [Ja; Jsw] = [I1; I2]
    double determinant = first.area_um2 * second.sidewall_um() - second.area_um2 * first.sidewall_um();
    JunctionUnits units;
    units.area = (first_current * second.sidewall_um() - second_current * first.sidewall_um()) / determinant;
    units.sidewall = (first.area_um2 * second_current - second.area_um2 * first_current) / determinant;
    return units;
}

double junction_current(const JunctionUnits& units, const JunctionGeometry& geometry) {
    return units.area * geometry.area_um2 + units.sidewall * geometry.sidewall_um();
}

bool above_unit_floor(const FitRules& rules, double current, double voltage) {
    return current > channel_floor(rules, voltage);
}

bool check_within(double predicted, double simulated) {
    if (!finite(predicted) || !finite(simulated)) throw std::runtime_error("junction check of a value that is not finite");
    if (!(simulated > 0))
        throw std::runtime_error(fmt::format("junction check against a simulated current of {:g} A", simulated));
    return std::fabs(predicted / simulated - 1.0) <= junction_check_tolerance;
}

std::vector<UnitPoint> unit_terms(const DeviceMeasurement& measurement, const FitRules& rules) {
    const auto& flavour = measurement.flavour;
    auto fail = [&](const std::string& why) {
        return std::runtime_error(fmt::format("unit terms of {} {}: {}", flavour.name, measurement.process, why));
    };
    if (measurement.gmin != rules.gmin)
        throw fail(fmt::format("the session solved at gmin {:g} S, and the floor assumes {:g} S", measurement.gmin,
                               rules.gmin));
    const auto& solve_first = flavour.junctions[0];
    const auto& solve_second = flavour.junctions[1];
    const auto& check = flavour.junctions[2];
    try {
        check_junction_pair(solve_first, solve_second);
    } catch (const std::exception& error) {
        throw fail(error.what());
    }

    std::vector<UnitPoint> points;
    const std::size_t sizes = measurement.drawn.size();
    for (const auto& off : measurement.off) {
        auto where = fmt::format("off point at {:g} C and {:g} V", off.temperature, off.voltage);
        if (off.units.size() != sizes + 3)
            throw fail(fmt::format("the {} has {} unit instances, where {} drawn sizes and 3 junctions are planned", where,
                                   off.units.size(), sizes));

        UnitPoint point;
        point.temperature = off.temperature;
        point.voltage = off.voltage;
        for (std::size_t i = 0; i < sizes; ++i) point.gidl.push_back(off.units[i].gidl);
        point.undrawn_junction = -off.parts.drain_junction;
        for (std::size_t i = 0; i < 3; ++i) point.junctions[i] = -off.units[sizes + i].drain_junction;

        std::vector<double> values(point.gidl);
        values.insert(values.end(), {point.temperature, point.voltage, point.undrawn_junction});
        values.insert(values.end(), point.junctions.begin(), point.junctions.end());
        if (!std::all_of(values.begin(), values.end(), finite))
            throw fail(fmt::format("the {} has a unit current that is not finite", where));

        // Ja and Jsw, each junction current less its gmin conductance's share, gmin times the junction voltage
        point.solved = above_unit_floor(rules, point.junctions[0], off.voltage) &&
                       above_unit_floor(rules, point.junctions[1], off.voltage);
        if (point.solved) {
            const double gmin_share = measurement.gmin * off.voltage;
            auto units = solve_junctions(solve_first, point.junctions[0] - gmin_share, solve_second,
                                         point.junctions[1] - gmin_share);
            point.area_current = units.area;
            point.sidewall_current = units.sidewall;
            point.predicted_check = junction_current(units, check) + gmin_share;
            point.judged = above_unit_floor(rules, point.junctions[2], off.voltage);
        }
        points.push_back(point);
    }
    return points;
}

const UnitPoint* worst_check(const std::vector<UnitPoint>& points) {
    const UnitPoint* worst = nullptr;
    for (const auto& point : points)
        if (point.judged && (!worst || std::fabs(point.check_ratio() - 1.0) > std::fabs(worst->check_ratio() - 1.0)))
            worst = &point;
    return worst;
}

void check_unit_terms(const std::vector<UnitPoint>& points, const std::string& flavour, const std::string& process) {
    bool judged = false;
    for (const auto& point : points) {
        if (!point.judged) continue;
        judged = true;
        if (!check_within(point.predicted_check, point.junctions[2]))
            throw std::runtime_error(fmt::format(
                "unit terms of {} {}: at {:g} C and {:g} V the check junction's current from Ja and Jsw is {:.6e} A and "
                "its simulated current {:.6e} A, {:+.2f}%, more than {:g}% apart",
                flavour, process, point.temperature, point.voltage, point.predicted_check, point.junctions[2],
                100.0 * (point.check_ratio() - 1.0), 100.0 * junction_check_tolerance));
    }
    if (!judged)
        throw std::runtime_error(fmt::format("unit terms of {} {}: no point has its solve and check currents above the "
                                             "floor, so the check junction cannot be judged",
                                             flavour, process));
}

}  // namespace idle_nadir
