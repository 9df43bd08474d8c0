// Markdown tables of the reports
#pragma once

#include <set>
#include <string>
#include <vector>

namespace idle_nadir {

// The columns in text_columns are left-aligned, the others right-aligned for numbers. The table ends in a
// blank line.
std::string markdown_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows,
                           const std::set<std::size_t>& text_columns);

// The first `leading` columns left-aligned
std::string markdown_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows,
                           std::size_t leading = 1);

}  // namespace idle_nadir
