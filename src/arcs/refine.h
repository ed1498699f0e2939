// ---------------------------------------------------------------------------
// refine.h     grid refinement of one table, round by round
// ---------------------------------------------------------------------------

#pragma once

#include <array>
#include <functional>
#include <set>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "arcs/search.h"

namespace degray::arcs {

// Greatest tabled delay and slew at a point that has been simulated.
using Reference = std::function<std::array<double, 2>(double slew, double load)>;

struct RefineLimits {
  int rounds = 6;
  std::size_t axis_limit = 16;
  double share = 0.025;        // half the bound: share of the value or floor, whichever is larger
  double floor = 1e-12;
};

// Each round checks the centre of every cell not checked yet, and these points join the
// ledger. A centre that misses has the midpoints of its two slew edges checked in the same
// round, before judge(), and they join the ledger too. judge() weighs every ledger point
// against the grid of the moment, so a miss that a round could not split stays outstanding.
// A point on a load line that misses splits its slew interval. A centre that misses splits the
// load interval when its error, less the mean of its slew edges' errors, misses, and splits
// both when only the centre misses. After the last round a closing check adds the new cells'
// centres, and a centre that still misses fails the table. Edge points steer and are reported,
// but gate nothing.
class GridRefiner {
public:
  GridRefiner(std::vector<double> slews, std::vector<double> loads, RefineLimits limits);

  const std::vector<double>& slews() const { return slews_; }
  const std::vector<double>& loads() const { return loads_; }
  bool open() const { return open_; }
  bool failed() const { return !failure_.empty(); }
  const std::string& failure() const { return failure_; }
  int insertionRounds() const { return insertion_rounds_; }
  double worstCentre() const { return worst_centre_; }   // over half the bound
  double worstEdge() const { return worst_edge_; }

  // Centres of the cells not checked yet, to simulate first.
  std::vector<std::pair<double, double>> checkPoints();

  // Slew-edge midpoints of the centres that miss on the grid values that REFERENCE gives, to
  // simulate before judge(). None once no round is left or both axes are full.
  std::vector<std::pair<double, double>> edgePoints(const Reference& reference);

  // Judges the ledger on the grid values that REFERENCE gives at the grid points. Returns the
  // grid points that the insertions create, to be simulated before the next round.
  std::vector<std::pair<double, double>> judge(const Reference& reference);

private:
  using Values = std::array<Eigen::MatrixXd, 2>;

  Values gridValues(const Reference& reference) const;
  std::array<double, 2> errors(const Values& values, const Reference& reference, double slew,
                               double load) const;
  bool roundsLeft() const { return rounds_done_ < limits_.rounds; }

  // A round is left and an axis has room, so that a miss can still be split.
  bool canSplit() const {
    return roundsLeft() &&
           (slews_.size() < limits_.axis_limit || loads_.size() < limits_.axis_limit);
  }

  std::vector<double> slews_;
  std::vector<double> loads_;
  RefineLimits limits_;
  std::set<std::tuple<double, double, double, double>> checked_;
  std::set<std::pair<double, double>> ledger_;
  int rounds_done_ = 0;
  int insertion_rounds_ = 0;
  bool open_ = true;
  std::string failure_;
  double worst_centre_ = 0;
  double worst_edge_ = 0;
};

}  // namespace degray::arcs
