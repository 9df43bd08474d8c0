#include "kit/kit.h"
#include "kit/lef.h"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

using namespace idle_nadir;

namespace {

std::filesystem::path lef_case(const std::string& name) {
    return std::filesystem::path(IDLE_NADIR_SOURCE_DIR) / "tests/cases/lef" / name;
}

// The error text of a call that must throw
template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error thrown";
    return "";
}

}  // namespace

TEST(Lef, ReadsA2111oiFromTheKit) {
    auto kit = open_kit("sky130");
    auto macro = read_lef_macro(kit.hd_lef(), "sky130_fd_sc_hd__a2111oi_1");

    EXPECT_EQ(macro.name, "sky130_fd_sc_hd__a2111oi_1");
    EXPECT_DOUBLE_EQ(macro.width_um, 3.68);
    EXPECT_DOUBLE_EQ(macro.height_um, 2.72);
    EXPECT_NEAR(macro.area_um2(), 10.0096, 1e-9);

    std::vector<std::string> names, directions, uses;
    for (const auto& pin : macro.pins) {
        names.push_back(pin.name);
        directions.push_back(pin.direction);
        uses.push_back(pin.use);
    }
    using Words = std::vector<std::string>;
    EXPECT_EQ(names, (Words{"A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(directions, (Words{"INPUT", "INPUT", "INPUT", "INPUT", "INPUT", "INOUT", "INOUT", "INOUT", "INOUT",
                                 "OUTPUT"}));
    EXPECT_EQ(uses, (Words{"SIGNAL", "SIGNAL", "SIGNAL", "SIGNAL", "SIGNAL", "GROUND", "GROUND", "POWER", "POWER",
                           "SIGNAL"}));
}

TEST(Lef, ReadsTheMacroAskedForNotItsNeighbour) {
    auto kit = open_kit("sky130");
    EXPECT_DOUBLE_EQ(read_lef_macro(kit.hd_lef(), "sky130_fd_sc_hd__a2111oi_0").width_um, 3.22);
    EXPECT_DOUBLE_EQ(read_lef_macro(kit.hd_lef(), "sky130_fd_sc_hd__a2111oi_2").width_um, 5.52);
    EXPECT_DOUBLE_EQ(read_lef_macro(kit.hd_lef(), "sky130_fd_sc_hd__inv_4").width_um, 2.3);
}

TEST(Lef, MissingFileFailsNamingFileAndCell) {
    auto message = error_of([] { read_lef_macro(lef_case("none.lef"), "sky130_fd_sc_hd__a2111oi_1"); });
    EXPECT_NE(message.find("none.lef"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hd__a2111oi_1"), std::string::npos) << message;
}

TEST(Lef, MissingCellFails) {
    auto kit = open_kit("sky130");
    auto message = error_of([&] { read_lef_macro(kit.hd_lef(), "sky130_fd_sc_hd__a2111oi_7"); });
    EXPECT_NE(message.find("sky130_fd_sc_hd__a2111oi_7"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130_fd_sc_hd.lef"), std::string::npos) << message;

    // A name that is only the start of a macro name is not a match
    EXPECT_THROW(read_lef_macro(kit.hd_lef(), "sky130_fd_sc_hd__a2111oi"), std::runtime_error);
}

TEST(Lef, MacroWithoutSizeFails) {
    auto message = error_of([] { read_lef_macro(lef_case("no_size.lef"), "test_inv_1"); });
    EXPECT_NE(message.find("no SIZE"), std::string::npos) << message;
    EXPECT_NE(message.find("no_size.lef"), std::string::npos) << message;
    EXPECT_NE(message.find("test_inv_1"), std::string::npos) << message;
}

TEST(Lef, GarbledSizeOrMissingEndFails) {
    auto bad_size = error_of([] { read_lef_macro(lef_case("bad_size.lef"), "test_inv_1"); });
    EXPECT_NE(bad_size.find("SIZE"), std::string::npos) << bad_size;
    auto no_end = error_of([] { read_lef_macro(lef_case("no_end.lef"), "test_inv_1"); });
    EXPECT_NE(no_end.find("no END"), std::string::npos) << no_end;
}
