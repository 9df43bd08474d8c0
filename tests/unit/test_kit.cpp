#include "kit/kit.h"
#include "netlist/subckt.h"
#include "sim/text.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>

using namespace idle_nadir;
using namespace idle_nadir::testing;

TEST(Kit, UnknownKitIsAClearError) {
    try {
        open_kit("nokit");
        FAIL() << "nokit opened";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
    }
}

TEST(Kit, DeckPathsGoThroughPdkRoot) {
    auto kit = open_kit("sky130");
    EXPECT_EQ(kit.deck_path(kit.models()), "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    EXPECT_THROW(kit.deck_path(source_dir() / "templates/leakage.sp"), std::runtime_error);
}

TEST(Kit, ModelSectionsOfTheCombinedLibrary) {
    auto kit = open_kit("sky130");
    auto sections = kit.model_sections();
    for (const auto* process : {"tt", "ss", "ff", "tt_mm"})
        EXPECT_NE(std::find(sections.begin(), sections.end(), process), sections.end()) << process;
    EXPECT_NO_THROW(kit.require_model_section("ss"));
    try {
        kit.require_model_section("nokit");
        FAIL() << "nokit accepted as a process";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("process nokit is not a section"), std::string::npos) << error.what();
    }
}

TEST(Kit, LibraryWithoutSectionsOrFileFails) {
    auto root = run_folder() / "sky130A";
    std::filesystem::create_directories(root / "libs.tech/combined");
    Kit kit{"sky130A", root};
    EXPECT_THROW(kit.model_sections(), std::runtime_error);

    // includes only, which name a file before the section
    write_text(kit.models(), ".lib \"models/all.spice\" tt\n* .lib ss\n");
    EXPECT_THROW(kit.model_sections(), std::runtime_error);
    write_text(kit.models(), ".LIB ss\n.lib \"models/all.spice\" ss\n.endl\n");
    EXPECT_EQ(kit.model_sections(), std::vector<std::string>{"ss"});
}

TEST(Subckt, ReadsPortsAndDevicesOfTheKitNetlist) {
    auto kit = open_kit("sky130");
    auto cell = read_subckt(kit.hd_netlist(), "sky130_fd_sc_hd__a2111oi_1");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(cell.devices.size(), 10u);
    EXPECT_EQ(cell.devices[0].model, "sky130_fd_pr__nfet_01v8");
    EXPECT_NEAR(cell.devices[0].width_um, 0.65, 1e-9);
    EXPECT_NEAR(cell.devices[0].length_um, 0.15, 1e-9);
    EXPECT_EQ(cell.devices[2].nodes, (std::vector<std::string>{"a_316_297#", "B1", "a_420_297#", "VPB"}));
}

TEST(Subckt, MissingNetlistIsAClearError) {
    try {
        read_subckt(cases() / "netlists/none.spice", "sky130_fd_sc_hd__a2111oi_1");
        FAIL();
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("netlist not found"), std::string::npos);
    }
}

TEST(Subckt, CellTheNetlistLacksIsAClearError) {
    auto kit = open_kit("sky130");
    try {
        read_subckt(kit.hd_netlist(), "sky130_fd_sc_hd__a2111oi_7");
        FAIL();
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("no subcircuit sky130_fd_sc_hd__a2111oi_7"), std::string::npos);
    }
}

// ad, as, pd and ps as Magic writes them, in the kit's units, and none in the plain lines
TEST(Subckt, ReadsJunctionGeometryWhereTheNetlistDrawsIt) {
    auto cell = read_subckt(cases() / "device/drawn_geometry.spice", "drawn_geometry");
    ASSERT_EQ(cell.devices.size(), 5u);
    const auto& magic = cell.devices[0];
    EXPECT_DOUBLE_EQ(magic.drain_area_um2, 0.12513);
    EXPECT_DOUBLE_EQ(magic.drain_perimeter_um, 1.035);
    EXPECT_DOUBLE_EQ(magic.source_area_um2, 0.481);
    EXPECT_DOUBLE_EQ(magic.source_perimeter_um, 2.78);
    EXPECT_DOUBLE_EQ(magic.fingers, 1.0);
    EXPECT_DOUBLE_EQ(magic.width_um, 0.65);

    for (const auto* plain : {&cell.devices[1], &cell.devices[2]}) {
        EXPECT_EQ(plain->drain_area_um2, 0.0) << plain->name;
        EXPECT_EQ(plain->source_area_um2, 0.0) << plain->name;
        EXPECT_EQ(plain->drain_perimeter_um, 0.0) << plain->name;
        EXPECT_EQ(plain->source_perimeter_um, 0.0) << plain->name;
        EXPECT_EQ(plain->fingers, 1.0) << plain->name;
    }
    EXPECT_NEAR(cell.devices[1].width_um, 1.0, 1e-12);

    // two fingers, with the geometry on a continuation line
    const auto& folded = cell.devices[3];
    EXPECT_DOUBLE_EQ(folded.fingers, 2.0);
    EXPECT_DOUBLE_EQ(folded.drain_area_um2, 0.2268);
    EXPECT_DOUBLE_EQ(folded.source_perimeter_um, 1.11);
    // every device of a real extraction draws its junctions
    auto extracted = read_subckt(cases() / "extraction/sky130_fd_sc_hd__a2111oi_1.spice", "sky130_fd_sc_hd__a2111oi_1");
    ASSERT_EQ(extracted.devices.size(), 10u);
    EXPECT_DOUBLE_EQ(extracted.devices[1].source_perimeter_um, 2.78);
    for (const auto& device : extracted.devices) {
        EXPECT_GT(device.drain_area_um2, 0) << device.name;
        EXPECT_GT(device.source_perimeter_um, device.width_um) << device.name;
    }
}

TEST(Subckt, GarbledJunctionGeometryFails) {
    auto text = read_text(cases() / "device/drawn_geometry.spice");
    auto folder = run_folder();
    auto fails = [&](const std::string& from, const std::string& to) {
        auto changed = text;
        auto at = changed.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        write_text(folder / "garbled.spice", changed.replace(at, from.size(), to));
        try {
            read_subckt(folder / "garbled.spice", "drawn_geometry");
            ADD_FAILURE() << "no error for " << to;
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find("device X"), std::string::npos) << error.what();
        }
    };
    fails("ad=0.12513", "ad=0.12.513");
    fails("pd=1.035", "pd=");
    fails("as=0.481", "as=-0.481");
    fails("ps=2.78", "ps=2.78*");
    fails("nf=2", "nf=0");
    fails("nf=2", "nf=two");
}

TEST(Subckt, SubcktWithoutEndsFails) {
    auto file = run_folder() / "open.spice";
    write_text(file, ".subckt open_cell A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n");
    EXPECT_THROW(read_subckt(file, "open_cell"), std::runtime_error);
}
