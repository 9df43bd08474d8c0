#include "liberty/reader.h"

#include <boost/spirit/home/x3.hpp>
#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cstdint>
#include <fstream>
#include <functional>
#include <system_error>
#include <utility>

namespace idle_nadir::liberty {

namespace {

namespace x3 = boost::spirit::x3;
namespace fs = std::filesystem;

// Raised inside the grammar and turned into a LibertyError with the line of where
struct SyntaxProblem {
    const char* where;
    std::string message;
};

// Builds the tree from the grammar's actions, which arrive in file order
class TreeBuilder {
public:
    explicit TreeBuilder(const char* begin) : counted_(begin) { open_.push_back(&root_); }

    // Fail on include_file rather than return a tree without the included part
    void begin_statement(const char* where, std::string name) {
        if (name == "include_file") throw SyntaxProblem{where, "include_file is not supported"};
        name_ = std::move(name);
        arguments_.clear();
        statement_line_ = line_at(where);
    }

    void add_argument(std::string value) { arguments_.push_back(std::move(value)); }

    void add_simple(std::string value) {
        Attribute attribute;
        attribute.name = std::move(name_);
        attribute.values.push_back(std::move(value));
        attribute.line = statement_line_;
        open_.back()->attributes.push_back(std::move(attribute));
    }

    void add_complex() {
        Attribute attribute;
        attribute.name = std::move(name_);
        attribute.values = std::move(arguments_);
        attribute.complex = true;
        attribute.line = statement_line_;
        open_.back()->attributes.push_back(std::move(attribute));
        arguments_.clear();
    }

    // Only the innermost open group grows, so the pointers to the open groups stay valid
    void open_group(const char* where) {
        if (static_cast<int>(open_.size()) > max_group_depth)
            throw SyntaxProblem{where, fmt::format("groups nest deeper than {}", max_group_depth)};
        Group group;
        group.type = std::move(name_);
        group.names = std::move(arguments_);
        group.line = statement_line_;
        arguments_.clear();
        auto& groups = open_.back()->groups;
        groups.push_back(std::move(group));
        open_.push_back(&groups.back());
    }

    void close_group() { open_.pop_back(); }

    Group& root() { return root_; }
    const Group* innermost_open() const { return open_.size() > 1 ? open_.back() : nullptr; }

private:
    // Count each newline once, as the parse moves forward
    int line_at(const char* where) {
        line_ += static_cast<int>(std::count(counted_, where, '\n'));
        counted_ = where;
        return line_;
    }

    Group root_;
    std::vector<Group*> open_;
    std::string name_;
    std::vector<std::string> arguments_;
    int statement_line_ = 0;
    const char* counted_;
    int line_ = 1;
};

struct builder_tag;

template <typename Context>
TreeBuilder& builder_of(const Context& context) {
    return x3::get<builder_tag>(context).get();
}

// A quoted string on one line, or on several joined by backslash-newline. A backslash before any other
// character keeps both, as OpenSTA does, so \" does not close the string.
// Scan strings and comments with a plain loop: it is much faster than a character rule, and lets an open
// string fail at its own line.
struct QuotedString : x3::parser<QuotedString> {
    using attribute_type = std::string;
    static bool const has_attribute = true;

    template <typename Iterator, typename Context, typename RuleContext, typename Value>
    bool parse(Iterator& first, const Iterator& last, const Context& context, RuleContext&, Value& value) const {
        x3::skip_over(first, last, context);
        if (first == last || *first != '"') return false;

        std::string text;
        auto chunk = first + 1;
        for (auto character = chunk; character != last; ++character) {
            if (*character == '"') {
                text.append(chunk, character);
                x3::traits::move_to(std::move(text), value);
                first = character + 1;
                return true;
            }
            if (*character == '\n') break;
            if (*character != '\\') continue;

            // Continuation, or an escaped character kept as written
            auto next = character + 1;
            if (next != last && *next == '\r' && next + 1 != last && next[1] == '\n') ++next;
            if (next != last && *next == '\n') {
                text.append(chunk, character);
                chunk = next + 1;
            }
            if (next != last) character = next;
        }
        throw SyntaxProblem{first, "the string opened here is not closed on its line"};
    }
};

struct BlockComment : x3::parser<BlockComment> {
    using attribute_type = x3::unused_type;
    static bool const has_attribute = false;

    template <typename Iterator, typename Context, typename RuleContext, typename Value>
    bool parse(Iterator& first, const Iterator& last, const Context&, RuleContext&, Value&) const {
        if (last - first < 2 || first[0] != '/' || first[1] != '*') return false;
        static constexpr char closing[] = "*/";
        auto end = std::search(first + 2, last, closing, closing + 2);
        if (end == last) throw SyntaxProblem{first, "the comment opened here is not closed"};
        first = end + 2;
        return true;
    }
};

// Actions
auto const begin_statement = [](auto& context) {
    const auto& name = x3::_attr(context);
    builder_of(context).begin_statement(name.begin(), std::string(name.begin(), name.end()));
};
auto const add_argument = [](auto& context) { builder_of(context).add_argument(std::move(x3::_attr(context))); };
auto const add_simple = [](auto& context) { builder_of(context).add_simple(std::move(x3::_attr(context))); };
auto const add_complex = [](auto& context) { builder_of(context).add_complex(); };
auto const open_group = [](auto& context) { builder_of(context).open_group(x3::_attr(context).begin()); };
auto const close_group = [](auto& context) { builder_of(context).close_group(); };
auto const to_text = [](auto& context) {
    x3::_val(context).assign(x3::_attr(context).begin(), x3::_attr(context).end());
};

// Skipper
auto const line_comment = x3::lit("//") >> *(x3::ascii::char_ - x3::eol);
auto const continuation = x3::lit('\\') >> x3::eol;
auto const skipper = x3::ascii::space | BlockComment{} | line_comment | continuation;

// Words and values
auto const name = x3::raw[x3::lexeme[(x3::ascii::alpha | '_') >> *(x3::ascii::alnum | x3::ascii::char_("_."))]];
auto const word = +(x3::ascii::graph - x3::ascii::char_(";:,(){}\"\\") - x3::lit("/*") - x3::lit("//"));

// The rule names are what an error message says was expected
x3::rule<class statement_rule> const statement = "a statement";
x3::rule<class tail_rule> const tail = "':' or '('";
x3::rule<class group_body_rule> const group_body = "'{'";
x3::rule<class value_rule, std::string> const value = "a value";
x3::rule<class bare_value_rule, std::string> const bare_value = "a value";
x3::rule<class semicolon_rule> const semicolon = "';'";
x3::rule<class closing_parenthesis_rule> const closing_parenthesis = "',' or ')'";
x3::rule<class closing_brace_rule> const closing_brace = "a statement or '}'";

// A bare value is words separated by blanks on one line, such as 1.5e-3, true or VDD * 0.5
auto const bare_value_def = x3::raw[x3::lexeme[word >> *(+x3::ascii::blank >> word)]][to_text];
auto const value_def = QuotedString{} | bare_value;

auto const statement_def = name[begin_statement] >> x3::expect[tail];
auto const tail_def = (':' >> x3::expect[value][add_simple] >> x3::expect[semicolon]) |
                      ('(' >> -(value[add_argument] % ',') >> x3::expect[closing_parenthesis] >>
                       (group_body | (x3::eps[add_complex] >> -x3::lit(';'))));
auto const group_body_def =
    x3::raw[x3::lit('{')][open_group] >> *statement >> x3::expect[closing_brace][close_group] >> -x3::lit(';');
auto const semicolon_def = x3::lit(';');
auto const closing_parenthesis_def = x3::lit(')');
auto const closing_brace_def = x3::lit('}');

BOOST_SPIRIT_DEFINE(statement, tail, group_body, value, bare_value, semicolon, closing_parenthesis, closing_brace)

// Errors
class ErrorPlace {
public:
    ErrorPlace(const std::string& text, std::string source) : text_(text), source_(std::move(source)) {}

    // An open comment stops the skip at its start
    const char* skip(const char* where) const {
        try {
            x3::parse(where, end(), *skipper);
        } catch (const SyntaxProblem& problem) {
            return problem.where;
        }
        return where;
    }

    int line_of(const char* where) const {
        if (where == end() && where != text_.data()) --where;
        return 1 + static_cast<int>(std::count(text_.data(), where, '\n'));
    }

    std::string found(const char* where) const {
        if (where == end()) return "the end of the file";
        auto stop = std::find_if(where, std::min(end(), where + 24), [](char c) {
            return std::isspace(static_cast<unsigned char>(c));
        });
        return fmt::format("'{}'", std::string(where, stop));
    }

    LibertyError error(const char* where, const std::string& message) const {
        return LibertyError(source_, line_of(where), message);
    }

private:
    const char* end() const { return text_.data() + text_.size(); }

    const std::string& text_;
    std::string source_;
};

}  // namespace

LibertyError::LibertyError(const std::string& file, int line, const std::string& problem)
    : std::runtime_error(fmt::format("{}:{}: {}", file, line, problem)), file(file), line(line) {}

const Attribute* Group::attribute(const std::string& name) const {
    auto found = std::find_if(attributes.begin(), attributes.end(),
                              [&](const Attribute& attribute) { return attribute.name == name; });
    return found == attributes.end() ? nullptr : &*found;
}

std::vector<const Group*> Group::groups_of(const std::string& type) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == type) found.push_back(&group);
    return found;
}

Group parse_liberty(const std::string& text, const std::string& source) {
    const char* first = text.data();
    const char* last = text.data() + text.size();
    ErrorPlace place(text, source);
    TreeBuilder builder(first);

    try {
        auto parser = x3::with<builder_tag>(std::ref(builder))[statement];
        if (!x3::phrase_parse(first, last, parser, skipper)) {
            first = place.skip(first);
            throw place.error(first, first == last ? "the file holds no group"
                                                   : fmt::format("expected a group, found {}", place.found(first)));
        }
        const auto& root = builder.root();
        if (!root.attributes.empty())
            throw LibertyError(source, root.attributes.front().line,
                               fmt::format("expected a group, found attribute {}", root.attributes.front().name));
        if (first != last)
            throw place.error(first, fmt::format("expected the end of the file after group {}, found {}",
                                                 root.groups.front().type, place.found(first)));
    } catch (const x3::expectation_failure<const char*>& failure) {
        auto where = place.skip(failure.where());
        const auto* open = builder.innermost_open();
        if (where == last && open)
            throw place.error(where, fmt::format("the file ends inside group {} that starts on line {}", open->type,
                                                 open->line));
        throw place.error(where, fmt::format("expected {}, found {}", failure.which(), place.found(where)));
    } catch (const SyntaxProblem& problem) {
        throw place.error(problem.where, problem.message);
    }

    return std::move(builder.root().groups.front());
}

Group read_liberty(const fs::path& file) {
    std::error_code error;
    if (!fs::is_regular_file(file, error)) throw LibertyError(file.string(), 0, "no such Liberty file");
    auto size = fs::file_size(file, error);
    std::ifstream in(file, std::ios::binary);
    if (error || !in) throw LibertyError(file.string(), 0, "the file cannot be read");

    std::string text(size, '\0');
    in.read(text.data(), static_cast<std::streamsize>(size));
    if (static_cast<std::uintmax_t>(in.gcount()) != size)
        throw LibertyError(file.string(), 0, "the file cannot be read to its end");
    return parse_liberty(text, file.string());
}

}  // namespace idle_nadir::liberty
