// ---------------------------------------------------------------------------
// test_table.cpp     bilinear lookup, worst-of picking and the bound
// ---------------------------------------------------------------------------

#include "arcs/table.h"

#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

using namespace degray::arcs;

namespace {

// values(i, j) = 1 + 2 i + 3 j + 5 i j + 7 i i, which is no plane
//
//          10    20    50
//    1      1     4     7
//    2     10    18    26
//    4     33    46    59
const std::vector<double> kAxis1{1, 2, 4};
const std::vector<double> kAxis2{10, 20, 50};

Eigen::MatrixXd tableValues() {
  Eigen::MatrixXd values(3, 3);
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) values(i, j) = 1 + 2 * i + 3 * j + 5 * i * j + 7 * i * i;
  return values;
}

}  // namespace

// ---------------------------------------------------------------------------
// Interpolation
// ---------------------------------------------------------------------------

TEST(Table, InterpolatesInFirstInterval) {
  // u = 0.5, w = 0.25: rows give 1.75 and 12, their mean 6.875
  EXPECT_NEAR(interpolate(kAxis1, kAxis2, tableValues(), 1.5, 12.5), 6.875, 1e-12);
}

TEST(Table, InterpolatesInLastInterval) {
  // u = 0.25, w = 0.75: rows give 24 and 55.75, so 24 + 0.25 x 31.75
  EXPECT_NEAR(interpolate(kAxis1, kAxis2, tableValues(), 2.5, 42.5), 31.9375, 1e-12);
}

TEST(Table, ExtrapolatesBeyondBothEnds) {
  // past the top, u = w = 1.5 on the last intervals: rows give 30 and 65.5, so 30 + 1.5 x 35.5
  EXPECT_NEAR(interpolate(kAxis1, kAxis2, tableValues(), 5, 65), 83.25, 1e-12);

  // below the bottom, u = w = -1 on the first intervals: rows give -2 and 2, so -2 - 4
  EXPECT_NEAR(interpolate(kAxis1, kAxis2, tableValues(), 0, 0), -6, 1e-12);
}

TEST(Table, GridPointsAreExact) {
  const Eigen::MatrixXd values = tableValues();
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j)
      EXPECT_EQ(interpolate(kAxis1, kAxis2, values, kAxis1[i], kAxis2[j]), values(i, j));
}

TEST(Table, BadAxesThrow) {
  const Eigen::MatrixXd values = tableValues();

  EXPECT_THROW(interpolate({1}, kAxis2, Eigen::MatrixXd::Ones(1, 3), 1, 10),
               std::invalid_argument);
  EXPECT_THROW(interpolate({1, 2, 2}, kAxis2, values, 1.5, 15), std::invalid_argument);
  EXPECT_THROW(interpolate(kAxis1, {10, 50, 20}, values, 1.5, 15), std::invalid_argument);
  EXPECT_THROW(interpolate(kAxis1, {10, 20}, values, 1.5, 15), std::invalid_argument);
  EXPECT_THROW(interval({5}, 5), std::invalid_argument);
}

TEST(Table, IntervalIsClampedToEnds) {
  EXPECT_EQ(interval(kAxis1, 0), 0U);
  EXPECT_EQ(interval(kAxis1, 1.5), 0U);
  EXPECT_EQ(interval(kAxis1, 2), 1U);
  EXPECT_EQ(interval(kAxis1, 4), 1U);
  EXPECT_EQ(interval(kAxis1, 9), 1U);
}

// ---------------------------------------------------------------------------
// Worst of
// ---------------------------------------------------------------------------

TEST(Table, GreatestInBothOrders) {
  EXPECT_EQ(greatest({1, 3}), 1U);
  EXPECT_EQ(greatest({3, 1}), 0U);
}

TEST(Table, FirstOfTiesWins) {
  EXPECT_EQ(greatest({1, 3, 2, 3}), 1U);
  EXPECT_THROW(greatest({}), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Accuracy bound
// ---------------------------------------------------------------------------

TEST(Table, BoundJustInsideAndJustPast) {
  EXPECT_TRUE(withinBound(104.9, 100, 0.05, 2));
  EXPECT_FALSE(withinBound(105.1, 100, 0.05, 2));
  EXPECT_TRUE(withinBound(95.1, 100, 0.05, 2));
  EXPECT_FALSE(withinBound(94.9, 100, 0.05, 2));

  EXPECT_TRUE(withinBound(11.9, 10, 0.05, 2));
  EXPECT_FALSE(withinBound(12.1, 10, 0.05, 2));
  EXPECT_TRUE(withinBound(8.1, 10, 0.05, 2));
  EXPECT_FALSE(withinBound(7.9, 10, 0.05, 2));
}
