// ---------------------------------------------------------------------------
// deck.h     SPICE deck templates with named fields
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <vector>

namespace degray::spice {

// Folder of the deck templates; DEGRAY_DECKS overrides the source tree's decks/.
std::string deckFolder();

// Replaces every {name} in TEXT. A field with no value, or a value for no field, throws
// naming the template and the field.
std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& fields,
                         const std::string& template_name);

// ---------------------------------------------------------------------------
// Cell bench
// ---------------------------------------------------------------------------

// One cell with a PWL source on every input and a capacitor on every output. A three-state
// output also gets a pull, a resistor to its own PWL source, open until a run alters it, and a
// keeper to the same source whose conductance in siemens follows a PWL source of its own.
struct CellBench {
  std::string title;
  std::string verb;
  std::string cell;
  std::string netlist;
  std::string model_file;
  std::string model_section;
  std::string options;
  double temperature = 25;
  std::vector<std::string> ports;                // the subcircuit's order
  std::map<std::string, double> supplies;        // port and volts
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> pulls;                // outputs with a pull
};

std::string cellDeck(const CellBench& bench);

// Ports of the subcircuit CELL in a netlist file, in order. Throws naming the file.
std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell);

// Device lines (X or M) of the subcircuit CELL in a netlist file. Throws naming the file and
// the cell when the subcircuit is absent, unterminated or holds no device.
int transistorCount(const std::string& netlist, const std::string& cell);

// Names in the deck, lower case as ngspice keeps them.
std::string nodeName(const std::string& pin);
std::string sourceName(const std::string& pin);
std::string loadName(const std::string& pin);
std::string pullName(const std::string& pin);
std::string pullSourceName(const std::string& pin);
std::string pullNodeName(const std::string& pin);
std::string keeperName(const std::string& pin);
std::string keeperSourceName(const std::string& pin);
std::string keeperNodeName(const std::string& pin);

// Resistance of a pull that a run leaves open, in ohm.
constexpr double open_pull = 1e15;

// Alter commands: a PWL source through (time, volts) points, a load capacitor, a pull's
// resistance and its source.
std::string pwlAlter(const std::string& pin, const std::vector<std::pair<double, double>>& points);
std::string loadAlter(const std::string& pin, double farads);
std::string pullAlter(const std::string& pin, double ohms);
std::string pullSourceAlter(const std::string& pin,
                            const std::vector<std::pair<double, double>>& points);

// The keeper's conductance through (time, siemens) points.
std::string keeperAlter(const std::string& pin,
                        const std::vector<std::pair<double, double>>& points);

// A three-state output whose enable is measured starts at RAIL with its driver off, held there
// through SIEMENS by the keeper, as another driver or a keeper holds a bus. The keeper lets go
// over the second half of LEAD, so the output sits at the rail, undriven, when the enabling
// input begins to move at LEAD. The pull stays open. The characterisation and the playback
// both take an enable's start from here.
std::vector<std::string> enableStartAlters(const std::string& pin, double rail, double lead,
                                           double siemens);

}  // namespace degray::spice
