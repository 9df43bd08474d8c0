#include "sim/session_output.h"
#include "test_support.h"

#include <gtest/gtest.h>

using namespace idle_nadir;
using namespace idle_nadir::testing;

namespace {

SessionReading parse_case(const std::string& file, const SessionPlan& plan = canned_plan()) {
    return parse_session_output(read_text(cases() / "ngspice" / file), plan, patterns());
}

}  // namespace

TEST(SessionOutput, RealSessionParses) {
    auto reading = parse_case("session_tt.out");
    ASSERT_EQ(reading.points.size(), 3u);
    for (const auto& point : reading.points) {
        EXPECT_TRUE(point.convergence.empty());
        EXPECT_TRUE(point.has_row);
        EXPECT_TRUE(point.has_check);
    }
    EXPECT_DOUBLE_EQ(reading.points[1].supply[0], -8.09367e-11);
    EXPECT_DOUBLE_EQ(reading.points[1].supply[2], 8.08628e-11);
    // Y prints as 1599 mV and a rest of 0.9984 mV
    EXPECT_DOUBLE_EQ(reading.points[2].output_voltage[0], 1.5999984);
    EXPECT_EQ(reading.points[0].input_current.size(), 5u);
}

TEST(SessionOutput, RenderedDeckIsTheCannedOne) {
    // the canned output belongs to this deck; a template change must renew both
    EXPECT_EQ(render_leakage_deck(leakage_template(), canned_plan()),
              read_text(cases() / "ngspice/session_tt.sp"));
}

TEST(SessionOutput, GarbledValueFails) { EXPECT_THROW(parse_case("garbled_value.out"), SessionError); }
TEST(SessionOutput, MissingRowFails) { EXPECT_THROW(parse_case("missing_row.out"), SessionError); }
TEST(SessionOutput, ExtraRowFails) { EXPECT_THROW(parse_case("extra_row.out"), SessionError); }
TEST(SessionOutput, UntiedMessageFails) { EXPECT_THROW(parse_case("untied_message.out"), SessionError); }
TEST(SessionOutput, UnknownMessageFails) { EXPECT_THROW(parse_case("unknown_message.out"), SessionError); }
TEST(SessionOutput, TruncatedOutputFails) { EXPECT_THROW(parse_case("truncated.out"), SessionError); }

TEST(SessionOutput, ConvergenceMessageFailsItsOwnAttempt) {
    auto reading = parse_case("convergence_in_point.out");
    EXPECT_TRUE(reading.points[0].convergence.empty());
    EXPECT_TRUE(reading.points[0].retried.empty());

    // point 1 found no operating point at its first attempt and was solved at its second
    const auto& point = reading.points[1];
    ASSERT_EQ(point.retried.size(), 1u);
    EXPECT_NE(point.retried[0].find("stepping failed"), std::string::npos) << point.retried[0];
    EXPECT_EQ(point.attempt, 1u);
    EXPECT_TRUE(point.convergence.empty());
    EXPECT_TRUE(point.has_row && point.has_check);
    EXPECT_DOUBLE_EQ(point.supply[0], -8.09367e-11);

    EXPECT_TRUE(reading.points[2].convergence.empty());
    EXPECT_TRUE(reading.points[2].has_row);
}

TEST(SessionOutput, PointFailingAtEveryAttemptKeepsEachMessage) {
    auto reading = parse_case("failed_every_attempt.out");
    const auto& point = reading.points[1];
    EXPECT_EQ(point.retried.size(), 3u);
    EXPECT_EQ(point.attempt, 3u);
    EXPECT_FALSE(point.convergence.empty());
    EXPECT_FALSE(point.has_row);
    EXPECT_TRUE(reading.points[2].has_row);

    // the same output against a plan of fewer attempts has one retry too many
    auto short_plan = canned_plan();
    short_plan.retries.pop_back();
    EXPECT_THROW(parse_case("failed_every_attempt.out", short_plan), SessionError);
}

TEST(SessionOutput, RetryOutOfOrderFails) { EXPECT_THROW(parse_case("retry_out_of_order.out"), SessionError); }
TEST(SessionOutput, FailedOpWithoutItsRetryFails) { EXPECT_THROW(parse_case("missing_retry.out"), SessionError); }
TEST(SessionOutput, RetryAfterASolvedAttemptFails) { EXPECT_THROW(parse_case("retry_after_rows.out"), SessionError); }

TEST(SessionOutput, TrueGminSteppingAfterAFailedDynamicOneStillFailsItsPoint) {
    auto reading = parse_case("true_gmin_completed.out");
    EXPECT_NE(reading.points[1].convergence.find("Dynamic gmin stepping failed"), std::string::npos);
    EXPECT_TRUE(reading.points[0].convergence.empty());
    EXPECT_TRUE(reading.points[2].convergence.empty());
}

TEST(SessionOutput, TransientOpFallbackFailsItsPoint) {
    auto reading = parse_case("transient_op.out");
    EXPECT_NE(reading.points[1].convergence.find("Transient op"), std::string::npos);
    EXPECT_TRUE(reading.points[0].convergence.empty());
    EXPECT_TRUE(reading.points[2].convergence.empty());
}

TEST(SessionOutput, ModelCardWarningsAreCountedAndPass) {
    auto reading = parse_case("eta0_ff.out", canned_plan("ff"));
    int eta0 = 0;
    for (const auto& [pattern, count] : reading.counted)
        if (pattern.find("Eta0") != std::string::npos) eta0 += count;
    EXPECT_EQ(eta0, 6);
    for (const auto& point : reading.points) EXPECT_TRUE(point.convergence.empty());
}

TEST(SessionOutput, RowOfAnotherStateFails) {
    auto plan = canned_plan();
    plan.points[1].state = 3;
    EXPECT_THROW(parse_case("session_tt.out", plan), SessionError);
}

TEST(SessionOutput, WrongPointCountFails) {
    auto plan = canned_plan();
    plan.points.push_back({3, 125, 1.6});
    EXPECT_THROW(parse_case("session_tt.out", plan), SessionError);
    plan.points.resize(2);
    EXPECT_THROW(parse_case("session_tt.out", plan), SessionError);
}

TEST(SessionOutput, OutputLevelOutOfItsFormFails) {
    auto text = read_text(cases() / "ngspice/session_tt.out");
    for (const auto& [good, bad] : {std::pair<std::string, std::string>{"1599 0.9984\n", "1599 1.0016\n"},
                                    {"1599 0.9984\n", "1599 -0.0016\n"},
                                    {"1599 0.9984\n", "1599.5 0.4984\n"},
                                    {"1599 0.9984\n", "1599\n"}}) {
        auto spoilt = text;
        auto at = spoilt.find(good);
        ASSERT_NE(at, std::string::npos);
        spoilt.replace(at, good.size(), bad);
        EXPECT_THROW(parse_session_output(spoilt, canned_plan(), patterns()), SessionError) << bad;
    }
}

TEST(SessionOutput, HeldPlanWantsTheHoldingSourceInEachRow) {
    // the canned rows carry four source currents, one short of a plan that holds Y
    auto plan = canned_plan();
    plan.held = "Y";
    EXPECT_THROW(parse_case("session_tt.out", plan), SessionError);
}

TEST(Messages, GarbledPatternFileFails) {
    auto file = run_folder() / "messages.toml";
    write_text(file, "[[message]]\npattern = '(unclosed'\nkind = \"quiet\"\nreason = \"x\"\n");
    EXPECT_THROW(read_message_patterns(file), std::runtime_error);
    write_text(file, "[[message]]\npattern = 'x'\nkind = \"harmless\"\nreason = \"x\"\n");
    EXPECT_THROW(read_message_patterns(file), std::runtime_error);
    EXPECT_THROW(read_message_patterns(file.parent_path() / "none.toml"), std::runtime_error);
}

TEST(PrintedVector, ReadsPrintLineAndRefusesAnythingElse) {
    std::vector<double> values;
    EXPECT_FALSE(parse_printed_vector("parts = (  -1.5e-12\t2.000000000e+00\t)", "parts", values));
    EXPECT_EQ(values, (std::vector<double>{-1.5e-12, 2.0}));
    EXPECT_TRUE(parse_printed_vector("units = (  1e-12\t)", "parts", values));
    EXPECT_TRUE(parse_printed_vector("parts = (  1e-12\t2e-12", "parts", values));
    EXPECT_TRUE(parse_printed_vector("parts = (  1e-12\t2x-12\t)", "parts", values));
    EXPECT_TRUE(parse_printed_vector("parts = ( )", "parts", values));
}
