// ---------------------------------------------------------------------------
// work.h     internal state and stages of the cell method
// ---------------------------------------------------------------------------

#pragma once

#include <algorithm>
#include <array>
#include <cmath>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "arcs/characterise.h"
#include "arcs/function.h"
#include "arcs/refine.h"

namespace degray::arcs {

using spice::Probe;
using spice::RunRequest;
using spice::RunResult;

namespace detail {

inline std::string picoseconds(double seconds) {
  std::ostringstream text;
  text.precision(4);
  text << seconds * 1e12 << " ps";
  return text.str();
}

}  // namespace detail

// ---------------------------------------------------------------------------
// Internal state
// ---------------------------------------------------------------------------

// Delay and slew against load at the first slew, from the maximum capacitance search.
struct CellCharacteriser::Scout {
  std::vector<double> loads;
  std::vector<double> delays;
  std::vector<double> slews;

  void add(double load, double delay, double slew) {
    auto at = std::lower_bound(loads.begin(), loads.end(), load);
    std::size_t k = static_cast<std::size_t>(at - loads.begin());
    if (at != loads.end() && *at == load)
      return;
    loads.insert(loads.begin() + static_cast<long>(k), load);
    delays.insert(delays.begin() + static_cast<long>(k), delay);
    slews.insert(slews.begin() + static_cast<long>(k), slew);
  }
};

// What a run expects, for its largest step, its window and its chunk. The defaults serve the
// first run of the maximum capacitance search, which has no neighbour. Its step slew is half the
// fastest output slew of the sample cells at 0.5 fF, so that its step keeps the rule, and its
// chunk slew gives the least chunk.
struct Expectation {
  double step_slew = 4e-12;
  double window_slew = 50e-12;
  double window_delay = 50e-12;
  double chunk_slew = 10e-12;
};

struct CellCharacteriser::Plan {
  enum class Kind { Transition, Capacitance, OutputCapacitance };

  Kind kind = Kind::Transition;
  Candidate candidate;               // Capacitance: input, input_edge and side only;
                                     // OutputCapacitance: output, input_edge and side
  double slew = 0;
  double load = 0;
  double step = 0;                   // s, a largest step that overrides the rule when above 0
  std::optional<spice::Tolerances> tolerances;   // none: the settings'
  Expectation expect;
};

struct CellCharacteriser::Table {
  std::string input;
  std::string output;
  ArcType type = ArcType::Combinational;
  Edge edge = Edge::Rise;
  std::vector<Candidate> candidates;
  std::vector<std::size_t> tabled;
  std::vector<std::size_t> survivors;
  std::vector<double> slews;
  std::vector<double> loads;
  std::vector<std::pair<double, double>> validation;
  double load_limit = 0;             // F, a kept pulse's greatest load; 0 for none
  Eigen::MatrixXd delay;
  Eigen::MatrixXd slew;
  TableReport report;

  using Key = std::tuple<std::size_t, double, double, double>;
  std::map<Key, ProbeFigures> figures;
  std::map<Key, Plan> runs;          // the plan of each figure, with its final largest step

  bool failed() const { return !report.failures.empty(); }
  const ProbeFigures* at(std::size_t candidate, double slew_at, double load_at,
                         double scale = 1) const {
    auto found = figures.find({candidate, slew_at, load_at, scale});
    return found == figures.end() ? nullptr : &found->second;
  }
};

// ---------------------------------------------------------------------------
// Work on one cell
// ---------------------------------------------------------------------------

class CellCharacteriser::Work {
public:
  Work(CellCharacteriser& owner, const Subject& subject)
      : owner_(owner), subject_(subject), cell_(subject.name), netlist_(subject.netlist) {}

  CellReport run();
  StudyReport study(const StudyArc& arc, const std::vector<StudyTrial>& trials);

private:
  struct Point {
    std::size_t table;
    std::size_t candidate;
    double slew;
    double load;
    double scale;    // 1, or 0.5 for a step test's run at half the step
  };

  // setup
  void prepare();
  void addTables(const std::string& input, const std::string& output, ArcType type,
                 const std::vector<Candidate>& candidates);
  std::string writeDeck();

  // runs
  RunRequest request(const Plan& plan) const;
  spice::RestRule restRule(const Plan& plan, double after) const;
  double ramp(double slew, Edge edge) const;
  Expectation expectFromScout(const std::string& output, Edge edge, double slew,
                              double load) const;
  double measuredFloor(const Table& table, std::size_t candidate, double slew,
                       double load) const;
  std::vector<RunResult> simulate(const std::vector<RunRequest>& requests,
                                  const std::vector<Plan>& plans,
                                  const std::string& attempt = "first");
  using Ran = std::vector<std::pair<Point, RunResult>>;
  Ran measure(const std::vector<Point>& points);
  Ran runPlans(const std::vector<Point>& wanted, std::vector<Plan> plans);
  void measureBySlew(const std::vector<Point>& points);
  void stage(const std::string& name);

  // steps of the method
  struct Search;
  std::vector<Search> findMaxCapacitance(std::vector<Search> searches);
  std::vector<Search> firstSearches() const;
  std::vector<Search> overLimit();
  std::vector<Search> stateSearches();
  void checkPulses();
  RunRequest pulseRequest(const Plan& plan) const;
  struct Sampled;
  std::vector<Sampled> runSampled(std::vector<Plan> plans);
  std::vector<std::string> swept(const std::string& pin) const;
  void probe();
  void fillGrid(Table& table, std::vector<Point>& points);
  std::array<double, 2> greatestAt(const Table& table, double slew, double load) const;
  Reference reference(const Table& table) const;
  std::vector<std::size_t> cornerSetters(const Table& table, double slew, double load) const;
  void computeMaximum(Table& table);
  void refine();
  std::vector<std::pair<double, double>> promotionCentres(const Table& table) const;
  void promote();
  void validate();
  void checkMaxCapacitance();
  void stepTest();
  void pinCapacitance();
  void outputCapacitance();
  void assemble();

  // A failed run runs again in a longer window with the same chunk. The inner node of a stack
  // of two transistors drifts by about 50 mV for each e-fold of time after its edge, so it comes
  // to rest only once the chunk is short against that time, which a longer chunk would delay.
  void widenPulse(Expectation& expect, int times) const {
    const double factor = std::pow(owner_.settings_.pulse_widening, times);
    expect.window_delay *= factor;
    expect.window_slew *= factor;
  }

  void widen(Expectation& expect, int times) const {
    const double factor = std::pow(owner_.settings_.window_widening, times);
    expect.window_delay *= factor;
    expect.window_slew *= factor;
  }

  double bound(double reference) const {
    return std::max(owner_.settings_.bound_share * std::fabs(reference),
                    owner_.settings_.bound_floor);
  }

  CellCharacteriser& owner_;
  Subject subject_;
  std::string cell_;
  std::string netlist_;
  std::string deck_;
  liberty::CellFunction function_;
  std::vector<std::string> inputs_;
  std::vector<std::string> outputs_;
  std::map<std::string, ExpressionPtr> expressions_;
  std::map<std::string, ExpressionPtr> three_states_;
  std::map<std::string, double> output_capacitance_;              // three-state outputs
  std::map<std::pair<std::string, Edge>, Scout> scouts_;
  std::map<std::string, double> max_capacitance_;
  std::vector<Table> tables_;
  std::map<std::string, std::pair<double, double>> capacitance_;  // rise, fall
  CellReport report_;
  spice::PoolCounts counts_;
  spice::PoolCounts last_counts_;
  std::string last_stage_;
  std::string purpose_;
};

// One search for the load at which a candidate's output slew reaches the limit.
struct CellCharacteriser::Work::Search {
  std::string output;
  Edge edge = Edge::Rise;
  Candidate candidate;
  std::vector<double> loads;
  std::vector<double> slews;
  Bracket bracket;
  bool bracketed = false;
  int steps = 0;
  int widenings = 0;                 // of the window of the run after a failed one
  bool done = false;
  std::string failure;
};

}  // namespace degray::arcs
