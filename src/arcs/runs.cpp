// ---------------------------------------------------------------------------
// runs.cpp     runs of one characterisation through the pool
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <set>
#include <stdexcept>
#include <tuple>

#include "arcs/table.h"
#include "spice/deck.h"

namespace degray::arcs {

using detail::picoseconds;

namespace {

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
  expect.chunk_slew = scout_slew;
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

// A transition run ends at rest, in chunks of its expected output slews from the end of its
// input ramp. A disable's chunk follows the scout curve of its driven edge.
spice::RestRule CellCharacteriser::Work::restRule(const Plan& plan, double after) const {
  const Settings& settings = owner_.settings_;
  spice::RestRule rest;
  rest.chunk = std::max(settings.least_chunk, settings.chunk_slews * plan.expect.chunk_slew);
  rest.after = after;
  rest.share = settings.rest_share;
  rest.swing = owner_.corner_.voltage;
  return rest;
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
    run.rest = restRule(plan, start + full);
    run.stop = start + full +
               std::max(settings.window_delays * plan.expect.window_delay + 0.5 * rc,
                        settings.window_chunks * run.rest.chunk);
    run.probes = disableProbes(node_in, in, node_out, out, start, corner, settings);
    return run;
  }

  const double out_share = out == Edge::Rise ? t.output_rise : t.output_fall;
  const double lower = out == Edge::Rise ? t.lower_rise : t.lower_fall;
  const double upper = out == Edge::Rise ? t.upper_rise : t.upper_fall;
  run.rest = restRule(plan, start + full);
  run.stop = start + full +
             std::max(settings.window_delays * plan.expect.window_delay +
                          settings.window_slews * plan.expect.window_slew,
                      settings.window_chunks * run.rest.chunk);
  run.probes.push_back(Probe::delay(node_in, in, in_share, node_out, out, out_share, 0.0, vdd));
  run.probes.push_back(Probe::slew(node_out, out, lower, upper, corner.slew_derate, 0.0, vdd));
  run.probes.push_back(Probe::settle(node_out, level(out == Edge::Rise), settings.settle_share,
                                     0.0, vdd));
  if (enable)
    run.probes.push_back(Probe::atRail(node_out, start, level(out == Edge::Fall),
                                       settings.rail_share, 0.0, vdd));
  return run;
}

// Runs through the pool, counted for this cell alone, since other cells share the pool. Every
// run enters the subject's run index with the plan that made it.
std::vector<RunResult> CellCharacteriser::Work::simulate(const std::vector<RunRequest>& requests,
                                                         const std::vector<Plan>& plans,
                                                         const std::string& attempt) {
  if (plans.size() != requests.size())
    throw std::logic_error("every run of " + cell_ + " needs its plan");
  std::vector<std::string> keys;
  std::vector<std::string> stimuli;
  std::vector<RunResult> results = owner_.pool_.run(requests, &keys, &stimuli);
  for (std::size_t k = 0; k < results.size(); ++k) {
    const RunResult& result = results[k];
    RunRecord record;
    record.stage = last_stage_;
    record.purpose = purpose_.empty() ? last_stage_ : purpose_;
    record.attempt = attempt;
    record.candidate = plans[k].candidate;
    record.kind = plans[k].kind == Plan::Kind::Capacitance         ? "capacitance"
                  : plans[k].kind == Plan::Kind::OutputCapacitance ? "output capacitance"
                                                                   : "transition";
    record.slew = plans[k].slew;
    record.load = plans[k].load;
    record.max_step = requests[k].max_step;
    record.stop = requests[k].stop;
    record.key = keys[k];
    record.stimulus = stimuli[k];
    record.cached = result.cached;
    record.ok = result.ok;
    record.seconds = result.cached ? 0 : result.seconds;
    record.reached = result.cached ? 0 : result.reached;
    record.values = result.values;
    record.error = result.error;
    report_.runs.push_back(std::move(record));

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
  purpose_.clear();
  if (owner_.stage_start_)
    owner_.stage_start_(cell_, deck_, name);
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
    const double floor = measuredFloor(table, point.candidate, point.slew, point.load);
    plan.expect.step_slew = std::max(plan.expect.step_slew, 0.7 * floor);
    plan.expect.chunk_slew = std::max(plan.expect.chunk_slew, floor);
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
  std::vector<RunResult> results = simulate(requests, plans);

  // A run whose window proved too short, or that failed for another reason, is run again with
  // a wider window a fixed number of times before its failure stands. The wider plan is kept,
  // so that the step rule below reruns it with its own window.
  for (int widening = 1; widening <= owner_.settings_.window_widenings; ++widening) {
    std::vector<std::size_t> failed;
    std::vector<RunRequest> repeated;
    std::vector<Plan> repeated_plans;
    for (std::size_t k = 0; k < wanted.size(); ++k)
      if (!results[k].ok) {
        Plan wider = plans[k];
        widen(wider.expect, 1);
        plans[k] = wider;
        requests[k] = request(wider);
        failed.push_back(k);
        repeated.push_back(requests[k]);
        repeated_plans.push_back(wider);
      }
    if (failed.empty())
      break;
    std::vector<RunResult> retried =
        simulate(repeated, repeated_plans, "wider " + std::to_string(widening));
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
      plans[k].expect.chunk_slew = results[k].values[1];
      requests[k] = request(plans[k]);
      again.push_back(k);
    }
  }
  if (!again.empty()) {
    std::vector<RunRequest> repeated;
    std::vector<Plan> repeated_plans;
    for (std::size_t k : again) {
      repeated.push_back(requests[k]);
      repeated_plans.push_back(plans[k]);
    }
    std::vector<RunResult> second = simulate(repeated, repeated_plans, "step");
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

}  // namespace degray::arcs
