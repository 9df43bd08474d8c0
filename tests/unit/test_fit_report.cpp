#include "device/fit_report.h"
#include "sim/text.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <sstream>

using namespace idle_nadir;

namespace {

// An off point at V*, its bulk current given as GIDL and junction current
struct Reference {
    double temperature, channel, gidl, junction;
};

// A fit written out in the test on the grid -40, 25, 50 and 125 C, with -40 C under the floor for fT
DeviceFit hand_fit(const std::string& name, Polarity polarity, const std::string& process, double n_reference,
                   double doubling, const std::vector<Reference>& reference) {
    DeviceFit fit;
    fit.flavour = {name, polarity, 1.0, 0.15};
    fit.process = process;
    fit.n_reference = n_reference;
    fit.doubling = doubling;
    fit.slopes = {{-40, n_reference + 0.061, 5, 0.1, 0.3, n_reference + 0.02, n_reference + 0.09},
                  {25, n_reference, 5, 0.1, 0.3, n_reference - 0.113, n_reference + 0.241},
                  {50, n_reference - 0.012, 5, 0.1, 0.3, n_reference - 0.03, n_reference},
                  {125, n_reference + 0.107, 5, 0.1, 0.3, n_reference + 0.1, n_reference + 0.11}};
    for (const auto& point : reference) {
        OffPoint off;
        off.temperature = point.temperature;
        off.voltage = 1.80;
        off.current.source = point.channel;
        off.parts.channel = point.channel;
        off.parts.gidl = point.gidl;
        off.parts.drain_junction = -point.junction;
        off.parts.impact = 2.5e-19;
        off.current.bulk = off.parts.bulk();
        off.current.drain = point.channel + off.current.bulk;
        fit.reference.push_back(off);
    }

    fit.thermal.i0 = 2.345e-6;
    fit.thermal.vth_eff = 0.4321;
    fit.thermal.errors = {{25, 1.0e-11, 1.004e-11, 0.004}, {50, 3.0e-11, 2.97e-11, -0.01}, {125, 8.0e-10, 7.88e-10, -0.015}};
    fit.thermal.worst_error = -0.015;
    fit.thermal_range = {25, 125, 1.80, 1.80, 3, 1};

    fit.voltage.alpha = 201.3;
    fit.voltage.beta = 7712.0;
    fit.voltage.errors = {{25, 1.60, 0.8, 0.8016, 0.002}, {25, 1.80, 1.0, 1.0, 0.0},
                          {125, 1.60, 0.85, 0.8449, -0.006}, {125, 1.80, 1.0, 1.0, 0.0}};
    fit.voltage.worst_error = -0.006;
    fit.voltage_range = {25, 125, 1.60, 1.80, 4, 2};
    return fit;
}

// Out of temperature order, with each part of the bulk under the channel everywhere
std::vector<Reference> quiet_reference() {
    return {{125, 8.0e-10, 1e-13, 2e-14}, {-40, 1e-14, 1e-15, 3e-15}, {50, 3.0e-11, 1e-13, 1e-14}, {25, 1.0e-11, 1e-13, 1e-14}};
}

FittedFlavour fitted(const DeviceFit& fit) {
    return {fit.flavour.name, fit.process, "ngspice-45", "2026-12-23 13:10 UTC", fit, ""};
}

FittedFlavour failed(const std::string& flavour, const std::string& process, const std::string& reason) {
    return {flavour, process, "ngspice-45", "2026-12-23 13:10 UTC", std::nullopt, reason};
}

std::string report(const std::vector<FittedFlavour>& entries) {
    return fit_report(entries, FitRules{}, "idle-nadir fits", "fits");
}

// From a heading up to the next heading of any level
std::string section(const std::string& text, const std::string& heading) {
    auto start = text.find(heading + "\n");
    if (start == std::string::npos) return "";
    auto end = text.find("\n#", start + heading.size());
    return text.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

std::string line_starting(const std::string& text, const std::string& start) {
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(start, 0) == 0) return line;
    return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

UnitPoint unit_point(double temperature, double voltage, std::vector<double> gidl, std::array<double, 3> junctions,
                     bool solved, double area, double sidewall, bool judged, double ratio) {
    UnitPoint point;
    point.temperature = temperature;
    point.voltage = voltage;
    point.gidl = gidl;
    point.undrawn_junction = 1.00018e-14;
    point.junctions = junctions;
    point.solved = solved;
    point.area_current = area;
    point.sidewall_current = sidewall;
    point.judged = judged;
    point.predicted_check = ratio * junctions[2];
    return point;
}

// Unit terms written out in the test: at -40 C everything under the floor but GIDL, at 25 C solved with the check
// under the floor, at 125 C judged at 1.80 V and 1.60 V
FittedUnits hand_units(const std::string& name, Polarity polarity, std::vector<DrawnSize> drawn, double gidl_narrow,
                       double gidl_wide) {
    FittedUnits units;
    units.flavour = {name, polarity, 1.0, 0.15, {{{1.0, 0.26, 2.52}, {1.0, 1.0, 4.0}, {0.42, 0.1218, 1.42}}}};
    units.drawn = drawn;
    std::vector<double> gidl{gidl_narrow, gidl_wide};
    gidl.resize(drawn.size());
    units.points = {unit_point(-40, 1.80, gidl, {2.8e-20, 7.8e-20, 1.6e-20}, false, 0, 0, false, 0),
                    unit_point(25, 1.80, gidl, {8.758e-16, 2.449e-15, 1.7e-16}, true, 1.48e-15, 3.23e-16, false, 1.1),
                    unit_point(125, 1.80, gidl, {1.229e-11, 3.436e-11, 7.06e-12}, true, 2.077e-11, 4.531e-12, true, 1.0003),
                    unit_point(125, 1.60, gidl, {1.2e-11, 3.4e-11, 7.0e-12}, true, 2.0e-11, 4.5e-12, true, 0.999)};
    return units;
}

FittedFlavour with_units(FittedFlavour entry, const FittedUnits& units) {
    entry.units = units;
    return entry;
}

const std::vector<DrawnSize> two_sizes{{0.42, 0.15}, {1.0, 0.15}};

}  // namespace

TEST(FitReport, TwoFlavoursEachOnTheirOwnRows) {
    auto nmos = hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference());
    auto pmos = hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, quiet_reference());
    pmos.thermal.errors = {{25, 1.0e-11, 1.015e-11, 0.015}, {50, 3.0e-11, 2.97e-11, -0.01}, {125, 8.0e-10, 7.968e-10, -0.004}};
    pmos.thermal.worst_error = 0.015;
    pmos.voltage.errors[0].error = 0.007;
    pmos.voltage.worst_error = 0.007;
    auto text = report({fitted(nmos), fitted(pmos)});

    // summary
    auto nmos_row = line_starting(text, "| nfet_01v8 | tt |");
    auto pmos_row = line_starting(text, "| pfet_01v8_hvt | tt |");
    EXPECT_TRUE(has(nmos_row, "| 1.302 | 21.4 | 201.3 | 7712 | -1.50 | -0.60 |")) << nmos_row;
    EXPECT_TRUE(has(pmos_row, "| 1.417 | 17.6 | 201.3 | 7712 | +1.50 | +0.70 |")) << pmos_row;
    EXPECT_TRUE(has(line_starting(text, "| Paper, 70 nm |"), "| 1.598 | 19 NMOS, 16 PMOS |"));

    // the paper's values by polarity, and the worst errors in both orders
    auto nmos_section = section(text, "### nfet_01v8 at tt");
    auto pmos_section = section(text, "### pfet_01v8_hvt at tt");
    EXPECT_TRUE(has(nmos_section, "From the ngspice-45 session whose store file was written at 2026-12-23 13:10 UTC, W = 1 um, "
                                     "L = 0.15 um."));
    EXPECT_EQ(line_starting(nmos_section, "| Doubling temperature (K) |"), "| Doubling temperature (K) | 21.4 | 19 |");
    EXPECT_EQ(line_starting(pmos_section, "| Doubling temperature (K) |"), "| Doubling temperature (K) | 17.6 | 16 |");
    EXPECT_EQ(line_starting(nmos_section, "| Worst fT error (%) |"),
              "| Worst fT error (%) | -1.50 at 125 C | 2 between 300 K and 400 K |");
    EXPECT_EQ(line_starting(pmos_section, "| Worst fT error (%) |"),
              "| Worst fT error (%) | +1.50 at 25 C | 13 between 300 K and 400 K |");
    EXPECT_EQ(line_starting(nmos_section, "| Worst fV error (%) |"), "| Worst fV error (%) | -0.60 at 125 C and 1.60 V | under 1 |");
    EXPECT_EQ(line_starting(pmos_section, "| Worst fV error (%) |"), "| Worst fV error (%) | +0.70 at 25 C and 1.60 V | under 1 |");
    EXPECT_TRUE(has(nmos_section, "| n over the grid | 1.290 at 50 C to 1.409 at 125 C |"));
    EXPECT_TRUE(has(nmos_section, "| local n over the window at 25 C | 1.189 to 1.543 |"));

    // least and greatest n with the slopes in the other order
    std::reverse(nmos.slopes.begin(), nmos.slopes.end());
    EXPECT_TRUE(has(report({fitted(nmos)}), "| n over the grid | 1.290 at 50 C to 1.409 at 125 C |"));

    // table 1 in temperature order, with -40 C under the floor
    auto cold = nmos_section.find("| -40 | 233.15 | 1.000e-14 | 1.000e-15 | 3.000e-15 | 2.500e-19 | under the floor | "
                                  "under the floor | 1.363 |");
    auto room = nmos_section.find("| 25 | 298.15 | 1.000e-11 | 1.000e-13 | 1.000e-14 | 2.500e-19 | 1.004e-11 | +0.40 | 1.302 |");
    auto warm = nmos_section.find("| 50 | 323.15 |");
    auto hot = nmos_section.find("| 125 | 398.15 | 8.000e-10 | 1.000e-13 | 2.000e-14 | 2.500e-19 | 7.880e-10 | -1.50 | 1.409 |");
    ASSERT_NE(cold, std::string::npos) << nmos_section;
    ASSERT_NE(hot, std::string::npos) << nmos_section;
    EXPECT_LT(cold, room);
    EXPECT_LT(room, warm);
    EXPECT_LT(warm, hot);
    EXPECT_TRUE(has(nmos_section, "[thermal_nfet_01v8.png](fits/thermal_nfet_01v8.png)"));

    EXPECT_TRUE(has(text, "No fitted flavour and process has a part of its bulk current over its channel current"));
    EXPECT_FALSE(has(text, "## Failed"));
}

TEST(FitReport, BulkPartsOverChannelNameTheirTemperaturesAndLargestRatio) {
    std::vector<Reference> cold_worst{{-40, 1e-14, 3.3e-12, 1e-14}, {25, 1e-11, 3e-11, 1e-14}, {50, 3e-11, 4.5e-11, 1e-14},
                                      {125, 8e-10, 1e-13, 1e-14}};
    std::vector<Reference> warm_worst{{-40, 1e-14, 1.5e-14, 1e-14}, {25, 1e-11, 3e-11, 1e-14}, {50, 3e-11, 9.9e-9, 1e-14},
                                      {125, 8e-10, 1e-13, 1e-14}};
    for (const auto& reference : {cold_worst, warm_worst}) {
        auto text = report({fitted(hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, reference))});
        auto where = section(text, "## Where the paper's model does not describe sky130");
        EXPECT_TRUE(has(where, "In pfet_01v8_hvt at tt the gate-induced drain and source leakage exceeds the channel "
                               "current from -40 C to 50 C, by up to 330 times.")) << where;
        EXPECT_FALSE(has(where, "junction current exceeds")) << where;
    }

    // the junctions over the channel at both ends only
    std::vector<Reference> ends{{-40, 1e-14, 0, 2e-14}, {25, 1e-11, 0, 1e-14}, {50, 3e-11, 0, 1e-14}, {125, 8e-10, 0, 4e-9}};
    auto text = report({fitted(hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.417, 17.6, ends))});
    EXPECT_TRUE(has(text, "the junction current exceeds the channel current at -40 C and 125 C, by up to 5 times.")) << text;
    EXPECT_FALSE(has(text, "leakage exceeds")) << text;

    // a channel under the floor of 1.8e-16 A gives no ratio
    std::vector<Reference> floored{{-40, 1.7e-18, 1.5e-12, 1e-14}, {25, 4.6e-15, 1.5e-12, 1e-14}, {50, 7e-14, 1.5e-12, 1e-14},
                                   {125, 3e-11, 1.5e-12, 1e-14}};
    auto low = report({fitted(hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, floored))});
    EXPECT_TRUE(has(low, "leakage exceeds the channel current from -40 C to 50 C, by up to 326 times. At -40 C the channel "
                         "current lies under the floor, so no ratio is given there.")) << low;

    auto quiet = report({fitted(hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, quiet_reference()))});
    EXPECT_FALSE(has(quiet, " exceeds the channel current"));
}

TEST(FitReport, ChannelAtOrUnderTheFloorIsPrintedAsABound) {
    // the floor at V* is 100 times 1e-18 S times 1.80 V
    std::vector<Reference> reference{{-40, 1.79e-16, 1.5e-12, 1e-14}, {25, 1.81e-16, 1.5e-12, 1e-14},
                                     {50, 3e-11, 1.5e-12, 1e-14}, {125, 8e-10, 1.5e-12, 1e-14}};
    auto fit = hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, reference);
    auto text = section(report({fitted(fit)}), "### pfet_01v8_hvt at tt");
    EXPECT_TRUE(has(text, "| -40 | 233.15 | under 1.8e-16 | 1.500e-12 |")) << text;
    EXPECT_TRUE(has(text, "| 25 | 298.15 | 1.810e-16 | 1.500e-12 |")) << text;
    EXPECT_FALSE(has(text, "1.790e-16"));

    auto csv = fits_csv({fitted(fit)}, FitRules{});
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,channel_at_reference_under,-40,1.8,1.8e-16,A\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,channel_at_reference,25,1.8,1.81e-16,A\n")) << csv;
    EXPECT_FALSE(has(csv, "1.79e-16"));
}

TEST(FitReport, OpeningSaysWhatEachBulkPartHolds) {
    auto nmos = hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference());
    auto pmos = hand_fit("pfet_01v8_hvt", Polarity::pmos, "ff", 1.417, 17.6, quiet_reference());
    pmos.reference[2].parts.impact = 7.5e-17;
    auto text = report({fitted(nmos), fitted(pmos)});
    EXPECT_TRUE(has(text, "At V* the junction current lies between 3.00000e-15 and 2.00000e-14 A")) << text;
    EXPECT_TRUE(has(text, "at most 7.500e-17 A at V* (pfet_01v8_hvt at ff, 50 C)")) << text;

    // the same impact current in the other order of the entries
    EXPECT_TRUE(has(report({fitted(pmos), fitted(nmos)}), "at most 7.500e-17 A at V* (pfet_01v8_hvt at ff, 50 C)"));
}

TEST(FitReport, ErrorsJustPastThePapersLimits) {
    auto sentences = [](double thermal_error, Polarity polarity, double voltage_error) {
        auto fit = hand_fit("nfet_01v8", polarity, "tt", 1.302, 21.4, quiet_reference());
        if (thermal_error != 0.0) {
            fit.thermal.errors[2].error = thermal_error;
            fit.thermal.worst_error = thermal_error;
        }
        if (voltage_error != 0.0) {
            fit.voltage.errors[2].error = voltage_error;
            fit.voltage.worst_error = voltage_error;
        }
        return section(report({fitted(fit)}), "## Where the paper's model does not describe sky130");
    };

    EXPECT_TRUE(has(sentences(0.0201, Polarity::nmos, 0.0), "the worst fT error is +2.01% at 125 C, over the paper's 2% for NMOS"));
    EXPECT_FALSE(has(sentences(0.0199, Polarity::nmos, 0.0), "worst fT"));
    EXPECT_TRUE(has(sentences(-0.1301, Polarity::pmos, 0.0), "the worst fT error is -13.01% at 125 C, over the paper's 13% for PMOS"));
    EXPECT_FALSE(has(sentences(-0.1299, Polarity::pmos, 0.0), "worst fT"));
    EXPECT_TRUE(has(sentences(0.0, Polarity::nmos, -0.0101), "the worst fV error is -1.01% at 125 C and 1.60 V, over the paper's 1%"));
    EXPECT_FALSE(has(sentences(0.0, Polarity::nmos, -0.0099), "worst fV"));
}

TEST(FitReport, FailedEntryIsListedAndTheOthersReported) {
    auto fit = hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference());
    auto text = report({fitted(fit), failed("nfet_01v8", "ss", "fewer than 3 sweep points in the slope window at -40 C")});

    auto row = line_starting(text, "| nfet_01v8 | ss |");
    EXPECT_TRUE(has(row, "failed (fewer than 3 sweep points in the slope window at -40 C), see [nfet_01v8 at ss](#nfet_01v8-at-ss)")) << row;
    EXPECT_TRUE(has(line_starting(text, "| nfet_01v8 | tt |"), "| 1.302 | 21.4 |"));
    EXPECT_TRUE(has(section(text, "## Failed"), "| nfet_01v8 | ss | fewer than 3 sweep points in the slope window at -40 C |"));
    EXPECT_TRUE(has(section(text, "### nfet_01v8 at ss"), "its session or its fit failed"));
}

TEST(FitReport, MissingDuplicateOrGarbledEntriesThrow) {
    auto fit = hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference());
    auto neither = fitted(fit);
    neither.fit.reset();
    auto both = fitted(fit);
    both.failure = "ngspice exited with 1";
    auto other_process = fitted(fit);
    other_process.process = "ff";
    auto stale_worst = fit;
    stale_worst.thermal.worst_error = 0.004;
    auto not_finite = fit;
    not_finite.thermal.errors[1].model = NAN;
    auto no_slope = fit;
    no_slope.slopes.pop_back();
    auto off_reference = fit;
    off_reference.reference[0].voltage = 1.60;

    EXPECT_THROW(report({}), std::runtime_error);
    EXPECT_THROW(report({neither}), std::runtime_error);
    EXPECT_THROW(report({both}), std::runtime_error);
    EXPECT_THROW(report({fitted(fit), fitted(fit)}), std::runtime_error);
    EXPECT_THROW(report({fitted(fit), failed("nfet_01v8", "tt", "ngspice exited with 1")}), std::runtime_error);
    EXPECT_THROW(report({other_process}), std::runtime_error);
    EXPECT_THROW(report({fitted(stale_worst)}), std::runtime_error);
    EXPECT_THROW(report({fitted(not_finite)}), std::runtime_error);
    EXPECT_THROW(report({fitted(no_slope)}), std::runtime_error);
    EXPECT_THROW(report({fitted(off_reference)}), std::runtime_error);
    EXPECT_THROW(fits_csv({}, FitRules{}), std::runtime_error);
    EXPECT_THROW(fits_csv({neither}, FitRules{}), std::runtime_error);
}

TEST(FitReportCsv, FiguresAndRowCount) {
    auto nmos = hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference());
    auto pmos = hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, quiet_reference());
    auto csv = fits_csv({fitted(nmos), failed("nfet_01v8", "ss", "no store file"), fitted(pmos)}, FitRules{});

    EXPECT_TRUE(has(csv, "\nnfet_01v8,tt,doubling,,,21.4,K\n"));
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,fv_worst_error,125,1.6,-0.6,%\n"));
    EXPECT_FALSE(has(csv, "nfet_01v8,ss"));

    // header, then 14 single figures, 4 slopes, 4 channel currents with 3 parts each, 3 fT models and errors,
    // 4 fV errors
    auto rows = std::count(csv.begin(), csv.end(), '\n');
    EXPECT_EQ(rows, 1 + 2 * (14 + 4 + 16 + 6 + 4));
    EXPECT_TRUE(has(csv, "\nnfet_01v8,tt,n_local_high,25,,1.543,1\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,junctions_at_reference,-40,1.8,3e-15,A\n")) << csv;
}

TEST(FitReportPlot, WritesBothPngsOfAFlavour) {
    auto tt = hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference());
    auto ss = hand_fit("nfet_01v8", Polarity::nmos, "ss", 1.311, 20.9, quiet_reference());
    ss.voltage.errors.pop_back();
    ss.voltage.errors.pop_back();
    ss.voltage.worst_error = 0.002;
    auto folder = idle_nadir::testing::run_folder();

    auto pngs = plot_fits({fitted(tt), fitted(ss), failed("pfet_01v8_hvt", "tt", "no store file")}, folder,
                          idle_nadir::testing::source_dir() / "templates", FitRules{});
    ASSERT_EQ(pngs.size(), 2u);
    EXPECT_EQ(pngs[0], folder / "thermal_nfet_01v8.png");
    EXPECT_EQ(pngs[1], folder / "voltage_nfet_01v8.png");
    for (const auto* file : {"thermal_nfet_01v8.png", "thermal_nfet_01v8.gp", "thermal_nfet_01v8.dat",
                             "voltage_nfet_01v8.png", "voltage_nfet_01v8.gp", "voltage_nfet_01v8.dat"})
        EXPECT_TRUE(std::filesystem::exists(folder / file)) << file;
}

TEST(FitReportPlot, MissingTemplateThrows) {
    auto fit = hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference());
    auto templates = idle_nadir::testing::run_folder("templates");
    std::filesystem::copy_file(idle_nadir::testing::source_dir() / "templates/fit_thermal.gp", templates / "fit_thermal.gp");
    EXPECT_THROW(plot_fits({fitted(fit)}, idle_nadir::testing::run_folder("plots"), templates, FitRules{}), std::runtime_error);
}

// unit terms

TEST(FitReportUnits, TablesGiveBoundsUnderTheFloorAndNameTheirRun) {
    auto fit = hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, quiet_reference());
    auto units = hand_units("pfet_01v8_hvt", Polarity::pmos, two_sizes, 2.2486e-12, 1.4991e-12);
    auto text = report({with_units(fitted(fit), units)});
    auto flavour = section(text, "### Unit terms of pfet_01v8_hvt");
    auto process = section(text, "#### Unit terms of pfet_01v8_hvt at tt");
    ASSERT_FALSE(process.empty()) << text;

    EXPECT_TRUE(has(flavour, "| check | 0.42 | 0.1218 | 1.42 | 1 |")) << flavour;
    EXPECT_TRUE(has(flavour, "| first of the solve | 1 | 0.26 | 2.52 | 1.52 |")) << flavour;
    EXPECT_TRUE(has(flavour, "[unit_pfet_01v8_hvt.png](fits/unit_pfet_01v8_hvt.png)")) << flavour;
    EXPECT_TRUE(has(process, "From the ngspice-45 session whose store file was written at 2026-12-23 13:10 UTC, at V* = 1.80 V."));

    // GIDL by drawn size, at V* only
    EXPECT_TRUE(has(process, "| T (C) | GIDL at 0.42/0.15 um (A) | GIDL at 1/0.15 um (A) |")) << process;
    EXPECT_TRUE(has(process, "| 25 | 2.2486e-12 | 1.4991e-12 |")) << process;
    EXPECT_TRUE(has(process, "From -40 C to 125 C the GIDL of each size moves by at most 0.0e+00 of its value at V*.")) << process;

    // junctions, with bounds under the floor of 1.8e-16 A
    EXPECT_TRUE(has(process, "| -40 | 1.00018e-14 | under 1.8e-16 | under 1.8e-16 | under 1.8e-16 | not solved | not solved | "
                             "not judged |")) << process;
    EXPECT_TRUE(has(process, "| 25 | 1.00018e-14 | 8.7580e-16 | 2.4490e-15 | under 1.8e-16 | 1.4800e-15 | 3.2300e-16 | "
                             "not judged |")) << process;
    EXPECT_TRUE(has(process, "| 125 | 1.00018e-14 | 1.2290e-11 | 3.4360e-11 | 7.0600e-12 | 2.0770e-11 | 4.5310e-12 | 1.00030 |"))
        << process;
    EXPECT_FALSE(has(process, "1.6000e-20"));
    EXPECT_TRUE(has(process, "The check junction is judged at 2 of the grid's 4 points. Its current from Ja and Jsw over its "
                             "simulated current lies farthest from 1 at 125 C and 1.60 V, at 0.99900.")) << process;
    EXPECT_FALSE(has(text, "## Failed"));
}

TEST(FitReportUnits, WorstCheckAndGidlSpreadInEitherOrder) {
    auto units = hand_units("pfet_01v8_hvt", Polarity::pmos, two_sizes, 2.2486e-12, 1.4991e-12);
    units.points[0].gidl[1] = 1.4991e-12 * 1.002;
    for (int order = 0; order < 2; ++order) {
        auto text = report({with_units(fitted(hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, quiet_reference())),
                                       units)});
        EXPECT_TRUE(has(text, "farthest from 1 at 125 C and 1.60 V, at 0.99900.")) << text;
        EXPECT_TRUE(has(text, "the GIDL of each size moves by at most 2.0e-03 of its value at V*.")) << text;
        std::reverse(units.points.begin(), units.points.end());
    }
}

TEST(FitReportUnits, FlavourThatTheCellsDoNotDrawHasNoGidlTable) {
    auto fit = hand_fit("special_nfet_01v8", Polarity::nmos, "tt", 1.41, 9.8, quiet_reference());
    auto text = report({with_units(fitted(fit), hand_units("special_nfet_01v8", Polarity::nmos, {}, 0, 0))});
    auto process = section(text, "#### Unit terms of special_nfet_01v8 at tt");
    EXPECT_TRUE(has(process, "The standby cells draw no special_nfet_01v8, so it has no GIDL table.")) << process;
    EXPECT_FALSE(has(process, "GIDL at"));

    // a flavour whose GIDL lies under the floor everywhere
    auto none = report({with_units(fitted(hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.5, 10.7, quiet_reference())),
                                   hand_units("nfet_01v8", Polarity::nmos, two_sizes, 0, 0))});
    EXPECT_TRUE(has(none, "The standby cells draw nfet_01v8 at 0.42/0.15 um and 1/0.15 um. None of these carries GIDL above "
                          "the floor at V* at any grid temperature, so we give no table of bounds.")) << none;
    EXPECT_FALSE(has(none, "| 25 | under 1.8e-16 | under 1.8e-16 |")) << none;
}

TEST(FitReportUnits, FailedCheckIsReportedWithItsTable) {
    auto fit = hand_fit("nfet_01v8", Polarity::nmos, "ss", 1.406, 9.5, quiet_reference());
    auto entry = with_units(fitted(fit), hand_units("nfet_01v8", Polarity::nmos, two_sizes, 0, 0));
    entry.units->points[2].predicted_check = 1.03 * entry.units->points[2].junctions[2];
    entry.units_failure = "unit terms of nfet_01v8 ss: at 125 C and 1.8 V the check junction's current missed";
    auto text = report({entry});
    EXPECT_TRUE(has(text, "farthest from 1 at 125 C and 1.80 V, at 1.03000. That is more than 2% apart, so the unit terms of "
                          "nfet_01v8 at ss fail.")) << text;
    EXPECT_TRUE(has(section(text, "## Failed"), "| nfet_01v8 | ss | unit terms of nfet_01v8 ss: at 125 C")) << text;
}

TEST(FitReportUnits, GarbledUnitTermsThrow) {
    auto fit = hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, quiet_reference());
    auto good = hand_units("pfet_01v8_hvt", Polarity::pmos, two_sizes, 2.2486e-12, 1.4991e-12);
    EXPECT_NO_THROW(report({with_units(fitted(fit), good)}));

    auto other = good;
    other.flavour.name = "nfet_01v8";
    auto not_finite = good;
    not_finite.points[2].area_current = NAN;
    auto short_gidl = good;
    short_gidl.points[1].gidl.pop_back();
    auto off_reference = good;
    for (auto& point : off_reference.points) point.voltage = 1.60;
    auto failure_alone = fitted(fit);
    failure_alone.units_failure = "check missed";

    EXPECT_THROW(report({with_units(fitted(fit), other)}), std::runtime_error);
    EXPECT_THROW(report({with_units(fitted(fit), not_finite)}), std::runtime_error);
    EXPECT_THROW(report({with_units(fitted(fit), short_gidl)}), std::runtime_error);
    EXPECT_THROW(report({with_units(fitted(fit), off_reference)}), std::runtime_error);
    EXPECT_THROW(report({failure_alone}), std::runtime_error);
    EXPECT_THROW(fits_csv({with_units(fitted(fit), short_gidl)}, FitRules{}), std::runtime_error);
}

TEST(FitReportUnits, CsvRowsAtVStarWithBounds) {
    auto pmos = with_units(fitted(hand_fit("pfet_01v8_hvt", Polarity::pmos, "tt", 1.417, 17.6, quiet_reference())),
                           hand_units("pfet_01v8_hvt", Polarity::pmos, two_sizes, 2.2486e-12, 1.4991e-12));
    auto nmos = with_units(fitted(hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.5, 10.7, quiet_reference())),
                           hand_units("nfet_01v8", Polarity::nmos, two_sizes, 0, 0));
    auto csv = fits_csv({pmos, nmos}, FitRules{});
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,gidl_w0.42_l0.15,25,1.8,2.2486e-12,A\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,gidl_w1_l0.15,-40,1.8,1.4991e-12,A\n")) << csv;
    EXPECT_TRUE(has(csv, "\nnfet_01v8,tt,gidl_w0.42_l0.15_under,25,1.8,1.8e-16,A\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,undrawn_junction,125,1.8,1.00018e-14,A\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,junction_area_current,25,1.8,1.48e-15,A/um^2\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,junction_sidewall_current,125,1.8,4.531e-12,A/um\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,junction_check_ratio,125,1.8,1.0003,1\n")) << csv;
    EXPECT_TRUE(has(csv, "\npfet_01v8_hvt,tt,junction_check_worst,125,1.6,0.999,1\n")) << csv;
    EXPECT_FALSE(has(csv, "junction_area_current,-40"));
    EXPECT_FALSE(has(csv, "junction_check_ratio,25"));

    // three points at V*, each with 2 GIDL values and the undrawn junction, two solved, one judged, and the worst
    auto rows = std::count(csv.begin(), csv.end(), '\n');
    EXPECT_EQ(rows, 1 + 2 * (14 + 4 + 16 + 6 + 4) + 2 * (3 * 3 + 2 * 2 + 1 + 1));
}

TEST(FitReportPlot, WritesTheUnitPlotOfEveryFlavourWithUnitTerms) {
    auto folder = idle_nadir::testing::run_folder();
    auto tt = with_units(fitted(hand_fit("nfet_01v8", Polarity::nmos, "tt", 1.302, 21.4, quiet_reference())),
                         hand_units("nfet_01v8", Polarity::nmos, two_sizes, 0, 0));
    auto ss = with_units(failed("nfet_01v8", "ss", "no slope"), hand_units("nfet_01v8", Polarity::nmos, two_sizes, 0, 0));
    auto pmos = with_units(failed("pfet_01v8_hvt", "tt", "no slope"),
                           hand_units("pfet_01v8_hvt", Polarity::pmos, two_sizes, 2.2486e-12, 1.4991e-12));
    auto pngs = plot_fits({tt, ss, pmos}, folder, idle_nadir::testing::source_dir() / "templates", FitRules{});
    ASSERT_EQ(pngs.size(), 4u);
    EXPECT_EQ(pngs[2], folder / "unit_nfet_01v8.png");
    EXPECT_EQ(pngs[3], folder / "unit_pfet_01v8_hvt.png");
    for (const auto* file : {"unit_nfet_01v8.png", "unit_nfet_01v8.gp", "unit_nfet_01v8.dat", "unit_pfet_01v8_hvt.png"})
        EXPECT_TRUE(std::filesystem::exists(folder / file)) << file;

    // nfet_01v8 has no GIDL above the floor, so its panels leave the GIDL lines out
    auto data = read_text(folder / "unit_nfet_01v8.dat");
    EXPECT_FALSE(has(read_text(folder / "unit_nfet_01v8.gp"), "GIDL"));
    EXPECT_TRUE(has(read_text(folder / "unit_pfet_01v8_hvt.gp"), "'GIDL 0.42/0.15 um (A)'"));
    EXPECT_TRUE(has(data, "-40 ?\n"));
}
