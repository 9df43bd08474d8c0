#include "report/histogram.h"

#include "report/gnuplot.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

constexpr std::size_t max_bins = 10000;
constexpr double edge_snap = 1e-9;  // of a bin

// Bin index on the grid of multiples of width, an edge taking the bin above it
double grid_index(double decades, double width) {
    double index = decades / width;
    double nearest = std::round(index);
    if (std::fabs(index - nearest) < edge_snap) return nearest;
    return std::floor(index);
}

std::string gnuplot_string(const std::string& text) {
    std::string quoted = "'";
    for (char character : text) quoted += character == '\'' ? std::string("''") : std::string(1, character);
    return quoted + "'";
}

// Corner and netlist names become file names, so we keep them to plain characters
void check_file_part(const std::string& part) {
    bool plain = !part.empty() && std::all_of(part.begin(), part.end(), [](unsigned char character) {
        return std::isalnum(character) || character == '_' || character == '-' || character == '.';
    });
    if (!plain) throw std::runtime_error(fmt::format("'{}' cannot name a plot file", part));
}

void check_histogram(const Histogram& histogram, const std::string& owner) {
    if (histogram.counts.empty() || !std::isfinite(histogram.low) || !std::isfinite(histogram.width) ||
        histogram.width <= 0.0)
        throw std::runtime_error(fmt::format("{}: the histogram has no bins", owner));
}

std::size_t total(const Histogram& histogram) {
    std::size_t sum = 0;
    for (auto count : histogram.counts) sum += count;
    return sum;
}

double high(const Histogram& histogram) {
    return histogram.low + histogram.width * static_cast<double>(histogram.counts.size());
}

// Bin centres and counts over [low, high), zero outside the histogram's own bins
std::string data_block(const Histogram& histogram, double low, double high_end) {
    std::string text;
    auto bins = static_cast<long>(std::llround((high_end - low) / histogram.width));
    auto offset = static_cast<long>(std::llround((histogram.low - low) / histogram.width));
    for (long bin = 0; bin < bins; ++bin) {
        long own_bin = bin - offset;
        std::size_t count = own_bin >= 0 && own_bin < static_cast<long>(histogram.counts.size())
                                ? histogram.counts[static_cast<std::size_t>(own_bin)]
                                : 0;
        text += fmt::format("{:.9g} {}\n", low + (static_cast<double>(bin) + 0.5) * histogram.width, count);
    }
    return text;
}

std::string median_text(const CornerMedian& median) {
    return fmt::format("{} values, median {:.1f}% (limit {:.0f}%)", median.values, 100.0 * median.median,
                       100.0 * median.limit);
}

}  // namespace

Histogram log_ratio_histogram(const std::vector<StateValue>& values, double width) {
    if (values.empty()) throw std::runtime_error("histogram of no state values");
    if (!std::isfinite(width) || width <= 0.0)
        throw std::runtime_error(fmt::format("histogram bin width {} is not finite and positive", width));

    std::vector<double> indices;
    for (const auto& value : values) indices.push_back(grid_index(std::log10(value.ratio()), width));
    auto [least, most] = std::minmax_element(indices.begin(), indices.end());
    if (*most - *least + 1 > static_cast<double>(max_bins))
        throw std::runtime_error(fmt::format("histogram of {} bins, over {}", *most - *least + 1, max_bins));

    Histogram histogram;
    histogram.width = width;
    histogram.low = *least * width;
    histogram.counts.assign(static_cast<std::size_t>(*most - *least) + 1, 0);
    for (double index : indices) ++histogram.counts[static_cast<std::size_t>(index - *least)];
    return histogram;
}

fs::path plot_histogram(const fs::path& folder, const std::string& template_text, const CornerMedian& median,
                        const Histogram& histogram) {
    auto owner = median.corner + " " + median.netlist;
    check_file_part(median.corner);
    check_file_part(median.netlist);
    check_histogram(histogram, owner);
    if (total(histogram) != median.values)
        throw std::runtime_error(fmt::format("{}: the histogram counts {} values and the median {}", owner,
                                             total(histogram), median.values));

    // ratio 1 stays in view
    double low = std::min(histogram.low, 0.0);
    double high_end = std::max(high(histogram), 0.0);

    auto stem = fmt::format("histogram_{}_{}", median.corner, median.netlist);
    fs::create_directories(folder);
    write_text(folder / (stem + ".dat"), data_block(histogram, low, high_end));
    auto script = fill_template(template_text, {
        {"png", gnuplot_string(stem + ".png")},
        {"data", gnuplot_string(stem + ".dat")},
        {"title", gnuplot_string(fmt::format("{} {}, {}", median.corner, median.netlist, median_text(median)))},
        {"width", fmt::format("{:.9g}", histogram.width)},
        {"xlow", fmt::format("{:.9g}", low)},
        {"xhigh", fmt::format("{:.9g}", high_end)},
    });
    write_text(folder / (stem + ".gp"), script);
    run_gnuplot(folder, stem + ".gp", stem + ".png");
    return folder / (stem + ".png");
}

fs::path plot_overview(const fs::path& folder, const std::string& template_text,
                       const std::vector<CornerMedian>& medians, const std::vector<Histogram>& histograms,
                       const std::string& file_name) {
    if (medians.empty()) throw std::runtime_error("overview of no corners");
    if (medians.size() != histograms.size())
        throw std::runtime_error(fmt::format("overview of {} medians and {} histograms", medians.size(), histograms.size()));
    if (fs::path(file_name).extension() != ".png" || fs::path(file_name).filename() != file_name)
        throw std::runtime_error(fmt::format("overview file '{}' is not a PNG name without a folder", file_name));

    // corners in order, plain and extracted in each
    std::vector<std::string> corners;
    for (std::size_t i = 0; i < medians.size(); ++i) {
        const auto& median = medians[i];
        auto owner = median.corner + " " + median.netlist;
        median_limit(median.netlist);
        check_histogram(histograms[i], owner);
        if (histograms[i].width != histograms[0].width)
            throw std::runtime_error(fmt::format("{}: bins of {} decades, not {}", owner, histograms[i].width,
                                                 histograms[0].width));
        if (total(histograms[i]) != median.values)
            throw std::runtime_error(fmt::format("{}: the histogram counts {} values and the median {}", owner,
                                                 total(histograms[i]), median.values));
        for (std::size_t j = 0; j < i; ++j)
            if (medians[j].corner == median.corner && medians[j].netlist == median.netlist)
                throw std::runtime_error(fmt::format("{}: given twice", owner));
        if (std::find(corners.begin(), corners.end(), median.corner) == corners.end()) corners.push_back(median.corner);
    }
    auto index_of = [&](const std::string& corner, const std::string& netlist) {
        for (std::size_t i = 0; i < medians.size(); ++i)
            if (medians[i].corner == corner && medians[i].netlist == netlist) return i;
        throw std::runtime_error(fmt::format("{}: no {} histogram for the overview", corner, netlist));
    };

    double low = 0.0, high_end = 0.0;
    for (const auto& histogram : histograms) {
        low = std::min(low, histogram.low);
        high_end = std::max(high_end, high(histogram));
    }

    // two data blocks per corner, plain then extracted
    std::string data, corner_names, plain_titles, extracted_titles;
    for (const auto& corner : corners) {
        auto plain = index_of(corner, "plain");
        auto extracted = index_of(corner, "extracted");
        data += data_block(histograms[plain], low, high_end) + "\n\n";
        data += data_block(histograms[extracted], low, high_end) + "\n\n";
        auto separator = corner_names.empty() ? "" : ", ";
        corner_names += separator + gnuplot_string(corner);
        plain_titles += separator + gnuplot_string("plain, " + median_text(medians[plain]));
        extracted_titles += separator + gnuplot_string("extracted, " + median_text(medians[extracted]));
    }

    auto columns = static_cast<std::size_t>(std::ceil(std::sqrt(static_cast<double>(corners.size()))));
    auto rows = (corners.size() + columns - 1) / columns;
    auto stem = fs::path(file_name).stem().string();
    fs::create_directories(folder);
    write_text(folder / (stem + ".dat"), data);
    auto script = fill_template(template_text, {
        {"png", gnuplot_string(file_name)},
        {"data", gnuplot_string(stem + ".dat")},
        {"size", fmt::format("{},{}", 420 * columns, 300 * rows)},
        {"rows", std::to_string(rows)},
        {"columns", std::to_string(columns)},
        {"panels", std::to_string(corners.size())},
        {"corners", corner_names},
        {"plain_titles", plain_titles},
        {"extracted_titles", extracted_titles},
        {"width", fmt::format("{:.9g}", histograms[0].width)},
        {"xlow", fmt::format("{:.9g}", low)},
        {"xhigh", fmt::format("{:.9g}", high_end)},
    });
    write_text(folder / (stem + ".gp"), script);
    run_gnuplot(folder, stem + ".gp", file_name);
    return folder / file_name;
}

}  // namespace idle_nadir
