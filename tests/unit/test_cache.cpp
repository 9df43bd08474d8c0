#include "capacitance/capacitance.h"
#include "kit/kit.h"
#include "leakage/three_state.h"
#include "liberty/writer.h"
#include "playback/playback.h"
#include "sim/cache.h"
#include "standby/characterise.h"
#include "test_support.h"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <regex>
#include <sstream>
#include <thread>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

namespace fs = std::filesystem;

const std::string banner = "******\n** ngspice-45 : Circuit level simulation program\n******\n";

// A copy of the small project in tests/cases/cache, whose deck names its files from build/runs/worker-1
struct Project {
    fs::path root;

    explicit Project(const fs::path& folder) : root(folder) {
        fs::create_directories(root);
        fs::copy(cases() / "cache/project", root, fs::copy_options::recursive);
        fs::create_directories(runs());
    }
    fs::path runs() const { return root / "build/runs/worker-1"; }
    fs::path cache() const { return root / "build/cache"; }
    fs::path spinit() const { return root / "spinit"; }
    std::string deck() const { return read_text(root / "deck.sp"); }
    std::string key(const ResultCache& cache) const { return cache.key(deck(), runs(), spinit()); }
};

// The same text with one part replaced, which must be there
void replace_in(const fs::path& file, const std::string& from, const std::string& to) {
    auto text = read_text(file);
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' in " + file.string());
    write_text(file, text.replace(at, from.size(), to));
}

std::vector<std::string> files_under(const fs::path& folder) {
    std::vector<std::string> names;
    for (const auto& item : fs::recursive_directory_iterator(folder))
        if (item.is_regular_file()) names.push_back(item.path().filename().string());
    return names;
}

}  // namespace

TEST(Cache, ByteChangedTwoLevelsDownMisses) {
    Project project(run_folder());
    ResultCache cache(project.cache(), banner);

    // an hour old, so that each file's hash is memoised
    auto hour_ago = fs::file_time_type::clock::now() - std::chrono::hours(1);
    for (const auto& item : fs::recursive_directory_iterator(project.root))
        if (item.is_regular_file()) fs::last_write_time(item.path(), hour_ago);
    auto before = project.key(cache);
    cache.store(before, "output of the typical devices\n");
    ASSERT_TRUE(cache.load(before));

    // deck, then .lib of the library, then .include of its tt section
    replace_in(project.root / "models/tt/devices.spice", "vto=0.50", "vto=0.51");
    auto after = project.key(cache);
    EXPECT_NE(after, before);
    EXPECT_FALSE(cache.load(after));

    // the ss section is followed too, although the deck selects tt
    replace_in(project.root / "models/ss/devices.spice", "vto=0.58", "vto=0.59");
    EXPECT_NE(project.key(cache), after);
}

TEST(Cache, CopyAtAnotherPathHitsTheSameEntry) {
    auto folder = run_folder();
    Project first(folder / "first");
    ResultCache cache(first.cache(), banner);
    auto key = first.key(cache);
    int calls = 0;
    auto run = [&] {
        ++calls;
        return std::string("@@done 1\n");
    };
    EXPECT_EQ(cached_run(cache, key, run), "@@done 1\n");
    EXPECT_EQ(calls, 1);

    // the whole tree, its cache included, moved deeper
    auto second_root = folder / "elsewhere/deeper/project";
    fs::create_directories(second_root);
    fs::copy(first.root, second_root, fs::copy_options::recursive);
    ResultCache copied(second_root / "build/cache", banner);
    auto copied_key = copied.key(read_text(second_root / "deck.sp"), second_root / "build/runs/worker-1",
                                 second_root / "spinit");
    EXPECT_EQ(copied_key, key);
    EXPECT_EQ(cached_run(copied, copied_key, run), "@@done 1\n");
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(copied.counts().hits, 1u);
}

TEST(Cache, TruncatedEntryIsRemovedAndRunAgain) {
    ResultCache cache(run_folder(), banner);
    auto key = sha256_hex("a deck");
    int calls = 0;
    auto run = [&] {
        ++calls;
        return std::string(4000, 'x');
    };
    cached_run(cache, key, run);
    cached_run(cache, key, run);
    EXPECT_EQ(calls, 1);

    auto text = read_text(cache.entry(key));
    write_text(cache.entry(key), text.substr(0, text.size() / 2));
    EXPECT_EQ(cached_run(cache, key, run), std::string(4000, 'x'));
    EXPECT_EQ(calls, 2);
    EXPECT_EQ(cache.counts().removed, 1u);

    // stored again whole
    EXPECT_EQ(read_text(cache.entry(key)), text);
    cached_run(cache, key, run);
    EXPECT_EQ(calls, 2);
    EXPECT_EQ(cache.counts().hits, 2u);
    EXPECT_EQ(cache.counts().misses, 2u);
}

TEST(Cache, OutputThatDoesNotMatchItsHashIsRemoved) {
    ResultCache cache(run_folder(), banner);
    auto key = sha256_hex("a deck");
    cache.store(key, "@@row 0 1e-12\n");
    replace_in(cache.entry(key), "1e-12", "1e-13");
    EXPECT_FALSE(cache.load(key));
    EXPECT_FALSE(fs::exists(cache.entry(key)));
    EXPECT_EQ(cache.counts().removed, 1u);
}

TEST(Cache, EntryWrittenForAnotherKeyIsNotUsed) {
    ResultCache cache(run_folder(), banner);
    auto written = sha256_hex("one deck");
    auto wanted = sha256_hex("another deck");
    cache.store(written, "output of one deck\n");
    fs::create_directories(cache.entry(wanted).parent_path());
    fs::copy_file(cache.entry(written), cache.entry(wanted));

    int calls = 0;
    auto output = cached_run(cache, wanted, [&] {
        ++calls;
        return std::string("output of another deck\n");
    });
    EXPECT_EQ(output, "output of another deck\n");
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(cache.counts().removed, 1u);
    EXPECT_EQ(cache.load(written), "output of one deck\n");
    EXPECT_EQ(cache.load(wanted), "output of another deck\n");
}

TEST(Cache, EntryOfAnotherSimulatorIsNotUsed) {
    auto folder = run_folder();
    auto key = sha256_hex("a deck");
    ResultCache(folder, banner).store(key, "output\n");
    ResultCache other(folder, "** ngspice-44 : Circuit level simulation program\n");
    EXPECT_FALSE(other.load(key));
    EXPECT_EQ(other.counts().removed, 1u);
}

TEST(Cache, RunThatThrowsStoresNothing) {
    ResultCache cache(run_folder(), banner);
    auto key = sha256_hex("a deck");
    EXPECT_THROW(cached_run(cache, key, []() -> std::string { throw std::runtime_error("ngspice exited with 1"); }),
                 std::runtime_error);
    EXPECT_FALSE(fs::exists(cache.entry(key)));
    EXPECT_FALSE(cache.load(key));
    EXPECT_THROW(cache.entry("../../etc"), std::invalid_argument);
}

TEST(Cache, PoolLineCountsEveryRun) {
    EXPECT_EQ(pool_summary(42, {40, 11, 2}, 1.8), "pool: 42 jobs, 51 runs, 40 hits, 11 misses, 2 removed, 11 model loads, 1.80 s");
}

TEST(Cache, TwoThreadsStoringOneKeyLeaveOneWholeEntry) {
    auto folder = run_folder();
    ResultCache cache(folder, banner);
    auto key = sha256_hex("one deck");
    const std::size_t size = 4u << 20;
    std::atomic<int> broken{0};

    for (int round = 0; round < 6; ++round) {
        std::string first(size, static_cast<char>('a' + round)), second(size, static_cast<char>('n' + round));
        std::atomic<int> ready{0};
        std::atomic<bool> storing{true};
        auto writer = [&](const std::string* output) {
            ++ready;
            while (ready.load() < 3) std::this_thread::yield();
            cache.store(key, *output);
        };
        // every load meanwhile finds no entry or a whole one
        auto reader = [&] {
            ++ready;
            while (ready.load() < 3) std::this_thread::yield();
            while (storing.load()) {
                auto loaded = cache.load(key);
                if (loaded && (loaded->size() != size || loaded->find_first_not_of(loaded->front()) != std::string::npos))
                    ++broken;
            }
        };
        std::thread load_thread(reader), one(writer, &first), two(writer, &second);
        one.join();
        two.join();
        storing = false;
        load_thread.join();

        auto loaded = cache.load(key);
        ASSERT_TRUE(loaded);
        EXPECT_TRUE(*loaded == first || *loaded == second) << "round " << round;
    }
    EXPECT_EQ(broken.load(), 0);
    EXPECT_EQ(cache.counts().removed, 0u);
    EXPECT_EQ(files_under(folder), std::vector<std::string>{key + ".json"});
}

TEST(Cache, MissingFileFailsWithItsName) {
    Project project(run_folder());
    ResultCache cache(project.cache(), banner);
    auto deck = project.deck() + ".include \"../../../cells/missing_buffer.spice\"\n";
    try {
        cache.key(deck, project.runs(), project.spinit());
        FAIL() << "a deck with a missing file gave a key";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("missing_buffer.spice"), std::string::npos) << error.what();
    }

    fs::remove(project.root / "models/ss/devices.spice");
    try {
        project.key(cache);
        FAIL() << "a library with a missing file gave a key";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("ss/devices.spice"), std::string::npos) << error.what();
    }
}

TEST(Cache, SimulatorAndSpinitChangeTheKey) {
    Project project(run_folder());
    ResultCache cache(project.cache(), banner);
    ResultCache older(project.cache(), "******\n** ngspice-44 : Circuit level simulation program\n******\n");
    auto key = project.key(cache);
    EXPECT_EQ(project.key(cache), key);
    EXPECT_NE(project.key(older), key);

    replace_in(project.spinit(), "set ng_nomodcheck\n", "");
    EXPECT_NE(project.key(cache), key);
}

TEST(Cache, EnvironmentNamesFollowTheirContents) {
    auto folder = run_folder();
    Project first(folder / "first"), second(folder / "second");
    ResultCache cache(folder / "cache", banner);
    for (const auto* name : {"$IDLE_NADIR_CACHE_CASE/cells/inverter.spice", "${IDLE_NADIR_CACHE_CASE}/cells/inverter.spice"}) {
        auto deck = fmt::format(".include \"{}\"\n.end\n", name);
        ASSERT_EQ(setenv("IDLE_NADIR_CACHE_CASE", first.root.c_str(), 1), 0);
        auto key = cache.key(deck, first.runs(), first.spinit());
        ASSERT_EQ(setenv("IDLE_NADIR_CACHE_CASE", second.root.c_str(), 1), 0);
        EXPECT_EQ(cache.key(deck, first.runs(), first.spinit()), key) << name;

        replace_in(second.root / "cells/inverter.spice", "w=1.0u", "w=1.1u");
        EXPECT_NE(cache.key(deck, first.runs(), first.spinit()), key) << name;
        replace_in(second.root / "cells/inverter.spice", "w=1.1u", "w=1.0u");
    }

    unsetenv("IDLE_NADIR_CACHE_CASE");
    try {
        cache.key(".include \"$IDLE_NADIR_CACHE_CASE/cells/inverter.spice\"\n", first.runs(), first.spinit());
        FAIL() << "an unset variable gave a key";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("$IDLE_NADIR_CACHE_CASE is not set"), std::string::npos) << error.what();
    }
}

// Every deck of ebufn_8 that characterise and playback render, from their own plan functions, names the
// kit through $PDK_ROOT and holds no absolute path, and the kit's files give it a key.
TEST(Cache, CharacteriseAndPlaybackDecksHoldNoAbsolutePath) {
    auto kit = open_kit("sky130");
    auto folder = run_folder();
    auto corners = read_corners(source_dir() / "signoff/standby.limits.toml");
    const std::string cell = "sky130_fd_sc_hd__ebufn_8";
    const std::vector<unsigned> disabled{2, 3};

    std::vector<std::pair<std::string, std::string>> decks;
    auto leakage = leakage_template();
    auto capacitance = read_text(source_dir() / "templates/capacitance.sp");
    ProjectPaths paths;
    auto plain = netlist_file(paths, kit, "plain", cell, paths.runs());
    for (const auto& process : processes_of(corners)) {
        auto plan = plan_session(kit, cell, plain, process, corners);
        decks.emplace_back(process + " leakage", render_leakage_deck(leakage, three_state_plan(plan, "Z", disabled)));
        decks.emplace_back(process + " capacitance",
                           render_capacitance_deck(capacitance, plan_capacitance(plan, {{"Z", disabled}}, corners)));
    }

    // playback renders one leakage deck and one capacitance deck, whatever ngspice answers
    liberty::CellView view;
    view.name = cell;
    view.area_um2 = 26.2752;
    view.inputs = {"A", "TE_B"};
    view.outputs = {{"Z", "A", "TE_B"}};
    view.loads = {{"A", {4.2e-15, 4.2e-15}}, {"TE_B", {9.9e-15, 9.9e-15}}, {"Z", {12e-15, 11.8e-15}}};
    view.states = {{"00", 473e-12}, {"10", 399e-12}, {"01", 331e-12}, {"11", 431e-12}};
    std::ostringstream written;
    liberty::write_library(written, {"plain", corners.front(), "idle-nadir test", ""}, view);
    auto file = folder / (cell + ".lib");
    write_text(file, written.str());
    auto runner = [&](const std::string& name, const std::string& deck) {
        decks.emplace_back("playback " + name, deck);
        return std::string();
    };
    PlaybackTemplates templates{read_text(source_dir() / "templates/playback.sp"),
                                read_text(source_dir() / "templates/playback_capacitance.sp")};
    play_back({{file, corners.front()}}, kit, plain, templates, patterns(), runner);
    ASSERT_EQ(decks.size(), 2 * processes_of(corners).size() + 2);

    const std::string pdk_root = std::getenv("PDK_ROOT");
    const std::regex absolute(R"((^|[\s"'=(,])/[^\s/])");
    ResultCache cache(folder / "cache", banner);
    for (const auto& [what, deck] : decks) {
        std::istringstream lines(deck);
        int number = 0;
        for (std::string line; std::getline(lines, line);) {
            ++number;
            EXPECT_FALSE(std::regex_search(line, absolute)) << what << " line " << number << ": " << line;
        }
        EXPECT_EQ(deck.find(pdk_root + "/"), std::string::npos) << what;
        EXPECT_NE(deck.find(".lib \"$PDK_ROOT/sky130A/"), std::string::npos) << what;
        EXPECT_EQ(cache.key(deck, folder, kit.spinit()).size(), 64u) << what;
    }
}

// Our extraction is named from the run folder, so a copy of the project at another path renders the same text
TEST(Cache, ExtractedNetlistIsNamedFromTheRunFolder) {
    auto kit = open_kit("sky130");
    const std::string cell = "sky130_fd_sc_hd__a2111oi_1";
    ProjectPaths first, second;
    first.root = run_folder("first");
    second.root = run_folder("second") / "deeper" / "copy";
    auto one = netlist_file(first, kit, "extracted", cell, first.runs());
    auto other = netlist_file(second, kit, "extracted", cell, second.runs());
    EXPECT_EQ(one.deck_path, "../../extracted/" + cell + ".spice");
    EXPECT_EQ(other.deck_path, one.deck_path);
    EXPECT_EQ(netlist_file(first, kit, "extracted", cell, first.runs() / "playback").deck_path,
              "../../../extracted/" + cell + ".spice");
    EXPECT_EQ(one.file, first.extracted() / (cell + ".spice"));
    EXPECT_THROW(netlist_file(first, kit, "nokit", cell, first.runs()), std::runtime_error);
}
