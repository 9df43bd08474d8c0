#include "report/gnuplot.h"

#include "sim/process.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

// Lines that gnuplot may print and that we know to be harmless. None has been seen on this machine.
const std::vector<std::string> harmless_starts{};

}  // namespace

void run_gnuplot(const fs::path& folder, const fs::path& script, const fs::path& png, const std::string& program) {
    fs::remove(folder / png);
    auto log = folder / (script.stem().string() + ".log");
    auto result = run_process({program, script.filename().string()}, folder, log);
    auto output = read_text(log);

    if (result.exit_code != 0)
        throw std::runtime_error(fmt::format("{} {} exited with {}:\n{}", program, script.filename().string(),
                                             result.exit_code, output));
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        bool harmless = std::any_of(harmless_starts.begin(), harmless_starts.end(),
                                    [&](const std::string& start) { return line.rfind(start, 0) == 0; });
        if (!harmless)
            throw std::runtime_error(fmt::format("{} {} printed:\n{}", program, script.filename().string(), output));
    }

    // a PNG starts with its eight-byte signature
    std::ifstream in(folder / png, std::ios::binary);
    std::string signature(8, '\0');
    if (!in || !in.read(signature.data(), 8) || signature != "\x89PNG\r\n\x1a\n")
        throw std::runtime_error(fmt::format("{} {} wrote no PNG {}:\n{}", program, script.filename().string(),
                                             png.string(), output));
}

}  // namespace idle_nadir
