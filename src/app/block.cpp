// ---------------------------------------------------------------------------
// block.cpp     the block verb: foliation, promotion and read-back checks
// ---------------------------------------------------------------------------

#include "app/block.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include <boost/program_options.hpp>

#include "liberty/kit.h"
#include "liberty/reader.h"
#include "wires/context.h"
#include "wires/cut.h"
#include "wires/netlist.h"
#include "wires/network.h"
#include "wires/readback.h"
#include "wires/tech.h"
#include "wires/wiring.h"
#include "wires/writer.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace degray::app {

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// ---------------------------------------------------------------------------
// Cells of the library
// ---------------------------------------------------------------------------

// A cell belongs to the library when the kit Liberty has it and its extracted netlist exists.
wires::CellPins libraryPins(const wires::Block& block, const std::string& liberty,
                            const std::string& netlists) {
  wires::CellPins pins;
  std::set<std::string> cells;
  for (const wires::Instance& instance : block.instances) cells.insert(instance.cell);
  for (const std::string& cell : cells) {
    if (!fs::exists(netlists + "/" + cell + ".spice")) continue;
    liberty::CellFunction function;
    try {
      function = liberty::readCellFunction(liberty, cell);
    } catch (const std::exception&) {
      continue;
    }
    for (const liberty::PinFunction& pin : function.pins) pins[cell][pin.name] = pin.direction;
  }
  return pins;
}

// ---------------------------------------------------------------------------
// Promotion report
// ---------------------------------------------------------------------------

void writeReport(const std::string& file, const std::string& run, const wires::Block& block,
                 const wires::Wiring& wiring, const wires::Network& network,
                 const wires::Partition& partition,
                 const std::vector<wires::CheckResult>& checks) {
  std::ofstream out(file);
  if (!out) throw std::runtime_error("cannot write " + file);

  out << "# Promotion of " << block.name << "\n\n"
      << "Written by `degray block` in run " << (run.empty() ? "(unnamed)" : run) << " from "
      << wiring.file << ".\n\n";

  // Wires by side
  out << "## 1 Port nets\n\n"
      << "The table gives, for each port net, the wire and via records whose sections all went "
         "to the SPEF (promoted), those that stayed in the core netlist (kept), and those split "
         "by the boundary node, with the promoted resistance and capacitance.\n\n"
      << "| port net | boundary node | promoted records | kept records | split records | "
         "promoted R (ohm) | promoted ground C (fF) | promoted coupling C (fF) |\n"
      << "|---|---|---|---|---|---:|---:|---:|\n";
  for (const std::string& net : partition.port_nets) {
    std::map<int, std::set<bool>> sides;
    double resistance = 0;
    for (std::size_t index = 0; index < network.resistors.size(); ++index) {
      const wires::Resistor& resistor = network.resistors[index];
      if (network.nodes[resistor.first].net != net) continue;
      sides[resistor.line].insert(partition.promoted[index]);
      if (partition.promoted[index]) resistance += resistor.ohm;
    }
    std::vector<std::string> promoted, kept, split;
    for (const auto& [line, side] : sides)
      (side.size() == 2 ? split : *side.begin() ? promoted : kept).push_back(std::to_string(line));
    const auto join = [](const std::vector<std::string>& lines) {
      std::string text;
      for (const std::string& line : lines) text += (text.empty() ? "" : ", ") + line;
      return text.empty() ? std::string("none") : text;
    };
    double ground = 0, coupling = 0;
    for (const wires::GroundCapacitor& capacitor : network.ground)
      if (network.nodes[capacitor.node].net == net && partition.promoted[capacitor.resistor])
        ground += capacitor.farad;
    for (const wires::Coupling& pair : network.couplings) {
      const bool first  = network.nodes[pair.first].net == net && partition.promoted[pair.first_resistor];
      const bool second = network.nodes[pair.second].net == net && partition.promoted[pair.second_resistor];
      if (first || second) coupling += pair.farad;
    }
    out << "| " << net << " | " << network.nodes[partition.pin(net).node].name << " | "
        << join(promoted) << " | " << join(kept) << " | " << join(split) << " | "
        << format("%.2f", resistance) << " | " << format("%.3f", ground * 1e15) << " | "
        << format("%.3f", coupling * 1e15) << " |\n";
  }

  // Coupling by pair of nets
  out << "\n## 2 Coupling capacitance\n\n"
      << "The table sums the coupling capacitors by pair of nets and by where the cut sends "
         "them. A capacitor between a promoted and a kept section is written to ground at full "
         "value on both sides.\n\n"
      << "| net | other net | written as | C (fF) |\n|---|---|---|---:|\n";
  std::map<std::tuple<std::string, std::string, std::string>, double> pairs;
  for (const wires::Coupling& pair : network.couplings) {
    std::string first = network.nodes[pair.first].net, second = network.nodes[pair.second].net;
    bool first_promoted  = partition.promoted[pair.first_resistor];
    bool second_promoted = partition.promoted[pair.second_resistor];
    if (second < first) {
      std::swap(first, second);
      std::swap(first_promoted, second_promoted);
    }
    const std::string kind = first_promoted && second_promoted     ? "SPEF coupling"
                             : !first_promoted && !second_promoted ? "core coupling"
                                                                   : "ground on both sides";
    pairs[{first, second, kind}] += pair.farad;
  }
  for (const auto& [key, farad] : pairs)
    out << "| " << std::get<0>(key) << " | " << std::get<1>(key) << " | " << std::get<2>(key)
        << " | " << format("%.3f", farad * 1e15) << " |\n";

  // Path resistance
  out << "\n## 3 Read-back checks\n\n"
      << "The path check compares, for each physical port, the SPEF's resistance to the gray "
         "box's pin with the flat netlist's (limit 1 %).\n\n"
      << "| physical port | SPEF (ohm) | flat (ohm) |\n|---|---:|---:|\n";
  for (const wires::CheckResult& check : checks)
    if (check.check == "path")
      for (const wires::CheckRow& row : check.rows)
        out << "| " << row.item << " | " << format("%.3f", row.written) << " | "
            << format("%.3f", row.reference) << " |\n";
  out << "\nThe checks ended as follows.\n\n| check | rows | faults |\n|---|---:|---:|\n";
  for (const wires::CheckResult& check : checks)
    out << "| " << check.check << " | " << check.rows.size() << " | " << check.faults.size()
        << " |\n";
}

}  // namespace

// ---------------------------------------------------------------------------
// Verb
// ---------------------------------------------------------------------------

int block(int argc, char** argv) {
  po::options_description options("degray block");
  options.add_options()
      ("help", "this text")
      ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
      ("block", po::value<std::string>()->required(),
       "folder of the block: NAME.v, NAME.wires and contexts/*.sdc")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("netlists", po::value<std::string>()->default_value("build/extracted"),
       "folder of the extracted cell netlists")
      ("run", po::value<std::string>()->default_value(""), "name of the run, for the report");
  po::variables_map values;
  po::store(po::parse_command_line(argc, argv, options), values);
  if (values.count("help")) {
    std::cout << options;
    return 0;
  }
  po::notify(values);

  const liberty::Kit kit = liberty::findKit(values["kit"].as<std::string>());
  const liberty::Corner corner = liberty::selectCorner(kit);
  fs::path source = values["block"].as<std::string>();
  if (source.filename().empty()) source = source.parent_path();
  const std::string name = source.filename().string();
  const std::string folder = values["build"].as<std::string>() + "/" + corner.name + "/blocks";
  fs::create_directories(folder + "/" + name + ".yosys");

  // Inputs
  const wires::Tech tech = wires::readTech(wires::techFile(kit.name));
  const wires::Block block =
      wires::readVerilog((source / (name + ".v")).string(), folder + "/" + name + ".yosys");
  if (block.name != name)
    throw std::runtime_error(block.file + ": module " + block.name + " is not named " + name);
  const wires::CellPins cell_pins =
      libraryPins(block, corner.file, values["netlists"].as<std::string>());
  wires::checkCells(block, cell_pins);
  const wires::Wiring wiring = wires::readWiring((source / (name + ".wires")).string(), tech);
  wires::checkPins(wiring, block);
  std::vector<std::string> contexts;
  if (fs::exists(source / "contexts"))
    for (const auto& entry : fs::directory_iterator(source / "contexts"))
      if (entry.path().extension() == ".sdc") contexts.push_back(entry.path().string());
  std::sort(contexts.begin(), contexts.end());
  for (const std::string& context : contexts) wires::readContext(context, wiring);
  std::cout << name << ": " << block.instances.size() << " instances, " << block.ports.size()
            << " logical ports, " << wiring.ports.size() << " physical ports, "
            << wiring.wires.size() << " wires, " << wiring.vias.size() << " vias, "
            << contexts.size() << " contexts\n";

  // Foliation and the cut
  const wires::Network network = wires::buildNetwork(block, wiring, tech);
  const wires::Partition partition = wires::cutPorts(block, wiring, network, cell_pins);
  std::size_t promoted = 0;
  for (bool side : partition.promoted) promoted += side;
  std::cout << name << ": " << network.nodes.size() << " nodes, " << network.resistors.size()
            << " wire sections and vias, " << promoted << " promoted, "
            << network.couplings.size() << " coupling capacitors\n";

  // Files
  const auto cells = wires::readCellNetlists(block, values["netlists"].as<std::string>());
  wires::WrittenBlock written;
  written.name = name;
  written.core = folder + "/" + name + ".sp";
  written.flat = folder + "/" + name + "_flat.sp";
  written.spef = folder + "/" + name + ".spef";
  for (const wires::PortRecord& port : wiring.ports) written.physical[port.physical] = port.logical;
  for (const wires::WireRecord& wire : wiring.wires) written.records.insert(wire.line);
  for (const wires::ViaRecord& via : wiring.vias) written.records.insert(via.line);
  wires::writeCore(written.core, block, network, partition, cells);
  wires::writeFlat(written.flat, block, wiring, network, cells);
  wires::writeSpef(written.spef, block, wiring, network, partition);
  wires::writeStub(folder + "/" + name + "_stub.lib", block, partition);
  wires::writeHarness(folder + "/" + name + "_harness.v", block, wiring, partition);
  std::cout << "wrote " << written.core << ", " << written.flat << ", " << written.spef << "\n";

  // Read-back checks
  std::vector<wires::CheckResult> checks = {wires::checkLedger(written),
                                            wires::checkCharge(written),
                                            wires::checkPath(written)};
  bool passed = true;
  for (const wires::CheckResult& check : checks) {
    std::cout << name << ": " << check.check << " check, " << check.rows.size() << " rows, "
              << (check.passed() ? "passed" : "failed") << "\n";
    for (const std::string& fault : check.faults) std::cout << "  " << fault << "\n";
    passed = passed && check.passed();
  }
  writeReport(folder + "/" + name + ".promotion.md", values["run"].as<std::string>(), block,
              wiring, network, partition, checks);
  return passed ? 0 : 1;
}

}  // namespace degray::app
