// ---------------------------------------------------------------------------
// cut.cpp     boundary nodes of port nets
// ---------------------------------------------------------------------------

#include "wires/cut.h"

#include <algorithm>
#include <queue>
#include <set>

#include "wires/error.h"

namespace degray::wires {

namespace {

using Tree = std::map<int, std::vector<int>>;

// Union of the paths from the first terminal to every other, which in a tree is the smallest
// subtree that spans them.
std::set<int> span(const Tree& tree, const std::vector<int>& terminals) {
  std::set<int> subtree;
  if (terminals.empty()) return subtree;
  std::map<int, int> parent{{terminals.front(), -1}};
  std::queue<int> open;
  open.push(terminals.front());
  while (!open.empty()) {
    const int at = open.front();
    open.pop();
    const auto next = tree.find(at);
    if (next == tree.end()) continue;
    for (int other : next->second)
      if (parent.emplace(other, at).second) open.push(other);
  }
  for (int terminal : terminals) {
    if (!parent.count(terminal)) fail("node ", terminal, " is not joined to node ", terminals.front());
    for (int at = terminal; at >= 0; at = parent[at])
      if (!subtree.insert(at).second) break;
  }
  return subtree;
}

}  // namespace

// ---------------------------------------------------------------------------
// Boundary node
// ---------------------------------------------------------------------------

int boundaryNode(const Tree& tree, const std::vector<int>& pins, const std::vector<int>& ports) {
  const std::set<int> pin_side  = span(tree, pins);
  const std::set<int> port_side = span(tree, ports);
  std::vector<int> shared;
  std::set_intersection(pin_side.begin(), pin_side.end(), port_side.begin(), port_side.end(),
                        std::back_inserter(shared));
  if (shared.size() == 1) return shared.front();
  if (shared.size() > 1) return -1;

  // Every path from the port subtree enters the pin subtree at one node
  std::set<int> reached(port_side.begin(), port_side.end());
  std::queue<int> open;
  for (int node : port_side) open.push(node);
  while (!open.empty()) {
    const int at = open.front();
    open.pop();
    if (pin_side.count(at)) return at;
    const auto next = tree.find(at);
    if (next == tree.end()) continue;
    for (int other : next->second)
      if (reached.insert(other).second) open.push(other);
  }
  fail("the pins and ports of a net are not joined");
}

// ---------------------------------------------------------------------------
// Partition
// ---------------------------------------------------------------------------

bool Partition::isPortNet(const std::string& net) const {
  return std::find(port_nets.begin(), port_nets.end(), net) != port_nets.end();
}

const BoxPin& Partition::pin(const std::string& name) const {
  for (const BoxPin& box_pin : pins)
    if (box_pin.name == name) return box_pin;
  fail("no gray-box pin ", name);
}

Partition cutPorts(const Block& block, const Wiring& wiring, const Network& network,
                   const CellPins& cell_pins) {
  Partition partition;
  partition.promoted.assign(network.resistors.size(), false);
  std::vector<BoxPin> feedback;

  for (const std::string& port : block.ports) {
    const std::string& net = port;
    const std::string direction = block.directions.at(port);
    partition.port_nets.push_back(net);

    // The net's tree
    Tree tree;
    std::vector<int> resistors;
    for (std::size_t index = 0; index < network.resistors.size(); ++index) {
      const Resistor& resistor = network.resistors[index];
      if (network.nodes[resistor.first].net != net) continue;
      tree[resistor.first].push_back(resistor.second);
      tree[resistor.second].push_back(resistor.first);
      resistors.push_back(static_cast<int>(index));
    }
    const auto nodes = network.net_nodes.find(net);
    if (nodes == network.net_nodes.end()) fail("port net ", net, " has no nodes");
    if (resistors.size() + 1 != nodes->second.size())
      fail(wiring.file, ": the wiring of port net ", net, " is not a tree: ",
             nodes->second.size(), " nodes and ", resistors.size(), " wire sections and vias");

    // Terminals
    std::vector<int> ports;
    for (const PortRecord& record : wiring.ports)
      if (record.logical == port) ports.push_back(network.port_nodes.at(record.physical));
    std::vector<int> drivers, receivers;
    for (const Instance& instance : block.instances)
      for (const auto& [pin, pin_net] : instance.pins) {
        if (pin_net != net) continue;
        const int node = network.pin_nodes.at(instance.name + "/" + pin);
        const std::string& pin_direction = cell_pins.at(instance.cell).at(pin);
        (pin_direction == "output" ? drivers : receivers).push_back(node);
      }

    // Boundary node and the nodes where the core's part begins
    BoxPin box_pin{port, net, direction, -1};
    std::vector<int> anchors;
    std::set<int> stops;
    if (direction == "input") {
      if (!drivers.empty()) fail("input port ", port, " is driven by a cell output");
      if (receivers.empty()) fail("input port ", port, " reaches no cell pin");
      box_pin.node = boundaryNode(tree, receivers, ports);
      anchors = receivers;
    } else {
      if (drivers.size() != 1)
        fail("output port ", port, " has ", drivers.size(), " drivers, where one is needed");
      std::vector<int> driver_and_ports = ports;
      driver_and_ports.push_back(drivers.front());
      box_pin.node = boundaryNode(tree, drivers, ports);

      // An output that also feeds inner cells is cut at its driver, second review case S1
      if (!receivers.empty()) {
        box_pin.node = drivers.front();
        const int node = boundaryNode(tree, receivers, driver_and_ports);
        if (node < 0)
          fail("net ", net, ": the inner receivers of output ", port,
               " branch from the driver's tree at more than one node, so no single ", port,
               "_fb pin serves them");
        if (node == drivers.front())
          fail("net ", net, ": the inner receivers of output ", port,
               " branch at the driver's own pin, where the ", port, "_fb pin would share its node");
        feedback.push_back({port + "_fb", net, "input", node});
        anchors = receivers;
        stops.insert(node);
      } else {
        anchors = drivers;
      }
    }
    if (box_pin.node < 0)
      fail("net ", net, ": its pin and port subtrees share more than one node, so it has no single "
           "boundary node; a net tapped between two of its physical ports is refused");
    for (int node : ports)
      if (node == box_pin.node)
        fail("net ", net, ": its boundary node is the physical port ", network.nodes[node].name,
             ", where the SPEF would join the gray box's pin with no wire; place the pin off "
             "the port");
    stops.insert(box_pin.node);
    partition.pins.push_back(box_pin);

    // Core side: reached from the anchors without crossing a boundary
    std::set<int> core_nodes(anchors.begin(), anchors.end());
    std::queue<int> open;
    for (int anchor : anchors)
      if (!stops.count(anchor)) open.push(anchor);
    std::set<int> core_resistors;
    while (!open.empty()) {
      const int at = open.front();
      open.pop();
      for (int index : resistors) {
        const Resistor& resistor = network.resistors[index];
        if (resistor.first != at && resistor.second != at) continue;
        core_resistors.insert(index);
        const int other = resistor.first == at ? resistor.second : resistor.first;
        if (core_nodes.insert(other).second && !stops.count(other)) open.push(other);
      }
    }
    for (int index : resistors) partition.promoted[index] = !core_resistors.count(index);
  }

  for (const BoxPin& box_pin : feedback) {
    for (const std::string& port : block.ports)
      if (port == box_pin.name) fail("feedback pin ", box_pin.name, " is also a module port");
    partition.pins.push_back(box_pin);
  }
  return partition;
}

}  // namespace degray::wires
