#include "liberty/function.h"

#include <fmt/format.h>

#include <algorithm>
#include <bitset>
#include <cstdint>
#include <set>
#include <stdexcept>
#include <tuple>
#include <utility>

namespace idle_nadir::liberty {

namespace {

// A product term. Bit i of care says whether inputs[i] appears, bit i of value gives its level.
struct Cube {
    unsigned value = 0;
    unsigned care = 0;

    int literals() const { return static_cast<int>(std::bitset<32>(care).count()); }
    bool operator<(const Cube& other) const { return std::tie(care, value) < std::tie(other.care, other.value); }
};

struct SumOfProducts {
    std::vector<Cube> cubes;
    int literals = 0;
};

std::vector<Cube> prime_implicants(const std::vector<unsigned>& minterms, std::size_t input_count) {
    unsigned all_inputs = (1u << input_count) - 1;
    std::vector<Cube> level;
    for (auto minterm : minterms) level.push_back({minterm, all_inputs});

    // Quine-McCluskey merging
    std::vector<Cube> primes;
    while (!level.empty()) {
        std::vector<bool> merged(level.size(), false);
        std::set<Cube> next;
        for (std::size_t i = 0; i < level.size(); ++i)
            for (std::size_t j = i + 1; j < level.size(); ++j) {
                if (level[i].care != level[j].care) continue;
                unsigned difference = level[i].value ^ level[j].value;
                if (std::bitset<32>(difference).count() != 1) continue;
                merged[i] = merged[j] = true;
                next.insert({level[i].value & ~difference, level[i].care & ~difference});
            }
        for (std::size_t i = 0; i < level.size(); ++i)
            if (!merged[i]) primes.push_back(level[i]);
        level.assign(next.begin(), next.end());
    }
    return primes;
}

std::uint64_t states_of(const Cube& cube, std::size_t input_count) {
    std::uint64_t states = 0;
    for (unsigned state = 0; state < (1u << input_count); ++state)
        if ((state & cube.care) == cube.value) states |= std::uint64_t{1} << state;
    return states;
}

// Branch and bound over the primes, fewest literals first and fewest products on a tie
class CoverSearch {
public:
    CoverSearch(std::vector<Cube> primes, std::size_t input_count) : primes_(std::move(primes)) {
        std::stable_sort(primes_.begin(), primes_.end(),
                         [](const Cube& a, const Cube& b) { return a.literals() < b.literals(); });
        for (const auto& prime : primes_) covers_.push_back(states_of(prime, input_count));

        // Per state, the primes covering it (cheapest first) and every state those primes reach
        std::size_t state_count = std::size_t{1} << input_count;
        covering_.resize(state_count);
        reach_.resize(state_count, 0);
        for (std::size_t state = 0; state < state_count; ++state)
            for (std::size_t i = 0; i < primes_.size(); ++i)
                if (covers_[i] >> state & 1) {
                    covering_[state].push_back(i);
                    reach_[state] |= covers_[i];
                }
    }

    SumOfProducts run(std::uint64_t on_states) {
        std::vector<std::size_t> chosen;
        search(on_states, chosen, 0);

        SumOfProducts result;
        for (auto index : best_) result.cubes.push_back(primes_[index]);
        result.literals = best_literals_;
        return result;
    }

private:
    bool better(int literals, std::size_t products) const {
        return literals < best_literals_ || (literals == best_literals_ && products < best_.size());
    }

    // States that share no prime each need a product of their own
    int lower_bound(std::uint64_t remaining) const {
        int bound = 0;
        for (std::uint64_t open = remaining; open; open &= ~reach_[__builtin_ctzll(open)])
            bound += primes_[covering_[__builtin_ctzll(open)].front()].literals();
        return bound;
    }

    void search(std::uint64_t remaining, std::vector<std::size_t>& chosen, int literals) {
        if (remaining == 0) {
            if (better(literals, chosen.size())) {
                best_ = chosen;
                best_literals_ = literals;
            }
            return;
        }
        if (literals + lower_bound(remaining) > best_literals_) return;

        // Branch on the state with the fewest primes covering it
        unsigned branch_state = static_cast<unsigned>(__builtin_ctzll(remaining));
        for (std::uint64_t rest = remaining; rest; rest &= rest - 1) {
            auto state = static_cast<unsigned>(__builtin_ctzll(rest));
            if (covering_[state].size() < covering_[branch_state].size()) branch_state = state;
            if (covering_[branch_state].size() == 1) break;
        }

        for (auto index : covering_[branch_state]) {
            int total = literals + primes_[index].literals();
            if (!better(total, chosen.size() + 1)) continue;
            chosen.push_back(index);
            search(remaining & ~covers_[index], chosen, total);
            chosen.pop_back();
        }
    }

    std::vector<Cube> primes_;
    std::vector<std::uint64_t> covers_;
    std::vector<std::vector<std::size_t>> covering_;
    std::vector<std::uint64_t> reach_;
    std::vector<std::size_t> best_;
    int best_literals_ = 1 << 30;
};

// Primes grow over the don't-care states, and only the states at `level` need a cover
SumOfProducts minimal_sum(const std::string& truth, char level, std::size_t input_count) {
    std::vector<unsigned> minterms;
    std::uint64_t states = 0;
    for (unsigned state = 0; state < truth.size(); ++state) {
        if (truth[state] == level || truth[state] == '-') minterms.push_back(state);
        if (truth[state] == level) states |= std::uint64_t{1} << state;
    }
    return CoverSearch(prime_implicants(minterms, input_count), input_count).run(states);
}

// Per input, a product with the input comes before one with its negation, and both before one without it
std::vector<int> order_key(const Cube& cube, std::size_t input_count) {
    std::vector<int> key;
    for (std::size_t i = 0; i < input_count; ++i) {
        bool present = cube.care >> i & 1;
        bool high = cube.value >> i & 1;
        key.push_back(!present ? 2 : high ? 0 : 1);
    }
    return key;
}

std::string product_text(const Cube& cube, const std::vector<std::string>& inputs) {
    std::vector<std::string> literals;
    for (std::size_t i = 0; i < inputs.size(); ++i)
        if (cube.care >> i & 1) literals.push_back((cube.value >> i & 1 ? "" : "!") + inputs[i]);
    std::string text;
    for (const auto& literal : literals) text += (text.empty() ? "" : "&") + literal;
    return text;
}

std::string sum_text(std::vector<Cube> cubes, const std::vector<std::string>& inputs) {
    std::sort(cubes.begin(), cubes.end(), [&](const Cube& a, const Cube& b) {
        return order_key(a, inputs.size()) < order_key(b, inputs.size());
    });
    std::string text;
    for (const auto& cube : cubes) {
        auto product = product_text(cube, inputs);
        if (cubes.size() > 1 && cube.literals() > 1) product = "(" + product + ")";
        text += (text.empty() ? "" : "|") + product;
    }
    return text;
}

}  // namespace

std::string derive_function(const std::vector<std::string>& inputs, const std::string& truth) {
    if (inputs.size() > max_function_inputs)
        throw std::runtime_error(fmt::format("derive_function: {} inputs, at most {} are supported", inputs.size(),
                                             max_function_inputs));
    std::set<std::string> names;
    for (const auto& input : inputs)
        if (input.empty() || !names.insert(input).second)
            throw std::runtime_error(fmt::format("derive_function: input name '{}' is empty or repeated", input));

    std::size_t state_count = std::size_t{1} << inputs.size();
    if (truth.size() != state_count)
        throw std::runtime_error(fmt::format("derive_function: truth table '{}' has {} states, {} inputs need {}",
                                             truth, truth.size(), inputs.size(), state_count));
    if (auto bad = truth.find_first_not_of("01-"); bad != std::string::npos)
        throw std::runtime_error(fmt::format("derive_function: truth table '{}' has '{}' at state {}", truth,
                                             truth[bad], bad));
    if (truth.find_first_not_of('-') == std::string::npos)
        throw std::runtime_error(fmt::format("derive_function: truth table '{}' holds no level", truth));

    if (truth.find('1') == std::string::npos) return "0";
    if (truth.find('0') == std::string::npos) return "1";

    auto on_set = minimal_sum(truth, '1', inputs.size());
    auto off_set = minimal_sum(truth, '0', inputs.size());
    if (off_set.literals < on_set.literals) return "!(" + sum_text(off_set.cubes, inputs) + ")";
    return sum_text(on_set.cubes, inputs);
}

}  // namespace idle_nadir::liberty
