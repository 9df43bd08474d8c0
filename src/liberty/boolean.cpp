#include "liberty/boolean.h"

#include <boost/spirit/home/x3.hpp>
#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <set>
#include <utility>

namespace idle_nadir::liberty {

struct BooleanNode {
    enum class Kind { constant, pin, negation, conjunction, disjunction, exclusive_or };

    Kind kind = Kind::constant;
    bool value = false;
    std::string name;
    std::vector<BooleanNode> operands;
};

namespace {

namespace x3 = boost::spirit::x3;
using Kind = BooleanNode::Kind;

BooleanNode negation_of(BooleanNode operand) {
    BooleanNode node;
    node.kind = Kind::negation;
    node.operands.push_back(std::move(operand));
    return node;
}

// And, or and xor are associative, so a chain of one operator becomes one node with many operands.
// That keeps the tree as shallow as the parentheses, however long the chain.
void extend(BooleanNode& left, Kind kind, BooleanNode right) {
    if (left.kind != kind) {
        BooleanNode chain;
        chain.kind = kind;
        chain.operands.push_back(std::move(left));
        left = std::move(chain);
    }
    left.operands.push_back(std::move(right));
}

// Actions
auto const assign = [](auto& context) { x3::_val(context) = std::move(x3::_attr(context)); };
auto const negate = [](auto& context) { x3::_val(context) = negation_of(std::move(x3::_attr(context))); };
auto const negate_value = [](auto& context) { x3::_val(context) = negation_of(std::move(x3::_val(context))); };

auto const make_pin = [](auto& context) {
    auto& node = x3::_val(context);
    node.kind = Kind::pin;
    node.name.assign(x3::_attr(context).begin(), x3::_attr(context).end());
};

auto const make_constant = [](auto& context) {
    auto& node = x3::_val(context);
    node.kind = Kind::constant;
    node.value = x3::_attr(context) == '1';
};

template <Kind kind>
auto const join = [](auto& context) { extend(x3::_val(context), kind, std::move(x3::_attr(context))); };

// Grammar, whose rule names are what an error message says was expected
x3::rule<class disjunction_rule, BooleanNode> const disjunction = "a pin name, 0, 1, '!' or '('";
x3::rule<class conjunction_rule, BooleanNode> const conjunction = "a pin name, 0, 1, '!' or '('";
x3::rule<class exclusive_rule, BooleanNode> const exclusive = "a pin name, 0, 1, '!' or '('";
x3::rule<class juxtaposition_rule, BooleanNode> const juxtaposition = "a pin name, 0, 1, '!' or '('";
x3::rule<class factor_rule, BooleanNode> const factor = "a pin name, 0, 1, '!' or '('";
x3::rule<class primary_rule, BooleanNode> const primary = "a pin name, 0, 1 or '('";
x3::rule<class closing_rule> const closing = "')'";

auto const name_character = x3::ascii::alnum | x3::ascii::char_("_[]");
auto const pin_name = x3::raw[x3::lexeme[(x3::ascii::alpha | x3::ascii::char_('_')) >> *name_character]];
auto const constant = x3::lexeme[x3::ascii::char_("01") >> !name_character];

// An operator must be followed by its operand, so a missing one is an error and not the end of the match
auto const disjunction_def =
    conjunction[assign] >> *((x3::lit('|') | '+') >> x3::expect[conjunction][join<Kind::disjunction>]);
auto const conjunction_def =
    exclusive[assign] >> *((x3::lit('&') | '*') >> x3::expect[exclusive][join<Kind::conjunction>]);
auto const exclusive_def = juxtaposition[assign] >> *('^' >> x3::expect[juxtaposition][join<Kind::exclusive_or>]);
auto const juxtaposition_def = factor[assign] >> *factor[join<Kind::conjunction>];
auto const factor_def = ('!' >> x3::expect[primary][negate]) | (primary[assign] >> -x3::lit('\'')[negate_value]);
auto const primary_def =
    pin_name[make_pin] | constant[make_constant] | ('(' >> x3::expect[disjunction][assign] > closing);
auto const closing_def = x3::lit(')');

BOOST_SPIRIT_DEFINE(disjunction, conjunction, exclusive, juxtaposition, factor, primary, closing)

std::size_t skip_blanks(const std::string& text, std::size_t position) {
    while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position]))) ++position;
    return position;
}

void check_depth(const std::string& text) {
    std::size_t depth = 0;
    for (std::size_t position = 0; position < text.size(); ++position) {
        if (text[position] == ')' && depth > 0) --depth;
        if (text[position] != '(') continue;
        if (++depth > max_boolean_depth)
            throw BooleanSyntaxError(text, position,
                                     fmt::format("parentheses nest deeper than {}", max_boolean_depth));
    }
}

bool value_of(const BooleanNode& node, const std::function<bool(const std::string&)>& level) {
    auto operand_value = [&](const BooleanNode& operand) { return value_of(operand, level); };
    switch (node.kind) {
    case Kind::constant:
        return node.value;
    case Kind::pin:
        return level(node.name);
    case Kind::negation:
        return !value_of(node.operands.front(), level);
    case Kind::conjunction:
        return std::all_of(node.operands.begin(), node.operands.end(), operand_value);
    case Kind::disjunction:
        return std::any_of(node.operands.begin(), node.operands.end(), operand_value);
    case Kind::exclusive_or:
        return std::count_if(node.operands.begin(), node.operands.end(), operand_value) % 2 == 1;
    }
    return false;
}

void collect_names(const BooleanNode& node, std::set<std::string>& names) {
    if (node.kind == Kind::pin) names.insert(node.name);
    for (const auto& operand : node.operands) collect_names(operand, names);
}

}  // namespace

BooleanSyntaxError::BooleanSyntaxError(const std::string& text, std::size_t position, const std::string& problem)
    : std::runtime_error(fmt::format("Liberty expression \"{}\", position {}: {}", text, position, problem)),
      position(position) {}

BooleanExpression::BooleanExpression(std::string text, std::shared_ptr<const BooleanNode> root)
    : text_(std::move(text)), root_(std::move(root)) {}

BooleanExpression BooleanExpression::parse(const std::string& text) {
    check_depth(text);

    auto first = text.data();
    auto last = text.data() + text.size();
    auto root = std::make_shared<BooleanNode>();
    auto position = [&](const char* where) { return skip_blanks(text, static_cast<std::size_t>(where - text.data())); };

    try {
        bool parsed = x3::phrase_parse(first, last, disjunction, x3::ascii::space, *root);
        if (!parsed) {
            auto at = position(first);
            throw BooleanSyntaxError(text, at, at == text.size() ? "the expression is empty"
                                                                 : "expected a pin name, 0, 1, '!' or '('");
        }
        if (first != last)
            throw BooleanSyntaxError(text, position(first),
                                     fmt::format("expected an operator or the end, found '{}'", *first));
    } catch (const x3::expectation_failure<const char*>& failure) {
        auto at = position(failure.where());
        auto found = at == text.size() ? std::string("the end") : fmt::format("'{}'", text[at]);
        throw BooleanSyntaxError(text, at, fmt::format("expected {}, found {}", failure.which(), found));
    }
    return BooleanExpression(text, std::move(root));
}

bool BooleanExpression::evaluate(const std::function<bool(const std::string&)>& level) const {
    return value_of(*root_, level);
}

std::vector<std::string> BooleanExpression::names() const {
    std::set<std::string> names;
    collect_names(*root_, names);
    return {names.begin(), names.end()};
}

const std::string& BooleanExpression::text() const { return text_; }

}  // namespace idle_nadir::liberty
