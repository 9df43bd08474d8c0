#include "report/gnuplot.h"
#include "report/histogram.h"
#include "sim/text.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace idle_nadir;

namespace {

StateValue ratio_value(double shipped_picowatt, double measured_picowatt) {
    StateValue value;
    value.cell = "cov3";
    value.corner = "tt_025C_1v80";
    value.netlist = "plain";
    value.when = "!A";
    value.inputs = {"A"};
    value.states.push_back(0);
    value.shipped = shipped_picowatt * 1e-12;
    value.measured = measured_picowatt * 1e-12;
    return value;
}

// Ratios 0.1, 0.5, 1, 1.5, 10^0.2499, 10^0.25 and 10, three of them on an edge of 0.25 decades
std::vector<StateValue> hand_values() {
    return {ratio_value(1, 10),  ratio_value(4.5, 9), ratio_value(3, 3), ratio_value(15, 10),
            ratio_value(std::pow(10.0, 0.2499), 1), ratio_value(std::pow(10.0, 0.25), 1), ratio_value(10, 1)};
}

std::string histogram_template() { return read_text(idle_nadir::testing::source_dir() / "templates/histogram.gp"); }

}  // namespace

TEST(Histogram, HandCountedWithValuesOnEdges) {
    auto histogram = log_ratio_histogram(hand_values());
    EXPECT_EQ(histogram.low, -1.0);
    EXPECT_EQ(histogram.width, 0.25);
    // bins from -1 to 1.25 decades
    EXPECT_EQ(histogram.counts, (std::vector<std::size_t>{1, 0, 1, 0, 3, 1, 0, 0, 1}));
}

TEST(Histogram, EmptyOrNonPositiveThrows) {
    EXPECT_THROW(log_ratio_histogram({}), std::runtime_error);
    EXPECT_THROW(log_ratio_histogram({ratio_value(0, 1)}), std::runtime_error);
    EXPECT_THROW(log_ratio_histogram({ratio_value(1, -1)}), std::runtime_error);
    EXPECT_THROW(log_ratio_histogram({ratio_value(1, 1)}, 0.0), std::runtime_error);
}

TEST(HistogramPlot, WritesAPng) {
    auto values = hand_values();
    CornerMedian median{"tt_025C_1v80", "plain", values.size(), median_error(values), median_limit("plain")};
    auto png = plot_histogram(idle_nadir::testing::run_folder(), histogram_template(), median, log_ratio_histogram(values));
    EXPECT_EQ(png.filename(), "histogram_tt_025C_1v80_plain.png");
    ASSERT_TRUE(std::filesystem::exists(png));
    EXPECT_GT(std::filesystem::file_size(png), 0u);
}

TEST(HistogramPlot, GarbledTemplateThrowsWithGnuplotOutput) {
    auto values = hand_values();
    CornerMedian median{"tt_025C_1v80", "plain", values.size(), median_error(values), median_limit("plain")};
    auto garbled = "sett xrange [0:1]\n" + histogram_template();
    try {
        plot_histogram(idle_nadir::testing::run_folder(), garbled, median, log_ratio_histogram(values));
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("invalid command"), std::string::npos) << error.what();
    }
}

TEST(HistogramPlot, MissingGnuplotThrows) {
    auto folder = idle_nadir::testing::run_folder();
    write_text(folder / "empty.gp", "\n");
    EXPECT_THROW(run_gnuplot(folder, "empty.gp", "empty.png", "gnuplot-not-installed"), std::runtime_error);
}

TEST(HistogramPlot, OverviewOfTwoCornersWritesAPng) {
    auto overview = read_text(idle_nadir::testing::source_dir() / "templates/histogram_overview.gp");
    auto values = hand_values();
    auto histogram = log_ratio_histogram(values);
    std::vector<CornerMedian> medians;
    for (const auto* corner : {"tt_025C_1v80", "ss_100C_1v60"})
        for (const auto* netlist : {"plain", "extracted"})
            medians.push_back({corner, netlist, values.size(), median_error(values), median_limit(netlist)});
    std::vector<Histogram> histograms(medians.size(), histogram);

    auto folder = idle_nadir::testing::run_folder();
    auto png = plot_overview(folder, overview, medians, histograms, "overview.png");
    EXPECT_GT(std::filesystem::file_size(png), 0u);

    // a corner without its extracted histogram
    medians.pop_back();
    histograms.pop_back();
    EXPECT_THROW(plot_overview(folder, overview, medians, histograms, "overview.png"), std::runtime_error);
}
