// ---------------------------------------------------------------------------
// readback.cpp     ledger, charge and path checks on written files
// ---------------------------------------------------------------------------

#include "wires/readback.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <queue>
#include <set>
#include <sstream>

#include <Eigen/Dense>

#include "wires/error.h"

namespace degray::wires {

namespace {

const std::set<std::string> supplies = {"VPWR", "VGND", "VPB", "VNB", "0"};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

// A SPICE number with an optional scale suffix (f, p, n, u, m, k, meg, g).
double spiceValue(const std::string& text, const std::string& file, int line) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    failAt(file, line, "garbled value ", text);
  }
  const std::string suffix = lower(text.substr(used));
  static const std::map<std::string, double> scales = {
      {"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
      {"m", 1e-3}, {"k", 1e3},   {"meg", 1e6}, {"g", 1e9}};
  const auto scale = scales.find(suffix);
  if (scale == scales.end()) failAt(file, line, "garbled value ", text);
  return value * scale->second;
}

std::string text(const std::string& file) {
  std::ifstream in(file);
  if (!in) fail("cannot read ", file);
  std::ostringstream content;
  content << in.rdbuf();
  return content.str();
}

// ---------------------------------------------------------------------------
// SPICE subckt
// ---------------------------------------------------------------------------

struct Element {
  std::string name;
  std::string first;
  std::string second;
  double value = 0;
  int line     = 0;
};

struct Subckt {
  std::string file;
  std::vector<std::string> ports;
  std::vector<Element> resistors;
  std::vector<Element> capacitors;
  std::map<std::string, std::string> boundaries;   // gray-box pin to network node
};

Subckt readSubckt(const std::string& file, const std::string& name) {
  Subckt subckt;
  subckt.file = file;
  std::istringstream lines(text(file));
  std::string line;
  int number = 0;
  bool inside = false, found = false, ended = false;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream fields(line);
    std::vector<std::string> words;
    for (std::string word; fields >> word;) words.push_back(word);
    if (words.empty()) continue;
    const std::string first = lower(words.front());
    if (!inside) {
      if (first == ".subckt" && words.size() > 1 && words[1] == name) {
        inside = found = true;
        subckt.ports.assign(words.begin() + 2, words.end());
      }
      continue;
    }
    if (first == ".ends") {
      ended = true;
      break;
    }
    if (first == "*") {
      if (words.size() == 4 && words[1] == "boundary") subckt.boundaries[words[2]] = words[3];
      continue;
    }
    if (first[0] == '*' || first[0] == 'x') continue;
    if ((first[0] == 'r' || first[0] == 'c') && words.size() == 4) {
      Element element{words[0], words[1], words[2], spiceValue(words[3], file, number), number};
      (first[0] == 'r' ? subckt.resistors : subckt.capacitors).push_back(element);
      continue;
    }
    failAt(file, number, "unparsed line in subckt ", name, ": ", line);
  }
  if (!found) fail(file, ": no subckt ", name);
  if (!ended) fail(file, ": subckt ", name, " has no .ends");
  return subckt;
}

// ---------------------------------------------------------------------------
// SPEF
// ---------------------------------------------------------------------------

struct SpefNet {
  std::string name;
  std::vector<std::string> physical;               // *P entries
  std::vector<std::string> pins;                   // *I entries without the instance
  std::vector<std::pair<std::string, double>> ground;
  std::vector<Element> couplings;
  std::vector<Element> resistors;                  // name is the id
};

struct Spef {
  std::string file;
  std::vector<SpefNet> nets;
};

double unitScale(const std::vector<std::string>& words, const std::string& file, int line) {
  if (words.size() != 3) failAt(file, line, "garbled unit line");
  const double scale = spiceValue(words[1], file, line);
  static const std::map<std::string, double> units = {
      {"FF", 1e-15}, {"PF", 1e-12}, {"OHM", 1}, {"KOHM", 1e3}, {"NS", 1e-9}, {"PS", 1e-12},
      {"HENRY", 1},  {"MH", 1e-3},  {"UH", 1e-6}};
  const auto unit = units.find(words[2]);
  if (unit == units.end()) failAt(file, line, "unknown unit ", words[2]);
  return scale * unit->second;
}

Spef readSpef(const std::string& file) {
  Spef spef;
  spef.file = file;
  std::istringstream lines(text(file));
  std::string line, section;
  int number = 0;
  double farad = 0, ohm = 0;
  SpefNet* net = nullptr;
  while (std::getline(lines, line)) {
    ++number;
    const std::size_t comment = line.find("//");
    if (comment != std::string::npos) line.erase(comment);
    std::istringstream fields(line);
    std::vector<std::string> words;
    for (std::string word; fields >> word;) words.push_back(word);
    if (words.empty()) continue;
    const std::string& head = words.front();

    if (head == "*C_UNIT") {
      farad = unitScale(words, file, number);
    } else if (head == "*R_UNIT") {
      ohm = unitScale(words, file, number);
    } else if (head == "*D_NET") {
      if (words.size() != 3) failAt(file, number, "garbled *D_NET line");
      if (farad == 0 || ohm == 0) failAt(file, number, "*D_NET before *C_UNIT and *R_UNIT");
      spef.nets.push_back({});
      net = &spef.nets.back();
      net->name = words[1];
      section.clear();
    } else if (head == "*CONN" || head == "*CAP" || head == "*RES") {
      if (!net) failAt(file, number, head, " outside a *D_NET");
      section = head;
    } else if (head == "*END") {
      if (!net) failAt(file, number, "*END outside a *D_NET");
      net = nullptr;
      section.clear();
    } else if (!net) {
      if (head[0] != '*') failAt(file, number, "unparsed line: ", line);
    } else if (section == "*CONN") {
      if (words.size() < 3 || (head != "*P" && head != "*I"))
        failAt(file, number, "garbled *CONN entry: ", line);
      if (head == "*P") net->physical.push_back(words[1]);
      else net->pins.push_back(words[1]);
    } else if (section == "*CAP") {
      if (words.size() == 3)
        net->ground.push_back({words[1], spiceValue(words[2], file, number) * farad});
      else if (words.size() == 4)
        net->couplings.push_back(
            {words[0], words[1], words[2], spiceValue(words[3], file, number) * farad, number});
      else
        failAt(file, number, "garbled *CAP entry: ", line);
    } else if (section == "*RES") {
      if (words.size() != 4) failAt(file, number, "garbled *RES entry: ", line);
      net->resistors.push_back(
          {words[0], words[1], words[2], spiceValue(words[3], file, number) * ohm, number});
    } else {
      failAt(file, number, "unparsed line: ", line);
    }
  }
  if (net) fail(file, ": *D_NET ", net->name, " has no *END");
  if (spef.nets.empty()) fail(file, ": no *D_NET");
  return spef;
}

// ---------------------------------------------------------------------------
// Nets of written nodes
// ---------------------------------------------------------------------------

// NET:N belongs to NET, a physical port to its logical port, any other name to itself.
std::string netOf(const std::string& node, const std::map<std::string, std::string>& physical) {
  const auto port = physical.find(node);
  if (port != physical.end()) return port->second;
  const std::size_t colon = node.rfind(':');
  if (colon != std::string::npos) return node.substr(0, colon);
  return node;
}

// The core names each gray-box pin's node after the pin; its comment gives the network node.
std::string coreNode(const Subckt& core, const std::string& node) {
  const auto found = core.boundaries.find(node);
  return found == core.boundaries.end() ? node : found->second;
}

void addCapacitors(const std::vector<Element>& capacitors, const std::function<std::string(const std::string&)>& net,
                   std::map<std::string, double>& totals) {
  for (const Element& capacitor : capacitors) {
    const bool first  = !supplies.count(capacitor.first);
    const bool second = !supplies.count(capacitor.second);
    if (first) totals[net(capacitor.first)] += capacitor.value;
    if (second) totals[net(capacitor.second)] += capacitor.value;
  }
}

// RW<line>_<section> or RV<line>, as the writer names wire sections and vias.
std::string wireIdentity(const std::string& name) {
  if (name.size() > 2 && (name.compare(0, 2, "RW") == 0 || name.compare(0, 2, "RV") == 0))
    return name;
  return "";
}

std::string spefIdentity(const std::string& id, const std::string& file, int line) {
  long value = 0;
  try {
    std::size_t used = 0;
    value = std::stol(id, &used);
    if (used != id.size() || value <= 0) throw std::invalid_argument(id);
  } catch (const std::exception&) {
    failAt(file, line, "garbled resistor id ", id);
  }
  const long section = value % 1000;
  const long wire    = value / 1000;
  if (section == 0) return "RV" + std::to_string(wire);
  return "RW" + std::to_string(wire) + "_" + std::to_string(section);
}

}  // namespace

// ---------------------------------------------------------------------------
// Effective resistance
// ---------------------------------------------------------------------------

double effectiveResistance(const std::vector<ResistorElement>& resistors, const std::string& from,
                           const std::string& to) {
  if (from == to) return 0;

  // Component of FROM
  std::map<std::string, std::vector<const ResistorElement*>> touching;
  for (const ResistorElement& resistor : resistors) {
    if (resistor.ohm <= 0) fail("resistor between ", resistor.first, " and ", resistor.second,
                                " is not positive");
    touching[resistor.first].push_back(&resistor);
    touching[resistor.second].push_back(&resistor);
  }
  if (!touching.count(from)) fail("no resistor touches node ", from);
  if (!touching.count(to)) fail("no resistor touches node ", to);
  std::map<std::string, int> index{{from, 0}};
  std::queue<std::string> open;
  open.push(from);
  while (!open.empty()) {
    const std::string at = open.front();
    open.pop();
    for (const ResistorElement* resistor : touching[at]) {
      const std::string& other = resistor->first == at ? resistor->second : resistor->first;
      if (index.emplace(other, static_cast<int>(index.size())).second) open.push(other);
    }
  }
  if (!index.count(to)) fail("nodes ", from, " and ", to, " are not joined");

  // Conductance matrix with FROM grounded, one ampere into TO
  const int size = static_cast<int>(index.size()) - 1;
  Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(size, size);
  std::set<const ResistorElement*> seen;
  for (const auto& [node, list] : touching)
    for (const ResistorElement* resistor : list) {
      if (!index.count(resistor->first) || !seen.insert(resistor).second) continue;
      const int a = index[resistor->first] - 1;
      const int b = index[resistor->second] - 1;
      const double g = 1 / resistor->ohm;
      if (a >= 0) conductance(a, a) += g;
      if (b >= 0) conductance(b, b) += g;
      if (a >= 0 && b >= 0) {
        conductance(a, b) -= g;
        conductance(b, a) -= g;
      }
    }
  Eigen::VectorXd current = Eigen::VectorXd::Zero(size);
  current(index[to] - 1) = 1;
  const Eigen::VectorXd voltage = conductance.ldlt().solve(current);
  return voltage(index[to] - 1);
}

// ---------------------------------------------------------------------------
// Ledger
// ---------------------------------------------------------------------------

CheckResult checkLedger(const WrittenBlock& block) {
  const Subckt core = readSubckt(block.core, block.name);
  const Subckt flat = readSubckt(block.flat, block.name + "_flat");
  const Spef spef   = readSpef(block.spef);

  CheckResult result;
  result.check = "ledger";
  std::map<std::string, int> in_core, in_spef;
  std::set<std::string> in_flat;
  for (const Element& resistor : flat.resistors) {
    const std::string identity = wireIdentity(resistor.name);
    if (identity.empty())
      result.faults.push_back(block.flat + ":" + std::to_string(resistor.line) + ": " +
                              resistor.name + " carries no wire's line");
    else if (!in_flat.insert(identity).second)
      result.faults.push_back(identity + " appears twice in the flat netlist");
  }
  for (const Element& resistor : core.resistors) {
    const std::string identity = wireIdentity(resistor.name);
    if (identity.empty())
      result.faults.push_back(block.core + ":" + std::to_string(resistor.line) + ": " +
                              resistor.name + " carries no wire's line");
    else
      ++in_core[identity];
  }
  for (const SpefNet& net : spef.nets)
    for (const Element& resistor : net.resistors)
      ++in_spef[spefIdentity(resistor.name, block.spef, resistor.line)];
  if (in_flat.empty()) result.faults.push_back(block.flat + ": no wire in the flat netlist");

  // Every wire and via record of the wiring file reaches the flat netlist
  std::set<int> flat_records;
  for (const std::string& identity : in_flat)
    flat_records.insert(std::stoi(identity.substr(2)));
  for (int record : block.records)
    if (!flat_records.count(record))
      result.faults.push_back("wiring line " + std::to_string(record) +
                              " has no element in the flat netlist");
  for (int record : flat_records)
    if (!block.records.count(record))
      result.faults.push_back("the flat netlist has wire line " + std::to_string(record) +
                              ", which is no wire or via of the wiring file");

  for (const std::string& identity : in_flat) {
    const int count = in_core[identity] + in_spef[identity];
    CheckRow row;
    row.item      = identity;
    row.written   = count;
    row.reference = 1;
    row.note      = in_core[identity] && in_spef[identity] ? "core and SPEF"
                    : in_core[identity]                   ? "core"
                    : in_spef[identity]                   ? "SPEF"
                                                          : "neither";
    row.passed = count == 1;
    if (!row.passed)
      result.faults.push_back(identity + " appears " + std::to_string(count) +
                              " times in core and SPEF (" + row.note + ")");
    result.rows.push_back(row);
  }
  for (const auto* written : {&in_core, &in_spef})
    for (const auto& [identity, count] : *written)
      if (count > 0 && !in_flat.count(identity))
        result.faults.push_back(identity + " is written but is not in the flat netlist");
  return result;
}

// ---------------------------------------------------------------------------
// Charge
// ---------------------------------------------------------------------------

CheckResult checkCharge(const WrittenBlock& block) {
  const Subckt core = readSubckt(block.core, block.name);
  const Subckt flat = readSubckt(block.flat, block.name + "_flat");
  const Spef spef   = readSpef(block.spef);

  std::map<std::string, double> written, reference;
  addCapacitors(core.capacitors,
                [&](const std::string& node) { return netOf(coreNode(core, node), block.physical); },
                written);
  for (const SpefNet& net : spef.nets) {
    for (const auto& [node, farad] : net.ground) written[net.name] += farad;
    for (const Element& coupling : net.couplings) written[net.name] += coupling.value;
  }
  addCapacitors(flat.capacitors,
                [&](const std::string& node) { return netOf(node, block.physical); }, reference);

  CheckResult result;
  result.check = "charge";
  std::set<std::string> nets;
  for (const auto& [net, farad] : written) nets.insert(net);
  for (const auto& [net, farad] : reference) nets.insert(net);
  for (const std::string& net : nets) {
    CheckRow row;
    row.item      = net;
    row.written   = written[net];
    row.reference = reference[net];
    row.passed    = std::fabs(row.written - row.reference) <= charge_limit;
    if (!row.passed) {
      char text[160];
      std::snprintf(text, sizeof text, "net %s: core and SPEF %.4f fF, flat %.4f fF", net.c_str(),
                    row.written * 1e15, row.reference * 1e15);
      result.faults.push_back(text);
    }
    result.rows.push_back(row);
  }
  if (nets.empty()) result.faults.push_back("no capacitance in the written files");
  return result;
}

// ---------------------------------------------------------------------------
// Path
// ---------------------------------------------------------------------------

CheckResult checkPath(const WrittenBlock& block) {
  const Subckt core = readSubckt(block.core, block.name);
  const Subckt flat = readSubckt(block.flat, block.name + "_flat");
  const Spef spef   = readSpef(block.spef);

  std::vector<ResistorElement> flat_resistors;
  for (const Element& resistor : flat.resistors)
    flat_resistors.push_back({resistor.first, resistor.second, resistor.value});

  CheckResult result;
  result.check = "path";
  for (const auto& [physical, logical] : block.physical) {
    const SpefNet* net = nullptr;
    for (const SpefNet& candidate : spef.nets)
      if (candidate.name == logical) net = &candidate;
    if (!net) fail(block.spef, ": no *D_NET ", logical, " for physical port ", physical);
    const auto boundary = core.boundaries.find(logical);
    if (boundary == core.boundaries.end())
      fail(block.core, ": no boundary comment for ", logical);

    std::vector<ResistorElement> spef_resistors;
    for (const Element& resistor : net->resistors)
      spef_resistors.push_back({resistor.first, resistor.second, resistor.value});

    CheckRow row;
    row.item = physical;
    row.written   = effectiveResistance(spef_resistors, physical, "core:" + logical);
    row.reference = effectiveResistance(flat_resistors, physical, boundary->second);
    row.passed    = std::fabs(row.written - row.reference) <= path_limit * row.reference;
    if (!row.passed) {
      char text[200];
      std::snprintf(text, sizeof text, "port %s: SPEF %.3f ohm to core:%s, flat %.3f ohm to %s",
                    physical.c_str(), row.written, logical.c_str(), row.reference,
                    boundary->second.c_str());
      result.faults.push_back(text);
    }
    result.rows.push_back(row);
  }
  if (block.physical.empty()) result.faults.push_back("no physical port to check");
  return result;
}

}  // namespace degray::wires
