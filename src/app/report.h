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

// One line for a stage: runs simulated, served by the cache, failed, mean run time.
std::string stageLine(const std::string& cell, const arcs::StageCount& stage);

// Writes report.md, tables.csv and left_out.txt into FOLDER.
void writeCellReports(const std::vector<arcs::CellReport>& reports, const liberty::Corner& corner,
                      const arcs::Settings& settings, const spice::PoolCounts& counts,
                      const std::string& run, const std::string& folder);

}  // namespace degray::app
