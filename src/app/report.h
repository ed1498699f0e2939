// ---------------------------------------------------------------------------
// report.h     run reports of the cell library and gray boxes
// ---------------------------------------------------------------------------

#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "arcs/characterise.h"
#include "liberty/kit.h"
#include "spice/pool.h"

namespace degray::app {

// The run's name, its worker count and the largest resident set of a worker.
struct RunFacts {
  std::string run;
  int workers = 0;
  double worker_megabytes = 0;
  std::string sample;                       // library of the main job, when cells came from it
  std::vector<std::string> sample_cells;
};

// VALUE printed by a printf PATTERN of one number.
std::string format(const char* pattern, double value);

// One line for a stage: runs simulated, served by the cache, failed, mean run time.
std::string stageLine(const std::string& cell, const arcs::StageCount& stage);

// One line for a table: its arc and edge, candidates, grid and whether it was written.
std::string tableLine(const std::string& cell, const arcs::TableReport& table);

// The cell's ngspice runs over the entries and validation points of its written tables. A
// block's tables that missed count their runs but no point, since their arcs were left out.
// Throws std::invalid_argument for a cell left out, whose points the library does not hold,
// and for one written without a point.
double runsPerWrittenPoint(const arcs::CellReport& report);

// Mean CPU of the runs that a subject simulated at its tables' fastest corners (first slew and
// load) and slowest corners (last slew and load), each with its count, the step test's halved
// runs left out, since they run at half the step.
struct CornerCost {
  long fastest_runs = 0;
  double fastest_seconds = 0;           // mean, s
  long slowest_runs = 0;
  double slowest_seconds = 0;
};

CornerCost cornerCost(const arcs::CellReport& report);

// Worst unseen-point errors of one class of arcs, a timing type at an output edge, over the
// written tables. Each pointer is the table holding the worst by share of the bound, or null
// where no written table of the class was measured. A disable has no slew figure, so its slew
// is always null. TABLES counts every table of the class, written or not.
struct WorstUnseen {
  arcs::ArcType type = arcs::ArcType::Combinational;
  spice::Edge edge   = spice::Edge::Rise;
  std::size_t tables = 0;
  const arcs::TableReport* delay = nullptr;
  const arcs::TableReport* slew  = nullptr;
};

// The six classes of REPORT's tables, combinational, enable and disable, each at rise and fall.
std::vector<WorstUnseen> worstUnseen(const arcs::CellReport& report);

// ---------------------------------------------------------------------------
// Projection
// ---------------------------------------------------------------------------

// The CI runs on two cores for at most an hour, and architecture section 7 gives the cell
// library 25 CPU minutes of it.
constexpr int projection_workers     = 2;    // one a core
constexpr double ci_budget_minutes   = 60;   // on two cores
constexpr double library_cpu_minutes = 25;

// CELL is the full name.
struct ProjectedCell {
  std::string cell;
  int tables = 0;
  int candidates = 0;
  int transistors = 0;
};

struct ProjectedFigures {
  ProjectedCell cell;
  double runs = 0;
  double run_seconds = 0;      // t(N)
  double cpu_minutes = 0;      // loads excluded
};

struct Projection {
  double runs_per_table = 0;         // R_t
  double runs_per_candidate = 0;     // R_k, each candidate past the tables' first ones
  double intercept = 0;              // a, s a run
  double slope = 0;                  // b, s a run and transistor
  double load_seconds = 0;           // measured mean of a deck load
  long loads = 0;                    // one a projected cell and one a worker
  double load_minutes = 0;
  std::vector<ProjectedFigures> cells;
  double runs = 0;
  double cpu_minutes = 0;            // loads included
  double two_core_minutes = 0;
};

// Tables, candidates and transistors of kit cells NAMES, given without the library prefix.
// Throws naming the cell when the kit Liberty or the kit netlist lacks it.
std::vector<ProjectedCell> projectedCells(const liberty::Kit& kit, const liberty::Corner& corner,
                                          const std::vector<std::string>& names);

// Projects CELLS from the runs of MEASURED, whose transistor counts MEASURED_TRANSISTORS holds
// by full name. Throws std::invalid_argument naming what the measured figures lack.
Projection project(const std::vector<arcs::CellReport>& measured,
                   const std::map<std::string, int>& measured_transistors,
                   const std::vector<ProjectedCell>& cells);

// ---------------------------------------------------------------------------
// Reports
// ---------------------------------------------------------------------------

// Writes report.md, tables.csv, runs.csv and left_out.txt into FOLDER. An empty PROJECTED
// writes no projection section.
void writeCellReports(const std::vector<arcs::CellReport>& reports, const liberty::Kit& kit,
                      const liberty::Corner& corner, const spice::PoolCounts& counts,
                      const RunFacts& facts, const std::string& folder,
                      const std::vector<ProjectedCell>& projected = {});

// Writes the gray boxes' report.md, tables.csv, runs.csv and left_out.txt into FOLDER, which
// must exist. Throws std::invalid_argument for an empty FOLDER and std::runtime_error for a file
// it can't write.
void writeBlockReports(const std::vector<arcs::CellReport>& reports, const liberty::Kit& kit,
                       const liberty::Corner& corner, const spice::PoolCounts& counts,
                       const RunFacts& facts, const std::string& folder);

}  // namespace degray::app
