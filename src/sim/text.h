// Files and templates
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace idle_nadir {

std::string read_text(const std::filesystem::path& file);
void write_text(const std::filesystem::path& file, const std::string& text);

// Fills {{name}} placeholders; an unknown placeholder, or a value with no place, is an error
std::string fill_template(const std::string& text, const std::vector<std::pair<std::string, std::string>>& values);

}  // namespace idle_nadir
