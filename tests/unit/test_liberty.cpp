// ---------------------------------------------------------------------------
// test_liberty.cpp     kit, Liberty reader and Liberty writer
// ---------------------------------------------------------------------------

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect_failure.h"

#include "liberty/kit.h"
#include "liberty/reader.h"
#include "liberty/sample.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;
using namespace degray::liberty;

namespace {

const std::string cases = std::string(DEGRAY_SOURCE_DIR) + "/tests/cases/liberty/";

std::string kitLiberty() {
  return findKit("sky130hd").liberty_folder + "/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

using degray::test::expectFailure;

Corner cornerAt(const std::string& name, double voltage, double temperature) {
  Corner corner;
  corner.name = name;
  corner.voltage = voltage;
  corner.temperature = temperature;
  return corner;
}

// Restores PDK_ROOT when the test ends.
class PdkRoot {
public:
  explicit PdkRoot(const std::string& value) {
    const char* old = std::getenv("PDK_ROOT");
    had_ = old != nullptr;
    if (had_) old_ = old;
    setenv("PDK_ROOT", value.c_str(), 1);
  }
  ~PdkRoot() {
    if (had_)
      setenv("PDK_ROOT", old_.c_str(), 1);
    else
      unsetenv("PDK_ROOT");
  }

private:
  bool had_ = false;
  std::string old_;
};

// ---------------------------------------------------------------------------
// Writer inputs
// ---------------------------------------------------------------------------

// Every corner differs, so a swapped axis or a transposed matrix shows.
Table tableOf(std::vector<double> index_1, std::vector<double> index_2, double base) {
  Table table;
  table.index_1 = std::move(index_1);
  table.index_2 = std::move(index_2);
  table.values.resize(table.index_1.size(), table.index_2.size());
  for (Eigen::Index i = 0; i < table.values.rows(); ++i)
    for (Eigen::Index j = 0; j < table.values.cols(); ++j)
      table.values(i, j) = base + 1e-11 * i + 3.7e-12 * j + 1.234567e-15 * (i + 1) * (j + 2);
  return table;
}

Timing timingFrom(const std::string& related, const std::vector<double>& index_1,
                  const std::vector<double>& index_2) {
  Timing timing;
  timing.related_pin = related;
  timing.timing_sense = "positive_unate";
  timing.timing_type = "combinational";
  timing.cell_rise = tableOf(index_1, index_2, 50e-12);
  timing.cell_fall = tableOf(index_1, index_2, 40e-12);
  timing.rise_transition = tableOf(index_1, index_2, 30e-12);
  timing.fall_transition = tableOf(index_1, index_2, 20e-12);
  return timing;
}

Library smallLibrary() {
  Library library;
  library.name = "small";

  Corner& corner = library.corner;
  corner = cornerAt("tt_025C_1v80", 1.8, 25);
  corner.time_unit = 1e-9;
  corner.capacitance_unit = 1e-12;
  corner.voltage_unit = 1;
  corner.time_unit_text = "1ns";
  corner.voltage_unit_text = "1V";
  corner.current_unit_text = "1mA";
  corner.resistance_unit_text = "1kohm";
  corner.leakage_power_unit_text = "1nW";
  corner.capacitive_load_text = "pf";
  corner.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
  corner.default_max_transition = 1.5e-9;

  library.kit.name           = "sky130hd";
  library.kit.library        = "sky130_fd_sc_hd";
  library.kit.typical_marker = "tt_";
  library.kit.model_section  = "tt";
  library.kit.power_pin      = "VPWR";
  library.kit.ground_pin     = "VGND";
  library.kit.nwell_pin      = "VPB";
  library.kit.pwell_pin      = "VNB";

  const std::vector<double> slews = {10e-12, 50e-12, 200e-12};
  const std::vector<double> loads = {1e-15, 5e-15};
  const std::vector<double> other = {20e-12, 100e-12};

  Pin a{"A", "input", "", "", 1.5e-15, 1.45e-15, 1.55e-15, 0, 0, {}};
  Pin b{"B", "input", "", "", 2.0e-15, 1.9e-15, 2.1e-15, 0, 0, {}};
  Pin y{"Y", "output", "A&B", "", 0, 0, 0, 0.2e-12, 1.2e-9, {}};
  y.timings.push_back(timingFrom("B", slews, loads));
  y.timings.push_back(timingFrom("A", slews, loads));

  Pin z{"Z", "output", "A", "B", 0, 0, 0, 0.1e-12, 1.0e-9, {}};
  z.timings.push_back(timingFrom("A", other, loads));

  library.cells.push_back(Cell{"zeta", 6.0, {z, a, b}});
  library.cells.push_back(Cell{"alpha", 3.7536, {y, b, a}});
  return library;
}

std::string written(const Library& library) {
  std::ostringstream text;
  LibertyWriter(text).write(library);
  return text.str();
}

const Group& child(const Group& group, const std::string& kind, const std::string& name) {
  for (const auto& found : group.groups)
    if (found->kind == kind && !found->names.empty() && found->names.front() == name)
      return *found;
  throw std::runtime_error("no " + kind + " " + name);
}

std::vector<double> numbers(const std::string& text) {
  std::vector<double> values;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ',')) values.push_back(std::stod(item));
  return values;
}

}  // namespace

// ---------------------------------------------------------------------------
// Kit and corner
// ---------------------------------------------------------------------------

TEST(LibertyKit, SelectsTypicalAt25C) {
  const Corner corner = selectCorner(findKit("sky130hd"));
  EXPECT_EQ(corner.name, "tt_025C_1v80");
  EXPECT_NE(corner.file.find("sky130_fd_sc_hd__tt_025C_1v80.lib"), std::string::npos);
  EXPECT_DOUBLE_EQ(corner.voltage, 1.8);
  EXPECT_DOUBLE_EQ(corner.temperature, 25);
  EXPECT_DOUBLE_EQ(corner.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(corner.capacitance_unit, 1e-12);
  EXPECT_DOUBLE_EQ(corner.resistance_unit, 1e3);
  EXPECT_DOUBLE_EQ(corner.thresholds.input_rise, 0.5);
  EXPECT_DOUBLE_EQ(corner.thresholds.output_fall, 0.5);
  EXPECT_DOUBLE_EQ(corner.thresholds.lower_rise, 0.2);
  EXPECT_DOUBLE_EQ(corner.thresholds.upper_fall, 0.8);
  EXPECT_DOUBLE_EQ(corner.slew_derate, 1.0);
  EXPECT_DOUBLE_EQ(corner.default_max_transition, 1.5e-9);
}

TEST(LibertyKit, PicksLowestVoltageInEitherOrder) {
  const Corner low = cornerAt("low", 1.60, 100);
  const Corner high = cornerAt("high", 1.80, 25);
  EXPECT_EQ(pickLowest({low, high}).name, "low");
  EXPECT_EQ(pickLowest({high, low}).name, "low");
}

TEST(LibertyKit, PicksLowestTemperatureAtEqualVoltageInEitherOrder) {
  const Corner cool = cornerAt("cool", 1.80, 25);
  const Corner warm = cornerAt("warm", 1.80, 100);
  EXPECT_EQ(pickLowest({cool, warm}).name, "cool");
  EXPECT_EQ(pickLowest({warm, cool}).name, "cool");
  EXPECT_THROW(pickLowest({}), std::runtime_error);
}

TEST(LibertyKit, UnknownKitThrowsNamingIt) {
  expectFailure([] { findKit("nokit"); }, {"nokit"});
}

TEST(LibertyKit, MissingKitFilesThrowNamingThePath) {
  const fs::path empty = fs::temp_directory_path() / "degray_liberty_empty_pdk";
  fs::create_directories(empty);
  {
    const PdkRoot root(empty.string());
    expectFailure([] { findKit("sky130hd"); },
                  {(empty / "sky130A/libs.ref/sky130_fd_sc_hd/lib").string()});
  }
  fs::remove_all(empty);
}

TEST(LibertyKit, PathsAreNamedFromPdkRoot) {
  Kit kit;
  kit.root = "/opt/pdk/";
  EXPECT_EQ(rootRelative(kit, "/opt/pdk/sky130A/libs.ref/x.lib"), "$PDK_ROOT/sky130A/libs.ref/x.lib");
  EXPECT_EQ(rootRelative(kit, "/opt/pdk2/sky130A/x.lib"), "/opt/pdk2/sky130A/x.lib");
  EXPECT_EQ(rootRelative(kit, "/opt/pdk"), "/opt/pdk");
  const Kit found = findKit("sky130hd");
  const Corner corner = selectCorner(found);
  EXPECT_EQ(rootRelative(found, corner.file),
            "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST(LibertyKit, LefAreaOfInv1) {
  const Kit kit = findKit("sky130hd");
  EXPECT_NEAR(readLefArea(kit.lef_file, "sky130_fd_sc_hd__inv_1"), 1.38 * 2.72, 1e-9);
  expectFailure([&] { readLefArea(kit.lef_file, "sky130_fd_sc_hd__inv_0"); },
                {kit.lef_file, "sky130_fd_sc_hd__inv_0"});
}

// ---------------------------------------------------------------------------
// Header
// ---------------------------------------------------------------------------

TEST(LibertyHeader, ConvertsOtherUnitsToSI) {
  const Corner corner = readHeader(cases + "header_units.lib");
  EXPECT_EQ(corner.name, "corner_a");
  EXPECT_DOUBLE_EQ(corner.time_unit, 1e-11);
  EXPECT_EQ(corner.time_unit_text, "10ps");
  EXPECT_DOUBLE_EQ(corner.capacitance_unit, 1e-15);
  EXPECT_EQ(corner.capacitive_load_text, "ff");
  EXPECT_DOUBLE_EQ(corner.resistance_unit, 1.0);
  EXPECT_DOUBLE_EQ(corner.current_unit, 1e-6);
  EXPECT_DOUBLE_EQ(corner.leakage_power_unit, 1e-12);
  EXPECT_DOUBLE_EQ(corner.voltage, 1.6);
  EXPECT_DOUBLE_EQ(corner.temperature, -40);
  EXPECT_DOUBLE_EQ(corner.thresholds.input_fall, 0.6);
  EXPECT_DOUBLE_EQ(corner.thresholds.output_rise, 0.45);
  EXPECT_DOUBLE_EQ(corner.thresholds.lower_fall, 0.3);
  EXPECT_DOUBLE_EQ(corner.thresholds.upper_rise, 0.9);
  EXPECT_DOUBLE_EQ(corner.slew_derate, 0.5);
  EXPECT_DOUBLE_EQ(corner.default_max_transition, 1.5e-9);
}

TEST(LibertyHeader, MissingAttributeNamesLibraryLine) {
  const std::string file = cases + "missing_nom_voltage.lib";
  expectFailure([&] { readHeader(file); }, {file + ":5:", "nom_voltage"});
}

TEST(LibertyHeader, UnparsableNumberNamesLine) {
  const std::string file = cases + "bad_number.lib";
  expectFailure([&] { readHeader(file); }, {file + ":23:", "25.0C"});
}

TEST(LibertyHeader, UnknownUnitNamesLine) {
  const std::string file = cases + "unknown_time_unit.lib";
  expectFailure([&] { readHeader(file); }, {file + ":6:", "1hr"});
}

TEST(LibertyHeader, UnterminatedGroupNamesLine) {
  const std::string file = cases + "unterminated_group.lib";
  expectFailure([&] { readHeader(file); }, {file + ":4:", "not closed"});
}

TEST(LibertyHeader, MissingFileThrowsNamingIt) {
  const std::string file = cases + "absent.lib";
  expectFailure([&] { readHeader(file); }, {file});
  expectFailure([&] { readCellFunction(file, "and_or"); }, {file});
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

TEST(LibertyReader, ParsesAttributesOfEveryForm) {
  const auto library = parseLiberty(
      "library (x) {\n"
      "  a : 1.5\n"
      "  b : \"two words\" ; // note\n"
      "  c (1, \"p\\\n"
      "q\") ;\n"
      "  d (\"1, 2\", \\\n"
      "     \"3, 4\")\n"
      "  g () { e : f ; }\n"
      "}\n",
      "inline.lib");
  EXPECT_EQ(library->value("a"), "1.5");
  EXPECT_EQ(library->value("b"), "two words");
  EXPECT_EQ(library->attribute("c")->values, (std::vector<std::string>{"1", "pq"}));
  EXPECT_EQ(library->attribute("d")->values, (std::vector<std::string>{"1, 2", "3, 4"}));
  EXPECT_EQ(library->attribute("d")->line, 6);
  ASSERT_EQ(library->groups.size(), 1u);
  EXPECT_EQ(library->groups[0]->value("e"), "f");
  EXPECT_EQ(library->groups[0]->line, 8);
}

TEST(LibertyReader, SyntaxFaultNamesLine) {
  expectFailure([] { parseLiberty("library (x) {\n  a : 1 ;\n  b 2 ;\n}\n", "bad.lib"); },
                {"bad.lib:3:"});
  expectFailure([] { parseLiberty("library (x) {\n  /* open\n}\n", "open.lib"); },
                {"open.lib:2:", "comment"});
}

TEST(LibertyReader, KitA2bb2o2Function) {
  const CellFunction cell = readCellFunction(kitLiberty(), "sky130_fd_sc_hd__a2bb2o_2");
  std::vector<std::string> names;
  for (const PinFunction& pin : cell.pins) names.push_back(pin.name);
  EXPECT_EQ(names, (std::vector<std::string>{"A1_N", "A2_N", "B1", "B2", "X"}));
  EXPECT_EQ(cell.pins[0].direction, "input");
  EXPECT_EQ(cell.pins[4].direction, "output");
  EXPECT_EQ(cell.pins[4].function, "(B1&B2) | (!A1_N&!A2_N)");
}

TEST(LibertyReader, KitEbufn8ThreeState) {
  const CellFunction cell = readCellFunction(kitLiberty(), "sky130_fd_sc_hd__ebufn_8");
  ASSERT_EQ(cell.pins.size(), 3u);
  EXPECT_EQ(cell.pins[2].name, "Z");
  EXPECT_EQ(cell.pins[2].function, "A");
  EXPECT_EQ(cell.pins[2].three_state, "TE_B");
}

TEST(LibertyReader, UnquotedCellAndAbsentCell) {
  const std::string file = cases + "header_units.lib";
  const CellFunction cell = readCellFunction(file, "and_or");
  ASSERT_EQ(cell.pins.size(), 4u);
  EXPECT_EQ(cell.pins[1].name, "B");
  EXPECT_EQ(cell.pins[2].function, "A & B");
  EXPECT_EQ(cell.pins[3].function, "(A) | (B)");
  EXPECT_EQ(cell.pins[3].three_state, "A'");

  expectFailure([&] { readCellFunction(file, "with_bus"); }, {file + ":55:", "not supported"});
  expectFailure([&] { readCellFunction(kitLiberty(), "sky130_fd_sc_hd__nokit_1"); },
                {kitLiberty(), "sky130_fd_sc_hd__nokit_1"});
}

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

TEST(LibertyWriter, SameLibraryGivesSameBytes) {
  EXPECT_EQ(written(smallLibrary()), written(smallLibrary()));
}

TEST(LibertyWriter, ReadsBackInLibraryUnits) {
  const Library library = smallLibrary();
  const auto parsed = parseLiberty(written(library), "written.lib");

  EXPECT_EQ(parsed->names.front(), "small");
  EXPECT_EQ(parsed->value("time_unit"), "1ns");
  EXPECT_EQ(parsed->attribute("capacitive_load_unit")->values,
            (std::vector<std::string>{"1", "pf"}));
  EXPECT_NEAR(std::stod(parsed->value("default_max_transition")), 1.5, 1e-6);
  EXPECT_NEAR(std::stod(parsed->value("slew_lower_threshold_pct_rise")), 20.0, 1e-6);
  EXPECT_EQ(child(*parsed, "operating_conditions", "tt_025C_1v80").value("voltage"), "1.800000");
  EXPECT_EQ(parsed->groups[1]->kind, "lu_table_template");

  const Group& alpha = child(*parsed, "cell", "alpha");
  EXPECT_EQ(parsed->groups.back()->names.front(), "zeta");
  EXPECT_NEAR(std::stod(alpha.value("area")), 3.7536, 1e-6);
  EXPECT_EQ(child(alpha, "pg_pin", "VNB").value("physical_connection"), "device_layer");
  EXPECT_EQ(child(alpha, "pg_pin", "VPWR").value("pg_type"), "primary_power");
  EXPECT_EQ(child(alpha, "pg_pin", "VGND").value("pg_type"), "primary_ground");
  EXPECT_EQ(child(alpha, "pg_pin", "VPB").value("pg_type"), "nwell");
  EXPECT_EQ(child(alpha, "pg_pin", "VNB").value("pg_type"), "pwell");
  EXPECT_NEAR(std::stod(child(alpha, "pin", "B").value("fall_capacitance")), 0.0021, 1e-7);

  const Group& y = child(alpha, "pin", "Y");
  EXPECT_EQ(y.value("function"), "A&B");
  EXPECT_EQ(y.attribute("capacitance"), nullptr);
  EXPECT_NEAR(std::stod(y.value("max_capacitance")), 0.2, 1e-7);
  EXPECT_NEAR(std::stod(y.value("max_transition")), 1.2, 1e-6);

  const Group& first = *y.groups.front();
  EXPECT_EQ(first.value("related_pin"), "A");
  const Group& rise = child(first, "cell_rise", first.groups.front()->names.front());
  const Table& table = library.cells[1].pins[0].timings[1].cell_rise;
  const auto& rows = rise.attribute("values")->values;
  ASSERT_EQ(rows.size(), 3u);
  for (std::size_t i = 0; i < rows.size(); ++i) {
    const std::vector<double> row = numbers(rows[i]);
    ASSERT_EQ(row.size(), 2u);
    for (std::size_t j = 0; j < row.size(); ++j)
      EXPECT_NEAR(row[j], table.values(i, j) * 1e9, 0.5e-6);
  }
}

TEST(LibertyWriter, OneTemplatePerGrid) {
  const auto parsed = parseLiberty(written(smallLibrary()), "written.lib");
  std::vector<std::string> names;
  for (const auto& group : parsed->groups)
    if (group->kind == "lu_table_template") names.push_back(group->names.front());
  EXPECT_EQ(names, (std::vector<std::string>{"delay_template_3x2_1", "delay_template_2x2_2"}));

  const Group& shape = child(*parsed, "lu_table_template", "delay_template_3x2_1");
  EXPECT_EQ(shape.value("index_1"), "0.010000, 0.050000, 0.200000");
  EXPECT_EQ(shape.value("index_2"), "0.0010000, 0.0050000");
}

TEST(LibertyWriter, ThreeStateOutputAndScalarDisableTransitions) {
  Library library = smallLibrary();
  Pin& z = library.cells[0].pins[0];
  z.capacitance = 9.75e-15;
  Timing disable = timingFrom("B", {20e-12, 100e-12}, {1e-15, 5e-15});
  disable.timing_type = "three_state_disable";
  disable.timing_sense = "positive_unate";
  disable.rise_transition = Table{{}, {}, Eigen::MatrixXd::Zero(1, 1)};
  disable.fall_transition = disable.rise_transition;
  z.timings.push_back(disable);

  const auto parsed = parseLiberty(written(library), "written.lib");
  const Group& pin = child(child(*parsed, "cell", "zeta"), "pin", "Z");
  EXPECT_EQ(pin.value("three_state"), "B");
  EXPECT_NEAR(std::stod(pin.value("capacitance")), 0.00975, 1e-9);
  EXPECT_EQ(pin.attribute("rise_capacitance"), nullptr);

  const Group& timing = *pin.groups.back();
  EXPECT_EQ(timing.value("timing_type"), "three_state_disable");
  const Group& scalar = child(timing, "rise_transition", "scalar");
  EXPECT_EQ(scalar.value("values"), "0.000000");
  for (const auto& group : parsed->groups)
    if (group->kind == "lu_table_template") EXPECT_NE(group->names.front(), "scalar");

  disable.rise_transition = Table{{}, {}, Eigen::MatrixXd::Zero(2, 1)};
  z.timings.back() = disable;
  EXPECT_THROW(written(library), std::runtime_error);
}

TEST(LibertySample, WrittenCellsReadBackToTheSameBytes) {
  Library library = smallLibrary();
  Pin& z = library.cells[0].pins[0];
  z.capacitance = 9.75e-15;
  Timing disable = timingFrom("B", {20e-12, 100e-12}, {1e-15, 5e-15});
  disable.timing_type = "three_state_disable";
  disable.rise_transition = Table{{}, {}, Eigen::MatrixXd::Zero(1, 1)};
  disable.fall_transition = disable.rise_transition;
  z.timings.push_back(disable);

  const fs::path folder = fs::temp_directory_path() / "degray_test_sample";
  fs::remove_all(folder);
  writeLibrary(library, (folder / "first.lib").string());

  Library again = library;
  again.cells = readWrittenCells((folder / "first.lib").string(), {"zeta", "alpha"});
  ASSERT_EQ(again.cells.size(), 2u);
  EXPECT_EQ(again.cells[0].name, "zeta");
  EXPECT_EQ(written(again), written(library));
}

TEST(LibertySample, AbsentCellOrGarbledTableFails) {
  const fs::path folder = fs::temp_directory_path() / "degray_test_sample_bad";
  fs::remove_all(folder);
  const std::string file = (folder / "first.lib").string();
  writeLibrary(smallLibrary(), file);
  EXPECT_THROW(readWrittenCells(file, {"nokit_inv"}), std::runtime_error);
  EXPECT_THROW(readWrittenCells((folder / "absent.lib").string(), {"zeta"}), std::runtime_error);

  std::ifstream in(file);
  std::stringstream text;
  text << in.rdbuf();
  std::string garbled = text.str();
  const std::size_t values = garbled.find("values (\"");
  garbled.replace(values, 10, "values (\"0.1x, ");
  std::ofstream(file) << garbled;
  EXPECT_THROW(readWrittenCells(file, {"zeta", "alpha"}), std::runtime_error);
}

TEST(LibertyWriter, GridsEqualAsPrintedShareATemplate) {
  Library library = smallLibrary();
  Timing& timing = library.cells[1].pins[0].timings[0];
  timing.cell_rise.index_1[1] += 1e-20;
  timing.cell_fall.index_2[0] -= 1e-24;
  const auto parsed = parseLiberty(written(library), "written.lib");
  std::size_t templates = 0;
  for (const auto& group : parsed->groups) templates += group->kind == "lu_table_template";
  EXPECT_EQ(templates, 2u);
  EXPECT_EQ(written(library), written(smallLibrary()));
}

TEST(LibertyWriter, WrongShapeThrowsNamingTable) {
  Library library = smallLibrary();
  library.cells[1].pins[0].timings[0].cell_fall.values.resize(2, 2);
  expectFailure([&] { written(library); }, {"alpha", "pin Y", "cell_fall", "2x2"});
}

TEST(LibertyWriter, NonFiniteValueThrowsNamingTable) {
  Library library = smallLibrary();
  library.cells[0].pins[0].timings[0].rise_transition.values(1, 1) =
      std::numeric_limits<double>::quiet_NaN();
  expectFailure([&] { written(library); }, {"zeta", "pin Z", "rise_transition", "finite"});
}

TEST(LibertyWriter, FallingIndexThrowsNamingTable) {
  Library library = smallLibrary();
  auto& index = library.cells[1].pins[0].timings[1].fall_transition.index_2;
  std::swap(index[0], index[1]);
  expectFailure([&] { written(library); }, {"alpha", "pin Y", "fall_transition", "index_2"});

  library = smallLibrary();
  auto& level = library.cells[0].pins[0].timings[0].cell_rise.index_1;
  level[1] = level[0];
  expectFailure([&] { written(library); }, {"zeta", "pin Z", "cell_rise", "index_1"});
}

TEST(LibertyWriter, WritesFileInNewFolder) {
  const fs::path folder = fs::temp_directory_path() / "degray_liberty_writer";
  fs::remove_all(folder);
  const std::string file = (folder / "nested/small.lib").string();
  writeLibrary(smallLibrary(), file);

  std::ifstream stream(file, std::ios::binary);
  std::ostringstream text;
  text << stream.rdbuf();
  EXPECT_EQ(text.str(), written(smallLibrary()));
  fs::remove_all(folder);

  expectFailure([] { writeLibrary(smallLibrary(), "/proc/degray/small.lib"); },
                {"/proc/degray/small.lib"});
}

// ---------------------------------------------------------------------------
// Sample of the main job
// ---------------------------------------------------------------------------

TEST(LibertySample, ReadsNamedCellsAtTheRunsCorner) {
  const Corner corner = selectCorner(findKit("sky130hd"));
  const std::string sample = std::string(DEGRAY_SOURCE_DIR) + "/runs/cells/degray_cells.lib";
  const std::vector<Cell> cells =
      readSample(sample, corner, {"sky130_fd_sc_hd__fa_1"}, {"sky130_fd_sc_hd__inv_1"});
  ASSERT_EQ(cells.size(), 1u);
  EXPECT_EQ(cells[0].name, "sky130_fd_sc_hd__fa_1");
}

TEST(LibertySample, OtherCornerOrNameTwiceIsRefused) {
  const Corner corner = selectCorner(findKit("sky130hd"));
  const std::string sample = std::string(DEGRAY_SOURCE_DIR) + "/runs/cells/degray_cells.lib";
  Corner warmer = corner;
  warmer.temperature = 100;
  EXPECT_THROW(readSample(sample, warmer, {"sky130_fd_sc_hd__fa_1"}, {}), std::runtime_error);
  EXPECT_THROW(readSample(sample, corner, {"sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_1"}, {}),
               std::runtime_error);
  EXPECT_THROW(readSample(sample, corner, {"sky130_fd_sc_hd__fa_1"}, {"sky130_fd_sc_hd__fa_1"}),
               std::runtime_error);
  EXPECT_THROW(readSample(sample + ".absent", corner, {"sky130_fd_sc_hd__fa_1"}, {}),
               std::runtime_error);
}
