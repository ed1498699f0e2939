// ---------------------------------------------------------------------------
// test_refine.cpp     grid refinement on analytic surfaces
// ---------------------------------------------------------------------------

#include "arcs/refine.h"

#include <algorithm>
#include <cmath>

#include <gtest/gtest.h>

using namespace degray::arcs;

namespace {

std::vector<double> steps(double first, double last, int count) {
  std::vector<double> axis;
  for (int k = 0; k < count; ++k)
    axis.push_back(first + (last - first) * k / (count - 1));
  return axis;
}

// Rounds as the characteriser runs them; the surface needs no simulation.
void run(GridRefiner& refiner, const Reference& reference) {
  for (int guard = 0; refiner.open() && guard < 10; ++guard) {
    refiner.checkPoints();
    refiner.judge(reference);
  }
}

RefineLimits absolute(double floor, std::size_t limit) {
  return RefineLimits{3, limit, 0.0, floor};
}

double knee(double x, double at) {
  return 10 * std::max(0.0, x - at);
}

}  // namespace

TEST(Refine, PlaneNeedsNoPoint) {
  GridRefiner refiner(steps(0, 10, 6), steps(0, 10, 6), absolute(0.5, 12));
  run(refiner, [](double s, double l) { return std::array<double, 2>{2 * s + 3 * l, s - l}; });
  EXPECT_FALSE(refiner.failed());
  EXPECT_EQ(refiner.insertionRounds(), 0);
  EXPECT_EQ(refiner.slews().size(), 6u);
  EXPECT_NEAR(refiner.worstCentre(), 0, 1e-9);
}

TEST(Refine, CurvedSlewGainsSlewPoints) {
  // x^2 misses a chord of width 2 by 1 at its middle; half the bound is 0.3.
  GridRefiner refiner(steps(0, 10, 6), steps(0, 10, 6), absolute(0.3, 12));
  run(refiner, [](double s, double l) { return std::array<double, 2>{s * s + l, 1}; });
  EXPECT_FALSE(refiner.failed());
  EXPECT_GT(refiner.slews().size(), 6u);
  EXPECT_EQ(refiner.loads().size(), 6u);
}

TEST(Refine, CreaseAtOneLoadGainsThatLoad) {
  // A knee at load 2.5 lies inside the interval from 2 to 4 and shows at no slew edge.
  GridRefiner refiner(steps(0, 10, 6), steps(0, 10, 6), absolute(0.5, 12));
  run(refiner, [](double s, double l) { return std::array<double, 2>{s + knee(l, 2.5), 1}; });
  EXPECT_FALSE(refiner.failed());
  EXPECT_EQ(refiner.slews().size(), 6u);
  EXPECT_TRUE(std::count(refiner.loads().begin(), refiner.loads().end(), 3.0));
}

TEST(Refine, KneesBeyondTheRoomFailInEitherOrder) {
  // Three slew knees but one free point on the slew axis: two centres still miss at the close.
  for (bool mirrored : {false, true}) {
    GridRefiner refiner(steps(0, 10, 11), steps(0, 10, 11), absolute(0.5, 12));
    run(refiner, [mirrored](double s, double l) {
      const double x = mirrored ? 10 - s : s;
      return std::array<double, 2>{knee(x, 2.3) + knee(x, 5.3) + 2 * knee(x, 8.3) + l, 1};
    });
    EXPECT_TRUE(refiner.failed()) << "mirrored " << mirrored;
    EXPECT_NE(refiner.failure().find("misses a cell centre"), std::string::npos);
    EXPECT_NE(refiner.failure().find("at slew"), std::string::npos);
    EXPECT_EQ(refiner.slews().size(), 12u);
  }
}

TEST(Refine, FullAxesWithACentreMissFail) {
  GridRefiner refiner(steps(0, 10, 3), steps(0, 10, 3), absolute(0.1, 3));
  run(refiner, [](double s, double l) { return std::array<double, 2>{s * s + l * l, 1}; });
  EXPECT_TRUE(refiner.failed());
  EXPECT_NE(refiner.failure().find("point limit"), std::string::npos);
  EXPECT_EQ(refiner.insertionRounds(), 0);
}

TEST(Refine, EdgeMissAloneGatesNothing) {
  // On the grid's load lines the slew curvature misses, but at the centres it cancels against
  // a load curvature of the other sense, and no axis has room.
  GridRefiner refiner(steps(0, 10, 3), steps(0, 10, 3), absolute(2, 3));
  run(refiner, [](double s, double l) { return std::array<double, 2>{s * s - l * l, 1}; });
  EXPECT_FALSE(refiner.failed());
  EXPECT_GT(refiner.worstEdge(), 1);
  EXPECT_LT(refiner.worstCentre(), 1e-9);
}

TEST(Refine, TooSmallGridIsRefused) {
  EXPECT_THROW(GridRefiner({1}, {1, 2}, RefineLimits{}), std::invalid_argument);
}
