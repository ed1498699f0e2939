// ---------------------------------------------------------------------------
// test_search.cpp     candidates, probes, grids and refinement choices
// ---------------------------------------------------------------------------

#include "arcs/search.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <gtest/gtest.h>

using namespace degray::arcs;
using degray::spice::Edge;

namespace {

const std::vector<std::string> a2bb2o_inputs{"A1_N", "A2_N", "B1", "B2"};

ExpressionPtr a2bb2o() {
  return Expression::parse("(B1&B2) | (!A1_N&!A2_N)");
}

std::vector<std::vector<ProbeFigures>> figures(std::vector<std::vector<double>> delays) {
  std::vector<std::vector<ProbeFigures>> out;
  for (const auto& row : delays) {
    out.emplace_back();
    for (double delay : row)
      out.back().push_back({delay, delay});
  }
  return out;
}

}  // namespace

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

TEST(Search, A2bb2oCandidatesOfA1N) {
  // A1_N toggles X only with A2_N = 0 and B1 & B2 = 0: three side states a direction.
  std::vector<Candidate> found = enumerateCandidates(*a2bb2o(), a2bb2o_inputs, "A1_N", "X");
  ASSERT_EQ(found.size(), 6u);
  for (const Candidate& candidate : found) {
    EXPECT_FALSE(candidate.side.at("A2_N"));
    EXPECT_FALSE(candidate.side.at("B1") && candidate.side.at("B2"));
    EXPECT_NE(candidate.input_edge, candidate.output_edge);
  }
  EXPECT_EQ(found.front().input_edge, Edge::Rise);
  EXPECT_EQ(found.front().label(), "A1_N rise to X fall with A2_N=0 B1=0 B2=0");
  EXPECT_EQ(senseOf(found), "negative_unate");
}

TEST(Search, A2bb2oCandidatesOfB1) {
  std::vector<Candidate> found = enumerateCandidates(*a2bb2o(), a2bb2o_inputs, "B1", "X");
  ASSERT_EQ(found.size(), 6u);
  for (const Candidate& candidate : found) {
    EXPECT_TRUE(candidate.side.at("B2"));
    EXPECT_EQ(candidate.input_edge, candidate.output_edge);
  }
  EXPECT_EQ(senseOf(found), "positive_unate");
}

TEST(Search, XorGivesNonUnate) {
  auto function = Expression::parse("A^B");
  std::vector<Candidate> found = enumerateCandidates(*function, {"A", "B"}, "A", "Y");
  ASSERT_EQ(found.size(), 4u);
  EXPECT_EQ(senseOf(found), "non_unate");
}

TEST(Search, InputOutsideFunctionGivesNoCandidate) {
  auto function = Expression::parse("A&B");
  EXPECT_TRUE(enumerateCandidates(*function, {"A", "B", "C"}, "C", "Y").empty());
  EXPECT_THROW(senseOf({}), std::invalid_argument);
  EXPECT_THROW(enumerateCandidates(*function, {"A", "B"}, "D", "Y"), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Probes
// ---------------------------------------------------------------------------

TEST(Search, SlowestIsTabledInEitherOrder) {
  ProbeChoice first = chooseCandidates(figures({{10, 10}, {12, 12}}), 0.03);
  ProbeChoice second = chooseCandidates(figures({{12, 12}, {10, 10}}), 0.03);
  EXPECT_EQ(first.tabled, std::vector<std::size_t>{1});
  EXPECT_EQ(second.tabled, std::vector<std::size_t>{0});
  EXPECT_EQ(first.survivors, std::vector<std::size_t>{1});
  EXPECT_EQ(second.survivors, std::vector<std::size_t>{0});
}

TEST(Search, SlowestAtOneProbeEachIsTabled) {
  ProbeChoice choice = chooseCandidates(figures({{10, 20}, {20, 10}, {5, 5}}), 0.03);
  EXPECT_EQ(choice.tabled, (std::vector<std::size_t>{0, 1}));
  EXPECT_EQ(choice.survivors, (std::vector<std::size_t>{0, 1}));
}

TEST(Search, DropShareIsExact) {
  // 2.9 % below the slowest survives, 3.1 % below is dropped.
  ProbeChoice close = chooseCandidates(figures({{100}, {97.1}}), 0.03);
  ProbeChoice far = chooseCandidates(figures({{100}, {96.9}}), 0.03);
  EXPECT_EQ(close.survivors, (std::vector<std::size_t>{0, 1}));
  EXPECT_EQ(far.survivors, (std::vector<std::size_t>{0}));
}

TEST(Search, SlewAloneKeepsCandidate) {
  std::vector<std::vector<ProbeFigures>> given{{{100, 10}}, {{50, 12}}};
  ProbeChoice choice = chooseCandidates(given, 0.03);
  EXPECT_EQ(choice.tabled, (std::vector<std::size_t>{0, 1}));
}

// With a tie of 0.1 ps or 0.1 %, a value 0.09 ps under the greatest of 50 ps ties and one
// 0.11 ps under does not. At 1 ns the margin is 1 ps, 0.1 % of it.
TEST(Search, ValuesWithinTheTie) {
  const Margin tie{0.001, 0.1e-12};
  using Indexes = std::vector<std::size_t>;
  EXPECT_EQ(withinTie({49.91e-12, 50e-12}, tie), (Indexes{0, 1}));
  EXPECT_EQ(withinTie({49.89e-12, 50e-12}, tie), (Indexes{1}));
  EXPECT_EQ(withinTie({50e-12, 49.89e-12}, tie), (Indexes{0}));
  EXPECT_EQ(withinTie({999.1e-12, 1000e-12}, tie), (Indexes{0, 1}));
  EXPECT_EQ(withinTie({998.9e-12, 1000e-12}, tie), (Indexes{1}));
  EXPECT_EQ(withinTie({50e-12, 50e-12, 49e-12}, Margin{}), (Indexes{0, 1}));
  EXPECT_THROW(withinTie({}, tie), std::invalid_argument);
}

// Candidate 0 is slowest in delay at both probes, and candidate 1 slowest in slew by 0.05 ps and
// 0.02 ps. Without a tie both get full tables; with it the slews tie with candidate 0, which
// already holds one, in either order of the two. A slew 0.2 ps under does not tie.
TEST(Search, TiedSlewsAddNoFullTable) {
  std::vector<std::vector<ProbeFigures>> given{{{110e-12, 30e-12}, {210e-12, 40e-12}},
                                               {{100e-12, 30.05e-12}, {200e-12, 40.02e-12}}};
  const Margin tie{0.001, 0.1e-12};
  EXPECT_EQ(chooseCandidates(given, 0.03).tabled, (std::vector<std::size_t>{0, 1}));
  EXPECT_EQ(chooseCandidates(given, 0.03, tie).tabled, (std::vector<std::size_t>{0}));
  std::swap(given[0], given[1]);
  EXPECT_EQ(chooseCandidates(given, 0.03, tie).tabled, (std::vector<std::size_t>{1}));
  given[0][1].slew = 40.2e-12;
  EXPECT_EQ(chooseCandidates(given, 0.03, tie).tabled, (std::vector<std::size_t>{0, 1}));
}

// A 7 x 7 grid has 6 x 6 cells, whose two diagonals hold 12 of them. A 3 x 5 grid has 2 x 4
// cells, and its diagonals run from corner to corner.
TEST(Search, DiagonalCentresOfSquareAndOblongGrids) {
  const std::vector<double> seven{1, 2, 3, 4, 5, 6, 7};
  const auto square = diagonalCentres(seven, seven);
  EXPECT_EQ(square.size(), 12u);
  EXPECT_EQ(square.front(), (std::pair<double, double>{1.5, 1.5}));
  EXPECT_NE(std::find(square.begin(), square.end(), std::pair<double, double>{1.5, 6.5}),
            square.end());
  EXPECT_NE(std::find(square.begin(), square.end(), std::pair<double, double>{6.5, 6.5}),
            square.end());
  EXPECT_EQ(std::find(square.begin(), square.end(), std::pair<double, double>{1.5, 2.5}),
            square.end());
  const auto oblong = diagonalCentres({10, 20, 30}, {1, 2, 3, 4, 5});
  EXPECT_EQ(oblong, (std::vector<std::pair<double, double>>{
                        {15, 1.5}, {15, 4.5}, {25, 1.5}, {25, 4.5}}));
  EXPECT_THROW(diagonalCentres({1}, seven), std::invalid_argument);
}

TEST(Search, RaggedProbesFail) {
  std::vector<std::vector<ProbeFigures>> given{{{1, 1}, {1, 1}}, {{1, 1}}};
  EXPECT_THROW(chooseCandidates(given, 0.03), std::invalid_argument);
  EXPECT_THROW(chooseCandidates({}, 0.03), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Grids
// ---------------------------------------------------------------------------

TEST(Search, GeometricAxisEnds) {
  std::vector<double> axis = geometricAxis(5e-12, 1.5e-9, 7);
  ASSERT_EQ(axis.size(), 7u);
  EXPECT_DOUBLE_EQ(axis.front(), 5e-12);
  EXPECT_DOUBLE_EQ(axis.back(), 1.5e-9);
  EXPECT_NEAR(axis[1] / axis[0], axis[6] / axis[5], 1e-9);
  EXPECT_THROW(geometricAxis(1, 1, 7), std::invalid_argument);
  EXPECT_THROW(geometricAxis(0, 1, 7), std::invalid_argument);
}

TEST(Search, ValidationPointsReachLastInterval) {
  std::vector<double> one{0, 3, 6, 9}, two{0, 30, 60, 90};
  auto points = validationPoints(one, two);
  ASSERT_EQ(points.size(), 6u);
  EXPECT_DOUBLE_EQ(points.front().first, 1);
  EXPECT_DOUBLE_EQ(points.front().second, 10);
  EXPECT_DOUBLE_EQ(points.back().first, 8);
  EXPECT_DOUBLE_EQ(points.back().second, 80);
  for (auto [x, y] : points) {
    EXPECT_EQ(std::count(one.begin(), one.end(), x), 0);
    EXPECT_EQ(std::count(two.begin(), two.end(), y), 0);
  }
  auto base = validationPoints(geometricAxis(5e-12, 1.5e-9, 7), geometricAxis(5e-16, 1e-13, 7));
  EXPECT_EQ(base.size(), 12u);
}

TEST(Search, ProbesAreCornersAndMiddle) {
  auto probes = probeIndexes(7, 7);
  ASSERT_EQ(probes.size(), 5u);
  EXPECT_EQ(probes[3], (std::pair<std::size_t, std::size_t>{6, 6}));
  EXPECT_EQ(probes[4], (std::pair<std::size_t, std::size_t>{3, 3}));
}

TEST(Search, WavesRunLowestSlewFirst) {
  const auto waves = slewWaves({30, 10, 20, 10, 30});
  ASSERT_EQ(waves.size(), 3u);
  EXPECT_EQ(waves[0], (std::vector<std::size_t>{1, 3}));
  EXPECT_EQ(waves[1], (std::vector<std::size_t>{2}));
  EXPECT_EQ(waves[2], (std::vector<std::size_t>{0, 4}));
  EXPECT_TRUE(slewWaves({}).empty());
  EXPECT_THROW(slewWaves({1, std::nan("")}), std::invalid_argument);
}

TEST(Search, SlewFloorTakesTheGreatestBelowAndLeft) {
  const std::vector<MeasuredSlew> points{{10, 1, 20}, {20, 1, 35}, {10, 2, 30}, {40, 1, 90},
                                         {20, 4, 70}, {20, 2, 50}};
  EXPECT_EQ(slewFloor(points, 20, 2), 35);
  EXPECT_EQ(slewFloor(points, 25, 3), 50);
  EXPECT_EQ(slewFloor(points, 30, 1.5), 35);
  EXPECT_EQ(slewFloor(points, 5, 10), 0);
  EXPECT_EQ(slewFloor({}, 20, 2), 0);

  // Unequal values in both orders
  EXPECT_EQ(slewFloor({{1, 1, 3}, {1, 1, 5}}, 2, 2), 5);
  EXPECT_EQ(slewFloor({{1, 1, 5}, {1, 1, 3}}, 2, 2), 5);

  // Just past the point on either axis, or the point itself, gives nothing
  EXPECT_EQ(slewFloor({{2.000001, 1, 9}}, 2, 2), 0);
  EXPECT_EQ(slewFloor({{1, 2.000001, 9}}, 2, 2), 0);
  EXPECT_EQ(slewFloor({{2, 2, 9}}, 2, 2), 0);

  EXPECT_THROW(slewFloor(points, std::nan(""), 2), std::invalid_argument);
  EXPECT_THROW(slewFloor({{1, 1, std::nan("")}}, 2, 2), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

TEST(Search, SplitFollowsTheMissThatWasSeen) {
  CellSplit edge = decideSplit({1, 1}, 0.5, 1.01, 0.2);
  EXPECT_TRUE(edge.axis_1);
  EXPECT_FALSE(edge.axis_2);
  CellSplit load = decideSplit({1, 1}, 0.5, 0.2, 1.01);
  EXPECT_FALSE(load.axis_1);
  EXPECT_TRUE(load.axis_2);
  CellSplit centre = decideSplit({1, 1}, 1.01, 0.99, 0.99);
  EXPECT_TRUE(centre.axis_1 && centre.axis_2);
  CellSplit none = decideSplit({1, 1}, 1.0, 1.0, 1.0);
  EXPECT_FALSE(none.axis_1 || none.axis_2);
}

TEST(Search, FullAxisGivesWayToTheOther) {
  std::vector<double> one{1, 2, 3, 4}, two{1, 2, 3, 4};
  CellSplit slew{{1, 1}, true, false};
  Insertions none = chooseInsertions(one, two, {slew}, {0, 0, true, true});
  EXPECT_TRUE(none.axis_1.empty() && none.axis_2.empty());
  Insertions other = chooseInsertions(one, two, {slew}, {0, 1, true, false});
  EXPECT_TRUE(other.axis_1.empty());
  EXPECT_EQ(other.axis_2, std::vector<double>{2.5});
  // An axis that has only used up its room for the round keeps the split for the next one.
  Insertions waiting = chooseInsertions(one, two, {slew}, {0, 1, false, false});
  EXPECT_TRUE(waiting.axis_1.empty() && waiting.axis_2.empty());
  EXPECT_THROW(chooseInsertions(one, two, {{{3, 1}, true, false}}, {1, 1}), std::invalid_argument);
}

TEST(Search, WorstCellsTakeTheRoomFirst) {
  std::vector<double> one{1, 2, 3, 4}, two{1, 2, 3, 4};
  CellSplit high{{2, 0}, true, false};
  CellSplit low{{0, 0}, true, false};
  EXPECT_EQ(chooseInsertions(one, two, {high, low}, {1, 0}).axis_1, std::vector<double>{3.5});
  EXPECT_EQ(chooseInsertions(one, two, {low, high}, {1, 0}).axis_1, std::vector<double>{1.5});
  // Two cells that share a midpoint take one place.
  CellSplit below{{1, 0}, true, false};
  CellSplit above{{1, 2}, true, false};
  EXPECT_EQ(chooseInsertions(one, two, {below, above}, {1, 0}).axis_1, std::vector<double>{2.5});
}

TEST(Search, RoomIsSharedOverRounds) {
  EXPECT_EQ(roundRoom(7, 12, 3), 2u);
  EXPECT_EQ(roundRoom(9, 12, 2), 2u);
  EXPECT_EQ(roundRoom(11, 12, 1), 1u);
  EXPECT_EQ(roundRoom(12, 12, 1), 0u);
  EXPECT_EQ(roundRoom(7, 12, 0), 0u);
}

TEST(Search, InsertKeepsOrderWithoutDuplicates) {
  std::vector<double> axis{1, 2, 4};
  insertPoints(axis, {3, 2, 1.5});
  EXPECT_EQ(axis, (std::vector<double>{1, 1.5, 2, 3, 4}));
}

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

TEST(Search, BracketLoadsFollowTheLine) {
  EXPECT_DOUBLE_EQ(nextBracketLoad({}, {}, 1.5e-9, 0.5e-15), 0.5e-15);
  EXPECT_DOUBLE_EQ(nextBracketLoad({0.5e-15}, {10e-12}, 1.5e-9, 0.5e-15), 8e-15);
  // Slew rises 10 ps a fF through 100 ps at 10 fF: 1.5 ns is reached at 150 fF, so 180 fF is
  // next.
  EXPECT_NEAR(nextBracketLoad({10e-15, 20e-15}, {100e-12, 200e-12}, 1.5e-9, 0.5e-15), 180e-15,
              1e-20);
  // A prediction below the last load, or far beyond it, is held within 1.1 and 16 times it.
  EXPECT_DOUBLE_EQ(nextBracketLoad({1e-15, 2e-15}, {10e-12, 1e-9}, 0.5e-9, 0.5e-15), 2.2e-15);
  EXPECT_DOUBLE_EQ(nextBracketLoad({1e-15, 2e-15}, {10e-12, 10.001e-12}, 1.5e-9, 0.5e-15), 32e-15);
  EXPECT_THROW(nextBracketLoad({1e-15}, {}, 1.5e-9, 0.5e-15), std::invalid_argument);
}

TEST(Search, BisectionKeepsTheLimitInside) {
  // excess = load^2 - 2 has its root at sqrt(2).
  Bracket bracket{0, 4};
  for (int step = 0; step < 12; ++step) {
    double load = bracket.next();
    bracket.update(load, load * load - 2);
    EXPECT_LE(bracket.low, std::sqrt(2.0));
    EXPECT_GE(bracket.high, std::sqrt(2.0));
  }
  EXPECT_NEAR(bracket.high - bracket.low, 4.0 / 4096, 1e-12);

  // An excess of exactly zero is at the limit, so it closes the high end.
  Bracket exact{1, 3};
  exact.update(2, 0);
  EXPECT_DOUBLE_EQ(exact.high, 2);
  EXPECT_THROW((Bracket{2, 1}).next(), std::logic_error);
}

// ---------------------------------------------------------------------------
// Promotion
// ---------------------------------------------------------------------------

namespace {

// Candidate 0 is a plane, and candidates 1 and 2 add a bump of 1 near one point each.
ProbeFigures bumped(std::size_t candidate, double x_1, double x_2) {
  const double centres[3][2] = {{-10, -10}, {2.5, 4.5}, {1.0 / 3, 1.0 / 3}};
  const double near = std::hypot(x_1 - centres[candidate][0], x_2 - centres[candidate][1]);
  const double value = x_1 + x_2 + (near < 0.1 ? 1.0 : 0.0);
  return {value, value};
}

}  // namespace

TEST(Search, InteriorExcessIsPromotedAndValidationPointsStayOut) {
  std::vector<double> axis{0, 1, 2, 3, 4, 5, 6};
  Eigen::MatrixXd plane(7, 7);
  for (int i = 0; i < 7; ++i)
    for (int j = 0; j < 7; ++j)
      plane(i, j) = axis[i] + axis[j];
  const auto centres = cellCentres(axis, axis);
  ASSERT_EQ(centres.size(), 36u);

  // Candidate 1 lies over the table only at the centre (2.5, 4.5), away from every probe and
  // grid point; candidate 2 only at the first validation point, which no centre meets.
  EXPECT_EQ(promotions(axis, axis, plane, plane, centres, {1, 2}, bumped, 0, 0.5),
            std::vector<std::size_t>{1});
  EXPECT_EQ(promotions(axis, axis, plane, plane, centres, {2, 1}, bumped, 0, 0.5),
            std::vector<std::size_t>{1});
  for (auto [x_1, x_2] : validationPoints(axis, axis))
    for (auto [c_1, c_2] : centres)
      EXPECT_FALSE(x_1 == c_1 && x_2 == c_2);

  // An excess just under the bound stays out, and one just over it is promoted.
  EXPECT_TRUE(promotions(axis, axis, plane, plane, centres, {1}, bumped, 0, 1.01).empty());
  EXPECT_EQ(promotions(axis, axis, plane, plane, centres, {1}, bumped, 0, 0.99),
            std::vector<std::size_t>{1});
}

// ---------------------------------------------------------------------------
// Maximum capacitance candidate
// ---------------------------------------------------------------------------

TEST(ShortestByKey, PicksTheShortestOfEachStateInEitherOrder) {
  EXPECT_EQ(shortestByKey({"s", "s", "t"}, {30e-12, 20e-12, 50e-12}),
            (std::vector<std::size_t>{1, 2}));
  EXPECT_EQ(shortestByKey({"s", "s", "t"}, {20e-12, 30e-12, 50e-12}),
            (std::vector<std::size_t>{0, 2}));
  EXPECT_EQ(shortestByKey({"t", "s", "t"}, {50e-12, 20e-12, 40e-12}),
            (std::vector<std::size_t>{2, 1}));
  EXPECT_EQ(shortestByKey({"s", "s"}, {20e-12, 20e-12}), std::vector<std::size_t>{0});
}

TEST(ShortestByKey, GarbledInputFails) {
  EXPECT_THROW(shortestByKey({"s"}, {}), std::invalid_argument);
  EXPECT_THROW(shortestByKey({"s", "t"}, {1e-12, std::nan("")}), std::invalid_argument);
  EXPECT_TRUE(shortestByKey({}, {}).empty());
}
