// ---------------------------------------------------------------------------
// wiring.cpp     reader and checks of the wiring file
// ---------------------------------------------------------------------------

#include "wires/wiring.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "wires/error.h"

namespace degray::wires {

namespace {

const double tolerance = 1e-6;  // um

// ---------------------------------------------------------------------------
// Fields
// ---------------------------------------------------------------------------

struct Record {
  const std::string& file;
  int line;
  std::vector<std::string> fields;

  double number(std::size_t index) const {
    const std::string& text = fields[index];
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
      failAt(file, line, "garbled number '", text, "' in ", fields[0]);
    return value;
  }

  int count(std::size_t index) const {
    const std::string& text = fields[index];
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || end != text.c_str() + text.size())
      failAt(file, line, "garbled number '", text, "' in ", fields[0]);
    if (value < 1) failAt(file, line, "via count ", text, " is below 1");
    return static_cast<int>(value);
  }

  std::string layer(const Tech& tech, std::size_t index) const {
    if (!tech.isLayer(fields[index])) failAt(file, line, "unknown layer ", fields[index]);
    return tech.layer(fields[index]).name;
  }

  std::string cut(const Tech& tech, std::size_t index) const {
    if (!tech.isCut(fields[index])) failAt(file, line, "unknown cut ", fields[index]);
    return tech.cut(fields[index]).name;
  }
};

// ---------------------------------------------------------------------------
// Geometry
// ---------------------------------------------------------------------------

bool inside(const Outline& outline, double x, double y) {
  return x >= outline.x0 - tolerance && x <= outline.x1 + tolerance &&
         y >= outline.y0 - tolerance && y <= outline.y1 + tolerance;
}

bool onEdge(const Outline& outline, double x, double y) {
  return inside(outline, x, y) &&
         (std::abs(x - outline.x0) <= tolerance || std::abs(x - outline.x1) <= tolerance ||
          std::abs(y - outline.y0) <= tolerance || std::abs(y - outline.y1) <= tolerance);
}

void checkInside(const Record& record, const Outline& outline, double x, double y) {
  if (!inside(outline, x, y))
    failAt(record.file, record.line, record.fields[0], " at (", x, ", ", y,
           ") is outside the outline");
}

}  // namespace

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

Wiring readWiring(const std::string& file, const Tech& tech) {
  std::ifstream input(file);
  if (!input) fail(file, ": cannot open the wiring file");

  Wiring wiring;
  wiring.file = file;
  bool has_outline = false;
  std::map<std::string, PortRecord> logical_ports;
  std::map<std::string, int> physical_ports;

  // Field counts, least and most
  const std::map<std::string, std::pair<std::size_t, std::size_t>> sizes = {
    {"outline", {5, 5}}, {"port", {7, 7}}, {"pin", {6, 6}}, {"wire", {8, 8}}, {"via", {5, 6}},
  };

  std::string text;
  int line = 0;
  while (std::getline(input, text)) {
    ++line;
    const std::size_t comment = text.find('#');
    if (comment != std::string::npos) text.erase(comment);
    std::istringstream words(text);
    Record record{file, line, {}};
    for (std::string word; words >> word;) record.fields.push_back(word);
    if (record.fields.empty()) continue;

    // Record name and size
    const std::string& kind = record.fields[0];
    const auto size = sizes.find(kind);
    if (size == sizes.end()) failAt(file, line, "unknown record ", kind);
    const std::size_t fields = record.fields.size();
    const auto [least, most] = size->second;
    if (fields < least || fields > most) {
      const std::string expected = least == most ? std::to_string(least - 1)
                                                 : std::to_string(least - 1) + " or " +
                                                       std::to_string(most - 1);
      failAt(file, line, kind, " has ", fields - 1, " fields, expected ", expected);
    }

    // Outline first
    if (kind == "outline") {
      if (has_outline)
        failAt(file, line, "second outline, the first is on line ", wiring.outline.line);
      Outline& outline = wiring.outline;
      outline = {record.number(1), record.number(2), record.number(3), record.number(4), line};
      if (outline.x1 - outline.x0 <= tolerance || outline.y1 - outline.y0 <= tolerance)
        failAt(file, line, "outline has no area");
      has_outline = true;
      continue;
    }
    if (!has_outline) failAt(file, line, kind, " before the outline");
    const Outline& outline = wiring.outline;

    if (kind == "port") {
      PortRecord port{record.fields[1], record.fields[2], record.fields[3],
                      record.layer(tech, 4), record.number(5), record.number(6), line};
      if (port.direction != "input" && port.direction != "output")
        failAt(file, line, "port direction ", port.direction, " is neither input nor output");
      checkInside(record, outline, port.x, port.y);
      if (!onEdge(outline, port.x, port.y))
        failAt(file, line, "port ", port.physical, " is not on the outline's edge");

      const auto seen = physical_ports.find(port.physical);
      if (seen != physical_ports.end())
        failAt(file, line, "physical port ", port.physical, " is given twice, first on line ",
               seen->second);
      physical_ports[port.physical] = line;

      const auto logical = logical_ports.emplace(port.logical, port).first;
      if (logical->second.direction != port.direction)
        failAt(file, line, "logical port ", port.logical, " is ", port.direction, " on line ",
               line, " and ", logical->second.direction, " on line ", logical->second.line);
      wiring.ports.push_back(port);
    } else if (kind == "pin") {
      PinRecord pin{record.fields[1], record.fields[2], record.layer(tech, 3), record.number(4),
                    record.number(5), line};
      checkInside(record, outline, pin.x, pin.y);
      wiring.pins.push_back(pin);
    } else if (kind == "wire") {
      WireRecord wire{record.fields[1], record.layer(tech, 2), record.number(3),
                      record.number(4), record.number(5), record.number(6), record.number(7),
                      line};
      if (wire.width <= tolerance)
        failAt(file, line, "wire width ", wire.width, " is not positive");
      const bool horizontal = std::abs(wire.y1 - wire.y0) <= tolerance;
      const bool vertical = std::abs(wire.x1 - wire.x0) <= tolerance;
      if (horizontal && vertical) failAt(file, line, "wire has zero length");
      if (!horizontal && !vertical) failAt(file, line, "wire is neither horizontal nor vertical");
      checkInside(record, outline, wire.x0, wire.y0);
      checkInside(record, outline, wire.x1, wire.y1);

      // The shape, half the width to each side of the centre line, stays inside too
      const double half = wire.width / 2;
      const double across = horizontal ? wire.y0 : wire.x0;
      const double low  = horizontal ? outline.y0 : outline.x0;
      const double high = horizontal ? outline.y1 : outline.x1;
      if (across - half < low - tolerance || across + half > high + tolerance)
        failAt(file, line, "wire's shape, ", wire.width, " um wide, reaches outside the outline");
      wiring.wires.push_back(wire);
    } else {
      ViaRecord via{record.fields[1], record.cut(tech, 2), record.number(3), record.number(4),
                    fields == 6 ? record.count(5) : 1, line};
      checkInside(record, outline, via.x, via.y);
      wiring.vias.push_back(via);
    }
  }

  if (!has_outline) failAt(file, std::max(line, 1), "missing outline record");
  return wiring;
}

// ---------------------------------------------------------------------------
// Wiring against the netlist
// ---------------------------------------------------------------------------

void checkPins(const Wiring& wiring, const Block& block) {
  std::map<std::string, const Instance*> instances;
  for (const Instance& instance : block.instances) instances[instance.name] = &instance;

  for (const PinRecord& pin : wiring.pins) {
    const auto instance = instances.find(pin.instance);
    if (instance == instances.end())
      failAt(wiring.file, pin.line, "pin names instance ", pin.instance, ", which ", block.file,
             " lacks");
    if (!instance->second->pins.count(pin.pin))
      failAt(wiring.file, pin.line, "instance ", pin.instance, " (", instance->second->cell,
             ") has no pin ", pin.pin);
  }

  std::set<std::string> recorded;
  for (const PortRecord& port : wiring.ports) {
    const auto direction = block.directions.find(port.logical);
    if (direction == block.directions.end())
      failAt(wiring.file, port.line, "port ", port.logical, " is not a port of module ",
             block.name);
    if (direction->second != port.direction)
      failAt(wiring.file, port.line, "port ", port.logical, " is ", port.direction,
             " here and ", direction->second, " in module ", block.name);
    recorded.insert(port.logical);
  }

  for (const std::string& port : block.ports)
    if (!recorded.count(port))
      failAt(wiring.file, wiring.outline.line, "port ", port, " of module ", block.name,
             " has no physical port");
}

}  // namespace degray::wires
