// ---------------------------------------------------------------------------
// playback.h     the playback verb and its report
// ---------------------------------------------------------------------------

#pragma once

#include <string>

#include "arcs/playback.h"

namespace degray::app {

// One line for a compared point, as the verb prints it.
std::string playbackLine(const arcs::PlaybackRow& row);

// One line for an output's max_capacitance row.
std::string maxCapacitanceLine(const arcs::MaxCapacitanceRow& row);

// Writes playback.md, which names LIBRARY as it was given.
void writePlaybackReport(const arcs::PlaybackResult& result, const std::string& library,
                         const std::string& file,
                         const arcs::PlaybackSettings& settings = arcs::PlaybackSettings());

// degray playback --library FILE --cells NAMES... -j N --build DIR --netlists DIR
// [--netlist CELL=FILE]... [--part PART]. Returns 1 when a point misses or anything could not
// be played back.
int playback(int argc, char** argv);

}  // namespace degray::app
