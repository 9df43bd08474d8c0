// ngspice in batch mode, one merged stream
#pragma once

#include "sim/cache.h"
#include "sim/text.h"

#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

// "ngspice-45", from the banner of `ngspice --version`; a banner without it is an error
std::string ngspice_version(const std::filesystem::path& run_folder);

// The whole text that `ngspice --version` prints, which goes into every cache key
std::string ngspice_banner(const std::filesystem::path& run_folder);

// Writes the deck and the kit's spinit as .spiceinit into the run folder, runs
// `stdbuf -oL -eL ngspice -b` on one thread, and returns the merged output.
// A non-zero exit throws with the log kept.
std::string run_ngspice(const std::filesystem::path& run_folder, const std::filesystem::path& spinit,
                        const std::string& deck_name, const std::string& deck_text);

// The same through the result cache, keyed by the deck and everything it reads
std::string run_ngspice_cached(ResultCache& cache, const std::filesystem::path& run_folder,
                               const std::filesystem::path& spinit, const std::string& deck_name,
                               const std::string& deck_text);

}  // namespace idle_nadir
