#include "standby/extract_step.h"

#include "netlist/extraction.h"
#include "netlist/subckt.h"
#include "sim/pool.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <mutex>

namespace idle_nadir {

namespace fs = std::filesystem;

fs::path extracted_netlist(const ProjectPaths& paths, const std::string& cell) {
    return paths.extracted() / (cell + ".spice");
}

ExtractionResult extract_cells(const ProjectPaths& paths, const Kit& kit, const std::vector<std::string>& cells,
                               unsigned workers) {
    auto script = read_text(paths.templates() / "extract.tcl");
    // beside the netlists, since characterise clears build/runs
    auto runs = paths.extracted() / "magic";

    // clear old netlists, so a failed cell leaves none behind
    for (const auto& cell : cells) fs::remove(extracted_netlist(paths, cell));

    ExtractionResult result;
    std::mutex lock;
    std::vector<Job> jobs;
    for (const auto& cell : cells) {
        jobs.push_back({cell, [&, cell](const fs::path&) {
            auto folder = runs / cell;
            fs::remove_all(folder);
            auto magic = run_magic_extraction(kit, cell, script, folder);

            auto extracted = take_subckt(read_text(magic.netlist), cell);
            auto plain = read_subckt(kit.hd_netlist(), cell);
            check_port_names(extracted, plain.ports);
            auto file = extracted_netlist(paths, cell);
            write_extracted(file, extracted);

            // the check reads the file as written
            CellExtraction done;
            done.cell = cell;
            done.netlist = file;
            done.log = magic.log;
            done.magic_seconds = magic.seconds;
            done.capacitors = extracted.capacitors;
            done.devices = match_devices(read_subckt(file, cell), plain);
            if (!done.devices.messages.empty()) fs::remove(file);

            std::lock_guard<std::mutex> guard(lock);
            result.cells.push_back(done);
        }});
    }
    auto failed = run_pool(jobs, runs, workers);

    // the pool's own folders stay empty here
    for (unsigned number = 1; number <= workers; ++number) {
        std::error_code ignored;
        fs::remove(runs / ("worker-" + std::to_string(number)), ignored);
    }

    // results and errors in the order asked
    auto place = [&](const std::string& cell) { return std::find(cells.begin(), cells.end(), cell) - cells.begin(); };
    std::stable_sort(result.cells.begin(), result.cells.end(),
                     [&](const CellExtraction& a, const CellExtraction& b) { return place(a.cell) < place(b.cell); });
    std::stable_sort(failed.begin(), failed.end(),
                     [&](const JobError& a, const JobError& b) { return place(a.job) < place(b.job); });
    for (const auto& error : failed)
        result.errors.push_back(error.message.rfind(error.job, 0) == 0 ? error.message
                                                                        : fmt::format("{}: {}", error.job, error.message));
    for (const auto& done : result.cells)
        result.errors.insert(result.errors.end(), done.devices.messages.begin(), done.devices.messages.end());
    return result;
}

}  // namespace idle_nadir
