// ---------------------------------------------------------------------------
// readback.h     ledger, charge and path checks on written files
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace degray::wires {

// Limits of architecture section 4.2.
constexpr double charge_limit = 0.01e-15;   // F
constexpr double path_limit   = 0.01;       // share of the flat netlist's resistance

// One row for each net (charge), physical port (path) or wire (ledger), and the faults found.
struct CheckRow {
  std::string item;
  double written   = 0;      // core plus SPEF
  double reference = 0;      // flat netlist
  bool passed      = true;
  std::string note;
};

struct CheckResult {
  std::string check;         // ledger, charge, path
  std::vector<CheckRow> rows;
  std::vector<std::string> faults;
  bool passed() const { return faults.empty(); }
};

// The files of one block as written, and each physical port's logical port.
struct WrittenBlock {
  std::string name;                                 // module name
  std::string core;                                 // BLOCK.sp
  std::string flat;                                 // BLOCK_flat.sp
  std::string spef;                                 // BLOCK.spef
  std::map<std::string, std::string> physical;      // physical port to logical port
  std::set<int> records;                            // lines of the wiring's wires and vias
};

// Each reads the three files back by element name and throws "file:line: message" on a line it
// cannot parse, a missing file, subckt or section. A miss is a fault in the result, not a throw.
CheckResult checkLedger(const WrittenBlock& block);
CheckResult checkCharge(const WrittenBlock& block);
CheckResult checkPath(const WrittenBlock& block);

// Resistance between two nodes of a resistor network, by a solve of its conductance matrix.
// Throws when either node is absent or they are not joined. Exposed for tests.
struct ResistorElement {
  std::string first;
  std::string second;
  double ohm = 0;
};
double effectiveResistance(const std::vector<ResistorElement>& resistors, const std::string& from,
                           const std::string& to);

}  // namespace degray::wires
