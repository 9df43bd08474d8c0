// Histograms of shipped over measured leakage, plotted with gnuplot
#pragma once

#include "audit/findings.h"

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

// Counts of log10(shipped/measured), bin k spanning [low + k width, low + (k+1) width)
struct Histogram {
    double low = 0, width = 0;
    std::vector<std::size_t> counts;
};

// Bins of `width` decades aligned on multiples of width and spanning every value. A value within a
// billionth of a bin of an edge counts as on it, so that a ratio of 10 that division leaves a rounding
// step short still falls in the bin that starts at 1 decade. Throws on an empty list, a ratio of a
// non-positive value, a width that is not finite and positive, or more than 10000 bins.
Histogram log_ratio_histogram(const std::vector<StateValue>& values, double width = 0.25);

// Renders templates/histogram.gp for one corner and netlist into histogram_CORNER_NETLIST.gp with its
// data file beside it, and plots histogram_CORNER_NETLIST.png in folder (640x400). Returns the PNG path.
// Throws as run_gnuplot does, on an empty histogram, and on one whose counts do not add up to the
// median's values.
std::filesystem::path plot_histogram(const std::filesystem::path& folder, const std::string& template_text,
                                     const CornerMedian& median, const Histogram& histogram);

// Renders templates/histogram_overview.gp into one PNG, file_name in folder, with a panel per corner in
// the order given and the plain and extracted histograms as two series in each panel. Every corner needs
// both netlists, once each, and all histograms one bin width; otherwise, or when the lists are not
// parallel, it throws. Returns the PNG path.
std::filesystem::path plot_overview(const std::filesystem::path& folder, const std::string& template_text,
                                    const std::vector<CornerMedian>& medians,
                                    const std::vector<Histogram>& histograms,  // parallel to medians
                                    const std::string& file_name);

}  // namespace idle_nadir
