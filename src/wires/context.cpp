// ---------------------------------------------------------------------------
// context.cpp     reader of the context SDC subset
// ---------------------------------------------------------------------------

#include "wires/context.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>

#include "wires/error.h"

namespace degray::wires {

namespace {

// ---------------------------------------------------------------------------
// Words
// ---------------------------------------------------------------------------

// Splits at white space outside brackets and braces, so "[get_ports {A B}]" stays one word.
std::vector<std::string> splitWords(const std::string& text) {
  std::vector<std::string> words;
  std::string word;
  int depth = 0;
  for (char c : text) {
    if (c == '[' || c == '{') ++depth;
    if (c == ']' || c == '}') --depth;
    if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
      if (!word.empty()) words.push_back(word);
      word.clear();
    } else {
      word += c;
    }
  }
  if (!word.empty()) words.push_back(word);
  return words;
}

std::string strip(const std::string& word, char open, char close) {
  if (word.size() >= 2 && word.front() == open && word.back() == close)
    return word.substr(1, word.size() - 2);
  return word;
}

bool isOption(const std::string& word) {
  return word.size() > 1 && word[0] == '-' && std::isalpha(static_cast<unsigned char>(word[1]));
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

struct Command {
  bool input;                          // applies to input ports
  std::set<std::string> flags;
  bool takes_clock;
};

const std::map<std::string, Command> commands = {
  {"set_input_transition", {true,  {"-rise", "-fall", "-max", "-min"}, false}},
  {"set_input_delay",      {true,  {"-rise", "-fall", "-max", "-min"}, true}},
  {"set_load",             {false, {"-pin_load"},                      false}},
  {"set_output_delay",     {false, {"-rise", "-fall", "-max", "-min"}, true}},
};

// Port names of "[get_ports NAME]", "[get_ports {NAME NAME}]" or a bare NAME.
std::vector<std::string> portNames(const std::string& word, const std::string& file, int line) {
  if (word.front() != '[') return splitWords(strip(word, '{', '}'));
  const std::vector<std::string> inner = splitWords(strip(word, '[', ']'));
  if (inner.size() != 2 || inner[0] != "get_ports")
    failAt(file, line, "ports are given as ", word, ", expected [get_ports NAME]");
  return splitWords(strip(inner[1], '{', '}'));
}

}  // namespace

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

Context readContext(const std::string& file, const Wiring& wiring) {
  std::ifstream input(file);
  if (!input) fail(file, ": cannot open the context file");

  Context context;
  context.file = file;
  context.name = std::filesystem::path(file).stem().string();

  std::map<std::string, const PortRecord*> physical;
  for (const PortRecord& port : wiring.ports) physical[port.physical] = &port;
  std::map<std::pair<std::string, std::string>, int> given;   // (port, command) to line
  std::map<std::string, int> driven;                           // physical input to line

  std::string text;
  std::string pending;
  int line = 0;
  int first = 0;
  while (std::getline(input, text)) {
    ++line;
    text.erase(std::min(text.find('#'), text.size()));
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back()))) text.pop_back();
    if (pending.empty()) first = line;

    // Continued lines
    if (!text.empty() && text.back() == '\\') {
      text.pop_back();
      pending += text + " ";
      continue;
    }
    const std::vector<std::string> words = splitWords(pending + text);
    pending.clear();
    if (words.empty()) continue;

    // Command and options
    const std::string& name = words[0];
    const auto command = commands.find(name);
    if (command == commands.end())
      failAt(file, first, name, " is outside the context subset (set_input_transition, "
             "set_input_delay, set_load, set_output_delay)");
    std::vector<std::string> arguments;
    for (std::size_t index = 1; index < words.size(); ++index) {
      const std::string& word = words[index];
      if (word == "-clock" && command->second.takes_clock && index + 1 < words.size())
        ++index;
      else if (isOption(word) && !command->second.flags.count(word))
        failAt(file, first, "option ", word, " of ", name, " is outside the context subset");
      else if (!isOption(word))
        arguments.push_back(word);
    }
    if (arguments.size() != 2) failAt(file, first, name, " needs one value and its ports");

    // Value
    char* end = nullptr;
    const double value = std::strtod(arguments[0].c_str(), &end);
    if (end != arguments[0].c_str() + arguments[0].size() || !std::isfinite(value))
      failAt(file, first, "garbled value '", arguments[0], "' in ", name);
    if (value < 0 && (name == "set_input_transition" || name == "set_load"))
      failAt(file, first, name, " value ", value, " is negative");

    // Ports
    const std::vector<std::string> names = portNames(arguments[1], file, first);
    if (names.empty()) failAt(file, first, name, " names no port");
    for (const std::string& port_name : names) {
      const auto port = physical.find(port_name);
      if (port == physical.end())
        failAt(file, first, "unknown port ", port_name, ", not a physical port of ",
               wiring.file);
      const bool input_port = port->second->direction == "input";
      if (input_port != command->second.input)
        failAt(file, first, name, " names ", port->second->direction, " port ", port_name);

      PortContext& entry = context.ports[port_name];
      entry.physical = port_name;
      bool& has = name == "set_input_transition" ? entry.has_transition
                : name == "set_input_delay"      ? entry.has_arrival
                : name == "set_load"             ? entry.has_load
                                                 : entry.has_required;
      double& field = name == "set_input_transition" ? entry.transition
                    : name == "set_input_delay"      ? entry.arrival
                    : name == "set_load"             ? entry.load
                                                     : entry.required;

      // A port holds one value for each command, so -rise and -fall must agree.
      const auto earlier = given.emplace(std::make_pair(port_name, name), first).first;
      if (has && field != value)
        failAt(file, first, name, " gives ", port_name, " ", value, " here and ", field,
               " on line ", earlier->second);
      has = true;
      field = value;
      if (input_port) {
        entry.driven = true;
        driven.emplace(port_name, first);
      }
    }
  }
  if (!pending.empty()) failAt(file, first, "the last command ends in a backslash");

  // One driven physical port for each logical input
  std::map<std::string, std::string> driver;                   // logical to physical
  for (const PortRecord& port : wiring.ports) {
    const auto line_driven = driven.find(port.physical);
    if (line_driven == driven.end()) continue;
    const auto other = driver.emplace(port.logical, port.physical).first;
    if (other->second == port.physical) continue;
    const int other_line = driven.at(other->second);
    failAt(file, std::max(line_driven->second, other_line), "physical ports ", other->second,
           " (line ", other_line, ") and ", port.physical, " (line ", line_driven->second,
           ") of logical input ", port.logical, " are both driven");
  }
  return context;
}

}  // namespace degray::wires
