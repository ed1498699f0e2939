// ---------------------------------------------------------------------------
// block.h     the block verb
// ---------------------------------------------------------------------------

#pragma once

namespace degray::app {

// degray block: reads each block's Verilog, wiring and contexts, writes its core netlist, flat
// netlist and promoted SPEF, and runs the read-back checks. Returns 1 when a check fails. With
// --characterise, it then characterises each gray box on its core netlist.
int block(int argc, char** argv);

}  // namespace degray::app
