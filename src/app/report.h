// ---------------------------------------------------------------------------
// report.h     run reports of the cell library
// ---------------------------------------------------------------------------

#pragma once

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
};

// One line for a stage: runs simulated, served by the cache, failed, mean run time.
std::string stageLine(const std::string& cell, const arcs::StageCount& stage);

// Writes report.md, tables.csv and left_out.txt into FOLDER.
void writeCellReports(const std::vector<arcs::CellReport>& reports, const liberty::Kit& kit,
                      const liberty::Corner& corner, const spice::PoolCounts& counts,
                      const RunFacts& facts, const std::string& folder);

}  // namespace degray::app
