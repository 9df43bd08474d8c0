// Result cache of ngspice runs, keyed by the contents of everything a run reads
#pragma once

#include <atomic>
#include <cstddef>
#include <filesystem>
#include <functional>
#include <mutex>
#include <optional>
#include <string>

namespace idle_nadir {

// Lower-case hex
std::string sha256_hex(const std::string& text);

struct CacheCounts {
    std::size_t hits = 0;
    std::size_t misses = 0;
    std::size_t removed = 0;   // entries that failed a check; each is also a miss
    std::size_t runs() const { return hits + misses; }
};

// Entries live at ROOT/KEY[0..1]/KEY.json. Loads and stores may run on several threads at once.
class ResultCache {
public:
    ResultCache(std::filesystem::path root, std::string simulator);

    // SHA-256 over the simulator string, the spinit, the deck, and every file that the deck reaches through
    // .lib and .include, each by its contents. A relative name is resolved from the folder of the file that
    // names it, or from the run folder for the deck. A named file that does not exist throws with its name.
    std::string key(const std::string& deck_text, const std::filesystem::path& run_folder,
                    const std::filesystem::path& spinit) const;

    // The stored output, or nothing. An entry that does not parse, was written for another key or simulator,
    // or whose output does not match its hash is removed.
    std::optional<std::string> load(const std::string& key);

    // Written to a temporary file in the entry's folder and renamed into place
    void store(const std::string& key, const std::string& output);

    std::filesystem::path entry(const std::string& key) const;
    const std::string& simulator() const { return simulator_; }
    CacheCounts counts() const;

private:
    std::filesystem::path root_;
    std::string simulator_;
    std::atomic<std::size_t> hits_{0};
    std::atomic<std::size_t> misses_{0};
    std::atomic<std::size_t> removed_{0};
    std::mutex replace_lock_;
};

// A hit returns the stored output; a miss calls run and stores what it returns. A run that throws stores nothing.
std::string cached_run(ResultCache& cache, const std::string& key, const std::function<std::string()>& run);

// "pool: 42 jobs, 51 runs, 51 hits, 0 misses, 0 removed, 0 model loads, 1.80 s"
std::string pool_summary(std::size_t jobs, const CacheCounts& counts, double seconds);

}  // namespace idle_nadir
