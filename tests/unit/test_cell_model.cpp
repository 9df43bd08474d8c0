#include "device/fits.h"
#include "model/cell_model.h"
#include "playback/playback.h"
#include "sim/deck.h"
#include "sim/text.h"
#include "standby/liberty_step.h"
#include "standby/model_step.h"
#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <tuple>
#include <vector>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

const std::string inverter = "sky130_fd_sc_hd__inv_1";
const std::string buffer = "sky130_fd_sc_hd__ebufn_1";
const std::vector<double> temperatures{-40, 25, 125};
const std::vector<double> voltages{1.40, 1.80, 1.95};

// ln P of about -18 at 60 C and 1.70 V, so some 10 nW
const SeparationFit smooth{{-17.3, -4200.0, 2.0, 150.0, 9000.0}};

std::string failure_of(const std::function<void()>& step) {
    try {
        step();
    } catch (const std::exception& failure) {
        return failure.what();
    }
    return "";
}

bool names(const std::string& failure, const std::string& part) { return failure.find(part) != std::string::npos; }

GridAxes project_grid() { return read_grid_axes(source_dir() / "config/grid.toml"); }

std::vector<GridPoint> project_unseen() {
    return read_unseen_points(source_dir() / "config/unseen.toml", project_grid());
}

// State 1 lies four decades under state 0, so that its bound is the floor. The bump is no combination of the
// separation terms, which leaves the residual table some work.
double inverter_power(unsigned state, double temperature, double voltage) {
    double bump = 0.05 * std::exp(-std::pow((temperature - 60.0) / 40.0, 2)) * (voltage - 1.60);
    return std::exp(smooth.ln_power(temperature, voltage) + bump) * (state == 0 ? 1.0 : 1e-4);
}

MeasuredPoint stored(const std::string& cell, const std::vector<std::string>& inputs, const std::string& output,
                     double temperature, double voltage, unsigned state, double power, double level) {
    MeasuredPoint point;
    point.cell = cell;
    point.netlist = "plain";
    point.process = "tt";
    point.temperature = temperature;
    point.voltage = voltage;
    point.state = state;
    point.levels = state_levels(state, inputs.size());
    point.inputs = inputs;
    point.input_current.assign(inputs.size(), 0.0);
    point.outputs = {output};
    point.output_voltage = {level};
    point.supply_current = {-power / voltage, 0.0, power / voltage, 0.0};
    point.gmin = 1e-18;
    point.power = power;
    point.power_at_ten_gmin = power;
    return point;
}

void add_inverter_points(Measurement& measurement, double temperature, double voltage, double low_input,
                         double high_input) {
    measurement.points.push_back(stored(inverter, {"A"}, "Y", temperature, voltage, 0, low_input, voltage));
    measurement.points.push_back(stored(inverter, {"A"}, "Y", temperature, voltage, 1, high_input, 0.0));
}

// Both states of inv_1 at every grid point
Measurement inverter_measurement() {
    Measurement measurement;
    for (double temperature : temperatures)
        for (double voltage : voltages)
            add_inverter_points(measurement, temperature, voltage, inverter_power(0, temperature, voltage),
                                inverter_power(1, temperature, voltage));
    measurement.sessions = 1;
    measurement.simulator = "ngspice-45";
    measurement.finished_utc = "canned";
    return measurement;
}

CellModel inverter_model(const Measurement& measurement) {
    return fit_cell_model(measurement, inverter, "plain", "tt", temperatures, voltages, 1, {});
}

const PointError& error_of(const Comparison& comparison, unsigned state) {
    auto found = std::find_if(comparison.errors.begin(), comparison.errors.end(),
                              [&](const PointError& error) { return error.state == state; });
    if (found == comparison.errors.end()) throw std::logic_error("no error for the state");
    return *found;
}

// Held at the supply, ebufn_1's disabled states draw more than held at 0 V by the factor
// exp(2000 (1/313.15 - 1/T)), so the two cross at 40 C at every supply. Both powers lie in the span of the
// separation terms, so each fit is exact and the crossing stays at 40 C between the grid points too.
constexpr double crossing = 40.0;

SeparationFit held_low_fit(unsigned state) {
    auto fit = smooth;
    fit.coefficients[0] += state == 3 ? std::log(1.5) : 0.0;
    return fit;
}

SeparationFit held_high_fit(unsigned state) {
    auto fit = held_low_fit(state);
    fit.coefficients[0] += 2000.0 / kelvin(crossing);
    fit.coefficients[1] -= 2000.0;
    return fit;
}

// ebufn_1 (A, TE_B) drives Z in states 0 and 1 and floats it in states 2 and 3
Measurement buffer_measurement() {
    const std::vector<std::string> inputs{"A", "TE_B"};
    Measurement measurement;
    for (double temperature : temperatures)
        for (double voltage : voltages) {
            auto add = [&](unsigned state, double power, double level) {
                measurement.points.push_back(stored(buffer, inputs, "Z", temperature, voltage, state, power, level));
                return &measurement.points.back();
            };
            add(0, inverter_power(0, temperature, voltage), 0.0);
            add(1, inverter_power(0, temperature, voltage) * 1.2, voltage);
            for (unsigned state : {2u, 3u}) {
                double low = std::exp(held_low_fit(state).ln_power(temperature, voltage));
                double high = std::exp(held_high_fit(state).ln_power(temperature, voltage));
                double floating = 0.5 * std::min(low, high), level = 0.3 * voltage;
                add(state, floating, level);
                for (double hold : {0.0, voltage}) {
                    auto* held = add(state, hold == 0.0 ? low : high, hold);
                    held->held = "Z";
                    held->condition = "held";
                    held->hold_voltage = hold;
                }
                auto* forced = add(state, floating, level);
                forced->held = "Z";
                forced->condition = "forced";
            }
        }
    return measurement;
}

const FittedCondition& fitted_of(const CellModel& model, unsigned state, Condition condition) {
    for (const auto& entry : model.fitted)
        if (entry.state == state && entry.condition == condition) return entry;
    throw std::logic_error("no such fitted condition");
}

PointError error_at(double temperature, double voltage, double relative, double share) {
    PointError error;
    error.temperature = temperature;
    error.voltage = voltage;
    error.relative = relative;
    error.share = share;
    return error;
}

std::string unseen_failure(const std::string& file) {
    return failure_of([&] { read_unseen_points(cases() / "model" / file, project_grid()); });
}

}  // namespace

TEST(CellModel, GateJustInsideAndPastFivePercent) {
    auto measurement = inverter_measurement();
    auto model = inverter_model(measurement);
    const double temperature = 60, voltage = 1.7;
    double modelled = model.written(0, temperature, voltage).power;
    double quiet = model.written(1, temperature, voltage).power;

    for (double relative : {0.0499, -0.0499, 0.0501, -0.0501}) {
        auto direct = measurement;
        add_inverter_points(direct, temperature, voltage, modelled / (1 + relative), quiet);
        auto comparison = compare_with_direct(model, direct, {{temperature, voltage}}, {}, ModelBound{});
        const auto& error = error_of(comparison, 0);

        EXPECT_GT(0.05 * error.direct_watt, 0.5e-12 * voltage);
        EXPECT_DOUBLE_EQ(ModelBound{}.allowance(error.direct_watt, voltage), 0.05 * error.direct_watt);
        EXPECT_NEAR(error.relative, relative, 1e-12);
        EXPECT_EQ(error.missed(), std::fabs(relative) > 0.05) << relative;
        EXPECT_FALSE(error_of(comparison, 1).missed()) << relative;
        EXPECT_FALSE(error.extrapolated);
    }
}

TEST(CellModel, GateJustInsideAndPastTheFloor) {
    auto measurement = inverter_measurement();
    auto model = inverter_model(measurement);
    const double temperature = 60, voltage = 1.7, floor = 0.5e-12 * voltage;
    double modelled = model.written(0, temperature, voltage).power;
    double quiet = model.written(1, temperature, voltage).power;

    for (double share : {0.99, 1.01}) {
        auto direct = measurement;
        add_inverter_points(direct, temperature, voltage, modelled, quiet + share * floor);
        auto comparison = compare_with_direct(model, direct, {{temperature, voltage}}, {}, ModelBound{});
        const auto& error = error_of(comparison, 1);

        EXPECT_GT(floor, 0.05 * error.direct_watt);
        EXPECT_DOUBLE_EQ(ModelBound{}.allowance(error.direct_watt, voltage), floor);
        EXPECT_NEAR(error.share, share, 1e-9);
        EXPECT_EQ(error.missed(), share > 1) << share;
        EXPECT_FALSE(error_of(comparison, 0).missed()) << share;
    }
}

TEST(CellModel, WorstPointIsTheLargerShareInEitherOrder) {
    // The floor makes the larger relative error the smaller share of its bound
    auto near_floor = error_at(60, 1.7, 0.30, 0.5);
    auto above_floor = error_at(-7.5, 1.6, 0.04, 0.8);

    for (const auto& errors : {std::vector<PointError>{near_floor, above_floor},
                               std::vector<PointError>{above_floor, near_floor}}) {
        auto worst = worst_error(errors);
        ASSERT_TRUE(worst);
        EXPECT_DOUBLE_EQ(worst->share, 0.8);
        EXPECT_DOUBLE_EQ(worst->temperature, -7.5);
        EXPECT_DOUBLE_EQ(Comparison{errors}.worst()->share, 0.8);
    }
    EXPECT_FALSE(worst_error({}));
}

TEST(CellModel, HalfBoundIsHalfOfBothLimits) {
    auto half = ModelBound{}.half();
    EXPECT_DOUBLE_EQ(half.fraction, 0.025);
    EXPECT_DOUBLE_EQ(half.floor_ampere, 0.25e-12);
    EXPECT_DOUBLE_EQ(half.allowance(100e-12, 1.8), 2.5e-12);
    EXPECT_DOUBLE_EQ(half.allowance(1e-12, 1.8), 0.45e-12);
}

TEST(CellModel, FitReadsOnlyThePointsOnItsAxes) {
    // We store every unseen point of the project at a thousand times the smooth power and fit again, and
    // the written values stay the same to the last bit. The fit takes only the points that lie on its axes,
    // and fit_cell_model has no argument through which the unseen list could reach it.
    auto measurement = inverter_measurement();
    auto unseen = project_unseen();
    auto absurd = measurement;
    for (const auto& [temperature, voltage] : unseen)
        add_inverter_points(absurd, temperature, voltage, 1000 * inverter_power(0, temperature, voltage),
                            1000 * inverter_power(1, temperature, voltage));

    auto clean = inverter_model(measurement);
    auto spoiled = inverter_model(absurd);

    auto probes = unseen;
    for (const auto& point : midpoints(temperatures, voltages)) probes.push_back(point);
    for (const auto& point : grid_points(temperatures, voltages)) probes.push_back(point);
    probes.emplace_back(130, 1.30);
    for (unsigned state : {0u, 1u})
        for (const auto& [temperature, voltage] : probes) {
            auto expected = clean.written(state, temperature, voltage);
            auto got = spoiled.written(state, temperature, voltage);
            EXPECT_EQ(got.power, expected.power) << state << " at " << temperature << " C, " << voltage << " V";
            EXPECT_EQ(got.separation_power, expected.separation_power) << state << " at " << temperature << " C";
        }

    // the gate does read them, and every one misses
    auto comparison = compare_with_direct(spoiled, absurd, unseen, {}, ModelBound{});
    EXPECT_EQ(comparison.misses().size(), 2 * unseen.size());
}

TEST(CellModel, SolveAtOrBelowZeroTakesTheFloor) {
    // the extracted netlists solve some states at -40 C to a few fW of either sign
    auto measurement = inverter_measurement();
    for (auto& point : measurement.points)
        if (point.state == 1 && point.temperature == -40.0) point.power = point.voltage == 1.40 ? 0.0 : -1.4e-15;
    auto model = inverter_model(measurement);

    for (double voltage : voltages)
        EXPECT_NEAR(model.written(1, -40.0, voltage).power, 1e-14 * voltage, 1e-9 * 1e-14 * voltage);
    EXPECT_NEAR(model.written(1, 25.0, 1.80).power, inverter_power(1, 25.0, 1.80), 1e-12 * inverter_power(1, 25.0, 1.80));
}

TEST(CellModel, MissingGridPointThrowsNamingTheCell) {
    auto measurement = inverter_measurement();
    auto& points = measurement.points;
    points.erase(std::remove_if(points.begin(), points.end(),
                                [](const MeasuredPoint& point) {
                                    return point.temperature == 25 && point.voltage == 1.80 && point.state == 1;
                                }),
                 points.end());
    auto failure = failure_of([&] { inverter_model(measurement); });
    EXPECT_EQ(failure.rfind(inverter + " plain tt", 0), 0u) << failure;
    EXPECT_TRUE(names(failure, "25 C and 1.8 V")) << failure;
    EXPECT_TRUE(names(failure, "not measured")) << failure;
}

TEST(CellModel, FailedGridPointThrowsNamingTheCell) {
    auto measurement = inverter_measurement();
    auto& points = measurement.points;
    points.erase(std::remove_if(points.begin(), points.end(),
                                [](const MeasuredPoint& point) {
                                    return point.temperature == 125 && point.voltage == 1.95 && point.state == 0;
                                }),
                 points.end());
    PointFailure failed;
    failed.cell = inverter;
    failed.netlist = "plain";
    failed.process = "tt";
    failed.temperature = 125;
    failed.voltage = 1.95;
    failed.state = 0;
    failed.levels = "0";
    failed.reasons = {"no operating point at gmin 1e-18"};
    measurement.failures.push_back(failed);

    auto failure = failure_of([&] { inverter_model(measurement); });
    EXPECT_EQ(failure.rfind(inverter + " plain tt", 0), 0u) << failure;
    EXPECT_TRUE(names(failure, "failed point")) << failure;
    EXPECT_TRUE(names(failure, "125 C and 1.95 V")) << failure;
}

TEST(CellModel, DisabledStateWritesTheLargerHeldModel) {
    ThreeStateOutputs three_state{{"Z", {2, 3}}};
    auto model = fit_cell_model(buffer_measurement(), buffer, "plain", "tt", temperatures, voltages, 2, three_state);
    ASSERT_EQ(model.fitted.size(), 2u + 2u * 2u);
    EXPECT_EQ(model.written(0, 60, 1.7).condition, Condition::free);
    EXPECT_EQ(model.written(1, 60, 1.7).condition, Condition::free);

    for (unsigned state : {2u, 3u}) {
        const auto& low = fitted_of(model, state, Condition::held_low).model;
        const auto& high = fitted_of(model, state, Condition::held_high).model;
        for (double temperature : {-40.0, -7.5, 39.9, 40.1, 75.0, 125.0})
            for (double voltage : {1.40, 1.60, 1.95}) {
                auto written = model.written(state, temperature, voltage);
                double larger = std::max(low.at(temperature, voltage).power, high.at(temperature, voltage).power);
                EXPECT_DOUBLE_EQ(written.power, larger) << state << " at " << temperature << " C, " << voltage << " V";
                EXPECT_EQ(written.condition, temperature < crossing ? Condition::held_low : Condition::held_high)
                    << state << " at " << temperature << " C, " << voltage << " V";
            }

        // on the grid each held model returns its measurement
        double measured = std::exp(held_high_fit(state).ln_power(125, 1.80));
        EXPECT_NEAR(model.written(state, 125, 1.80).power / measured, 1.0, 1e-9);
    }
}

TEST(Unseen, ProjectListReadsFourteenPoints) {
    auto points = project_unseen();
    ASSERT_EQ(points.size(), 14u);
    EXPECT_EQ(points.front(), GridPoint(-34, 1.426));
    EXPECT_EQ(points.back(), GridPoint(118, 1.92));
}

TEST(Unseen, MissingOrGarbledFileThrows) {
    auto missing = unseen_failure("absent.toml");
    EXPECT_TRUE(names(missing, "not found")) << missing;
    auto garbled = unseen_failure("garbled.toml");
    EXPECT_TRUE(names(garbled, "garbled.toml:")) << garbled;
}

TEST(Unseen, PointOnTheGridInOneAxisThrows) {
    auto failure = unseen_failure("on_grid.toml");
    EXPECT_TRUE(names(failure, "25 C, 1.626 V lies on or outside the grid")) << failure;
}

TEST(Unseen, PointAtAQuarterOfItsIntervalThrows) {
    auto failure = unseen_failure("quarter.toml");
    EXPECT_TRUE(names(failure, "1.425 V lies at a fraction k/8")) << failure;
}

TEST(Unseen, PointGivenTwiceThrows) {
    auto failure = unseen_failure("twice.toml");
    EXPECT_TRUE(names(failure, "-34 C, 1.426 V is given twice")) << failure;
}

TEST(Unseen, ListWithoutTheLastTemperatureIntervalThrows) {
    auto failure = unseen_failure("no_last_temperature.toml");
    EXPECT_TRUE(names(failure, "last interval of the temperature axis")) << failure;
}

TEST(Refine, MissedMidpointsJoinTheAxesSortedAndOnce) {
    // misses at (75, 1.875), (-7.5, 1.875) and (75, 1.60), which share a temperature and a supply
    auto centres = midpoints(temperatures, voltages);
    std::vector<PointError> misses;
    for (std::size_t index : {3u, 1u, 2u})
        misses.push_back(error_at(centres[index].first, centres[index].second, 0.04, 1.6));

    auto [refined_temperatures, refined_voltages] = refined_axes(temperatures, voltages, misses);
    const std::vector<double> want_temperatures{-40, -7.5, 25, 75, 125};
    const std::vector<double> want_voltages{1.40, 1.60, 1.80, 1.875, 1.95};
    ASSERT_EQ(refined_temperatures.size(), want_temperatures.size());
    ASSERT_EQ(refined_voltages.size(), want_voltages.size());
    for (std::size_t i = 0; i < want_temperatures.size(); ++i)
        EXPECT_DOUBLE_EQ(refined_temperatures[i], want_temperatures[i]) << i;
    for (std::size_t i = 0; i < want_voltages.size(); ++i) EXPECT_DOUBLE_EQ(refined_voltages[i], want_voltages[i]) << i;

    // nothing missed leaves the axes as they were
    auto [same_temperatures, same_voltages] = refined_axes(temperatures, voltages, {});
    EXPECT_EQ(same_temperatures, temperatures);
    EXPECT_EQ(same_voltages, voltages);
}

TEST(Refine, MidpointsAreTheCentreOfEveryInterval) {
    auto centres = midpoints(temperatures, voltages);
    ASSERT_EQ(centres.size(), (temperatures.size() - 1) * (voltages.size() - 1));
    const std::vector<GridPoint> want{{-7.5, 1.60}, {-7.5, 1.875}, {75, 1.60}, {75, 1.875}};
    for (std::size_t i = 0; i < want.size(); ++i) {
        EXPECT_DOUBLE_EQ(centres[i].first, want[i].first) << i;
        EXPECT_DOUBLE_EQ(centres[i].second, want[i].second) << i;
    }

    auto grid = project_grid();
    EXPECT_EQ(midpoints(grid.temperatures, grid.voltages).size(), 7u * 5u);
}

TEST(ModelRecord, SavedRecordLoadsTheSame) {
    PointError miss;
    miss.temperature = -7.5;
    miss.voltage = 1.875;
    miss.state = 1;
    miss.levels = "1";
    miss.condition = Condition::held_high;
    miss.model_watt = 1.2345678901234e-12;
    miss.direct_watt = 1.1e-12;
    miss.relative = miss.model_watt / miss.direct_watt - 1;
    miss.share = 1.37;
    auto worst = miss;
    worst.condition = Condition::free;
    worst.share = 0.42;
    worst.extrapolated = true;

    ModelRecord record;
    record.temperatures = {-40, -7.5, 25, 125};
    record.voltages = {1.40, 1.80, 1.875, 1.95};
    record.rounds = {{1, 4, {miss}, {-7.5}, {1.875}}, {2, 9, {}, {}, {}}};
    record.worst_midpoint = worst;

    auto file = model_record_file(run_folder(), "plain", inverter, "tt");
    EXPECT_EQ(file.filename(), "tt.grid.json");
    EXPECT_EQ(file.parent_path().filename(), inverter);
    save_model_record(file, record);
    auto back = load_model_record(file);

    EXPECT_EQ(back.temperatures, record.temperatures);
    EXPECT_EQ(back.voltages, record.voltages);
    ASSERT_EQ(back.rounds.size(), 2u);
    EXPECT_EQ(back.rounds[0].round, 1);
    EXPECT_EQ(back.rounds[0].midpoints, 4u);
    EXPECT_EQ(back.rounds[0].added_temperatures, record.rounds[0].added_temperatures);
    EXPECT_EQ(back.rounds[0].added_voltages, record.rounds[0].added_voltages);
    EXPECT_TRUE(back.rounds[1].misses.empty());
    ASSERT_EQ(back.rounds[0].misses.size(), 1u);
    ASSERT_TRUE(back.worst_midpoint);
    for (const auto& [got, want] :
         {std::pair{back.rounds[0].misses[0], miss}, std::pair{*back.worst_midpoint, worst}}) {
        EXPECT_EQ(got.temperature, want.temperature);
        EXPECT_EQ(got.voltage, want.voltage);
        EXPECT_EQ(got.state, want.state);
        EXPECT_EQ(got.levels, want.levels);
        EXPECT_EQ(got.condition, want.condition);
        EXPECT_EQ(got.model_watt, want.model_watt);
        EXPECT_EQ(got.direct_watt, want.direct_watt);
        EXPECT_EQ(got.relative, want.relative);
        EXPECT_EQ(got.share, want.share);
        EXPECT_EQ(got.extrapolated, want.extrapolated);
    }
}

TEST(ModelRecord, GarbledOrMissingRecordThrows) {
    auto folder = run_folder();
    EXPECT_THROW(load_model_record(folder / "absent.grid.json"), std::runtime_error);

    write_text(folder / "cut.grid.json", R"({"temperatures": [-40, 25, 125], "voltages": [1.4,)");
    auto failure = failure_of([&] { load_model_record(folder / "cut.grid.json"); });
    EXPECT_TRUE(names(failure, "garbled model grid")) << failure;

    write_text(folder / "no_rounds.grid.json", R"({"temperatures": [-40, 25, 125], "voltages": [1.4, 1.8, 1.95]})");
    EXPECT_THROW(load_model_record(folder / "no_rounds.grid.json"), std::runtime_error);

    write_text(folder / "short.grid.json", R"({"temperatures": [25], "voltages": [1.4, 1.8], "rounds": []})");
    EXPECT_THROW(load_model_record(folder / "short.grid.json"), std::runtime_error);
}

TEST(CornerName, KitNamesOfModelCorners) {
    EXPECT_EQ(model_corner_name("ss", 85, 1.72), "ss_085C_1v72");
    EXPECT_EQ(model_corner_name("tt", -40, 1.95), "tt_n40C_1v95");
    EXPECT_EQ(model_corner_name("tt", -40, 1.40), "tt_n40C_1v40");
    EXPECT_EQ(model_corner_name("ff", 125, 1.95), "ff_125C_1v95");
    EXPECT_EQ(model_corner_name("tt", -7.5, 1.875), "tt_n07p5C_1v875");
}

TEST(CornerName, OutsideTheRangeIsMarkedExtrapolated) {
    EXPECT_EQ(model_corner_name("tt", 130, 1.80), "tt_130C_1v80_extrapolated");
    EXPECT_EQ(model_corner_name("tt", 25, 1.39), "tt_025C_1v39_extrapolated");
    EXPECT_EQ(model_corner_name("tt", -41, 1.80), "tt_n41C_1v80_extrapolated");
}

TEST(CornerName, ParsedNamesGiveTheCornerBack) {
    for (const auto& [process, temperature, voltage] :
         std::vector<std::tuple<std::string, double, double>>{
             {"ss", 85, 1.72}, {"tt", -40, 1.95}, {"ff", 125, 1.40}, {"tt", -7.5, 1.875}, {"tt", 0, 1.60}}) {
        auto name = model_corner_name(process, temperature, voltage);
        auto corner = parse_corner_name(name);
        ASSERT_TRUE(corner) << name;
        EXPECT_EQ(corner->name, name);
        EXPECT_EQ(corner->process, process);
        EXPECT_DOUBLE_EQ(corner->temperature, temperature) << name;
        EXPECT_DOUBLE_EQ(corner->voltage, voltage) << name;
    }
    EXPECT_FALSE(parse_corner_name("nokit"));
    EXPECT_FALSE(parse_corner_name("tt_130C_1v80_clamped"));

    // playback takes the name that `idle-nadir corner` gave an extrapolated corner
    auto extrapolated = parse_corner_name("tt_130C_1v80_extrapolated");
    ASSERT_TRUE(extrapolated);
    EXPECT_EQ(extrapolated->temperature, 130.0);
    EXPECT_EQ(extrapolated->voltage, 1.80);
}

TEST(CornerName, SupplyTheNameCannotCarryThrows) {
    EXPECT_THROW(model_corner_name("tt", 25, 1.8000001), std::runtime_error);
}

TEST(ModelPlayback, OffGridCornerJustInsideAndPastFivePercent) {
    // 100 pW played back at 1.70 V: 5 pW allowed, far above the floor of 0.85 pW
    auto bound = model_playback_bound();
    EXPECT_FALSE(check_playback(104.99e-12, 100e-12, 1.7, bound));
    EXPECT_FALSE(check_playback(95.01e-12, 100e-12, 1.7, bound));
    EXPECT_TRUE(check_playback(105.01e-12, 100e-12, 1.7, bound));
    EXPECT_TRUE(check_playback(94.99e-12, 100e-12, 1.7, bound));
}

TEST(ModelPlayback, OffGridCornerJustInsideAndPastTheFloor) {
    // 1 pW played back at 1.60 V: the floor of 0.5 pA times the supply, 0.8 pW, holds
    auto bound = model_playback_bound();
    EXPECT_FALSE(check_playback(1.79e-12, 1e-12, 1.6, bound));
    EXPECT_TRUE(check_playback(1.81e-12, 1e-12, 1.6, bound));
}

TEST(ModelPlayback, GridCornerKeepsHalfAPercent) {
    // a miss that the model's bound passes still fails the measured corner
    EXPECT_FALSE(check_playback(100.49e-12, 100e-12, 1.8));
    EXPECT_TRUE(check_playback(100.51e-12, 100e-12, 1.8));
    EXPECT_FALSE(check_playback(100.51e-12, 100e-12, 1.8, model_playback_bound()));
}
