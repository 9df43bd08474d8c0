#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <ctime>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

std::string read_text(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw std::runtime_error(fmt::format("{}: cannot read", file.string()));
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& file, const std::string& text) {
    if (file.has_parent_path()) fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error(fmt::format("{}: cannot write", file.string()));
}

std::string fill_template(const std::string& text, const std::vector<std::pair<std::string, std::string>>& values) {
    std::string result;
    std::size_t position = 0;
    std::vector<bool> used(values.size(), false);
    while (true) {
        auto open = text.find("{{", position);
        if (open == std::string::npos) break;
        auto close = text.find("}}", open);
        if (close == std::string::npos) throw std::runtime_error("template: unclosed placeholder");
        auto key = text.substr(open + 2, close - open - 2);
        auto found = std::find_if(values.begin(), values.end(), [&](const auto& entry) { return entry.first == key; });
        if (found == values.end()) throw std::runtime_error(fmt::format("template: no value for {{{{{}}}}}", key));
        used[static_cast<std::size_t>(found - values.begin())] = true;
        result += text.substr(position, open - position) + found->second;
        position = close + 2;
    }
    for (std::size_t i = 0; i < values.size(); ++i)
        if (!used[i]) throw std::runtime_error(fmt::format("template: no place for {{{{{}}}}}", values[i].first));
    return result + text.substr(position);
}

std::string deck_number(double value) { return fmt::format("{:.12g}", value); }

std::string compose_values(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("compose of no values");
    std::string text;
    for (double value : values) text += "(" + deck_number(value) + ") ";
    return text + "(" + deck_number(values.back()) + ")";
}

bool is_word(const std::string& text) {
    return !text.empty() &&
           std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

std::string utc_now() {
    auto now = std::chrono::system_clock::to_time_t(std::chrono::system_clock::now());
    std::tm parts{};
    gmtime_r(&now, &parts);
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M UTC", &parts);
    return text;
}

std::string node_name(const std::string& port) {
    std::string node = port;
    std::transform(node.begin(), node.end(), node.begin(), [](unsigned char c) { return std::tolower(c); });
    return node;
}

void refuse_ports_named_like(const std::string& cell, const std::vector<std::string>& ports,
                             const std::vector<std::string>& vectors, const std::string& script) {
    for (const auto& port : ports)
        if (std::find(vectors.begin(), vectors.end(), node_name(port)) != vectors.end())
            throw std::runtime_error(fmt::format("{}: port {} has the name of a vector of the {} script", cell, port,
                                                 script));
}

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    for (std::string word; stream >> word;) result.push_back(word);
    return result;
}

std::optional<std::string> parse_printed_vector(const std::string& line, const std::string& name,
                                                std::vector<double>& values) {
    auto fields = split_words(line);
    if (fields.size() < 5 || fields[0] != name || fields[1] != "=" || fields[2] != "(" || fields.back() != ")")
        return "no " + name + " vector, or one cut short or empty";
    values.clear();
    for (std::size_t i = 3; i + 1 < fields.size(); ++i) {
        double value = 0;
        if (!parse_number(fields[i], value)) return "a value that does not parse";
        values.push_back(value);
    }
    return std::nullopt;
}

bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    try {
        std::size_t used = 0;
        value = std::stod(text, &used);
        return used == text.size() && std::isfinite(value);
    } catch (const std::exception&) {
        return false;
    }
}

bool printed_equal(double printed, double planned) {
    return std::fabs(printed - planned) <= 1e-5 * std::max(1.0, std::fabs(planned));
}

}  // namespace idle_nadir
