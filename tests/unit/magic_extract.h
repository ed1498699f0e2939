// ---------------------------------------------------------------------------
// magic_extract.h     Magic's capacitances of two parallel wires
// ---------------------------------------------------------------------------

#pragma once

#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace degray::test {

// Capacitances in F as Magic's ext2spice writes them for nets a and b.
struct MagicTwoWires {
  double ground_a = 0;       // a to the substrate
  double ground_b = 0;       // b to the substrate
  double coupling = 0;       // a to b
  int capacitors  = 0;       // capacitor lines read
};

// ---------------------------------------------------------------------------
// SPICE values
// ---------------------------------------------------------------------------

// "4.44802f", "6.25e-15", "1.2p": a number with an optional scale letter.
inline double magicSpiceValue(const std::string& text) {
  const char* begin = text.c_str();
  char* end = nullptr;
  const double number = std::strtod(begin, &end);
  if (end == begin || !std::isfinite(number))
    throw std::runtime_error("Magic capacitance '" + text + "' is not a number");

  std::string suffix(end);
  for (char& c : suffix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (suffix.size() > 1 && suffix.back() == 'f' && suffix != "f") suffix.pop_back();

  static const std::pair<const char*, double> scales[] = {
    {"",  1.0},  {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},
    {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18},
  };
  for (const auto& [name, scale] : scales)
    if (suffix == name) return number * scale;
  throw std::runtime_error("Magic capacitance '" + text + "' has an unknown scale");
}

// Every capacitor touches a or b. A capacitor from a or b to any other node counts as ground.
inline MagicTwoWires readMagicTwoWires(const std::string& spice_file) {
  std::ifstream stream(spice_file);
  if (!stream) throw std::runtime_error(spice_file + ": cannot be opened");

  MagicTwoWires result;
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    if (line.empty() || (line[0] != 'C' && line[0] != 'c')) continue;

    const std::string where = spice_file + ":" + std::to_string(number) + ": ";
    std::istringstream words(line);
    std::string name, first, second, value;
    if (!(words >> name >> first >> second >> value))
      throw std::runtime_error(where + "capacitor line cannot be parsed");
    const double capacitance = magicSpiceValue(value);

    const bool a = first == "a" || second == "a";
    const bool b = first == "b" || second == "b";
    if (first == second) throw std::runtime_error(where + "capacitor joins " + first + " to itself");
    if (a && b)
      result.coupling += capacitance;
    else if (a)
      result.ground_a += capacitance;
    else if (b)
      result.ground_b += capacitance;
    else
      throw std::runtime_error(where + "capacitor joins neither a nor b");
    ++result.capacitors;
  }
  if (result.capacitors == 0) throw std::runtime_error(spice_file + ": no capacitor line");
  return result;
}

// ---------------------------------------------------------------------------
// Magic run
// ---------------------------------------------------------------------------

inline bool magicOnPath() {
  const char* path = std::getenv("PATH");
  if (path == nullptr) return false;
  std::istringstream folders(path);
  std::string folder;
  while (std::getline(folders, folder, ':'))
    if (!folder.empty() && access((folder + "/magic").c_str(), X_OK) == 0) return true;
  return false;
}

inline std::string magicLength(const char* what, double value) {
  if (!std::isfinite(value) || value <= 0)
    throw std::runtime_error(std::string("Magic two wires: ") + what + " is not positive");
  char text[64];
  std::snprintf(text, sizeof text, "%.4f", value);
  return text;
}

// Runs tests/cases/wires/magic/two_wires.tcl in Magic on the kit for two wires of LAYER, LENGTH
// long, WIDTH wide and SPACING apart, all in um. The scratch folder is removed after a good run
// and kept, named in the message, after a failed one.
inline MagicTwoWires magicTwoWires(const std::string& layer, double length, double width,
                                   double spacing) {
  if (layer.empty()) throw std::runtime_error("Magic two wires: no layer");
  for (char c : layer)
    if (!std::isalnum(static_cast<unsigned char>(c)))
      throw std::runtime_error("Magic two wires: layer '" + layer + "' is not a plain name");
  const std::string length_text = magicLength("length", length);
  const std::string width_text = magicLength("width", width);
  const std::string spacing_text = magicLength("spacing", spacing);

  if (!magicOnPath()) throw std::runtime_error("Magic two wires: magic is not on PATH");
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') throw std::runtime_error("Magic two wires: PDK_ROOT is not set");
  const std::string rcfile = std::string(root) + "/sky130A/libs.tech/magic/sky130A.magicrc";
  if (!std::filesystem::is_regular_file(rcfile))
    throw std::runtime_error("Magic two wires: " + rcfile + " is missing");
  const std::string script = std::string(DEGRAY_SOURCE_DIR) + "/tests/cases/wires/magic/two_wires.tcl";
  if (!std::filesystem::is_regular_file(script))
    throw std::runtime_error("Magic two wires: " + script + " is missing");

  char pattern[] = "/tmp/degray_magic_XXXXXX";
  if (mkdtemp(pattern) == nullptr) throw std::runtime_error("Magic two wires: mkdtemp failed");
  const std::string folder = pattern;

  // Standard input is closed and the run is timed, because Magic waits at its console otherwise.
  const std::string command =
      "cd '" + folder + "' && DEGRAY_WIRE_LAYER=" + layer + " DEGRAY_WIRE_LENGTH=" + length_text +
      " DEGRAY_WIRE_WIDTH=" + width_text + " DEGRAY_WIRE_SPACING=" + spacing_text +
      " timeout 300 magic -dnull -noconsole -rcfile '" + rcfile + "' '" + script +
      "' </dev/null >magic.log 2>&1";
  const int status = std::system(command.c_str());
  const std::string log = folder + "/magic.log";
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw std::runtime_error("Magic two wires: magic failed with status " +
                             std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : status) +
                             ", see " + log);

  const MagicTwoWires result = readMagicTwoWires(folder + "/two_wires.spice");
  std::filesystem::remove_all(folder);
  return result;
}

}  // namespace degray::test
