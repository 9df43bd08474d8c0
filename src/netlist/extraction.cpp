#include "netlist/extraction.h"

#include "sim/process.h"
#include "sim/text.h"

#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <cctype>
#include <chrono>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

const std::string finished_marker = "EXTRACTION FINISHED";
const std::string magic_netlist = "magic.spice";

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Lines with SPICE continuations joined
std::vector<std::string> logical_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto rest = line.find_first_not_of(" \t", 1);
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += rest == std::string::npos ? "" : " " + line.substr(rest);
        else
            lines.push_back(line);
    }
    return lines;
}

std::string joined(const std::set<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : " ") + name;
    return text;
}

}  // namespace

MagicRun run_magic_extraction(const Kit& kit, const std::string& cell, const std::string& script_template,
                              const fs::path& folder) {
    // The name goes into Tcl unquoted
    if (cell.empty() || !std::all_of(cell.begin(), cell.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; }))
        throw std::runtime_error(fmt::format("'{}' is not a cell name that Magic can be given", cell));

    auto gds = kit.deck_path(kit.hd_gds());
    const std::string root = "$PDK_ROOT/";
    auto script = fill_template(script_template,
                                {{"cell", cell}, {"gds", gds.substr(root.size())}, {"output", magic_netlist}});

    fs::create_directories(folder);
    write_text(folder / "extract.tcl", script);
    fs::remove(folder / magic_netlist);

    MagicRun run;
    run.netlist = folder / magic_netlist;
    run.log = folder / "magic.log";
    auto start = std::chrono::steady_clock::now();
    auto result = run_process({"magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc().string(), "extract.tcl"},
                              folder, run.log);
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // Magic exits 0 after most errors, so the log decides
    static const std::regex error_line(R"(\berrors?\b)", std::regex::icase);
    std::string first_error;
    bool finished = false;
    std::istringstream log(read_text(run.log));
    for (std::string line; std::getline(log, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line == finished_marker) finished = true;
        if (first_error.empty() && std::regex_search(line, error_line)) first_error = line;
    }
    if (!first_error.empty())
        throw std::runtime_error(fmt::format("{}: Magic says '{}'; log kept in {}", cell, first_error, run.log.string()));
    if (result.exit_code != 0)
        throw std::runtime_error(fmt::format("{}: Magic exited with {}; log kept in {}", cell, result.exit_code, run.log.string()));
    if (!finished)
        throw std::runtime_error(fmt::format("{}: Magic stopped before the end of its script; log kept in {}", cell,
                                             run.log.string()));
    if (!fs::exists(run.netlist))
        throw std::runtime_error(fmt::format("{}: Magic wrote no netlist; log kept in {}", cell, run.log.string()));
    return run;
}

ExtractedSubckt take_subckt(const std::string& magic_output, const std::string& cell) {
    ExtractedSubckt extracted;
    extracted.cell = cell;
    int blocks = 0;
    bool inside = false;
    std::vector<std::array<std::string, 3>> capacitors;
    for (const auto& line : logical_lines(magic_output)) {
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '*') continue;
        auto keyword = lower(words[0]);

        if (!inside) {
            if (keyword == ".subckt" && words.size() >= 2 && words[1] == cell) {
                inside = true;
                ++blocks;
                extracted.lines.push_back(line);
                for (std::size_t i = 2; i < words.size() && words[i].find('=') == std::string::npos; ++i)
                    extracted.ports.push_back(words[i]);
            }
            continue;
        }

        if (keyword == ".ends") {
            inside = false;

            // Magic writes the capacitors in an order that changes from run to run, which would change
            // every deck's cache key. Write them sorted by their nets and named afresh.
            std::sort(capacitors.begin(), capacitors.end());
            for (std::size_t i = 0; i < capacitors.size(); ++i)
                extracted.lines.push_back(fmt::format("C{} {} {} {}", i, capacitors[i][0], capacitors[i][1],
                                                      capacitors[i][2]));
            extracted.lines.push_back(line);
            continue;
        }
        if (keyword[0] == 'c') {
            // Magic marks a net that no device touches with a trailing "$ **FLOATING", a comment
            if (words.size() < 4 || (words.size() > 4 && words[4][0] != '$'))
                throw std::runtime_error(fmt::format("{}: Magic's capacitor is not NAME NET NET VALUE: {}", cell, line));
            auto nets = std::minmax(words[1], words[2]);
            capacitors.push_back({nets.first, nets.second, words[3]});
            ++extracted.capacitors;
            continue;
        }
        if (keyword[0] == 'x')
            ++extracted.devices;
        else
            throw std::runtime_error(fmt::format("{}: Magic's subcircuit holds a line that is neither a device nor a "
                                                 "capacitor: {}", cell, line));
        extracted.lines.push_back(line);
    }

    if (inside) throw std::runtime_error(fmt::format("{}: Magic's subcircuit has no .ends", cell));
    if (blocks == 0) throw std::runtime_error(fmt::format("{}: Magic's output has no subcircuit {}", cell, cell));
    if (blocks > 1) throw std::runtime_error(fmt::format("{}: Magic's output has {} subcircuits {}", cell, blocks, cell));
    if (extracted.devices == 0) throw std::runtime_error(fmt::format("{}: Magic extracted no device", cell));
    return extracted;
}

void check_port_names(const ExtractedSubckt& extracted, const std::vector<std::string>& plain_ports) {
    std::set<std::string> ours(extracted.ports.begin(), extracted.ports.end());
    std::set<std::string> plain(plain_ports.begin(), plain_ports.end());
    if (ours.size() != extracted.ports.size())
        throw std::runtime_error(fmt::format("{}: the extracted subcircuit names a port twice", extracted.cell));

    std::set<std::string> missing, extra;
    std::set_difference(plain.begin(), plain.end(), ours.begin(), ours.end(), std::inserter(missing, missing.end()));
    std::set_difference(ours.begin(), ours.end(), plain.begin(), plain.end(), std::inserter(extra, extra.end()));
    if (missing.empty() && extra.empty()) return;

    std::string problem;
    if (!missing.empty()) problem += "lacks the plain ports " + joined(missing);
    if (!extra.empty()) problem += std::string(problem.empty() ? "" : " and ") + "has ports the plain subcircuit lacks, " + joined(extra);
    throw std::runtime_error(fmt::format("{}: the extracted subcircuit {}", extracted.cell, problem));
}

void write_extracted(const fs::path& file, const ExtractedSubckt& extracted) {
    std::string text = fmt::format("* {} extracted from the kit's GDS by templates/extract.tcl and written by "
                                   "idle-nadir extract\n", extracted.cell);
    for (const auto& line : extracted.lines) text += line + "\n";

    auto partial = file;
    partial += ".partial";
    write_text(partial, text);
    fs::rename(partial, file);
}

}  // namespace idle_nadir
