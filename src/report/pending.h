// The pending list, signoff/pending
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

struct PendingRow {
    std::string key;     // NAME:CHECK or NAME:CHECK:ITEM
    std::string reason;
    int line = 0;
};

// Rows are "KEY  reason"; blank lines and lines starting with # are skipped.
// A missing file, a row without a reason, or a key without a check is an error naming the line.
std::vector<PendingRow> read_pending(const std::filesystem::path& file);

// Rows that may not stand: an accuracy gate that is built and missed, or an audit median without a kit
// finding. A part not built yet stands under the check "unbuilt" and passes here.
std::vector<std::string> standing_accuracy_rows(const std::vector<PendingRow>& rows);

}  // namespace idle_nadir
