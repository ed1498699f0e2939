// ---------------------------------------------------------------------------
// probe.cpp     probes of the candidates and full tables
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <array>
#include <stdexcept>

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Probes and full tables
// ---------------------------------------------------------------------------

void CellCharacteriser::Work::probe() {
  const Settings& settings = owner_.settings_;
  purpose_ = "probe";
  std::vector<Point> points;
  for (std::size_t t = 0; t < tables_.size(); ++t) {
    Table& table = tables_[t];
    table.slews = geometricAxis(settings.first_slew, owner_.corner_.default_max_transition,
                                settings.grid_points);
    const double top = table.load_limit > 0 ? table.load_limit : max_capacitance_.at(table.output);
    table.loads = geometricAxis(settings.first_load, top, settings.grid_points);
    table.validation = validationPoints(table.slews, table.loads);
    table.report.validation_points = table.validation.size();
    for (std::size_t c = 0; c < table.candidates.size(); ++c)
      for (auto [i, j] : probeIndexes(table.slews.size(), table.loads.size()))
        points.push_back({t, c, table.slews[i], table.loads[j], 1});
  }
  measureBySlew(points);

  for (Table& table : tables_) {
    if (table.failed())
      continue;
    std::vector<std::vector<ProbeFigures>> figures;
    for (std::size_t c = 0; c < table.candidates.size(); ++c) {
      figures.emplace_back();
      for (auto [i, j] : probeIndexes(table.slews.size(), table.loads.size()))
        figures.back().push_back(*table.at(c, table.slews[i], table.loads[j]));
    }
    ProbeChoice choice = chooseCandidates(figures, settings.probe_drop, settings.probe_tie);
    table.tabled = choice.tabled;
    table.survivors = choice.survivors;
    table.report.tabled = table.tabled.size();
    table.report.survivors = table.survivors.size();
  }
}

void CellCharacteriser::Work::fillGrid(Table& table, std::vector<Point>& points) {
  const std::size_t index = static_cast<std::size_t>(&table - tables_.data());
  for (std::size_t c : table.tabled)
    for (double slew : table.slews)
      for (double load : table.loads)
        points.push_back({index, c, slew, load, 1});
}

// Greatest delay and slew of the fully tabled candidates at a point they were all run at.
std::array<double, 2> CellCharacteriser::Work::greatestAt(const Table& table, double slew,
                                                          double load) const {
  std::array<double, 2> greatest{-1e300, -1e300};
  for (std::size_t c : table.tabled) {
    const ProbeFigures* figures = table.at(c, slew, load);
    if (!figures)
      throw std::logic_error("no figures at a tabled point of " + table.input + " to " +
                             table.output);
    greatest = {std::max(greatest[0], figures->delay), std::max(greatest[1], figures->slew)};
  }
  return greatest;
}

void CellCharacteriser::Work::computeMaximum(Table& table) {
  if (table.failed())
    return;
  const Eigen::Index rows = static_cast<Eigen::Index>(table.slews.size());
  const Eigen::Index columns = static_cast<Eigen::Index>(table.loads.size());
  table.delay.resize(rows, columns);
  table.slew.resize(rows, columns);
  for (Eigen::Index i = 0; i < rows; ++i)
    for (Eigen::Index j = 0; j < columns; ++j) {
      const std::array<double, 2> greatest =
          greatestAt(table, table.slews[static_cast<std::size_t>(i)],
                     table.loads[static_cast<std::size_t>(j)]);
      table.delay(i, j) = greatest[0];
      table.slew(i, j) = greatest[1];
    }
}

}  // namespace degray::arcs
