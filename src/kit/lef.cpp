#include "kit/lef.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace idle_nadir {

namespace {

// LEF words one at a time, with ';' as a word of its own and '#' comments dropped
class LefWords {
public:
    explicit LefWords(std::istream& in) : in_(in) {}

    std::optional<std::string> next() {
        while (position_ >= words_.size()) {
            std::string line;
            if (!std::getline(in_, line)) return std::nullopt;
            ++line_number_;
            split(line);
        }
        return words_[position_++];
    }

    int line_number() const { return line_number_; }

private:
    void split(std::string line) {
        words_.clear();
        position_ = 0;
        if (auto hash = line.find('#'); hash != std::string::npos) line.erase(hash);
        std::istringstream stream(line);
        for (std::string word; stream >> word;) {
            bool ends_statement = word.size() > 1 && word.back() == ';';
            if (ends_statement) word.pop_back();
            words_.push_back(word);
            if (ends_statement) words_.push_back(";");
        }
    }

    std::istream& in_;
    std::vector<std::string> words_;
    std::size_t position_ = 0;
    int line_number_ = 0;
};

class MacroReader {
public:
    MacroReader(const std::filesystem::path& lef, const std::string& cell, LefWords& words)
        : lef_(lef), cell_(cell), words_(words) {}

    LefMacro read() {
        LefMacro macro;
        macro.name = cell_;
        bool has_size = false;

        for (;;) {
            auto keyword = expect_word("a statement");
            if (keyword == "END") {
                auto name = expect_word("the macro name after END");
                if (name != cell_) fail(fmt::format("END {} inside the macro", name));
                break;
            }
            if (keyword == "SIZE") {
                auto statement = statement_words();
                if (statement.size() != 3 || statement[1] != "BY") fail("SIZE is not 'SIZE width BY height ;'");
                macro.width_um = length(statement[0]);
                macro.height_um = length(statement[2]);
                has_size = true;
            } else if (keyword == "PIN") {
                macro.pins.push_back(read_pin());
            } else if (keyword == "OBS" || keyword == "DENSITY") {
                skip_block(keyword);
            } else {
                statement_words();
            }
        }

        if (!has_size) fail("no SIZE");
        return macro;
    }

private:
    [[noreturn]] void fail(const std::string& problem) const {
        throw std::runtime_error(
            fmt::format("{}:{}: macro {}: {}", lef_.string(), words_.line_number(), cell_, problem));
    }

    std::string expect_word(const std::string& what) {
        auto word = words_.next();
        if (!word) fail(fmt::format("file ends where {} should be; the macro has no END", what));
        return *word;
    }

    // Words up to the closing ';', which is consumed
    std::vector<std::string> statement_words() {
        std::vector<std::string> statement;
        for (auto word = expect_word("';'"); word != ";"; word = expect_word("';'")) statement.push_back(word);
        return statement;
    }

    double length(const std::string& text) const {
        std::size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size() || !std::isfinite(value) || value <= 0.0)
            fail(fmt::format("'{}' is not a positive length", text));
        return value;
    }

    // PORT, OBS and DENSITY hold statements and close with a bare END
    void skip_block(const std::string& keyword) {
        for (;;) {
            auto word = expect_word(fmt::format("the END of {}", keyword));
            if (word == "END") return;
            if (word != ";") statement_words();
        }
    }

    LefPin read_pin() {
        LefPin pin;
        pin.name = expect_word("the pin name");
        for (;;) {
            auto keyword = expect_word(fmt::format("a statement of pin {}", pin.name));
            if (keyword == "END") {
                auto name = expect_word(fmt::format("the name after END of pin {}", pin.name));
                if (name != pin.name) fail(fmt::format("pin {} closed by END {}", pin.name, name));
                break;
            }
            if (keyword == "PORT") {
                skip_block(keyword);
                continue;
            }
            auto statement = statement_words();
            if (keyword == "DIRECTION") pin.direction = direction(pin.name, statement);
            if (keyword == "USE") pin.use = use(pin.name, statement);
        }
        if (pin.direction.empty()) fail(fmt::format("pin {} has no DIRECTION", pin.name));
        return pin;
    }

    // OUTPUT TRISTATE is read as OUTPUT
    std::string direction(const std::string& pin, const std::vector<std::string>& statement) const {
        bool known = statement.size() == 1 &&
                     (statement[0] == "INPUT" || statement[0] == "OUTPUT" || statement[0] == "INOUT");
        bool tristate = statement.size() == 2 && statement[0] == "OUTPUT" && statement[1] == "TRISTATE";
        if (!known && !tristate) fail(fmt::format("pin {} has an unknown DIRECTION", pin));
        return statement[0];
    }

    std::string use(const std::string& pin, const std::vector<std::string>& statement) const {
        static const std::vector<std::string> uses{"SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG"};
        if (statement.size() != 1 || std::find(uses.begin(), uses.end(), statement[0]) == uses.end())
            fail(fmt::format("pin {} has an unknown USE", pin));
        return statement[0];
    }

    const std::filesystem::path& lef_;
    const std::string& cell_;
    LefWords& words_;
};

}  // namespace

double LefMacro::area_um2() const { return width_um * height_um; }

LefMacro read_lef_macro(const std::filesystem::path& lef, const std::string& cell) {
    std::ifstream in(lef);
    if (!in) throw std::runtime_error(fmt::format("{}: LEF file not found while looking for macro {}", lef.string(), cell));

    LefWords words(in);
    for (auto word = words.next(); word; word = words.next()) {
        if (*word != "MACRO") continue;
        auto name = words.next();
        if (name && *name == cell) return MacroReader(lef, cell, words).read();
    }
    throw std::runtime_error(fmt::format("{}: no macro {}", lef.string(), cell));
}

}  // namespace idle_nadir
