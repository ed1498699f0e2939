// ---------------------------------------------------------------------------
// test_rest.cpp     runs that end at rest, chunk by chunk
// ---------------------------------------------------------------------------

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>

#include "arcs/characterise.h"
#include "cell_cases.h"
#include "liberty/kit.h"
#include "spice/deck.h"
#include "spice/measure.h"
#include "spice/pool.h"
#include "spice/run.h"

using namespace degray;
using spice::Edge;
using spice::Probe;
using spice::RunRequest;
using spice::RunResult;
namespace fs = std::filesystem;

namespace {

std::string scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("degray_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

spice::RestRule rest(double chunk, double after) {
  spice::RestRule rule;
  rule.chunk = chunk;
  rule.after = after;
  rule.share = 0.01;
  rule.swing = 1.8;
  return rule;
}

// The parity of three RC paths, whose output rises, falls and rises again
RunRequest threePaths(double stop, double chunk) {
  RunRequest request;
  request.deck = fs::absolute("tests/cases/decks/three_paths.sp").string();
  request.options = spice::Tolerances().text();
  request.max_step = 1e-12;
  request.stop = stop;
  if (chunk > 0)
    request.rest = rest(chunk, 30e-12);
  request.probes = {Probe::delay("in", Edge::Rise, 0.5, "out", Edge::Rise, 0.5, 0.0, 1.8),
                    Probe::slew("out", Edge::Rise, 0.2, 0.8, 1.0, 0.0, 1.8),
                    Probe::settle("out", 1.8, 0.01, 0.0, 1.8)};
  return request;
}

// A deck whose only move after the input's edge is an inner node of a subcircuit, which a
// source inside it drives by VOLTS between 60 ps and 220 ps, all within the first chunk.
std::string innerDrift(const std::string& folder, const std::string& name, double volts) {
  const std::string file = folder + "/" + name + ".sp";
  std::ofstream(file) << "* inner_drift\n"
                      << "v_in in 0 pwl(0 0 20p 0 30p 1.8)\n"
                      << "r_in in 0 1k\n"
                      << "x1 drift\n"
                      << ".subckt drift\n"
                      << "v_inner inner 0 pwl(0 0 60p 0 220p " << spice::exact(volts) << ")\n"
                      << "r_inner inner 0 1k\n"
                      << ".ends\n"
                      << ".end\n";
  return fs::absolute(file).string();
}

}  // namespace

// ---------------------------------------------------------------------------
// Measure of a move
// ---------------------------------------------------------------------------

TEST(RestMove, RangeFromAnInterpolatedStart) {
  spice::Wave wave{{0, 1e-9, 2e-9, 3e-9}, {0.0, 1.0, 0.4, 0.6}};
  EXPECT_DOUBLE_EQ(spice::moveSince(wave, 0.5e-9), 0.6);
  EXPECT_DOUBLE_EQ(spice::moveSince(wave, 1.5e-9), 0.3);
  EXPECT_DOUBLE_EQ(spice::moveSince(wave, 3e-9), 0.0);
}

TEST(RestMove, StartOutsideOrGarbledWaveFails) {
  spice::Wave wave{{0, 1e-9}, {0.0, 1.0}};
  EXPECT_THROW(spice::moveSince(wave, 2e-9), spice::MeasureError);
  EXPECT_THROW(spice::moveSince(wave, -1e-12), spice::MeasureError);
  spice::Wave backward{{1e-9, 0}, {0.0, 1.0}};
  EXPECT_THROW(spice::moveSince(backward, 0.5e-9), spice::MeasureError);
  spice::Wave short_values{{0, 1e-9}, {0.0}};
  EXPECT_THROW(spice::moveSince(short_values, 0.5e-9), spice::MeasureError);
}

// ---------------------------------------------------------------------------
// Requests
// ---------------------------------------------------------------------------

TEST(RestRequest, RuleEntersTheTextAndRoundTrips) {
  RunRequest plain = threePaths(2e-9, 0);
  RunRequest chunked = threePaths(2e-9, 50e-12);
  EXPECT_NE(plain.body(), chunked.body());
  RunRequest other_chunk = threePaths(2e-9, 60e-12);
  EXPECT_NE(chunked.body(), other_chunk.body());

  std::stringstream text;
  spice::writeRequest(text, 7, chunked);
  long id = 0;
  RunRequest read;
  ASSERT_TRUE(spice::readRequest(text, id, read));
  EXPECT_EQ(read.body(), chunked.body());
  EXPECT_EQ(read.rest.chunk, 50e-12);
  EXPECT_EQ(read.rest.after, 30e-12);
}

TEST(RestRequest, GarbledRuleFails) {
  for (const char* line : {"rest 5e-11 3e-11 0.01", "rest 0 3e-11 0.01 1.8",
                           "rest 5e-11 3e-11 0.01 1.8V", "rest 5e-11 3e-11 -0.01 1.8"}) {
    std::stringstream text("run 1\ndeck d.sp\noption reltol=1e-4\ntran 1e-12 1e-9\n" +
                           std::string(line) + "\nend\n");
    long id = 0;
    RunRequest read;
    EXPECT_THROW(spice::readRequest(text, id, read), std::runtime_error) << line;
  }
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

// An inner node that moves 17.9 mV over the first chunk is at rest there, against 18 mV, 1 % of
// the 1.8 V swing; one that moves 18.1 mV is not, and the run ends a chunk later.
TEST(RestRun, InnerNodeJustShortOfAndJustPastTheShare) {
  const std::string folder = scratch("rest_inner");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  auto drift = [&](const std::string& name, double volts) {
    const std::string deck = innerDrift(folder, name, volts);
    RunRequest request;
    request.deck = deck;
    request.options = spice::Tolerances().text();
    request.max_step = 1e-12;
    request.stop = 2e-9;
    request.rest = rest(200e-12, 30e-12);
    request.probes = {Probe::settle("in", 1.8, 0.01, 0.0, 1.8)};
    return request;
  };
  const std::vector<RunResult> results =
      pool.run({drift("short", 0.0179), drift("past", 0.0181)});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  ASSERT_TRUE(results[1].ok) << results[1].error;
  EXPECT_NEAR(results[0].reached, 230e-12, 2e-12);
  EXPECT_NEAR(results[1].reached, 430e-12, 2e-12);
}

// A window shorter than its first chunk ends at the window, judged from the end of the ramp.
TEST(RestRun, WindowShorterThanItsChunkIsJudgedFromTheRamp) {
  const std::string folder = scratch("rest_short_window");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  RunRequest request;
  request.deck = innerDrift(folder, "flat", 0.0);
  request.options = spice::Tolerances().text();
  request.max_step = 1e-12;
  request.stop = 500e-12;
  request.rest = rest(1e-9, 30e-12);
  request.probes = {Probe::settle("in", 1.8, 0.01, 0.0, 1.8)};
  const RunResult result = pool.run({request})[0];
  ASSERT_TRUE(result.ok) << result.error;
  EXPECT_DOUBLE_EQ(result.reached, 500e-12);
}

// 10 kohm into 10 fF, RC of 100 ps, in chunks of 20 ps: the output's move over a chunk falls
// under 18 mV once it lies within 81 mV of its rail, 4.5 % of the swing. The run goes on until
// the output lies within 1 % of the rail, 460.5 ps after the step by hand, and settles.
TEST(RestRun, OutputInItsTailGoesOnUntilSettled) {
  const std::string folder = scratch("rest_tail");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  RunRequest request;
  request.deck = fs::absolute("tests/cases/decks/rc_step.sp").string();
  request.options = spice::Tolerances().text();
  request.max_step = 0.5e-12;
  request.stop = 2e-9;
  request.rest = rest(20e-12, 10.1e-12);
  request.probes = {Probe::delay("in", Edge::Rise, 0.5, "out", Edge::Rise, 0.5, 0.0, 1.8),
                    Probe::settle("out", 1.8, 0.01, 0.0, 1.8)};
  const RunResult result = pool.run({request})[0];
  ASSERT_TRUE(result.ok) << result.error;
  EXPECT_GT(result.reached, 10e-12 + 460.5e-12);
  EXPECT_LT(result.reached, 10e-12 + 460.5e-12 + 21e-12);
  EXPECT_GT(result.values[1], 1.8 - 0.018);
}

TEST(RestRun, RunThatNeverRestsFailsAtItsUpperLimit) {
  const std::string folder = scratch("rest_never");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  RunRequest request;
  request.deck = fs::absolute("tests/cases/decks/never_rests.sp").string();
  request.options = spice::Tolerances().text();
  request.max_step = 2e-12;
  request.stop = 3e-9;
  request.rest = rest(200e-12, 30e-12);
  request.probes = {Probe::delay("in", Edge::Rise, 0.5, "out", Edge::Rise, 0.5, 0.0, 1.8)};
  const RunResult result = pool.run({request})[0];
  EXPECT_FALSE(result.ok);
  EXPECT_TRUE(result.values.empty());
  EXPECT_NE(result.error.find("not at rest at the end of its window"), std::string::npos)
      << result.error;
  EXPECT_NE(result.error.find("osc"), std::string::npos) << result.error;
}

// The output moves three times, and the run goes on while the slower paths charge with the
// output flat, so the delay is the last rise's, 867 ps by hand, as in the full window.
TEST(RestRun, ThreeMovesAreMeasuredToTheLast) {
  const std::string folder = scratch("rest_three");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  const std::vector<RunResult> results =
      pool.run({threePaths(5e-9, 50e-12), threePaths(5e-9, 0)});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  ASSERT_TRUE(results[1].ok) << results[1].error;
  EXPECT_NEAR(results[0].values[0], 867e-12, 5e-12);
  EXPECT_NEAR(results[0].values[0], results[1].values[0], 0.01e-12);
  EXPECT_NEAR(results[0].values[1], results[1].values[1], 0.01e-12);
  EXPECT_GT(results[0].reached, 0.9e-9);
  EXPECT_LT(results[0].reached, 2.5e-9);
  EXPECT_DOUBLE_EQ(results[1].reached, 5e-9);
}

// A stop left armed would halt the next run at the first run's chunk end, short of its window.
TEST(RestRun, StopOfOneRunDoesNotReachTheNext) {
  const std::string folder = scratch("rest_stops");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  const RunRequest passing = threePaths(5e-9, 50e-12);
  const RunRequest failing = threePaths(0.5e-9, 50e-12);
  RunRequest full = threePaths(3e-9, 0);
  RunRequest second_full = full;
  second_full.max_step = 1.5e-12;
  const std::vector<RunResult> results = pool.run({passing, full, failing, second_full});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  EXPECT_LT(results[0].reached, 3e-9);
  ASSERT_TRUE(results[1].ok) << results[1].error;
  EXPECT_DOUBLE_EQ(results[1].reached, 3e-9);
  EXPECT_FALSE(results[2].ok);
  ASSERT_TRUE(results[3].ok) << results[3].error;
  EXPECT_DOUBLE_EQ(results[3].reached, 3e-9);
}

// A disable ends in the chunk after its 10 % point, with the figure of its full window.
TEST(RestRun, DisableEndsAtItsTenPercentPoint) {
  const std::string folder = scratch("rest_disable");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  liberty::Corner corner;
  corner.voltage = 1.8;
  corner.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
  RunRequest full;
  full.deck = fs::absolute("tests/cases/decks/pull_release.sp").string();
  full.options = spice::Tolerances().text();
  full.alters = {"alter @v_te[pwl] = [ 0 0 20e-12 0 30e-12 1.8 ]",
                 "alter @v_rail[pwl] = [ 0 0 1e-9 0 ]", "alter @v_pull[pwl] = [ 0 1.8 1e-9 1.8 ]",
                 "alter r_drive = 1"};
  full.max_step = 0.05e-12;
  full.stop = 2e-9;
  full.probes = arcs::disableProbes("te", Edge::Rise, "out", Edge::Rise, 20e-12, corner,
                                    arcs::Settings());
  RunRequest chunked = full;
  chunked.rest = rest(20e-12, 30e-12);
  const std::vector<RunResult> results = pool.run({chunked, full});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  ASSERT_TRUE(results[1].ok) << results[1].error;
  EXPECT_NEAR(results[0].values[0], std::log(10.0 / 9.0) * 100e-12, 0.1e-12);
  EXPECT_NEAR(results[0].values[0], results[1].values[0], 0.001e-12);
  EXPECT_NEAR(results[0].reached, 50e-12, 1e-12);
}

// ---------------------------------------------------------------------------
// Second simulation on a kit cell
// ---------------------------------------------------------------------------

// xnor3_1's A rise with B and C low makes X fall after several inner stages. The run that ends
// at rest gives the delay and slew of the full window within 0.01 ps.
TEST(RestSimulation, Xnor3EndedAtRestAgreesWithTheFullWindow) {
  const std::string folder = scratch("rest_xnor3");
  const std::string deck =
      extracted::cellDeck(folder, "xnor3_1", {"A", "B", "C"}, {"X"}, {}, "xnor3_1 at rest");

  RunRequest full;
  full.deck = deck;
  full.options = spice::Tolerances().text();
  full.alters = {spice::pwlAlter("A", {{0, 0.0}, {20e-12, 0.0}, {103.3e-12, 1.8}}),
                 spice::pwlAlter("B", {{0, 0.0}, {20e-12, 0.0}}),
                 spice::pwlAlter("C", {{0, 0.0}, {20e-12, 0.0}}),
                 spice::loadAlter("X", 10e-15)};
  full.max_step = 1e-12;
  full.stop = 3e-9;
  full.probes = {Probe::delay("a", Edge::Rise, 0.5, "x", Edge::Fall, 0.5, 0.0, 1.8),
                 Probe::slew("x", Edge::Fall, 0.2, 0.8, 1.0, 0.0, 1.8),
                 Probe::settle("x", 0.0, 0.01, 0.0, 1.8)};
  RunRequest chunked = full;
  chunked.rest = rest(250e-12, 103.3e-12);

  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  const std::vector<RunResult> results = pool.run({chunked, full});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  ASSERT_TRUE(results[1].ok) << results[1].error;
  EXPECT_NEAR(results[0].values[0], results[1].values[0], 0.01e-12);
  EXPECT_NEAR(results[0].values[1], results[1].values[1], 0.01e-12);
  EXPECT_LT(results[0].reached, 1.5e-9);
  EXPECT_GT(results[0].values[0], 100e-12);
}
