// Liberty files read into a tree of groups and attributes
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace idle_nadir::liberty {

// The parser recurses once per group level. The kit nests five deep (library, cell, pin, timing, table).
constexpr int max_group_depth = 64;

// what() is "FILE:LINE: message", with line 0 for a file that cannot be read
struct LibertyError : std::runtime_error {
    LibertyError(const std::string& file, int line, const std::string& problem);

    std::string file;
    int line;
};

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // one for "name : value;", each argument for "name (a, b, c);"
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;                // library, cell, pin, leakage_power, ...
    std::vector<std::string> names;  // the arguments in parentheses
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    const Attribute* attribute(const std::string& name) const;  // the first, or nullptr
    std::vector<const Group*> groups_of(const std::string& type) const;
};

// Values and names are stored without their quotes, and a backslash-newline inside a string is dropped.
// A define (...) statement is a complex attribute. Lines count from 1.
// Any syntax error stops the parse with a LibertyError naming source and line.
Group parse_liberty(const std::string& text, const std::string& source);

// The single top-level group of the file
Group read_liberty(const std::filesystem::path& file);

}  // namespace idle_nadir::liberty
