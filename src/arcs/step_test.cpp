// ---------------------------------------------------------------------------
// step_test.cpp     step test at the fastest and slowest corners
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <array>
#include <stdexcept>

namespace degray::arcs {

using detail::picoseconds;

// ---------------------------------------------------------------------------
// Step test
// ---------------------------------------------------------------------------

// At each table's fastest and slowest corner, the tabled candidates run again at half the
// largest step that they had, in the same window.
void CellCharacteriser::Work::stepTest() {
  const Settings& settings = owner_.settings_;
  auto corners = [](const Table& table) {
    return std::array<std::pair<double, double>, 2>{
        std::pair{table.slews.front(), table.loads.front()},
        std::pair{table.slews.back(), table.loads.back()}};
  };

  std::vector<Point> points;
  std::vector<Plan> plans;
  for (std::size_t t = 0; t < tables_.size(); ++t) {
    const Table& table = tables_[t];
    if (table.failed())
      continue;
    for (auto [slew, load] : corners(table))
      for (std::size_t c : table.tabled) {
        Plan half = table.runs.at({c, slew, load, 1});
        half.step *= 0.5;
        points.push_back({t, c, slew, load, 0.5});
        plans.push_back(half);
      }
  }
  runPlans(points, plans);

  for (Table& table : tables_) {
    if (table.failed())
      continue;
    std::array<StepChange*, 2> changes{&table.report.step_fastest, &table.report.step_slowest};
    for (std::size_t k = 0; k < 2; ++k) {
      const auto [slew, load] = corners(table)[k];
      std::vector<StepPair> pairs;
      for (std::size_t c : table.tabled) {
        const ProbeFigures* full = table.at(c, slew, load, 1);
        const ProbeFigures* half = table.at(c, slew, load, 0.5);
        if (!full || !half)
          throw std::logic_error("a step test point without figures");
        pairs.push_back({full->delay, half->delay, full->slew, half->slew});
      }
      *changes[k] = stepChange(pairs, settings.step_test_floor, settings.step_test_share);
    }
    const StepChange& worse = worseChange(table.report.step_fastest, table.report.step_slowest);
    if (worse.share() > 1) {
      const bool slowest = &worse == &table.report.step_slowest;
      table.report.failures.push_back(
          std::string("halving the step at the ") + (slowest ? "slowest" : "fastest") +
          " corner moves delay by " + picoseconds(worse.delay) + " (limit " +
          picoseconds(worse.delay_limit) + ") and slew by " + picoseconds(worse.slew) +
          " (limit " + picoseconds(worse.slew_limit) + ")");
    }
  }
}

}  // namespace degray::arcs
