// Device sessions, their store and the hand check of the fits
#include "device/fit_step.h"
#include "device/fits.h"
#include "device/session.h"
#include "device/units.h"
#include "kit/kit.h"
#include "sim/ngspice.h"
#include "sim/text.h"
#include "test_support.h"

#include <gtest/gtest.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace idle_nadir {
namespace {

using testing::cases;
using testing::run_folder;
using testing::source_dir;

DeviceConfig project_config() {
    return read_device_config(source_dir() / "config/devices.toml", source_dir() / "config/grid.toml");
}

// The sizes that the standby cells draw, by flavour
const std::map<std::string, std::vector<DrawnSize>>& project_sizes() {
    static const auto sizes = drawn_sizes(open_kit("sky130").hd_netlist(), read_cell_list(source_dir() / "config/cells.toml"));
    return sizes;
}

// The plan of the canned session, as make_cases.py renders it
DevicePlan small_plan() {
    auto config = project_config();
    DevicePlan plan = plan_device(config, config.flavours[1], "tt", "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
                                  project_sizes().at("pfet_01v8_hvt"));
    plan.temperatures = {25, 50};
    plan.voltages = {1.6, 1.8};
    plan.drives = {0, 0.3, 0.6};
    return plan;
}

std::string canned_output() { return read_text(cases() / "device/session_pfet_01v8_hvt_tt.out"); }

// The text with its first line that starts with `starting` replaced by `with`, or dropped when `with` is
// empty, and kept after it as well when twice is set
std::string replace_line(const std::string& text, const std::string& starting, const std::string& with,
                         bool twice = false) {
    std::istringstream in(text);
    std::string result;
    bool done = false;
    for (std::string line; std::getline(in, line);) {
        if (!done && line.rfind(starting, 0) == 0) {
            done = true;
            if (!with.empty()) result += with + "\n";
            if (twice) result += line + "\n";
            continue;
        }
        result += line + "\n";
    }
    if (!done) throw std::logic_error("no line starts with " + starting);
    return result;
}

// The line after the first line that starts with `starting`, the unit row of an off row
std::string unit_row_after(const std::string& text, const std::string& starting) {
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        if (line.rfind(starting, 0) == 0 && std::getline(in, line)) return line;
    throw std::logic_error("no line after " + starting);
}

std::string parse_error(const std::string& output) {
    try {
        parse_device_output(output, small_plan(), testing::patterns());
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// Rows of a committed CSV by column name
std::vector<std::map<std::string, double>> read_csv(const std::filesystem::path& file) {
    std::istringstream in(read_text(file));
    std::string line;
    std::getline(in, line);
    std::vector<std::string> names;
    std::stringstream header(line);
    for (std::string name; std::getline(header, name, ',');) names.push_back(name);
    std::vector<std::map<std::string, double>> rows;
    while (std::getline(in, line)) {
        std::stringstream fields(line);
        std::map<std::string, double> row;
        std::size_t i = 0;
        for (std::string field; std::getline(fields, field, ',') && i < names.size(); ++i) {
            double value = 0;
            if (!parse_number(field, value)) throw std::runtime_error(file.string() + ": garbled field " + field);
            row[names[i]] = value;
        }
        if (i != names.size()) throw std::runtime_error(file.string() + ": short row " + line);
        rows.push_back(row);
    }
    return rows;
}

TerminalCurrents currents_of(const std::map<std::string, double>& row) {
    return {row.at("drain"), row.at("gate"), row.at("source"), row.at("bulk")};
}

// The committed points of nfet_01v8 at tt as a measurement: every off point and the 25 C sweep
DeviceMeasurement committed_measurement() {
    DeviceMeasurement measurement;
    measurement.flavour = project_config().flavours[0];
    measurement.process = "tt";
    measurement.gmin = 1e-18;
    for (const auto& row : read_csv(cases() / "device/nfet_01v8_tt_off.csv"))
        measurement.off.push_back({row.at("temperature"), row.at("voltage"), currents_of(row), {}});
    for (const auto& row : read_csv(cases() / "device/nfet_01v8_tt_sweep_25C.csv"))
        measurement.sweep.push_back({row.at("temperature"), row.at("drain_voltage"), row.at("gate_drive"), currents_of(row)});
    return measurement;
}

// configuration

TEST(DeviceConfigTest, ProjectConfigurationHoldsTheFourFlavoursAndTheGrid) {
    auto config = project_config();
    const auto& junctions = config.flavours[0].junctions;
    EXPECT_DOUBLE_EQ(junctions[0].area_um2, 0.26);
    EXPECT_DOUBLE_EQ(junctions[1].perimeter_um, 4.0);
    EXPECT_DOUBLE_EQ(junctions[2].width_um, 0.42);
    for (const auto& flavour : config.flavours)
        EXPECT_GE(relative_determinant(flavour.junctions[0], flavour.junctions[1]), least_junction_determinant) << flavour.name;
    ASSERT_EQ(config.flavours.size(), 4u);
    EXPECT_EQ(config.flavours[1].name, "pfet_01v8_hvt");
    EXPECT_EQ(config.flavours[1].polarity, Polarity::pmos);
    EXPECT_DOUBLE_EQ(config.flavours[2].width_um, 0.36);
    EXPECT_EQ(config.temperatures.size(), 8u);
    EXPECT_EQ(config.voltages.size(), 6u);
    auto drives = sweep_drives(config);
    ASSERT_EQ(drives.size(), 121u);
    EXPECT_DOUBLE_EQ(drives.front(), 0.0);
    EXPECT_DOUBLE_EQ(drives[37], 0.37);
    EXPECT_DOUBLE_EQ(drives.back(), 1.2);
}

TEST(DeviceConfigTest, GarbledConfigurationsFail) {
    auto folder = run_folder();
    auto devices = read_text(source_dir() / "config/devices.toml");
    auto grid = read_text(source_dir() / "config/grid.toml");
    auto fails = [&](const std::string& devices_text, const std::string& grid_text, const std::string& says) {
        write_text(folder / "devices.toml", devices_text);
        write_text(folder / "grid.toml", grid_text);
        try {
            read_device_config(folder / "devices.toml", folder / "grid.toml");
        } catch (const std::exception& error) {
            EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << error.what();
            return;
        }
        ADD_FAILURE() << "no error for " << says;
    };
    auto replaced = [](std::string text, const std::string& from, const std::string& to) {
        auto at = text.find(from);
        if (at == std::string::npos) throw std::logic_error("no " + from);
        return text.replace(at, from.size(), to);
    };

    fails(replaced(devices, "polarity = \"pmos\"", "polarity = \"cmos\""), grid, "polarity");
    fails(replaced(devices, "name = \"pfet_01v8_hvt\"", "name = \"nfet_01v8\""), grid, "named twice");
    fails(replaced(devices, "drive_step = 0.01", "drive_step = 0.01\ndrive_start = 0"), grid, "unknown key");
    fails(replaced(devices, "drain = 1.80", "drain = 1.85"), grid, "not a grid supply");
    fails(replaced(devices, "width = 0.36", "width = 0"), grid, "above 0");
    fails(devices, replaced(grid, "10, 25", "25, 10"), "ascending");
    fails(devices, replaced(grid, "voltages = [1.40", "voltages = [\"1.40\""), "not a number");

    // junctions: one missing, a singular pair, a check of a solve width, no sidewall, an unknown key
    const std::string check = "  { width = 0.42, area = 0.1218, perimeter = 1.42 },\n";
    fails(replaced(devices, check, ""), grid, "needs 'junctions'");
    fails(replaced(devices, "{ width = 1.0, area = 1.0, perimeter = 4.0 }", "{ width = 1.0, area = 0.52, perimeter = 4.04 }"),
          grid, "singular");
    fails(replaced(devices, check, "  { width = 1.0, area = 0.29, perimeter = 2.58 },\n"), grid, "the width of solve junction 1");
    fails(replaced(devices, check, "  { width = 0.42, area = 0.1218, perimeter = 0.42 },\n"), grid, "perimeter above the width");
    fails(replaced(devices, check, "  { width = 0.42, area = 0.1218, perimeter = 1.42, nf = 2 },\n"), grid, "unknown key");
    EXPECT_THROW(read_device_config(folder / "none.toml", folder / "grid.toml"), std::runtime_error);
}

// deck

TEST(DeviceDeckTest, EachPolarityHasItsOwnTerminalLevels) {
    auto plan = small_plan();
    auto pmos = render_device_deck(read_text(source_dir() / "templates/device.sp"), plan);
    EXPECT_NE(pmos.find("alter VSOURCE dc = supply"), std::string::npos);
    EXPECT_NE(pmos.find("let gate_level = supply - level"), std::string::npos);
    EXPECT_NE(pmos.find("sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"), std::string::npos);

    plan.flavour = project_config().flavours[2];
    plan.drawn = {};
    auto nmos = render_device_deck(read_text(source_dir() / "templates/device.sp"), plan);
    EXPECT_NE(nmos.find("alter VSOURCE dc = 0"), std::string::npos);
    EXPECT_NE(nmos.find("alter VGATE dc = level"), std::string::npos);
    EXPECT_NE(nmos.find("sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15"), std::string::npos);

    // the unit instances on their own sources, biased alike at the off points
    EXPECT_NE(pmos.find("XDRAWN1 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"),
              std::string::npos);
    EXPECT_NE(pmos.find("XDRAWN6 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"),
              std::string::npos);
    EXPECT_NE(pmos.find("XJUNCTION2 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 "
                        "ad=1 as=1 pd=4 ps=4\n"),
              std::string::npos);
    EXPECT_NE(pmos.find("alter VUNIT_GATE dc = gate_level"), std::string::npos);
    EXPECT_NE(pmos.find("let units = vector(54)"), std::string::npos);
    EXPECT_NE(pmos.find("let units[53] = @m.xjunction3.msky130_fd_pr__pfet_01v8_hvt[isub]"), std::string::npos);
    EXPECT_EQ(nmos.find("XDRAWN"), std::string::npos);
    EXPECT_NE(nmos.find("XJUNCTION3 unit_drain unit_gate unit_source unit_bulk sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 "
                        "ad=0.1044 as=0.1044 pd=1.3 ps=1.3\n"),
              std::string::npos);
    EXPECT_NE(nmos.find("alter VUNIT_DRAIN dc = supply"), std::string::npos);
    EXPECT_NE(nmos.find("let units = vector(18)"), std::string::npos);

    // the committed session is this rendering
    EXPECT_EQ(render_device_deck(read_text(source_dir() / "templates/device.sp"), small_plan()),
              read_text(cases() / "device/session_pfet_01v8_hvt_tt.sp"));
}

TEST(DeviceDeckTest, PlansOutsideTheirLimitsFail) {
    auto text = read_text(source_dir() / "templates/device.sp");
    auto plan = small_plan();
    plan.drives = {0, 1.81};
    EXPECT_THROW(render_device_deck(text, plan), std::runtime_error);
    plan = small_plan();
    plan.drives = {-0.01};
    EXPECT_THROW(render_device_deck(text, plan), std::runtime_error);
    plan = small_plan();
    plan.flavour.name = "pfet 01v8";
    EXPECT_THROW(render_device_deck(text, plan), std::runtime_error);
    plan = small_plan();
    plan.voltages = {};
    EXPECT_THROW(render_device_deck(text, plan), std::runtime_error);
    plan = small_plan();
    plan.gmin = 0;
    EXPECT_THROW(render_device_deck(text, plan), std::runtime_error);
    plan = small_plan();
    plan.drawn[2].width_um = 0;
    EXPECT_THROW(render_device_deck(text, plan), std::runtime_error);
    plan = small_plan();
    plan.flavour.junctions[1].perimeter_um = plan.flavour.junctions[1].width_um;
    EXPECT_THROW(render_device_deck(text, plan), std::runtime_error);
}

// output

TEST(DeviceOutputTest, CannedSessionGivesPositiveCurrentsThatAddUp) {
    auto measurement = parse_device_output(canned_output(), small_plan(), testing::patterns());
    ASSERT_EQ(measurement.off.size(), 4u);
    ASSERT_EQ(measurement.sweep.size(), 6u);
    for (const auto& point : measurement.off) {
        EXPECT_GT(point.current.channel(), 0);
        EXPECT_GT(point.current.bulk, 0);
        EXPECT_NEAR(point.current.drain, point.current.source + point.current.bulk, 1e-4 * point.current.drain);
    }

    // pfet_01v8_hvt at 25 C leaks mostly into its n-well (design review F2)
    const auto& cold = measurement.off[1];
    ASSERT_DOUBLE_EQ(cold.temperature, 25);
    ASSERT_DOUBLE_EQ(cold.voltage, 1.8);
    EXPECT_GT(cold.current.bulk, 100 * cold.current.channel());

    // the sweep's first point is the off device at the sweep's drain
    EXPECT_DOUBLE_EQ(measurement.sweep[0].gate_drive, 0);
    EXPECT_DOUBLE_EQ(measurement.sweep[0].current.channel(), cold.current.channel());
    EXPECT_GT(measurement.sweep[2].current.channel(), 1000 * measurement.sweep[1].current.channel());
}

// pfet_01v8_hvt at tt, 25 C and 1.80 V: the parts as ngspice prints them, normalised by type
TEST(DeviceOutputTest, InstanceCurrentsAddUpToTheBulkCurrent) {
    auto measurement = parse_device_output(canned_output(), small_plan(), testing::patterns());
    const auto& point = measurement.off[1];
    ASSERT_DOUBLE_EQ(point.temperature, 25);
    ASSERT_DOUBLE_EQ(point.voltage, 1.8);
    EXPECT_NEAR(point.parts.bulk(), point.current.bulk, part_tolerance * 1.8);

    // GIDL flows from the bulk into the drain and the drain junction is reverse-biased
    EXPECT_NEAR(point.parts.gidl, 1.49908e-12, 1e-17);
    EXPECT_NEAR(point.parts.drain_junction, -1.00018e-14, 1e-19);
    EXPECT_NEAR(point.parts.junctions(), 1.00018e-14, 1e-19);
    EXPECT_NEAR(point.parts.channel, point.current.channel(), 1e-3 * point.current.channel());
    EXPECT_GT(point.parts.gate_induced(), 100 * point.parts.junctions());

    // every off point closes
    for (const auto& off : measurement.off)
        EXPECT_NEAR(off.parts.bulk(), off.current.bulk, part_tolerance * off.voltage) << off.temperature;
}

// pfet_01v8_hvt at tt, 25 C and 1.80 V: GIDL of each drawn width, and the drawn junctions (design review M1)
TEST(DeviceOutputTest, UnitRowGivesEveryUnitInstance) {
    auto measurement = parse_device_output(canned_output(), small_plan(), testing::patterns());
    ASSERT_EQ(measurement.drawn.size(), 6u);
    const auto& point = measurement.off[1];
    ASSERT_DOUBLE_EQ(point.temperature, 25);
    ASSERT_DOUBLE_EQ(point.voltage, 1.8);
    ASSERT_EQ(point.units.size(), 9u);
    EXPECT_DOUBLE_EQ(point.units[0].gidl, 2.248617433e-12);
    EXPECT_DOUBLE_EQ(point.units[2].gidl, 1.428224994e-12);
    EXPECT_DOUBLE_EQ(point.units[5].gidl, 1.499078302e-12);
    EXPECT_DOUBLE_EQ(point.units[0].drain_junction, -1.00018e-14);
    EXPECT_DOUBLE_EQ(point.units[6].drain_junction, -6.63512445e-16);
    EXPECT_DOUBLE_EQ(point.units[8].drain_junction, -4.36572276e-16);

    // the 1 um instance is the main device again, to its printed digits
    EXPECT_NEAR(point.units[5].gidl, point.parts.gidl, 1e-5 * point.parts.gidl);
    EXPECT_NEAR(point.units[5].channel, point.parts.channel, 1e-5 * point.parts.channel);
    for (const auto& off : measurement.off) EXPECT_EQ(off.units.size(), 9u) << off.temperature;

    // and the unit terms, with the check junction judged at every point
    auto terms = unit_terms(measurement, fit_rules(project_config()));
    ASSERT_EQ(terms.size(), 4u);
    for (const auto& unit : terms) {
        EXPECT_TRUE(unit.judged) << unit.temperature << " " << unit.voltage;
        EXPECT_NEAR(unit.check_ratio(), 1.0, junction_check_tolerance) << unit.temperature << " " << unit.voltage;
    }
    EXPECT_DOUBLE_EQ(terms[1].gidl[0], 2.248617433e-12);
    EXPECT_DOUBLE_EQ(terms[1].undrawn_junction, 1.00018e-14);
}

TEST(DeviceOutputTest, MissingOrGarbledUnitRowFailsThePoint) {
    auto output = canned_output();
    auto units = unit_row_after(output, "@@off 5 ");

    auto missing = parse_error(replace_line(output, units, ""));
    EXPECT_NE(missing.find("the off point 5 at 50 C and 1.6 V has no unit row after it"), std::string::npos) << missing;

    auto garbled = units;
    garbled.replace(garbled.find("e-"), 2, "x-");
    auto text = parse_error(replace_line(output, units, garbled));
    EXPECT_NE(text.find("the unit row of the off point 5 at 50 C and 1.6 V has a value that does not parse"), std::string::npos)
        << text;

    auto short_row = units;
    short_row.erase(short_row.find('\t'), short_row.find('\t', short_row.find('\t') + 1) - short_row.find('\t'));
    text = parse_error(replace_line(output, units, short_row));
    EXPECT_NE(text.find("has 53 values, where 54 are planned"), std::string::npos) << text;

    auto cut = units.substr(0, units.rfind(')'));
    EXPECT_NE(parse_error(replace_line(output, units, cut)).find("cut short"), std::string::npos);

    // a unit row out of its place, and output that ends before one
    auto twice = parse_error(replace_line(output, units, units, true));
    EXPECT_NE(twice.find("a unit row without its off row"), std::string::npos) << twice;
    auto last = output.substr(0, output.find(unit_row_after(output, "@@off 6 ")));
    EXPECT_NE(parse_error(last).find("output ends before the unit row of the off point 6 at 50 C and 1.8 V"), std::string::npos);
}

TEST(DeviceOutputTest, PartsThatMissTheBulkCurrentFailThePoint) {
    auto output = canned_output();
    auto row = [&](const std::string& starting) {
        std::istringstream in(output);
        for (std::string line; std::getline(in, line);)
            if (line.rfind(starting, 0) == 0) return line;
        throw std::logic_error("no row " + starting);
    };

    // GIDL moved by 1.9e-14 A and by 1.7e-14 A, just past and just inside 1e-14 A times 1.80 V
    auto moved = [&](const std::string& gidl) {
        auto line = row("@@off 1 ");
        auto at = line.find("1.49908E-12");
        if (at == std::string::npos) throw std::logic_error("no GIDL in " + line);
        return replace_line(output, "@@off 1 ", line.replace(at, 11, gidl));
    };
    auto failure = parse_error(moved("1.51808E-12"));
    EXPECT_NE(failure.find("off point 1 at 25 C and 1.8 V"), std::string::npos) << failure;
    EXPECT_NE(failure.find("its parts add up to"), std::string::npos) << failure;
    EXPECT_EQ(parse_error(moved("1.51608E-12")), "");

    // a row without its parts
    auto short_row = row("@@off 5 ");
    short_row.erase(short_row.rfind(' '));
    EXPECT_NE(parse_error(replace_line(output, "@@off 5 ", short_row)).find("wrong count"), std::string::npos);
}

TEST(DeviceOutputTest, BrokenOutputsFailNamingThePoint) {
    auto output = canned_output();
    EXPECT_NE(parse_error(replace_line(output, "@@sweep 3 ", "")).find("sweep point 3"), std::string::npos);
    EXPECT_NE(parse_error(replace_line(output, "@@off 6 ", "@@unsolved 6")).find("off point 6 at 50 C"), std::string::npos);
    EXPECT_NE(parse_error(replace_line(output, "@@sweep 4 ", "Warning: singular matrix")).find("sweep point 4"),
              std::string::npos);
    EXPECT_NE(parse_error(replace_line(output, "@@off 0 ", "Error: no such device")).find("no known pattern"),
              std::string::npos);
    EXPECT_NE(parse_error(replace_line(output, "@@done", "")).find("end marker"), std::string::npos);

    // a garbled value and a row of another point
    auto row = [&](const std::string& starting) {
        std::istringstream in(output);
        for (std::string line; std::getline(in, line);)
            if (line.rfind(starting, 0) == 0) return line;
        throw std::logic_error("no row " + starting);
    };
    auto garbled = row("@@off 5 ");
    garbled.replace(garbled.rfind(' ') + 1, std::string::npos, "1.2.3");
    EXPECT_NE(parse_error(replace_line(output, "@@off 5 ", garbled)).find("does not parse"), std::string::npos);
    auto moved = row("@@off 5 ");
    moved.replace(moved.find(" 50 "), 4, " 25 ");
    EXPECT_NE(parse_error(replace_line(output, "@@off 5 ", moved)).find("another point"), std::string::npos);

    // a row twice, with its unit row and without
    auto twice = row("@@off 1 ");
    auto with_units = twice + "\n" + unit_row_after(output, "@@off 1 ");
    EXPECT_NE(parse_error(replace_line(output, "@@off 1 ", with_units, true)).find("sweep point 2"), std::string::npos);
    EXPECT_NE(parse_error(replace_line(output, "@@off 1 ", twice, true)).find("the off point 1 at 25 C and 1.8 V has no unit row"),
              std::string::npos);
}

// store

TEST(DeviceStoreTest, RoundTripKeepsEveryValue) {
    auto measurement = parse_device_output(canned_output(), small_plan(), testing::patterns());
    measurement.unit_terms = unit_terms(measurement, fit_rules(project_config()));
    measurement.simulator = "ngspice-45";
    measurement.finished_utc = "now";
    auto file = run_folder() / "tt.json";
    save_device_measurement(file, measurement);
    auto loaded = load_device_measurement(file);
    EXPECT_EQ(loaded.flavour.name, "pfet_01v8_hvt");
    EXPECT_EQ(loaded.flavour.polarity, Polarity::pmos);
    ASSERT_EQ(loaded.sweep.size(), measurement.sweep.size());
    EXPECT_EQ(loaded.sweep[4].current.bulk, measurement.sweep[4].current.bulk);
    EXPECT_EQ(loaded.off[3].current.source, measurement.off[3].current.source);

    // the unit instances, the drawn sizes and junctions, and the unit terms
    ASSERT_EQ(loaded.drawn.size(), 6u);
    EXPECT_EQ(loaded.drawn[3].width_um, 0.84);
    EXPECT_EQ(loaded.flavour.junctions[2].area_um2, measurement.flavour.junctions[2].area_um2);
    ASSERT_EQ(loaded.off[1].units.size(), 9u);
    EXPECT_EQ(loaded.off[1].units[7].drain_junction, measurement.off[1].units[7].drain_junction);
    EXPECT_EQ(loaded.off[1].units[0].impact, measurement.off[1].units[0].impact);
    ASSERT_EQ(loaded.unit_terms.size(), measurement.unit_terms.size());
    const auto& kept = loaded.unit_terms[1];
    const auto& made = measurement.unit_terms[1];
    ASSERT_TRUE(made.solved && made.judged);
    EXPECT_EQ(kept.gidl, made.gidl);
    EXPECT_EQ(kept.junctions, made.junctions);
    EXPECT_EQ(kept.undrawn_junction, made.undrawn_junction);
    EXPECT_EQ(kept.area_current, made.area_current);
    EXPECT_EQ(kept.sidewall_current, made.sidewall_current);
    EXPECT_EQ(kept.predicted_check, made.predicted_check);
    EXPECT_TRUE(kept.solved && kept.judged);

    // garbled unit fields
    const auto good = read_text(file);
    auto garbled = [&](const std::string& from, const std::string& to) {
        auto text = good;
        auto at = text.find(from);
        if (at == std::string::npos) throw std::logic_error("no " + from);
        write_text(file, text.replace(at, from.size(), to));
        EXPECT_THROW(load_device_measurement(file), std::runtime_error) << to;
    };
    garbled("\"solved\": true", "\"solved\": \"yes\"");
    garbled("\"area_current\":", "\"area_currents\":");
    garbled("\"undrawn_junction\":", "\"undrawn_junction\": \"a\", \"spare\":");
    garbled("\"units\": [", "\"units\": [{\"id\": 0},");
    garbled("\"drawn\": [", "\"drawn\": [{\"width_um\": 2.0, \"length_um\": 0.15},");
    garbled("\"junctions\": [", "\"junctions\": [1e-15,");

    // a measurement without its unit terms is not stored
    measurement.unit_terms.pop_back();
    EXPECT_THROW(save_device_measurement(file, measurement), std::runtime_error);

    write_text(file, good);
    write_text(file, read_text(file).replace(read_text(file).find("\"pmos\""), 6, "\"cmos\""));
    EXPECT_THROW(load_device_measurement(file), std::runtime_error);
    write_text(file, "{\"flavour\": {}}");
    EXPECT_THROW(load_device_measurement(file), std::runtime_error);
    EXPECT_THROW(load_device_measurement(file.parent_path() / "none.json"), std::runtime_error);
}

// second simulation

// The session's off device at one point against a deck written out in full, with its gate on node 0
TEST(DeviceSecondSimulation, OffCurrentsAgreeWithASecondDeck) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto config = project_config();
    auto plan = plan_device(config, config.flavours[0], "tt", kit.deck_path(kit.models()), {});
    plan.temperatures = {25};
    plan.voltages = {1.8};
    plan.drives = {0};
    auto runner = [&](const std::string& name, const std::string& deck) { return run_ngspice(folder, kit.spinit(), name, deck); };
    auto measurement = measure_device(plan, read_text(source_dir() / "templates/device.sp"), testing::patterns(), runner);
    ASSERT_EQ(measurement.off.size(), 1u);

    auto output = run_ngspice(folder, kit.spinit(), "second.sp", read_text(cases() / "device/second_nfet_01v8_tt_25C.sp"));
    auto current = testing::printed_currents(output);
    ASSERT_EQ(current.size(), 3u) << output;
    const auto& ours = measurement.off[0].current;
    EXPECT_NEAR(ours.channel(), current["vsource"], 1e-3 * current["vsource"]);
    EXPECT_NEAR(ours.bulk, current["vbody"], 1e-3 * current["vbody"]);
    EXPECT_NEAR(ours.drain, -current["vsupply"], 1e-3 * -current["vsupply"]);
}

// instance currents at two widths

// The parts of one off point of a flavour at a width, from a session of our deck
DeviceParts parts_at(const std::string& flavour_name, double width, double temperature, const std::string& folder_name) {
    auto kit = open_kit("sky130");
    auto folder = run_folder() / folder_name;
    std::filesystem::create_directories(folder);
    auto config = project_config();
    auto flavour = *std::find_if(config.flavours.begin(), config.flavours.end(),
                                 [&](const Flavour& item) { return item.name == flavour_name; });
    flavour.width_um = width;
    auto plan = plan_device(config, flavour, "tt", kit.deck_path(kit.models()), {});
    plan.temperatures = {temperature};
    plan.voltages = {1.8};
    plan.drives = {0};
    auto runner = [&](const std::string& name, const std::string& deck) { return run_ngspice(folder, kit.spinit(), name, deck); };
    auto measurement = measure_device(plan, read_text(source_dir() / "templates/device.sp"), testing::patterns(), runner);
    if (measurement.off.size() != 1) throw std::logic_error("one off point expected");
    return measurement.off[0].parts;
}

// With no junction geometry, as in the kit's plain netlist, ngspice gives each junction a fixed current
// (design review J1)
TEST(DeviceParts, UndrawnJunctionDoesNotScaleWithWidth) {
    auto narrow = parts_at("nfet_01v8", 0.42, 125, "narrow");
    auto wide = parts_at("nfet_01v8", 2.0, 125, "wide");
    EXPECT_NEAR(narrow.junctions(), 1.00018e-14, 1e-18);
    EXPECT_NEAR(wide.junctions(), narrow.junctions(), 1e-4 * narrow.junctions());
    EXPECT_GT(wide.channel, 3 * narrow.channel);
    EXPECT_EQ(narrow.gidl, 0.0);
}

// GIDL is binned by width, so it is no current per micron (design review M1)
TEST(DeviceParts, GidlIsNoCurrentPerMicron) {
    auto narrow = parts_at("pfet_01v8_hvt", 0.42, 25, "narrow");
    auto wide = parts_at("pfet_01v8_hvt", 2.0, 25, "wide");
    EXPECT_NEAR(narrow.gidl, 2.249e-12, 2e-15);
    EXPECT_NEAR(wide.gidl, 1.241e-12, 2e-15);
    EXPECT_GT(narrow.gidl / 0.42, 4 * wide.gidl / 2.0);
    EXPECT_NEAR(wide.junctions(), narrow.junctions(), 1e-4 * narrow.junctions());
}

// The unit instances of a session of our deck: GIDL of the drawn widths, the undrawn junction, and the solve
// and its check at another width
TEST(DeviceUnits, SessionMeasuresGidlByWidthAndTheJunctionUnits) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto config = project_config();
    auto plan = plan_device(config, config.flavours[1], "tt", kit.deck_path(kit.models()), project_sizes().at("pfet_01v8_hvt"));
    plan.temperatures = {25, 125};
    plan.voltages = {1.8};
    plan.drives = {0};
    auto runner = [&](const std::string& name, const std::string& deck) { return run_ngspice(folder, kit.spinit(), name, deck); };
    auto measurement = measure_device(plan, read_text(source_dir() / "templates/device.sp"), testing::patterns(), runner);
    auto terms = unit_terms(measurement, fit_rules(config));
    ASSERT_EQ(terms.size(), 2u);

    // at 0.42, 0.64 and 1 um (design review M1), and flat in temperature
    const auto& room = terms[0];
    EXPECT_NEAR(room.gidl[0], 2.249e-12, 1e-15);
    EXPECT_NEAR(room.gidl[2], 1.428e-12, 1e-15);
    EXPECT_NEAR(room.gidl[5], 1.499e-12, 1e-15);
    for (std::size_t i = 0; i < room.gidl.size(); ++i) EXPECT_NEAR(terms[1].gidl[i], room.gidl[i], 1e-6 * room.gidl[i]);
    EXPECT_DOUBLE_EQ(room.undrawn_junction, 1.00018e-14);
    EXPECT_DOUBLE_EQ(terms[1].undrawn_junction, 1.00018e-14);

    // the drawn junctions grow with temperature, and the check junction follows the pair at both points
    EXPECT_GT(terms[1].junctions[0], 1e4 * room.junctions[0]);
    for (const auto& point : terms) {
        ASSERT_TRUE(point.judged) << point.temperature;
        EXPECT_GT(point.area_current, 0) << point.temperature;
        EXPECT_GT(point.sidewall_current, 0) << point.temperature;
        EXPECT_NEAR(point.check_ratio(), 1.0, junction_check_tolerance) << point.temperature;
    }
    EXPECT_NO_THROW(check_unit_terms(terms, "pfet_01v8_hvt", "tt"));
}

// hand check

TEST(DeviceHandCheck, FittedSlopeFactorMatchesTheHandValue) {
    auto hand = read_hand_check(cases() / "device/hand_check.toml");
    auto measurement = committed_measurement();
    auto rules = fit_rules(project_config());
    auto slope = fit_slope(measurement.sweep, measurement.flavour, rules);
    EXPECT_DOUBLE_EQ(slope.temperature, hand.slope_temperature);
    EXPECT_NEAR(slope.n / hand.n, 1.0, 0.05);

    // the hand value's own thermal voltage
    EXPECT_NEAR(thermal_voltage(kelvin(hand.slope_temperature)) / hand.thermal_voltage, 1.0, 1e-5);
}

TEST(DeviceHandCheck, DoublingTemperatureMatchesTheHandValueInBothOrders) {
    auto hand = read_hand_check(cases() / "device/hand_check.toml");
    auto measurement = committed_measurement();
    double low = 0, high = 0;
    for (const auto& point : measurement.off) {
        if (point.voltage != hand.doubling_voltage) continue;
        if (point.temperature == hand.temperature_low) low = point.current.channel();
        if (point.temperature == hand.temperature_high) high = point.current.channel();
    }
    ASSERT_GT(low, 0);
    ASSERT_GT(high, low);
    auto forward = doubling_temperature(hand.temperature_low, low, hand.temperature_high, high);
    auto backward = doubling_temperature(hand.temperature_high, high, hand.temperature_low, low);
    EXPECT_NEAR(forward / hand.doubling, 1.0, 0.05);
    EXPECT_DOUBLE_EQ(forward, backward);

    // the drain current, which carries the bulk current too, gives another answer for pfet_01v8_hvt but
    // agrees here, since nfet_01v8's bulk current is a twentieth of its channel at 25 C
    EXPECT_LT(low / 10, high / 10);
}

// The figures that check-fits prints for signoff's specification rows
TEST(DeviceHandCheck, ComparisonGivesBothRatiosNearOne) {
    auto hand = read_hand_check(cases() / "device/hand_check.toml");
    auto comparison = compare_with_hand(hand, committed_measurement(), fit_rules(project_config()));
    EXPECT_NEAR(comparison.n_ratio(), 1.0, 0.05);
    EXPECT_NEAR(comparison.doubling_ratio(), 1.0, 0.05);
    EXPECT_DOUBLE_EQ(comparison.n_hand, 1.5337);
    EXPECT_DOUBLE_EQ(comparison.doubling_hand, 10.725);
}

// fV and fT at one point each, against hand calculations from the committed currents
TEST(DeviceHandCheck, VoltageAndThermalModelsAtOnePointMatchTheHandValues) {
    auto hand = toml::parse_file((cases() / "device/hand_model.toml").string());
    auto measurement = committed_measurement();
    auto rules = fit_rules(project_config());

    // fV at 1.40 V and 25 C, with its x worked in kelvin
    auto voltage = fit_voltage(measurement.off, rules);
    const double x = hand["voltage"]["x"].value_or(0.0);
    const double measured = hand["voltage"]["f_v"].value_or(0.0);
    ASSERT_NEAR(x, (1.40 - 1.80) / kelvin(25), 1e-7);
    ASSERT_NEAR(measured, hand["voltage"]["channel"].value_or(0.0) / hand["voltage"]["reference_channel"].value_or(1.0), 1e-5);
    const double model = 1 + voltage.alpha * x + voltage.beta * x * x;
    EXPECT_NEAR(model / measured, 1.0, 0.05);
    auto at = std::find_if(voltage.errors.begin(), voltage.errors.end(),
                           [](const VoltageError& e) { return e.temperature == 25 && std::fabs(e.voltage - 1.40) < 1e-9; });
    ASSERT_NE(at, voltage.errors.end());
    EXPECT_NEAR(at->measured, measured, 1e-4);
    EXPECT_NEAR(at->model, model, 1e-5);  // x is worked to five digits

    // fT's rise from 25 C to 50 C, with the hand value of n
    std::vector<OffPoint> reference;
    for (const auto& point : measurement.off)
        if (std::fabs(point.voltage - 1.80) < 1e-9) reference.push_back(point);
    auto thermal = fit_thermal(reference, read_hand_check(cases() / "device/hand_check.toml").n, rules);
    auto model_at = [&](double celsius) {
        for (const auto& error : thermal.errors)
            if (error.temperature == celsius) return error.model;
        throw std::logic_error("no fT model at this temperature");
    };
    EXPECT_NEAR(model_at(50) / model_at(25) / hand["thermal"]["rise"].value_or(0.0), 1.0, 0.05);
}

TEST(DeviceHandCheck, CaseMustBelongToTheMeasurement) {
    auto hand = read_hand_check(cases() / "device/hand_check.toml");
    auto measurement = committed_measurement();
    EXPECT_NO_THROW(check_hand_points(hand, measurement));

    auto moved = measurement;
    for (auto& point : moved.sweep)
        if (std::fabs(point.gate_drive - hand.drive_high) < 1e-9) point.current.source *= 1.001;
    EXPECT_THROW(check_hand_points(hand, moved), std::runtime_error);

    auto other = measurement;
    other.process = "ss";
    EXPECT_THROW(check_hand_points(hand, other), std::runtime_error);
}

// A stated value must be its own working: 1.6106 beside a working of 1.5337 passed before (design review J3)
TEST(DeviceHandCheck, StatedValueMustEqualItsWorking) {
    auto hand = read_hand_check(cases() / "device/hand_check.toml");
    EXPECT_NO_THROW(check_hand_working(hand));
    const double worked_n = hand.n;

    auto failure = [](const HandCheck& changed) {
        try {
            check_hand_working(changed);
        } catch (const std::exception& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    auto wrong = hand;
    wrong.n = 1.6106;
    auto text = failure(wrong);
    EXPECT_NE(text.find("the stated n is 1.6106, but its working from the stated points gives 1.53373"),
              std::string::npos) << text;
    EXPECT_THROW(compare_with_hand(wrong, committed_measurement(), fit_rules(project_config())), std::runtime_error);

    // just inside and just past 1e-4 of the working, either way
    for (double sign : {1.0, -1.0}) {
        auto near = hand;
        near.n = 1.53373 * (1 + sign * 0.8e-4);
        EXPECT_EQ(failure(near), "") << near.n;
        near.n = 1.53373 * (1 + sign * 1.3e-4);
        EXPECT_NE(failure(near), "") << near.n;
    }
    auto doubling = hand;
    doubling.doubling = 10.72541 * (1 + 1.3e-4);
    EXPECT_NE(failure(doubling).find("doubling temperature"), std::string::npos);
    auto thermal = hand;
    thermal.thermal_voltage = 0.02569 * (1 - 1.3e-4);
    EXPECT_NE(failure(thermal).find("thermal voltage"), std::string::npos);
    EXPECT_DOUBLE_EQ(worked_n, 1.5337);
}

TEST(DeviceHandCheck, GarbledHandFilesFail) {
    auto folder = run_folder();
    auto text = read_text(cases() / "device/hand_check.toml");
    auto fails = [&](const std::string& from, const std::string& to) {
        auto changed = text;
        auto at = changed.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        write_text(folder / "hand.toml", changed.replace(at, from.size(), to));
        EXPECT_THROW(read_hand_check(folder / "hand.toml"), std::runtime_error) << to;
    };
    fails("n = 1.5337", "n = -1.5337");
    fails("n = 1.5337", "n_hand = 1.5337");
    fails("doubling = 10.725", "");
    fails("[doubling]", "[double]");
    EXPECT_THROW(read_hand_check(folder / "none.toml"), std::runtime_error);
}

}  // namespace
}  // namespace idle_nadir
