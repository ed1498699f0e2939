// ---------------------------------------------------------------------------
// sample.h     written cells read back for the writer
// ---------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

#include "liberty/kit.h"
#include "liberty/writer.h"

namespace degray::liberty {

// Reads cells NAMES, in that order, from a library that LibertyWriter wrote, into the writer's
// model in SI units: areas, pins with their capacitances, functions and limits, and timing
// groups with their tables, indexes taken from the templates. Throws "file:line: message" when a
// cell is absent or an attribute the writer gives is missing or garbled.
std::vector<Cell> readWrittenCells(const std::string& file, const std::vector<std::string>& names);

// Reads NAMES from the main job's library FILE for a run at CORNER that characterises RUN
// itself. Throws when FILE is at another corner (name, voltage or temperature), when a name
// is given twice, or when it is also among RUN.
std::vector<Cell> readSample(const std::string& file, const Corner& corner,
                             const std::vector<std::string>& names,
                             const std::vector<std::string>& run);

}  // namespace degray::liberty
