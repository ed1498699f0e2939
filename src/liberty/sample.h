// ---------------------------------------------------------------------------
// sample.h     written cells read back for the writer
// ---------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

#include "liberty/writer.h"

namespace degray::liberty {

// Reads cells NAMES, in that order, from a library that LibertyWriter wrote, into the writer's
// model in SI units: areas, pins with their capacitances, functions and limits, and timing
// groups with their tables, indexes taken from the templates. Throws "file:line: message" when a
// cell is absent or an attribute the writer gives is missing or garbled.
std::vector<Cell> readWrittenCells(const std::string& file, const std::vector<std::string>& names);

}  // namespace degray::liberty
