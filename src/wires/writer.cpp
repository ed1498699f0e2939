// ---------------------------------------------------------------------------
// writer.cpp     core netlist, flat netlist and promoted SPEF
// ---------------------------------------------------------------------------

#include "wires/writer.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "wires/error.h"

namespace degray::wires {

const std::vector<std::string> supply_pins = {"VPWR", "VGND", "VPB", "VNB"};

namespace {

const std::string ground = "VGND";

std::string number(const char* format, double value) {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

// ohm with 4 decimals, F in SPICE as fF with 6 decimals
std::string ohms(double value) { return number("%.4f", value); }
std::string femto(double farad) { return number("%.6f", farad * 1e15); }

std::ofstream openOutput(const std::string& file) {
  std::ofstream out(file);
  if (!out) fail("cannot write ", file);
  return out;
}

// A supply pin of a cell joins the block's supply of the same name; a body pin that the kit
// ties elsewhere is not expected in sky130_fd_sc_hd.
std::string cellPinNode(const Network& network, const Instance& instance, const std::string& pin,
                        const std::function<std::string(int)>& name) {
  if (std::find(supply_pins.begin(), supply_pins.end(), pin) != supply_pins.end()) return pin;
  const auto found = network.pin_nodes.find(instance.name + "/" + pin);
  if (found == network.pin_nodes.end())
    fail("instance ", instance.name, " pin ", pin, " has no node");
  return name(found->second);
}

void writeCells(std::ostream& out, const Block& block,
                const std::map<std::string, CellNetlist>& cells) {
  std::set<std::string> used;
  for (const Instance& instance : block.instances) used.insert(instance.cell);
  for (const std::string& cell : used) {
    out << cells.at(cell).text;
    if (!cells.at(cell).text.empty() && cells.at(cell).text.back() != '\n') out << '\n';
    out << '\n';
  }
}

void writeInstances(std::ostream& out, const Block& block, const Network& network,
                    const std::map<std::string, CellNetlist>& cells,
                    const std::function<std::string(int)>& name) {
  for (const Instance& instance : block.instances) {
    out << "X" << instance.name;
    for (const std::string& pin : cells.at(instance.cell).pins)
      out << ' ' << cellPinNode(network, instance, pin, name);
    out << ' ' << instance.cell << '\n';
  }
}

std::string resistorName(const Resistor& resistor) {
  if (resistor.section == 0) return "RV" + std::to_string(resistor.line);
  return "RW" + std::to_string(resistor.line) + "_" + std::to_string(resistor.section);
}

// Ground capacitance summed by node name, in the order of first appearance.
struct GroundSum {
  std::vector<std::string> order;
  std::map<std::string, double> farad;

  void add(const std::string& node, double value) {
    if (!farad.count(node)) order.push_back(node);
    farad[node] += value;
  }
};

}  // namespace

// ---------------------------------------------------------------------------
// Cell netlists
// ---------------------------------------------------------------------------

std::map<std::string, CellNetlist> readCellNetlists(const Block& block, const std::string& folder) {
  std::map<std::string, CellNetlist> cells;
  for (const Instance& instance : block.instances) {
    if (cells.count(instance.cell)) continue;
    const std::string file = folder + "/" + instance.cell + ".spice";
    std::ifstream in(file);
    if (!in) fail("cannot read the cell netlist ", file);
    CellNetlist cell;
    cell.name = instance.cell;
    std::ostringstream text;
    text << in.rdbuf();
    cell.text = text.str();
    std::istringstream lines(cell.text);
    std::string line;
    while (std::getline(lines, line)) {
      std::istringstream fields(line);
      std::string keyword, name;
      fields >> keyword >> name;
      std::transform(keyword.begin(), keyword.end(), keyword.begin(), ::tolower);
      if (keyword != ".subckt" || name != instance.cell) continue;
      std::string pin;
      while (fields >> pin) cell.pins.push_back(pin);
    }
    if (cell.pins.empty()) fail(file, ": no .subckt line for ", instance.cell);
    cells[instance.cell] = cell;
  }
  return cells;
}

// ---------------------------------------------------------------------------
// Node names
// ---------------------------------------------------------------------------

std::string coreName(const Network& network, const Partition& partition, int node) {
  for (const BoxPin& pin : partition.pins)
    if (pin.node == node) return pin.name;
  return network.nodes[node].name;
}

std::string spefName(const Network& network, const Partition& partition, int node) {
  for (const BoxPin& pin : partition.pins)
    if (pin.node == node) return "core:" + pin.name;
  return network.nodes[node].name;
}

// ---------------------------------------------------------------------------
// Core netlist
// ---------------------------------------------------------------------------

void writeCore(const std::string& file, const Block& block, const Network& network,
               const Partition& partition, const std::map<std::string, CellNetlist>& cells) {
  std::ofstream out = openOutput(file);
  const auto name = [&](int node) { return coreName(network, partition, node); };
  const auto kept = [&](int resistor) { return !partition.promoted[resistor]; };

  out << "* " << block.name << ".sp, core netlist of " << block.name
      << ", written by degray block\n\n";
  writeCells(out, block, cells);

  out << ".subckt " << block.name;
  for (const BoxPin& pin : partition.pins) out << ' ' << pin.name;
  for (const std::string& pin : supply_pins) out << ' ' << pin;
  out << '\n';
  for (const BoxPin& pin : partition.pins)
    out << "* boundary " << pin.name << ' ' << network.nodes[pin.node].name << '\n';
  writeInstances(out, block, network, cells, name);

  // Wiring kept in the core
  for (const Resistor& resistor : network.resistors) {
    const int index = static_cast<int>(&resistor - network.resistors.data());
    if (!kept(index)) continue;
    out << resistorName(resistor) << ' ' << name(resistor.first) << ' ' << name(resistor.second)
        << ' ' << ohms(resistor.ohm) << '\n';
  }

  // Ground, with every coupling that the cut separates grounded at full value
  GroundSum sum;
  for (const GroundCapacitor& capacitor : network.ground)
    if (kept(capacitor.resistor)) sum.add(name(capacitor.node), capacitor.farad);
  int count = 0;
  std::ostringstream coupled;
  for (const Coupling& coupling : network.couplings) {
    const bool first  = kept(coupling.first_resistor);
    const bool second = kept(coupling.second_resistor);
    if (first && second)
      coupled << "CC" << ++count << ' ' << name(coupling.first) << ' ' << name(coupling.second)
              << ' ' << femto(coupling.farad) << "f\n";
    else if (first)
      sum.add(name(coupling.first), coupling.farad);
    else if (second)
      sum.add(name(coupling.second), coupling.farad);
  }
  int ground_count = 0;
  for (const std::string& node : sum.order)
    out << "CG" << ++ground_count << ' ' << node << ' ' << ground << ' ' << femto(sum.farad[node])
        << "f\n";
  out << coupled.str();
  out << ".ends " << block.name << '\n';
  if (!out) fail("cannot write ", file);
}

// ---------------------------------------------------------------------------
// Flat netlist
// ---------------------------------------------------------------------------

void writeFlat(const std::string& file, const Block& block, const Wiring& wiring,
               const Network& network, const std::map<std::string, CellNetlist>& cells) {
  std::ofstream out = openOutput(file);
  const auto name = [&](int node) { return network.nodes[node].name; };

  out << "* " << block.name << "_flat.sp, flat netlist of " << block.name
      << " with every wire, written by degray block\n\n";
  writeCells(out, block, cells);

  out << ".subckt " << block.name << "_flat";
  for (const std::string& port : block.ports)
    for (const PortRecord& record : wiring.ports)
      if (record.logical == port) out << ' ' << record.physical;
  for (const std::string& pin : supply_pins) out << ' ' << pin;
  out << '\n';
  writeInstances(out, block, network, cells, name);

  for (const Resistor& resistor : network.resistors)
    out << resistorName(resistor) << ' ' << name(resistor.first) << ' ' << name(resistor.second)
        << ' ' << ohms(resistor.ohm) << '\n';
  GroundSum sum;
  for (const GroundCapacitor& capacitor : network.ground)
    sum.add(name(capacitor.node), capacitor.farad);
  int count = 0;
  for (const std::string& node : sum.order)
    out << "CG" << ++count << ' ' << node << ' ' << ground << ' ' << femto(sum.farad[node]) << "f\n";
  count = 0;
  for (const Coupling& coupling : network.couplings)
    out << "CC" << ++count << ' ' << name(coupling.first) << ' ' << name(coupling.second) << ' '
        << femto(coupling.farad) << "f\n";
  out << ".ends " << block.name << "_flat\n";
  if (!out) fail("cannot write ", file);
}

// ---------------------------------------------------------------------------
// Promoted SPEF
// ---------------------------------------------------------------------------

void writeSpef(const std::string& file, const Block& block, const Wiring& wiring,
               const Network& network, const Partition& partition,
               const std::set<std::string>& open) {
  std::ofstream out = openOutput(file);

  // Open ports take the numbers after the greatest NET:number of their net, as OpenSTA reads no
  // other inner node name
  std::map<int, std::string> inner;
  std::map<std::string, long> last;
  for (const Node& node : network.nodes) {
    const std::string prefix = node.net + ':';
    if (node.name.compare(0, prefix.size(), prefix) == 0 &&
        node.name.find_first_not_of("0123456789", prefix.size()) == std::string::npos)
      last[node.net] = std::max(last[node.net], std::stol(node.name.substr(prefix.size())));
  }
  for (std::size_t k = 0; k < network.nodes.size(); ++k) {
    const Node& node = network.nodes[k];
    if (open.count(node.name) && node.name != node.net + ':')
      inner[static_cast<int>(k)] = node.net + ':' + std::to_string(++last[node.net]);
  }
  const auto name = [&](int node) {
    const auto found = inner.find(node);
    return found != inner.end() ? found->second : spefName(network, partition, node);
  };
  const auto promoted = [&](int resistor) { return partition.promoted[resistor]; };

  out << "*SPEF \"IEEE 1481-1998\"\n"
      << "*DESIGN \"" << block.name << "_harness\"\n"
      << "*DATE \"\"\n"
      << "*VENDOR \"degray\"\n"
      << "*PROGRAM \"degray block\"\n"
      << "*VERSION \"1\"\n"
      << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
      << "*DIVIDER /\n"
      << "*DELIMITER :\n"
      << "*BUS_DELIMITER [ ]\n"
      << "*T_UNIT 1 NS\n"
      << "*C_UNIT 1 FF\n"
      << "*R_UNIT 1 OHM\n"
      << "*L_UNIT 1 HENRY\n\n";

  for (const std::string& net : partition.port_nets) {
    // Capacitance of the promoted part
    GroundSum sum;
    for (const GroundCapacitor& capacitor : network.ground)
      if (promoted(capacitor.resistor) && network.nodes[capacitor.node].net == net)
        sum.add(name(capacitor.node), capacitor.farad);
    std::vector<std::string> couplings;
    double total_coupling = 0;
    for (const Coupling& coupling : network.couplings) {
      const bool first  = promoted(coupling.first_resistor);
      const bool second = promoted(coupling.second_resistor);
      const bool first_here  = network.nodes[coupling.first].net == net;
      const bool second_here = network.nodes[coupling.second].net == net;
      if (first && second && (first_here || second_here)) {
        const int here  = first_here ? coupling.first : coupling.second;
        const int there = first_here ? coupling.second : coupling.first;
        couplings.push_back(name(here) + ' ' + name(there) + ' ' + femto(coupling.farad));
        total_coupling += coupling.farad;
      } else if (first && first_here && !second) {
        sum.add(name(coupling.first), coupling.farad);
      } else if (second && second_here && !first) {
        sum.add(name(coupling.second), coupling.farad);
      }
    }
    double total = total_coupling;
    for (const auto& [node, farad] : sum.farad) total += farad;

    out << "*D_NET " << net << ' ' << femto(total) << "\n*CONN\n";
    const std::string direction = block.directions.at(net) == "input" ? "I" : "O";
    for (const PortRecord& record : wiring.ports)
      if (record.logical == net && !open.count(record.physical))
        out << "*P " << record.physical << ' ' << direction << " *C " << number("%.3f", record.x)
            << ' ' << number("%.3f", record.y) << '\n';
    for (const BoxPin& pin : partition.pins) {
      if (pin.net != net) continue;
      const Node& node = network.nodes[pin.node];
      out << "*I core:" << pin.name << ' ' << (pin.direction == "input" ? "I" : "O") << " *C "
          << number("%.3f", node.x) << ' ' << number("%.3f", node.y) << '\n';
    }

    out << "*CAP\n";
    int index = 0;
    for (const std::string& node : sum.order)
      out << ++index << ' ' << node << ' ' << femto(sum.farad[node]) << '\n';
    for (const std::string& coupling : couplings) out << ++index << ' ' << coupling << '\n';

    // The id of a wire section is its line times 1000 plus its section, 0 for a via, so
    // that the ledger reads each element's wire back.
    out << "*RES\n";
    for (const Resistor& resistor : network.resistors) {
      const int position = static_cast<int>(&resistor - network.resistors.data());
      if (!promoted(position) || network.nodes[resistor.first].net != net) continue;
      if (resistor.section >= 1000)
        fail("wire on line ", resistor.line, " has more than 999 sections");
      out << resistor.line * 1000 + resistor.section << ' ' << name(resistor.first) << ' '
          << name(resistor.second) << ' ' << ohms(resistor.ohm) << '\n';
    }
    out << "*END\n\n";
  }
  if (!out) fail("cannot write ", file);
}

// ---------------------------------------------------------------------------
// Stub and harness
// ---------------------------------------------------------------------------

void writeStub(const std::string& file, const Block& block, const Partition& partition) {
  std::ofstream out = openOutput(file);
  out << "/* " << block.name << "_stub.lib, gray-box pins of " << block.name
      << " without arcs, written by degray block */\n"
      << "library (" << block.name << "_stub) {\n"
      << "  delay_model : table_lookup;\n"
      << "  time_unit : \"1ns\";\n"
      << "  voltage_unit : \"1V\";\n"
      << "  current_unit : \"1mA\";\n"
      << "  pulling_resistance_unit : \"1kohm\";\n"
      << "  capacitive_load_unit (1, pf);\n"
      << "  nom_voltage : 1.8;\n"
      << "  nom_temperature : 25;\n"
      << "  nom_process : 1;\n"
      << "  cell (" << block.name << ") {\n";
  for (const BoxPin& pin : partition.pins)
    out << "    pin (" << pin.name << ") {\n"
        << "      direction : " << pin.direction << ";\n"
        << (pin.direction == "input" ? "      capacitance : 0;\n" : "")
        << "    }\n";
  out << "  }\n}\n";
  if (!out) fail("cannot write ", file);
}

void writeHarness(const std::string& file, const Block& block, const Wiring& wiring,
                  const Partition& partition, const std::set<std::string>& open) {
  std::ofstream out = openOutput(file);
  std::vector<const PortRecord*> ports;
  for (const std::string& port : block.ports)
    for (const PortRecord& record : wiring.ports)
      if (record.logical == port && !open.count(record.physical)) ports.push_back(&record);

  out << "// " << std::filesystem::path(file).filename().string()
      << ", harness of the gray box, written by degray block\n"
      << "module " << block.name << "_harness (";
  for (std::size_t index = 0; index < ports.size(); ++index)
    out << (index ? ", " : "") << ports[index]->physical;
  out << ");\n";
  for (const PortRecord* record : ports)
    out << "  " << record->direction << ' ' << record->physical << ";\n";

  // Physical ports of one logical port join its net; a physical port of the logical port's
  // own name is that net already.
  for (const std::string& port : block.ports) {
    bool own = false;
    for (const PortRecord* record : ports)
      own = own || (record->logical == port && record->physical == port);
    if (!own) out << "  wire " << port << ";\n";
    for (const PortRecord* record : ports)
      if (record->logical == port && record->physical != port) {
        if (record->direction == "input")
          out << "  assign " << port << " = " << record->physical << ";\n";
        else
          out << "  assign " << record->physical << " = " << port << ";\n";
      }
  }
  out << "  " << block.name << " core (";
  for (std::size_t index = 0; index < partition.pins.size(); ++index)
    out << (index ? ", " : "") << '.' << partition.pins[index].name << '('
        << partition.pins[index].net << ')';
  out << ");\nendmodule\n";
  if (!out) fail("cannot write ", file);
}

}  // namespace degray::wires
