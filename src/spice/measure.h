// ---------------------------------------------------------------------------
// measure.h     crossings, delay, slew and charge from vectors
// ---------------------------------------------------------------------------

#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace degray::spice {

enum class Edge { Rise, Fall };

Edge opposite(Edge edge);
const char* edgeName(Edge edge);          // rise, fall

struct Wave {
  std::vector<double> time;
  std::vector<double> value;
};

// A measurement that can't be made: no crossing, an unsettled output, a short vector.
class MeasureError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// Time of the last crossing of LEVEL in the direction of EDGE, found by linear
// interpolation between time points. Throws MeasureError when there is none.
double lastCrossing(const Wave& wave, double level, Edge edge);

// Delay from the input's threshold crossing to the output's, thresholds as shares of
// the swing between low and high.
double delay(const Wave& input, Edge input_edge, double input_share, const Wave& output,
             Edge output_edge, double output_share, double low, double high);

// Slew: the time between the lower and upper threshold crossings of EDGE, divided by
// the library's slew derate.
double slew(const Wave& output, Edge edge, double lower_share, double upper_share, double low,
            double high, double derate);

// Integral of CURRENT from t0 to t1 (trapezoids, ends interpolated).
double charge(const Wave& current, double t0, double t1);

// Throws MeasureError unless the last value lies within SHARE of the swing of RAIL.
void requireSettled(const Wave& wave, double rail, double swing, double share,
                    const std::string& node);

// Value at TIME, interpolated linearly. Throws MeasureError when TIME lies outside the wave.
double valueAt(const Wave& wave, double time);

// The value at TIME, which must lie no further than SHARE of the swing from RAIL toward the
// other rail; throws MeasureError otherwise. A value beyond RAIL, outside the swing, passes,
// since it lies no nearer the other rail.
double requireHeld(const Wave& wave, double time, double rail, double low, double high,
                   double share, const std::string& node);

// The value at TIME, which must lie within SHARE of the swing of RAIL on either side; throws
// MeasureError otherwise.
double requireAtRail(const Wave& wave, double time, double rail, double low, double high,
                     double share, const std::string& node);

// How far WAVE moves from FROM to its end: the greatest less the least of its values there, the
// value at FROM interpolated. Throws MeasureError when FROM lies outside the wave.
double moveSince(const Wave& wave, double from);

// Delay from the input's threshold crossing to the time at which the output has moved SHARE of
// the swing from its value at HELD_AT, in the direction of OUTPUT_EDGE.
double releaseDelay(const Wave& input, Edge input_edge, double input_share, const Wave& output,
                    Edge output_edge, double share, double held_at, double low, double high);

}  // namespace degray::spice
