// ---------------------------------------------------------------------------
// deck.cpp     SPICE deck templates with named fields
// ---------------------------------------------------------------------------

#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/run.h"

namespace degray::spice {

namespace {

std::string lower(std::string text) {
  for (char& c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string readTemplate(const std::string& name) {
  const std::string file = deckFolder() + "/" + name;
  std::ifstream stream(file);
  if (!stream)
    throw std::runtime_error("can't read deck template " + file);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

}  // namespace

std::string deckFolder() {
  if (const char* folder = std::getenv("DEGRAY_DECKS"))
    return folder;
  return std::string(DEGRAY_SOURCE_DIR) + "/decks";
}

std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& fields,
                         const std::string& template_name) {
  std::string out;
  std::set<std::string> used;
  std::size_t at = 0;
  for (;;) {
    std::size_t open = text.find('{', at);
    if (open == std::string::npos) {
      out += text.substr(at);
      break;
    }
    std::size_t close = text.find('}', open);
    if (close == std::string::npos)
      throw std::runtime_error(template_name + ": a field opened with '{' is never closed");
    const std::string name = text.substr(open + 1, close - open - 1);
    auto found = fields.find(name);
    if (found == fields.end())
      throw std::runtime_error(template_name + ": field {" + name + "} has no value");
    out += text.substr(at, open - at) + found->second;
    used.insert(name);
    at = close + 1;
  }
  for (const auto& [name, value] : fields)
    if (!used.count(name))
      throw std::runtime_error(template_name + ": no field {" + name + "} takes the value given");
  return out;
}

// ---------------------------------------------------------------------------
// Cell bench
// ---------------------------------------------------------------------------

std::string nodeName(const std::string& pin) {
  return lower(pin);
}

std::string sourceName(const std::string& pin) {
  return "v_" + lower(pin);
}

std::string loadName(const std::string& pin) {
  return "c_" + lower(pin);
}

std::string pullName(const std::string& pin) {
  return "r_pull_" + lower(pin);
}

std::string pullSourceName(const std::string& pin) {
  return "v_pull_" + lower(pin);
}

std::string pullNodeName(const std::string& pin) {
  return "pull_" + lower(pin);
}

std::string keeperName(const std::string& pin) {
  return "b_keep_" + lower(pin);
}

std::string keeperSourceName(const std::string& pin) {
  return "v_keep_" + lower(pin);
}

std::string keeperNodeName(const std::string& pin) {
  return "keep_" + lower(pin);
}

std::string cellDeck(const CellBench& bench) {
  std::ostringstream supplies, sources, loads, pulls, ports;
  for (std::size_t k = 0; k < bench.ports.size(); ++k)
    ports << (k ? " " : "") << nodeName(bench.ports[k]);
  for (const auto& [pin, volts] : bench.supplies)
    supplies << sourceName(pin) << " " << nodeName(pin) << " 0 " << exact(volts) << "\n";
  for (const std::string& pin : bench.inputs)
    sources << sourceName(pin) << " " << nodeName(pin) << " 0 pwl(0 0 1 0)\n";
  for (const std::string& pin : bench.outputs)
    loads << loadName(pin) << " " << nodeName(pin) << " 0 1e-15\n";
  for (const std::string& pin : bench.pulls) {
    if (std::find(bench.outputs.begin(), bench.outputs.end(), pin) == bench.outputs.end())
      throw std::runtime_error("a pull on " + pin + ", which is no output of " + bench.cell);
    pulls << pullName(pin) << " " << nodeName(pin) << " " << pullNodeName(pin) << " "
          << exact(open_pull) << "\n"
          << pullSourceName(pin) << " " << pullNodeName(pin) << " 0 pwl(0 0 1 0)\n"
          << keeperName(pin) << " " << nodeName(pin) << " " << pullNodeName(pin) << " i=v("
          << keeperNodeName(pin) << ")*v(" << nodeName(pin) << "," << pullNodeName(pin)
          << ")\n"
          << keeperSourceName(pin) << " " << keeperNodeName(pin) << " 0 pwl(0 0 1 0)\n";
  }
  if (bench.pulls.empty())
    pulls << "* none\n";

  auto trim = [](std::string text) {
    while (!text.empty() && text.back() == '\n')
      text.pop_back();
    return text;
  };
  return fillTemplate(readTemplate("cell.sp"),
                      {{"title", bench.title},
                       {"verb", bench.verb},
                       {"model_file", bench.model_file},
                       {"model_section", bench.model_section},
                       {"temperature", exact(bench.temperature)},
                       {"options", bench.options},
                       {"netlist", bench.netlist},
                       {"ports", ports.str()},
                       {"cell", bench.cell},
                       {"supplies", trim(supplies.str())},
                       {"sources", trim(sources.str())},
                       {"loads", trim(loads.str())},
                       {"pulls", trim(pulls.str())}},
                      "decks/cell.sp");
}

std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell) {
  std::ifstream stream(netlist);
  if (!stream)
    throw std::runtime_error("can't read netlist " + netlist);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || lower(name) != lower(cell))
      continue;
    std::vector<std::string> ports;
    for (std::string port; words >> port;) {
      if (port.find('=') != std::string::npos)
        break;
      ports.push_back(port);
    }
    // Continuation lines carry more ports.
    while (stream.peek() == '+' && std::getline(stream, line)) {
      ++number;
      std::istringstream more(line.substr(1));
      for (std::string port; more >> port;)
        ports.push_back(port);
    }
    if (ports.empty())
      throw std::runtime_error(netlist + ":" + std::to_string(number) + ": subcircuit " + cell +
                               " has no ports");
    return ports;
  }
  throw std::runtime_error(netlist + ": no subcircuit " + cell);
}

int transistorCount(const std::string& netlist, const std::string& cell) {
  std::ifstream stream(netlist);
  if (!stream)
    throw std::runtime_error("can't read netlist " + netlist);
  std::string line;
  int number = 0;
  int header = 0;
  int devices = 0;
  while (std::getline(stream, line)) {
    ++number;
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    keyword = lower(keyword);
    if (header == 0) {
      if (keyword == ".subckt" && lower(name) == lower(cell))
        header = number;
      continue;
    }
    if (keyword == ".ends") {
      if (devices == 0)
        throw std::runtime_error(netlist + ":" + std::to_string(header) + ": subcircuit " +
                                 cell + " holds no device");
      return devices;
    }
    if (!keyword.empty() && (keyword[0] == 'x' || keyword[0] == 'm'))
      ++devices;
  }
  if (header != 0)
    throw std::runtime_error(netlist + ":" + std::to_string(header) + ": subcircuit " + cell +
                             " has no .ends");
  throw std::runtime_error(netlist + ": no subcircuit " + cell);
}

namespace {

std::string pwlText(const std::string& source, const std::vector<std::pair<double, double>>& points) {
  std::string text = "alter @" + source + "[pwl] = [";
  for (const auto& [time, volts] : points)
    text += " " + exact(time) + " " + exact(volts);
  return text + " ]";
}

}  // namespace

std::string pwlAlter(const std::string& pin, const std::vector<std::pair<double, double>>& points) {
  return pwlText(sourceName(pin), points);
}

std::string pullSourceAlter(const std::string& pin,
                            const std::vector<std::pair<double, double>>& points) {
  return pwlText(pullSourceName(pin), points);
}

std::string keeperAlter(const std::string& pin,
                        const std::vector<std::pair<double, double>>& points) {
  return pwlText(keeperSourceName(pin), points);
}

std::vector<std::string> enableStartAlters(const std::string& pin, double rail, double lead,
                                           double siemens) {
  return {pullAlter(pin, open_pull), pullSourceAlter(pin, {{0, rail}, {lead, rail}}),
          keeperAlter(pin, {{0, siemens}, {0.5 * lead, siemens}, {lead, 0.0}})};
}

std::string loadAlter(const std::string& pin, double farads) {
  return "alter " + loadName(pin) + " = " + exact(farads);
}

std::string pullAlter(const std::string& pin, double ohms) {
  return "alter " + pullName(pin) + " = " + exact(ohms);
}

}  // namespace degray::spice
