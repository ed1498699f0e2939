// ---------------------------------------------------------------------------
// max_capacitance.cpp     maximum capacitance search and its check
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace degray::arcs {

using detail::picoseconds;

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

// The first candidate of each output edge starts the search.
std::vector<CellCharacteriser::Work::Search> CellCharacteriser::Work::firstSearches() const {
  std::vector<Search> searches;
  for (const std::string& output : outputs_)
    for (Edge edge : {Edge::Rise, Edge::Fall})
      for (const Table& table : tables_)
        if (table.output == output && table.edge == edge &&
            table.type == ArcType::Combinational) {
          Search search;
          search.output = output;
          search.edge = edge;
          search.candidate = table.candidates.front();
          searches.push_back(search);
          break;
        }
  return searches;
}

// Candidates whose probe at the first slew and the greatest load lies over the limit. Each
// output edge gives its slowest such candidate.
std::vector<CellCharacteriser::Work::Search> CellCharacteriser::Work::overLimit() {
  const double limit = owner_.corner_.default_max_transition;
  std::map<std::pair<std::string, Edge>, std::pair<double, Candidate>> worst;
  for (const Table& table : tables_) {
    if (table.failed() || table.type == ArcType::Disable)
      continue;
    for (std::size_t c = 0; c < table.candidates.size(); ++c) {
      const ProbeFigures* figures = table.at(c, table.slews.front(), table.loads.back());
      if (!figures || figures->slew <= limit)
        continue;
      auto& entry = worst[{table.output, table.edge}];
      if (figures->slew > entry.first)
        entry = {figures->slew, table.candidates[c]};
    }
  }
  std::vector<Search> searches;
  for (const auto& [key, entry] : worst) {
    Search search;
    search.output = key.first;
    search.edge = key.second;
    search.candidate = entry.second;
    searches.push_back(search);
  }
  return searches;
}

// For each search, the load at which the candidate's output slew reaches the header's
// default_max_transition at the first slew: a bracket search, then bisection for a fixed
// count of steps. An output's max_capacitance is the least over its searches, and every run
// also feeds the scout curve.
std::vector<CellCharacteriser::Work::Search> CellCharacteriser::Work::findMaxCapacitance(
    std::vector<Search> searches) {
  const Settings& settings = owner_.settings_;
  purpose_ = "search";
  const double limit = owner_.corner_.default_max_transition;

  for (;;) {
    std::vector<std::size_t> active;
    std::vector<RunRequest> requests;
    std::vector<Plan> plans;
    std::vector<double> loads;
    for (std::size_t s = 0; s < searches.size(); ++s) {
      Search& search = searches[s];
      if (search.done)
        continue;
      const double load = search.bracketed
                              ? search.bracket.next()
                              : nextBracketLoad(search.loads, search.slews, limit,
                                                settings.first_load);

      // The nearest measured load, scaled by the load ratio, is the neighbour's expectation.
      // A run without one takes the default window. A failed run is run again wider.
      Scout& scout = scouts_[{search.output, search.edge}];
      Plan plan;
      plan.candidate = search.candidate;
      plan.slew = settings.first_slew;
      plan.load = load;
      if (!scout.loads.empty()) {
        std::size_t nearest = 0;
        for (std::size_t k = 1; k < scout.loads.size(); ++k)
          if (std::fabs(std::log(scout.loads[k] / load)) <
              std::fabs(std::log(scout.loads[nearest] / load)))
            nearest = k;
        const double ratio = load / scout.loads[nearest];
        plan.expect.step_slew = 0.7 * scout.slews[nearest] * std::min(1.0, ratio);
        plan.expect.window_slew = scout.slews[nearest] * std::max(1.0, ratio);
        plan.expect.window_delay = scout.delays[nearest] * std::max(1.0, ratio);
        plan.expect.chunk_slew = plan.expect.window_slew / 1.5;
      }
      widen(plan.expect, search.widenings);
      active.push_back(s);
      loads.push_back(load);
      requests.push_back(request(plan));
      plans.push_back(plan);
    }
    if (active.empty())
      break;

    std::vector<RunResult> results = simulate(requests, plans);
    for (std::size_t a = 0; a < active.size(); ++a) {
      Search& search = searches[active[a]];
      const std::string name = search.output + " " + spice::edgeName(search.edge);
      ++search.steps;
      if (!results[a].ok) {
        if (search.widenings < settings.window_widenings) {
          ++search.widenings;
          --search.steps;
          continue;
        }
        search.failure = "maximum capacitance of " + name + ": " + results[a].error;
        search.done = true;
        continue;
      }
      search.widenings = 0;
      const double load = loads[a];
      const double slew = results[a].values[1];
      scouts_[{search.output, search.edge}].add(load, results[a].values[0], slew);
      search.loads.push_back(load);
      search.slews.push_back(slew);

      if (search.bracketed) {
        search.bracket.update(load, slew - limit);
        search.done = search.steps >= settings.bisection_steps;
      } else if (slew >= limit) {
        if (search.loads.size() == 1) {
          search.failure = name + " slew exceeds default_max_transition at the first load";
          search.done = true;
          continue;
        }
        search.bracketed = true;
        search.steps = 0;
        search.bracket.low = search.loads[search.loads.size() - 2];
        search.bracket.high = load;
      } else if (search.steps >= settings.bracket_steps) {
        search.failure = name + " slew stays under default_max_transition up to " +
                         std::to_string(load * 1e15) + " fF";
        search.done = true;
      }
    }
  }

  for (const Search& search : searches) {
    if (!search.failure.empty()) {
      report_.failures.push_back(search.failure);
      continue;
    }
    auto [entry, fresh] = max_capacitance_.emplace(search.output, search.bracket.low);
    if (!fresh)
      entry->second = std::min(entry->second, search.bracket.low);
  }
  return searches;
}

// A block's output is searched once for each state of its driving cell, on the candidate with
// the shortest delay at the fastest probe point. Its output slew at a large load is the driver's
// alone, and the shortest candidate has the shortest window.
std::vector<CellCharacteriser::Work::Search> CellCharacteriser::Work::stateSearches() {
  const Settings& settings = owner_.settings_;

  // Scout runs: the first candidate of each output edge in a wide window, at the rule's largest
  // step. runPlans runs a scout again at the step that its measured slew asks for.
  std::vector<Point> points;
  std::vector<Point> scouts;
  std::vector<Plan> scout_plans;
  std::set<std::pair<std::string, Edge>> scouted;
  for (std::size_t t = 0; t < tables_.size(); ++t) {
    if (tables_[t].type == ArcType::Disable)
      continue;
    for (std::size_t c = 0; c < tables_[t].candidates.size(); ++c) {
      if (tables_[t].candidates[c].pulse)
        continue;
      const Point point{t, c, settings.first_slew, settings.first_load, 1};
      points.push_back(point);
      const Candidate& candidate = tables_[t].candidates[c];
      if (!scouted.insert({tables_[t].output, candidate.output_edge}).second)
        continue;
      Plan plan;
      plan.candidate = candidate;
      plan.slew = point.slew;
      plan.load = point.load;
      plan.expect.step_slew = settings.scout_slew;
      plan.expect.window_slew = settings.scout_slew;
      plan.expect.window_delay = settings.scout_delay;
      plan.expect.chunk_slew = settings.scout_slew;
      scouts.push_back(point);
      scout_plans.push_back(plan);
    }
  }
  purpose_ = "scout";
  runPlans(scouts, scout_plans);
  for (const Point& point : scouts) {
    const Table& table = tables_[point.table];
    if (const ProbeFigures* figures = table.at(point.candidate, point.slew, point.load))
      scouts_[{table.output, table.candidates[point.candidate].output_edge}].add(
          point.load, figures->delay, figures->slew);
  }

  // The other candidates at the first slew and load, expecting what their scout measured
  std::vector<Point> others;
  std::vector<Plan> other_plans;
  for (const Point& point : points) {
    const Table& table = tables_[point.table];
    const Candidate& candidate = table.candidates[point.candidate];
    if (table.at(point.candidate, point.slew, point.load) ||
        !scouts_.count({table.output, candidate.output_edge}))
      continue;
    Plan plan;
    plan.candidate = candidate;
    plan.slew = point.slew;
    plan.load = point.load;
    plan.expect = expectFromScout(table.output, candidate.output_edge, point.slew, point.load);
    others.push_back(point);
    other_plans.push_back(plan);
  }
  purpose_ = "first point";
  runPlans(others, other_plans);

  // Driver states by output
  struct Members {
    std::vector<std::string> keys;
    std::vector<double> delays;
    std::vector<double> slews;
    std::vector<const Candidate*> candidates;
  };
  std::map<std::string, Members> outputs;
  for (const Point& point : points) {
    const Table& table = tables_[point.table];
    const ProbeFigures* figures = table.at(point.candidate, point.slew, point.load);
    if (!figures)
      continue;
    const Candidate& candidate = table.candidates[point.candidate];
    Members& members = outputs[table.output];
    members.keys.push_back(subject_.driver_state(candidate));
    members.delays.push_back(figures->delay);
    members.slews.push_back(figures->slew);
    members.candidates.push_back(&candidate);
  }

  std::vector<Search> searches;
  for (const auto& [output, members] : outputs)
    for (std::size_t pick : shortestByKey(members.keys, members.delays)) {
      // The first load is measured already, so the bracket goes on from it
      Search search;
      search.output = output;
      search.edge = members.candidates[pick]->output_edge;
      search.candidate = *members.candidates[pick];
      search.loads = {settings.first_load};
      search.slews = {members.slews[pick]};
      search.steps = 1;
      searches.push_back(search);

      StateSearch row;
      row.output = output;
      row.state = members.keys[pick];
      row.candidates = static_cast<std::size_t>(
          std::count(members.keys.begin(), members.keys.end(), members.keys[pick]));
      row.candidate = search.candidate.label();
      row.delay = members.delays[pick];
      report_.state_searches.push_back(row);
    }
  return searches;
}

// ---------------------------------------------------------------------------
// Maximum capacitance check
// ---------------------------------------------------------------------------

// The tables' own entries at the first slew and the greatest load are a second simulation of
// the search's end point. Their greatest slew must lie just under default_max_transition. A
// table that a pulse ends short of max_capacitance is no such simulation.
void CellCharacteriser::Work::checkMaxCapacitance() {
  const double limit = owner_.corner_.default_max_transition;
  for (const std::string& output : outputs_) {
    double greatest = 0;
    bool complete = true;
    for (const Table& table : tables_)
      if (table.output == output && table.type != ArcType::Disable && table.load_limit == 0) {
        complete &= !table.failed();
        if (!table.failed())
          greatest = std::max(greatest, table.slew(0, table.slew.cols() - 1));
      }
    if (!complete)
      continue;
    report_.slew_at_max_capacitance[output] = greatest;
    if (greatest > limit * (1 + 1e-9) || greatest < owner_.settings_.max_capacitance_floor * limit)
      report_.failures.push_back("the greatest slew of " + output + " at max_capacitance is " +
                                 picoseconds(greatest) + ", not within 2 % under " +
                                 picoseconds(limit));
  }
}

}  // namespace degray::arcs
