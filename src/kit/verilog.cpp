#include "kit/verilog.h"

#include "sim/process.h"
#include "sim/text.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace fs = std::filesystem;

namespace {

bool is_identifier(const std::string& name) {
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
    for (unsigned char c : name)
        if (!(std::isalnum(c) || c == '_')) return false;
    return true;
}

void check_ports(const std::string& cell, const std::vector<std::string>& inputs,
                 const std::vector<std::string>& outputs) {
    if (!is_identifier(cell)) throw std::runtime_error(fmt::format("'{}' is not a Verilog cell name", cell));
    if (inputs.size() > max_truth_table_inputs)
        throw std::runtime_error(fmt::format("{}: {} inputs, a truth table takes at most {}", cell, inputs.size(),
                                             max_truth_table_inputs));
    if (outputs.empty()) throw std::runtime_error(fmt::format("{}: a truth table needs at least one output", cell));

    std::set<std::string> seen;
    for (const auto* group : {&inputs, &outputs})
        for (const auto& port : *group) {
            if (!is_identifier(port))
                throw std::runtime_error(fmt::format("{}: '{}' is not a Verilog port name", cell, port));
            if (!seen.insert(port).second)
                throw std::runtime_error(fmt::format("{}: port {} is named twice", cell, port));
        }
}

}  // namespace

std::string render_truth_bench(const std::string& template_text, const std::string& cell,
                               const std::vector<std::string>& inputs, const std::vector<std::string>& outputs) {
    check_ports(cell, inputs, outputs);

    std::vector<std::string> connections;
    for (std::size_t i = 0; i < inputs.size(); ++i)
        connections.push_back(fmt::format("        .{}(state_bits[{}])", inputs[i], i));
    for (std::size_t i = 0; i < outputs.size(); ++i)
        connections.push_back(fmt::format("        .{}(output_bits[{}])", outputs[i], i));

    // A cell without inputs still gets a one-bit state register, left unconnected
    return fill_template(template_text, {
        {"cell", cell},
        {"input_width", std::to_string(std::max<std::size_t>(inputs.size(), 1))},
        {"output_width", std::to_string(outputs.size())},
        {"state_count", std::to_string(std::size_t{1} << inputs.size())},
        {"connections", fmt::format("{}", fmt::join(connections, ",\n"))},
    });
}

std::vector<std::string> parse_truth_output(const std::string& text, std::size_t input_count,
                                            std::size_t output_count, const std::string& source) {
    if (input_count > max_truth_table_inputs)
        throw std::runtime_error(fmt::format("{}: {} inputs, a truth table takes at most {}", source, input_count,
                                             max_truth_table_inputs));
    std::size_t state_count = std::size_t{1} << input_count;
    std::vector<std::string> table(output_count, std::string(state_count, '?'));
    std::vector<bool> seen(state_count, false);

    std::istringstream in(text);
    int line_number = 0;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.rfind("@@", 0) != 0) continue;

        auto bad_line = [&](const std::string& problem) {
            return std::runtime_error(fmt::format("{}:{}: {}: '{}'", source, line_number, problem, line));
        };

        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words[0] != "@@truth") throw bad_line("unknown bench line");
        if (words.size() != output_count + 2)
            throw bad_line(fmt::format("expected a state and {} output levels", output_count));

        const auto& state_text = words[1];
        bool digits = !state_text.empty() && state_text.size() <= 6 &&
                      state_text.find_first_not_of("0123456789") == std::string::npos;
        std::size_t state = digits ? std::stoul(state_text) : state_count;
        if (state >= state_count) throw bad_line(fmt::format("state is not in 0..{}", state_count - 1));
        if (seen[state]) throw bad_line(fmt::format("state {} appears twice", state));
        seen[state] = true;

        for (std::size_t output = 0; output < output_count; ++output) {
            const auto& level = words[output + 2];
            char value = level.size() == 1 ? static_cast<char>(std::tolower(static_cast<unsigned char>(level[0]))) : '?';
            if (value != '0' && value != '1' && value != 'z' && value != 'x')
                throw bad_line(fmt::format("'{}' is not a level", level));
            table[output][state] = value;
        }
    }

    for (std::size_t state = 0; state < state_count; ++state)
        if (!seen[state]) throw std::runtime_error(fmt::format("{}: no row for state {}", source, state));
    return table;
}

std::vector<std::string> verilog_truth_table(const Kit& kit, const std::string& cell,
                                             const std::vector<std::string>& inputs,
                                             const std::vector<std::string>& outputs, const fs::path& templates_dir,
                                             const fs::path& run_folder) {
    check_ports(cell, inputs, outputs);

    auto primitives = kit.hd_verilog_dir() / "primitives.v";
    auto models = kit.hd_verilog_dir() / "sky130_fd_sc_hd.v";
    for (const auto& file : {primitives, models})
        if (!fs::exists(file)) throw std::runtime_error(fmt::format("kit {}: {} is missing", kit.name, file.string()));

    auto bench_text = render_truth_bench(read_text(templates_dir / "truth_table.v"), cell, inputs, outputs);

    // the tools run inside the folder, so name its files in full
    fs::create_directories(run_folder);
    auto folder = fs::absolute(run_folder);
    auto bench = folder / (cell + "_truth.v");
    auto compiled = folder / (cell + "_truth.vvp");
    auto compile_log = folder / (cell + "_iverilog.log");
    auto run_log = folder / (cell + "_vvp.log");
    write_text(bench, bench_text);

    // Take the models without specify blocks, and leave UNIT_DELAY empty so the flip-flop primitives get no delay
    run_tool({"iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", compiled.string(), bench.string(),
              primitives.string(), models.string()},
             folder, compile_log);
    run_tool({"vvp", "-n", compiled.string()}, folder, run_log);

    return parse_truth_output(read_text(run_log), inputs.size(), outputs.size(), run_log.string());
}

}  // namespace idle_nadir
