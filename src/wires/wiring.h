// ---------------------------------------------------------------------------
// wiring.h     records of a block's wiring file
// ---------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

#include "wires/netlist.h"
#include "wires/tech.h"

namespace degray::wires {

// ---------------------------------------------------------------------------
// Records
// ---------------------------------------------------------------------------

// Coordinates and widths in um. Every record keeps its line as its identity.
struct Outline {
  double x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  int line  = 0;
};

struct PortRecord {
  std::string logical;
  std::string physical;
  std::string direction;               // input, output
  std::string layer;                   // type name, aliases resolved
  double x = 0, y = 0;
  int line = 0;
};

struct PinRecord {
  std::string instance;
  std::string pin;
  std::string layer;
  double x = 0, y = 0;
  int line = 0;
};

// Horizontal or vertical. The shape is the centre line widened by half the width on each
// side, with no extension past its ends.
struct WireRecord {
  std::string net;
  std::string layer;
  double x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  double width = 0;
  int line = 0;
};

struct ViaRecord {
  std::string net;
  std::string cut;                     // type name, aliases resolved
  double x = 0, y = 0;
  int count = 1;
  int line  = 0;
};

struct Wiring {
  std::string file;
  Outline outline;
  std::vector<PortRecord> ports;
  std::vector<PinRecord> pins;
  std::vector<WireRecord> wires;
  std::vector<ViaRecord> vias;
};

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

// Reads a wiring file and checks each record on its own: known record, field count, numbers,
// layer and cut names known to TECH, positive width and count, a horizontal or vertical wire
// inside the outline, a port on the outline's edge, one direction for each logical port and one
// record for each physical port. Throws "file:line: message".
Wiring readWiring(const std::string& file, const Tech& tech);

// Checks the wiring against the block netlist: each pin record names an instance and one of its
// pins, each port record names a module port with the module's direction, and each module port
// has a port record. Throws "file:line: message" with the record's line, or with the outline's
// line for a module port that no record names.
void checkPins(const Wiring& wiring, const Block& block);

}  // namespace degray::wires
