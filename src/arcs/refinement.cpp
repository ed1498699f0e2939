// ---------------------------------------------------------------------------
// refinement.cpp     grid refinement of every table of one cell
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "arcs/refine.h"
#include "arcs/table.h"

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

// Under the setters rule a check point holds only the candidates that set a corner of its cell,
// so its reference is the greatest of those that were run there.
Reference CellCharacteriser::Work::reference(const Table& table) const {
  if (!owner_.settings_.centre_setters)
    return [this, &table](double slew, double load) { return greatestAt(table, slew, load); };
  return [&table](double slew, double load) {
    std::array<double, 2> greatest{-1e300, -1e300};
    bool found = false;
    for (std::size_t c : table.tabled)
      if (const ProbeFigures* figures = table.at(c, slew, load)) {
        greatest = {std::max(greatest[0], figures->delay), std::max(greatest[1], figures->slew)};
        found = true;
      }
    if (!found)
      throw std::logic_error("no figures at a point of " + table.input + " to " + table.output);
    return greatest;
  };
}

// The tabled candidates that are slowest in delay or slew at a corner of the grid cell around
// a check point.
std::vector<std::size_t> CellCharacteriser::Work::cornerSetters(const Table& table, double slew,
                                                                double load) const {
  const std::size_t i = interval(table.slews, slew);
  const std::size_t j = interval(table.loads, load);
  std::set<std::size_t> setters;
  for (std::size_t a : {i, i + 1})
    for (std::size_t b : {j, j + 1}) {
      std::vector<double> delays, slews;
      for (std::size_t c : table.tabled) {
        const ProbeFigures* figures = table.at(c, table.slews[a], table.loads[b]);
        if (!figures)
          throw std::logic_error("a grid corner without figures in " + table.input + " to " +
                                 table.output);
        delays.push_back(figures->delay);
        slews.push_back(figures->slew);
      }
      setters.insert(table.tabled[greatest(delays)]);
      setters.insert(table.tabled[greatest(slews)]);
    }
  return {setters.begin(), setters.end()};
}

// Grid refinement of every table, round by round, with the runs of all tables in one batch.
void CellCharacteriser::Work::refine() {
  const Settings& settings = owner_.settings_;
  const RefineLimits limits{settings.refinement_rounds, settings.axis_limit,
                            0.5 * settings.bound_share, 0.5 * settings.bound_floor};
  std::map<std::size_t, GridRefiner> refiners;
  for (std::size_t t = 0; t < tables_.size(); ++t)
    if (!tables_[t].failed())
      refiners.emplace(t, GridRefiner(tables_[t].slews, tables_[t].loads, limits));

  // Points that STEP gives for each open table, for every tabled candidate of the table, or at a
  // check point under the setters rule for those that set a corner of its cell.
  auto gather = [&](auto step, bool check) {
    std::vector<Point> points;
    for (auto& [t, refiner] : refiners) {
      Table& table = tables_[t];
      if (!refiner.open() || table.failed())
        continue;
      for (auto [slew, load] : step(refiner, table))
        for (std::size_t c : check && settings.centre_setters
                                 ? cornerSetters(table, slew, load)
                                 : table.tabled)
          points.push_back({t, c, slew, load, 1});
    }
    return points;
  };
  auto open = [&] {
    return std::any_of(refiners.begin(), refiners.end(), [&](const auto& entry) {
      return entry.second.open() && !tables_[entry.first].failed();
    });
  };

  while (open()) {
    purpose_ = "centre";
    measure(gather([](GridRefiner& refiner, const Table&) { return refiner.checkPoints(); },
                   true));

    purpose_ = "slew edge";
    measure(gather([this](GridRefiner& refiner, const Table& table) {
      return refiner.edgePoints(reference(table));
    }, true));

    const std::vector<Point> fill = gather([this](GridRefiner& refiner, Table& table) {
      const auto points = refiner.judge(reference(table));
      table.slews = refiner.slews();
      table.loads = refiner.loads();
      table.report.refinement_rounds = refiner.insertionRounds();
      table.report.last_check_miss = refiner.worstCentre();
      table.report.last_edge_miss = refiner.worstEdge();
      if (refiner.failed())
        table.report.failures.push_back(refiner.failure());
      return points;
    }, false);
    purpose_ = "grid";
    measure(fill);
    for (const auto& [t, refiner] : refiners)
      computeMaximum(tables_[t]);
  }
}

}  // namespace degray::arcs
