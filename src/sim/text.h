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

// A value as decks write it, with twelve significant digits
std::string deck_number(double value);

// The node of a port, in lower case
std::string node_name(const std::string& port);

// Fields of a line split at white space
std::vector<std::string> split_words(const std::string& line);

// The whole text as one finite number
bool parse_number(const std::string& text, double& value);

// A value that ngspice printed with six digits, against the one the plan set
bool printed_equal(double printed, double planned);

}  // namespace idle_nadir
