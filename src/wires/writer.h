// ---------------------------------------------------------------------------
// writer.h     core netlist, flat netlist and promoted SPEF
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "wires/cut.h"
#include "wires/netlist.h"
#include "wires/network.h"
#include "wires/wiring.h"

namespace degray::wires {

// ---------------------------------------------------------------------------
// Cell netlists
// ---------------------------------------------------------------------------

struct CellNetlist {
  std::string name;
  std::vector<std::string> pins;   // in the .subckt line's order
  std::string text;                // the file as it is
};

// Reads FOLDER/CELL.spice for every cell of BLOCK. Throws naming a missing file or a file
// without the cell's .subckt line.
std::map<std::string, CellNetlist> readCellNetlists(const Block& block, const std::string& folder);

// ---------------------------------------------------------------------------
// Writers
// ---------------------------------------------------------------------------

// Supply pins of the block and of every cell, as the kit names them.
extern const std::vector<std::string> supply_pins;   // VPWR VGND VPB VNB

// BLOCK.sp: the cells, then .subckt BLOCK with one port for each gray-box pin at its boundary
// node, the instances and the wiring that stays in the core.
void writeCore(const std::string& file, const Block& block, const Network& network,
               const Partition& partition, const std::map<std::string, CellNetlist>& cells);

// BLOCK_flat.sp: the cells, then .subckt BLOCK_flat with the physical ports and every wire.
void writeFlat(const std::string& file, const Block& block, const Wiring& wiring,
               const Network& network, const std::map<std::string, CellNetlist>& cells);

// BLOCK.spef: one D_NET for each port net, for a harness whose gray box is instance `core`. A
// physical input in OPEN, which a context leaves open, is no port: its node becomes the inner
// node NET:PORT.
void writeSpef(const std::string& file, const Block& block, const Wiring& wiring,
               const Network& network, const Partition& partition,
               const std::set<std::string>& open = {});

// A Liberty cell of BLOCK's gray-box pins with no arcs, and a harness module BLOCK_harness with
// the physical ports as its ports, for reading the SPEF in OpenSTA before a gray box exists.
void writeStub(const std::string& file, const Block& block, const Partition& partition);
void writeHarness(const std::string& file, const Block& block, const Wiring& wiring,
                  const Partition& partition, const std::set<std::string>& open = {});

// Name of a network node in the core netlist and in the SPEF.
std::string coreName(const Network& network, const Partition& partition, int node);
std::string spefName(const Network& network, const Partition& partition, int node);

}  // namespace degray::wires
