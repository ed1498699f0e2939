// ---------------------------------------------------------------------------
// step.cpp     largest time step of a run and the step test
// ---------------------------------------------------------------------------

#include "arcs/step.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "spice/run.h"
#include "arcs/step_digest.h"

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Step rule
// ---------------------------------------------------------------------------

std::string StepRule::text() const {
  return "ceiling=" + spice::exact(ceiling) + " ramp_share=" + spice::exact(ramp_share) +
         " slew_share=" + spice::exact(slew_share);
}

double largestStep(const StepRule& rule, double ramp, double expected_slew) {
  if (!(rule.ceiling > 0) || rule.ramp_share < 0 || rule.slew_share < 0)
    throw std::invalid_argument("step rule " + rule.text() + " is not a rule");
  double step = rule.ceiling;
  if (rule.ramp_share > 0) {
    if (!(ramp > 0))
      throw std::invalid_argument("the step rule needs a ramp above zero");
    step = std::min(step, rule.ramp_share * ramp);
  }
  if (rule.slew_share > 0) {
    if (!(expected_slew > 0))
      throw std::invalid_argument("the step rule needs an expected slew above zero");
    step = std::min(step, rule.slew_share * expected_slew);
  }
  return step;
}

const char* stepRuleDigest() {
  return DEGRAY_STEP_DIGEST;
}

// ---------------------------------------------------------------------------
// Step test
// ---------------------------------------------------------------------------

double StepChange::share() const {
  return std::max(delay / delay_limit, slew / slew_limit);
}

StepChange stepChange(const std::vector<StepPair>& candidates, double floor, double fraction) {
  if (candidates.empty())
    throw std::invalid_argument("a step test needs one candidate at least");
  StepChange change;
  change.measured = true;
  double worst = -1;
  for (const StepPair& pair : candidates) {
    for (double value : {pair.delay, pair.delay_half, pair.slew, pair.slew_half})
      if (!std::isfinite(value))
        throw std::invalid_argument("a step test figure is not finite");
    StepChange one;
    one.measured = true;
    one.delay = std::fabs(pair.delay_half - pair.delay);
    one.slew = std::fabs(pair.slew_half - pair.slew);
    one.delay_limit = std::max(floor, fraction * std::fabs(pair.delay));
    one.slew_limit = std::max(floor, fraction * std::fabs(pair.slew));
    if (one.share() > worst) {
      worst = one.share();
      change = one;
    }
  }
  return change;
}

const StepChange& worseChange(const StepChange& first, const StepChange& second) {
  if (!second.measured)
    return first;
  if (!first.measured)
    return second;
  return second.share() > first.share() ? second : first;
}

}  // namespace degray::arcs
