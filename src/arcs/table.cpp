// ---------------------------------------------------------------------------
// table.cpp     two-axis table lookup and worst-of picking
// ---------------------------------------------------------------------------

#include "arcs/table.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace degray::arcs {

namespace {

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

void checkAxis(const std::vector<double>& axis, const char* role) {
  if (axis.size() < 2)
    throw std::invalid_argument(std::string(role) + " has " + std::to_string(axis.size()) +
                                " points, at least two are needed");
  for (std::size_t k = 0; k < axis.size(); ++k) {
    if (!std::isfinite(axis[k]))
      throw std::invalid_argument(std::string(role) + " point " + std::to_string(k) +
                                  " is not finite");
    if (k > 0 && !(axis[k] > axis[k - 1]))
      throw std::invalid_argument(std::string(role) + " does not rise at point " +
                                  std::to_string(k));
  }
}

void checkValues(const std::vector<double>& values) {
  if (values.empty()) throw std::invalid_argument("no values to pick from");
  for (std::size_t k = 0; k < values.size(); ++k)
    if (std::isnan(values[k]))
      throw std::invalid_argument("value " + std::to_string(k) + " is not a number");
}

std::size_t intervalOf(const std::vector<double>& axis, double x) {
  const auto above = std::upper_bound(axis.begin(), axis.end(), x);
  const std::size_t index = static_cast<std::size_t>(above - axis.begin());
  if (index == 0) return 0;
  return std::min(index - 1, axis.size() - 2);
}

}  // namespace

// ---------------------------------------------------------------------------
// Lookup
// ---------------------------------------------------------------------------

double interpolate(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                   const Eigen::MatrixXd& values, double x_1, double x_2) {
  checkAxis(axis_1, "axis 1");
  checkAxis(axis_2, "axis 2");
  if (values.rows() != static_cast<Eigen::Index>(axis_1.size()) ||
      values.cols() != static_cast<Eigen::Index>(axis_2.size()))
    throw std::invalid_argument(
        "table of " + std::to_string(values.rows()) + " x " + std::to_string(values.cols()) +
        " values on axes of " + std::to_string(axis_1.size()) + " and " +
        std::to_string(axis_2.size()) + " points");
  if (!std::isfinite(x_1) || !std::isfinite(x_2))
    throw std::invalid_argument("lookup point is not finite");

  const std::size_t i = intervalOf(axis_1, x_1);
  const std::size_t j = intervalOf(axis_2, x_2);
  const double u = (x_1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i]);
  const double w = (x_2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j]);

  const auto row    = static_cast<Eigen::Index>(i);
  const auto column = static_cast<Eigen::Index>(j);
  return (1 - u) * (1 - w) * values(row, column)
       + u       * (1 - w) * values(row + 1, column)
       + (1 - u) * w       * values(row, column + 1)
       + u       * w       * values(row + 1, column + 1);
}

std::size_t interval(const std::vector<double>& axis, double x) {
  checkAxis(axis, "axis");
  if (std::isnan(x)) throw std::invalid_argument("interval of a point that is not a number");
  return intervalOf(axis, x);
}

// ---------------------------------------------------------------------------
// Worst of
// ---------------------------------------------------------------------------

std::size_t greatest(const std::vector<double>& values) {
  checkValues(values);
  return static_cast<std::size_t>(std::max_element(values.begin(), values.end()) -
                                  values.begin());
}

// ---------------------------------------------------------------------------
// Accuracy bound
// ---------------------------------------------------------------------------

bool withinBound(double model, double reference, double share, double floor) {
  if (!(share >= 0) || !(floor >= 0))
    throw std::invalid_argument("bound share and floor must not be negative");
  return std::fabs(model - reference) <= std::max(share * std::fabs(reference), floor);
}

}  // namespace degray::arcs
