// ---------------------------------------------------------------------------
// block.h     the block verb
// ---------------------------------------------------------------------------

#pragma once

#include <string>

#include "arcs/characterise.h"
#include "liberty/kit.h"

namespace degray::app {

// The method's settings for gray boxes: those of cells with the rules that the study of the
// method datasheet, section 17, took for blocks, the setters rule of refinement check points
// and the diagonals rule of promotion, and three widenings of a failed run's window.
arcs::Settings blockSettings();

// degray block: reads each block's Verilog, wiring and contexts, writes its core netlist, flat
// netlist and promoted SPEF, and runs the read-back checks. Returns 1 when a check fails. With
// --characterise, it then characterises each gray box on its core netlist.
int block(int argc, char** argv);

// The gray box of the block in folder SOURCE as the characteriser sees it, after its promotion
// into BUILD/CORNER/blocks. Throws when a read-back check fails.
arcs::Subject blockSubject(const std::string& source, const liberty::Kit& kit,
                           const liberty::Corner& corner, const std::string& build,
                           const std::string& netlists, const std::string& run);

}  // namespace degray::app
