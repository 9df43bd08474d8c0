#include "report/pending.h"

#include "sim/text.h"

#include <fmt/format.h>

#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace {

std::vector<std::string> key_parts(const std::string& key) {
    std::vector<std::string> parts;
    std::istringstream stream(key);
    for (std::string part; std::getline(stream, part, ':');) parts.push_back(part);
    return parts;
}

// Accuracy gates by the words their keys use
const std::vector<std::string>& accuracy_words() {
    static const std::vector<std::string> words{"playback", "unseen", "block-standby", "audit-accuracy", "timed-paths"};
    return words;
}

}  // namespace

std::vector<PendingRow> read_pending(const std::filesystem::path& file) {
    if (!std::filesystem::exists(file)) throw std::runtime_error(fmt::format("{}: pending list not found", file.string()));
    std::vector<PendingRow> rows;
    std::istringstream stream(read_text(file));
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#') continue;
        if (first != 0) throw std::runtime_error(fmt::format("{}:{}: a row must start with its key", file.string(), number));

        auto end = line.find_first_of(" \t");
        PendingRow row{line.substr(0, end), "", number};
        if (end != std::string::npos) {
            auto start = line.find_first_not_of(" \t", end);
            if (start != std::string::npos) row.reason = line.substr(start);
        }
        auto parts = key_parts(row.key);
        if (parts.size() < 2 || parts.size() > 3 || parts[0].empty() || parts[1].empty())
            throw std::runtime_error(fmt::format("{}:{}: key '{}' is not NAME:CHECK or NAME:CHECK:ITEM", file.string(), number, row.key));
        if (row.reason.empty())
            throw std::runtime_error(fmt::format("{}:{}: row {} has no reason", file.string(), number, row.key));
        rows.push_back(row);
    }
    return rows;
}

std::vector<std::string> standing_accuracy_rows(const std::vector<PendingRow>& rows) {
    std::vector<std::string> standing;
    for (const auto& row : rows) {
        auto parts = key_parts(row.key);
        if (parts[1] == "unbuilt") continue;

        if (parts[0] == "audit" && parts[1] == "median") {
            if (row.reason.rfind("kit:", 0) != 0)
                standing.push_back(fmt::format("line {}: {} is an audit median without a 'kit:' finding", row.line, row.key));
            continue;
        }
        // signoff's median against the kit's tables
        if (parts[1] == "reference") {
            standing.push_back(fmt::format("line {}: {} is the kit median of the timing tables", row.line, row.key));
            continue;
        }
        // signoff's runs of the audit's corrected Liberty judge our own accuracy
        if (parts[0].rfind("audit_", 0) == 0) {
            standing.push_back(fmt::format("line {}: {} is the audit's own accuracy gate", row.line, row.key));
            continue;
        }
        for (const auto& word : accuracy_words())
            if (row.key.find(word) != std::string::npos) {
                standing.push_back(fmt::format("line {}: {} is an accuracy gate ({})", row.line, row.key, word));
                break;
            }
    }
    return standing;
}

}  // namespace idle_nadir
