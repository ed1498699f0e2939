// ---------------------------------------------------------------------------
// validation.cpp     promotion of survivors and unseen-point validation
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "arcs/table.h"

namespace degray::arcs {

using detail::picoseconds;

// ---------------------------------------------------------------------------
// Validation
// ---------------------------------------------------------------------------

std::vector<std::pair<double, double>> CellCharacteriser::Work::promotionCentres(
    const Table& table) const {
  return owner_.settings_.promotion_diagonals ? diagonalCentres(table.slews, table.loads)
                                              : cellCentres(table.slews, table.loads);
}

// Before refinement, every survivor without a full table is simulated at the centres of the
// base grid's cells. One that lies above the table there by more than half the bound gets a
// full table. The validation points take no part, so they stay unseen. The loop ends because
// each pass gives a full table to one more candidate at least.
void CellCharacteriser::Work::promote() {
  for (;;) {
    std::vector<Point> points;
    std::map<std::size_t, std::vector<std::size_t>> waiting;
    for (std::size_t t = 0; t < tables_.size(); ++t) {
      const Table& table = tables_[t];
      if (table.failed())
        continue;
      for (std::size_t c : table.survivors)
        if (!std::count(table.tabled.begin(), table.tabled.end(), c)) {
          waiting[t].push_back(c);
          for (auto [slew, load] : promotionCentres(table))
            points.push_back({t, c, slew, load, 1});
        }
    }
    purpose_ = "survivor centre";
    measureBySlew(points);

    std::vector<Point> fill;
    std::vector<std::size_t> again;
    for (const auto& [t, candidates] : waiting) {
      Table& table = tables_[t];
      if (table.failed())
        continue;
      const CandidateFigures figures = [&table](std::size_t c, double slew, double load) {
        const ProbeFigures* found = table.at(c, slew, load);
        if (!found)
          throw std::logic_error("promotion point without figures");
        return *found;
      };
      const std::vector<std::size_t> promoted =
          promotions(table.slews, table.loads, table.delay, table.slew,
                     promotionCentres(table), candidates, figures,
                     0.5 * owner_.settings_.bound_share, 0.5 * owner_.settings_.bound_floor);
      if (promoted.empty())
        continue;
      table.tabled.insert(table.tabled.end(), promoted.begin(), promoted.end());
      std::sort(table.tabled.begin(), table.tabled.end());
      table.report.tabled = table.tabled.size();
      fillGrid(table, fill);
      again.push_back(t);
    }
    if (again.empty())
      break;
    purpose_ = "full table";
    measureBySlew(fill);
    for (std::size_t t : again)
      computeMaximum(tables_[t]);
  }
}

// Every survivor is simulated at the validation points, and the unseen-point figure is the
// table's worst error there against the greatest of them.
void CellCharacteriser::Work::validate() {
  std::vector<Point> points;
  for (std::size_t t = 0; t < tables_.size(); ++t)
    for (std::size_t c : tables_[t].survivors)
      for (auto [slew, load] : tables_[t].validation)
        points.push_back({t, c, slew, load, 1});
  purpose_ = "validation";
  measureBySlew(points);

  for (Table& table : tables_) {
    if (table.failed())
      continue;
    for (auto [slew, load] : table.validation) {
      double delay_reference = -1e300, slew_reference = -1e300;
      for (std::size_t c : table.survivors) {
        const ProbeFigures* figures = table.at(c, slew, load);
        delay_reference = std::max(delay_reference, figures->delay);
        slew_reference = std::max(slew_reference, figures->slew);
      }
      for (auto [values, reference, worst] :
           {std::tuple<const Eigen::MatrixXd*, double, UnseenError*>{
                &table.delay, delay_reference, &table.report.unseen_delay},
            std::tuple<const Eigen::MatrixXd*, double, UnseenError*>{
                &table.slew, slew_reference, &table.report.unseen_slew}}) {
        double model = interpolate(table.slews, table.loads, *values, slew, load);
        double ratio = std::fabs(model - reference) / bound(reference);
        if (!worst->measured || ratio >= worst->ratio)
          *worst = UnseenError{true, model - reference, reference, ratio};
      }
    }
    for (auto [name, worst] : {std::pair<const char*, const UnseenError*>{
                                   "delay", &table.report.unseen_delay},
                               std::pair<const char*, const UnseenError*>{
                                   "slew", &table.report.unseen_slew}}) {
      if (!withinBound(worst->reference + worst->error, worst->reference,
                       owner_.settings_.bound_share, owner_.settings_.bound_floor)) {
        std::ostringstream text;
        text << "unseen-point " << name << " error " << picoseconds(worst->error) << " against "
             << picoseconds(worst->reference) << " misses 5 % or 2 ps";
        table.report.failures.push_back(text.str());
      }
    }
  }
}

}  // namespace degray::arcs
