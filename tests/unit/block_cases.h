// ---------------------------------------------------------------------------
// block_cases.h     kit functions and instances for block tests
// ---------------------------------------------------------------------------

#pragma once

#include <initializer_list>
#include <map>
#include <string>
#include <utility>

#include "arcs/block.h"
#include "liberty/kit.h"
#include "liberty/reader.h"
#include "wires/netlist.h"

namespace degray::cases {

inline const std::string prefix = "sky130_fd_sc_hd__";

// The kit Liberty functions of CELLS, named without the kit's prefix.
inline arcs::CellFunctions kitFunctions(std::initializer_list<const char*> cells) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  arcs::CellFunctions read;
  for (const char* cell : cells)
    read[prefix + cell] = liberty::readCellFunction(corner.file, prefix + cell);
  return read;
}

inline wires::Instance instance(const std::string& name, const std::string& cell,
                                std::map<std::string, std::string> pins) {
  wires::Instance made;
  made.name = name;
  made.cell = prefix + cell;
  made.pins = std::move(pins);
  return made;
}

}  // namespace degray::cases
