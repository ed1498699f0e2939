// ---------------------------------------------------------------------------
// search.cpp     candidates, probes, grids and refinement of the arc search
// ---------------------------------------------------------------------------

#include "arcs/search.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

#include "arcs/table.h"

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

const char* timingTypeName(ArcType type) {
  switch (type) {
    case ArcType::Enable:
      return "three_state_enable";
    case ArcType::Disable:
      return "three_state_disable";
    case ArcType::Combinational:
      break;
  }
  return "combinational";
}

std::string Candidate::label() const {
  std::string text = input + " " + spice::edgeName(input_edge) + " to " + output + " " +
                     spice::edgeName(output_edge);
  if (type != ArcType::Combinational)
    text += std::string(" (") + timingTypeName(type) + ")";
  if (pulse)
    text += " (pulse)";
  if (!side.empty()) {
    text += " with";
    for (const auto& [name, level] : side)
      text += " " + name + "=" + (level ? "1" : "0");
  }
  return text;
}

namespace {

// Assignments of NAMES in binary order, first name most significant.
std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string>& names) {
  if (names.size() > 20)
    throw std::invalid_argument("too many side inputs to enumerate");
  std::vector<std::map<std::string, bool>> all;
  for (std::size_t state = 0; state < (std::size_t{1} << names.size()); ++state) {
    std::map<std::string, bool> values;
    for (std::size_t k = 0; k < names.size(); ++k)
      values[names[k]] = (state >> (names.size() - 1 - k)) & 1;
    all.push_back(values);
  }
  return all;
}

// The inputs other than INPUT, which must be one of them.
std::vector<std::string> sideInputs(const std::vector<std::string>& inputs,
                                    const std::string& input) {
  if (std::find(inputs.begin(), inputs.end(), input) == inputs.end())
    throw std::invalid_argument("input " + input + " is not an input of the cell");
  std::vector<std::string> others;
  for (const std::string& name : inputs)
    if (name != input)
      others.push_back(name);
  return others;
}

}  // namespace

std::vector<std::map<std::string, bool>> sideStates(const std::vector<std::string>& inputs,
                                                    const std::string& input) {
  return assignments(sideInputs(inputs, input));
}

std::vector<Candidate> enumerateCandidates(const Expression& function,
                                           const std::vector<std::string>& inputs,
                                           const std::string& input, const std::string& output,
                                           const Expression* three_state) {
  const std::vector<std::map<std::string, bool>> states = sideStates(inputs, input);

  std::vector<Candidate> found;
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    for (const std::map<std::string, bool>& side : states) {
      std::map<std::string, bool> values = side;

      values[input] = edge == Edge::Fall;
      bool before = function.evaluate(values);
      bool released = three_state && three_state->evaluate(values);
      values[input] = edge == Edge::Rise;
      bool after = function.evaluate(values);
      released = released || (three_state && three_state->evaluate(values));
      if (before == after || released)
        continue;

      Candidate candidate;
      candidate.input = input;
      candidate.output = output;
      candidate.input_edge = edge;
      candidate.output_edge = after ? Edge::Rise : Edge::Fall;
      candidate.side = side;
      found.push_back(candidate);
    }
  }
  return found;
}


std::vector<Candidate> enumerateThreeState(const Expression& function,
                                           const Expression& three_state,
                                           const std::vector<std::string>& inputs,
                                           const std::string& input, const std::string& output,
                                           ArcType type) {
  if (type == ArcType::Combinational)
    throw std::invalid_argument("a combinational arc is no three-state arc");
  const std::vector<std::map<std::string, bool>> states = sideStates(inputs, input);

  auto with = [&input](std::map<std::string, bool> values, bool level) {
    values[input] = level;
    return values;
  };

  std::vector<Candidate> found;
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    const bool from = edge == Edge::Fall;
    const bool to = !from;
    for (const std::map<std::string, bool>& side : states) {
      const bool released_before = three_state.evaluate(with(side, from));
      const bool released_after = three_state.evaluate(with(side, to));
      const bool enables = released_before && !released_after;
      const bool disables = !released_before && released_after;
      if ((type == ArcType::Enable && !enables) || (type == ArcType::Disable && !disables))
        continue;

      Candidate candidate;
      candidate.input = input;
      candidate.output = output;
      candidate.type = type;
      candidate.input_edge = edge;
      candidate.side = side;
      if (type == ArcType::Disable) {
        candidate.output_edge = function.evaluate(with(side, from)) ? Edge::Fall : Edge::Rise;
        found.push_back(candidate);
        continue;
      }

      candidate.output_edge = function.evaluate(with(side, to)) ? Edge::Rise : Edge::Fall;
      found.push_back(candidate);
    }
  }
  return found;
}

std::string threeStateSense(const ExpressionPtr& three_state, const std::string& input,
                            ArcType type) {
  switch (type) {
    case ArcType::Enable:
      return senseName(unateness(*Expression::negation(three_state), input));
    case ArcType::Disable:
      return senseName(unateness(*three_state, input));
    case ArcType::Combinational:
      break;
  }
  throw std::invalid_argument("a combinational arc takes its sense from its candidates");
}

std::string senseOf(const std::vector<Candidate>& candidates) {
  if (candidates.empty())
    throw std::invalid_argument("an arc without candidates has no sense");
  bool same = true;
  bool other = true;
  for (const Candidate& candidate : candidates) {
    if (candidate.pulse)
      return "non_unate";
    same &= candidate.output_edge == candidate.input_edge;
    other &= candidate.output_edge != candidate.input_edge;
  }
  return same ? "positive_unate" : other ? "negative_unate" : "non_unate";
}

// ---------------------------------------------------------------------------
// Pulses
// ---------------------------------------------------------------------------

std::vector<spice::Probe> pulseSamples(const std::string& node, double start, double stop,
                                       int count, double rail, double low, double high) {
  if (count < 2 || !(stop > start))
    throw std::invalid_argument("a pulse needs two samples or more over a window");
  std::vector<spice::Probe> probes;
  for (int k = 0; k < count; ++k)
    probes.push_back(
        spice::Probe::hold(node, start + (stop - start) * k / count, rail, 2.0, low, high));
  return probes;
}

PulsePeak pulsePeak(const std::vector<double>& times, const std::vector<double>& values,
                    bool from_high, double low, double high, double far, double settle) {
  if (times.empty() || times.size() != values.size())
    throw std::invalid_argument("a pulse needs one value for each of its sample times");
  if (!(high > low))
    throw std::invalid_argument("a pulse's swing is empty");
  for (std::size_t k = 0; k < times.size(); ++k) {
    if (!std::isfinite(times[k]) || !std::isfinite(values[k]))
      throw std::invalid_argument("a pulse sample is not finite");
    if (k > 0 && !(times[k] > times[k - 1]))
      throw std::invalid_argument("pulse sample times do not rise");
  }

  // Depth counts toward the other rail only, so that an overshoot past the starting rail is
  // no peak
  const double rail = from_high ? high : low;
  const double swing = high - low;
  auto depth = [&](double value) { return (from_high ? rail - value : value - rail) / swing; };
  PulsePeak peak;
  peak.value = values.front();
  peak.time = times.front();
  for (std::size_t k = 1; k < values.size(); ++k)
    if (depth(values[k]) > depth(peak.value)) {
      peak.value = values[k];
      peak.time = times[k];
    }
  peak.depth = depth(peak.value);
  peak.passes = from_high ? peak.value <= far : peak.value >= far;
  peak.returned = std::fabs(values.back() - rail) <= settle * swing;
  return peak;
}

double pulseLoadLimit(const std::vector<double>& loads, double max_capacitance) {
  double least = max_capacitance;
  for (double load : loads) {
    if (!(load > 0))
      throw std::invalid_argument("a kept pulse's greatest load is not above 0 F");
    least = std::min(least, load);
  }
  return least < max_capacitance ? least : 0.0;
}

// ---------------------------------------------------------------------------
// Probes
// ---------------------------------------------------------------------------

std::vector<std::size_t> withinTie(const std::vector<double>& values, const Margin& tie) {
  const double top = values.at(greatest(values));
  const double margin = std::max(tie.share * std::fabs(top), tie.floor);
  std::vector<std::size_t> tied;
  for (std::size_t k = 0; k < values.size(); ++k)
    if (values[k] >= top - margin)
      tied.push_back(k);
  return tied;
}

ProbeChoice chooseCandidates(const std::vector<std::vector<ProbeFigures>>& figures, double drop,
                             const Margin& tie) {
  if (figures.empty())
    throw std::invalid_argument("no candidate to choose from");
  const std::size_t probes = figures.front().size();
  for (const auto& row : figures)
    if (row.size() != probes || probes == 0)
      throw std::invalid_argument("every candidate needs a figure at every probe");

  // The slowest of every probe, delays before slews
  std::set<std::size_t> tabled;
  for (bool delay : {true, false})
    for (std::size_t p = 0; p < probes; ++p) {
      std::vector<double> values;
      for (const auto& row : figures)
        values.push_back(delay ? row[p].delay : row[p].slew);
      const std::vector<std::size_t> tied = withinTie(values, tie);
      if (std::none_of(tied.begin(), tied.end(), [&](std::size_t c) { return tabled.count(c); }))
        tabled.insert(greatest(values));
    }

  // Survivors
  std::vector<bool> kept(figures.size(), false);
  for (std::size_t p = 0; p < probes; ++p) {
    std::vector<double> delays, slews;
    for (const auto& row : figures) {
      delays.push_back(row[p].delay);
      slews.push_back(row[p].slew);
    }
    const std::size_t slowest_delay = greatest(delays);
    const std::size_t slowest_slew = greatest(slews);

    const double delay_floor = figures[slowest_delay][p].delay -
                               drop * std::fabs(figures[slowest_delay][p].delay);
    const double slew_floor = figures[slowest_slew][p].slew -
                              drop * std::fabs(figures[slowest_slew][p].slew);
    for (std::size_t c = 0; c < figures.size(); ++c)
      if (figures[c][p].delay >= delay_floor || figures[c][p].slew >= slew_floor)
        kept[c] = true;
  }

  ProbeChoice choice;
  choice.tabled.assign(tabled.begin(), tabled.end());
  for (std::size_t c = 0; c < figures.size(); ++c)
    if (kept[c])
      choice.survivors.push_back(c);
  return choice;
}

std::vector<std::pair<double, double>> diagonalCentres(const std::vector<double>& axis_1,
                                                       const std::vector<double>& axis_2) {
  if (axis_1.size() < 2 || axis_2.size() < 2)
    throw std::invalid_argument("a grid needs two points on each axis for a cell");
  const std::size_t rows = axis_1.size() - 1;
  const std::size_t columns = axis_2.size() - 1;
  std::set<std::pair<std::size_t, std::size_t>> cells;
  for (std::size_t i = 0; i < rows; ++i) {
    const std::size_t j = rows == 1 ? 0 : (i * (columns - 1) + (rows - 1) / 2) / (rows - 1);
    cells.insert({i, j});
    cells.insert({i, columns - 1 - j});
  }
  std::vector<std::pair<double, double>> centres;
  for (auto [i, j] : cells)
    centres.emplace_back(0.5 * (axis_1[i] + axis_1[i + 1]), 0.5 * (axis_2[j] + axis_2[j + 1]));
  return centres;
}

std::vector<std::pair<double, double>> cellCentres(const std::vector<double>& axis_1,
                                                   const std::vector<double>& axis_2) {
  std::vector<std::pair<double, double>> centres;
  for (std::size_t i = 0; i + 1 < axis_1.size(); ++i)
    for (std::size_t j = 0; j + 1 < axis_2.size(); ++j)
      centres.emplace_back(0.5 * (axis_1[i] + axis_1[i + 1]), 0.5 * (axis_2[j] + axis_2[j + 1]));
  return centres;
}

std::vector<std::size_t> promotions(const std::vector<double>& axis_1,
                                    const std::vector<double>& axis_2,
                                    const Eigen::MatrixXd& delay, const Eigen::MatrixXd& slew,
                                    const std::vector<std::pair<double, double>>& points,
                                    const std::vector<std::size_t>& waiting,
                                    const CandidateFigures& figures, double share, double floor) {
  auto over = [&](double value, double table) {
    return value - table > std::max(share * std::fabs(value), floor);
  };
  std::vector<std::size_t> promoted;
  for (std::size_t candidate : waiting)
    for (auto [x_1, x_2] : points) {
      const ProbeFigures found = figures(candidate, x_1, x_2);
      if (over(found.delay, interpolate(axis_1, axis_2, delay, x_1, x_2)) ||
          over(found.slew, interpolate(axis_1, axis_2, slew, x_1, x_2))) {
        promoted.push_back(candidate);
        break;
      }
    }
  return promoted;
}

// ---------------------------------------------------------------------------
// Grids
// ---------------------------------------------------------------------------

std::vector<double> totalLoadIndex(const std::vector<double>& loads, double pin) {
  if (!(pin >= 0))
    throw std::invalid_argument("a pin capacitance below 0 F");
  std::vector<double> index;
  for (double load : loads)
    index.push_back(load + pin);
  return index;
}

std::vector<double> geometricAxis(double first, double last, int count) {
  if (count < 2 || !(first > 0) || !(last > first))
    throw std::invalid_argument("a geometric axis needs two points or more rising from above 0");
  std::vector<double> axis(static_cast<std::size_t>(count));
  const double ratio = std::pow(last / first, 1.0 / (count - 1));
  for (int k = 0; k < count; ++k)
    axis[static_cast<std::size_t>(k)] = first * std::pow(ratio, k);
  axis.back() = last;
  return axis;
}

std::vector<std::pair<std::size_t, std::size_t>> probeIndexes(std::size_t count_1,
                                                              std::size_t count_2) {
  if (count_1 < 2 || count_2 < 2)
    throw std::invalid_argument("probes need two points on each axis");
  const std::size_t last_1 = count_1 - 1;
  const std::size_t last_2 = count_2 - 1;
  return {{0, 0}, {0, last_2}, {last_1, 0}, {last_1, last_2}, {last_1 / 2, last_2 / 2}};
}

std::vector<std::pair<double, double>> validationPoints(const std::vector<double>& axis_1,
                                                        const std::vector<double>& axis_2) {
  const std::size_t intervals = std::min(axis_1.size(), axis_2.size());
  if (intervals < 2)
    throw std::invalid_argument("validation needs two points on each axis");
  std::vector<std::pair<double, double>> points;
  for (std::size_t k = 0; k + 1 < intervals; ++k)
    for (double share : {1.0 / 3.0, 2.0 / 3.0})
      points.emplace_back(axis_1[k] + share * (axis_1[k + 1] - axis_1[k]),
                          axis_2[k] + share * (axis_2[k + 1] - axis_2[k]));
  return points;
}

std::vector<std::vector<std::size_t>> slewWaves(const std::vector<double>& slews) {
  std::map<double, std::vector<std::size_t>> groups;
  for (std::size_t k = 0; k < slews.size(); ++k) {
    if (!std::isfinite(slews[k]))
      throw std::invalid_argument("slew " + std::to_string(k) + " of a wave is not finite");
    groups[slews[k]].push_back(k);
  }
  std::vector<std::vector<std::size_t>> waves;
  for (auto& [slew, members] : groups)
    waves.push_back(std::move(members));
  return waves;
}

double slewFloor(const std::vector<MeasuredSlew>& points, double slew, double load) {
  if (!std::isfinite(slew) || !std::isfinite(load))
    throw std::invalid_argument("the slew floor needs a finite slew and load");
  double floor = 0;
  for (const MeasuredSlew& point : points) {
    if (!std::isfinite(point.value))
      throw std::invalid_argument("a measured slew is not finite");
    if (point.slew > slew || point.load > load || (point.slew == slew && point.load == load))
      continue;
    floor = std::max(floor, point.value);
  }
  return floor;
}

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

std::vector<std::size_t> shortestByKey(const std::vector<std::string>& keys,
                                       const std::vector<double>& delays) {
  if (keys.size() != delays.size())
    throw std::invalid_argument("driver states and delays differ in count");
  std::vector<std::string> order;
  std::map<std::string, std::size_t> shortest;
  for (std::size_t k = 0; k < keys.size(); ++k) {
    if (!std::isfinite(delays[k]))
      throw std::invalid_argument("delay of candidate " + std::to_string(k) + " is not finite");
    const auto [entry, fresh] = shortest.emplace(keys[k], k);
    if (fresh)
      order.push_back(keys[k]);
    else if (delays[k] < delays[entry->second])
      entry->second = k;
  }
  std::vector<std::size_t> picks;
  for (const std::string& key : order)
    picks.push_back(shortest.at(key));
  return picks;
}

double nextBracketLoad(const std::vector<double>& loads, const std::vector<double>& slews,
                       double limit, double first) {
  if (loads.size() != slews.size())
    throw std::invalid_argument("bracket search: loads and slews differ in count");
  if (loads.empty())
    return first;
  const double last = loads.back();
  if (loads.size() == 1)
    return 16 * last;
  const double rise = slews.back() - slews[slews.size() - 2];
  const double run = last - loads[loads.size() - 2];
  double next = 16 * last;
  if (rise > 0 && run > 0)
    next = 1.2 * (last + (limit - slews.back()) * run / rise);
  return std::clamp(next, 1.1 * last, 16 * last);
}

double Bracket::next() const {
  if (!(low < high))
    throw std::logic_error("bisection needs a load under the limit and a greater one over it");
  return 0.5 * (low + high);
}

void Bracket::update(double load, double excess) {
  (excess < 0 ? low : high) = load;
}

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

CellSplit decideSplit(const GridCell& cell, double centre_miss, double edge_miss_1,
                      double load_miss) {
  CellSplit split;
  split.cell = cell;
  split.axis_1 = edge_miss_1 > 1;
  split.axis_2 = load_miss > 1;
  if (centre_miss > 1 && !split.axis_1 && !split.axis_2)
    split.axis_1 = split.axis_2 = true;
  return split;
}

Insertions chooseInsertions(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                            const std::vector<CellSplit>& splits, Room room) {
  std::set<double> add_1, add_2;
  for (const CellSplit& split : splits) {
    const GridCell& cell = split.cell;
    if (cell.i + 1 >= axis_1.size() || cell.j + 1 >= axis_2.size())
      throw std::invalid_argument("a split cell lies outside the grid");
    const double middle_1 = 0.5 * (axis_1[cell.i] + axis_1[cell.i + 1]);
    const double middle_2 = 0.5 * (axis_2[cell.j] + axis_2[cell.j + 1]);
    const bool room_1 = add_1.count(middle_1) || add_1.size() < room.axis_1;
    const bool room_2 = add_2.count(middle_2) || add_2.size() < room.axis_2;
    bool split_1 = split.axis_1;
    bool split_2 = split.axis_2;
    if (split_1 && room.full_1)
      split_2 = true;
    if (split_2 && room.full_2)
      split_1 = true;
    if (split_1 && room_1)
      add_1.insert(middle_1);
    if (split_2 && room_2)
      add_2.insert(middle_2);
  }
  return {std::vector<double>(add_1.begin(), add_1.end()),
          std::vector<double>(add_2.begin(), add_2.end())};
}

std::size_t roundRoom(std::size_t size, std::size_t limit, int rounds_left) {
  if (size >= limit || rounds_left < 1)
    return 0;
  const std::size_t left = limit - size;
  const std::size_t rounds = static_cast<std::size_t>(rounds_left);
  return (left + rounds - 1) / rounds;
}

void insertPoints(std::vector<double>& axis, const std::vector<double>& values) {
  std::set<double> merged(axis.begin(), axis.end());
  merged.insert(values.begin(), values.end());
  axis.assign(merged.begin(), merged.end());
}

}  // namespace degray::arcs
