// ---------------------------------------------------------------------------
// block.h     block functions and sensitised-path candidates
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "arcs/function.h"
#include "arcs/search.h"
#include "liberty/reader.h"
#include "wires/netlist.h"

namespace degray::arcs {

// Kit Liberty functions by cell name.
using CellFunctions = std::map<std::string, liberty::CellFunction>;

// The gray box of a block as functions of its pins: the logical inputs in module order, then an
// input NET_fb for each output whose driver also feeds inner cells, then the outputs.
struct BlockModel {
  std::string name;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::map<std::string, ExpressionPtr> functions;      // by output
  std::map<std::string, ExpressionPtr> three_states;   // three-state outputs only
  liberty::CellFunction pins;                          // for the characteriser and the writer
};

// Substitutes the cell functions along the netlist. The inner receivers of a net in FEEDBACK
// read the gray-box input NET_fb. Constants fold away. Throws naming the net on a
// combinational loop, a net with no driver or two, and a three-state output read inside.
BlockModel blockModel(const wires::Block& block, const CellFunctions& cells,
                      const std::set<std::string>& feedback);

// Ternary value of a net: 0, 1 or X for a net that follows the moving input.
enum class Ternary { Zero, One, Unknown };

Ternary evaluateTernary(const Expression& expression, const std::map<std::string, Ternary>& values);

// Candidates of one arc of a block, one for each sensitised path and the side pins that its
// cells see. Toggling candidates come from the block function as for a cell, and those that set
// the same side pins on the same cells of the path are merged into the first.
std::vector<Candidate> blockCandidates(const BlockModel& model, const wires::Block& block,
                                       const CellFunctions& cells,
                                       const std::set<std::string>& feedback,
                                       const std::string& input, const std::string& output,
                                       ArcType type);

// The output's driving cell in CANDIDATE's state after its edge: the cell's instance, the
// output edge and the value on each of its input pins. Candidates with one key drive the output
// alike at a large load, where the driver's last stage sets the slew.
std::string driverState(const wires::Block& block, const CellFunctions& cells,
                        const std::set<std::string>& feedback, const Candidate& candidate);

// Gray-box input pins that a cell reads beside PIN: for an input, those read by the cells that
// read PIN; for an output, those read by its driving cell. PIN itself is left out.
std::vector<std::string> pinNeighbours(const BlockModel& model, const wires::Block& block,
                                       const CellFunctions& cells,
                                       const std::set<std::string>& feedback,
                                       const std::string& pin);

}  // namespace degray::arcs
