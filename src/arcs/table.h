// ---------------------------------------------------------------------------
// table.h     two-axis table lookup and worst-of picking
// ---------------------------------------------------------------------------

#pragma once

#include <cstddef>
#include <vector>

#include <Eigen/Dense>

namespace degray::arcs {

// Bilinear interpolation in values(i, j) over axis_1[i] and axis_2[j], as OpenSTA reads an
// NLDM table. A point beyond either end is extrapolated from the end interval. Axes must
// rise strictly and have at least two points; otherwise std::invalid_argument.
double interpolate(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                   const Eigen::MatrixXd& values, double x_1, double x_2);

// Index of the interval [axis[k], axis[k + 1]] that holds x, clamped to the end intervals.
std::size_t interval(const std::vector<double>& axis, double x);

// Index of the greatest value; the first of equal greatest values wins. Throws
// std::invalid_argument on an empty list.
std::size_t greatest(const std::vector<double>& values);

// Accuracy bound of the specification: share of the reference or an absolute floor,
// whichever is larger. Returns whether |model - reference| lies within it.
bool withinBound(double model, double reference, double share, double floor);

}  // namespace degray::arcs
