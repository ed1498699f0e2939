// ---------------------------------------------------------------------------
// writer.cpp     NLDM Liberty writer
// ---------------------------------------------------------------------------

#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "liberty/error.h"

namespace degray::liberty {

namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// Fixed formats
// ---------------------------------------------------------------------------

// 1 fs in ns and 0.1 aF in pF; the corner's own units only make them finer.
constexpr int time_decimals        = 6;
constexpr int capacitance_decimals = 7;
constexpr int other_decimals       = 6;

std::string fixed(double value, int decimals) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", decimals, value);
  std::string result(text);

  // A value that rounds to zero prints without its sign.
  if (result[0] == '-' && result.find_first_not_of("-0.") == std::string::npos)
    result.erase(0, 1);
  return result;
}

std::string quoted(const std::string& text) {
  return "\"" + text + "\"";
}

std::string list(const std::vector<double>& values, double unit, int decimals) {
  std::string text;
  for (std::size_t k = 0; k < values.size(); ++k) {
    if (k > 0) text += ", ";
    text += fixed(values[k] / unit, decimals);
  }
  return text;
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

void checkIndex(const std::vector<double>& index, const char* axis, const std::string& where) {
  if (index.empty()) fail(where, ": ", axis, " is empty");
  for (std::size_t k = 0; k < index.size(); ++k) {
    if (!std::isfinite(index[k])) fail(where, ": ", axis, " entry ", k, " is not finite");
    if (k > 0 && !(index[k] > index[k - 1]))
      fail(where, ": ", axis, " does not rise at entry ", k, " (", index[k], " after ",
           index[k - 1], ")");
  }
}

bool scalar(const Table& table) {
  return table.index_1.empty() && table.index_2.empty();
}

void checkTable(const Table& table, const std::string& where) {
  if (scalar(table)) {
    if (table.values.rows() != 1 || table.values.cols() != 1)
      fail(where, ": a scalar table holds ", table.values.rows(), "x", table.values.cols(),
           " values");
    if (!std::isfinite(table.values(0, 0))) fail(where, ": its scalar value is not finite");
    return;
  }
  checkIndex(table.index_1, "index_1", where);
  checkIndex(table.index_2, "index_2", where);

  const auto rows = static_cast<std::size_t>(table.values.rows());
  const auto columns = static_cast<std::size_t>(table.values.cols());
  if (rows != table.index_1.size() || columns != table.index_2.size())
    fail(where, ": values are ", rows, "x", columns, " for indexes of ", table.index_1.size(),
         "x", table.index_2.size());

  for (std::size_t i = 0; i < rows; ++i)
    for (std::size_t j = 0; j < columns; ++j)
      if (!std::isfinite(table.values(i, j)))
        fail(where, ": value (", i, ", ", j, ") is not finite");
}

void checkNumber(double value, const char* name, const std::string& where) {
  if (!std::isfinite(value)) fail(where, ": ", name, " is not finite");
}

template <typename Item>
std::vector<const Item*> sortedByName(const std::vector<Item>& items, const std::string& where) {
  std::vector<const Item*> sorted;
  for (const Item& item : items) sorted.push_back(&item);
  std::sort(sorted.begin(), sorted.end(),
            [](const Item* a, const Item* b) { return a->name < b->name; });
  for (std::size_t k = 1; k < sorted.size(); ++k)
    if (sorted[k]->name == sorted[k - 1]->name)
      fail(where, ": ", sorted[k]->name, " appears twice");
  return sorted;
}

std::vector<const Timing*> sortedTimings(const Pin& pin) {
  std::vector<const Timing*> sorted;
  for (const Timing& timing : pin.timings) sorted.push_back(&timing);
  std::stable_sort(sorted.begin(), sorted.end(), [](const Timing* a, const Timing* b) {
    if (a->related_pin != b->related_pin) return a->related_pin < b->related_pin;
    return a->timing_type < b->timing_type;
  });
  return sorted;
}

}  // namespace

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

LibertyWriter::LibertyWriter(std::ostream& stream) : stream_(stream) {}

void LibertyWriter::write(const Library& library) {
  collect(library);
  header(library);
  templates();
  for (const Cell* cell : sortedByName(library.cells, "library " + library.name))
    this->cell(library, *cell);
  stream_ << "}\n";
}

// Every table is checked before the first byte is written, so a fault leaves no partial file.
void LibertyWriter::collect(const Library& library) {
  const Corner& corner = library.corner;
  if (library.name.empty()) fail("library has no name");
  if (!(corner.time_unit > 0) || !(corner.capacitance_unit > 0) || !(corner.voltage_unit > 0))
    fail("library ", library.name, ": corner ", corner.name, " lacks its units");

  time_unit_ = corner.time_unit;
  capacitance_unit_ = corner.capacitance_unit;
  std::set<Grid> grids;
  for (const Cell& cell : library.cells) {
    const std::string at_cell = "cell " + cell.name;
    checkNumber(cell.area, "area", at_cell);
    sortedByName(cell.pins, at_cell);

    for (const Pin& pin : cell.pins) {
      const std::string at_pin = at_cell + " pin " + pin.name;
      if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout")
        fail(at_pin, ": direction '", pin.direction, "' is not input, output or inout");
      checkNumber(pin.capacitance, "capacitance", at_pin);
      checkNumber(pin.rise_capacitance, "rise_capacitance", at_pin);
      checkNumber(pin.fall_capacitance, "fall_capacitance", at_pin);
      checkNumber(pin.max_capacitance, "max_capacitance", at_pin);
      checkNumber(pin.max_transition, "max_transition", at_pin);

      for (const Timing& timing : pin.timings) {
        const std::string at_timing = at_pin + " related_pin " + timing.related_pin;
        if (timing.related_pin.empty()) fail(at_pin, ": timing group has no related_pin");
        const std::pair<const char*, const Table*> tables[] = {
          {"cell_rise",       &timing.cell_rise},
          {"cell_fall",       &timing.cell_fall},
          {"rise_transition", &timing.rise_transition},
          {"fall_transition", &timing.fall_transition},
        };
        for (const auto& [kind, table] : tables) {
          checkTable(*table, at_timing + " table " + kind);
          if (!scalar(*table)) grids.insert(gridOf(*table));
        }
      }
    }
  }
  grids_.assign(grids.begin(), grids.end());
}

// Grids are told apart as they are printed, so that a grid read back from a written library
// shares its template with the same grid at full precision, and the file does not depend on
// bits that it does not show.
LibertyWriter::Grid LibertyWriter::gridOf(const Table& table) const {
  return {list(table.index_1, time_unit_, time_decimals),
          list(table.index_2, capacitance_unit_, capacitance_decimals)};
}

std::string LibertyWriter::templateName(const Table& table) const {
  if (scalar(table)) return "scalar";
  const auto found = std::find(grids_.begin(), grids_.end(), gridOf(table));
  if (found == grids_.end()) fail("table grid was not collected");
  const auto number = found - grids_.begin() + 1;
  return "delay_template_" + std::to_string(table.index_1.size()) + "x" +
         std::to_string(table.index_2.size()) + "_" + std::to_string(number);
}

// ---------------------------------------------------------------------------
// Header
// ---------------------------------------------------------------------------

void LibertyWriter::header(const Library& library) {
  const Corner& corner = library.corner;
  const Thresholds& share = corner.thresholds;
  const Kit& kit = library.kit;
  const double volts = corner.voltage / corner.voltage_unit;
  auto pct = [](double value) { return fixed(value * 100.0, other_decimals); };

  std::ostringstream scale;
  scale << corner.capacitive_load_scale;

  if (!library.comment.empty()) {
    std::istringstream lines(library.comment);
    for (std::string line; std::getline(lines, line);)
      stream_ << "/* " << line << " */\n";
  }
  stream_ << "library (" << quoted(library.name) << ") {\n"
          << "  technology (\"cmos\") ;\n"
          << "  delay_model : table_lookup ;\n\n";

  // units
  stream_ << "  time_unit               : " << quoted(corner.time_unit_text) << " ;\n"
          << "  voltage_unit            : " << quoted(corner.voltage_unit_text) << " ;\n"
          << "  current_unit            : " << quoted(corner.current_unit_text) << " ;\n"
          << "  pulling_resistance_unit : " << quoted(corner.resistance_unit_text) << " ;\n"
          << "  leakage_power_unit      : " << quoted(corner.leakage_power_unit_text) << " ;\n"
          << "  capacitive_load_unit (" << scale.str() << ", " << corner.capacitive_load_text
          << ") ;\n\n";

  // thresholds
  stream_ << "  input_threshold_pct_rise      : " << pct(share.input_rise) << " ;\n"
          << "  input_threshold_pct_fall      : " << pct(share.input_fall) << " ;\n"
          << "  output_threshold_pct_rise     : " << pct(share.output_rise) << " ;\n"
          << "  output_threshold_pct_fall     : " << pct(share.output_fall) << " ;\n"
          << "  slew_lower_threshold_pct_rise : " << pct(share.lower_rise) << " ;\n"
          << "  slew_lower_threshold_pct_fall : " << pct(share.lower_fall) << " ;\n"
          << "  slew_upper_threshold_pct_rise : " << pct(share.upper_rise) << " ;\n"
          << "  slew_upper_threshold_pct_fall : " << pct(share.upper_fall) << " ;\n"
          << "  slew_derate_from_library      : " << fixed(corner.slew_derate, other_decimals)
          << " ;\n"
          << "  default_max_transition        : "
          << fixed(corner.default_max_transition / corner.time_unit, time_decimals) << " ;\n\n";

  // operating point
  stream_ << "  nom_process     : " << fixed(corner.process, other_decimals) << " ;\n"
          << "  nom_voltage     : " << fixed(volts, other_decimals) << " ;\n"
          << "  nom_temperature : " << fixed(corner.temperature, other_decimals) << " ;\n"
          << "  operating_conditions (" << quoted(corner.name) << ") {\n"
          << "    process     : " << fixed(corner.process, other_decimals) << " ;\n"
          << "    voltage     : " << fixed(volts, other_decimals) << " ;\n"
          << "    temperature : " << fixed(corner.temperature, other_decimals) << " ;\n"
          << "  }\n"
          << "  default_operating_conditions : " << quoted(corner.name) << " ;\n\n";

  // supplies
  const std::pair<const std::string*, double> supplies[] = {
    {&kit.power_pin,  volts},
    {&kit.ground_pin, 0.0},
    {&kit.nwell_pin,  volts},
    {&kit.pwell_pin,  0.0},
  };
  for (const auto& [name, voltage] : supplies)
    stream_ << "  voltage_map (" << quoted(*name) << ", " << fixed(voltage, other_decimals)
            << ") ;\n";
  stream_ << "\n";
}

void LibertyWriter::templates() {
  for (std::size_t k = 0; k < grids_.size(); ++k) {
    const auto& [index_1, index_2] = grids_[k];
    const auto count = [](const std::string& list) {
      return std::to_string(std::count(list.begin(), list.end(), ',') + 1);
    };
    stream_ << "  lu_table_template (\"delay_template_" << count(index_1) << "x" << count(index_2)
            << "_" << k + 1 << "\") {\n"
            << "    variable_1 : input_net_transition ;\n"
            << "    variable_2 : total_output_net_capacitance ;\n"
            << "    index_1 (\"" << index_1 << "\") ;\n"
            << "    index_2 (\"" << index_2 << "\") ;\n"
            << "  }\n";
  }
  if (!grids_.empty()) stream_ << "\n";
}

// ---------------------------------------------------------------------------
// Cells and pins
// ---------------------------------------------------------------------------

void LibertyWriter::cell(const Library& library, const Cell& cell) {
  stream_ << "  cell (" << quoted(cell.name) << ") {\n"
          << "    area : " << fixed(cell.area, other_decimals) << " ;\n";
  pgPins(library.kit);
  for (const Pin* pin : sortedByName(cell.pins, "cell " + cell.name)) this->pin(library, *pin);
  stream_ << "  }\n\n";
}

void LibertyWriter::pgPins(const Kit& kit) {
  struct Supply {
    const std::string& name;
    const char* type;
    bool well;
  };
  const Supply supplies[] = {
    {kit.power_pin,  "primary_power",  false},
    {kit.ground_pin, "primary_ground", false},
    {kit.nwell_pin,  "nwell",          true},
    {kit.pwell_pin,  "pwell",          true},
  };
  for (const Supply& supply : supplies) {
    stream_ << "    pg_pin (" << quoted(supply.name) << ") {\n"
            << "      pg_type             : " << supply.type << " ;\n";
    if (supply.well) stream_ << "      physical_connection : device_layer ;\n";
    stream_ << "      voltage_name        : " << quoted(supply.name) << " ;\n"
            << "    }\n";
  }
}

void LibertyWriter::pin(const Library& library, const Pin& pin) {
  const Corner& corner = library.corner;
  const bool output = pin.direction != "input";
  auto farads = [&](double value) { return fixed(value / corner.capacitance_unit,
                                                 capacitance_decimals); };
  auto seconds = [&](double value) { return fixed(value / corner.time_unit, time_decimals); };

  stream_ << "    pin (" << quoted(pin.name) << ") {\n"
          << "      direction          : " << pin.direction << " ;\n";

  // An output that carries a capacitance gives one value, which OpenSTA adds to its net for
  // both edges, so that it equals the offset of the output's load index.
  if (!output) {
    stream_ << "      capacitance        : " << farads(pin.capacitance) << " ;\n"
            << "      rise_capacitance   : " << farads(pin.rise_capacitance) << " ;\n"
            << "      fall_capacitance   : " << farads(pin.fall_capacitance) << " ;\n";
  } else if (pin.capacitance != 0) {
    stream_ << "      capacitance        : " << farads(pin.capacitance) << " ;\n";
  }

  if (!pin.function.empty())
    stream_ << "      function           : " << quoted(pin.function) << " ;\n";
  if (!pin.three_state.empty())
    stream_ << "      three_state        : " << quoted(pin.three_state) << " ;\n";

  // A zero limit means none was given; writing it would fail every load.
  if (output && pin.max_capacitance > 0)
    stream_ << "      max_capacitance    : " << farads(pin.max_capacitance) << " ;\n";
  if (output && pin.max_transition > 0)
    stream_ << "      max_transition     : " << seconds(pin.max_transition) << " ;\n";

  stream_ << "      related_power_pin  : " << quoted(library.kit.power_pin) << " ;\n"
          << "      related_ground_pin : " << quoted(library.kit.ground_pin) << " ;\n";

  for (const Timing* timing : sortedTimings(pin)) this->timing(library, *timing);
  stream_ << "    }\n";
}

// ---------------------------------------------------------------------------
// Timing groups and tables
// ---------------------------------------------------------------------------

void LibertyWriter::timing(const Library& library, const Timing& timing) {
  stream_ << "      timing () {\n"
          << "        related_pin  : " << quoted(timing.related_pin) << " ;\n";
  if (!timing.timing_sense.empty())
    stream_ << "        timing_sense : " << timing.timing_sense << " ;\n";
  if (!timing.timing_type.empty())
    stream_ << "        timing_type  : " << timing.timing_type << " ;\n";

  table(library, "cell_rise", timing.cell_rise);
  table(library, "cell_fall", timing.cell_fall);
  table(library, "rise_transition", timing.rise_transition);
  table(library, "fall_transition", timing.fall_transition);
  stream_ << "      }\n";
}

void LibertyWriter::table(const Library& library, const std::string& kind, const Table& table) {
  const double unit = library.corner.time_unit;
  const std::string indent(18, ' ');

  stream_ << "        " << kind << " (" << quoted(templateName(table)) << ") {\n"
          << "          values (";
  for (Eigen::Index i = 0; i < table.values.rows(); ++i) {
    if (i > 0) stream_ << ", \\\n" << indent;
    stream_ << '"';
    for (Eigen::Index j = 0; j < table.values.cols(); ++j) {
      if (j > 0) stream_ << ", ";
      stream_ << fixed(table.values(i, j) / unit, time_decimals);
    }
    stream_ << '"';
  }
  stream_ << ") ;\n"
          << "        }\n";
}

// ---------------------------------------------------------------------------
// File
// ---------------------------------------------------------------------------

void writeLibrary(const Library& library, const std::string& file) {
  std::ostringstream text;
  LibertyWriter(text).write(library);

  std::error_code error;
  const fs::path parent = fs::path(file).parent_path();
  if (!parent.empty()) fs::create_directories(parent, error);
  if (error) fail(file, ": folder ", parent.string(), " cannot be made (", error.message(), ")");

  std::ofstream stream(file, std::ios::binary | std::ios::trunc);
  if (!stream) fail(file, ": cannot be opened for writing");
  stream << text.str();
  stream.close();
  if (!stream) fail(file, ": cannot be written");
}

}  // namespace degray::liberty
