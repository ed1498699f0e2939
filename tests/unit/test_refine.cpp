// ---------------------------------------------------------------------------
// test_refine.cpp     grid refinement on analytic surfaces
// ---------------------------------------------------------------------------

#include "arcs/refine.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include <gtest/gtest.h>

using namespace degray::arcs;

namespace {

std::vector<double> steps(double first, double last, int count) {
  std::vector<double> axis;
  for (int k = 0; k < count; ++k)
    axis.push_back(first + (last - first) * k / (count - 1));
  return axis;
}

// Rounds as the characteriser runs them. The surface answers only at the grid points and at the
// points the refiner asked for, as the characteriser's figures do, so a refiner that reads a point
// it never had simulated throws. Returns the count of points simulated.
std::size_t run(GridRefiner& refiner, const Reference& surface) {
  std::set<std::pair<double, double>> simulated;
  for (double s : refiner.slews())
    for (double l : refiner.loads())
      simulated.insert({s, l});
  const Reference reference = [&](double s, double l) {
    if (!simulated.count({s, l}))
      throw std::logic_error("no figures at a point that was not simulated");
    return surface(s, l);
  };
  auto add = [&](const std::vector<std::pair<double, double>>& points) {
    simulated.insert(points.begin(), points.end());
    return points.size();
  };

  std::size_t points = 0;
  for (int guard = 0; refiner.open() && guard < 20; ++guard) {
    points += add(refiner.checkPoints());
    points += add(refiner.edgePoints(reference));
    points += add(refiner.judge(reference));
  }
  return points;
}

RefineLimits absolute(double floor, std::size_t limit, int rounds = 3) {
  return RefineLimits{rounds, limit, 0.0, floor};
}

double knee(double x, double at) {
  return 10 * std::max(0.0, x - at);
}

// A knee rounded over about one unit, as output slew bends against input slew.
double roundKnee(double x, double at) {
  return 2 * (std::sqrt((x - at) * (x - at) + 1) + (x - at));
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

TEST(Refine, CentreThatPassesSimulatesNoEdge) {
  // On the grid's load lines the slew curvature misses, but at the centres it cancels against a
  // load curvature of the other sense. Only centres gate, so no edge is simulated.
  GridRefiner refiner(steps(0, 10, 3), steps(0, 10, 3), absolute(2, 3));
  const Reference surface = [](double s, double l) { return std::array<double, 2>{s * s - l * l, 1}; };
  EXPECT_EQ(refiner.checkPoints().size(), 4u);
  EXPECT_TRUE(refiner.edgePoints(surface).empty());
  EXPECT_TRUE(refiner.judge(surface).empty());
  EXPECT_FALSE(refiner.open());
  EXPECT_FALSE(refiner.failed());
  EXPECT_LT(refiner.worstCentre(), 1e-9);
}

TEST(Refine, EdgesOnlyForCentresThatMiss) {
  // A plane but for a bump in the cell from slew 4 to 6 and load 2 to 4.
  GridRefiner refiner(steps(0, 10, 6), steps(0, 10, 6), absolute(0.5, 12));
  const Reference surface = [](double s, double l) {
    const double bump = std::max(0.0, 1 - std::fabs(s - 5)) * std::max(0.0, 1 - std::fabs(l - 3));
    return std::array<double, 2>{s + l + 4 * bump, 1};
  };
  EXPECT_EQ(refiner.checkPoints().size(), 25u);
  const auto edges = refiner.edgePoints(surface);
  ASSERT_EQ(edges.size(), 2u);
  EXPECT_EQ(edges[0], (std::pair<double, double>{5, 2}));
  EXPECT_EQ(edges[1], (std::pair<double, double>{5, 4}));
  EXPECT_TRUE(refiner.edgePoints(surface).empty());
}

TEST(Refine, MovingKneeGainsValuesUntilTheCentrePasses) {
  // The knee of the slew axis moves from slew 3 to slew 7 across the loads, so it crosses the
  // cells of two slew intervals. The axes gain values where the centres miss until every
  // centre passes, and the cells away from the knee keep theirs.
  const Reference surface = [](double s, double l) {
    return std::array<double, 2>{roundKnee(s, 3 + 0.4 * l) + l, 1};
  };
  GridRefiner base(steps(0, 10, 6), steps(0, 10, 6), absolute(0.5, 20, 0));
  run(base, surface);
  EXPECT_TRUE(base.failed());

  GridRefiner refiner(steps(0, 10, 6), steps(0, 10, 6), absolute(0.5, 20, 6));
  run(refiner, surface);
  EXPECT_FALSE(refiner.failed()) << refiner.failure();
  EXPECT_LE(refiner.worstCentre(), 1.0);
  EXPECT_GT(refiner.slews().size(), 6u);
  for (double s : refiner.slews())
    EXPECT_TRUE(s == 0 || s >= 2) << "a value below the knee's band at slew " << s;
}

TEST(Refine, MissOnAFullAxisFails) {
  // The slew axis is at its limit, so the slew knee's split goes to the load axis, where it
  // does not help; the centre still misses after the last round.
  GridRefiner refiner(steps(0, 10, 6), steps(0, 10, 3), absolute(0.5, 6, 2));
  run(refiner, [](double s, double l) { return std::array<double, 2>{knee(s, 5) + l, 1}; });
  EXPECT_TRUE(refiner.failed());
  EXPECT_NE(refiner.failure().find("after 2 rounds"), std::string::npos) << refiner.failure();
  EXPECT_NE(refiner.failure().find("at slew 5"), std::string::npos) << refiner.failure();
  EXPECT_EQ(refiner.slews().size(), 6u);
  EXPECT_GT(refiner.loads().size(), 3u);
}

TEST(Refine, UnequalMissesTakeTheRoomWorstFirstInBothOrders) {
  // Two slew knees of unequal size and room for one slew point: the greater knee's interval
  // gains it, whichever end of the axis it lies at.
  for (bool mirrored : {false, true}) {
    GridRefiner refiner(steps(0, 10, 11), steps(0, 10, 3), absolute(0.5, 12, 1));
    const Reference surface = [mirrored](double s, double l) {
      const double x = mirrored ? 10 - s : s;
      return std::array<double, 2>{knee(x, 2.5) + 3 * knee(x, 7.5) + l, 1};
    };
    refiner.checkPoints();
    refiner.edgePoints(surface);
    refiner.judge(surface);
    const double wanted = mirrored ? 2.5 : 7.5;
    EXPECT_EQ(refiner.slews().size(), 12u) << "mirrored " << mirrored;
    EXPECT_TRUE(std::count(refiner.slews().begin(), refiner.slews().end(), wanted))
        << "mirrored " << mirrored;
  }
}

TEST(Refine, TooSmallGridIsRefused) {
  EXPECT_THROW(GridRefiner({1}, {1, 2}, RefineLimits{}), std::invalid_argument);
}
