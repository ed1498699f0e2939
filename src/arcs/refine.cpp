// ---------------------------------------------------------------------------
// refine.cpp     grid refinement of one table, round by round
// ---------------------------------------------------------------------------

#include "arcs/refine.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>

#include "arcs/table.h"

namespace degray::arcs {

namespace {

std::string describe(int quantity, double slew, double load, double model, double reference) {
  std::ostringstream text;
  text.precision(4);
  text << (quantity == 0 ? "delay" : "slew") << " at slew " << slew * 1e12 << " ps and load "
       << load * 1e15 << " fF, table " << model * 1e12 << " ps against ngspice "
       << reference * 1e12 << " ps";
  return text.str();
}

bool onLine(const std::vector<double>& axis, double x) {
  return std::binary_search(axis.begin(), axis.end(), x);
}

}  // namespace

GridRefiner::GridRefiner(std::vector<double> slews, std::vector<double> loads,
                         RefineLimits limits)
    : slews_(std::move(slews)), loads_(std::move(loads)), limits_(limits) {
  if (slews_.size() < 2 || loads_.size() < 2)
    throw std::invalid_argument("a refined grid needs two points on each axis");
}

std::vector<std::pair<double, double>> GridRefiner::checkPoints() {
  std::vector<std::pair<double, double>> points;
  if (!open_)
    return points;
  for (std::size_t i = 0; i + 1 < slews_.size(); ++i)
    for (std::size_t j = 0; j + 1 < loads_.size(); ++j) {
      if (!checked_.insert({slews_[i], slews_[i + 1], loads_[j], loads_[j + 1]}).second)
        continue;
      const std::pair<double, double> centre{0.5 * (slews_[i] + slews_[i + 1]),
                                             0.5 * (loads_[j] + loads_[j + 1])};
      if (ledger_.insert(centre).second)
        points.push_back(centre);
    }
  return points;
}

GridRefiner::Values GridRefiner::gridValues(const Reference& reference) const {
  const Eigen::Index rows = static_cast<Eigen::Index>(slews_.size());
  const Eigen::Index columns = static_cast<Eigen::Index>(loads_.size());
  Values values{Eigen::MatrixXd(rows, columns), Eigen::MatrixXd(rows, columns)};
  for (Eigen::Index i = 0; i < rows; ++i)
    for (Eigen::Index j = 0; j < columns; ++j) {
      const std::array<double, 2> figures = reference(slews_[static_cast<std::size_t>(i)],
                                                      loads_[static_cast<std::size_t>(j)]);
      values[0](i, j) = figures[0];
      values[1](i, j) = figures[1];
    }
  return values;
}

// Signed errors over half the bound, delay and slew.
std::array<double, 2> GridRefiner::errors(const Values& values, const Reference& reference,
                                          double slew, double load) const {
  const std::array<double, 2> figures = reference(slew, load);
  std::array<double, 2> out{};
  for (int q = 0; q < 2; ++q) {
    const double model = interpolate(slews_, loads_, values[q], slew, load);
    out[q] = (model - figures[q]) / std::max(limits_.share * std::fabs(figures[q]), limits_.floor);
  }
  return out;
}

std::vector<std::pair<double, double>> GridRefiner::edgePoints(const Reference& reference) {
  std::vector<std::pair<double, double>> points;
  if (!open_ || !canSplit())
    return points;

  const Values values = gridValues(reference);
  std::vector<std::pair<double, double>> centres;
  for (const auto& [slew, load] : ledger_) {
    if (onLine(slews_, slew) || onLine(loads_, load))
      continue;
    const std::array<double, 2> error = errors(values, reference, slew, load);
    if (std::max(std::fabs(error[0]), std::fabs(error[1])) > 1)
      centres.emplace_back(slew, load);
  }
  for (const auto& [slew, load] : centres) {
    const std::size_t j = interval(loads_, load);
    for (double edge : {loads_[j], loads_[j + 1]})
      if (ledger_.insert({slew, edge}).second)
        points.emplace_back(slew, edge);
  }
  return points;
}

std::vector<std::pair<double, double>> GridRefiner::judge(const Reference& reference) {
  if (!open_)
    return {};
  const Values values = gridValues(reference);
  const bool splitting = canSplit();

  // Ledger
  std::map<GridCell, std::pair<double, CellSplit>> wanted;
  auto want = [&](const GridCell& cell, double miss, bool along_slew, bool along_load) {
    auto entry = wanted.insert({cell, {miss, CellSplit{cell, false, false}}}).first;
    entry->second.first = std::max(entry->second.first, miss);
    entry->second.second.axis_1 |= along_slew;
    entry->second.second.axis_2 |= along_load;
  };
  std::string where;
  worst_centre_ = 0;
  worst_edge_ = 0;
  for (const auto& [slew, load] : ledger_) {
    const bool on_slew = onLine(slews_, slew);
    const bool on_load = onLine(loads_, load);
    if (on_slew && on_load)
      continue;
    const std::array<double, 2> error = errors(values, reference, slew, load);
    const int worse = std::fabs(error[1]) > std::fabs(error[0]) ? 1 : 0;
    const double miss = std::fabs(error[worse]);
    const GridCell cell{interval(slews_, slew), interval(loads_, load)};
    if (on_slew || on_load) {
      worst_edge_ = std::max(worst_edge_, miss);
      if (miss > 1)
        want(cell, miss, on_load, on_slew);
      continue;
    }
    if (miss > worst_centre_) {
      worst_centre_ = miss;
      const std::array<double, 2> figures = reference(slew, load);
      const double model = interpolate(slews_, loads_, values[worse], slew, load);
      where = describe(worse, slew, load, model, figures[worse]);
    }
    if (miss <= 1 || !splitting)
      continue;

    // The slew edges of a centre that misses were simulated by edgePoints(), under the same
    // condition.
    const std::array<double, 2> below = errors(values, reference, slew, loads_[cell.j]);
    const std::array<double, 2> above = errors(values, reference, slew, loads_[cell.j + 1]);
    double along_load = 0;
    for (int q = 0; q < 2; ++q)
      along_load = std::max(along_load, std::fabs(error[q] - 0.5 * (below[q] + above[q])));
    const double edges = std::max({std::fabs(below[0]), std::fabs(below[1]), std::fabs(above[0]),
                                   std::fabs(above[1])});

    const CellSplit decision = decideSplit(cell, miss, edges, along_load);
    if (decision.axis_1 || decision.axis_2)
      want(cell, std::max(miss, along_load), decision.axis_1, decision.axis_2);
  }

  // Insertions, worst first
  const int rounds_left = limits_.rounds - rounds_done_;
  std::vector<std::pair<double, CellSplit>> ranked;
  for (const auto& [cell, entry] : wanted)
    ranked.push_back(entry);
  std::stable_sort(ranked.begin(), ranked.end(),
                   [](const auto& a, const auto& b) { return a.first > b.first; });
  std::vector<CellSplit> splits;
  for (const auto& entry : ranked)
    splits.push_back(entry.second);
  Insertions add;
  if (rounds_left > 0 && !splits.empty())
    add = chooseInsertions(slews_, loads_, splits,
                           {roundRoom(slews_.size(), limits_.axis_limit, rounds_left),
                            roundRoom(loads_.size(), limits_.axis_limit, rounds_left),
                            slews_.size() >= limits_.axis_limit,
                            loads_.size() >= limits_.axis_limit});
  if (rounds_left > 0)
    ++rounds_done_;

  if (add.axis_1.empty() && add.axis_2.empty()) {
    open_ = false;
    if (worst_centre_ > 1) {
      std::ostringstream text;
      text << "bilinear interpolation misses a cell centre by more than half the bound "
           << (rounds_left > 0 ? "with both axes at their point limit"
                               : "after " + std::to_string(limits_.rounds) + " rounds")
           << ", worst " << worst_centre_ << " times half the bound: " << where;
      failure_ = text.str();
    }
    return {};
  }

  // New grid points
  const std::vector<double> old_slews = slews_, old_loads = loads_;
  insertPoints(slews_, add.axis_1);
  insertPoints(loads_, add.axis_2);
  ++insertion_rounds_;
  std::vector<std::pair<double, double>> points;
  for (double slew : slews_)
    for (double load : loads_)
      if (!onLine(old_slews, slew) || !onLine(old_loads, load))
        points.emplace_back(slew, load);
  return points;
}

}  // namespace degray::arcs
