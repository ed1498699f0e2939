// ---------------------------------------------------------------------------
// measure.cpp     crossings, delay, slew and charge from vectors
// ---------------------------------------------------------------------------

#include "spice/measure.h"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <sstream>

namespace degray::spice {

namespace {

// ---------------------------------------------------------------------------
// Checks and helpers
// ---------------------------------------------------------------------------

template <typename... Parts>
[[noreturn]] void fail(const Parts&... parts) {
  std::ostringstream message;
  (message << ... << parts);
  throw MeasureError(message.str());
}

void checkWave(const Wave& wave, const char* role) {
  const std::size_t count = wave.time.size();
  if (wave.value.size() != count)
    fail(role, " has ", count, " time points and ", wave.value.size(), " values");
  if (count < 2)
    fail(role, " has ", count, " point", count == 1 ? "" : "s", ", at least two are needed");

  for (std::size_t k = 0; k < count; ++k) {
    if (!std::isfinite(wave.time[k]) || !std::isfinite(wave.value[k]))
      fail(role, " is not finite at point ", k);
    if (k > 0 && !(wave.time[k] > wave.time[k - 1]))
      fail(role, " time does not rise at point ", k, " (", wave.time[k], " s after ",
           wave.time[k - 1], " s)");
  }
}

void checkSwing(double low, double high) {
  if (!(high > low)) fail("swing from ", low, " to ", high, " is empty");
}

double levelOf(double share, double low, double high) {
  return low + share * (high - low);
}

bool crossesBetween(double before, double after, double level, Edge edge) {
  if (edge == Edge::Rise) return before < level && after >= level;
  return before > level && after <= level;
}

// Time at which segment k reaches LEVEL; the segment is known to cross it.
double crossingTime(const Wave& wave, std::size_t k, double level) {
  const double t0 = wave.time[k];
  const double t1 = wave.time[k + 1];
  const double v0 = wave.value[k];
  const double v1 = wave.value[k + 1];
  if (v1 == level) return t1;
  return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

double segmentValue(const Wave& wave, std::size_t k, double t) {
  const double t0 = wave.time[k];
  const double t1 = wave.time[k + 1];
  const double v0 = wave.value[k];
  const double v1 = wave.value[k + 1];
  return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

double findLast(const Wave& wave, double level, Edge edge, const char* role) {
  checkWave(wave, role);
  for (std::size_t k = wave.time.size() - 1; k-- > 0;) {
    if (crossesBetween(wave.value[k], wave.value[k + 1], level, edge))
      return crossingTime(wave, k, level);
  }
  fail(role, " has no ", edgeName(edge), " crossing of ", level, " between ",
       wave.time.front(), " s and ", wave.time.back(), " s");
}

}  // namespace

// ---------------------------------------------------------------------------
// Edges
// ---------------------------------------------------------------------------

Edge opposite(Edge edge) {
  return edge == Edge::Rise ? Edge::Fall : Edge::Rise;
}

const char* edgeName(Edge edge) {
  return edge == Edge::Rise ? "rise" : "fall";
}

// ---------------------------------------------------------------------------
// Crossings
// ---------------------------------------------------------------------------

double lastCrossing(const Wave& wave, double level, Edge edge) {
  return findLast(wave, level, edge, "wave");
}

// ---------------------------------------------------------------------------
// Delay and slew
// ---------------------------------------------------------------------------

double delay(const Wave& input, Edge input_edge, double input_share, const Wave& output,
             Edge output_edge, double output_share, double low, double high) {
  checkSwing(low, high);
  const double start = findLast(input, levelOf(input_share, low, high), input_edge, "input");
  const double end   = findLast(output, levelOf(output_share, low, high), output_edge, "output");
  return end - start;
}

double slew(const Wave& output, Edge edge, double lower_share, double upper_share, double low,
            double high, double derate) {
  checkSwing(low, high);
  if (!(derate > 0)) fail("slew derate ", derate, " is not positive");

  const double lower = findLast(output, levelOf(lower_share, low, high), edge, "output");
  const double upper = findLast(output, levelOf(upper_share, low, high), edge, "output");
  return std::fabs(upper - lower) / derate;
}

// ---------------------------------------------------------------------------
// Charge
// ---------------------------------------------------------------------------

double charge(const Wave& current, double t0, double t1) {
  checkWave(current, "current");
  if (!(t0 < t1)) fail("charge window from ", t0, " s to ", t1, " s is empty");
  if (t0 < current.time.front() || t1 > current.time.back())
    fail("charge window from ", t0, " s to ", t1, " s leaves the current's span from ",
         current.time.front(), " s to ", current.time.back(), " s");

  double sum = 0;
  for (std::size_t k = 0; k + 1 < current.time.size(); ++k) {
    const double a = std::max(current.time[k], t0);
    const double b = std::min(current.time[k + 1], t1);
    if (b <= a) continue;
    sum += 0.5 * (segmentValue(current, k, a) + segmentValue(current, k, b)) * (b - a);
  }
  return sum;
}

// ---------------------------------------------------------------------------
// Settling and sampling
// ---------------------------------------------------------------------------

void requireSettled(const Wave& wave, double rail, double swing, double share,
                    const std::string& node) {
  checkWave(wave, node.c_str());
  const double last  = wave.value.back();
  const double error = std::fabs(last - rail);
  if (error > share * swing)
    fail(node, " ends at ", last, " V, ", error, " V from its rail at ", rail,
         " V, more than ", 100 * share, " % of the ", swing, " V swing");
}

double valueAt(const Wave& wave, double time) {
  checkWave(wave, "wave");
  if (!(time >= wave.time.front() && time <= wave.time.back()))
    fail("time ", time, " s lies outside the wave's span from ", wave.time.front(), " s to ",
         wave.time.back(), " s");
  const auto after = std::upper_bound(wave.time.begin(), wave.time.end(), time);
  std::size_t k = static_cast<std::size_t>(after - wave.time.begin());
  k = k == 0 ? 0 : std::min(k - 1, wave.time.size() - 2);
  return segmentValue(wave, k, time);
}

double moveSince(const Wave& wave, double from) {
  const double first = valueAt(wave, from);
  double least = first;
  double greatest = first;
  for (std::size_t k = 0; k < wave.time.size(); ++k)
    if (wave.time[k] > from) {
      least = std::min(least, wave.value[k]);
      greatest = std::max(greatest, wave.value[k]);
    }
  return greatest - least;
}

double requireHeld(const Wave& wave, double time, double rail, double low, double high,
                   double share, const std::string& node) {
  checkSwing(low, high);
  const double value = valueAt(wave, time);
  const bool low_rail = std::fabs(rail - low) <= std::fabs(rail - high);
  const double inside = low_rail ? value - rail : rail - value;
  const double swing = high - low;
  if (inside > share * swing)
    fail(node, " is at ", value, " V at ", time, " s, ", inside, " V inside the rail at ", rail,
         " V that it should hold, more than ", 100 * share, " % of the ", swing, " V swing");
  return value;
}

double requireAtRail(const Wave& wave, double time, double rail, double low, double high,
                     double share, const std::string& node) {
  checkSwing(low, high);
  const double value = valueAt(wave, time);
  const double swing = high - low;
  const double off = std::fabs(value - rail);
  if (off > share * swing)
    fail(node, " is at ", value, " V at ", time, " s, ", off, " V from its rail at ", rail,
         " V, more than ", 100 * share, " % of the ", swing, " V swing");
  return value;
}

double releaseDelay(const Wave& input, Edge input_edge, double input_share, const Wave& output,
                    Edge output_edge, double share, double held_at, double low, double high) {
  checkSwing(low, high);
  const double held = valueAt(output, held_at);
  const double moved = share * (high - low);
  const double level = output_edge == Edge::Rise ? held + moved : held - moved;
  const double start = findLast(input, levelOf(input_share, low, high), input_edge, "input");
  const double end = findLast(output, level, output_edge, "output");
  return end - start;
}

}  // namespace degray::spice
