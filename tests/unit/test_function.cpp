#include "liberty/function.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <stdexcept>
#include <string>

using namespace idle_nadir::liberty;

namespace {

using Names = std::vector<std::string>;

// Truth table of a predicate over the state's bits, bit i for input i
std::string truth_of(std::size_t input_count, const std::function<bool(unsigned)>& predicate) {
    std::string truth;
    for (unsigned state = 0; state < (1u << input_count); ++state) truth += predicate(state) ? '1' : '0';
    return truth;
}

std::size_t literal_count(const std::string& function, const Names& inputs) {
    std::size_t count = 0;
    for (const auto& input : inputs)
        for (auto position = function.find(input); position != std::string::npos;
             position = function.find(input, position + 1))
            ++count;
    return count;
}

}  // namespace

TEST(Function, A2111oiTakesTheNegatedOffSet) {
    Names inputs{"A1", "A2", "B1", "C1", "D1"};
    auto truth = truth_of(5, [](unsigned s) { return !((s & 1 && s & 2) || s & 4 || s & 8 || s & 16); });
    EXPECT_EQ(derive_function(inputs, truth), "!((A1&A2)|B1|C1|D1)");
}

TEST(Function, PicksTheFormWithFewerLiteralsInBothDirections) {
    Names inputs{"A1", "A2", "B1"};
    auto a21o = truth_of(3, [](unsigned s) { return (s & 1 && s & 2) || s & 4; });
    auto a21oi = truth_of(3, [](unsigned s) { return !((s & 1 && s & 2) || s & 4); });
    EXPECT_EQ(derive_function(inputs, a21o), "(A1&A2)|B1");
    EXPECT_EQ(derive_function(inputs, a21oi), "!((A1&A2)|B1)");
}

TEST(Function, TieKeepsTheOnSet) {
    EXPECT_EQ(derive_function({"A", "B"}, "1110"), "!A|!B");
    EXPECT_EQ(derive_function({"A", "B"}, "1000"), "!A&!B");
    EXPECT_EQ(derive_function({"A"}, "10"), "!A");
    EXPECT_EQ(derive_function({"A"}, "01"), "A");
}

TEST(Function, BitOrderFollowsTheInputs) {
    EXPECT_EQ(derive_function({"A", "B"}, "0100"), "A&!B");
    EXPECT_EQ(derive_function({"A", "B"}, "0010"), "!A&B");
    EXPECT_EQ(derive_function({"A", "B"}, "0001"), "A&B");
}

TEST(Function, Xnor3KeepsFourFullProducts) {
    auto truth = truth_of(3, [](unsigned s) { return __builtin_popcount(s) % 2 == 0; });
    EXPECT_EQ(truth, "10010110");
    EXPECT_EQ(derive_function({"A", "B", "C"}, truth), "(A&B&!C)|(A&!B&C)|(!A&B&C)|(!A&!B&!C)");
}

TEST(Function, Mux4NeedsNoMoreThanFourProducts) {
    Names inputs{"A0", "A1", "A2", "A3", "S0", "S1"};
    auto truth = truth_of(6, [](unsigned s) { return s >> ((s >> 4) & 3) & 1; });
    auto function = derive_function(inputs, truth);
    EXPECT_LE(literal_count(function, inputs), 12u) << function;
    EXPECT_EQ(function, "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)");
}

TEST(Function, Constants) {
    EXPECT_EQ(derive_function({"A", "B"}, "0000"), "0");
    EXPECT_EQ(derive_function({"A", "B"}, "1111"), "1");
    EXPECT_EQ(derive_function({}, "0"), "0");
    EXPECT_EQ(derive_function({}, "1"), "1");
}

TEST(Function, DontCareStatesWidenTheProducts) {
    // ebufn_8's Z over (A, TE_B): the states with TE_B high are disabled
    EXPECT_EQ(derive_function({"A", "TE_B"}, "01--"), "A");
    EXPECT_EQ(derive_function({"A", "TE_B"}, "10--"), "!A");
    // the same enabled states with TE_B low taken as levels give a longer function
    EXPECT_EQ(derive_function({"A", "TE_B"}, "0100"), "A&!TE_B");
    EXPECT_EQ(derive_function({"A", "B"}, "1-1-"), "1");
    EXPECT_THROW(derive_function({"A", "B"}, "----"), std::runtime_error);
}

TEST(Function, GarbledTruthFails) {
    EXPECT_THROW(derive_function({"A", "B"}, "01x0"), std::runtime_error);
    EXPECT_THROW(derive_function({"A", "B"}, "01z0"), std::runtime_error);
    EXPECT_THROW(derive_function({"A", "B"}, "010"), std::runtime_error);
    EXPECT_THROW(derive_function({"A", "B"}, "01000"), std::runtime_error);
    EXPECT_THROW(derive_function({"A", "B"}, ""), std::runtime_error);
    EXPECT_THROW(derive_function({"A", "A"}, "0110"), std::runtime_error);
    EXPECT_THROW(derive_function({"A", ""}, "0110"), std::runtime_error);
}

TEST(Function, InputsJustPastTheLimitFail) {
    Names inputs;
    for (std::size_t i = 0; i < max_function_inputs; ++i) inputs.push_back("A" + std::to_string(i));
    auto parity = truth_of(max_function_inputs, [](unsigned s) { return __builtin_popcount(s) % 2 == 1; });
    auto function = derive_function(inputs, parity);
    EXPECT_EQ(std::count(function.begin(), function.end(), '|'), 31) << function;

    inputs.push_back("A6");
    EXPECT_THROW(derive_function(inputs, parity + parity), std::runtime_error);
}
