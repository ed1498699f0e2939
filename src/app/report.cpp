// ---------------------------------------------------------------------------
// report.cpp     run reports of the cell library and gray boxes
// ---------------------------------------------------------------------------

#include "app/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <Eigen/Dense>

#include "arcs/function.h"
#include "arcs/run_index.h"
#include "arcs/search.h"
#include "liberty/reader.h"
#include "spice/deck.h"

namespace degray::app {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

namespace {

std::string percent(const arcs::UnseenError& error) {
  return error.reference != 0 ? format("%.2f", 100 * error.error / std::fabs(error.reference))
                              : "-";
}

// Error in ps and in %, or dashes where the table failed before validation.
std::string unseen(const arcs::UnseenError& error) {
  return error.measured ? format("%.3f", error.error * 1e12) + "," + percent(error) : "-,-";
}

std::ofstream open(const std::string& file) {
  std::ofstream stream(file);
  if (!stream)
    throw std::runtime_error("can't write " + file);
  return stream;
}

// The run index: every run of every subject, cached or not, with its cache key and figures.
void writeRuns(const std::vector<arcs::CellReport>& reports, const std::string& file) {
  std::ofstream stream = open(file);
  arcs::writeRunIndexHeader(stream);
  for (const arcs::CellReport& report : reports)
    arcs::writeRunIndex(stream, report.cell, report.runs);
  if (!stream)
    throw std::runtime_error("can't write " + file);
}

// Timing type, pins and output edge, as a block's list of arcs left out names them.
std::string tableName(const arcs::TableReport& table) {
  return std::string(arcs::timingTypeName(table.type)) + " " + table.input + " to " +
         table.output + " " + spice::edgeName(table.output_edge);
}

// Entries and validation points of the tables whose arcs the library holds.
std::size_t writtenPoints(const arcs::CellReport& report) {
  std::size_t points = 0;
  for (const auto& table : report.tables)
    if (table.failures.empty())
      points += table.slews.size() * table.loads.size() + table.validation_points;
  return points;
}

// Markdown cells of a step-test corner: delay and slew moves in ps and the share of the limit.
std::string stepCells(const arcs::StepChange& change) {
  if (!change.measured)
    return " | - | - | -";
  return " | " + format("%.4f", change.delay * 1e12) + " | " + format("%.4f", change.slew * 1e12) +
         " | " + format("%.2f", change.share());
}

// Markdown cell of an unseen-point error in ps and in %, or a dash where none was measured.
std::string unseenCell(const arcs::UnseenError* error) {
  return error ? format("%.2f", error->error * 1e12) + ", " + percent(*error) : std::string("-");
}

// ---------------------------------------------------------------------------
// Cell totals
// ---------------------------------------------------------------------------

// A figure of each stage, summed over the cell's stages.
template <typename Figure>
auto overStages(const arcs::CellReport& report, Figure figure) {
  decltype(figure(arcs::StageCount{})) sum{};
  for (const auto& stage : report.stages)
    sum += figure(stage);
  return sum;
}

// Delay and slew moves in ps and the share of the limit, or dashes where none was measured.
std::string stepColumns(const arcs::StepChange& change) {
  if (!change.measured)
    return "-,-,-";
  return format("%.4f", change.delay * 1e12) + "," + format("%.4f", change.slew * 1e12) + "," +
         format("%.3f", change.share());
}

long cellRuns(const arcs::CellReport& report) {
  return overStages(report, [](const arcs::StageCount& stage) { return stage.simulated; });
}

// Runs that the method asked for, whether ngspice made them or the cache served them.
long cellRequests(const arcs::CellReport& report) {
  return overStages(report,
                    [](const arcs::StageCount& stage) { return stage.simulated + stage.cached; });
}

double cellRunSeconds(const arcs::CellReport& report) {
  return overStages(report, [](const arcs::StageCount& stage) { return stage.seconds; });
}

double cellCpuSeconds(const arcs::CellReport& report) {
  return overStages(report,
                    [](const arcs::StageCount& stage) { return stage.seconds + stage.load_seconds; });
}

long cellCandidates(const arcs::CellReport& report) {
  long candidates = 0;
  for (const auto& table : report.tables)
    candidates += static_cast<long>(table.candidates);
  return candidates;
}

bool singleCandidate(const arcs::CellReport& report) {
  return std::all_of(report.tables.begin(), report.tables.end(),
                     [](const arcs::TableReport& table) { return table.candidates == 1; });
}

// Candidates of each input on which EXPRESSION depends, in the library's order.
std::vector<int> candidateCounts(const arcs::Expression& expression,
                                 const std::vector<std::string>& inputs,
                                 const std::string& output) {
  std::vector<int> counts;
  for (const std::string& input : inputs) {
    const std::size_t count = arcs::enumerateCandidates(expression, inputs, input, output).size();
    if (count > 0)
      counts.push_back(static_cast<int>(count));
  }
  return counts;
}

std::string within(double value, double limit) {
  return value <= limit ? "within" : "over";
}

// ---------------------------------------------------------------------------
// Projection section
// ---------------------------------------------------------------------------

void writeProjection(std::ostream& md, const std::vector<arcs::CellReport>& reports,
                     const std::map<std::string, int>& transistors,
                     const Projection& projection, const liberty::Kit& kit) {
  md << "\nThis section projects the CPU time of the next step's cells from the runs of the "
     << reports.size() << " cells measured above, written or left out. It is a projection from "
        "these measured cells, not a measurement.\n\n";
  md << "A cell's tables T number two for each input that an output's function depends on, and "
        "four more for each input that a three-state output's three_state expression depends "
        "on, for enable and disable at rise and fall. Its candidates K are those that "
        "enumerateCandidates finds on the function for each combinational arc and on the "
        "three_state expression for the three-state tables, where the count is an estimate. Its "
        "transistors N are the device lines of its subcircuit in "
     << liberty::rootRelative(kit, kit.spice_file) << ".\n\n";
  md << "A projected cell takes T x R_t + (K - T) x R_k runs, and never fewer than T x R_t. "
        "R_t is the runs a table of the measured cells that have one candidate in every table. "
        "R_k is the runs of each further candidate of the other measured cells, their runs less "
        "T x R_t summed over the cells and divided by their summed K - T. A run takes "
        "t(N) = a + b N seconds, the least-squares line through the measured cells' mean run "
        "times against their transistor counts. Each projected cell and each of the "
     << projection_workers << " workers loads a deck once, at the measured mean load time. "
        "The CPU minutes are the runs times t(N) and the loads' seconds, summed and divided by "
        "60, and the minutes on two cores are half of them.\n\n";

  md << "The measured cells give the model these points.\n\n";
  md << "| cell | tables T | candidates K | transistors N | runs | mean run time (s) |\n"
        "|---|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    const long runs = cellRuns(report);
    md << "| " << report.cell << " | " << report.tables.size() << " | "
       << cellCandidates(report) << " | " << transistors.at(report.cell) << " | " << runs
       << " | " << format("%.4f", cellRunSeconds(report) / static_cast<double>(runs)) << " |\n";
  }

  md << "\nThe table gives the model's figures, fitted to these points.\n\n";
  md << "| figure | value |\n|---|---|\n";
  md << "| runs a table, R_t | " << format("%.1f", projection.runs_per_table) << " |\n";
  md << "| runs a further candidate, R_k | " << format("%.1f", projection.runs_per_candidate)
     << " |\n";
  md << "| run time with no transistor, a (s) | " << format("%.4f", projection.intercept)
     << " |\n";
  md << "| run time a transistor, b (s) | " << format("%.5f", projection.slope) << " |\n";
  md << "| deck load time (s) | " << format("%.1f", projection.load_seconds) << " |\n";

  md << "\nThe table gives each projected cell's figures. The deck loads row holds "
     << projection.loads << " loads, and the total row the whole projection.\n\n";
  md << "| cell | tables T | candidates K | transistors N | runs | CPU minutes |\n"
        "|---|---|---|---|---|---|\n";
  long tables = 0, candidates = 0;
  for (const auto& figures : projection.cells) {
    const ProjectedCell& cell = figures.cell;
    tables += cell.tables;
    candidates += cell.candidates;
    md << "| " << cell.cell << " | " << cell.tables << " | " << cell.candidates << " | "
       << cell.transistors << " | " << format("%.0f", figures.runs) << " | "
       << format("%.1f", figures.cpu_minutes) << " |\n";
  }
  md << "| deck loads | | | | | " << format("%.1f", projection.load_minutes) << " |\n";
  md << "| total | " << tables << " | " << candidates << " | | "
     << format("%.0f", projection.runs) << " | " << format("%.1f", projection.cpu_minutes)
     << " |\n";

  md << "\nOn two cores the projection takes " << format("%.1f", projection.two_core_minutes)
     << " minutes, " << within(projection.two_core_minutes, ci_budget_minutes)
     << " the CI budget of " << format("%.0f", ci_budget_minutes)
     << " minutes on two cores. Its " << format("%.1f", projection.cpu_minutes)
     << " CPU minutes are " << within(projection.cpu_minutes, library_cpu_minutes)
     << " the cell library's share of that budget, the " << format("%.0f", library_cpu_minutes)
     << " CPU minutes that architecture section 7 gives it.\n";
}

// ---------------------------------------------------------------------------
// Files of both reports
// ---------------------------------------------------------------------------

// One row a table; a block's name stands in the cell column.
void writeTables(const std::vector<arcs::CellReport>& reports, const std::string& file) {
  std::ofstream csv = open(file);
  csv << "cell,related_pin,pin,edge,candidates,survivors,tabled,slews,loads,rounds,last_centre,"
         "last_edge,unseen_delay_ps,unseen_delay_pct,unseen_slew_ps,unseen_slew_pct,"
         "step_fastest_delay_ps,step_fastest_slew_ps,step_fastest_share,"
         "step_slowest_delay_ps,step_slowest_slew_ps,step_slowest_share,"
         "step_reruns,window_reruns,timing_type,passed\n";
  for (const auto& report : reports)
    for (const auto& table : report.tables)
      csv << report.cell << "," << table.input << "," << table.output << ","
          << spice::edgeName(table.output_edge) << "," << table.candidates << ","
          << table.survivors << "," << table.tabled << "," << table.slews.size() << ","
          << table.loads.size() << "," << table.refinement_rounds << ","
          << format("%.3f", table.last_check_miss) << ","
          << format("%.3f", table.last_edge_miss) << ","
          << unseen(table.unseen_delay) << "," << unseen(table.unseen_slew) << ","
          << stepColumns(table.step_fastest) << "," << stepColumns(table.step_slowest) << ","
          << table.step_reruns << ","
          << table.window_reruns << "," << arcs::timingTypeName(table.type) << ","
          << (table.failures.empty() ? "yes" : "no") << "\n";
}

}  // namespace

std::string tableLine(const std::string& cell, const arcs::TableReport& table) {
  std::ostringstream line;
  line << cell << ": " << arcs::timingTypeName(table.type) << " " << table.input << " to "
       << table.output << " " << spice::edgeName(table.output_edge) << ", "
       << table.candidates << " candidates, " << table.tabled << " tabled, "
       << table.slews.size() << " x " << table.loads.size() << " grid, "
       << (table.failures.empty() ? "written" : "left out");
  return line.str();
}

std::string stageLine(const std::string& cell, const arcs::StageCount& stage) {
  double mean = stage.simulated ? stage.seconds / static_cast<double>(stage.simulated) : 0;
  char text[256];
  std::snprintf(text, sizeof text,
                "%-28s %-20s runs %6ld  cached %6ld  failed %3ld  mean %.3f s  loads %2ld",
                cell.c_str(), stage.stage.c_str(), stage.simulated, stage.cached, stage.failed,
                mean, stage.loads);
  return text;
}

double runsPerWrittenPoint(const arcs::CellReport& report) {
  if (!report.passed)
    throw std::invalid_argument(report.cell + " was left out, so the library holds none of its "
                                "points");
  const std::size_t points = writtenPoints(report);
  if (points == 0)
    throw std::invalid_argument(report.cell + " was written without a table point");
  return static_cast<double>(cellRequests(report)) / static_cast<double>(points);
}

CornerCost cornerCost(const arcs::CellReport& report) {
  std::set<std::tuple<std::string, double, double>> fastest, slowest;
  for (const arcs::TableReport& table : report.tables) {
    if (table.slews.empty() || table.loads.empty())
      continue;
    fastest.insert({table.output, table.slews.front(), table.loads.front()});
    slowest.insert({table.output, table.slews.back(), table.loads.back()});
  }
  CornerCost cost;
  double fastest_total = 0, slowest_total = 0;
  for (const arcs::RunRecord& run : report.runs) {
    if (run.cached || !run.ok || run.stage == "step test" || run.kind != "transition")
      continue;
    const std::tuple<std::string, double, double> point{run.candidate.output, run.slew, run.load};
    if (fastest.count(point)) {
      ++cost.fastest_runs;
      fastest_total += run.seconds;
    }
    if (slowest.count(point)) {
      ++cost.slowest_runs;
      slowest_total += run.seconds;
    }
  }
  if (cost.fastest_runs > 0)
    cost.fastest_seconds = fastest_total / static_cast<double>(cost.fastest_runs);
  if (cost.slowest_runs > 0)
    cost.slowest_seconds = slowest_total / static_cast<double>(cost.slowest_runs);
  return cost;
}

std::vector<WorstUnseen> worstUnseen(const arcs::CellReport& report) {
  std::vector<WorstUnseen> classes;
  for (arcs::ArcType type :
       {arcs::ArcType::Combinational, arcs::ArcType::Enable, arcs::ArcType::Disable})
    for (spice::Edge edge : {spice::Edge::Rise, spice::Edge::Fall}) {
      WorstUnseen worst;
      worst.type = type;
      worst.edge = edge;
      classes.push_back(worst);
    }

  // The first of equal shares stays.
  auto worse = [](const arcs::UnseenError& error, const arcs::UnseenError* held) {
    return error.measured && (!held || error.ratio > held->ratio);
  };
  for (const auto& table : report.tables)
    for (WorstUnseen& worst : classes) {
      if (worst.type != table.type || worst.edge != table.output_edge)
        continue;
      ++worst.tables;
      if (!table.failures.empty())
        continue;
      if (worse(table.unseen_delay, worst.delay ? &worst.delay->unseen_delay : nullptr))
        worst.delay = &table;
      if (table.type != arcs::ArcType::Disable &&
          worse(table.unseen_slew, worst.slew ? &worst.slew->unseen_slew : nullptr))
        worst.slew = &table;
    }
  return classes;
}

// ---------------------------------------------------------------------------
// Projection
// ---------------------------------------------------------------------------

std::vector<ProjectedCell> projectedCells(const liberty::Kit& kit, const liberty::Corner& corner,
                                          const std::vector<std::string>& names) {
  std::vector<ProjectedCell> cells;
  for (const std::string& name : names) {
    ProjectedCell projected;
    projected.cell = kit.library + "__" + name;
    const liberty::CellFunction function = liberty::readCellFunction(corner.file, projected.cell);

    std::vector<std::string> inputs;
    for (const auto& pin : function.pins)
      if (pin.direction == "input")
        inputs.push_back(pin.name);

    for (const auto& pin : function.pins) {
      if (pin.direction == "input")
        continue;
      if (pin.direction != "output")
        throw std::runtime_error(projected.cell + ": pin " + pin.name + " is " + pin.direction +
                                 ", which the projection does not count");
      if (pin.function.empty())
        throw std::runtime_error(projected.cell + ": output " + pin.name + " has no function");

      // Combinational pairs
      const arcs::ExpressionPtr logic = arcs::Expression::parse(pin.function);
      for (int count : candidateCounts(*logic, inputs, pin.name)) {
        projected.tables += 2;
        projected.candidates += count;
      }

      // Enable and disable at rise and fall
      if (pin.three_state.empty())
        continue;
      const arcs::ExpressionPtr enable = arcs::Expression::parse(pin.three_state);
      for (int count : candidateCounts(*enable, inputs, pin.name)) {
        projected.tables += 4;
        projected.candidates += count;
      }
    }
    if (projected.tables == 0)
      throw std::runtime_error(projected.cell + " has no arc");

    projected.transistors = spice::transistorCount(kit.spice_file, projected.cell);
    cells.push_back(projected);
  }
  return cells;
}

Projection project(const std::vector<arcs::CellReport>& measured,
                   const std::map<std::string, int>& measured_transistors,
                   const std::vector<ProjectedCell>& cells) {
  if (measured.empty())
    throw std::invalid_argument("no cell was measured");
  if (cells.empty())
    throw std::invalid_argument("no cell is to be projected");

  // Measured figures
  for (const auto& report : measured) {
    // Cached runs cost no time, so they would make the projection light.
    for (const auto& stage : report.stages)
      if (stage.cached > 0)
        throw std::invalid_argument(report.cell + " has runs served by the cache");

    if (report.tables.empty())
      throw std::invalid_argument(report.cell + " has no table to share its runs over");
    if (cellRuns(report) == 0)
      throw std::invalid_argument(report.cell + " has no simulated run");
    if (!measured_transistors.count(report.cell))
      throw std::invalid_argument(report.cell + " has no transistor count");
  }

  // Runs a table
  Projection projection;
  double single_runs = 0, single_tables = 0;
  for (const auto& report : measured)
    if (singleCandidate(report)) {
      single_runs += static_cast<double>(cellRuns(report));
      single_tables += static_cast<double>(report.tables.size());
    }
  if (single_tables == 0)
    throw std::invalid_argument("no measured cell has one candidate in every table");
  projection.runs_per_table = single_runs / single_tables;

  // Runs a further candidate
  double extra_runs = 0, extra_candidates = 0;
  for (const auto& report : measured)
    if (!singleCandidate(report)) {
      const double tables = static_cast<double>(report.tables.size());
      extra_runs += static_cast<double>(cellRuns(report)) - tables * projection.runs_per_table;
      extra_candidates += static_cast<double>(cellCandidates(report)) - tables;
    }
  if (extra_candidates == 0)
    throw std::invalid_argument("no measured cell has a table with more than one candidate");
  projection.runs_per_candidate = extra_runs / extra_candidates;

  // Seconds a run
  Eigen::MatrixXd design(measured.size(), 2);
  Eigen::VectorXd seconds(measured.size());
  std::set<int> counts;
  for (std::size_t k = 0; k < measured.size(); ++k) {
    const int transistors = measured_transistors.at(measured[k].cell);
    counts.insert(transistors);
    design(k, 0) = 1;
    design(k, 1) = transistors;
    seconds(k) = cellRunSeconds(measured[k]) / static_cast<double>(cellRuns(measured[k]));
  }
  if (counts.size() < 2)
    throw std::invalid_argument("the measured cells have fewer than two transistor counts");
  const Eigen::VectorXd line = design.colPivHouseholderQr().solve(seconds);
  projection.intercept = line(0);
  projection.slope = line(1);

  // Deck loads
  long loads = 0;
  double load_seconds = 0;
  for (const auto& report : measured)
    for (const auto& stage : report.stages) {
      loads += stage.loads;
      load_seconds += stage.load_seconds;
    }
  if (loads == 0)
    throw std::invalid_argument("no deck load was measured");
  projection.load_seconds = load_seconds / static_cast<double>(loads);
  projection.loads = static_cast<long>(cells.size()) + projection_workers;
  projection.load_minutes = projection.load_seconds * static_cast<double>(projection.loads) / 60;

  // Projected cells
  projection.cpu_minutes = projection.load_minutes;
  for (const ProjectedCell& cell : cells) {
    if (cell.tables <= 0 || cell.transistors <= 0)
      throw std::invalid_argument(cell.cell + " has no table or no transistor");
    ProjectedFigures figures;
    figures.cell = cell;
    // A cell with fewer candidates than tables has no further candidate, so a negative R_k
    // can't raise its runs through a negative K - T.
    const double base = cell.tables * projection.runs_per_table;
    const int further = std::max(cell.candidates - cell.tables, 0);
    figures.runs = std::max(base, base + further * projection.runs_per_candidate);
    figures.run_seconds = projection.intercept + projection.slope * cell.transistors;
    if (!(figures.run_seconds > 0))
      throw std::invalid_argument("the fitted run time of " + cell.cell + " is not positive");
    figures.cpu_minutes = figures.runs * figures.run_seconds / 60;
    projection.runs += figures.runs;
    projection.cpu_minutes += figures.cpu_minutes;
    projection.cells.push_back(figures);
  }
  projection.two_core_minutes = projection.cpu_minutes / projection_workers;
  return projection;
}

// ---------------------------------------------------------------------------
// Reports
// ---------------------------------------------------------------------------

void writeCellReports(const std::vector<arcs::CellReport>& reports, const liberty::Kit& kit,
                      const liberty::Corner& corner, const spice::PoolCounts& counts,
                      const RunFacts& facts, const std::string& folder,
                      const std::vector<ProjectedCell>& projected) {
  // Projection, before any file is written
  std::map<std::string, int> transistors;
  Projection projection;
  std::string no_projection;
  if (!projected.empty()) {
    for (const auto& report : reports)
      transistors[report.cell] = spice::transistorCount(kit.spice_file, report.cell);
    try {
      projection = project(reports, transistors, projected);
    } catch (const std::invalid_argument& error) {
      no_projection = error.what();
    }
  }

  // Per table, and every run
  writeTables(reports, folder + "/tables.csv");
  writeRuns(reports, folder + "/runs.csv");

  // Cells left out
  {
    std::ofstream list = open(folder + "/left_out.txt");
    for (const auto& report : reports)
      if (!report.passed)
        for (const std::string& failure : report.failures)
          list << report.cell << "  " << failure << "\n";
  }

  // Summary
  std::ofstream md = open(folder + "/report.md");
  md << "# Cell library characterisation\n\n";
  md << "Written by `degray cells`" << (facts.run.empty() ? "" : " in run " + facts.run)
     << " with " << facts.workers << " workers. Corner " << corner.name << " from "
     << liberty::rootRelative(kit, corner.file) << ", " << corner.voltage << " V, "
     << corner.temperature << " C.\n\n";

  md << "## 1 Cells\n\nThe first table gives each cell's arcs, candidates and result, its "
        "ngspice runs and CPU time, and its runs a written table point. A cell's points are the "
        "entries and validation points of its tables, and its runs there count those that the "
        "cache served too. A cell left out shows a dash there, since the library holds none of "
        "its points.\n\n";
  md << "| cell | result | arcs | tables | candidates | tabled | ngspice runs | CPU (s) "
        "| CPU a run (s) | runs a written point |\n"
        "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    std::size_t candidates = 0, tabled = 0;
    for (const auto& table : report.tables) {
      candidates += table.candidates;
      tabled += table.tabled;
    }
    const long runs = cellRuns(report);
    md << "| " << report.cell << " | " << (report.passed ? "written" : "left out") << " | "
       << report.tables.size() / 2 << " | " << report.tables.size() << " | " << candidates
       << " | " << tabled << " | " << runs << " | " << format("%.1f", cellCpuSeconds(report))
       << " | "
       << (runs > 0 ? format("%.3f", cellRunSeconds(report) / static_cast<double>(runs))
                    : std::string("-"))
       << " | "
       << (report.passed ? format("%.2f", runsPerWrittenPoint(report)) : std::string("-"))
       << " |\n";
  }

  md << "\nThe step test halves the largest step of every tabled candidate at each table's "
        "fastest corner (first slew and load) and slowest corner (last slew and load). A move "
        "of delay or slew fails above 0.1 ps or 0.1 % of the figure, whichever is larger. The "
        "table gives each cell's worst move at each corner, in ps, with the larger share of its "
        "limit. A dash marks a corner that no table reached.\n\n";
  md << "| cell | fastest: delay (ps) | slew (ps) | share of limit | slowest: delay (ps) "
        "| slew (ps) | share of limit |\n|---|---|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    arcs::StepChange fastest, slowest;
    for (const auto& table : report.tables) {
      fastest = arcs::worseChange(fastest, table.step_fastest);
      slowest = arcs::worseChange(slowest, table.step_slowest);
    }
    md << "| " << report.cell << stepCells(fastest) << stepCells(slowest) << " |\n";
  }

  // Each table of the report holds one output edge, so its delay is cell_rise or cell_fall
  // and its slew rise_transition or fall_transition.
  md << "\nThe second table gives each cell's worst unseen-point error for each table kind, in "
        "ps and in % of ngspice, over twelve validation points a table. The bound is 5 % or "
        "2 ps, whichever is larger. A dash marks a kind whose tables all failed before "
        "validation.\n\n";
  md << "| cell | cell_rise | cell_fall | rise_transition | fall_transition |\n"
        "|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    const arcs::UnseenError* worst[4] = {nullptr, nullptr, nullptr, nullptr};
    for (const auto& table : report.tables) {
      const bool rise = table.output_edge == spice::Edge::Rise;
      const arcs::UnseenError*& delay = worst[rise ? 0 : 1];
      const arcs::UnseenError*& slew = worst[rise ? 2 : 3];
      if (table.unseen_delay.measured && (!delay || table.unseen_delay.ratio > delay->ratio))
        delay = &table.unseen_delay;
      if (table.unseen_slew.measured && (!slew || table.unseen_slew.ratio > slew->ratio))
        slew = &table.unseen_slew;
    }
    md << "| " << report.cell;
    for (const arcs::UnseenError* error : worst)
      md << " | " << unseenCell(error);
    md << " |\n";
  }

  if (!facts.sample_cells.empty()) {
    md << "\nThe library also holds " << facts.sample_cells.size()
       << " cells that this run did not characterise. They are read from " << facts.sample
       << ", the library of the main job, whose report gives their figures: ";
    for (std::size_t k = 0; k < facts.sample_cells.size(); ++k)
      md << (k == 0 ? "" : k + 1 == facts.sample_cells.size() ? " and " : ", ")
         << facts.sample_cells[k];
    md << ".\n";
  }

  md << "\nThe cells left out, with the failures that left them out, are these.\n\n";
  bool none = true;
  for (const auto& report : reports)
    if (!report.passed)
      for (const std::string& failure : report.failures) {
        md << "- " << report.cell << ": " << failure << "\n";
        none = false;
      }
  if (none)
    md << "- none\n";

  md << "\n## 2 Maximum capacitance\n\nThe table gives each output's max_capacitance and the "
        "greatest slew that the written tables hold there at the first slew, which must lie "
        "within 2 % under default_max_transition.\n\n";
  md << "| cell | pin | max_capacitance (fF) | slew there (ps) |\n|---|---|---|---|\n";
  for (const auto& report : reports)
    for (const auto& [pin, farads] : report.max_capacitance) {
      auto found = report.slew_at_max_capacitance.find(pin);
      md << "| " << report.cell << " | " << pin << " | " << format("%.3f", farads * 1e15) << " | "
         << (found == report.slew_at_max_capacitance.end() ? std::string("-")
                                                            : format("%.1f", found->second * 1e12))
         << " |\n";
    }

  md << "\n## 3 Runs\n\nThe table gives ngspice runs by stage, summed over the cells.\n\n";
  md << "| stage | simulated | cached | failed | mean run time (s) | deck loads | load time (s) "
        "|\n|---|---|---|---|---|---|---|\n";
  std::vector<std::string> order;
  std::map<std::string, arcs::StageCount> sums;
  for (const auto& report : reports)
    for (const auto& stage : report.stages) {
      if (!sums.count(stage.stage))
        order.push_back(stage.stage);
      auto& sum = sums[stage.stage];
      sum.simulated += stage.simulated;
      sum.cached += stage.cached;
      sum.failed += stage.failed;
      sum.seconds += stage.seconds;
      sum.loads += stage.loads;
      sum.load_seconds += stage.load_seconds;
    }
  for (const std::string& name : order) {
    const auto& sum = sums[name];
    md << "| " << name << " | " << sum.simulated << " | " << sum.cached << " | " << sum.failed
       << " | "
       << format("%.3f", sum.simulated ? sum.seconds / static_cast<double>(sum.simulated) : 0)
       << " | " << sum.loads << " | " << format("%.1f", sum.load_seconds) << " |\n";
  }
  md << "| all | " << counts.simulated << " | " << counts.cached << " | " << counts.failed
     << " | "
     << format("%.3f", counts.simulated ? counts.seconds / static_cast<double>(counts.simulated)
                                        : 0)
     << " | " << counts.loads << " | " << format("%.1f", counts.load_seconds) << " |\n";
  md << "\nThe largest resident set of a worker was " << format("%.0f", facts.worker_megabytes)
     << " MB, against a budget of 2 GB.\n";

  if (projected.empty())
    return;
  md << "\n## 4 Projection\n";
  if (no_projection.empty())
    writeProjection(md, reports, transistors, projection, kit);
  else
    md << "\nThis run gives no projection of the next step's cells, because " << no_projection
       << ".\n";
}

void writeBlockReports(const std::vector<arcs::CellReport>& reports, const liberty::Kit& kit,
                       const liberty::Corner& corner, const spice::PoolCounts& counts,
                       const RunFacts& facts, const std::string& folder) {
  if (folder.empty())
    throw std::invalid_argument("the block reports have no folder");
  const arcs::Settings settings;

  // Per table, and every run
  writeTables(reports, folder + "/tables.csv");
  writeRuns(reports, folder + "/runs.csv");

  // Blocks and arcs left out
  {
    std::ofstream list = open(folder + "/left_out.txt");
    for (const auto& report : reports) {
      for (const std::string& failure : report.failures)
        list << report.cell << "  " << failure << "\n";
      for (const std::string& arc : report.left_out)
        list << report.cell << "  " << arc << "\n";
    }
  }

  // Title
  std::ofstream md = open(folder + "/report.md");
  md << "# Gray-box characterisation\n\n";
  md << "Written by `degray block --characterise`"
     << (facts.run.empty() ? "" : " in run " + facts.run) << " with " << facts.workers
     << " workers. Corner " << corner.name << " from " << liberty::rootRelative(kit, corner.file)
     << ", " << corner.voltage << " V, " << corner.temperature << " C.\n\n";

  // 1 Blocks
  md << "## 1 Blocks\n\nEach block is one gray box of its worst port-to-port arcs. A block is "
        "written when its searches and checks pass, and an arc whose table missed is then left "
        "out of it while its other arcs are written. Its survivors are the candidates kept "
        "after the probes, and its fully tabled candidates those that got a full table. Its "
        "written points are the entries and validation points of its written tables, and its "
        "runs there count every run of the block, those that the cache served and those of the "
        "arcs left out included.\n\n";
  md << "The table gives each block's result, arcs, tables, candidates, ngspice runs and CPU "
        "time, and its runs a written point, with a dash for a block left out.\n\n";
  md << "| block | result | arcs | tables | candidates | pulsing kept | pulsing dropped "
        "| survivors | fully tabled | ngspice runs | CPU (s) | CPU a run (s) "
        "| runs a written point |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    std::set<std::string> arc_names;
    std::size_t candidates = 0, survivors = 0, tabled = 0;
    for (const auto& table : report.tables) {
      arc_names.insert(std::string(arcs::timingTypeName(table.type)) + " " + table.input + " " +
                       table.output);
      candidates += table.candidates;
      survivors += table.survivors;
      tabled += table.tabled;
    }
    const long runs = cellRuns(report);
    const auto kept = std::count_if(report.pulses.begin(), report.pulses.end(),
                                    [](const arcs::PulseCheck& pulse) { return pulse.kept; });
    md << "| " << report.cell << " | " << (report.passed ? "written" : "left out") << " | "
       << arc_names.size() << " | " << report.tables.size() << " | " << candidates << " | "
       << kept << " | " << static_cast<long>(report.pulses.size()) - kept << " | "
       << survivors << " | " << tabled << " | " << runs << " | "
       << format("%.1f", cellCpuSeconds(report)) << " | "
       << (runs > 0 ? format("%.3f", cellRunSeconds(report) / static_cast<double>(runs))
                    : std::string("-"))
       << " | "
       << (report.passed && writtenPoints(report) > 0
               ? format("%.2f", runsPerWrittenPoint(report))
               : std::string("-"))
       << " |\n";
  }

  if (!facts.sample_cells.empty()) {
    md << "\nThe library also holds " << facts.sample_cells.size()
       << " gray boxes that this run did not characterise. They are read from " << facts.sample
       << ", the library of the main job, whose report gives their figures: ";
    for (std::size_t k = 0; k < facts.sample_cells.size(); ++k)
      md << (k == 0 ? "" : k + 1 == facts.sample_cells.size() ? " and " : ", ")
         << facts.sample_cells[k];
    md << ".\n";
  }

  const bool whole = std::all_of(reports.begin(), reports.end(),
                                 [](const arcs::CellReport& report) { return report.passed; });
  if (whole) {
    md << "\nNo block was left out whole.\n";
  } else {
    md << "\nThe blocks left out whole, with the failures that left them out, are these.\n\n";
    for (const auto& report : reports)
      for (const std::string& failure : report.failures)
        md << "- " << report.cell << ": " << failure << "\n";
  }

  // 2 Stages
  md << "\n## 2 Stages\n\nThe table gives each block's ngspice runs by stage, with the pool's "
        "totals in the last row.\n\n";
  md << "| block | stage | simulated | cached | failed | mean run time (s) |\n"
        "|---|---|---|---|---|---|\n";
  for (const auto& report : reports)
    for (const auto& stage : report.stages)
      md << "| " << report.cell << " | " << stage.stage << " | " << stage.simulated << " | "
         << stage.cached << " | " << stage.failed << " | "
         << format("%.3f",
                   stage.simulated ? stage.seconds / static_cast<double>(stage.simulated) : 0)
         << " |\n";
  md << "| all | | " << counts.simulated << " | " << counts.cached << " | " << counts.failed
     << " | "
     << format("%.3f", counts.simulated ? counts.seconds / static_cast<double>(counts.simulated)
                                        : 0)
     << " |\n";
  md << "\nThe largest resident set of a worker was " << format("%.0f", facts.worker_megabytes)
     << " MB, against a budget of 2 GB.\n";

  md << "\nThe table gives the mean CPU of a run that each block simulated at its tables' fastest "
        "corners, the first slew and load, and slowest corners, the last slew and load, the step "
        "test's halved runs left out. A dash marks a corner where the cache served every run.\n\n"
        "| block | runs at the fastest corners | mean CPU (s) | runs at the slowest corners "
        "| mean CPU (s) |\n|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    const CornerCost cost = cornerCost(report);
    auto mean = [](long runs, double seconds) {
      return runs > 0 ? format("%.3f", seconds) : std::string("-");
    };
    md << "| " << report.cell << " | " << cost.fastest_runs << " | "
       << mean(cost.fastest_runs, cost.fastest_seconds) << " | " << cost.slowest_runs << " | "
       << mean(cost.slowest_runs, cost.slowest_seconds) << " |\n";
  }

  // 3 Maximum capacitance
  md << "\n## 3 Maximum capacitance\n\nA block's output is searched once for each state of "
        "its driving cell, that cell's pin values after the edge, on the candidate of that state "
        "with the shortest delay at the first slew and load. The table gives each search with "
        "the candidates sharing its state and the external load found.\n\n";
  md << "| block | output | driver state | candidates sharing it | candidate picked "
        "| its delay (ps) | max capacitance (fF) |\n|---|---|---|---|---|---|---|\n";
  for (const auto& report : reports)
    for (const auto& search : report.state_searches)
      md << "| " << report.cell << " | " << search.output << " | " << search.state << " | "
         << search.candidates << " | " << search.candidate << " | "
         << format("%.2f", search.delay * 1e12) << " | "
         << format("%.3f", search.max_capacitance * 1e15) << " |\n";

  md << "\nAn output's max_capacitance is the least of its searches, and a three-state output's "
        "also holds its own capacitance. The table gives each output's max_capacitance as "
        "written, its output capacitance, and the greatest slew that the written tables hold "
        "there at the first slew.\n\n";
  md << "| block | pin | max_capacitance (fF) | output capacitance (fF) | slew there (ps) |\n"
        "|---|---|---|---|---|\n";
  for (const auto& report : reports)
    for (const auto& [pin, farads] : report.max_capacitance) {
      const auto own = report.output_capacitance.find(pin);
      const auto slew = report.slew_at_max_capacitance.find(pin);
      md << "| " << report.cell << " | " << pin << " | " << format("%.3f", farads * 1e15) << " | "
         << (own == report.output_capacitance.end() ? std::string("-")
                                                    : format("%.3f", own->second * 1e15))
         << " | "
         << (slew == report.slew_at_max_capacitance.end() ? std::string("-")
                                                          : format("%.1f", slew->second * 1e12))
         << " |\n";
    }

  // Pulsing candidates
  md << "\nA pulsing candidate leaves its rail and comes back to it, and its table is that of "
        "its return edge. It is sampled at the first load at both ends of the slew axis, and "
        "dropped with its peak when it stays short of the slew threshold of its return edge at "
        "both. A kept one is sampled at every slew of the base grid for the greatest load at "
        "which it still reaches that threshold, which ends its table's load axis when it lies "
        "under max_capacitance.\n\n";
  bool pulses = false;
  for (const auto& report : reports)
    pulses = pulses || !report.pulses.empty();
  if (!pulses) {
    md << "No block has a pulsing candidate.\n";
  } else {
    md << "The table gives each pulsing candidate with its deeper peak at the first load, as "
          "a voltage and as a share of the swing from its rail, its greatest load and whether "
          "it was kept.\n\n";
    md << "| block | candidate | peak (V) | share of the swing | greatest load (fF) | kept |\n"
          "|---|---|---|---|---|---|\n";
    for (const auto& report : reports)
      for (const arcs::PulseCheck& pulse : report.pulses)
        md << "| " << report.cell << " | " << pulse.candidate << " | "
           << format("%.3f", pulse.peak) << " | " << format("%.3f", pulse.depth) << " | "
           << (pulse.kept ? format("%.3f", pulse.limit * 1e15) : std::string("-")) << " | "
           << (pulse.kept ? std::string("yes") : "no, " + pulse.reason) << " |\n";
  }

  // 4 Step test
  md << "\n## 4 Step test\n\nThe step test halves the largest step of every tabled candidate at "
        "each table's fastest corner (first slew and load) and slowest corner (last slew and "
        "load). A move of delay or slew fails above "
     << format("%g", settings.step_test_floor * 1e12) << " ps or "
     << format("%g", settings.step_test_share * 100)
     << " % of the figure, whichever is larger. The table gives each table's worst move at "
        "both corners, delay and slew in ps, with the larger share of its limit.\n\n";
  md << "| block | table | fastest: delay (ps) | slew (ps) | share of limit | slowest: delay (ps) "
        "| slew (ps) | share of limit |\n|---|---|---|---|---|---|---|---|\n";
  for (const auto& report : reports)
    for (const auto& table : report.tables)
      md << "| " << report.cell << " | " << tableName(table) << stepCells(table.step_fastest)
         << stepCells(table.step_slowest) << " |\n";

  // 5 Unseen points
  md << "\n## 5 Unseen points\n\nThe bound of an unseen-point error is "
     << format("%g", settings.bound_share * 100) << " % or "
     << format("%g", settings.bound_floor * 1e12)
     << " ps, whichever is larger. The table gives each block's worst error for each class "
        "of its arcs over the written tables, delay and slew in ps and in % of ngspice, with the "
        "table that holds it. A dash marks a disable's slew, which has no figure, and a class "
        "none of whose written tables was validated.\n\n";
  md << "| block | class | delay (ps, %) | delay table | slew (ps, %) | slew table |\n"
        "|---|---|---|---|---|---|\n";
  for (const auto& report : reports)
    for (const WorstUnseen& worst : worstUnseen(report)) {
      if (worst.tables == 0)
        continue;
      auto pins = [](const arcs::TableReport* table) {
        return table ? table->input + " to " + table->output : std::string("-");
      };
      md << "| " << report.cell << " | " << arcs::timingTypeName(worst.type) << " "
         << spice::edgeName(worst.edge) << " | "
         << unseenCell(worst.delay ? &worst.delay->unseen_delay : nullptr) << " | "
         << pins(worst.delay) << " | "
         << unseenCell(worst.slew ? &worst.slew->unseen_slew : nullptr) << " | "
         << pins(worst.slew) << " |\n";
    }

  // 6 Arcs left out
  md << "\n## 6 Arcs left out\n\n";
  bool none = true;
  for (const auto& report : reports)
    none = none && report.left_out.empty();
  if (none) {
    md << "No arc was left out of a block.\n";
    return;
  }
  md << "The arcs left out of the library, each with the error of its table, are these.\n\n";
  for (const auto& report : reports)
    for (const std::string& arc : report.left_out)
      md << "- " << report.cell << ": " << arc << "\n";
}

}  // namespace degray::app
