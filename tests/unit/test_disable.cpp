// ---------------------------------------------------------------------------
// test_disable.cpp     disable measurement on a hand-computable pull
// ---------------------------------------------------------------------------

#include <cmath>
#include <filesystem>

#include <gtest/gtest.h>

#include "arcs/characterise.h"
#include "spice/pool.h"

using namespace degray;
using spice::Edge;
namespace fs = std::filesystem;

namespace {

liberty::Corner corner() {
  liberty::Corner corner;
  corner.voltage = 1.8;
  corner.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
  return corner;
}

std::string scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("degray_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

std::string flat(const std::string& source, double volts) {
  const std::string level = spice::exact(volts);
  return "alter @" + source + "[pwl] = [ 0 " + level + " 1e-9 " + level + " ]";
}

// Released from RAIL, driven through DRIVE ohm, into a pull to the other rail, with te rising
// from 20 ps over 10 ps.
spice::RunRequest release(Edge output_edge, double rail, double drive = 1) {
  spice::RunRequest request;
  request.deck = fs::absolute("tests/cases/decks/pull_release.sp").string();
  request.options = spice::Tolerances().text();
  request.alters = {"alter @v_te[pwl] = [ 0 0 20e-12 0 30e-12 1.8 ]", flat("v_rail", rail),
                    flat("v_pull", 1.8 - rail), "alter r_drive = " + spice::exact(drive)};
  request.max_step = 0.05e-12;
  request.stop = 150e-12;
  request.probes = arcs::disableProbes("te", Edge::Rise, "out", output_edge, 20e-12, corner(),
                                       arcs::Settings());
  return request;
}

}  // namespace

// 10 kohm and 10 fF: the output has moved 10 % of the swing ln(10/9) RC after the release.
TEST(Disable, PullMovesTenPercentAtLnTenNinthsRc) {
  spice::WorkerPool pool(1, scratch("disable"), scratch("disable_cache"), DEGRAY_BINARY);
  const std::vector<spice::RunResult> results =
      pool.run({release(Edge::Rise, 0.0), release(Edge::Fall, 1.8)});
  const double expected = std::log(10.0 / 9.0) * 100e-12;
  for (const spice::RunResult& result : results) {
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_NEAR(result.values[0], expected, 0.1e-12);
  }
  EXPECT_NEAR(results[0].values[1], 0.0, 0.01);
  EXPECT_NEAR(results[1].values[1], 1.8, 0.01);
}

// Driven through 2.5 kohm against the pull, the output starts 20 % inside its rail, and the
// move of 10 % of the swing from there takes ln(0.8/0.7) RC.
TEST(Disable, WeakDriverMovesFromItsDrivenLevel) {
  spice::WorkerPool pool(1, scratch("disable_weak"), scratch("disable_weak_cache"),
                         DEGRAY_BINARY);
  const std::vector<spice::RunResult> results =
      pool.run({release(Edge::Rise, 0.0, 2500), release(Edge::Fall, 1.8, 2500)});
  const double expected = std::log(0.8 / 0.7) * 100e-12;
  for (const spice::RunResult& result : results) {
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_NEAR(result.values[0], expected, 0.1e-12);
  }
  EXPECT_NEAR(results[0].values[1], 0.36, 0.01);
  EXPECT_NEAR(results[1].values[1], 1.44, 0.01);
}

// A 1Z measured as 0Z finds no rising crossing of 10 % and fails, as does a lost hold.
TEST(Disable, WrongEdgeOrLostHoldFails) {
  spice::WorkerPool pool(1, scratch("disable_wrong"), scratch("disable_wrong_cache"),
                         DEGRAY_BINARY);
  spice::RunRequest lost = release(Edge::Rise, 0.0);
  lost.probes[1].t0 = 150e-12;
  const std::vector<spice::RunResult> results = pool.run({release(Edge::Rise, 1.8), lost});
  EXPECT_FALSE(results[0].ok);
  EXPECT_FALSE(results[1].ok);
  EXPECT_NE(results[1].error.find("should hold"), std::string::npos) << results[1].error;
}
