#include "sim/ngspice.h"

#include "sim/process.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

std::string ngspice_version(const fs::path& run_folder) {
    fs::create_directories(run_folder);
    auto log = run_folder / "ngspice_version.log";
    auto result = run_process({"ngspice", "--version"}, run_folder, log);
    auto text = read_text(log);
    auto start = text.find("ngspice-");
    if (result.exit_code != 0 || start == std::string::npos)
        throw std::runtime_error(fmt::format("ngspice --version gave no version; log kept in {}", log.string()));
    auto end = text.find_first_of(" \n", start);
    return text.substr(start, end - start);
}

std::string ngspice_banner(const fs::path& run_folder) {
    fs::create_directories(run_folder);
    auto log = run_folder / "ngspice_banner.log";
    auto result = run_process({"ngspice", "--version"}, run_folder, log);
    if (result.exit_code != 0)
        throw std::runtime_error(fmt::format("ngspice --version exited with {}; log kept in {}", result.exit_code,
                                             log.string()));
    return read_text(log);
}

std::string run_ngspice(const fs::path& run_folder, const fs::path& spinit, const std::string& deck_name,
                        const std::string& deck_text) {
    fs::create_directories(run_folder);
    fs::copy_file(spinit, run_folder / ".spiceinit", fs::copy_options::overwrite_existing);
    write_text(run_folder / deck_name, deck_text);

    auto log = run_folder / (fs::path(deck_name).stem().string() + ".log");
    auto result = run_process({"stdbuf", "-oL", "-eL", "ngspice", "-b", deck_name}, run_folder, log,
                              {{"OMP_NUM_THREADS", "1"}});
    // stdbuf reports a missing ngspice as exit 127
    if (result.exit_code != 0)
        throw std::runtime_error(fmt::format("ngspice exited with {} on {}; log kept in {}", result.exit_code,
                                             (run_folder / deck_name).string(), log.string()));
    return read_text(log);
}

std::string run_ngspice_cached(ResultCache& cache, const fs::path& run_folder, const fs::path& spinit,
                               const std::string& deck_name, const std::string& deck_text) {
    auto key = cache.key(deck_text, run_folder, spinit);
    return cached_run(cache, key, [&] { return run_ngspice(run_folder, spinit, deck_name, deck_text); });
}

}  // namespace idle_nadir
