// Truth tables of the kit's functional Verilog models
#pragma once

#include "kit/kit.h"

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace idle_nadir {

// 2^16 states are already far past the widest cell of the kit
constexpr std::size_t max_truth_table_inputs = 16;

// Runs the kit's model of `cell` (full name, e.g. sky130_fd_sc_hd__a2111oi_1) in Icarus Verilog over
// every input state. State s drives inputs[i] with bit i of s. The result holds one string per output,
// in the given order, with one of '0', '1', 'z', 'x' per state. The bench, the compiled model and the
// logs stay in run_folder. A missing tool, a non-zero exit or unreadable bench output is an error.
std::vector<std::string> verilog_truth_table(const Kit& kit, const std::string& cell,
                                             const std::vector<std::string>& inputs,
                                             const std::vector<std::string>& outputs,
                                             const std::filesystem::path& templates_dir,
                                             const std::filesystem::path& run_folder);

// Fills templates_dir/truth_table.v for one cell
std::string render_truth_bench(const std::string& template_text, const std::string& cell,
                               const std::vector<std::string>& inputs, const std::vector<std::string>& outputs);

// Reads the bench's "@@truth STATE OUT0 OUT1 ..." lines. Every state must appear exactly once and every
// line starting with @@ must parse; `source` names the text in errors.
std::vector<std::string> parse_truth_output(const std::string& text, std::size_t input_count,
                                            std::size_t output_count, const std::string& source);

}  // namespace idle_nadir
