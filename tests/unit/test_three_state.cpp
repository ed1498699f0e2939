// ---------------------------------------------------------------------------
// test_three_state.cpp     three-state candidates, senses and load index
// ---------------------------------------------------------------------------

#include <algorithm>
#include <stdexcept>

#include <gtest/gtest.h>

#include "arcs/search.h"

using namespace degray::arcs;
using degray::spice::Edge;

namespace {

const std::vector<std::string> ebufn_inputs{"A", "TE_B"};

std::vector<Candidate> ebufn(const std::string& input, ArcType type) {
  return enumerateThreeState(*Expression::parse("(A)"), *Expression::parse("(TE_B)"),
                             ebufn_inputs, input, "Z", type);
}

}  // namespace

// ---------------------------------------------------------------------------
// Senses
// ---------------------------------------------------------------------------

TEST(ThreeState, Ebufn8SensesMatchTheKit) {
  const ExpressionPtr released = Expression::parse("(TE_B)");
  EXPECT_EQ(threeStateSense(released, "TE_B", ArcType::Enable), "negative_unate");
  EXPECT_EQ(threeStateSense(released, "TE_B", ArcType::Disable), "positive_unate");
}

TEST(ThreeState, ActiveHighEnableGivesTheOtherSenses) {
  const ExpressionPtr released = Expression::parse("!TE");
  EXPECT_EQ(threeStateSense(released, "TE", ArcType::Enable), "positive_unate");
  EXPECT_EQ(threeStateSense(released, "TE", ArcType::Disable), "negative_unate");
}

TEST(ThreeState, EnableThroughXnorIsNonUnate) {
  const ExpressionPtr released = Expression::parse("!(E1 ^ E2 ^ E3)");
  EXPECT_EQ(threeStateSense(released, "E2", ArcType::Enable), "non_unate");
  EXPECT_EQ(threeStateSense(released, "E2", ArcType::Disable), "non_unate");
}

TEST(ThreeState, SenseOfAnIndependentInputOrACombinationalArcThrows) {
  const ExpressionPtr released = Expression::parse("(TE_B)");
  EXPECT_THROW(threeStateSense(released, "A", ArcType::Enable), std::invalid_argument);
  EXPECT_THROW(threeStateSense(released, "TE_B", ArcType::Combinational),
               std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

TEST(ThreeState, Ebufn8EnableFallsOnTeB) {
  const std::vector<Candidate> found = ebufn("TE_B", ArcType::Enable);
  ASSERT_EQ(found.size(), 2u);
  for (const Candidate& candidate : found) {
    EXPECT_EQ(candidate.input_edge, Edge::Fall);
    EXPECT_EQ(candidate.output_edge, candidate.side.at("A") ? Edge::Rise : Edge::Fall);
  }
}

TEST(ThreeState, Ebufn8DisableRisesOnTeBFromEitherRail) {
  const std::vector<Candidate> found = ebufn("TE_B", ArcType::Disable);
  ASSERT_EQ(found.size(), 2u);
  for (const Candidate& candidate : found) {
    EXPECT_EQ(candidate.input_edge, Edge::Rise);
    // 0Z is written as cell_rise, 1Z as cell_fall.
    EXPECT_EQ(candidate.output_edge, candidate.side.at("A") ? Edge::Fall : Edge::Rise);
  }
}

TEST(ThreeState, DataArcOfEbufn8KeepsOnlyEnabledSideStates) {
  const std::vector<Candidate> found =
      enumerateCandidates(*Expression::parse("(A)"), ebufn_inputs, "A", "Z",
                          Expression::parse("(TE_B)").get());
  ASSERT_EQ(found.size(), 2u);
  for (const Candidate& candidate : found)
    EXPECT_FALSE(candidate.side.at("TE_B"));
  EXPECT_EQ(enumerateCandidates(*Expression::parse("(A)"), ebufn_inputs, "A", "Z").size(), 4u);
}

TEST(ThreeState, EnableOfAnOutputStuckAtOneStartsFromZero) {
  // Z is 1 whenever it is enabled, and every enable starts at the other rail, 0.
  const std::vector<Candidate> found =
      enumerateThreeState(*Expression::parse("A | !A"), *Expression::parse("TE_B"), ebufn_inputs,
                          "TE_B", "Z", ArcType::Enable);
  ASSERT_EQ(found.size(), 2u);
  for (const Candidate& candidate : found)
    EXPECT_EQ(candidate.output_edge, Edge::Rise);
}

// ---------------------------------------------------------------------------
// Load index
// ---------------------------------------------------------------------------

TEST(ThreeState, IndexIsExternalLoadPlusPinCapacitance) {
  // Kit ebufn_8: 0.5 fF of external load and 9.75 fF of pin give an index of 10.25 fF.
  const std::vector<double> index = totalLoadIndex({0.5e-15, 13.8e-15}, 9.75e-15);
  ASSERT_EQ(index.size(), 2u);
  EXPECT_NEAR(index[0], 10.25e-15, 1e-21);
  EXPECT_NEAR(index[1], 23.55e-15, 1e-21);
  EXPECT_EQ(totalLoadIndex({1e-15}, 0.0), std::vector<double>{1e-15});
  EXPECT_THROW(totalLoadIndex({1e-15}, -1e-15), std::invalid_argument);
}
