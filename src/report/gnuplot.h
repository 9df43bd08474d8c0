// Running gnuplot on a script that writes one PNG
#pragma once

#include <filesystem>
#include <string>

namespace idle_nadir {

// Runs `program SCRIPT` in folder, which writes png there. Throws with gnuplot's output when it cannot
// start, exits other than 0, prints anything, or leaves no PNG.
void run_gnuplot(const std::filesystem::path& folder, const std::filesystem::path& script,
                 const std::filesystem::path& png, const std::string& program = "gnuplot");

}  // namespace idle_nadir
