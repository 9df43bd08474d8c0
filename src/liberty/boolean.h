// Liberty function and when strings, parsed and evaluated
#pragma once

#include <cstddef>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace idle_nadir::liberty {

// Each level of parentheses costs a few frames of recursion in the parser, so we bound it
// far above anything a cell function needs
constexpr std::size_t max_boolean_depth = 64;

struct BooleanSyntaxError : std::runtime_error {
    BooleanSyntaxError(const std::string& text, std::size_t position, const std::string& problem);

    std::size_t position;  // 0-based column in the text
};

struct BooleanNode;

// The grammar is OpenSTA's. Not binds tightest, then '^', then and, then or, all left-associative.
// Operands written side by side ("A B", "A !B", "(A)(B)") are an and that binds tighter than '^'.
// '!' and '\'' apply to one pin, constant or parenthesis each, so "!!A" and "A''" are errors.
class BooleanExpression {
public:
    static BooleanExpression parse(const std::string& text);

    bool evaluate(const std::function<bool(const std::string&)>& level) const;
    std::vector<std::string> names() const;  // sorted, once each
    const std::string& text() const;

private:
    BooleanExpression(std::string text, std::shared_ptr<const BooleanNode> root);

    std::string text_;
    std::shared_ptr<const BooleanNode> root_;
};

}  // namespace idle_nadir::liberty
