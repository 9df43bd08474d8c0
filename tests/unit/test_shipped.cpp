// Header mapping and leakage of the kit's shipped hd Liberty files
#include "audit/shipped.h"
#include "kit/kit.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <map>
#include <tuple>

namespace idle_nadir {
namespace {

using testing::cases;
using testing::run_folder;
using testing::source_dir;

namespace fs = std::filesystem;

const fs::path header_case = cases() / "audit/header/sky130_fd_sc_hd__tt_025C_1v80.lib";

// The good case with one piece of text replaced, written under its own name into folder
fs::path edited_case(const fs::path& folder, const std::string& from, const std::string& to,
                     const std::string& name = "sky130_fd_sc_hd__tt_025C_1v80.lib") {
    auto text = read_text(header_case);
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("the case has no " + from);
    text.replace(at, from.size(), to);
    auto file = folder / name;
    write_text(file, text);
    return file;
}

ShippedHeader map_file(const fs::path& file) { return map_header(liberty::read_liberty(file), file); }

std::string mapping_error(const fs::path& file) {
    try {
        map_file(file);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

TEST(ShippedHeader, MapsEveryFileOfTheKit) {
    auto kit = open_kit("sky130");

    // each file's process, temperature and supply, as its name gives them
    const std::map<std::string, std::tuple<std::string, double, double, bool>> expected{
        {"sky130_fd_sc_hd__ff_100C_1v65.lib", {"ff", 100, 1.65, false}},
        {"sky130_fd_sc_hd__ff_100C_1v95.lib", {"ff", 100, 1.95, false}},
        {"sky130_fd_sc_hd__ff_n40C_1v56.lib", {"ff", -40, 1.56, false}},
        {"sky130_fd_sc_hd__ff_n40C_1v65.lib", {"ff", -40, 1.65, false}},
        {"sky130_fd_sc_hd__ff_n40C_1v76.lib", {"ff", -40, 1.76, false}},
        {"sky130_fd_sc_hd__ff_n40C_1v95.lib", {"ff", -40, 1.95, false}},
        {"sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", {"ff", -40, 1.95, true}},
        {"sky130_fd_sc_hd__ss_100C_1v40.lib", {"ss", 100, 1.40, false}},
        {"sky130_fd_sc_hd__ss_100C_1v60.lib", {"ss", 100, 1.60, false}},
        {"sky130_fd_sc_hd__ss_n40C_1v28.lib", {"ss", -40, 1.28, false}},
        {"sky130_fd_sc_hd__ss_n40C_1v35.lib", {"ss", -40, 1.35, false}},
        {"sky130_fd_sc_hd__ss_n40C_1v40.lib", {"ss", -40, 1.40, false}},
        {"sky130_fd_sc_hd__ss_n40C_1v44.lib", {"ss", -40, 1.44, false}},
        {"sky130_fd_sc_hd__ss_n40C_1v60.lib", {"ss", -40, 1.60, false}},
        {"sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib", {"ss", -40, 1.60, true}},
        {"sky130_fd_sc_hd__ss_n40C_1v76.lib", {"ss", -40, 1.76, false}},
        {"sky130_fd_sc_hd__tt_025C_1v80.lib", {"tt", 25, 1.80, false}},
        {"sky130_fd_sc_hd__tt_100C_1v80.lib", {"tt", 100, 1.80, false}},
    };

    std::size_t files = 0;
    for (const auto& entry : fs::directory_iterator(kit.hd_liberty_dir())) {
        if (entry.path().extension() != ".lib") continue;
        ++files;
        auto name = entry.path().filename().string();
        auto found = expected.find(name);
        ASSERT_NE(found, expected.end()) << name << " is a file that the test does not know";
        const auto& [process, temperature, voltage, noise] = found->second;

        auto header = map_file(entry.path());
        EXPECT_EQ(header.corner.process, process) << name;
        EXPECT_DOUBLE_EQ(header.corner.temperature, temperature) << name;
        EXPECT_DOUBLE_EQ(header.corner.voltage, voltage) << name;
        EXPECT_EQ(header.noise, noise) << name;
        EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-9) << name;
        EXPECT_DOUBLE_EQ(header.time_unit, 1e-9) << name;
        EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12) << name;
        EXPECT_DOUBLE_EQ(header.voltage_map.at("VPB"), voltage) << name;
        EXPECT_DOUBLE_EQ(header.thresholds.at("input_threshold_pct_rise"), 50) << name;
        EXPECT_DOUBLE_EQ(header.thresholds.at("slew_upper_threshold_pct_fall"), 80) << name;
    }
    EXPECT_EQ(files, expected.size());

    // the fixed set: 16 corners, and the two noise files counted once
    auto fixed = read_audit_set(source_dir() / "config/audit.toml");
    ASSERT_EQ(fixed.size(), 16u);
    auto set = read_shipped(kit.hd_liberty_dir(), fixed, {"sky130_fd_sc_hd__ebufn_8"});
    ASSERT_EQ(set.corners.size(), 16u);
    ASSERT_EQ(set.twins.size(), 2u);
    for (std::size_t i = 0; i < fixed.size(); ++i) {
        EXPECT_EQ(set.corners[i].header.corner.name, fixed[i]);
        EXPECT_FALSE(set.corners[i].header.noise);
        ASSERT_EQ(set.corners[i].cells.size(), 1u);
        EXPECT_EQ(set.corners[i].cells[0].states.size(), 4u);
        EXPECT_EQ(set.corners[i].cells[0].inputs, (std::vector<std::string>{"A", "TE_B"}));
    }
}

TEST(ShippedHeader, ReadsUnitsSuppliesAndLeakageOfTheCase) {
    auto header = map_file(header_case);
    EXPECT_EQ(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.corner.name, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(header.current_unit, 1e-3);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_DOUBLE_EQ(header.voltage_map.at("VGND"), 0.0);

    auto cells = shipped_leakage(liberty::read_liberty(header_case), header, {"sky130_fd_sc_hd__inv_1"});
    ASSERT_EQ(cells.size(), 1u);
    ASSERT_EQ(cells[0].states.size(), 2u);
    EXPECT_EQ(cells[0].states[1].when, "A");
    EXPECT_NEAR(cells[0].states[1].power, 23e-12, 1e-20);
    ASSERT_TRUE(cells[0].cell_leakage_power.has_value());
    EXPECT_NEAR(*cells[0].cell_leakage_power, 12.3e-12, 1e-20);
    EXPECT_EQ(cells[0].inputs, (std::vector<std::string>{"A"}));

    EXPECT_THROW(shipped_leakage(liberty::read_liberty(header_case), header, {"sky130_fd_sc_hd__nokit_1"}),
                 std::runtime_error);
}

TEST(ShippedHeader, ConditionNameThatDoesNotParseFails) {
    auto file = cases() / "audit/header/sky130_fd_sc_hd__tt_025C_1p80.lib";
    auto error = mapping_error(file);
    EXPECT_NE(error.find("tt_025C_1p80"), std::string::npos) << error;
    EXPECT_NE(error.find(file.string() + ":12:"), std::string::npos) << error;

    EXPECT_FALSE(parse_condition_name("tt_025C_1p80"));
    EXPECT_FALSE(parse_condition_name("xx_025C_1v80"));
    EXPECT_FALSE(parse_condition_name("tt_025_1v80"));
    EXPECT_FALSE(parse_condition_name("tt_025C_1v8"));
    auto cold = parse_condition_name("ss_n40C_1v28");
    ASSERT_TRUE(cold);
    EXPECT_EQ(cold->process, "ss");
    EXPECT_DOUBLE_EQ(cold->temperature, -40);
    EXPECT_DOUBLE_EQ(cold->voltage, 1.28);
}

TEST(ShippedHeader, HeadersThatDisagreeWithTheirNameFail) {
    auto folder = run_folder();
    const std::vector<std::tuple<std::string, std::string, std::string>> edits{
        {"temperature : 25.000000000;\n        tree", "temperature : 25.010000000;\n        tree", "temperature is 25.01"},
        {"nom_voltage : 1.8000000000", "nom_voltage : 1.7900000000", "nom_voltage is 1.79"},
        {"voltage_map(\"VPB\", 1.8000000000)", "voltage_map(\"VPB\", 1.7900000000)", "VPB"},
        {"voltage_map(\"VNB\", 0.0000000000)", "voltage_map(\"VNB\", 0.0100000000)", "VNB"},
        {"voltage_map(\"VPWR\", 1.8000000000);\n", "", "no voltage_map for VPWR"},
        {"leakage_power_unit : \"1nW\";\n", "", "no leakage_power_unit"},
        {"leakage_power_unit : \"1nW\"", "leakage_power_unit : \"1xW\"", "1xW"},
        {"time_unit : \"1ns\"", "time_unit : \"ns\"", "time_unit"},
        {"slew_upper_threshold_pct_rise : 80.000000000", "slew_upper_threshold_pct_rise : 100.00000000",
         "slew_upper_threshold_pct_rise is 100"},
        {"input_threshold_pct_fall : 50.000000000;\n", "", "no input_threshold_pct_fall"},
        {"default_operating_conditions : \"tt_025C_1v80\"", "default_operating_conditions : \"tt_100C_1v80\"",
         "names no operating_conditions"},
        {"\"tt_025C_1v80\";\n    operating_conditions (\"tt_025C_1v80\")",
         "\"tt_025C_1v80_typ\";\n    operating_conditions (\"tt_025C_1v80_typ\")", "tt_025C_1v80_typ"},
    };
    for (const auto& [from, to, says] : edits) {
        auto error = mapping_error(edited_case(folder, from, to));
        EXPECT_NE(error.find(says), std::string::npos) << "edit to \"" << to << "\" gave: " << error;
    }

    // a file not named for its library
    auto renamed = folder / "sky130_fd_sc_hd__tt_100C_1v80.lib";
    fs::copy_file(header_case, renamed, fs::copy_options::overwrite_existing);
    EXPECT_NE(mapping_error(renamed).find("is not named as its file"), std::string::npos);

    // a leakage value that is not a number
    auto garbled = edited_case(folder, "value : 0.0230000000", "value : 0.02300x0000");
    auto header = map_file(garbled);
    EXPECT_THROW(shipped_leakage(liberty::read_liberty(garbled), header), std::runtime_error);
}

TEST(ShippedHeader, UnitsParse) {
    EXPECT_DOUBLE_EQ(*parse_unit("1nW", "W"), 1e-9);
    EXPECT_DOUBLE_EQ(*parse_unit("1pW", "W"), 1e-12);
    EXPECT_DOUBLE_EQ(*parse_unit("10mA", "A"), 1e-2);
    EXPECT_DOUBLE_EQ(*parse_unit("1V", "V"), 1.0);
    EXPECT_FALSE(parse_unit("1nW", "A"));
    EXPECT_FALSE(parse_unit("nW", "W"));
    EXPECT_FALSE(parse_unit("1QW", "W"));
    EXPECT_FALSE(parse_unit("0nW", "W"));
    EXPECT_FALSE(parse_unit("W", "W"));
}

// A noise twin must carry the plain file's leakage; a set must hold each corner of the fixed set once
TEST(ShippedSet, TwinsAndTheFixedSet) {
    auto folder = run_folder();
    const std::vector<std::string> fixed{"tt_025C_1v80"};
    const std::vector<std::string> cells{"sky130_fd_sc_hd__inv_1"};
    fs::copy_file(header_case, folder / header_case.filename());
    fs::copy_file(header_case, folder / "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib");

    auto set = read_shipped(folder, fixed, cells);
    ASSERT_EQ(set.corners.size(), 1u);
    ASSERT_EQ(set.twins.size(), 1u);
    EXPECT_TRUE(set.twins[0].noise);
    EXPECT_EQ(set.corners[0].cells.size(), 1u);

    // a twin whose one value differs in its last digit, in a cell that the audit does not keep
    edited_case(folder, "value : 0.0034000000", "value : 0.0034000001", "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib");
    try {
        read_shipped(folder, fixed, cells);
        ADD_FAILURE() << "a differing twin was accepted";
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find("sky130_fd_sc_hd__nand2_1 when \"A&!B\""), std::string::npos)
            << error.what();
    }
    fs::remove(folder / "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib");

    // a corner of the set with no file, and a file outside the set
    EXPECT_THROW(read_shipped(folder, {"tt_025C_1v80", "tt_100C_1v80"}, cells), std::runtime_error);
    EXPECT_THROW(read_shipped(folder, {"tt_100C_1v80"}, cells), std::runtime_error);

    // a noise file without its plain twin
    fs::rename(folder / header_case.filename(), folder / "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib");
    EXPECT_THROW(read_shipped(folder, fixed, cells), std::runtime_error);

    // an empty folder and a missing one
    auto empty = run_folder("empty");
    EXPECT_THROW(read_shipped(empty, fixed, cells), std::runtime_error);
    EXPECT_THROW(read_shipped(folder / "nokit", fixed, cells), std::runtime_error);
}

TEST(ShippedSet, LeakageDifferencesNameEachCell) {
    ShippedCell plain{"sky130_fd_sc_hd__inv_1", {"A"}, {{"!A", 1e-12, 1}, {"A", 2e-12, 2}}, 1.5e-12, 1};
    auto twin = plain;
    EXPECT_TRUE(leakage_differences({plain}, {twin}).empty());

    twin.states[1].power = 2.0000001e-12;
    twin.cell_leakage_power = 1.6e-12;
    auto differences = leakage_differences({plain}, {twin});
    ASSERT_EQ(differences.size(), 2u);
    EXPECT_NE(differences[0].find("cell_leakage_power"), std::string::npos);
    EXPECT_NE(differences[1].find("when \"A\""), std::string::npos);

    // a cell on one side only, either way round
    ShippedCell other{"sky130_fd_sc_hd__buf_1", {"A"}, {}, std::nullopt, 1};
    EXPECT_EQ(leakage_differences({plain, other}, {plain}).size(), 1u);
    EXPECT_EQ(leakage_differences({plain}, {plain, other}).size(), 1u);
}

TEST(ShippedSet, AuditSetFile) {
    auto folder = run_folder();
    write_text(folder / "twice.toml", "[audit]\ncorners = [\"tt_025C_1v80\", \"tt_025C_1v80\"]\n");
    write_text(folder / "garbled.toml", "[audit]\ncorners = [\"tt_025C_1p80\"]\n");
    write_text(folder / "empty.toml", "[audit]\ncorners = []\n");
    EXPECT_THROW(read_audit_set(folder / "twice.toml"), std::runtime_error);
    EXPECT_THROW(read_audit_set(folder / "garbled.toml"), std::runtime_error);
    EXPECT_THROW(read_audit_set(folder / "empty.toml"), std::runtime_error);
    EXPECT_THROW(read_audit_set(folder / "missing.toml"), std::runtime_error);
}

}  // namespace
}  // namespace idle_nadir
