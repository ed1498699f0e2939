// ---------------------------------------------------------------------------
// netlist.h     block netlist read through yosys
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <vector>

namespace degray::wires {

// ---------------------------------------------------------------------------
// Block netlist
// ---------------------------------------------------------------------------

struct Instance {
  std::string name;
  std::string cell;                              // sky130_fd_sc_hd__a2bb2o_2
  std::map<std::string, std::string> pins;       // pin to net
  int line = 0;                                  // from yosys's src attribute
};

struct Block {
  std::string name;                              // module name
  std::string file;                              // the Verilog file
  std::vector<std::string> ports;                // logical ports, in module order
  std::map<std::string, std::string> directions; // port to input or output
  std::vector<Instance> instances;               // in name order
};

// A net tied to a constant is named VPWR (1) or VGND (0).
const std::string& constantNet(bool value);

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

// Reads text written by yosys's write_json for the Verilog file VERILOG, which holds one
// module. Throws "file:line: message" naming the Verilog file: more than one module, a bus port,
// an inout port, a port that names no net, a pin left open.
Block parseYosysJson(const std::string& json, const std::string& verilog);

// Runs yosys (read_verilog, write_json) into SCRATCH and parses its output. Throws when yosys
// fails, with its last lines.
Block readVerilog(const std::string& verilog, const std::string& scratch);

// Checks every instance against the cells of the library: the cell is one of CELLS and each of
// its pins is connected. CELL_PINS gives each cell's signal pins with direction (input, output).
// Throws "file:line: message" naming the Verilog file and the instance's line.
void checkCells(const Block& block,
                const std::map<std::string, std::map<std::string, std::string>>& cell_pins);

}  // namespace degray::wires
