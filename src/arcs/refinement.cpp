// ---------------------------------------------------------------------------
// refinement.cpp     grid refinement of every table of one cell
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <map>

#include "arcs/refine.h"

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

Reference CellCharacteriser::Work::reference(const Table& table) const {
  return [this, &table](double slew, double load) { return greatestAt(table, slew, load); };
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

  // Points that STEP gives for each open table, for every tabled candidate of the table.
  auto gather = [&](auto step) {
    std::vector<Point> points;
    for (auto& [t, refiner] : refiners) {
      Table& table = tables_[t];
      if (!refiner.open() || table.failed())
        continue;
      for (auto [slew, load] : step(refiner, table))
        for (std::size_t c : table.tabled)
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
    measure(gather([](GridRefiner& refiner, const Table&) { return refiner.checkPoints(); }));

    purpose_ = "slew edge";
    measure(gather([this](GridRefiner& refiner, const Table& table) {
      return refiner.edgePoints(reference(table));
    }));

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
    });
    purpose_ = "grid";
    measure(fill);
    for (const auto& [t, refiner] : refiners)
      computeMaximum(tables_[t]);
  }
}

}  // namespace degray::arcs
