#include "audit/well_diode.h"
#include "kit/kit.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <fstream>
#include <map>
#include <regex>
#include <sstream>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

const std::string a2111oi_1 = "sky130_fd_sc_hd__a2111oi_1";
const std::string o32ai_4 = "sky130_fd_sc_hd__o32ai_4";

std::filesystem::path audit_case(const std::string& name) { return cases() / "audit" / name; }

std::string well_template() { return read_text(source_dir() / "templates/well_diode.sp"); }

WellGeometry well_of(const std::string& cell) {
    return read_well_geometry(audit_case("well_" + cell + ".ext"), cell);
}

// The plan of the canned deck tests/cases/audit/well_diode_tt.sp
WellDiodePlan canned_well_plan() {
    WellDiodePlan plan;
    plan.process = "tt";
    plan.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    plan.cells = {well_of(a2111oi_1), well_of(o32ai_4)};
    plan.corners = {{30, 1.8}, {125, 1.95}, {-40, 1.6}};
    return plan;
}

std::vector<WellDiodeCurrent> parse_case(const std::string& name) {
    return parse_well_diode_output(read_text(audit_case(name)), canned_well_plan(), patterns());
}

// The message of the reader's error on a .ext case
std::string geometry_error(const std::string& name, const std::string& node = "VPB") {
    try {
        read_well_geometry(audit_case(name), a2111oi_1, node);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

// The message of the parser's error on a canned output
std::string parse_error(const std::string& name) {
    try {
        parse_case(name);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

WellDiodePlan real_plan(const Kit& kit, const std::string& process, const std::vector<std::string>& cells,
                        const std::vector<std::pair<double, double>>& corners) {
    WellDiodePlan plan;
    plan.process = process;
    plan.models = kit.deck_path(kit.models());
    for (const auto& cell : cells) plan.cells.push_back(well_of(cell));
    plan.corners = corners;
    return plan;
}

std::vector<WellDiodeCurrent> run_real(const WellDiodePlan& plan, const std::string& part = "") {
    auto kit = open_kit("sky130");
    auto folder = run_folder(part);
    auto runner = [&](const std::string& name, const std::string& deck) {
        return run_ngspice(folder, kit.spinit(), name, deck);
    };
    return measure_well_diodes(plan, well_template(), patterns(), runner);
}

// The current of a cell at a temperature, from a run at one supply
double current_of(const std::vector<WellDiodeCurrent>& currents, const std::string& cell, double temperature) {
    for (const auto& current : currents)
        if (current.cell == cell && current.temperature == temperature) return current.current;
    throw std::runtime_error("no current of " + cell);
}

// IV parameters of the diode model inside the subcircuit's own .model card
std::map<std::string, double> diode_parameters(const std::filesystem::path& file, const std::string& subckt) {
    std::ifstream in(file);
    static const std::regex parameter(R"(^\+\s*([a-z]+)\s*=\s*([-+0-9.eE]+)\s*$)");
    std::map<std::string, double> found;
    bool inside = false;
    for (std::string line; std::getline(in, line);) {
        auto words = split_words(line);
        if (words.size() >= 2 && words[0] == ".subckt" && words[1] == subckt) inside = true;
        if (!inside) continue;
        if (words.size() >= 2 && words[0] == ".ends") break;
        std::smatch match;
        if (std::regex_match(line, match, parameter)) found[match[1]] = std::stod(match[2]);
    }
    return found;
}

}  // namespace

// Geometry from Magic's .ext

TEST(WellDiodeGeometry, A2111oi1IsItsDrawnRectangle) {
    auto well = well_of(a2111oi_1);
    EXPECT_EQ(well.cell, a2111oi_1);

    // the n-well spans the 3.68 um cell with 0.19 um to either side, 1.605 um high
    const double width = 3.68 + 2 * 0.19, height = 1.605;
    EXPECT_NEAR(well.area_um2, width * height, 1e-9);
    EXPECT_NEAR(well.perimeter_um, 2 * (width + height), 1e-9);
    EXPECT_NEAR(well.area_um2, 6.5163, 1e-9);
    EXPECT_NEAR(well.perimeter_um, 11.33, 1e-9);
}

TEST(WellDiodeGeometry, O32ai4IsItsDrawnRectangle) {
    auto well = well_of(o32ai_4);
    const double width = 10.12 + 2 * 0.19, height = 1.605;
    EXPECT_NEAR(well.area_um2, width * height, 1e-9);
    EXPECT_NEAR(well.perimeter_um, 2 * (width + height), 1e-9);
}

TEST(WellDiodeGeometry, NwellIsTheThirdResistClassOfTheKit) {
    // the resist lines of the kit's first ngspice variants, in the order that the .ext's resistclasses follow
    auto kit = open_kit("sky130");
    std::ifstream tech(kit.root / "libs.tech/magic/sky130A.tech");
    ASSERT_TRUE(tech);
    std::vector<std::string> types, values;
    bool extract = false, variants = false;
    for (std::string line; std::getline(tech, line);) {
        auto words = split_words(line);
        if (words.empty()) continue;
        if (words[0] == "extract") extract = true;
        if (!extract) continue;
        if (words[0] == "variants") {
            if (variants) break;
            variants = words.size() == 2 && words[1] == "(),(orig),(si)";
            continue;
        }
        if (variants && words[0] == "resist" && words.size() >= 3) {
            types.push_back(words[1]);
            values.push_back(words[2]);
        }
    }
    ASSERT_GE(types.size(), 3u);
    EXPECT_EQ(types[0], "(pwell,isosub)/well");
    EXPECT_EQ(types[1], "(dnwell)/dwell");
    EXPECT_EQ(types[2], "(nwell)/well");

    std::string classes;
    std::istringstream ext(read_text(audit_case("well_" + a2111oi_1 + ".ext")));
    for (std::string line; std::getline(ext, line);)
        if (line.rfind("resistclasses ", 0) == 0) classes = line;
    auto words = split_words(classes);
    ASSERT_FALSE(words.empty());
    EXPECT_EQ(std::vector<std::string>(words.begin() + 1, words.end()), values);
}

TEST(WellDiodeGeometry, LeastWellJustAboveZeroReads) {
    // one unit of area and four of perimeter, a 0.005 um square
    auto well = read_well_geometry(audit_case("well_least_area.ext"), a2111oi_1);
    EXPECT_NEAR(well.area_um2, 0.005 * 0.005, 1e-15);
    EXPECT_NEAR(well.perimeter_um, 0.02, 1e-12);
}

TEST(WellDiodeGeometry, NodeWithoutWellFails) {
    // VGND carries no nwell area
    auto error = geometry_error("well_" + a2111oi_1 + ".ext", "VGND");
    EXPECT_NE(error.find("node VGND has no n-well"), std::string::npos) << error;
}

TEST(WellDiodeGeometry, MissingFileFails) {
    auto error = geometry_error("well_nocell.ext");
    EXPECT_NE(error.find("no such .ext file"), std::string::npos) << error;
}

TEST(WellDiodeGeometry, MissingVpbLineFails) {
    auto error = geometry_error("well_no_vpb.ext");
    EXPECT_NE(error.find("no node line of VPB"), std::string::npos) << error;
}

TEST(WellDiodeGeometry, GarbledAreaFails) {
    auto error = geometry_error("well_garbled_area.ext");
    EXPECT_NE(error.find("garbled value '2606S2' in the node line of VPB"), std::string::npos) << error;
}

TEST(WellDiodeGeometry, ShortNodeLineFails) {
    auto error = geometry_error("well_short_node.ext");
    EXPECT_NE(error.find("node line of VPB has 53 fields where 24 resist classes need 55"), std::string::npos) << error;
}

TEST(WellDiodeGeometry, MissingScaleFails) {
    auto error = geometry_error("well_no_scale.ext");
    EXPECT_NE(error.find("no scale line"), std::string::npos) << error;
}

TEST(WellDiodeGeometry, GarbledScaleFails) {
    auto error = geometry_error("well_garbled_scale.ext");
    EXPECT_NE(error.find("garbled scale line"), std::string::npos) << error;
}

TEST(WellDiodeGeometry, SiStyleFails) {
    // (si) writes D in true centimicrons, so the reading of the other styles would take each length a million
    // times too small
    auto error = geometry_error("well_si_style.ext");
    EXPECT_NE(error.find("style 'ngspice(si)'"), std::string::npos) << error;
}

// Deck

TEST(WellDiodeDeck, OneDiodePerCellBetweenItsOwnSupplies) {
    auto deck = render_well_diode_deck(well_template(), canned_well_plan());
    EXPECT_NE(deck.find("\nXWELL0 substrate0 well0 sky130_fd_pr__model__parasitic__diode_pd2nw area=6.5163 perim=11.33\n"),
              std::string::npos) << deck;
    EXPECT_NE(deck.find("\nXWELL1 substrate1 well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=16.8525 perim=24.21\n"),
              std::string::npos) << deck;
    EXPECT_NE(deck.find("\n.option gmin=1e-18\n"), std::string::npos);
    EXPECT_NE(deck.find("compose corner_temp values (30) (125) (-40) (-40)\n"), std::string::npos);
    EXPECT_NE(deck.find("compose corner_vdd values (1.8) (1.95) (1.6) (1.6)\n"), std::string::npos);
}

TEST(WellDiodeDeck, SingleCornerHasItsSpareEntry) {
    auto plan = canned_well_plan();
    plan.corners = {{30, 1.8}};
    auto deck = render_well_diode_deck(well_template(), plan);
    EXPECT_NE(deck.find("compose corner_temp values (30) (30)\n"), std::string::npos) << deck;
}

TEST(WellDiodeDeck, PlanFaultsFail) {
    auto plan = canned_well_plan();
    EXPECT_NO_THROW(render_well_diode_deck(well_template(), plan));

    auto without_cells = plan;
    without_cells.cells.clear();
    EXPECT_THROW(render_well_diode_deck(well_template(), without_cells), std::runtime_error);

    auto without_corners = plan;
    without_corners.corners.clear();
    EXPECT_THROW(render_well_diode_deck(well_template(), without_corners), std::runtime_error);

    auto twice = plan;
    twice.cells[1].cell = twice.cells[0].cell;
    EXPECT_THROW(render_well_diode_deck(well_template(), twice), std::runtime_error);

    auto spaced = plan;
    spaced.cells[0].cell = "two words";
    EXPECT_THROW(render_well_diode_deck(well_template(), spaced), std::runtime_error);

    auto section = plan;
    section.process = "t t";
    EXPECT_THROW(render_well_diode_deck(well_template(), section), std::runtime_error);
}

TEST(WellDiodeDeck, LimitsOfWellSupplyAndGmin) {
    auto plan = canned_well_plan();
    auto at = [&](auto edit) {
        auto changed = plan;
        edit(changed);
        return render_well_diode_deck(well_template(), changed);
    };

    EXPECT_THROW(at([](WellDiodePlan& p) { p.cells[0].area_um2 = 0; }), std::runtime_error);
    EXPECT_NO_THROW(at([](WellDiodePlan& p) { p.cells[0].area_um2 = 1e-6; }));
    EXPECT_THROW(at([](WellDiodePlan& p) { p.cells[1].perimeter_um = 0; }), std::runtime_error);
    EXPECT_NO_THROW(at([](WellDiodePlan& p) { p.cells[1].perimeter_um = 1e-6; }));
    EXPECT_THROW(at([](WellDiodePlan& p) { p.corners[1].second = 0; }), std::runtime_error);
    EXPECT_NO_THROW(at([](WellDiodePlan& p) { p.corners[1].second = 1e-3; }));
    EXPECT_THROW(at([](WellDiodePlan& p) { p.gmin = 0; }), std::runtime_error);
    EXPECT_NO_THROW(at([](WellDiodePlan& p) { p.gmin = 1e-30; }));

    std::vector<std::pair<double, double>> corners(900, {30, 1.8});
    EXPECT_NO_THROW(at([&](WellDiodePlan& p) { p.corners = corners; }));
    corners.push_back({30, 1.8});
    EXPECT_THROW(at([&](WellDiodePlan& p) { p.corners = corners; }), std::runtime_error);
}

// Parser on canned outputs

TEST(WellDiodeOutput, RenderedDeckIsTheCannedOne) {
    // The canned output belongs to this deck. After a template change, copy the fresh deck from the run
    // folder over the case and run well_make_cases.py.
    auto deck = render_well_diode_deck(well_template(), canned_well_plan());
    auto fresh = run_folder() / "well_diode_tt.sp";
    write_text(fresh, deck);
    EXPECT_EQ(deck, read_text(audit_case("well_diode_tt.sp"))) << "fresh deck in " << fresh.string();
}

TEST(WellDiodeOutput, RealOutputParses) {
    auto currents = parse_case("well_diode_tt.out");
    ASSERT_EQ(currents.size(), 6u);
    const std::vector<std::string> cells{a2111oi_1, o32ai_4, a2111oi_1, o32ai_4, a2111oi_1, o32ai_4};
    const std::vector<std::pair<double, double>> corners{{30, 1.8}, {30, 1.8}, {125, 1.95}, {125, 1.95}, {-40, 1.6}, {-40, 1.6}};
    for (std::size_t i = 0; i < currents.size(); ++i) {
        EXPECT_EQ(currents[i].cell, cells[i]);
        EXPECT_EQ(currents[i].temperature, corners[i].first);
        EXPECT_EQ(currents[i].voltage, corners[i].second);
        EXPECT_GT(currents[i].current, 0.0);
        EXPECT_DOUBLE_EQ(currents[i].power(), currents[i].voltage * currents[i].current);
    }

    // a2111oi_1 at 30 C prints -8.52034E-17 for its well source
    EXPECT_DOUBLE_EQ(currents[0].current, 8.52034e-17);
}

TEST(WellDiodeOutput, MissingRowFailsByName) {
    auto error = parse_error("well_missing_row.out");
    EXPECT_NE(error.find("the row of " + o32ai_4 + " at 125 C and 1.95 V"), std::string::npos) << error;
}

TEST(WellDiodeOutput, GarbledValueFailsByName) {
    auto error = parse_error("well_garbled_value.out");
    EXPECT_NE(error.find("the row of " + o32ai_4 + " at 125 C and 1.95 V has a value that does not parse"),
              std::string::npos) << error;
}

TEST(WellDiodeOutput, UnknownLineFails) {
    auto error = parse_error("well_unknown_line.out");
    EXPECT_NE(error.find("no known pattern"), std::string::npos) << error;
    EXPECT_NE(error.find("Error: unknown parameter (fake)"), std::string::npos) << error;
}

TEST(WellDiodeOutput, SwappedRowsFailByName) {
    auto error = parse_error("well_swapped_rows.out");
    EXPECT_NE(error.find("row of " + o32ai_4 + " where the row of " + a2111oi_1 + " at 125 C and 1.95 V is due"),
              std::string::npos) << error;
}

TEST(WellDiodeOutput, ExtraRowFails) {
    auto error = parse_error("well_extra_row.out");
    EXPECT_NE(error.find("extra row after the rows at 30 C and 1.8 V"), std::string::npos) << error;
}

TEST(WellDiodeOutput, TruncatedOutputFailsByName) {
    auto error = parse_error("well_truncated.out");
    EXPECT_NE(error.find("output ends before the row of " + o32ai_4 + " at 125 C and 1.95 V"), std::string::npos) << error;
}

TEST(WellDiodeOutput, SubstrateThatDoesNotReturnTheCurrentFails) {
    auto error = parse_error("well_substrate.out");
    EXPECT_NE(error.find(o32ai_4 + " at 125 C and 1.95 V: the substrate does not return"), std::string::npos) << error;
}

TEST(WellDiodeOutput, CornerWithoutOperatingPointFails) {
    auto error = parse_error("well_unsolved.out");
    EXPECT_NE(error.find("convergence message before the row of " + a2111oi_1 + " at 125 C and 1.95 V"),
              std::string::npos) << error;
}

TEST(WellDiodeOutput, PlanThatDiffersFromTheOutputFails) {
    auto plan = canned_well_plan();
    plan.corners[1].second = 1.8;
    EXPECT_THROW(parse_well_diode_output(read_text(audit_case("well_diode_tt.out")), plan, patterns()),
                 std::runtime_error);

    plan = canned_well_plan();
    plan.corners.pop_back();
    EXPECT_THROW(parse_well_diode_output(read_text(audit_case("well_diode_tt.out")), plan, patterns()),
                 std::runtime_error);
}

TEST(WellDiodeOutput, MeasureRunsTheRenderedDeck) {
    std::vector<std::string> names;
    auto runner = [&](const std::string& name, const std::string& deck) {
        names.push_back(name);
        EXPECT_EQ(deck, read_text(audit_case("well_diode_tt.sp")));
        return read_text(audit_case("well_diode_tt.out"));
    };
    auto currents = measure_well_diodes(canned_well_plan(), well_template(), patterns(), runner);
    ASSERT_EQ(names, std::vector<std::string>{"well_diode_tt.sp"});
    EXPECT_EQ(currents.size(), 6u);
}

// Real ngspice runs below: a missing ngspice fails them

TEST(WellDiodeReal, SaturationCurrentAt30C) {
    auto kit = open_kit("sky130");
    auto model = diode_parameters(kit.models().parent_path() / "continuous/models_diodes.spice",
                                  "sky130_fd_pr__model__parasitic__diode_pd2nw");
    ASSERT_EQ(model.count("js"), 1u);
    ASSERT_EQ(model.count("jsw"), 1u);
    ASSERT_EQ(model.count("tref"), 1u);
    ASSERT_EQ(model["tref"], 30.0);

    auto plan = real_plan(kit, "tt", {a2111oi_1}, {{30, 1.8}});
    auto currents = run_real(plan);
    ASSERT_EQ(currents.size(), 1u);

    // At 30 C, the model's tref, js and jsw apply as they stand. 1.8 V of reverse bias is some 64 times
    // n Vt, so the exponential has died away and the diode carries its saturation current, 8.34e-17 A for
    // a2111oi_1, less ngspice's reverse-region term (3 n Vt / (e V))^3, some 5e-6 of it. The diode's gmin
    // adds 1.8e-18 A.
    const auto& well = plan.cells[0];
    double saturation = model["js"] * well.area_um2 + model["jsw"] * well.perimeter_um;
    double expected = saturation + plan.gmin * 1.8;
    EXPECT_NEAR(currents[0].current, expected, 1e-4 * expected);
    EXPECT_NEAR(currents[0].power(), 1.8 * expected, 1.8e-4 * expected);
}

TEST(WellDiodeReal, CurrentRisesWithTemperatureInBothOrders) {
    auto kit = open_kit("sky130");
    auto rising = run_real(real_plan(kit, "tt", {a2111oi_1, o32ai_4}, {{-40, 1.8}, {30, 1.8}, {125, 1.8}}), "rising");
    auto falling = run_real(real_plan(kit, "tt", {o32ai_4, a2111oi_1}, {{125, 1.8}, {30, 1.8}, {-40, 1.8}}), "falling");
    ASSERT_EQ(rising.size(), 6u);
    ASSERT_EQ(falling.size(), 6u);

    for (const auto* run : {&rising, &falling}) {
        for (const auto& cell : {a2111oi_1, o32ai_4}) {
            EXPECT_GT(current_of(*run, cell, 125), current_of(*run, cell, 30)) << cell;
            EXPECT_LT(current_of(*run, cell, -40), current_of(*run, cell, 30)) << cell;
        }
        // o32ai_4's well is the larger
        EXPECT_GT(current_of(*run, o32ai_4, 30), current_of(*run, a2111oi_1, 30));
        EXPECT_GT(current_of(*run, o32ai_4, 125), current_of(*run, a2111oi_1, 125));
    }

    // no op leaves anything behind for the next
    for (const auto& cell : {a2111oi_1, o32ai_4})
        for (double temperature : {-40.0, 30.0, 125.0}) {
            double one = current_of(rising, cell, temperature), other = current_of(falling, cell, temperature);
            EXPECT_NEAR(one, other, 1e-5 * one) << cell << " at " << temperature << " C";
        }
}

TEST(WellDiodeReal, SlowAndFastDecksAgreeWithTypical) {
    // the model's js and jsw are the same in every section, which differ in capacitance and breakdown only
    auto kit = open_kit("sky130");
    const std::vector<std::pair<double, double>> corners{{125, 1.95}};
    auto typical = run_real(real_plan(kit, "tt", {a2111oi_1}, corners), "tt");
    for (const std::string process : {"ss", "ff"}) {
        auto other = run_real(real_plan(kit, process, {a2111oi_1}, corners), process);
        ASSERT_EQ(other.size(), 1u);
        EXPECT_NEAR(other[0].current, typical[0].current, 1e-5 * typical[0].current) << process;
    }
}
