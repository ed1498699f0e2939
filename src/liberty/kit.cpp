// ---------------------------------------------------------------------------
// kit.cpp     process kit descriptor and corner selection
// ---------------------------------------------------------------------------

#include "liberty/kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "liberty/error.h"
#include "liberty/reader.h"

namespace degray::liberty {

namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// Numbers and units
// ---------------------------------------------------------------------------

bool parseNumber(const std::string& text, double& value) {
  if (text.empty()) return false;
  const char* begin = text.c_str();
  char* end = nullptr;
  value = std::strtod(begin, &end);
  return end == begin + text.size() && std::isfinite(value);
}

// Leading number, then an SI prefix, then BASE: "1ns", "10ps", "1kohm".
bool parseUnit(const std::string& text, const std::string& base, double& value) {
  std::size_t split = 0;
  while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) ||
                                 text[split] == '.'))
    ++split;
  double scale = 0;
  if (!parseNumber(text.substr(0, split), scale) || !(scale > 0)) return false;

  const std::string suffix = text.substr(split);
  if (suffix.size() < base.size() || suffix.compare(suffix.size() - base.size(), base.size(), base))
    return false;
  const std::string prefix = suffix.substr(0, suffix.size() - base.size());

  static const std::pair<const char*, double> prefixes[] = {
    {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
    {"m", 1e-3},  {"",  1.0},   {"k", 1e3},
  };
  for (const auto& [name, factor] : prefixes) {
    if (prefix == name) {
      value = scale * factor;
      return true;
    }
  }
  return false;
}

// ---------------------------------------------------------------------------
// Header attributes
// ---------------------------------------------------------------------------

class HeaderReader {
public:
  HeaderReader(const Group& library, const std::string& file) : library_(library), file_(file) {}

  const Attribute& require(const std::string& name) const {
    const Attribute* attribute = library_.attribute(name);
    if (attribute == nullptr)
      fail(file_, ':', library_.line, ": library ", libraryName(), " has no ", name);
    if (attribute->values.empty())
      fail(file_, ':', attribute->line, ": ", name, " has no value");
    return *attribute;
  }

  double number(const std::string& name) const {
    const Attribute& attribute = require(name);
    return numberOf(attribute, 0);
  }

  double numberOf(const Attribute& attribute, std::size_t k) const {
    double value = 0;
    if (k >= attribute.values.size() || !parseNumber(attribute.values[k], value))
      fail(file_, ':', attribute.line, ": ", attribute.name, " is not a number (",
           k < attribute.values.size() ? attribute.values[k] : std::string("absent"), ")");
    return value;
  }

  double unit(const std::string& name, const std::string& base, std::string& text) const {
    const Attribute& attribute = require(name);
    text = attribute.values.front();
    double value = 0;
    if (!parseUnit(text, base, value))
      fail(file_, ':', attribute.line, ": ", name, " has an unknown unit (", text, ")");
    return value;
  }

  double share(const std::string& name) const { return number(name) / 100.0; }

private:
  std::string libraryName() const {
    return library_.names.empty() ? std::string("(unnamed)") : library_.names.front();
  }

  const Group& library_;
  const std::string& file_;
};

std::string operatingConditions(const Group& library, const std::string& file) {
  const std::string named = library.value("default_operating_conditions");
  if (!named.empty()) return named;

  std::vector<std::string> names;
  for (const auto& group : library.groups)
    if (group->kind == "operating_conditions" && !group->names.empty())
      names.push_back(group->names.front());
  if (names.size() != 1)
    fail(file, ':', library.line, ": library has ", names.size(),
         " operating_conditions groups and no default_operating_conditions");
  return names.front();
}

bool startsCell(const std::string& line) {
  std::size_t k = line.find_first_not_of(" \t");
  if (k == std::string::npos || line.compare(k, 4, "cell") != 0) return false;
  k = line.find_first_not_of(" \t", k + 4);
  return k != std::string::npos && line[k] == '(';
}

}  // namespace

// ---------------------------------------------------------------------------
// Kit descriptor
// ---------------------------------------------------------------------------

Kit findKit(const std::string& name) {
  if (name != "sky130hd") fail("unknown kit ", name, " (known: sky130hd)");

  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') fail("kit ", name, ": PDK_ROOT is not set");
  const std::string pdk = std::string(root) + "/sky130A";

  Kit kit;
  kit.name           = name;
  kit.root           = root;
  kit.library        = "sky130_fd_sc_hd";
  kit.liberty_folder = pdk + "/libs.ref/sky130_fd_sc_hd/lib";
  kit.typical_marker = "tt_";
  kit.lef_file       = pdk + "/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
  kit.model_file     = pdk + "/libs.tech/combined/sky130.lib.spice";
  kit.model_section  = "tt";
  kit.power_pin      = "VPWR";
  kit.ground_pin     = "VGND";
  kit.nwell_pin      = "VPB";
  kit.pwell_pin      = "VNB";
  kit.spice_file     = pdk + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

  std::error_code error;
  if (!fs::is_directory(kit.liberty_folder, error))
    fail("kit ", name, ": Liberty folder ", kit.liberty_folder, " is missing");
  if (!fs::is_regular_file(kit.lef_file, error))
    fail("kit ", name, ": LEF file ", kit.lef_file, " is missing");
  if (!fs::is_regular_file(kit.model_file, error))
    fail("kit ", name, ": model file ", kit.model_file, " is missing");
  if (!fs::is_regular_file(kit.spice_file, error))
    fail("kit ", name, ": SPICE file ", kit.spice_file, " is missing");
  return kit;
}

std::string rootRelative(const Kit& kit, const std::string& path) {
  std::string root = kit.root;
  while (root.size() > 1 && root.back() == '/')
    root.pop_back();
  if (root.empty() || path.compare(0, root.size() + 1, root + "/") != 0)
    return path;
  return "$PDK_ROOT" + path.substr(root.size());
}

// ---------------------------------------------------------------------------
// Corner
// ---------------------------------------------------------------------------

Corner readHeader(const std::string& file) {
  std::ifstream stream(file);
  if (!stream) fail(file, ": cannot be opened");

  // Stop at the first cell; the kit's cells fill 13 MB that the header does not need.
  std::string text;
  std::string line;
  while (std::getline(stream, line)) {
    text += line;
    text += '\n';
    if (startsCell(line)) break;
  }
  if (stream.bad()) fail(file, ": cannot be read");

  const auto library = parseLibraryHeader(text, file);
  const HeaderReader header(*library, file);

  Corner corner;
  corner.name = operatingConditions(*library, file);
  corner.file = file;

  // units
  corner.time_unit          = header.unit("time_unit", "s", corner.time_unit_text);
  corner.voltage_unit       = header.unit("voltage_unit", "V", corner.voltage_unit_text);
  corner.current_unit       = header.unit("current_unit", "A", corner.current_unit_text);
  corner.resistance_unit    = header.unit("pulling_resistance_unit", "ohm",
                                          corner.resistance_unit_text);
  corner.leakage_power_unit = header.unit("leakage_power_unit", "W",
                                          corner.leakage_power_unit_text);

  const Attribute& load = header.require("capacitive_load_unit");
  if (load.values.size() != 2)
    fail(file, ':', load.line, ": capacitive_load_unit needs a scale and a unit");
  corner.capacitive_load_scale = header.numberOf(load, 0);
  corner.capacitive_load_text  = load.values[1];
  std::string spelling = load.values[1];
  std::transform(spelling.begin(), spelling.end(), spelling.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  if (spelling == "pf") {
    corner.capacitance_unit = corner.capacitive_load_scale * 1e-12;
  } else if (spelling == "ff") {
    corner.capacitance_unit = corner.capacitive_load_scale * 1e-15;
  } else {
    fail(file, ':', load.line, ": capacitive_load_unit has an unknown unit (", load.values[1], ")");
  }
  if (!(corner.capacitance_unit > 0))
    fail(file, ':', load.line, ": capacitive_load_unit scale is not positive");

  // operating point
  corner.voltage     = header.number("nom_voltage") * corner.voltage_unit;
  corner.temperature = header.number("nom_temperature");
  corner.process     = header.number("nom_process");

  // thresholds
  Thresholds& thresholds = corner.thresholds;
  thresholds.input_rise  = header.share("input_threshold_pct_rise");
  thresholds.input_fall  = header.share("input_threshold_pct_fall");
  thresholds.output_rise = header.share("output_threshold_pct_rise");
  thresholds.output_fall = header.share("output_threshold_pct_fall");
  thresholds.lower_rise  = header.share("slew_lower_threshold_pct_rise");
  thresholds.lower_fall  = header.share("slew_lower_threshold_pct_fall");
  thresholds.upper_rise  = header.share("slew_upper_threshold_pct_rise");
  thresholds.upper_fall  = header.share("slew_upper_threshold_pct_fall");

  corner.slew_derate            = header.number("slew_derate_from_library");
  corner.default_max_transition = header.number("default_max_transition") * corner.time_unit;
  return corner;
}

Corner pickLowest(const std::vector<Corner>& corners) {
  if (corners.empty()) fail("no corner to pick from");

  const Corner* best = &corners.front();
  for (const Corner& corner : corners) {
    if (corner.voltage < best->voltage ||
        (corner.voltage == best->voltage && corner.temperature < best->temperature))
      best = &corner;
  }
  return *best;
}

Corner selectCorner(const Kit& kit) {
  const std::string prefix = kit.library + "__" + kit.typical_marker;

  std::vector<std::string> files;
  std::error_code error;
  for (fs::directory_iterator entry(kit.liberty_folder, error), end; !error && entry != end;
       entry.increment(error)) {
    const std::string name = entry->path().filename().string();
    if (name.size() > prefix.size() + 4 && name.compare(0, prefix.size(), prefix) == 0 &&
        name.compare(name.size() - 4, 4, ".lib") == 0)
      files.push_back(entry->path().string());
  }
  if (error) fail(kit.liberty_folder, ": cannot be listed (", error.message(), ")");
  if (files.empty())
    fail(kit.liberty_folder, ": no ", prefix, "*.lib file for kit ", kit.name);

  std::sort(files.begin(), files.end());
  std::vector<Corner> corners;
  for (const std::string& file : files) corners.push_back(readHeader(file));
  return pickLowest(corners);
}

// ---------------------------------------------------------------------------
// Cell area from the kit LEF
// ---------------------------------------------------------------------------

double readLefArea(const std::string& lef_file, const std::string& macro) {
  std::ifstream stream(lef_file);
  if (!stream) fail(lef_file, ": cannot be opened");

  bool inside = false;
  int number = 0;
  std::string line;
  while (std::getline(stream, line)) {
    ++number;
    const std::size_t comment = line.find('#');
    if (comment != std::string::npos) line.erase(comment);

    std::istringstream words(line);
    std::string keyword;
    if (!(words >> keyword)) continue;

    std::string name;
    if (!inside) {
      inside = keyword == "MACRO" && (words >> name) && name == macro;
      continue;
    }
    if (keyword == "END" && (words >> name) && name == macro) break;
    if (keyword != "SIZE") continue;

    std::string width_text, by, height_text;
    double width = 0, height = 0;
    words >> width_text >> by >> height_text;
    if (by != "BY" || !parseNumber(width_text, width) || !parseNumber(height_text, height))
      fail(lef_file, ':', number, ": SIZE of macro ", macro, " is not 'SIZE w BY h'");
    return width * height;
  }
  if (stream.bad()) fail(lef_file, ": cannot be read");
  if (inside) fail(lef_file, ": macro ", macro, " has no SIZE");
  fail(lef_file, ": macro ", macro, " not found");
}

}  // namespace degray::liberty
