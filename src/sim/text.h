// Files and templates
#pragma once

#include <filesystem>
#include <optional>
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

// The values of a control script's compose, each bracketed, since compose reads "125 -40" as one value,
// 85. The last value is repeated, because compose of a single value gives a scalar that cannot be indexed.
std::string compose_values(const std::vector<double>& values);

// Letters, digits and underscores only, and at least one: a model, section or cell name that a deck line
// or an echoed row can carry
bool is_word(const std::string& text);

// The time now, as stores record it: "2026-12-23 13:10 UTC"
std::string utc_now();

// The node of a port, in lower case
std::string node_name(const std::string& port);

// Throws when a port's node has the name of one of a control script's vectors. After an op or a
// transient, ngspice reads the node vector of the plot in place of the script's vector of that name.
void refuse_ports_named_like(const std::string& cell, const std::vector<std::string>& ports,
                             const std::vector<std::string>& vectors, const std::string& script);

// Fields of a line split at white space
std::vector<std::string> split_words(const std::string& line);

// The whole text as one finite number
bool parse_number(const std::string& text, double& value);

// One vector as ngspice's `print line` gives it, "NAME = ( v0 v1 ... )", into values. Returns the reason where
// the line is not that vector, holds no value, or a value does not parse.
std::optional<std::string> parse_printed_vector(const std::string& line, const std::string& name,
                                                std::vector<double>& values);

// A value that ngspice printed with six digits, against the one the plan set
bool printed_equal(double printed, double planned);

}  // namespace idle_nadir
