#include "kit/kit.h"
#include "liberty/boolean.h"
#include "liberty/reader.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

using namespace idle_nadir;
using namespace idle_nadir::liberty;

namespace {

namespace fs = std::filesystem;
using Words = std::vector<std::string>;

fs::path liberty_case(const std::string& name) { return idle_nadir::testing::cases() / "liberty" / name; }

// The error of a read that must fail
template <typename Call>
LibertyError error_of(Call call) {
    try {
        call();
    } catch (const LibertyError& error) {
        return error;
    }
    ADD_FAILURE() << "no LibertyError thrown";
    return LibertyError("", -1, "none");
}

const Group& only_group(const Group& parent, const std::string& type) {
    auto found = parent.groups_of(type);
    if (found.size() != 1)
        throw std::runtime_error(parent.type + " holds " + std::to_string(found.size()) + " groups " + type);
    return *found.front();
}

const Attribute& attribute_of(const Group& group, const std::string& name) {
    const auto* attribute = group.attribute(name);
    if (!attribute)
        throw std::runtime_error(group.type + " on line " + std::to_string(group.line) + " has no " + name);
    return *attribute;
}

const Group* cell_of(const Group& library, const std::string& name) {
    for (const auto* cell : library.groups_of("cell"))
        if (cell->names == Words{name}) return cell;
    return nullptr;
}

// Every function and when string below group, counted
std::size_t check_expressions(const Group& group) {
    std::size_t count = 0;
    for (const auto& attribute : group.attributes)
        if (attribute.name == "function" || attribute.name == "when") {
            EXPECT_NO_THROW(BooleanExpression::parse(attribute.values.at(0))) << "line " << attribute.line;
            ++count;
        }
    for (const auto& child : group.groups) count += check_expressions(child);
    return count;
}

// The hd files of the kit, by stem
const Words shipped_hd_files{
    "sky130_fd_sc_hd__ff_100C_1v65", "sky130_fd_sc_hd__ff_100C_1v95", "sky130_fd_sc_hd__ff_n40C_1v56",
    "sky130_fd_sc_hd__ff_n40C_1v65", "sky130_fd_sc_hd__ff_n40C_1v76", "sky130_fd_sc_hd__ff_n40C_1v95",
    "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise", "sky130_fd_sc_hd__ss_100C_1v40", "sky130_fd_sc_hd__ss_100C_1v60",
    "sky130_fd_sc_hd__ss_n40C_1v28", "sky130_fd_sc_hd__ss_n40C_1v35", "sky130_fd_sc_hd__ss_n40C_1v40",
    "sky130_fd_sc_hd__ss_n40C_1v44", "sky130_fd_sc_hd__ss_n40C_1v60", "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise",
    "sky130_fd_sc_hd__ss_n40C_1v76", "sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_sc_hd__tt_100C_1v80",
};

}  // namespace

TEST(LibertyReader, SmallLibraryTree) {
    auto library = read_liberty(liberty_case("small.lib"));

    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.names, Words{"reader_small"});
    EXPECT_EQ(library.line, 3);

    // Library attributes in file order
    Words names;
    std::vector<int> lines;
    for (const auto& attribute : library.attributes) {
        names.push_back(attribute.name);
        lines.push_back(attribute.line);
    }
    EXPECT_EQ(names, (Words{"define", "technology", "delay_model", "leakage_power_unit", "nom_voltage",
                            "default_max_transition", "in_place_swap_mode", "capacitive_load_unit"}));
    EXPECT_EQ(lines, (std::vector<int>{4, 5, 6, 7, 8, 9, 10, 12}));

    const auto& define = attribute_of(library, "define");
    EXPECT_TRUE(define.complex);
    EXPECT_EQ(define.values, (Words{"def_sim_opt", "library", "string"}));
    EXPECT_FALSE(attribute_of(library, "delay_model").complex);
    EXPECT_EQ(attribute_of(library, "delay_model").values, Words{"table_lookup"});
    EXPECT_EQ(attribute_of(library, "default_max_transition").values, Words{"1.5e+00"});
    EXPECT_EQ(attribute_of(library, "in_place_swap_mode").values, Words{"match_footprint"});
    EXPECT_EQ(attribute_of(library, "capacitive_load_unit").values, (Words{"1", "pf"}));
    EXPECT_EQ(library.attribute("pin"), nullptr);

    // Groups
    const auto& conditions = only_group(library, "operating_conditions");
    EXPECT_EQ(conditions.names, Words{"tt_025C_1v80"});
    EXPECT_EQ(conditions.line, 13);
    EXPECT_EQ(attribute_of(conditions, "tree_type").line, 16);
    EXPECT_EQ(only_group(library, "lu_table_template").names, Words{"del_2_2"});
    EXPECT_EQ(only_group(library, "lu_table_template").line, 18);

    const auto& cell = only_group(library, "cell");
    EXPECT_EQ(cell.line, 22);
    auto leakage = cell.groups_of("leakage_power");
    ASSERT_EQ(leakage.size(), 2u);
    EXPECT_TRUE(leakage[0]->names.empty());
    EXPECT_EQ(leakage[0]->line, 24);
    EXPECT_EQ(attribute_of(*leakage[1], "value").values, Words{"4.1E-03"});
    EXPECT_EQ(attribute_of(*leakage[1], "value").line, 29);
    EXPECT_EQ(attribute_of(*leakage[1], "when").values, Words{"A B"});
    EXPECT_EQ(attribute_of(cell, "max_fanout").values, Words{"2 * 5"});
    EXPECT_EQ(attribute_of(cell, "max_fanout").line, 46);

    // Continuation lines
    const auto& comment = attribute_of(cell, "comment");
    EXPECT_EQ(comment.values, Words{"one line and the next"});
    EXPECT_EQ(comment.line, 47);
    auto pins = cell.groups_of("pin");
    ASSERT_EQ(pins.size(), 3u);
    const auto& rise = only_group(only_group(*pins[0], "timing"), "cell_rise");
    EXPECT_EQ(rise.line, 37);
    EXPECT_EQ(attribute_of(rise, "values").values, (Words{"0.1, 0.2", "0.3, 0.4"}));
    EXPECT_EQ(attribute_of(rise, "values").line, 39);

    // Pins, two of them on a single line each
    EXPECT_EQ(pins[0]->names, Words{"Y"});
    EXPECT_EQ(attribute_of(*pins[0], "function").values, Words{"(!A) | (!B)"});
    EXPECT_EQ(pins[1]->names, Words{"A"});
    EXPECT_EQ(pins[1]->line, 44);
    EXPECT_EQ(attribute_of(*pins[1], "capacitance").values, Words{"0.0017"});
    EXPECT_EQ(attribute_of(*pins[1], "capacitance").line, 44);
    EXPECT_EQ(pins[2]->names, Words{"B"});
    EXPECT_EQ(pins[2]->line, 45);

    EXPECT_EQ(check_expressions(library), 3u);
}

TEST(LibertyReader, MissingColonFailsAtItsLine) {
    auto file = liberty_case("missing_colon.lib");
    auto error = error_of([&] { read_liberty(file); });
    EXPECT_EQ(error.file, file.string());
    EXPECT_EQ(error.line, 5);
    EXPECT_EQ(std::string(error.what()).rfind(file.string() + ":5: expected ':' or '('", 0), 0u) << error.what();
}

TEST(LibertyReader, UnbalancedBraceFailsAtTheEndNamingTheOpenGroup) {
    auto file = liberty_case("unbalanced_brace.lib");
    auto error = error_of([&] { read_liberty(file); });
    EXPECT_EQ(error.line, 11);
    EXPECT_EQ(std::string(error.what()),
              file.string() + ":11: the file ends inside group library that starts on line 2");

    // One brace too many is text after the library
    auto extra = error_of([] { parse_liberty("library (x) {\n  a : 1;\n}\n}\n", "extra.lib"); });
    EXPECT_EQ(extra.line, 4);
    EXPECT_EQ(std::string(extra.what()).rfind("extra.lib:4: expected the end of the file", 0), 0u) << extra.what();
}

TEST(LibertyReader, UnterminatedStringFailsAtItsOpeningLine) {
    auto file = liberty_case("unterminated_string.lib");
    auto error = error_of([&] { read_liberty(file); });
    EXPECT_EQ(error.line, 5);
    EXPECT_EQ(std::string(error.what()), file.string() + ":5: the string opened here is not closed on its line");
}

TEST(LibertyReader, MissingOrUnreadableFileFailsAtLineZero) {
    auto missing = liberty_case("none.lib");
    auto error = error_of([&] { read_liberty(missing); });
    EXPECT_EQ(error.line, 0);
    EXPECT_EQ(std::string(error.what()).rfind(missing.string() + ":0: ", 0), 0u) << error.what();

    auto folder = idle_nadir::testing::run_folder();
    EXPECT_EQ(error_of([&] { read_liberty(folder); }).line, 0);
}

TEST(LibertyReader, OtherSyntaxErrorsFailAtTheirLine) {
    struct Case {
        const char* text;
        int line;
        const char* message;
    };
    for (const auto& garbled : {
             Case{"", 1, "the file holds no group"},
             Case{"/* only */\n// comments\n", 2, "the file holds no group"},
             Case{"library (x) {\n  /* open\n  a : 1;\n}\n", 2, "the comment opened here is not closed"},
             Case{"library (x) {\n  a : 1;\n  @@@\n}\n", 3, "expected a statement or '}', found '@@@'"},
             Case{"library (x) {\n}\ncell (y) {\n}\n", 3, "expected the end of the file after group library"},
             Case{"a : 1;\n", 1, "expected a group, found attribute a"},
             Case{"library (x) {\n  a : 1\n  b : 2;\n}\n", 3, "expected ';', found 'b'"},
             Case{"library (x) {\n  a : ;\n}\n", 2, "expected a value, found ';'"},
             Case{"library (x) {\n  a (1, 2;\n}\n", 2, "expected ',' or ')', found ';'"},
             Case{"library (x) {\n  a : b : c;\n}\n", 2, "expected ';', found ':'"},
             Case{"library (x) {\n  a : 1; \\ b : 2;\n}\n", 2, "expected a statement or '}', found '\\'"},
             Case{"library (x) {\n  include_file (cells.lib);\n}\n", 2, "include_file is not supported"},
         }) {
        auto error = error_of([&] { parse_liberty(garbled.text, "garbled.lib"); });
        EXPECT_EQ(error.line, garbled.line) << garbled.text;
        EXPECT_EQ(error.file, "garbled.lib");
        EXPECT_NE(std::string(error.what()).find(garbled.message), std::string::npos) << error.what();
    }
}

TEST(LibertyReader, WindowsLineEndsAndContinuations) {
    auto library =
        parse_liberty("library (x) {\r\n  values (\"1, 2\", \\\r\n    \"3\");\r\n  s : \"a\\\r\nb\";\r\n}\r\n", "crlf");
    EXPECT_EQ(attribute_of(library, "values").values, (Words{"1, 2", "3"}));
    EXPECT_EQ(attribute_of(library, "s").values, Words{"ab"});
    EXPECT_EQ(attribute_of(library, "s").line, 4);
}

TEST(LibertyReader, EscapedQuoteStaysInItsString) {
    auto library = parse_liberty("library (x) {\n  s : \"a\\\"b\";\n  t : \"c\\n\";\n}\n", "escaped");
    EXPECT_EQ(attribute_of(library, "s").values, Words{"a\\\"b"});
    EXPECT_EQ(attribute_of(library, "t").values, Words{"c\\n"});
}

TEST(LibertyReader, NestingJustPastTheLimitFails) {
    auto nested = [](int depth) {
        std::string text;
        for (int level = 0; level < depth; ++level) text += "g () {\n";
        for (int level = 0; level < depth; ++level) text += "}\n";
        return text;
    };
    auto deepest = parse_liberty(nested(max_group_depth), "deep.lib");
    const Group* group = &deepest;
    for (int level = 1; level < max_group_depth; ++level) group = &group->groups.at(0);
    EXPECT_EQ(group->line, max_group_depth);

    auto error = error_of([&] { parse_liberty(nested(max_group_depth + 1), "deeper.lib"); });
    EXPECT_EQ(error.line, max_group_depth + 1);
}

TEST(LibertyReader, KitHoldsTheEighteenHdFiles) {
    auto kit = open_kit("sky130");
    std::set<std::string> found;
    for (const auto& entry : fs::directory_iterator(kit.hd_liberty_dir()))
        if (entry.path().extension() == ".lib") found.insert(entry.path().stem().string());
    EXPECT_EQ(found, std::set<std::string>(shipped_hd_files.begin(), shipped_hd_files.end()));
}

class LibertyReader : public ::testing::TestWithParam<std::string> {};

// Each file whole, read from the kit and not copied
TEST_P(LibertyReader, ShippedHdFile) {
    auto kit = open_kit("sky130");
    const auto& stem = GetParam();
    auto library = read_liberty(kit.hd_liberty_dir() / (stem + ".lib"));

    // The two ccsnoise files carry the library name of their corner without the suffix
    auto name = stem.substr(0, stem.find("_ccsnoise"));
    auto corner = name.substr(std::string("sky130_fd_sc_hd__").size());
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.line, 1);
    EXPECT_EQ(library.names, Words{name});

    // Corner
    const auto& conditions = only_group(library, "operating_conditions");
    EXPECT_EQ(conditions.names, Words{corner});
    EXPECT_EQ(attribute_of(library, "default_operating_conditions").values, Words{corner});
    auto volts = corner.substr(corner.rfind('_') + 1);
    auto nominal = std::stod(attribute_of(library, "nom_voltage").values.at(0));
    EXPECT_DOUBLE_EQ(nominal, std::stod(volts.replace(volts.find('v'), 1, ".")));
    EXPECT_DOUBLE_EQ(std::stod(attribute_of(conditions, "voltage").values.at(0)), nominal);

    // a2111oi_1: each input state is named by exactly one leakage group
    const auto* cell = cell_of(library, "sky130_fd_sc_hd__a2111oi_1");
    ASSERT_NE(cell, nullptr);
    const Words inputs{"A1", "A2", "B1", "C1", "D1"};
    std::vector<int> matches(32, 0);
    for (const auto* leakage : cell->groups_of("leakage_power")) {
        auto when = BooleanExpression::parse(attribute_of(*leakage, "when").values.at(0));
        for (const auto& pin : when.names())
            EXPECT_NE(std::find(inputs.begin(), inputs.end(), pin), inputs.end()) << when.text();
        for (unsigned state = 0; state < 32; ++state)
            matches[state] += when.evaluate([&](const std::string& pin) {
                return (state >> (std::find(inputs.begin(), inputs.end(), pin) - inputs.begin()) & 1) != 0;
            });
    }
    EXPECT_EQ(cell->groups_of("leakage_power").size(), 32u);
    EXPECT_EQ(matches, std::vector<int>(32, 1));

    // Every function and when of the file, of which each holds about 6,700
    EXPECT_GT(check_expressions(library), 6000u);
}

INSTANTIATE_TEST_SUITE_P(Kit, LibertyReader, ::testing::ValuesIn(shipped_hd_files),
                         [](const ::testing::TestParamInfo<std::string>& info) { return info.param; });
