#include "report/markdown.h"

namespace idle_nadir {

std::string markdown_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows,
                           const std::set<std::size_t>& text_columns) {
    std::string text = "|";
    for (const auto& column : header) text += " " + column + " |";
    text += "\n|";
    for (std::size_t i = 0; i < header.size(); ++i) text += text_columns.count(i) ? "---|" : "---:|";
    text += "\n";
    for (const auto& row : rows) {
        text += "|";
        for (const auto& entry : row) text += " " + entry + " |";
        text += "\n";
    }
    return text + "\n";
}

std::string markdown_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows,
                           std::size_t leading) {
    std::set<std::size_t> text_columns;
    for (std::size_t i = 0; i < leading; ++i) text_columns.insert(i);
    return markdown_table(header, rows, text_columns);
}

}  // namespace idle_nadir
