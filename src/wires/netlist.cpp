// ---------------------------------------------------------------------------
// netlist.cpp     block netlist from yosys's JSON
// ---------------------------------------------------------------------------

#include "wires/netlist.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <deque>
#include <filesystem>
#include <fstream>
#include <sstream>

// Boost.JSON has no library on this machine, so this file compiles its source.
#include <boost/json/src.hpp>

#include "wires/error.h"

namespace degray::wires {

namespace fs = std::filesystem;
namespace json = boost::json;

namespace {

// ---------------------------------------------------------------------------
// JSON fields
// ---------------------------------------------------------------------------

// Line of a src attribute "file:LINE.COL-LINE.COL", or 0. Several sources are joined by '|'.
int sourceLine(const json::object& attributes) {
  const json::value* source = attributes.if_contains("src");
  if (!source || !source->is_string()) return 0;
  std::string text(source->get_string());
  text = text.substr(0, text.find('|'));
  const std::size_t colon = text.rfind(':');
  if (colon == std::string::npos) return 0;
  return std::atoi(text.c_str() + colon + 1);
}

int sourceLine(const json::object& owner, const char* key) {
  const json::value* attributes = owner.if_contains(key);
  return attributes && attributes->is_object() ? sourceLine(attributes->get_object()) : 0;
}

// A bit is a net number or one of the strings "0", "1", "x", "z".
std::string bitKey(const json::value& bit) {
  if (bit.is_int64()) return std::to_string(bit.get_int64());
  if (bit.is_string()) return std::string(bit.get_string());
  fail("yosys JSON bit is neither a number nor a string");
}

// ---------------------------------------------------------------------------
// Net names
// ---------------------------------------------------------------------------

// Bit key to net name. A port's own name wins, then a visible name, then any other, and the
// first in order within each.
std::map<std::string, std::string> netNames(const json::object& module) {
  std::map<std::string, std::pair<int, std::string>> chosen;
  const json::object& ports = module.at("ports").as_object();
  const json::object& netnames = module.at("netnames").as_object();

  for (const auto& [key, value] : netnames) {
    const std::string name(key);
    const json::object& net = value.as_object();
    const json::array& bits = net.at("bits").as_array();
    const json::value* hidden = net.if_contains("hide_name");
    const bool visible = name[0] != '$' && !(hidden && hidden->is_int64() && hidden->get_int64());
    const int rank = ports.contains(key) ? 0 : visible ? 1 : 2;

    // Bus bits by index, offset and upto as yosys gives them
    const json::value* offset_value = net.if_contains("offset");
    const json::value* upto_value = net.if_contains("upto");
    const long offset = offset_value ? offset_value->to_number<long>() : 0;
    const bool upto = upto_value && upto_value->to_number<long>();
    for (std::size_t index = 0; index < bits.size(); ++index) {
      std::string bit_name = name;
      if (bits.size() > 1) {
        const long position = upto ? offset + long(bits.size() - 1 - index) : offset + long(index);
        bit_name += "[" + std::to_string(position) + "]";
      }
      const std::string bit = bitKey(bits[index]);
      const auto old = chosen.find(bit);
      if (old == chosen.end() || rank < old->second.first) chosen[bit] = {rank, bit_name};
    }
  }

  std::map<std::string, std::string> names;
  for (const auto& [bit, ranked] : chosen) names[bit] = ranked.second;
  names["0"] = constantNet(false);
  names["1"] = constantNet(true);
  return names;
}

// ---------------------------------------------------------------------------
// Yosys run
// ---------------------------------------------------------------------------

// Last lines of a log file, for an error message.
std::string lastLines(const std::string& file, std::size_t count) {
  std::ifstream input(file);
  std::deque<std::string> lines;
  for (std::string line; std::getline(input, line);) {
    lines.push_back(line);
    if (lines.size() > count) lines.pop_front();
  }
  std::string text;
  for (const std::string& line : lines) text += "\n  " + line;
  return text;
}

std::string shellQuote(const std::string& text) {
  std::string quoted = "'";
  for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

}  // namespace

const std::string& constantNet(bool value) {
  static const std::string ground = "VGND";
  static const std::string power = "VPWR";
  return value ? power : ground;
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

namespace {

Block parseModule(const json::value& document, const std::string& verilog) {
  // One module
  const json::object& modules = document.at("modules").as_object();
  if (modules.size() != 1)
    failAt(verilog, 1, "the file holds ", modules.size(), " modules, expected one");
  Block block;
  block.file = verilog;
  block.name = std::string(modules.begin()->key());
  const json::object& module = modules.begin()->value().as_object();
  const json::object& netnames = module.at("netnames").as_object();
  const std::map<std::string, std::string> names = netNames(module);

  // Ports
  for (const auto& [key, value] : module.at("ports").as_object()) {
    const std::string port(key);
    const json::object& fields = value.as_object();
    const json::value* net = netnames.if_contains(key);
    const int line = std::max(net ? sourceLine(net->as_object(), "attributes") : 0, 1);

    const std::string direction(fields.at("direction").as_string());
    if (direction != "input" && direction != "output")
      failAt(verilog, line, "port ", port, " is ", direction, ", expected input or output");
    const json::array& bits = fields.at("bits").as_array();
    if (bits.size() > 1)
      failAt(verilog, line, "port ", port, " is a bus of ", bits.size(), " bits");
    if (bits.empty()) failAt(verilog, line, "port ", port, " names no net");
    if (!bits[0].is_int64())
      failAt(verilog, line, "port ", port, " is tied to ", bitKey(bits[0]), " and names no net");
    block.ports.push_back(port);
    block.directions[port] = direction;
  }

  // Instances
  for (const auto& [key, value] : module.at("cells").as_object()) {
    const json::object& cell = value.as_object();
    Instance instance;
    instance.name = std::string(key);
    instance.cell = std::string(cell.at("type").as_string());
    instance.line = std::max(sourceLine(cell, "attributes"), 1);
    for (const auto& [pin_key, bits_value] : cell.at("connections").as_object()) {
      const std::string pin(pin_key);
      const json::array& bits = bits_value.as_array();
      if (bits.empty())
        failAt(verilog, instance.line, "pin ", pin, " of instance ", instance.name,
               " is left open");
      if (bits.size() > 1)
        failAt(verilog, instance.line, "pin ", pin, " of instance ", instance.name, " has ",
               bits.size(), " bits");
      const auto name = names.find(bitKey(bits[0]));
      if (name == names.end())
        failAt(verilog, instance.line, "pin ", pin, " of instance ", instance.name,
               " is tied to ", bitKey(bits[0]));
      instance.pins[pin] = name->second;
    }
    block.instances.push_back(instance);
  }
  std::sort(block.instances.begin(), block.instances.end(),
            [](const Instance& a, const Instance& b) { return a.name < b.name; });

  // ngspice reads a '$' after white space as a comment and names without regard to case, so
  // such nets would be cut short or joined in the written netlists.
  std::map<std::string, std::pair<std::string, int>> folded;
  const auto claim = [&](const std::string& name, int line) {
    if (name.find('$') != std::string::npos)
      failAt(verilog, line, "net ", name, " holds '$', which ngspice reads as a comment");
    std::string lower = name;
    std::transform(lower.begin(), lower.end(), lower.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    const auto [seen, added] = folded.emplace(lower, std::make_pair(name, line));
    if (!added && seen->second.first != name)
      failAt(verilog, line, "nets ", seen->second.first, " and ", name,
             " differ only in case, which ngspice does not tell apart");
  };
  for (const std::string& port : block.ports) claim(port, 1);
  for (const Instance& instance : block.instances)
    for (const auto& [pin, net] : instance.pins) claim(net, instance.line);
  return block;
}

}  // namespace

// A missing or mistyped field throws boost::system::system_error, which gets the file's name.
Block parseYosysJson(const std::string& text, const std::string& verilog) {
  try {
    return parseModule(json::parse(text), verilog);
  } catch (const boost::system::system_error& error) {
    fail(verilog, ": yosys JSON is garbled: ", error.what());
  }
}

Block readVerilog(const std::string& verilog, const std::string& scratch) {
  fs::create_directories(scratch);
  const std::string stem = fs::path(verilog).stem().string();
  const std::string output = (fs::path(scratch) / (stem + ".json")).string();
  const std::string log = (fs::path(scratch) / (stem + ".yosys.log")).string();
  fs::remove(output);

  // TERM and TMPDIR are set as for every yosys run, because yosys-abc hangs when TERM is
  // unset or dumb and TMPDIR is long.
  const std::string script = "read_verilog \"" + verilog + "\"; write_json \"" + output + "\"";
  const std::string command = "TERM=xterm TMPDIR=/tmp yosys -q -p " + shellQuote(script) +
                              " > " + shellQuote(log) + " 2>&1";
  if (std::system(command.c_str()) != 0 || !fs::exists(output))
    fail(verilog, ": yosys failed to read the netlist:", lastLines(log, 8));

  std::ifstream input(output);
  std::ostringstream text;
  text << input.rdbuf();
  return parseYosysJson(text.str(), verilog);
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

void checkCells(const Block& block,
                const std::map<std::string, std::map<std::string, std::string>>& cell_pins) {
  for (const Instance& instance : block.instances) {
    const auto cell = cell_pins.find(instance.cell);
    if (cell == cell_pins.end())
      failAt(block.file, instance.line, "instance ", instance.name,
             " is a cell outside the library: ", instance.cell);
    for (const auto& [pin, direction] : cell->second)
      if (!instance.pins.count(pin))
        failAt(block.file, instance.line, "pin ", pin, " of instance ", instance.name,
               " is left open");
    for (const auto& [pin, net] : instance.pins)
      if (!cell->second.count(pin))
        failAt(block.file, instance.line, "instance ", instance.name, " connects pin ", pin,
               ", which ", instance.cell, " lacks");
  }
}

}  // namespace degray::wires
