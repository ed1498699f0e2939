// ---------------------------------------------------------------------------
// cut.h     boundary nodes of port nets
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <vector>

#include "wires/netlist.h"
#include "wires/network.h"
#include "wires/wiring.h"

namespace degray::wires {

// One gray-box pin: a logical port at its boundary node, or the _fb input pin of an output
// whose driver also feeds inner cells.
struct BoxPin {
  std::string name;          // A, Y, Y_fb
  std::string net;           // the port net
  std::string direction;     // input, output
  int node = -1;
};

struct Partition {
  std::vector<BoxPin> pins;              // logical ports in module order, then _fb pins
  std::vector<bool> promoted;            // by resistor: true when it goes to the SPEF
  std::vector<std::string> port_nets;    // in module order

  bool isPortNet(const std::string& net) const;
  const BoxPin& pin(const std::string& name) const;   // throws when absent
};

// Cell pins by cell, each pin to its direction (input, output), as the kit Liberty gives them.
using CellPins = std::map<std::string, std::map<std::string, std::string>>;

// Cuts every port net at one boundary node (architecture section 4.2). Throws naming the net
// when its wiring is not a tree, when its pin and port subtrees share more than one node, or
// when an input port net is driven by a cell.
Partition cutPorts(const Block& block, const Wiring& wiring, const Network& network,
                   const CellPins& cell_pins);

// The boundary node of one net's tree by the rule of section 4.2: the node of PINS's subtree
// nearest PORTS's subtree when they are disjoint, their one shared node otherwise. Returns -1
// when they share more than one node. Exposed for tests.
int boundaryNode(const std::map<int, std::vector<int>>& tree, const std::vector<int>& pins,
                 const std::vector<int>& ports);

}  // namespace degray::wires
