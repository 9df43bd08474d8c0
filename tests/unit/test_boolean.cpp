#include "liberty/boolean.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

using namespace idle_nadir::liberty;

namespace {

using Names = std::vector<std::string>;

// One '0' or '1' per state, where state s sets pins[i] to bit i of s
std::string truth_of(const std::string& text, const Names& pins) {
    auto expression = BooleanExpression::parse(text);
    std::string truth;
    for (unsigned state = 0; state < (1u << pins.size()); ++state) {
        bool value = expression.evaluate([&](const std::string& name) {
            auto found = std::find(pins.begin(), pins.end(), name);
            if (found == pins.end()) throw std::logic_error("'" + text + "' names pin " + name + ", not given");
            return (state >> (found - pins.begin()) & 1) != 0;
        });
        truth += value ? '1' : '0';
    }
    return truth;
}

// The same table from a predicate over the state's bits
std::string truth_of(std::size_t pin_count, const std::function<bool(unsigned)>& predicate) {
    std::string truth;
    for (unsigned state = 0; state < (1u << pin_count); ++state) truth += predicate(state) ? '1' : '0';
    return truth;
}

// The position of the error of a string that must fail
std::size_t error_position(const std::string& text) {
    try {
        BooleanExpression::parse(text);
    } catch (const BooleanSyntaxError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("\"" + text + "\""), std::string::npos) << message;
        EXPECT_NE(message.find("position " + std::to_string(error.position)), std::string::npos) << message;
        return error.position;
    }
    ADD_FAILURE() << "'" << text << "' parsed";
    return std::string::npos;
}

}  // namespace

TEST(Boolean, NotPrefixAndPostfix) {
    EXPECT_EQ(truth_of("!A", {"A"}), "10");
    EXPECT_EQ(truth_of("A'", {"A"}), "10");
    EXPECT_EQ(truth_of("!(A&B)", {"A", "B"}), "1110");
    EXPECT_EQ(truth_of("(A&B)'", {"A", "B"}), "1110");
    EXPECT_EQ(truth_of("(TE')", {"TE"}), "10");
}

TEST(Boolean, AndOrXorInEveryState) {
    for (const auto* text : {"A&B", "A*B", "A B", "A  B", "A & B"})
        EXPECT_EQ(truth_of(text, {"A", "B"}), "0001") << text;
    for (const auto* text : {"A|B", "A+B", "A | B"}) EXPECT_EQ(truth_of(text, {"A", "B"}), "0111") << text;
    EXPECT_EQ(truth_of("A^B", {"A", "B"}), "0110");

    EXPECT_EQ(truth_of("A&B&C", {"A", "B", "C"}), "00000001");
    EXPECT_EQ(truth_of("A B C", {"A", "B", "C"}), "00000001");
    EXPECT_EQ(truth_of("A|B+C", {"A", "B", "C"}), "01111111");
    EXPECT_EQ(truth_of("A^B^C", {"A", "B", "C"}), "01101001");
}

TEST(Boolean, JuxtapositionTakesNotsAndParentheses) {
    EXPECT_EQ(truth_of("A !B", {"A", "B"}), "0100");
    EXPECT_EQ(truth_of("A' B", {"A", "B"}), "0010");
    EXPECT_EQ(truth_of("(A)(B)", {"A", "B"}), "0001");
    EXPECT_EQ(truth_of("(A|B) C", {"A", "B", "C"}), "00000111");
}

TEST(Boolean, ParenthesesAndConstants) {
    EXPECT_EQ(truth_of("0", {}), "0");
    EXPECT_EQ(truth_of("1", {}), "1");
    EXPECT_EQ(truth_of(" ( 1 ) ", {}), "1");
    EXPECT_EQ(truth_of("!0", {}), "1");
    EXPECT_EQ(truth_of("A&1", {"A"}), "01");
    EXPECT_EQ(truth_of("A|1", {"A"}), "11");
    EXPECT_EQ(truth_of("A&0", {"A"}), "00");
    EXPECT_EQ(truth_of("A^1", {"A"}), "10");
    EXPECT_EQ(truth_of("((A))", {"A"}), "01");
    EXPECT_EQ(truth_of("!((A1&A2)|B1|C1|D1)", {"A1", "A2", "B1", "C1", "D1"}),
              truth_of(5, [](unsigned s) { return !((s & 1 && s & 2) || s & 4 || s & 8 || s & 16); }));
}

TEST(Boolean, AndBindsTighterThanOr) {
    Names pins{"A", "B", "C"};
    auto and_first = truth_of(3, [](unsigned s) { return (s & 1 && s & 2) || s & 4; });
    auto or_first = truth_of(3, [](unsigned s) { return s & 1 && (s & 2 || s & 4); });
    EXPECT_NE(and_first[4], or_first[4]);  // A=0, B=0, C=1

    EXPECT_EQ(truth_of("A&B|C", pins), and_first);
    EXPECT_EQ(truth_of("C|A&B", pins), and_first);
    EXPECT_EQ(truth_of("A B|C", pins), and_first);
    EXPECT_EQ(truth_of("A&(B|C)", pins), or_first);
}

TEST(Boolean, XorBindsTighterThanAndAndOr) {
    Names pins{"A", "B", "C"};
    auto xor_under_or = truth_of(3, [](unsigned s) { return s & 1 || ((s >> 1 ^ s >> 2) & 1); });
    auto or_under_xor = truth_of(3, [](unsigned s) { return ((s & 1 || s & 2) != bool(s & 4)); });
    EXPECT_NE(xor_under_or[5], or_under_xor[5]);  // A=1, B=0, C=1
    EXPECT_EQ(truth_of("A|B^C", pins), xor_under_or);
    EXPECT_EQ(truth_of("(A|B)^C", pins), or_under_xor);

    auto xor_under_and = truth_of(3, [](unsigned s) { return s & 1 && ((s >> 1 ^ s >> 2) & 1); });
    auto and_under_xor = truth_of(3, [](unsigned s) { return (s & 1 && s & 2) != bool(s & 4); });
    EXPECT_NE(xor_under_and[4], and_under_xor[4]);  // A=0, B=0, C=1
    EXPECT_EQ(truth_of("A&B^C", pins), xor_under_and);
    EXPECT_EQ(truth_of("A*B^C", pins), xor_under_and);

    // Side by side binds tighter still, as in OpenSTA
    EXPECT_EQ(truth_of("A B^C", pins), and_under_xor);
}

TEST(Boolean, NotBindsTighterThanEveryOperator) {
    Names pins{"A", "B"};
    EXPECT_EQ(truth_of("!A&B", pins), "0010");
    EXPECT_EQ(truth_of("!(A&B)", pins), "1110");
    EXPECT_EQ(truth_of("!A|B", pins), "1011");
    EXPECT_EQ(truth_of("!(A|B)", pins), "1000");
    EXPECT_EQ(truth_of("A'|B", pins), "1011");

    // (!A)^B and !(A^B) agree in every state, so "!A^B" cannot tell the two readings apart
    EXPECT_EQ(truth_of("!A^B", pins), "1001");
    EXPECT_EQ(truth_of("A^!B", pins), "1001");
}

TEST(Boolean, NamesSortedOnceEach) {
    auto expression = BooleanExpression::parse("B&A | !B&A[0] | _x' ^ A");
    EXPECT_EQ(expression.names(), (Names{"A", "A[0]", "B", "_x"}));
    EXPECT_EQ(expression.text(), "B&A | !B&A[0] | _x' ^ A");
    EXPECT_TRUE(BooleanExpression::parse("1|0").names().empty());
}

TEST(Boolean, BusBitsAreNames) {
    EXPECT_EQ(truth_of("A[0]&!A[1]", {"A[0]", "A[1]"}), "0100");
}

TEST(Boolean, GarbledStringFailsAtItsPosition) {
    EXPECT_EQ(error_position("A&(B|"), 5u);
    EXPECT_EQ(error_position("A&&B"), 2u);
    EXPECT_EQ(error_position("A$B"), 1u);
    EXPECT_EQ(error_position(""), 0u);
    EXPECT_EQ(error_position("   "), 3u);
    EXPECT_EQ(error_position("(A"), 2u);
    EXPECT_EQ(error_position("A)"), 1u);
    EXPECT_EQ(error_position("()"), 1u);
    EXPECT_EQ(error_position("A & "), 4u);
    EXPECT_EQ(error_position("A^"), 2u);
    EXPECT_EQ(error_position("A !"), 3u);
    EXPECT_EQ(error_position("|A"), 0u);
}

TEST(Boolean, NamesAndConstantsMustBeWhole) {
    EXPECT_EQ(error_position("1A"), 0u);
    EXPECT_EQ(error_position("10"), 0u);
    EXPECT_EQ(error_position("A.B"), 1u);
    EXPECT_EQ(error_position("A-B"), 1u);
}

TEST(Boolean, OneNotPerOperandAsInOpenSta) {
    EXPECT_EQ(error_position("!!A"), 1u);
    EXPECT_EQ(error_position("A''"), 2u);
    EXPECT_EQ(error_position("!A'"), 2u);
    EXPECT_EQ(truth_of("!(!A)", {"A"}), "01");
    EXPECT_EQ(truth_of("(A')'", {"A"}), "01");
}

TEST(Boolean, NestingJustPastTheLimitFails) {
    auto nested = [](std::size_t depth) { return std::string(depth, '(') + "A" + std::string(depth, ')'); };
    EXPECT_EQ(truth_of(nested(max_boolean_depth), {"A"}), "01");
    EXPECT_EQ(error_position(nested(max_boolean_depth + 1)), max_boolean_depth);
}

TEST(Boolean, LongChainStaysFlat) {
    std::string chain = "A";
    for (int i = 0; i < 100000; ++i) chain += "&A";
    EXPECT_EQ(truth_of(chain, {"A"}), "01");
}
