// ---------------------------------------------------------------------------
// study.cpp     step study of one arc at three points
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <stdexcept>
#include <tuple>

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Step study
// ---------------------------------------------------------------------------

StudyReport CellCharacteriser::Work::study(const StudyArc& arc,
                                           const std::vector<StudyTrial>& trials) {
  StudyReport study;
  study.subject = cell_;
  study.arc = arc;
  if (arc.type == ArcType::Disable)
    throw std::invalid_argument("a disable has no output edge of its own to study");

  spice::WorkerPool::Lease lease;
  prepare();
  lease = owner_.pool_.lease(deck_);
  auto found = std::find_if(tables_.begin(), tables_.end(), [&arc](const Table& table) {
    return table.input == arc.input && table.output == arc.output && table.type == arc.type &&
           table.edge == arc.edge;
  });
  if (found == tables_.end())
    throw std::runtime_error(cell_ + " has no " + std::string(timingTypeName(arc.type)) +
                             " table from " + arc.input + " to " + arc.output + " " +
                             spice::edgeName(arc.edge));
  const std::size_t index = static_cast<std::size_t>(found - tables_.begin());
  study.candidate = found->candidates.front().label();

  // Corners of the table, from the maximum capacitance of the output
  outputCapacitance();
  std::vector<Search> searches;
  for (Search& search : firstSearches())
    if (search.output == arc.output)
      searches.push_back(search);
  findMaxCapacitance(searches);
  if (!report_.failures.empty()) {
    study.failures = report_.failures;
    return study;
  }
  const Settings& settings = owner_.settings_;
  study.max_capacitance = max_capacitance_.at(arc.output);
  const std::vector<double> slews = geometricAxis(
      settings.first_slew, owner_.corner_.default_max_transition, settings.grid_points);
  const std::vector<double> loads =
      geometricAxis(settings.first_load, study.max_capacitance, settings.grid_points);
  const std::size_t middle = slews.size() / 2;
  const std::vector<std::tuple<std::string, double, double>> points = {
      {"fastest", slews.front(), loads.front()},
      {"inside", slews[middle], loads[middle]},
      {"slowest", slews.back(), loads.back()}};

  // A first run of each point under the settings' rule sets its window
  purpose_ = "study";
  std::vector<Point> first;
  for (const auto& [name, slew, load] : points)
    first.push_back({index, 0, slew, load, 1});
  const Ran ran = measure(first);
  const Table& table = tables_[index];
  if (table.failed()) {
    study.failures = table.report.failures;
    return study;
  }

  // Every trial at every point, in one batch
  std::vector<RunRequest> requests;
  std::vector<Plan> plans;
  for (const auto& [name, slew, load] : points) {
    const Plan& measured = table.runs.at({0, slew, load, 1});
    const double output_slew = table.figures.at({0, slew, load, 1}).slew;
    for (const StudyTrial& trial : trials) {
      Plan plan = measured;
      plan.step = trial.step > 0 ? trial.step
                                 : largestStep(trial.rule, ramp(slew, plan.candidate.input_edge),
                                               output_slew);
      plan.tolerances = trial.tolerances;
      requests.push_back(request(plan));
      plans.push_back(plan);
      StudyFigure figure;
      figure.point = name;
      figure.slew = slew;
      figure.load = load;
      figure.trial = trial.name;
      figure.request = requests.back();
      figure.max_step = requests.back().max_step;
      figure.stop = requests.back().stop;
      study.figures.push_back(figure);
    }
  }
  std::vector<RunResult> results = simulate(requests, plans);
  for (std::size_t k = 0; k < results.size(); ++k) {
    StudyFigure& figure = study.figures[k];

    // A trial whose run is the point's first run is served by the cache, which keeps no
    // time, so the first run's own time stands for it.
    if (results[k].cached) {
      const auto same = std::find_if(ran.begin(), ran.end(), [&](const auto& entry) {
        const Point& point = entry.first;
        return point.slew == figure.slew && point.load == figure.load &&
               request(table.runs.at({0, point.slew, point.load, 1})).body() ==
                   requests[k].body();
      });
      if (same == ran.end())
        throw std::logic_error("a study run was served by a cache from before the study");
      results[k].seconds = same->second.seconds;
    }
    figure.ok = results[k].ok;
    figure.error = results[k].error;
    figure.seconds = results[k].seconds;
    if (figure.ok) {
      figure.delay = results[k].values[0];
      figure.output_slew = results[k].values[1];
    }
  }
  return study;
}

}  // namespace degray::arcs
