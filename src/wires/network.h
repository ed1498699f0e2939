// ---------------------------------------------------------------------------
// network.h     RC networks of a block's wiring
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <vector>

#include "wires/netlist.h"
#include "wires/tech.h"
#include "wires/wiring.h"

namespace degray::wires {

// ---------------------------------------------------------------------------
// Elements
// ---------------------------------------------------------------------------

// Node names are NET:N with N from 1, a physical port's name, or a net's own name for an inner
// net that has no wiring.
struct Node {
  std::string name;
  std::string net;
  std::string layer;         // empty for a net with no wiring
  double x = 0, y = 0;
};

// A wire section (section from 1 along its record) or a via (section 0).
struct Resistor {
  int first  = 0;
  int second = 0;
  double ohm = 0;
  int line    = 0;
  int section = 0;
};

// Each share of capacitance belongs to the wire section or via that gave it, so that the cut
// can send it to the side where that section goes.
struct GroundCapacitor {
  int node     = 0;
  int resistor = 0;
  double farad = 0;
};

// Couples two nodes of two nets, each end owned by its own section.
struct Coupling {
  int first           = 0;
  int second          = 0;
  int first_resistor  = 0;
  int second_resistor = 0;
  double farad        = 0;
};

struct Network {
  std::vector<Node> nodes;
  std::vector<GroundCapacitor> ground;
  std::vector<Resistor> resistors;
  std::vector<Coupling> couplings;
  std::map<std::string, std::vector<int>> net_nodes; // every node of a net
  std::map<std::string, int> pin_nodes;              // "instance/pin" to node
  std::map<std::string, int> port_nodes;             // physical port to node

  int node(const std::string& name) const;           // throws when absent
};

// Longest pi section, um.
constexpr double section_length = 10.0;

// ---------------------------------------------------------------------------
// Foliation
// ---------------------------------------------------------------------------

// Builds the RC network of every net of BLOCK from WIRING. Throws "file:line: message" naming
// the wiring file: a wire or via that joins nothing of its net, shapes of two nets that touch on
// one layer, a pin or port that lies on no wire or via of its net, a wired net with a pin that
// has no pin record, a net whose ports and pins are not connected.
Network buildNetwork(const Block& block, const Wiring& wiring, const Tech& tech);

// Total capacitance of a net in the network: ground plus every coupling that touches it.
double netCapacitance(const Network& network, const std::string& net);

}  // namespace degray::wires
