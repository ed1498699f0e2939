// ---------------------------------------------------------------------------
// cell_cases.h     extracted kit cells as test subjects and decks
// ---------------------------------------------------------------------------

#pragma once

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "arcs/characterise.h"
#include "arcs/function.h"
#include "liberty/kit.h"
#include "spice/deck.h"

namespace degray::extracted {

// The extracted inv_1 as a one-cell block: its own candidates, one driver state an edge and no
// neighbours, which make the characteriser take the block path.
inline arcs::Subject inverterBlock() {
  arcs::Subject subject;
  subject.name     = "sky130_fd_sc_hd__inv_1";
  subject.netlist  = "build/extracted/sky130_fd_sc_hd__inv_1.spice";
  subject.function.name = subject.name;
  subject.function.pins = {{"A", "input", "", ""}, {"Y", "output", "!A", ""}};
  subject.area     = 4.0;
  subject.candidates = [](const std::string& input, const std::string& output,
                          arcs::ArcType type) {
    if (type != arcs::ArcType::Combinational) return std::vector<arcs::Candidate>{};
    return arcs::enumerateCandidates(*arcs::Expression::parse("!A"), {"A"}, input, output);
  };
  subject.driver_state = [](const arcs::Candidate& candidate) {
    return std::string("u1 ") + spice::edgeName(candidate.output_edge);
  };
  subject.neighbours = [](const std::string&) { return std::vector<std::string>{}; };
  return subject;
}

// A deck of the extracted CELL, named without the kit's prefix, in FOLDER with the cell bench's
// sources, loads and pulls. Returns the deck's absolute path.
inline std::string cellDeck(const std::string& folder, const std::string& cell,
                                 const std::vector<std::string>& inputs,
                                 const std::vector<std::string>& outputs,
                                 const std::vector<std::string>& pulls,
                                 const std::string& title) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const std::string name = "sky130_fd_sc_hd__" + cell;
  const std::string netlist =
      std::filesystem::absolute("build/extracted/" + name + ".spice").string();
  spice::CellBench bench;
  bench.title = title;
  bench.verb = "test";
  bench.cell = name;
  bench.netlist = netlist;
  bench.model_file = kit.model_file;
  bench.model_section = kit.model_section;
  bench.options = "noinit klu " + spice::Tolerances().text();
  bench.temperature = corner.temperature;
  bench.ports = spice::subcircuitPorts(netlist, name);
  bench.supplies = {{kit.power_pin, corner.voltage}, {kit.nwell_pin, corner.voltage},
                    {kit.ground_pin, 0.0}, {kit.pwell_pin, 0.0}};
  bench.inputs = inputs;
  bench.outputs = outputs;
  bench.pulls = pulls;
  const std::string deck = folder + "/" + cell + ".sp";
  std::ofstream(deck) << spice::cellDeck(bench);
  return std::filesystem::absolute(deck).string();
}

}  // namespace degray::extracted
