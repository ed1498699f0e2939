// ---------------------------------------------------------------------------
// search.h     candidates, probes, grids and refinement of the arc search
// ---------------------------------------------------------------------------

#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "arcs/function.h"
#include "spice/measure.h"
#include "spice/run.h"

namespace degray::arcs {

using spice::Edge;

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

// A combinational arc moves a driven output. A three-state enable takes the output from high
// impedance to a rail, and a disable lets it go.
enum class ArcType { Combinational, Enable, Disable };

// Liberty's timing_type: combinational, three_state_enable, three_state_disable.
const char* timingTypeName(ArcType type);

// One input edge under one assignment of the other inputs that toggles the output. The output
// edge of an enable is the rail it goes to (Z1 rise, Z0 fall), and that of a disable the rail
// it leaves (0Z rise, 1Z fall), as Liberty's cell_rise and cell_fall hold them. A pulse leaves
// its rail and comes back to it, and its output edge is the edge of its return.
struct Candidate {
  std::string input;
  std::string output;
  ArcType type = ArcType::Combinational;
  Edge input_edge = Edge::Rise;
  Edge output_edge = Edge::Rise;
  std::map<std::string, bool> side;
  bool pulse = false;

  std::string label() const;
};

// Every assignment of the inputs other than INPUT, in binary order of INPUTS, the first most
// significant. Throws when INPUT is not one of them, or too many others remain.
std::vector<std::map<std::string, bool>> sideStates(const std::vector<std::string>& inputs,
                                                    const std::string& input);

// Every candidate of the arc INPUT to OUTPUT, input rise first, side states in binary order
// of INPUTS (first input most significant). An input that can't toggle the output gives none.
// With THREE_STATE, only side states that keep the output enabled on both sides of the edge.
std::vector<Candidate> enumerateCandidates(const Expression& function,
                                           const std::vector<std::string>& inputs,
                                           const std::string& input, const std::string& output,
                                           const Expression* three_state = nullptr);

// Every enable or disable candidate of INPUT on OUTPUT, whose three_state expression is
// THREE_STATE: edges of INPUT that enable (or disable) the output under a side state.
std::vector<Candidate> enumerateThreeState(const Expression& function,
                                           const Expression& three_state,
                                           const std::vector<std::string>& inputs,
                                           const std::string& input, const std::string& output,
                                           ArcType type);

// positive_unate when every candidate gives the input's edge at the output, negative_unate
// when every one gives the other edge, non_unate otherwise, and always when one is a pulse,
// which gives both edges. Throws on an empty list.
std::string senseOf(const std::vector<Candidate>& candidates);

// Sense of a three-state arc, from what INPUT does to the enable: the three_state_enable arc
// takes the enable function's unateness in INPUT (the negation of THREE_STATE), and the
// three_state_disable arc takes THREE_STATE's own. Throws when THREE_STATE is independent of
// INPUT or TYPE is combinational.
std::string threeStateSense(const ExpressionPtr& three_state, const std::string& input,
                            ArcType type);

// ---------------------------------------------------------------------------
// Pulses
// ---------------------------------------------------------------------------

// A pulse's farthest excursion from the rail where it started, from output samples.
struct PulsePeak {
  double value = 0;          // V
  double time = 0;           // s
  double depth = 0;          // share of the swing away from the starting rail
  bool passes = false;       // reached FAR, the slew threshold of its return edge
  bool returned = false;     // last sample within the settling share of its rail
};

// COUNT samples of NODE from START, evenly spaced, the last one a step short of STOP. Each is a
// hold probe allowed twice the swing from RAIL, which never fails, so it gives the bare value.
std::vector<spice::Probe> pulseSamples(const std::string& node, double start, double stop,
                                       int count, double rail, double low, double high);

// Samples VALUES at TIMES of an output that starts high when FROM_HIGH, on a swing from LOW to
// HIGH. FAR is the level the pulse must reach, SETTLE the share of the swing within which the
// last sample must lie. Throws std::invalid_argument on an empty, unequal or unordered set.
PulsePeak pulsePeak(const std::vector<double>& times, const std::vector<double>& values,
                    bool from_high, double low, double high, double far, double settle);

// The end of a table's load axis from the greatest loads of its kept pulses: the least of them
// when it lies under MAX_CAPACITANCE, and 0, for none, otherwise. Throws on a load not above 0.
double pulseLoadLimit(const std::vector<double>& loads, double max_capacitance);

// ---------------------------------------------------------------------------
// Probes
// ---------------------------------------------------------------------------

// figures[c][p] holds candidate c's delay and slew at probe point p.
struct ProbeFigures {
  double delay = 0;
  double slew = 0;
};

struct ProbeChoice {
  std::vector<std::size_t> tabled;     // slowest in delay or slew at one probe at least
  std::vector<std::size_t> survivors;  // within the drop share of the slowest somewhere
};

// A margin of a share of a figure or a floor, whichever is larger.
struct Margin {
  double share = 0;
  double floor = 0;            // s
};

// A candidate more than DROP (0.03) below the slowest in delay and in slew at every probe is
// dropped. The slowest at each probe gets a full table. Candidates within TIE of the slowest
// count as slowest alike: the probes' delays are taken first, then their slews, and a probe
// whose slowest already holds a full table adds none.
ProbeChoice chooseCandidates(const std::vector<std::vector<ProbeFigures>>& figures, double drop,
                             const Margin& tie = {});

// Indexes of the values within TIE of the greatest, in order. Throws std::invalid_argument on
// an empty list.
std::vector<std::size_t> withinTie(const std::vector<double>& values, const Margin& tie);

// The centres of the cells on a grid's two diagonals, where a cheaper promotion weighs the
// candidates without a full table. Cell (i, j) lies on a diagonal when j is i, or the last cell
// less i, each scaled to the other axis's count of cells.
std::vector<std::pair<double, double>> diagonalCentres(const std::vector<double>& axis_1,
                                                       const std::vector<double>& axis_2);

// Figures of candidate C at a point that has been simulated.
using CandidateFigures = std::function<ProbeFigures(std::size_t candidate, double x_1, double x_2)>;

// The centres of a grid's cells, where candidates without a full table are weighed.
std::vector<std::pair<double, double>> cellCentres(const std::vector<double>& axis_1,
                                                   const std::vector<double>& axis_2);

// Candidates of WAITING that lie above the table (DELAY and SLEW on the grid) by more than the
// bound (SHARE of the value or FLOOR, whichever is larger) at one of POINTS at least.
std::vector<std::size_t> promotions(const std::vector<double>& axis_1,
                                    const std::vector<double>& axis_2,
                                    const Eigen::MatrixXd& delay, const Eigen::MatrixXd& slew,
                                    const std::vector<std::pair<double, double>>& points,
                                    const std::vector<std::size_t>& waiting,
                                    const CandidateFigures& figures, double share, double floor);

// ---------------------------------------------------------------------------
// Grids
// ---------------------------------------------------------------------------

// The load index of an output that carries a capacitance is the total net capacitance, as
// OpenSTA adds the pin's own to its net: each simulated external LOADS value plus PIN.
std::vector<double> totalLoadIndex(const std::vector<double>& loads, double pin);

// COUNT points from FIRST to LAST in equal ratios.
std::vector<double> geometricAxis(double first, double last, int count);

// The four corners and the middle point of a grid, as (index_1, index_2) pairs.
std::vector<std::pair<std::size_t, std::size_t>> probeIndexes(std::size_t count_1,
                                                              std::size_t count_2);

// Two points inside every diagonal interval of the base grid, at a third and two thirds
// of the interval on both axes; the last interval included.
std::vector<std::pair<double, double>> validationPoints(const std::vector<double>& axis_1,
                                                        const std::vector<double>& axis_2);

// Indexes of SLEWS grouped by value, lowest slew first, each group in its given order. Whole
// grids run one group after another, so that a point has its lower slews measured before it.
std::vector<std::vector<std::size_t>> slewWaves(const std::vector<double>& slews);

// Output slew measured at an input slew and load.
struct MeasuredSlew {
  double slew = 0;
  double load = 0;
  double value = 0;
};

// The greatest output slew of POINTS at no greater input slew and no greater load than the
// point (SLEW, LOAD), the point itself left out; 0 when none is there. Output slew grows with
// input slew and load, so this is a floor for the point's own slew.
double slewFloor(const std::vector<MeasuredSlew>& points, double slew, double load);

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

// For each distinct key of KEYS, the index of the shortest of DELAYS among its members, the
// first of equal ones, in the order in which the keys first appear. Throws when the two lists
// differ in length or a delay is not finite.
std::vector<std::size_t> shortestByKey(const std::vector<std::string>& keys,
                                       const std::vector<double>& delays);

// Next load of the bracket search for the load at which the slew reaches LIMIT: FIRST,
// then 16 times it, then 1.2 times the load that a line through the last two points
// predicts, kept within 1.1 and 16 times the last load.
double nextBracketLoad(const std::vector<double>& loads, const std::vector<double>& slews,
                       double limit, double first);

// Bisection on excess = slew - limit, between a load below the limit and one at or above it.
struct Bracket {
  double low = 0;
  double high = 0;

  double next() const;
  void update(double load, double excess);
};

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

// Grid cell (i, j) spans axis_1[i..i+1] and axis_2[j..j+1].
struct GridCell {
  std::size_t i = 0;
  std::size_t j = 0;
  bool operator<(const GridCell& other) const {
    return i < other.i || (i == other.i && j < other.j);
  }
};

// The axes along which a cell is split. Misses are over half the bound, so 1 is the limit.
// The slew axis is split when a midpoint of the cell's slew edges misses, the load axis when the
// load share of the centre's error misses, and both when only the centre misses.
struct CellSplit {
  GridCell cell;
  bool axis_1 = false;
  bool axis_2 = false;
};

CellSplit decideSplit(const GridCell& cell, double centre_miss, double edge_miss_1,
                      double load_miss);

// Midpoints to add to each axis for the splits, worst first. An axis takes at most its room of
// new points in the round. A split whose axis is full, at its point limit, goes to the other
// axis; one whose axis has only used up this round's room waits for the next round.
struct Insertions {
  std::vector<double> axis_1;
  std::vector<double> axis_2;
};

struct Room {
  std::size_t axis_1 = 0;
  std::size_t axis_2 = 0;
  bool full_1 = false;
  bool full_2 = false;
};

Insertions chooseInsertions(const std::vector<double>& axis_1, const std::vector<double>& axis_2,
                            const std::vector<CellSplit>& splits, Room room);

// Points that an axis may gain in one round: its remaining room shared evenly over the rounds
// left, rounded up.
std::size_t roundRoom(std::size_t size, std::size_t limit, int rounds_left);

// Inserts VALUES into AXIS, keeping it sorted and free of duplicates.
void insertPoints(std::vector<double>& axis, const std::vector<double>& values);

}  // namespace degray::arcs
