// ---------------------------------------------------------------------------
// capacitance.cpp     input pin and three-state output capacitance
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <map>
#include <stdexcept>

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Pin capacitance
// ---------------------------------------------------------------------------

// Inputs whose states a pin's capacitance sweeps: every other input of a cell, and the pins
// that a block's cells read beside PIN. The rest hold low.
std::vector<std::string> CellCharacteriser::Work::swept(const std::string& pin) const {
  if (subject_.neighbours)
    return subject_.neighbours(pin);
  std::vector<std::string> others;
  for (const std::string& name : inputs_)
    if (name != pin)
      others.push_back(name);
  return others;
}

// Charge over swing from the driving source over the input ramp, for every side state;
// rise and fall each keep the greatest.
void CellCharacteriser::Work::pinCapacitance() {
  const Settings& settings = owner_.settings_;
  std::vector<Plan> plans;
  for (const std::string& pin : inputs_) {
    const std::vector<std::string> others = swept(pin);
    for (Edge edge : {Edge::Rise, Edge::Fall})
      for (std::size_t state = 0; state < (std::size_t{1} << others.size()); ++state) {
        Plan plan;
        plan.kind = Plan::Kind::Capacitance;
        plan.candidate.input = pin;
        plan.candidate.input_edge = edge;
        for (const std::string& name : inputs_)
          if (name != pin)
            plan.candidate.side[name] = false;
        for (std::size_t k = 0; k < others.size(); ++k)
          plan.candidate.side[others[k]] = (state >> (others.size() - 1 - k)) & 1;
        plan.slew = settings.capacitance_slew;
        plan.load = settings.first_load;
        const double full = ramp(plan.slew, edge);
        plan.expect.step_slew = full;
        plans.push_back(plan);
      }
  }
  std::vector<RunRequest> requests;
  for (const Plan& plan : plans)
    requests.push_back(request(plan));
  std::vector<RunResult> results = simulate(requests, plans);

  for (std::size_t k = 0; k < plans.size(); ++k) {
    if (!results[k].ok) {
      report_.failures.push_back("pin capacitance of " + plans[k].candidate.input + ": " +
                                 results[k].error);
      continue;
    }
    auto& pair = capacitance_[plans[k].candidate.input];
    double& kept = plans[k].candidate.input_edge == Edge::Rise ? pair.first : pair.second;
    kept = std::max(kept, results[k].values[0]);
  }
}

// A three-state output's capacitance with its driver disabled: its pull, closed through a small
// resistance, ramps the output while the inputs hold a state that releases it. The output keeps
// the mean of rise and fall, the greatest over such states, which is also its index offset.
void CellCharacteriser::Work::outputCapacitance() {
  const Settings& settings = owner_.settings_;
  std::vector<Plan> plans;
  for (const auto& [output, released] : three_states_) {
    const std::vector<std::string> others = subject_.neighbours ? swept(output) : inputs_;
    const std::size_t states = std::size_t{1} << others.size();
    for (std::size_t state = 0; state < states; ++state) {
      std::map<std::string, bool> values;
      for (const std::string& name : inputs_)
        values[name] = false;
      for (std::size_t k = 0; k < others.size(); ++k)
        values[others[k]] = (state >> (others.size() - 1 - k)) & 1;
      if (!released->evaluate(values))
        continue;
      for (Edge edge : {Edge::Rise, Edge::Fall}) {
        Plan plan;
        plan.kind = Plan::Kind::OutputCapacitance;
        plan.candidate.output = output;
        plan.candidate.input_edge = edge;
        plan.candidate.side = values;
        plan.slew = settings.capacitance_slew;
        plan.expect.step_slew = ramp(plan.slew, edge);
        plans.push_back(plan);
      }
    }
  }
  if (plans.empty())
    return;
  std::vector<RunRequest> requests;
  for (const Plan& plan : plans)
    requests.push_back(request(plan));
  std::vector<RunResult> results = simulate(requests, plans);

  std::map<std::string, std::map<std::map<std::string, bool>, std::pair<double, double>>> kept;
  for (std::size_t k = 0; k < plans.size(); ++k) {
    const Candidate& candidate = plans[k].candidate;
    if (!results[k].ok)
      throw std::runtime_error("output capacitance of " + candidate.output + ": " +
                               results[k].error);
    auto& pair = kept[candidate.output][candidate.side];
    (candidate.input_edge == Edge::Rise ? pair.first : pair.second) = results[k].values[0];
  }
  for (const auto& [output, states] : kept) {
    double greatest = 0;
    for (const auto& [state, pair] : states)
      greatest = std::max(greatest, 0.5 * (pair.first + pair.second));
    output_capacitance_[output] = greatest;
  }
}

}  // namespace degray::arcs
