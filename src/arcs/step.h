// ---------------------------------------------------------------------------
// step.h     largest time step of a run and the step test
// ---------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Step rule
// ---------------------------------------------------------------------------

// A run's largest step is the least of the ceiling, a share of the full input ramp and a share
// of the expected output slew. A share of 0 leaves its term out. The values given are the
// method's rule for every subject, from the step study of the method datasheet.
struct StepRule {
  double ceiling    = 10e-12;    // s
  double ramp_share = 0;
  double slew_share = 0.025;

  // The rule with every number at full precision, for digests and reports.
  std::string text() const;
};

// Throws std::invalid_argument when a term in use has no positive value.
double largestStep(const StepRule& rule, double ramp, double expected_slew);

// SHA-256 of this rule's source (cmake/measure_digest.cmake), for the digests of samples.
const char* stepRuleDigest();

// ---------------------------------------------------------------------------
// Step test
// ---------------------------------------------------------------------------

// Delay and slew of one candidate at one point, at the rule's step and at half of it.
struct StepPair {
  double delay = 0;             // s
  double delay_half = 0;
  double slew = 0;
  double slew_half = 0;
};

// The greatest move of delay and of slew over a point's candidates, each with its limit: the
// floor or the share of the figure, whichever is larger.
struct StepChange {
  bool measured = false;
  double delay = 0;             // s
  double slew = 0;
  double delay_limit = 0;
  double slew_limit = 0;

  // The larger of the two moves as a share of its limit; above 1 fails.
  double share() const;
};

// Throws std::invalid_argument on an empty list or a figure that is not finite.
StepChange stepChange(const std::vector<StepPair>& candidates, double floor, double fraction);

// The change with the larger share; the first of equal ones. An unmeasured change loses.
const StepChange& worseChange(const StepChange& first, const StepChange& second);

}  // namespace degray::arcs
