// Liberty function strings from truth tables
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace idle_nadir::liberty {

// The exact cover search is cheap up to here, and the widest cell of the kit has 6 inputs
constexpr std::size_t max_function_inputs = 6;

// truth holds one '0', '1' or '-' (don't care) per state, where state s sets inputs[i] to bit i of s.
// We take the minimal sum of products of the on-set and the negated minimal sum of products
// of the off-set, and return the one with fewer literals, the on-set on a tie. Products list
// their literals in input order. A sum is sorted input by input, with products holding the input
// before those holding its negation, and both before those without it.
// Examples: "A&B", "!A|!B", "!((A1&A2)|B1|C1|D1)", "0", "1".
std::string derive_function(const std::vector<std::string>& inputs, const std::string& truth);

}  // namespace idle_nadir::liberty
