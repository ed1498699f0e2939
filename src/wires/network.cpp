// ---------------------------------------------------------------------------
// network.cpp     RC networks of a block's wiring
// ---------------------------------------------------------------------------

#include "wires/network.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <queue>
#include <set>
#include <tuple>

#include "wires/error.h"

namespace degray::wires {

namespace {

// Coordinates are keyed on a 1 pm grid, so that ends given to 1e-6 um meet.
using Key = std::tuple<std::string, std::int64_t, std::int64_t>;

std::int64_t grid(double value) { return std::llround(value * 1e6); }

Key key(const std::string& layer, double x, double y) { return {layer, grid(x), grid(y)}; }

constexpr double tolerance = 1e-6;

// ---------------------------------------------------------------------------
// Sections
// ---------------------------------------------------------------------------

// One pi section along its wire, low end first.
struct Section {
  std::string net;
  std::string layer;
  bool horizontal = true;
  double level    = 0;       // y of a horizontal section, x of a vertical one
  double low      = 0;
  double high     = 0;
  double width    = 0;
  int low_node    = 0;
  int high_node   = 0;
  int resistor    = 0;
  int line        = 0;
  int record      = 0;       // index of its wire record
};

struct Shape {
  double x0, y0, x1, y1;
};

Shape shapeOf(const Section& section) {
  const double half = section.width / 2;
  if (section.horizontal)
    return {section.low, section.level - half, section.high, section.level + half};
  return {section.level - half, section.low, section.level + half, section.high};
}

Shape shapeOf(const WireRecord& wire) {
  const double half = wire.width / 2;
  const double x0 = std::min(wire.x0, wire.x1), x1 = std::max(wire.x0, wire.x1);
  const double y0 = std::min(wire.y0, wire.y1), y1 = std::max(wire.y0, wire.y1);
  if (wire.y0 == wire.y1) return {x0, y0 - half, x1, y1 + half};
  return {x0 - half, y0, x1 + half, y1};
}

// Touching edges count as an overlap, since they short the two nets.
bool touches(const Shape& a, const Shape& b) {
  return a.x0 <= b.x1 + tolerance && b.x0 <= a.x1 + tolerance && a.y0 <= b.y1 + tolerance &&
         b.y0 <= a.y1 + tolerance;
}

double intersection(const Shape& a, const Shape& b) {
  const double width  = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
  const double height = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
  return width > 0 && height > 0 ? width * height : 0;
}

// ---------------------------------------------------------------------------
// Intervals along a section
// ---------------------------------------------------------------------------

// A shape seen from a section, in the section's own axes: along the section (low, high) and
// across it (near, far).
struct Seen {
  double low, high, near, far;
};

Seen seenFrom(const Section& section, const Shape& shape) {
  if (section.horizontal) return {shape.x0, shape.x1, shape.y0, shape.y1};
  return {shape.y0, shape.y1, shape.x0, shape.x1};
}

// Length of [from, to] that no interval of BLOCKED covers.
double uncovered(double from, double to, std::vector<std::pair<double, double>> blocked) {
  std::sort(blocked.begin(), blocked.end());
  double free = 0, at = from;
  for (const auto& [low, high] : blocked) {
    if (high <= at) continue;
    if (low >= to) break;
    if (low > at) free += low - at;
    at = std::max(at, high);
    if (at >= to) break;
  }
  if (at < to) free += to - at;
  return free;
}

// Whether point (x, y) lies on the wire's centre line, ends included.
bool onCentreLine(const WireRecord& wire, double x, double y) {
  const double x0 = std::min(wire.x0, wire.x1), x1 = std::max(wire.x0, wire.x1);
  const double y0 = std::min(wire.y0, wire.y1), y1 = std::max(wire.y0, wire.y1);
  return x >= x0 - tolerance && x <= x1 + tolerance && y >= y0 - tolerance &&
         y <= y1 + tolerance && (std::fabs(x0 - x1) < tolerance || std::fabs(y0 - y1) < tolerance);
}

// ---------------------------------------------------------------------------
// Builder
// ---------------------------------------------------------------------------

class Builder {
 public:
  Builder(const Block& block, const Wiring& wiring, const Tech& tech)
      : block_(block), wiring_(wiring), tech_(tech) {}

  Network build();

 private:
  struct Point {
    std::string layer;
    double x, y;
  };

  int nodeAt(const std::string& net, const std::string& layer, double x, double y,
             const std::string& name = "");
  void wireNet(const std::string& net);
  void plainNet(const std::string& net);
  void couple();
  void sideEdges();
  double keptLength(const Section& section, bool upper) const;
  double facingLength(const Section& a, const Section& b, double from, double to) const;
  void checkShorts();
  void checkConnected(const std::string& net);

  const Block& block_;
  const Wiring& wiring_;
  const Tech& tech_;
  Network network_;
  std::map<Key, int> keyed_;
  std::map<std::string, int> counters_;
  std::vector<Section> sections_;
};

int Builder::nodeAt(const std::string& net, const std::string& layer, double x, double y,
                    const std::string& name) {
  const Key where = key(layer, x, y);
  const auto found = keyed_.find(where);
  if (found != keyed_.end()) {
    Node& node = network_.nodes[found->second];
    if (!name.empty()) node.name = name;
    return found->second;
  }
  Node node;
  node.net   = net;
  node.layer = layer;
  node.x     = x;
  node.y     = y;
  node.name  = name;
  network_.nodes.push_back(node);
  const int index = static_cast<int>(network_.nodes.size()) - 1;
  keyed_[where] = index;
  network_.net_nodes[net].push_back(index);
  return index;
}

void Builder::wireNet(const std::string& net) {
  keyed_.clear();

  // Points of interest on each layer
  std::vector<Point> points;
  std::vector<const WireRecord*> wires;
  for (const WireRecord& wire : wiring_.wires)
    if (wire.net == net) {
      wires.push_back(&wire);
      points.push_back({wire.layer, wire.x0, wire.y0});
      points.push_back({wire.layer, wire.x1, wire.y1});
    }
  for (const ViaRecord& via : wiring_.vias)
    if (via.net == net) {
      const Cut& cut = tech_.cut(via.cut);
      points.push_back({cut.bottom, via.x, via.y});
      points.push_back({cut.top, via.x, via.y});
    }
  std::vector<const PinRecord*> pins;
  for (const PinRecord& pin : wiring_.pins) {
    const Instance* instance = nullptr;
    for (const Instance& candidate : block_.instances)
      if (candidate.name == pin.instance) instance = &candidate;
    if (!instance) failAt(wiring_.file, pin.line, "pin names no instance: ", pin.instance);
    const auto connected = instance->pins.find(pin.pin);
    if (connected == instance->pins.end())
      failAt(wiring_.file, pin.line, "instance ", pin.instance, " has no pin ", pin.pin);
    if (connected->second != net) continue;
    pins.push_back(&pin);
    points.push_back({pin.layer, pin.x, pin.y});
  }
  std::vector<const PortRecord*> ports;
  for (const PortRecord& port : wiring_.ports)
    if (port.logical == net) {
      ports.push_back(&port);
      points.push_back({port.layer, port.x, port.y});
    }

  // Ports keep their own names
  for (const PortRecord* port : ports)
    network_.port_nodes[port->physical] = nodeAt(net, port->layer, port->x, port->y,
                                                 port->physical);

  // Wires split at every point on them, then into sections
  for (const WireRecord* wire : wires) {
    const bool horizontal = std::fabs(wire->y0 - wire->y1) < tolerance;
    const double level    = horizontal ? wire->y0 : wire->x0;
    std::vector<double> stops;
    for (const Point& point : points)
      if (point.layer == wire->layer && onCentreLine(*wire, point.x, point.y))
        stops.push_back(horizontal ? point.x : point.y);
    std::sort(stops.begin(), stops.end());
    stops.erase(std::unique(stops.begin(), stops.end(),
                            [](double a, double b) { return std::fabs(a - b) < tolerance; }),
                stops.end());

    const Layer& layer = tech_.layer(wire->layer);
    const double low_end  = stops.front();
    const double high_end = stops.back();
    int section = 0;
    for (std::size_t piece = 0; piece + 1 < stops.size(); ++piece) {
      const double from   = stops[piece];
      const double to     = stops[piece + 1];
      const int count     = std::max(1, static_cast<int>(std::ceil((to - from) / section_length - 1e-9)));
      const double length = (to - from) / count;
      for (int step = 0; step < count; ++step) {
        const double low  = from + step * length;
        const double high = step + 1 == count ? to : low + length;
        const auto at = [&](double along) {
          return horizontal ? nodeAt(net, wire->layer, along, level)
                            : nodeAt(net, wire->layer, level, along);
        };
        Section piece_section;
        piece_section.net        = net;
        piece_section.layer      = wire->layer;
        piece_section.horizontal = horizontal;
        piece_section.level      = level;
        piece_section.low        = low;
        piece_section.high       = high;
        piece_section.width      = wire->width;
        piece_section.low_node   = at(low);
        piece_section.high_node  = at(high);
        piece_section.line       = wire->line;
        piece_section.record     = static_cast<int>(wire - wiring_.wires.data());

        Resistor resistor;
        resistor.first   = piece_section.low_node;
        resistor.second  = piece_section.high_node;
        resistor.ohm     = layer.sheet_resistance * (high - low) / wire->width;
        resistor.line    = wire->line;
        resistor.section = ++section;
        network_.resistors.push_back(resistor);
        piece_section.resistor = static_cast<int>(network_.resistors.size()) - 1;

        // Area, half at each end; the side edges follow once every shape is known
        const double span = high - low;
        const double capacitance = layer.area_capacitance * span * wire->width;
        network_.ground.push_back({piece_section.low_node, piece_section.resistor, capacitance / 2});
        network_.ground.push_back({piece_section.high_node, piece_section.resistor, capacitance / 2});

        // End edges of the record
        const double end = layer.perimeter_capacitance * wire->width;
        if (std::fabs(low - low_end) < tolerance)
          network_.ground.push_back({piece_section.low_node, piece_section.resistor, end});
        if (std::fabs(high - high_end) < tolerance)
          network_.ground.push_back({piece_section.high_node, piece_section.resistor, end});
        sections_.push_back(piece_section);
      }
    }
  }

  // Vias join the nodes of their two layers
  for (const ViaRecord& via : wiring_.vias) {
    if (via.net != net) continue;
    const Cut& cut = tech_.cut(via.cut);
    Resistor resistor;
    resistor.first   = nodeAt(net, cut.bottom, via.x, via.y);
    resistor.second  = nodeAt(net, cut.top, via.x, via.y);
    resistor.ohm     = cut.resistance / via.count;
    resistor.line    = via.line;
    resistor.section = 0;
    network_.resistors.push_back(resistor);
  }

  // Pins
  for (const PinRecord* pin : pins)
    network_.pin_nodes[pin->instance + "/" + pin->pin] = nodeAt(net, pin->layer, pin->x, pin->y);

  // Names NET:N in order of creation
  int& counter = counters_[net];
  for (int index : network_.net_nodes[net])
    if (network_.nodes[index].name.empty())
      network_.nodes[index].name = net + ":" + std::to_string(++counter);

  // Every node must touch a wire or via, and every pin of the net must have a record
  std::vector<int> degree(network_.nodes.size(), 0);
  for (const Resistor& resistor : network_.resistors) {
    ++degree[resistor.first];
    ++degree[resistor.second];
  }
  for (const PinRecord* pin : pins)
    if (degree[network_.pin_nodes[pin->instance + "/" + pin->pin]] == 0)
      failAt(wiring_.file, pin->line, "pin ", pin->instance, "/", pin->pin, " at (", pin->x, ", ",
             pin->y, ") on ", pin->layer, " lies on no wire or via of net ", net);
  for (const PortRecord* port : ports)
    if (degree[network_.port_nodes[port->physical]] == 0)
      failAt(wiring_.file, port->line, "port ", port->physical, " at (", port->x, ", ", port->y,
             ") on ", port->layer, " lies on no wire or via of net ", net);
  for (const ViaRecord& via : wiring_.vias) {
    if (via.net != net) continue;
    const Cut& cut = tech_.cut(via.cut);
    for (const std::string& layer : {cut.bottom, cut.top}) {
      const int index = keyed_.at(key(layer, via.x, via.y));
      bool pinned = false;
      for (const PinRecord* pin : pins)
        pinned = pinned || network_.pin_nodes[pin->instance + "/" + pin->pin] == index;
      for (const PortRecord* port : ports)
        pinned = pinned || network_.port_nodes[port->physical] == index;
      if (degree[index] < 2 && !pinned)
        failAt(wiring_.file, via.line, "via of net ", net, " at (", via.x, ", ", via.y,
               ") joins nothing on ", layer);
    }
  }
  for (const Instance& instance : block_.instances)
    for (const auto& [pin, pin_net] : instance.pins)
      if (pin_net == net && !network_.pin_nodes.count(instance.name + "/" + pin)) {
        const int line = wires.empty() ? wiring_.vias.front().line : wires.front()->line;
        failAt(wiring_.file, line, "net ", net, " has wiring but no pin record for ",
               instance.name, "/", pin);
      }
}

// A net with no wiring joins its pins at one node named after the net.
void Builder::plainNet(const std::string& net) {
  Node node;
  node.name = net;
  node.net  = net;
  network_.nodes.push_back(node);
  const int index = static_cast<int>(network_.nodes.size()) - 1;
  network_.net_nodes[net].push_back(index);
  for (const Instance& instance : block_.instances)
    for (const auto& [pin, pin_net] : instance.pins)
      if (pin_net == net) network_.pin_nodes[instance.name + "/" + pin] = index;
}

void Builder::checkConnected(const std::string& net) {
  const std::vector<int>& nodes = network_.net_nodes[net];
  if (nodes.size() < 2) return;
  std::map<int, std::vector<int>> next;
  for (const Resistor& resistor : network_.resistors) {
    if (network_.nodes[resistor.first].net != net) continue;
    next[resistor.first].push_back(resistor.second);
    next[resistor.second].push_back(resistor.first);
  }

  // Reach from the first port, or the first pin when the net has no port
  int start = -1;
  for (const PortRecord& port : wiring_.ports)
    if (port.logical == net && start < 0) start = network_.port_nodes.at(port.physical);
  if (start < 0)
    for (const auto& [name, index] : network_.pin_nodes)
      if (network_.nodes[index].net == net && start < 0) start = index;
  if (start < 0) return;
  std::set<int> reached{start};
  std::queue<int> open;
  open.push(start);
  while (!open.empty()) {
    const int at = open.front();
    open.pop();
    for (int other : next[at])
      if (reached.insert(other).second) open.push(other);
  }

  for (const PortRecord& port : wiring_.ports)
    if (port.logical == net && !reached.count(network_.port_nodes.at(port.physical)))
      failAt(wiring_.file, port.line, "port ", port.physical, " has no path to the rest of net ",
             net);
  for (const PinRecord& pin : wiring_.pins) {
    const auto found = network_.pin_nodes.find(pin.instance + "/" + pin.pin);
    if (found != network_.pin_nodes.end() && network_.nodes[found->second].net == net &&
        !reached.count(found->second))
      failAt(wiring_.file, pin.line, "pin ", pin.instance, "/", pin.pin,
             " has no path to the physical ports of net ", net);
  }
}

// ---------------------------------------------------------------------------
// Shorts and coupling
// ---------------------------------------------------------------------------

void Builder::checkShorts() {
  for (std::size_t first = 0; first < wiring_.wires.size(); ++first)
    for (std::size_t second = first + 1; second < wiring_.wires.size(); ++second) {
      const WireRecord& a = wiring_.wires[first];
      const WireRecord& b = wiring_.wires[second];
      if (a.net == b.net || a.layer != b.layer) continue;
      if (touches(shapeOf(a), shapeOf(b)))
        failAt(wiring_.file, b.line, "wire of net ", b.net, " touches the wire of net ", a.net,
               " on line ", a.line, " on ", a.layer);
    }
}

void Builder::couple() {
  for (std::size_t first = 0; first < sections_.size(); ++first)
    for (std::size_t second = first + 1; second < sections_.size(); ++second) {
      const Section& a = sections_[first];
      const Section& b = sections_[second];
      if (a.net == b.net) continue;

      // Sidewall coupling on one layer
      if (a.layer == b.layer) {
        if (a.horizontal != b.horizontal) continue;
        const double from    = std::max(a.low, b.low);
        const double to      = std::min(a.high, b.high);
        const double spacing = std::fabs(a.level - b.level) - (a.width + b.width) / 2;
        if (to - from <= tolerance || spacing > tech_.sidehalo) continue;
        const double facing = facingLength(a, b, from, to);
        if (facing <= tolerance) continue;
        const Layer& layer = tech_.layer(a.layer);
        const double farad = layer.sidewall * facing / (spacing + layer.sidewall_offset);
        network_.couplings.push_back({a.low_node, b.low_node, a.resistor, b.resistor, farad / 2});
        network_.couplings.push_back({a.high_node, b.high_node, a.resistor, b.resistor, farad / 2});
        continue;
      }

      // Overlap coupling across adjacent planes
      const double per_area = tech_.overlapCapacitance(a.layer, b.layer);
      if (per_area == 0) continue;
      const Shape shape_a = shapeOf(a);
      const Shape shape_b = shapeOf(b);
      const double area = intersection(shape_a, shape_b);
      if (area <= 0) continue;
      const double x = (std::max(shape_a.x0, shape_b.x0) + std::min(shape_a.x1, shape_b.x1)) / 2;
      const double y = (std::max(shape_a.y0, shape_b.y0) + std::min(shape_a.y1, shape_b.y1)) / 2;
      const auto nearest = [&](const Section& section) {
        const double along = section.horizontal ? x : y;
        return along - section.low <= section.high - along ? section.low_node : section.high_node;
      };
      network_.couplings.push_back({nearest(a), nearest(b), a.resistor, b.resistor,
                                    per_area * area});
    }
}

// Length over which A and B face each other with no third shape between them, since Magic
// couples only edges that see each other.
double Builder::facingLength(const Section& a, const Section& b, double from, double to) const {
  const double half_a = a.width / 2, half_b = b.width / 2;
  const double gap_low  = std::min(a.level + half_a, b.level + half_b);
  const double gap_high = std::max(a.level - half_a, b.level - half_b);
  std::vector<std::pair<double, double>> blocked;
  for (std::size_t index = 0; index < wiring_.wires.size(); ++index) {
    const WireRecord& wire = wiring_.wires[index];
    if (wire.layer != a.layer || static_cast<int>(index) == a.record ||
        static_cast<int>(index) == b.record)
      continue;
    const Seen seen = seenFrom(a, shapeOf(wire));
    if (seen.far <= gap_low + tolerance || seen.near >= gap_high - tolerance) continue;
    if (seen.high <= from || seen.low >= to) continue;
    blocked.push_back({seen.low, seen.high});
  }
  return uncovered(from, to, blocked);
}

// Perimeter capacitance of one side edge, each part scaled by the share of its fringe that
// reaches the substrate past the nearest facing shape: (2 / pi) atan(m d), m = 0.02 x the area
// capacitance in aF/um2, as Magic's extraction computes it.
double Builder::keptLength(const Section& section, bool upper) const {
  const double edge = section.level + (upper ? 1 : -1) * section.width / 2;
  const double multiplier = 0.02 * tech_.layer(section.layer).area_capacitance * 1e18;
  struct Facing {
    double low, high, distance;
  };
  std::vector<Facing> facing;
  for (std::size_t index = 0; index < wiring_.wires.size(); ++index) {
    const WireRecord& wire = wiring_.wires[index];
    if (wire.layer != section.layer || static_cast<int>(index) == section.record) continue;
    const Seen seen = seenFrom(section, shapeOf(wire));
    if (seen.high <= section.low + tolerance || seen.low >= section.high - tolerance) continue;
    double distance = 0;
    if (upper) {
      if (seen.far <= edge + tolerance || seen.near >= edge + tech_.sidehalo) continue;
      distance = std::max(0.0, seen.near - edge);
    } else {
      if (seen.near >= edge - tolerance || seen.far <= edge - tech_.sidehalo) continue;
      distance = std::max(0.0, edge - seen.far);
    }
    facing.push_back({std::max(seen.low, section.low), std::min(seen.high, section.high), distance});
  }

  // Piecewise along the edge, the nearest facing shape rules
  std::vector<double> stops = {section.low, section.high};
  for (const Facing& part : facing) {
    stops.push_back(part.low);
    stops.push_back(part.high);
  }
  std::sort(stops.begin(), stops.end());
  double kept = 0;
  for (std::size_t piece = 0; piece + 1 < stops.size(); ++piece) {
    const double from = stops[piece], to = stops[piece + 1];
    if (to - from <= 0) continue;
    const double middle = (from + to) / 2;
    double share = 1;
    for (const Facing& part : facing)
      if (part.low <= middle && middle <= part.high)
        share = std::min(share, 2 / M_PI * std::atan(multiplier * part.distance));
    kept += share * (to - from);
  }
  return kept;
}

void Builder::sideEdges() {
  for (const Section& section : sections_) {
    const Layer& layer = tech_.layer(section.layer);
    const double capacitance =
        layer.perimeter_capacitance * (keptLength(section, true) + keptLength(section, false));
    network_.ground.push_back({section.low_node, section.resistor, capacitance / 2});
    network_.ground.push_back({section.high_node, section.resistor, capacitance / 2});
  }
}

Network Builder::build() {
  checkShorts();

  // Nets with wiring, then plain nets
  std::set<std::string> wired;
  for (const WireRecord& wire : wiring_.wires) wired.insert(wire.net);
  for (const ViaRecord& via : wiring_.vias) wired.insert(via.net);
  for (const PortRecord& port : wiring_.ports)
    if (!wired.count(port.logical))
      failAt(wiring_.file, port.line, "port ", port.physical, " of net ", port.logical,
             " has no wire");
  std::set<std::string> all;
  for (const Instance& instance : block_.instances)
    for (const auto& [pin, net] : instance.pins) all.insert(net);
  for (const std::string& net : wired) {
    if (!all.count(net)) {
      int line = 0;
      for (const WireRecord& wire : wiring_.wires)
        if (wire.net == net && !line) line = wire.line;
      for (const ViaRecord& via : wiring_.vias)
        if (via.net == net && !line) line = via.line;
      failAt(wiring_.file, line, "net ", net, " is not a net of module ", block_.name);
    }
    wireNet(net);
  }
  for (const std::string& net : all)
    if (!wired.count(net)) plainNet(net);
  for (const std::string& net : wired) checkConnected(net);

  sideEdges();
  couple();
  return std::move(network_);
}

}  // namespace

// ---------------------------------------------------------------------------
// Network
// ---------------------------------------------------------------------------

int Network::node(const std::string& name) const {
  for (std::size_t index = 0; index < nodes.size(); ++index)
    if (nodes[index].name == name) return static_cast<int>(index);
  fail("no node ", name, " in the network");
}

Network buildNetwork(const Block& block, const Wiring& wiring, const Tech& tech) {
  return Builder(block, wiring, tech).build();
}

double netCapacitance(const Network& network, const std::string& net) {
  double total = 0;
  for (const GroundCapacitor& capacitor : network.ground)
    if (network.nodes[capacitor.node].net == net) total += capacitor.farad;
  for (const Coupling& coupling : network.couplings)
    if (network.nodes[coupling.first].net == net || network.nodes[coupling.second].net == net)
      total += coupling.farad;
  return total;
}

}  // namespace degray::wires
