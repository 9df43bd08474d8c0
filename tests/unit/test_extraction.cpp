#include "kit/kit.h"
#include "netlist/device_match.h"
#include "netlist/extraction.h"
#include "netlist/subckt.h"
#include "standby/extract_step.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

namespace fs = std::filesystem;

const std::string a2111oi = "sky130_fd_sc_hd__a2111oi_1";
const std::string o32ai = "sky130_fd_sc_hd__o32ai_4";

fs::path case_file(const std::string& name) { return cases() / "extraction" / name; }

Subckt plain_subckt(const std::string& cell) { return read_subckt(open_kit("sky130").hd_netlist(), cell); }

DeviceMatch check_case(const std::string& name, const std::string& cell) {
    return match_devices(read_subckt(case_file(name), cell), plain_subckt(cell));
}

std::string all(const std::vector<std::string>& messages) {
    std::string text;
    for (const auto& message : messages) text += message + "\n";
    return text;
}

// Devices and capacitors of an extracted file; Magic numbers its capacitors in no fixed order
std::pair<std::vector<std::string>, std::multiset<std::string>> elements_of(const fs::path& file) {
    std::vector<std::string> devices;
    std::multiset<std::string> capacitors;
    std::istringstream lines(read_text(file));
    for (std::string line; std::getline(lines, line);) {
        auto words = split_words(line);
        if (words.empty()) continue;
        if (words[0][0] == 'X') devices.push_back(line);
        if (words[0][0] == 'C') capacitors.insert(std::min(words[1], words[2]) + " " + std::max(words[1], words[2]) + " " + words[3]);
    }
    return {devices, capacitors};
}

// Two parallel stacks between Y and VGND whose middle nets look alike until the search ties them
Subckt two_stacks(const std::vector<std::vector<std::string>>& nets) {
    Subckt subckt;
    subckt.name = "two_stacks";
    subckt.ports = {"A", "B", "VGND", "VNB", "Y"};
    for (std::size_t i = 0; i < nets.size(); ++i)
        subckt.devices.push_back({"X" + std::to_string(i), "sky130_fd_pr__nfet_01v8", nets[i], 0.65, 0.15});
    return subckt;
}

}  // namespace

TEST(ExtractionCheck, RealExtractionsMatchThePlainNetlist) {
    for (const auto& [file, cell, devices] : {std::make_tuple(o32ai + ".spice", o32ai, 40u),
                                              std::make_tuple(a2111oi + ".spice", a2111oi, 10u)}) {
        auto match = check_case(file, cell);
        EXPECT_TRUE(match.messages.empty()) << all(match.messages);
        EXPECT_EQ(match.extracted, devices);
        EXPECT_EQ(match.matched, devices);
    }
}

TEST(ExtractionCheck, ChangedWidthNamesTheDeviceAndBothValues) {
    auto match = check_case("a2111oi_1_width.spice", a2111oi);
    EXPECT_EQ(match.messages, std::vector<std::string>{
        "sky130_fd_sc_hd__a2111oi_1: extracted X6 (nfet_01v8, gate B1) has w = 0.42 um where plain X1 has w = 0.65 um"});
    EXPECT_EQ(match.matched, 9u);
}

TEST(ExtractionCheck, ChangedLengthNamesTheDeviceAndBothValues) {
    auto match = check_case("o32ai_4_length.spice", o32ai);
    ASSERT_EQ(match.messages.size(), 1u) << all(match.messages);
    EXPECT_EQ(match.messages[0], "sky130_fd_sc_hd__o32ai_4: extracted X13 (nfet_01v8, gate B1) has l = 0.3 um where "
                                 "plain X5 has l = 0.15 um");
    EXPECT_EQ(match.matched, 39u);
}

TEST(ExtractionCheck, ChangedFlavourNamesTheDeviceAndBothValues) {
    auto match = check_case("a2111oi_1_flavour.spice", a2111oi);
    EXPECT_EQ(match.messages, std::vector<std::string>{
        "sky130_fd_sc_hd__a2111oi_1: extracted X4 (pfet_01v8, gate A1) has flavour pfet_01v8 where plain X5 has flavour "
        "pfet_01v8_hvt"});
}

TEST(ExtractionCheck, MovedGateNamesTheDeviceAndBothNets) {
    auto match = check_case("a2111oi_1_net.spice", a2111oi);
    EXPECT_EQ(match.messages, std::vector<std::string>{
        "sky130_fd_sc_hd__a2111oi_1: extracted X9 (nfet_01v8, gate A2) has gate A2 where plain X3 has gate A1"});
}

TEST(ExtractionCheck, MovedSourceNamesBothPairsOfNets) {
    auto extracted = read_subckt(case_file(a2111oi + ".spice"), a2111oi);
    auto device = std::find_if(extracted.devices.begin(), extracted.devices.end(), [](const Device& d) { return d.name == "X2"; });
    ASSERT_EQ(device->nodes, (std::vector<std::string>{"VGND", "C1", "Y", "VNB"}));
    device->nodes[0] = "a_568_47#";
    auto match = match_devices(extracted, plain_subckt(a2111oi));
    EXPECT_EQ(match.messages, std::vector<std::string>{
        "sky130_fd_sc_hd__a2111oi_1: extracted X2 (nfet_01v8, gate C1) has drain and source a_568_47# and Y where plain "
        "X0 has drain and source Y and VGND"});
}

TEST(ExtractionCheck, MissingDeviceFails) {
    auto match = check_case("o32ai_4_missing.spice", o32ai);
    ASSERT_EQ(match.messages.size(), 2u) << all(match.messages);
    EXPECT_EQ(match.messages[0], "sky130_fd_sc_hd__o32ai_4: the extraction has 39 transistors where the plain netlist has 40");
    EXPECT_EQ(match.messages[1], "sky130_fd_sc_hd__o32ai_4: plain X5 (nfet_01v8, gate B1, w = 0.65 um, l = 0.15 um) has no "
                                 "counterpart in the extraction");
    EXPECT_EQ(match.matched, 39u);
}

TEST(ExtractionCheck, ExtraDeviceFails) {
    auto match = check_case("o32ai_4_extra.spice", o32ai);
    EXPECT_EQ(match.messages, (std::vector<std::string>{
        "sky130_fd_sc_hd__o32ai_4: the extraction has 41 transistors where the plain netlist has 40",
        "sky130_fd_sc_hd__o32ai_4: extracted X40 (nfet_01v8, gate B1, w = 0.65 um, l = 0.15 um) has no counterpart in "
        "the plain netlist"}));
    EXPECT_EQ(match.matched, 40u);
}

TEST(ExtractionCheck, ReorderedDevicesAndPortsPass) {
    for (const auto& [file, cell] : {std::make_pair("o32ai_4_reversed.spice", o32ai),
                                     std::make_pair("a2111oi_1_shuffled.spice", a2111oi)}) {
        auto extracted = read_subckt(case_file(file), cell);
        auto real = read_subckt(case_file(cell + ".spice"), cell);
        ASSERT_NE(extracted.ports, real.ports);
        ASSERT_NE(extracted.devices.front().name, real.devices.front().name);
        auto match = match_devices(extracted, plain_subckt(cell));
        EXPECT_TRUE(match.messages.empty()) << file << "\n" << all(match.messages);
        EXPECT_EQ(match.matched, real.devices.size());
    }
}

TEST(ExtractionCheck, DrainAndSourceSwapAndInternalNamesDoNotMatter) {
    auto extracted = read_subckt(case_file(o32ai + ".spice"), o32ai);
    auto plain = plain_subckt(o32ai);
    std::map<std::string, std::string> renamed;
    for (auto& device : extracted.devices) {
        std::swap(device.nodes[0], device.nodes[2]);
        for (auto& node : device.nodes)
            if (node.rfind("a_", 0) == 0) node = renamed.emplace(node, "inner" + std::to_string(renamed.size())).first->second;
    }
    ASSERT_EQ(renamed.size(), 4u);
    auto match = match_devices(extracted, plain);
    EXPECT_TRUE(match.messages.empty()) << all(match.messages);
}

TEST(ExtractionCheck, TiedNetsAreSettledByTheSearch) {
    auto plain = two_stacks({{"Y", "A", "n1", "VNB"}, {"n1", "B", "VGND", "VNB"},
                             {"Y", "A", "n2", "VNB"}, {"n2", "B", "VGND", "VNB"}});
    auto extracted = two_stacks({{"m2", "B", "VGND", "VNB"}, {"Y", "A", "m1", "VNB"},
                                 {"VGND", "B", "m1", "VNB"}, {"m2", "A", "Y", "VNB"}});
    auto match = match_devices(extracted, plain);
    EXPECT_TRUE(match.messages.empty()) << all(match.messages);
    EXPECT_EQ(match.matched, 4u);

    // both lower devices on one middle net
    auto crossed = two_stacks({{"Y", "A", "m1", "VNB"}, {"m1", "B", "VGND", "VNB"},
                               {"Y", "A", "m2", "VNB"}, {"m1", "B", "VGND", "VNB"}});
    match = match_devices(crossed, plain);
    EXPECT_EQ(match.matched, 3u);
    ASSERT_EQ(match.messages.size(), 1u) << all(match.messages);
    EXPECT_NE(match.messages[0].find("has drain and source m1"), std::string::npos) << match.messages[0];
}

TEST(ExtractionCheck, PortOfOneSideOnlyIsNamed) {
    auto extracted = read_subckt(case_file(a2111oi + ".spice"), a2111oi);
    std::replace(extracted.ports.begin(), extracted.ports.end(), std::string("D1"), std::string("D"));
    for (auto& device : extracted.devices) std::replace(device.nodes.begin(), device.nodes.end(), std::string("D1"), std::string("D"));
    auto match = match_devices(extracted, plain_subckt(a2111oi));
    EXPECT_NE(all(match.messages).find("plain port D1 is not a port of the extraction"), std::string::npos) << all(match.messages);
    EXPECT_NE(all(match.messages).find("extracted port D is not a port of the plain subcircuit"), std::string::npos);
}

TEST(ExtractionCheck, DeviceThatIsNoTransistorThrows) {
    auto extracted = read_subckt(case_file(a2111oi + ".spice"), a2111oi);
    extracted.devices[0].nodes.pop_back();
    EXPECT_THROW(match_devices(extracted, plain_subckt(a2111oi)), std::runtime_error);
}

TEST(ExtractionOutput, KeepsTheOneBlockWithDevicesAndCapacitors) {
    std::string magic = "* NGSPICE file created from cell_a.ext - technology: sky130A\n\n"
                        ".subckt cell_a VNB VPB A\n+ Y\n"
                        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15\n"
                        "C0 A Y 0.01f\nC1 a_27_47# VNB 0 $ **FLOATING\n.ends\n";
    auto extracted = take_subckt(magic, "cell_a");
    EXPECT_EQ(extracted.ports, (std::vector<std::string>{"VNB", "VPB", "A", "Y"}));
    EXPECT_EQ(extracted.devices, 1u);
    EXPECT_EQ(extracted.capacitors, 2u);
    EXPECT_EQ(extracted.lines.front(), ".subckt cell_a VNB VPB A Y");
    EXPECT_EQ(extracted.lines.back(), ".ends");
    EXPECT_EQ(extracted.lines[2], "C0 A Y 0.01f");
    EXPECT_EQ(extracted.lines[3], "C1 VNB a_27_47# 0");
}

TEST(ExtractionOutput, CapacitorsAreWrittenInOneOrder) {
    // Magic's order and the order of a capacitor's nets change from run to run
    const std::string head = ".subckt cell_a VNB A Y\nX0 Y A VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    auto first = take_subckt(head + "C0 A Y 0.01f\nC1 Y VNB 0.2f\nC2 A VNB 0\n.ends\n", "cell_a");
    auto second = take_subckt(head + "C0 VNB A 0\nC1 A Y 0.01f\nC2 VNB Y 0.2f $ **FLOATING\n.ends\n", "cell_a");
    EXPECT_EQ(first.lines, second.lines);
    EXPECT_EQ(first.lines, (std::vector<std::string>{".subckt cell_a VNB A Y",
                                                     "X0 Y A VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                                                     "C0 A VNB 0", "C1 A Y 0.01f", "C2 VNB Y 0.2f", ".ends"}));
    EXPECT_THROW(take_subckt(head + "C0 A Y\n.ends\n", "cell_a"), std::runtime_error);
    EXPECT_THROW(take_subckt(head + "C0 A Y 1f 2f\n.ends\n", "cell_a"), std::runtime_error);
}

TEST(ExtractionOutput, UnexpectedLinesAndBlocksFail) {
    const std::string device = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    EXPECT_THROW(take_subckt(".subckt cell_a A Y\n" + device + "R0 A Y 10\n.ends\n", "cell_a"), std::runtime_error);
    EXPECT_THROW(take_subckt(".subckt cell_b A Y\n" + device + ".ends\n", "cell_a"), std::runtime_error);
    EXPECT_THROW(take_subckt(".subckt cell_a A Y\n" + device, "cell_a"), std::runtime_error);
    EXPECT_THROW(take_subckt(".subckt cell_a A Y\nC0 A Y 1f\n.ends\n", "cell_a"), std::runtime_error);
    auto twice = ".subckt cell_a A Y\n" + device + ".ends\n";
    EXPECT_THROW(take_subckt(twice + twice, "cell_a"), std::runtime_error);
}

TEST(ExtractionOutput, PortSetMustEqualThePlainOne) {
    ExtractedSubckt extracted;
    extracted.cell = "cell_a";
    extracted.ports = {"VNB", "Y", "A"};
    EXPECT_NO_THROW(check_port_names(extracted, {"A", "VNB", "Y"}));
    try {
        check_port_names(extracted, {"A", "B", "VNB"});
        FAIL() << "a different port set passed";
    } catch (const std::runtime_error& error) {
        EXPECT_STREQ(error.what(), "cell_a: the extracted subcircuit lacks the plain ports B and has ports the plain "
                                   "subcircuit lacks, Y");
    }
}

TEST(ExtractionOutput, WrittenFileSaysWhereItCameFromAndReadsBack) {
    auto folder = run_folder();
    auto extracted = take_subckt(read_text(case_file(o32ai + ".spice")), o32ai);
    auto file = folder / "extracted" / (o32ai + ".spice");
    write_extracted(file, extracted);

    auto text = read_text(file);
    EXPECT_EQ(text.substr(0, text.find('\n')),
              "* sky130_fd_sc_hd__o32ai_4 extracted from the kit's GDS by templates/extract.tcl and written by "
              "idle-nadir extract");
    EXPECT_EQ(std::distance(fs::directory_iterator(folder / "extracted"), fs::directory_iterator()), 1);
    auto written = read_subckt(file, o32ai);
    EXPECT_EQ(written.ports, (std::vector<std::string>{"VNB", "VPB", "VGND", "VPWR", "B2", "Y", "B1", "A3", "A2", "A1"}));
    EXPECT_EQ(written.devices.size(), 40u);
    EXPECT_EQ(extracted.capacitors, 77u);
}

TEST(MagicExtraction, MissingGdsCellIsAClearError) {
    auto folder = run_folder();
    auto kit = open_kit("sky130");
    try {
        run_magic_extraction(kit, "sky130_fd_sc_hd__missing_1", read_text(source_dir() / "templates/extract.tcl"), folder);
        FAIL() << "a missing cell extracted";
    } catch (const std::runtime_error& error) {
        std::string text = error.what();
        EXPECT_NE(text.find("sky130_fd_sc_hd__missing_1 is not a cell of the kit's GDS"), std::string::npos) << text;
        EXPECT_NE(text.find((folder / "magic.log").string()), std::string::npos) << text;
    }
    EXPECT_FALSE(fs::exists(folder / "magic.spice"));
}

TEST(MagicExtraction, ScriptThatStopsEarlyFails) {
    auto folder = run_folder();
    auto kit = open_kit("sky130");
    try {
        run_magic_extraction(kit, a2111oi, "# {{cell}} {{gds}} {{output}}\nquit -noprompt\n", folder);
        FAIL() << "a script without its marker passed";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("Magic stopped before the end of its script"), std::string::npos)
            << error.what();
    }
}

TEST(MagicExtraction, ScriptNamesTheGdsThroughPdkRoot) {
    auto script = read_text(source_dir() / "templates/extract.tcl");
    EXPECT_NE(script.find("gds read \"$::env(PDK_ROOT)/{{gds}}\""), std::string::npos);
    EXPECT_EQ(script.find(open_kit("sky130").root.string()), std::string::npos);
}

TEST(MagicExtraction, AllSixCellsMatchThePlainNetlist) {
    ProjectPaths paths;
    paths.root = run_folder();
    fs::create_directories(paths.templates());
    fs::copy_file(source_dir() / "templates/extract.tcl", paths.templates() / "extract.tcl");
    auto cells = read_cell_list(source_dir() / "config/cells.toml");
    ASSERT_EQ(cells.size(), 6u);

    auto result = extract_cells(paths, open_kit("sky130"), cells, 2);
    EXPECT_TRUE(result.errors.empty()) << all(result.errors);
    ASSERT_EQ(result.cells.size(), cells.size());
    for (std::size_t i = 0; i < cells.size(); ++i) {
        const auto& done = result.cells[i];
        EXPECT_EQ(done.cell, cells[i]);
        EXPECT_TRUE(fs::exists(extracted_netlist(paths, done.cell))) << done.cell;
        EXPECT_EQ(done.devices.matched, done.devices.plain) << done.cell;
        EXPECT_GT(done.capacitors, 0u) << done.cell;
        EXPECT_GT(done.magic_seconds, 0.0) << done.cell;
    }

    // the committed cases are still what Magic writes
    for (const auto& cell : {a2111oi, o32ai})
        EXPECT_EQ(elements_of(extracted_netlist(paths, cell)), elements_of(case_file(cell + ".spice")))
            << cell << ": renew tests/cases/extraction with make_cases.py";
}
