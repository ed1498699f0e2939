// ---------------------------------------------------------------------------
// sample.cpp     written cells read back for the writer
// ---------------------------------------------------------------------------

#include "liberty/sample.h"

#include <algorithm>
#include <fstream>
#include <map>
#include <sstream>

#include "liberty/error.h"
#include "liberty/kit.h"
#include "liberty/reader.h"

namespace degray::liberty {

namespace {

// ---------------------------------------------------------------------------
// Values
// ---------------------------------------------------------------------------

class CellReader {
public:
  CellReader(const std::string& file, const Corner& units) : file_(file), units_(units) {}

  void templates(const Group& library);
  Cell cell(const Group& group) const;

private:
  double number(const std::string& text, int line, const std::string& what) const;
  double scalar(const Group& group, const std::string& name, double unit) const;
  std::vector<double> list(const std::string& text, int line, double unit) const;
  Table table(const Group& timing, const std::string& kind) const;
  Pin pin(const Group& group) const;

  std::string file_;
  Corner units_;
  std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> grids_;
};

double CellReader::number(const std::string& text, int line, const std::string& what) const {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  while (used < text.size() && (text[used] == ' ' || text[used] == '\t')) ++used;
  if (used == 0 || used != text.size())
    fail(file_, ':', line, ": ", what, " '", text, "' is no number");
  return value;
}

double CellReader::scalar(const Group& group, const std::string& name, double unit) const {
  const Attribute* found = group.attribute(name);
  if (!found || found->values.size() != 1)
    fail(file_, ':', group.line, ": ", group.kind, " has no single ", name);
  return number(found->values[0], found->line, name) * unit;
}

std::vector<double> CellReader::list(const std::string& text, int line, double unit) const {
  std::vector<double> values;
  std::stringstream items(text);
  for (std::string item; std::getline(items, item, ',');) {
    const std::size_t start = item.find_first_not_of(" \t");
    values.push_back(number(start == std::string::npos ? "" : item.substr(start), line, "entry") *
                     unit);
  }
  return values;
}

// ---------------------------------------------------------------------------
// Groups
// ---------------------------------------------------------------------------

void CellReader::templates(const Group& library) {
  for (const auto& group : library.groups) {
    if (group->kind != "lu_table_template" || group->names.size() != 1) continue;
    const Attribute* index_1 = group->attribute("index_1");
    const Attribute* index_2 = group->attribute("index_2");
    if (!index_1 || !index_2 || index_1->values.size() != 1 || index_2->values.size() != 1)
      fail(file_, ':', group->line, ": template ", group->names[0], " lacks an index");
    grids_[group->names[0]] = {list(index_1->values[0], index_1->line, units_.time_unit),
                               list(index_2->values[0], index_2->line, units_.capacitance_unit)};
  }
}

Table CellReader::table(const Group& timing, const std::string& kind) const {
  const Group* found = nullptr;
  for (const auto& group : timing.groups)
    if (group->kind == kind) found = group.get();
  if (!found || found->names.size() != 1)
    fail(file_, ':', timing.line, ": timing group has no ", kind, " table");
  const Attribute* values = found->attribute("values");
  if (!values || values->values.empty())
    fail(file_, ':', found->line, ": ", kind, " has no values");

  Table table;
  if (found->names[0] != "scalar") {
    const auto grid = grids_.find(found->names[0]);
    if (grid == grids_.end())
      fail(file_, ':', found->line, ": ", kind, " names template ", found->names[0],
           ", which the library does not hold");
    table.index_1 = grid->second.first;
    table.index_2 = grid->second.second;
  }
  const std::size_t rows = table.index_1.empty() ? 1 : table.index_1.size();
  const std::size_t columns = table.index_2.empty() ? 1 : table.index_2.size();
  if (values->values.size() != rows)
    fail(file_, ':', values->line, ": ", kind, " has ", values->values.size(), " rows for ", rows,
         " index values");
  table.values.resize(static_cast<Eigen::Index>(rows), static_cast<Eigen::Index>(columns));
  for (std::size_t i = 0; i < rows; ++i) {
    const std::vector<double> row = list(values->values[i], values->line, units_.time_unit);
    if (row.size() != columns)
      fail(file_, ':', values->line, ": ", kind, " row ", i, " has ", row.size(),
           " values for ", columns, " index values");
    for (std::size_t j = 0; j < columns; ++j)
      table.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = row[j];
  }
  return table;
}

Pin CellReader::pin(const Group& group) const {
  Pin pin;
  pin.name = group.names.at(0);
  pin.direction = group.value("direction");
  if (pin.direction.empty()) fail(file_, ':', group.line, ": pin ", pin.name, " has no direction");
  pin.function = group.value("function");
  pin.three_state = group.value("three_state");

  const double farads = units_.capacitance_unit;
  if (pin.direction == "input") {
    pin.capacitance = scalar(group, "capacitance", farads);
    pin.rise_capacitance = scalar(group, "rise_capacitance", farads);
    pin.fall_capacitance = scalar(group, "fall_capacitance", farads);
    return pin;
  }
  if (group.attribute("capacitance")) pin.capacitance = scalar(group, "capacitance", farads);
  if (group.attribute("max_capacitance"))
    pin.max_capacitance = scalar(group, "max_capacitance", farads);
  if (group.attribute("max_transition"))
    pin.max_transition = scalar(group, "max_transition", units_.time_unit);

  for (const auto& timing : group.groups) {
    if (timing->kind != "timing") continue;
    Timing read;
    read.related_pin = timing->value("related_pin");
    if (read.related_pin.empty())
      fail(file_, ':', timing->line, ": timing group of ", pin.name, " has no related_pin");
    read.timing_sense = timing->value("timing_sense");
    read.timing_type = timing->value("timing_type");
    read.cell_rise = table(*timing, "cell_rise");
    read.cell_fall = table(*timing, "cell_fall");
    read.rise_transition = table(*timing, "rise_transition");
    read.fall_transition = table(*timing, "fall_transition");
    pin.timings.push_back(read);
  }
  return pin;
}

Cell CellReader::cell(const Group& group) const {
  Cell cell;
  cell.name = group.names.at(0);
  cell.area = scalar(group, "area", 1.0);
  for (const auto& child : group.groups)
    if (child->kind == "pin") {
      if (child->names.size() != 1) fail(file_, ':', child->line, ": a pin group without a name");
      cell.pins.push_back(pin(*child));
    }
  return cell;
}

}  // namespace

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

std::vector<Cell> readWrittenCells(const std::string& file, const std::vector<std::string>& names) {
  std::ifstream stream(file);
  if (!stream) fail(file, ": cannot be opened");
  std::ostringstream text;
  text << stream.rdbuf();

  const Corner units = readHeader(file);
  const auto library = parseLiberty(text.str(), file);
  CellReader reader(file, units);
  reader.templates(*library);

  std::vector<Cell> cells;
  for (const std::string& name : names) {
    const Group* found = nullptr;
    for (const auto& group : library->groups)
      if (group->kind == "cell" && group->names.size() == 1 && group->names[0] == name)
        found = group.get();
    if (!found) fail(file, ": holds no cell ", name);
    cells.push_back(reader.cell(*found));
  }
  return cells;
}

std::vector<Cell> readSample(const std::string& file, const Corner& corner,
                             const std::vector<std::string>& names,
                             const std::vector<std::string>& run) {
  const Corner at = readHeader(file);
  if (at.name != corner.name || at.voltage != corner.voltage ||
      at.temperature != corner.temperature)
    fail("the sample ", file, " is at ", at.name, ", not at ", corner.name);
  for (std::size_t k = 0; k < names.size(); ++k) {
    const bool again = std::find(names.begin(), names.begin() + k, names[k]) != names.begin() + k;
    if (again || std::find(run.begin(), run.end(), names[k]) != run.end())
      fail(names[k], " is named twice");
  }
  return readWrittenCells(file, names);
}

}  // namespace degray::liberty
