// ---------------------------------------------------------------------------
// characterise.cpp     worst-arc search and tables of one cell
// ---------------------------------------------------------------------------

#include "arcs/characterise.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "arcs/function.h"
#include "arcs/refine.h"
#include "arcs/table.h"
#include "liberty/reader.h"
#include "spice/deck.h"

namespace degray::arcs {

namespace fs = std::filesystem;
using spice::Probe;
using spice::RunRequest;
using spice::RunResult;

namespace {

std::string picoseconds(double seconds) {
  std::ostringstream text;
  text.precision(4);
  text << seconds * 1e12 << " ps";
  return text.str();
}

// Linear in load between measured points, extended along the end intervals.
double alongLoad(const std::vector<double>& loads, const std::vector<double>& values, double load) {
  if (loads.size() == 1)
    return values.front();
  std::size_t k = interval(loads, load);
  double share = (load - loads[k]) / (loads[k + 1] - loads[k]);
  return values[k] + share * (values[k + 1] - values[k]);
}

}  // namespace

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

// What a run expects, for its largest step and its window. The defaults serve the first run of
// the maximum capacitance search, which has no neighbour. Its slew is half the fastest output
// slew of the sample cells at 0.5 fF, so that its step keeps the rule.
struct Expectation {
  double step_slew = 4e-12;
  double window_slew = 50e-12;
  double window_delay = 50e-12;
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
  double ramp(double slew, Edge edge) const;
  Expectation expectFromScout(const std::string& output, Edge edge, double slew,
                              double load) const;
  double measuredFloor(const Table& table, std::size_t candidate, double slew,
                       double load) const;
  std::vector<RunResult> simulate(const std::vector<RunRequest>& requests);
  using Ran = std::vector<std::pair<Point, RunResult>>;
  Ran measure(const std::vector<Point>& points);
  Ran runPlans(const std::vector<Point>& wanted, std::vector<Plan> plans);
  void measureBySlew(const std::vector<Point>& points);
  void stage(const std::string& name);

  // steps of the method
  struct Search;
  void findMaxCapacitance(std::vector<Search> searches);
  std::vector<Search> firstSearches() const;
  std::vector<Search> overLimit();
  void probe();
  void fillGrid(Table& table, std::vector<Point>& points);
  std::array<double, 2> greatestAt(const Table& table, double slew, double load) const;
  Reference reference(const Table& table) const;
  void computeMaximum(Table& table);
  void refine();
  void promote();
  void validate();
  void checkMaxCapacitance();
  void stepTest();
  void pinCapacitance();
  void outputCapacitance();
  void assemble();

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
};

// ---------------------------------------------------------------------------
// Setup
// ---------------------------------------------------------------------------

void CellCharacteriser::Work::prepare() {
  function_ = subject_.function.pins.empty()
                  ? liberty::readCellFunction(owner_.corner_.file, cell_)
                  : subject_.function;
  for (const liberty::PinFunction& pin : function_.pins) {
    if (pin.direction == "input") {
      inputs_.push_back(pin.name);
    } else if (pin.direction == "output") {
      if (pin.function.empty())
        throw std::runtime_error(cell_ + ": output " + pin.name + " has no function");
      outputs_.push_back(pin.name);
      expressions_[pin.name] = Expression::parse(pin.function);
      if (!pin.three_state.empty())
        three_states_[pin.name] = Expression::parse(pin.three_state);
    } else {
      throw std::runtime_error(cell_ + ": pin " + pin.name + " is " + pin.direction +
                               ", which this release does not characterise");
    }
  }

  for (const std::string& output : outputs_) {
    const auto three_state = three_states_.find(output);
    const Expression* released =
        three_state == three_states_.end() ? nullptr : three_state->second.get();
    for (const std::string& input : inputs_) {
      if (subject_.candidates) {
        for (ArcType type : {ArcType::Combinational, ArcType::Enable, ArcType::Disable})
          addTables(input, output, type, subject_.candidates(input, output, type));
        continue;
      }
      addTables(input, output, ArcType::Combinational,
                enumerateCandidates(*expressions_[output], inputs_, input, output, released));
      if (!released || !released->variables().count(input))
        continue;
      for (ArcType type : {ArcType::Enable, ArcType::Disable})
        addTables(input, output, type,
                  enumerateThreeState(*expressions_[output], *released, inputs_, input, output,
                                      type));
    }
  }
  if (tables_.empty())
    throw std::runtime_error(cell_ + " has no arc");
  deck_ = writeDeck();
}

// One table for each output edge that the candidates reach.
void CellCharacteriser::Work::addTables(const std::string& input, const std::string& output,
                                        ArcType type, const std::vector<Candidate>& candidates) {
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    Table table;
    table.input = input;
    table.output = output;
    table.type = type;
    table.edge = edge;
    for (const Candidate& candidate : candidates)
      if (candidate.output_edge == edge)
        table.candidates.push_back(candidate);
    if (table.candidates.empty())
      continue;
    table.report.input = input;
    table.report.output = output;
    table.report.type = type;
    table.report.output_edge = edge;
    table.report.candidates = table.candidates.size();
    tables_.push_back(std::move(table));
  }
}

std::string CellCharacteriser::Work::writeDeck() {
  const liberty::Kit& kit = owner_.kit_;
  spice::CellBench bench;
  bench.title = cell_ + " at " + owner_.corner_.name;
  bench.verb = "cells";
  bench.cell = cell_;
  bench.netlist = fs::absolute(netlist_).string();
  bench.model_file = kit.model_file;
  bench.model_section = kit.model_section;
  bench.options = owner_.settings_.options();
  bench.temperature = owner_.corner_.temperature;
  bench.ports = spice::subcircuitPorts(netlist_, cell_);
  bench.supplies = {{kit.power_pin, owner_.corner_.voltage},
                    {kit.nwell_pin, owner_.corner_.voltage},
                    {kit.ground_pin, 0.0},
                    {kit.pwell_pin, 0.0}};
  bench.inputs = inputs_;
  bench.outputs = outputs_;
  for (const auto& [output, expression] : three_states_)
    bench.pulls.push_back(output);
  for (const std::string& port : bench.ports) {
    bool known = bench.supplies.count(port) ||
                 std::count(inputs_.begin(), inputs_.end(), port) ||
                 std::count(outputs_.begin(), outputs_.end(), port);
    if (!known)
      throw std::runtime_error(netlist_ + ": port " + port + " of " + cell_ +
                               " is neither a supply nor a pin of the Liberty cell");
  }

  fs::create_directories(owner_.deck_folder_);
  const std::string file = owner_.deck_folder_ + "/" + cell_ + ".sp";
  std::ofstream stream(file);
  stream << spice::cellDeck(bench);
  if (!stream)
    throw std::runtime_error("can't write deck " + file);
  return fs::absolute(file).string();
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

double CellCharacteriser::Work::ramp(double slew, Edge edge) const {
  const liberty::Thresholds& t = owner_.corner_.thresholds;
  double span = edge == Edge::Rise ? t.upper_rise - t.lower_rise : t.upper_fall - t.lower_fall;
  return slew * owner_.corner_.slew_derate / span;
}

Expectation CellCharacteriser::Work::expectFromScout(const std::string& output, Edge edge,
                                                     double slew, double load) const {
  const Scout& scout = scouts_.at({output, edge});
  const double full = ramp(slew, edge);
  const double scout_slew = std::max(alongLoad(scout.loads, scout.slews, load), 1e-12);
  const double scout_delay = std::max(alongLoad(scout.loads, scout.delays, load), 1e-12);

  // A faster side state or a faster input can give a sharper output than the scout saw,
  // so the step takes a margin below it; the confirmation in measure() catches the rest.
  Expectation expect;
  expect.step_slew = 0.7 * scout_slew;
  expect.window_slew = 1.5 * scout_slew + 0.2 * full;
  expect.window_delay = scout_delay + 0.5 * full;
  return expect;
}

// The floor of a run's output slew from what CANDIDATE has measured so far (slewFloor). Step-test
// runs and validation points never count, so that the validation points steer nothing.
double CellCharacteriser::Work::measuredFloor(const Table& table, std::size_t candidate,
                                              double slew, double load) const {
  std::vector<MeasuredSlew> points;
  for (const auto& [key, figures] : table.figures) {
    const auto& [which, at_slew, at_load, scale] = key;
    if (which != candidate || scale != 1)
      continue;
    if (std::count(table.validation.begin(), table.validation.end(),
                   std::pair<double, double>{at_slew, at_load}))
      continue;
    points.push_back({at_slew, at_load, figures.slew});
  }
  return slewFloor(points, slew, load);
}

RunRequest CellCharacteriser::Work::request(const Plan& plan) const {
  const liberty::Corner& corner = owner_.corner_;
  const liberty::Thresholds& t = corner.thresholds;
  const Settings& settings = owner_.settings_;
  const double vdd = corner.voltage;
  const Candidate& candidate = plan.candidate;
  const double full = ramp(plan.slew, candidate.input_edge);
  const double start = settings.lead;
  auto level = [vdd](bool high) { return high ? vdd : 0.0; };

  RunRequest run;
  run.deck = deck_;
  run.options = plan.tolerances.value_or(settings.tolerances).text();
  run.max_step =
      plan.step > 0 ? plan.step : largestStep(settings.step_rule, full, plan.expect.step_slew);

  // sources
  for (const std::string& pin : inputs_) {
    const bool moving = plan.kind != Plan::Kind::OutputCapacitance && pin == candidate.input;
    if (moving) {
      const double from = level(candidate.input_edge == Edge::Fall);
      run.alters.push_back(
          spice::pwlAlter(pin, {{0, from}, {start, from}, {start + full, vdd - from}}));
    } else {
      const double flat = level(candidate.side.at(pin));
      run.alters.push_back(spice::pwlAlter(pin, {{0, flat}, {start, flat}}));
    }
  }

  // loads, pulls and keepers
  const bool enable = plan.kind == Plan::Kind::Transition && candidate.type == ArcType::Enable;
  const bool disable = plan.kind == Plan::Kind::Transition && candidate.type == ArcType::Disable;
  for (const std::string& pin : outputs_) {
    double load = settings.first_load;
    if (plan.kind == Plan::Kind::Transition && pin == candidate.output)
      load = plan.load;
    if (plan.kind == Plan::Kind::OutputCapacitance && pin == candidate.output)
      load = 0;
    run.alters.push_back(spice::loadAlter(pin, load));
    if (!three_states_.count(pin))
      continue;

    // A pull and a keeper hold their last alters in a loaded deck, so every run sets them.
    if (enable && pin == candidate.output) {
      for (std::string& alter : spice::enableStartAlters(
               pin, level(candidate.output_edge == Edge::Fall), start,
               settings.keeper_conductance))
        run.alters.push_back(std::move(alter));
      continue;
    }
    double ohms = spice::open_pull;
    std::vector<std::pair<double, double>> pull{{0, 0.0}, {start, 0.0}};
    if (disable && pin == candidate.output) {
      const double rail = level(candidate.output_edge == Edge::Rise);
      ohms = settings.pull_resistance;
      pull = {{0, rail}, {start, rail}};
    } else if (plan.kind == Plan::Kind::OutputCapacitance && pin == candidate.output) {
      const double from = level(candidate.input_edge == Edge::Fall);
      ohms = settings.drive_resistance;
      pull = {{0, from}, {start, from}, {start + full, vdd - from}};
    }
    run.alters.push_back(spice::pullAlter(pin, ohms));
    run.alters.push_back(spice::pullSourceAlter(pin, pull));
    run.alters.push_back(spice::keeperAlter(pin, {{0, 0.0}, {start, 0.0}}));
  }

  if (plan.kind == Plan::Kind::Capacitance) {
    run.stop = start + full + std::max(10e-12, 0.1 * full);
    run.probes.push_back(
        Probe::charge(spice::sourceName(candidate.input), start, start + full, 0.0, vdd));
    return run;
  }
  if (plan.kind == Plan::Kind::OutputCapacitance) {
    run.stop = start + full + std::max(10e-12, 0.1 * full);
    run.probes.push_back(
        Probe::charge(spice::pullSourceName(candidate.output), start, start + full, 0.0, vdd));
    return run;
  }

  const Edge in = candidate.input_edge;
  const Edge out = candidate.output_edge;
  const double in_share = in == Edge::Rise ? t.input_rise : t.input_fall;
  const std::string node_in = spice::nodeName(candidate.input);
  const std::string node_out = spice::nodeName(candidate.output);

  // A disable ends when the pull has moved the released output by its share of the swing.
  if (disable) {
    const double rc = settings.pull_resistance * (plan.load + output_capacitance_.at(
                                                                  candidate.output));
    run.stop = start + full + 3 * plan.expect.window_delay + 0.5 * rc + 50e-12;
    run.probes = disableProbes(node_in, in, node_out, out, start, corner, settings);
    return run;
  }

  const double out_share = out == Edge::Rise ? t.output_rise : t.output_fall;
  const double lower = out == Edge::Rise ? t.lower_rise : t.lower_fall;
  const double upper = out == Edge::Rise ? t.upper_rise : t.upper_fall;
  run.stop = start + full + 3 * plan.expect.window_delay + 4 * plan.expect.window_slew + 50e-12;
  run.probes.push_back(Probe::delay(node_in, in, in_share, node_out, out, out_share, 0.0, vdd));
  run.probes.push_back(Probe::slew(node_out, out, lower, upper, corner.slew_derate, 0.0, vdd));
  run.probes.push_back(Probe::settle(node_out, level(out == Edge::Rise), settings.settle_share,
                                     0.0, vdd));
  if (enable)
    run.probes.push_back(Probe::atRail(node_out, start, level(out == Edge::Fall),
                                       settings.rail_share, 0.0, vdd));
  return run;
}

// Runs through the pool, counted for this cell alone, since other cells share the pool.
std::vector<RunResult> CellCharacteriser::Work::simulate(const std::vector<RunRequest>& requests) {
  std::vector<RunResult> results = owner_.pool_.run(requests);
  for (const RunResult& result : results) {
    if (result.cached) {
      ++counts_.cached;
      continue;
    }
    ++counts_.simulated;
    counts_.failed += result.ok ? 0 : 1;
    counts_.seconds += result.seconds;
    if (result.load_seconds > 0) {
      ++counts_.loads;
      counts_.load_seconds += result.load_seconds;
    }
  }
  return results;
}

void CellCharacteriser::Work::stage(const std::string& name) {
  const spice::PoolCounts& now = counts_;
  if (!last_stage_.empty()) {
    StageCount count;
    count.stage = last_stage_;
    count.simulated = now.simulated - last_counts_.simulated;
    count.cached = now.cached - last_counts_.cached;
    count.failed = now.failed - last_counts_.failed;
    count.seconds = now.seconds - last_counts_.seconds;
    count.loads = now.loads - last_counts_.loads;
    count.load_seconds = now.load_seconds - last_counts_.load_seconds;
    report_.stages.push_back(count);
  }
  last_counts_ = now;
  last_stage_ = name;
}

// Runs every point not measured yet, each with the scout's expectation and its measured floor,
// and gives the points that it ran with their final runs.
CellCharacteriser::Work::Ran CellCharacteriser::Work::measure(const std::vector<Point>& points) {
  std::vector<Point> wanted;
  std::set<std::tuple<std::size_t, std::size_t, double, double, double>> seen;
  for (const Point& point : points) {
    Table& table = tables_[point.table];
    if (table.failed() || table.at(point.candidate, point.slew, point.load, point.scale))
      continue;
    if (seen.insert({point.table, point.candidate, point.slew, point.load, point.scale}).second)
      wanted.push_back(point);
  }
  if (wanted.empty())
    return {};

  std::vector<Plan> plans;
  for (const Point& point : wanted) {
    const Table& table = tables_[point.table];
    Plan plan;
    plan.candidate = table.candidates[point.candidate];
    plan.slew = point.slew;
    plan.load = point.load;
    plan.expect = expectFromScout(table.output, table.edge, point.slew, point.load);
    plan.expect.step_slew = std::max(
        plan.expect.step_slew,
        0.7 * measuredFloor(table, point.candidate, point.slew, point.load));
    plans.push_back(plan);
  }
  return runPlans(wanted, std::move(plans));
}

// Runs each plan for its point. A run whose measured slew asks for a shorter step than the rule
// gave it is run again with that slew expected; a plan with a step of its own keeps it.
CellCharacteriser::Work::Ran CellCharacteriser::Work::runPlans(const std::vector<Point>& wanted,
                                                                std::vector<Plan> plans) {
  std::vector<RunRequest> requests;
  for (const Plan& plan : plans)
    requests.push_back(request(plan));
  std::vector<RunResult> results = simulate(requests);

  // A run whose window proved too short, or that failed for another reason, is run again with
  // a wider window a fixed number of times before its failure stands. The wider plan is kept,
  // so that the step rule below reruns it with its own window.
  for (int widening = 1; widening <= owner_.settings_.window_widenings; ++widening) {
    std::vector<std::size_t> failed;
    std::vector<RunRequest> repeated;
    for (std::size_t k = 0; k < wanted.size(); ++k)
      if (!results[k].ok) {
        Plan wider = plans[k];
        widen(wider.expect, 1);
        plans[k] = wider;
        requests[k] = request(wider);
        failed.push_back(k);
        repeated.push_back(requests[k]);
      }
    if (failed.empty())
      break;
    std::vector<RunResult> retried = simulate(repeated);
    for (std::size_t r = 0; r < failed.size(); ++r) {
      results[failed[r]] = retried[r];
      ++tables_[wanted[failed[r]].table].report.window_reruns;
    }
  }

  std::vector<std::size_t> again;
  for (std::size_t k = 0; k < wanted.size(); ++k) {
    if (!results[k].ok || plans[k].candidate.type == ArcType::Disable)
      continue;
    const double full = ramp(plans[k].slew, plans[k].candidate.input_edge);
    const double rule = largestStep(owner_.settings_.step_rule, full, results[k].values[1]);
    if (plans[k].step == 0 && requests[k].max_step > rule * (1 + 1e-9)) {
      plans[k].expect.step_slew = results[k].values[1];
      requests[k] = request(plans[k]);
      again.push_back(k);
    }
  }
  if (!again.empty()) {
    std::vector<RunRequest> repeated;
    for (std::size_t k : again)
      repeated.push_back(requests[k]);
    std::vector<RunResult> second = simulate(repeated);
    for (std::size_t r = 0; r < again.size(); ++r) {
      results[again[r]] = second[r];
      ++tables_[wanted[again[r]].table].report.step_reruns;
    }
  }

  for (std::size_t k = 0; k < wanted.size(); ++k) {
    Table& table = tables_[wanted[k].table];
    if (!results[k].ok) {
      if (!table.failed())
        table.report.failures.push_back(table.candidates[wanted[k].candidate].label() +
                                        " at slew " + picoseconds(wanted[k].slew) + ", load " +
                                        std::to_string(wanted[k].load * 1e15) +
                                        " fF: " + results[k].error);
      continue;
    }
    // A disable has no output edge of its own, so its slew figure stays 0.
    const bool disable = table.type == ArcType::Disable;
    const Table::Key key{wanted[k].candidate, wanted[k].slew, wanted[k].load, wanted[k].scale};
    table.figures[key] = ProbeFigures{results[k].values[0], disable ? 0.0 : results[k].values[1]};
    plans[k].step = requests[k].max_step;
    table.runs[key] = plans[k];
  }

  Ran ran;
  for (std::size_t k = 0; k < wanted.size(); ++k)
    ran.emplace_back(wanted[k], results[k]);
  return ran;
}

// Runs the points one input slew at a time, lowest first, so that every point but those of
// the first slew has a measured floor for its step. Used where whole grids are filled.
void CellCharacteriser::Work::measureBySlew(const std::vector<Point>& points) {
  std::vector<double> slews;
  for (const Point& point : points)
    slews.push_back(point.slew);
  for (const std::vector<std::size_t>& members : slewWaves(slews)) {
    std::vector<Point> wave;
    for (std::size_t k : members)
      wave.push_back(points[k]);
    measure(wave);
  }
}

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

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

// The first candidate of each output edge starts the search.
std::vector<CellCharacteriser::Work::Search> CellCharacteriser::Work::firstSearches() const {
  std::vector<Search> searches;
  for (const std::string& output : outputs_)
    for (Edge edge : {Edge::Rise, Edge::Fall})
      for (const Table& table : tables_)
        if (table.output == output && table.edge == edge &&
            table.type == ArcType::Combinational) {
          Search search;
          search.output = output;
          search.edge = edge;
          search.candidate = table.candidates.front();
          searches.push_back(search);
          break;
        }
  return searches;
}

// Candidates whose probe at the first slew and the greatest load lies over the limit. Each
// output edge gives its slowest such candidate.
std::vector<CellCharacteriser::Work::Search> CellCharacteriser::Work::overLimit() {
  const double limit = owner_.corner_.default_max_transition;
  std::map<std::pair<std::string, Edge>, std::pair<double, Candidate>> worst;
  for (const Table& table : tables_) {
    if (table.failed() || table.type == ArcType::Disable)
      continue;
    for (std::size_t c = 0; c < table.candidates.size(); ++c) {
      const ProbeFigures* figures = table.at(c, table.slews.front(), table.loads.back());
      if (!figures || figures->slew <= limit)
        continue;
      auto& entry = worst[{table.output, table.edge}];
      if (figures->slew > entry.first)
        entry = {figures->slew, table.candidates[c]};
    }
  }
  std::vector<Search> searches;
  for (const auto& [key, entry] : worst) {
    Search search;
    search.output = key.first;
    search.edge = key.second;
    search.candidate = entry.second;
    searches.push_back(search);
  }
  return searches;
}

// For each search, the load at which the candidate's output slew reaches the header's
// default_max_transition at the first slew: a bracket search, then bisection for a fixed
// count of steps. An output's max_capacitance is the least over its searches, and every run
// also feeds the scout curve.
void CellCharacteriser::Work::findMaxCapacitance(std::vector<Search> searches) {
  const Settings& settings = owner_.settings_;
  const double limit = owner_.corner_.default_max_transition;

  for (;;) {
    std::vector<std::size_t> active;
    std::vector<RunRequest> requests;
    std::vector<double> loads;
    for (std::size_t s = 0; s < searches.size(); ++s) {
      Search& search = searches[s];
      if (search.done)
        continue;
      const double load = search.bracketed
                              ? search.bracket.next()
                              : nextBracketLoad(search.loads, search.slews, limit,
                                                settings.first_load);

      // The nearest measured load, scaled by the load ratio, is the neighbour's expectation.
      // A run without one takes the default window. A failed run is run again wider.
      Scout& scout = scouts_[{search.output, search.edge}];
      Plan plan;
      plan.candidate = search.candidate;
      plan.slew = settings.first_slew;
      plan.load = load;
      if (!scout.loads.empty()) {
        std::size_t nearest = 0;
        for (std::size_t k = 1; k < scout.loads.size(); ++k)
          if (std::fabs(std::log(scout.loads[k] / load)) <
              std::fabs(std::log(scout.loads[nearest] / load)))
            nearest = k;
        const double ratio = load / scout.loads[nearest];
        plan.expect.step_slew = 0.7 * scout.slews[nearest] * std::min(1.0, ratio);
        plan.expect.window_slew = scout.slews[nearest] * std::max(1.0, ratio);
        plan.expect.window_delay = scout.delays[nearest] * std::max(1.0, ratio);
      }
      widen(plan.expect, search.widenings);
      active.push_back(s);
      loads.push_back(load);
      requests.push_back(request(plan));
    }
    if (active.empty())
      break;

    std::vector<RunResult> results = simulate(requests);
    for (std::size_t a = 0; a < active.size(); ++a) {
      Search& search = searches[active[a]];
      const std::string name = search.output + " " + spice::edgeName(search.edge);
      ++search.steps;
      if (!results[a].ok) {
        if (search.widenings < settings.window_widenings) {
          ++search.widenings;
          --search.steps;
          continue;
        }
        search.failure = "maximum capacitance of " + name + ": " + results[a].error;
        search.done = true;
        continue;
      }
      search.widenings = 0;
      const double load = loads[a];
      const double slew = results[a].values[1];
      scouts_[{search.output, search.edge}].add(load, results[a].values[0], slew);
      search.loads.push_back(load);
      search.slews.push_back(slew);

      if (search.bracketed) {
        search.bracket.update(load, slew - limit);
        search.done = search.steps >= settings.bisection_steps;
      } else if (slew >= limit) {
        if (search.loads.size() == 1) {
          search.failure = name + " slew exceeds default_max_transition at the first load";
          search.done = true;
          continue;
        }
        search.bracketed = true;
        search.steps = 0;
        search.bracket.low = search.loads[search.loads.size() - 2];
        search.bracket.high = load;
      } else if (search.steps >= settings.bracket_steps) {
        search.failure = name + " slew stays under default_max_transition up to " +
                         std::to_string(load * 1e15) + " fF";
        search.done = true;
      }
    }
  }

  for (const Search& search : searches) {
    if (!search.failure.empty()) {
      report_.failures.push_back(search.failure);
      continue;
    }
    auto [entry, fresh] = max_capacitance_.emplace(search.output, search.bracket.low);
    if (!fresh)
      entry->second = std::min(entry->second, search.bracket.low);
  }
}

// ---------------------------------------------------------------------------
// Probes and full tables
// ---------------------------------------------------------------------------

void CellCharacteriser::Work::probe() {
  const Settings& settings = owner_.settings_;
  std::vector<Point> points;
  for (std::size_t t = 0; t < tables_.size(); ++t) {
    Table& table = tables_[t];
    table.slews = geometricAxis(settings.first_slew, owner_.corner_.default_max_transition,
                                settings.grid_points);
    table.loads =
        geometricAxis(settings.first_load, max_capacitance_.at(table.output), settings.grid_points);
    table.validation = validationPoints(table.slews, table.loads);
    table.report.validation_points = table.validation.size();
    for (std::size_t c = 0; c < table.candidates.size(); ++c)
      for (auto [i, j] : probeIndexes(table.slews.size(), table.loads.size()))
        points.push_back({t, c, table.slews[i], table.loads[j], 1});
  }
  measureBySlew(points);

  for (Table& table : tables_) {
    if (table.failed())
      continue;
    std::vector<std::vector<ProbeFigures>> figures;
    for (std::size_t c = 0; c < table.candidates.size(); ++c) {
      figures.emplace_back();
      for (auto [i, j] : probeIndexes(table.slews.size(), table.loads.size()))
        figures.back().push_back(*table.at(c, table.slews[i], table.loads[j]));
    }
    ProbeChoice choice = chooseCandidates(figures, settings.probe_drop);
    table.tabled = choice.tabled;
    table.survivors = choice.survivors;
    table.report.tabled = table.tabled.size();
    table.report.survivors = table.survivors.size();
  }
}

void CellCharacteriser::Work::fillGrid(Table& table, std::vector<Point>& points) {
  const std::size_t index = static_cast<std::size_t>(&table - tables_.data());
  for (std::size_t c : table.tabled)
    for (double slew : table.slews)
      for (double load : table.loads)
        points.push_back({index, c, slew, load, 1});
}

// Greatest delay and slew of the fully tabled candidates at a point they were all run at.
std::array<double, 2> CellCharacteriser::Work::greatestAt(const Table& table, double slew,
                                                          double load) const {
  std::array<double, 2> greatest{-1e300, -1e300};
  for (std::size_t c : table.tabled) {
    const ProbeFigures* figures = table.at(c, slew, load);
    if (!figures)
      throw std::logic_error("no figures at a tabled point of " + table.input + " to " +
                             table.output);
    greatest = {std::max(greatest[0], figures->delay), std::max(greatest[1], figures->slew)};
  }
  return greatest;
}

void CellCharacteriser::Work::computeMaximum(Table& table) {
  if (table.failed())
    return;
  const Eigen::Index rows = static_cast<Eigen::Index>(table.slews.size());
  const Eigen::Index columns = static_cast<Eigen::Index>(table.loads.size());
  table.delay.resize(rows, columns);
  table.slew.resize(rows, columns);
  for (Eigen::Index i = 0; i < rows; ++i)
    for (Eigen::Index j = 0; j < columns; ++j) {
      const std::array<double, 2> greatest =
          greatestAt(table, table.slews[static_cast<std::size_t>(i)],
                     table.loads[static_cast<std::size_t>(j)]);
      table.delay(i, j) = greatest[0];
      table.slew(i, j) = greatest[1];
    }
}

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

Reference CellCharacteriser::Work::reference(const Table& table) const {
  return [this, &table](double slew, double load) { return greatestAt(table, slew, load); };
}

// Grid refinement of every table, round by round, with the runs of all tables in one batch.
void CellCharacteriser::Work::refine() {
  const Settings& settings = owner_.settings_;
  const RefineLimits limits{settings.refinement_rounds, settings.axis_limit,
                            0.5 * settings.bound_share, 0.5 * settings.bound_floor};
  std::map<std::size_t, GridRefiner> refiners;
  for (std::size_t t = 0; t < tables_.size(); ++t)
    if (!tables_[t].failed())
      refiners.emplace(t, GridRefiner(tables_[t].slews, tables_[t].loads, limits));

  // Points that STEP gives for each open table, for every tabled candidate of the table.
  auto gather = [&](auto step) {
    std::vector<Point> points;
    for (auto& [t, refiner] : refiners) {
      Table& table = tables_[t];
      if (!refiner.open() || table.failed())
        continue;
      for (auto [slew, load] : step(refiner, table))
        for (std::size_t c : table.tabled)
          points.push_back({t, c, slew, load, 1});
    }
    return points;
  };
  auto open = [&] {
    return std::any_of(refiners.begin(), refiners.end(), [&](const auto& entry) {
      return entry.second.open() && !tables_[entry.first].failed();
    });
  };

  while (open()) {
    measure(gather([](GridRefiner& refiner, const Table&) { return refiner.checkPoints(); }));

    measure(gather([this](GridRefiner& refiner, const Table& table) {
      return refiner.edgePoints(reference(table));
    }));

    const std::vector<Point> fill = gather([this](GridRefiner& refiner, Table& table) {
      const auto points = refiner.judge(reference(table));
      table.slews = refiner.slews();
      table.loads = refiner.loads();
      table.report.refinement_rounds = refiner.insertionRounds();
      table.report.last_check_miss = refiner.worstCentre();
      table.report.last_edge_miss = refiner.worstEdge();
      if (refiner.failed())
        table.report.failures.push_back(refiner.failure());
      return points;
    });
    measure(fill);
    for (const auto& [t, refiner] : refiners)
      computeMaximum(tables_[t]);
  }
}

// ---------------------------------------------------------------------------
// Validation
// ---------------------------------------------------------------------------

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
          for (auto [slew, load] : cellCentres(table.slews, table.loads))
            points.push_back({t, c, slew, load, 1});
        }
    }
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
                     cellCentres(table.slews, table.loads), candidates, figures,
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

// ---------------------------------------------------------------------------
// Maximum capacitance check
// ---------------------------------------------------------------------------

// The tables' own entries at the first slew and the greatest load are a second simulation of
// the search's end point. Their greatest slew must lie just under default_max_transition.
void CellCharacteriser::Work::checkMaxCapacitance() {
  const double limit = owner_.corner_.default_max_transition;
  for (const std::string& output : outputs_) {
    double greatest = 0;
    bool complete = true;
    for (const Table& table : tables_)
      if (table.output == output && table.type != ArcType::Disable) {
        complete &= !table.failed();
        if (!table.failed())
          greatest = std::max(greatest, table.slew(0, table.slew.cols() - 1));
      }
    if (!complete)
      continue;
    report_.slew_at_max_capacitance[output] = greatest;
    if (greatest > limit * (1 + 1e-9) || greatest < owner_.settings_.max_capacitance_floor * limit)
      report_.failures.push_back("the greatest slew of " + output + " at max_capacitance is " +
                                 picoseconds(greatest) + ", not within 2 % under " +
                                 picoseconds(limit));
  }
}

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

// ---------------------------------------------------------------------------
// Pin capacitance
// ---------------------------------------------------------------------------

// Charge over swing from the driving source over the input ramp, for every side state;
// rise and fall each keep the greatest.
void CellCharacteriser::Work::pinCapacitance() {
  const Settings& settings = owner_.settings_;
  std::vector<Plan> plans;
  for (const std::string& pin : inputs_) {
    std::vector<std::string> others;
    for (const std::string& name : inputs_)
      if (name != pin)
        others.push_back(name);
    for (Edge edge : {Edge::Rise, Edge::Fall})
      for (std::size_t state = 0; state < (std::size_t{1} << others.size()); ++state) {
        Plan plan;
        plan.kind = Plan::Kind::Capacitance;
        plan.candidate.input = pin;
        plan.candidate.input_edge = edge;
        for (std::size_t k = 0; k < others.size(); ++k)
          plan.candidate.side[others[k]] = (state >> (others.size() - 1 - k)) & 1;
        plan.slew = settings.capacitance_slew;
        plan.load = settings.first_load;
        const double full = ramp(plan.slew, edge);
        plan.expect.step_slew = full;
        plans.push_back(plan);
      }
  }
  std::vector<RunRequest> requests;
  for (const Plan& plan : plans)
    requests.push_back(request(plan));
  std::vector<RunResult> results = simulate(requests);

  for (std::size_t k = 0; k < plans.size(); ++k) {
    if (!results[k].ok) {
      report_.failures.push_back("pin capacitance of " + plans[k].candidate.input + ": " +
                                 results[k].error);
      continue;
    }
    auto& pair = capacitance_[plans[k].candidate.input];
    double& kept = plans[k].candidate.input_edge == Edge::Rise ? pair.first : pair.second;
    kept = std::max(kept, results[k].values[0]);
  }
}

// A three-state output's capacitance with its driver disabled: its pull, closed through a small
// resistance, ramps the output while the inputs hold a state that releases it. The output keeps
// the mean of rise and fall, the greatest over such states, which is also its index offset.
void CellCharacteriser::Work::outputCapacitance() {
  const Settings& settings = owner_.settings_;
  std::vector<Plan> plans;
  for (const auto& [output, released] : three_states_) {
    const std::size_t states = std::size_t{1} << inputs_.size();
    for (std::size_t state = 0; state < states; ++state) {
      std::map<std::string, bool> values;
      for (std::size_t k = 0; k < inputs_.size(); ++k)
        values[inputs_[k]] = (state >> (inputs_.size() - 1 - k)) & 1;
      if (!released->evaluate(values))
        continue;
      for (Edge edge : {Edge::Rise, Edge::Fall}) {
        Plan plan;
        plan.kind = Plan::Kind::OutputCapacitance;
        plan.candidate.output = output;
        plan.candidate.input_edge = edge;
        plan.candidate.side = values;
        plan.slew = settings.capacitance_slew;
        plan.expect.step_slew = ramp(plan.slew, edge);
        plans.push_back(plan);
      }
    }
  }
  if (plans.empty())
    return;
  std::vector<RunRequest> requests;
  for (const Plan& plan : plans)
    requests.push_back(request(plan));
  std::vector<RunResult> results = simulate(requests);

  std::map<std::string, std::map<std::map<std::string, bool>, std::pair<double, double>>> kept;
  for (std::size_t k = 0; k < plans.size(); ++k) {
    const Candidate& candidate = plans[k].candidate;
    if (!results[k].ok)
      throw std::runtime_error("output capacitance of " + candidate.output + ": " +
                               results[k].error);
    auto& pair = kept[candidate.output][candidate.side];
    (candidate.input_edge == Edge::Rise ? pair.first : pair.second) = results[k].values[0];
  }
  for (const auto& [output, states] : kept) {
    double greatest = 0;
    for (const auto& [state, pair] : states)
      greatest = std::max(greatest, 0.5 * (pair.first + pair.second));
    output_capacitance_[output] = greatest;
  }
}

// ---------------------------------------------------------------------------
// Liberty cell
// ---------------------------------------------------------------------------

void CellCharacteriser::Work::assemble() {
  liberty::Cell& cell = report_.liberty;
  cell.name = cell_;
  cell.area = subject_.area < 0 ? liberty::readLefArea(owner_.kit_.lef_file, cell_)
                                : subject_.area;

  for (const liberty::PinFunction& source : function_.pins) {
    liberty::Pin pin;
    pin.name = source.name;
    pin.direction = source.direction;
    pin.function = source.function;
    pin.three_state = source.three_state;
    if (source.direction == "input") {
      auto [rise, fall] = capacitance_.at(source.name);
      pin.rise_capacitance = rise;
      pin.fall_capacitance = fall;
      pin.capacitance = 0.5 * (rise + fall);
      cell.pins.push_back(pin);
      continue;
    }

    // A three-state output carries its capacitance, and its tables are indexed by total load.
    const auto carried = output_capacitance_.find(source.name);
    const double offset = carried == output_capacitance_.end() ? 0.0 : carried->second;
    pin.capacitance = offset;
    pin.max_capacitance = max_capacitance_.at(source.name) + offset;
    pin.max_transition = owner_.corner_.default_max_transition;
    auto shifted = [offset](const Table& table, const Eigen::MatrixXd& values) {
      return liberty::Table{table.slews, totalLoadIndex(table.loads, offset), values};
    };

    for (ArcType type : {ArcType::Combinational, ArcType::Enable, ArcType::Disable})
      for (const std::string& input : inputs_) {
        const Table* rise = nullptr;
        const Table* fall = nullptr;
        std::vector<Candidate> all;
        for (const Table& table : tables_)
          if (table.output == source.name && table.input == input && table.type == type) {
            (table.edge == Edge::Rise ? rise : fall) = &table;
            all.insert(all.end(), table.candidates.begin(), table.candidates.end());
          }
        if (!rise && !fall)
          continue;
        if (!rise || !fall)
          throw std::logic_error(cell_ + ": " + timingTypeName(type) + " arc " + input + " to " +
                                 source.name + " reaches one output edge only");

        liberty::Timing timing;
        timing.related_pin = input;
        timing.timing_type = timingTypeName(type);
        if (type == ArcType::Combinational) {
          // The candidates' sense must be the function's own unateness in the input.
          timing.timing_sense = senseOf(all);
          const std::string expected =
              senseName(unateness(*expressions_.at(source.name), input));
          if (timing.timing_sense != expected)
            throw std::logic_error(cell_ + ": arc " + input + " to " + source.name + " gives " +
                                   timing.timing_sense + " against the function's " + expected);
        } else {
          timing.timing_sense = threeStateSense(three_states_.at(source.name), input, type);
        }
        timing.cell_rise = shifted(*rise, rise->delay);
        timing.cell_fall = shifted(*fall, fall->delay);

        // A released output makes no edge of its own, so a disable's transitions are the
        // scalar 0, which adds nothing to the slew that OpenSTA takes at the output.
        if (type == ArcType::Disable) {
          timing.rise_transition = liberty::Table{{}, {}, Eigen::MatrixXd::Zero(1, 1)};
          timing.fall_transition = timing.rise_transition;
        } else {
          timing.rise_transition = shifted(*rise, rise->slew);
          timing.fall_transition = shifted(*fall, fall->slew);
        }
        pin.timings.push_back(timing);
      }
    cell.pins.push_back(pin);
  }
}

// ---------------------------------------------------------------------------
// Flow
// ---------------------------------------------------------------------------

CellReport CellCharacteriser::Work::run() {
  report_.cell = cell_;

  // The pool keeps workers on this cell's deck until the lease ends with the last stage,
  // in every path.
  spice::WorkerPool::Lease lease;
  try {
    prepare();
    lease = owner_.pool_.lease(deck_);

    stage("output capacitance");
    outputCapacitance();

    stage("maximum capacitance");
    findMaxCapacitance(firstSearches());
    if (report_.failures.empty()) {
      stage("probes");
      probe();
      for (int again = 0; again < 4 && report_.failures.empty(); ++again) {
        std::vector<Search> over = overLimit();
        if (over.empty())
          break;
        findMaxCapacitance(over);
        if (report_.failures.empty())
          probe();
      }

      stage("tables");
      std::vector<Point> points;
      for (Table& table : tables_)
        fillGrid(table, points);
      measureBySlew(points);
      for (Table& table : tables_)
        computeMaximum(table);

      stage("promotion");
      promote();

      stage("refinement");
      refine();

      stage("validation");
      validate();

      checkMaxCapacitance();

      stage("step test");
      stepTest();

      stage("pin capacitance");
      pinCapacitance();
    }
    stage("");
  } catch (const std::exception& error) {
    report_.failures.push_back(error.what());
  }
  lease.release();

  for (Table& table : tables_) {
    table.report.slews = table.slews;
    table.report.loads = table.loads;
    table.report.delay = table.delay;
    table.report.slew = table.slew;
    for (const std::string& failure : table.report.failures)
      report_.failures.push_back(table.input + " to " + table.output + " " +
                                 spice::edgeName(table.edge) + ": " + failure);
    report_.tables.push_back(table.report);
  }
  report_.max_capacitance = max_capacitance_;
  for (const auto& [output, capacitance] : output_capacitance_)
    if (report_.max_capacitance.count(output))
      report_.max_capacitance[output] += capacitance;
  report_.output_capacitance = output_capacitance_;

  if (report_.failures.empty()) {
    try {
      assemble();
    } catch (const std::exception& error) {
      report_.failures.push_back(error.what());
    }
  }
  report_.passed = report_.failures.empty();
  return report_;
}

// ---------------------------------------------------------------------------
// Step study
// ---------------------------------------------------------------------------

StudyReport CellCharacteriser::Work::study(const StudyArc& arc,
                                           const std::vector<StudyTrial>& trials) {
  StudyReport study;
  study.subject = cell_;
  study.arc = arc;
  if (arc.type == ArcType::Disable)
    throw std::invalid_argument("a disable has no output edge of its own to study");

  spice::WorkerPool::Lease lease;
  prepare();
  lease = owner_.pool_.lease(deck_);
  auto found = std::find_if(tables_.begin(), tables_.end(), [&arc](const Table& table) {
    return table.input == arc.input && table.output == arc.output && table.type == arc.type &&
           table.edge == arc.edge;
  });
  if (found == tables_.end())
    throw std::runtime_error(cell_ + " has no " + std::string(timingTypeName(arc.type)) +
                             " table from " + arc.input + " to " + arc.output + " " +
                             spice::edgeName(arc.edge));
  const std::size_t index = static_cast<std::size_t>(found - tables_.begin());
  study.candidate = found->candidates.front().label();

  // Corners of the table, from the maximum capacitance of the output
  outputCapacitance();
  std::vector<Search> searches;
  for (Search& search : firstSearches())
    if (search.output == arc.output)
      searches.push_back(search);
  findMaxCapacitance(searches);
  if (!report_.failures.empty()) {
    study.failures = report_.failures;
    return study;
  }
  const Settings& settings = owner_.settings_;
  study.max_capacitance = max_capacitance_.at(arc.output);
  const std::vector<double> slews = geometricAxis(
      settings.first_slew, owner_.corner_.default_max_transition, settings.grid_points);
  const std::vector<double> loads =
      geometricAxis(settings.first_load, study.max_capacitance, settings.grid_points);
  const std::size_t middle = slews.size() / 2;
  const std::vector<std::tuple<std::string, double, double>> points = {
      {"fastest", slews.front(), loads.front()},
      {"inside", slews[middle], loads[middle]},
      {"slowest", slews.back(), loads.back()}};

  // A first run of each point under the settings' rule sets its window
  std::vector<Point> first;
  for (const auto& [name, slew, load] : points)
    first.push_back({index, 0, slew, load, 1});
  const Ran ran = measure(first);
  const Table& table = tables_[index];
  if (table.failed()) {
    study.failures = table.report.failures;
    return study;
  }

  // Every trial at every point, in one batch
  std::vector<RunRequest> requests;
  for (const auto& [name, slew, load] : points) {
    const Plan& measured = table.runs.at({0, slew, load, 1});
    const double output_slew = table.figures.at({0, slew, load, 1}).slew;
    for (const StudyTrial& trial : trials) {
      Plan plan = measured;
      plan.step = trial.step > 0 ? trial.step
                                 : largestStep(trial.rule, ramp(slew, plan.candidate.input_edge),
                                               output_slew);
      plan.tolerances = trial.tolerances;
      requests.push_back(request(plan));
      StudyFigure figure;
      figure.point = name;
      figure.slew = slew;
      figure.load = load;
      figure.trial = trial.name;
      figure.request = requests.back();
      figure.max_step = requests.back().max_step;
      figure.stop = requests.back().stop;
      study.figures.push_back(figure);
    }
  }
  std::vector<RunResult> results = simulate(requests);
  for (std::size_t k = 0; k < results.size(); ++k) {
    StudyFigure& figure = study.figures[k];

    // A trial whose run is the point's first run is served by the cache, which keeps no
    // time, so the first run's own time stands for it.
    if (results[k].cached) {
      const auto same = std::find_if(ran.begin(), ran.end(), [&](const auto& entry) {
        const Point& point = entry.first;
        return point.slew == figure.slew && point.load == figure.load &&
               request(table.runs.at({0, point.slew, point.load, 1})).body() ==
                   requests[k].body();
      });
      if (same == ran.end())
        throw std::logic_error("a study run was served by a cache from before the study");
      results[k].seconds = same->second.seconds;
    }
    figure.ok = results[k].ok;
    figure.error = results[k].error;
    figure.seconds = results[k].seconds;
    if (figure.ok) {
      figure.delay = results[k].values[0];
      figure.output_slew = results[k].values[1];
    }
  }
  return study;
}

// ---------------------------------------------------------------------------
// Disable measurement
// ---------------------------------------------------------------------------

std::vector<Probe> disableProbes(const std::string& input, Edge input_edge,
                                 const std::string& output, Edge output_edge, double held_at,
                                 const liberty::Corner& corner, const Settings& settings) {
  const liberty::Thresholds& t = corner.thresholds;
  const double vdd = corner.voltage;
  const double in_share = input_edge == Edge::Rise ? t.input_rise : t.input_fall;
  const bool rises = output_edge == Edge::Rise;
  return {Probe::release(input, input_edge, in_share, output, output_edge,
                         settings.disable_share, held_at, 0.0, vdd),
          Probe::hold(output, held_at, rises ? 0.0 : vdd, settings.driven_share, 0.0, vdd)};
}

// ---------------------------------------------------------------------------
// Characteriser
// ---------------------------------------------------------------------------

CellCharacteriser::CellCharacteriser(spice::WorkerPool& pool, const liberty::Kit& kit,
                                     const liberty::Corner& corner, const Settings& settings,
                                     const std::string& deck_folder)
    : pool_(pool), kit_(kit), corner_(corner), settings_(settings), deck_folder_(deck_folder) {}

CellReport CellCharacteriser::characterise(const std::string& cell, const std::string& netlist) {
  Subject subject;
  subject.name    = cell;
  subject.netlist = netlist;
  return characterise(subject);
}

CellReport CellCharacteriser::characterise(const Subject& subject) {
  Work work(*this, subject);
  return work.run();
}

StudyReport CellCharacteriser::study(const Subject& subject, const StudyArc& arc,
                                     const std::vector<StudyTrial>& trials) {
  Work work(*this, subject);
  return work.study(arc, trials);
}

}  // namespace degray::arcs
