// ---------------------------------------------------------------------------
// test_tech.cpp     Magic tech file reader and Magic's two wires
// ---------------------------------------------------------------------------

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect_failure.h"

#include "magic_extract.h"
#include "wires/tech.h"

using namespace degray::wires;

namespace {

const std::string cases = std::string(DEGRAY_SOURCE_DIR) + "/tests/cases/wires/tech/";

const Tech& kitTech() {
  static const Tech tech = readTech(techFile("sky130hd"));
  return tech;
}

using degray::test::expectFailure;

void expectCaseFailure(const std::string& name, int line, const std::string& part) {
  const std::string file = cases + name;
  expectFailure([&] { readTech(file); }, {file + ":" + std::to_string(line) + ": ", part});
}

// Sets or clears an environment variable and restores it when the test ends.
class Environment {
public:
  Environment(const std::string& name, const char* value) : name_(name) {
    const char* old = std::getenv(name.c_str());
    had_ = old != nullptr;
    if (had_) old_ = old;
    if (value == nullptr)
      unsetenv(name.c_str());
    else
      setenv(name.c_str(), value, 1);
  }
  ~Environment() {
    if (had_)
      setenv(name_.c_str(), old_.c_str(), 1);
    else
      unsetenv(name_.c_str());
  }

private:
  std::string name_;
  bool had_ = false;
  std::string old_;
};

}  // namespace

// ---------------------------------------------------------------------------
// Kit file, style ngspice, variant ()
// ---------------------------------------------------------------------------

TEST(Tech, KitLayers) {
  struct Row {
    const char* name;
    int order;
    double sheet;        // ohm per square
    double area;         // F per um2
    double perimeter;    // F per um
    double sidewall;     // F
    double offset;       // um
  };

  // Lines of the kit's extract section: planeorder, resist, then sidewall, area and perimeter.
  const Row rows[] = {
    {"locali", 3, 12.8,  36.99e-18, 40.70e-18, 25.5e-18, 0.14},  // 4903, 4989, 5175-5177
    {"metal1", 4, 0.125, 25.78e-18, 40.57e-18, 44e-18,   0.25},  // 4904, 4990, 5191-5193
    {"metal2", 5, 0.125, 17.5e-18,  37.76e-18, 50e-18,   0.3},   // 4905, 4991, 5212-5215
    {"metal3", 6, 0.047, 12.37e-18, 40.99e-18, 74.0e-18, 0.40},  // 4906, 4992, 5240-5243
    {"metal4", 7, 0.047, 8.42e-18,  36.68e-18, 94.0e-18, 0.57},  // 4907, 4993, 5273-5275
    {"metal5", 8, 0.029, 6.32e-18,  38.85e-18, 155e-18,  0.5},   // 4908, 4994, 5310-5312
  };

  const Tech& tech = kitTech();
  EXPECT_EQ(tech.style, "ngspice");
  EXPECT_DOUBLE_EQ(tech.sidehalo, 8);  // 4894
  EXPECT_EQ(tech.layers.size(), 6u);
  for (const Row& row : rows) {
    SCOPED_TRACE(row.name);
    const Layer& layer = tech.layer(row.name);
    EXPECT_EQ(layer.name, row.name);
    EXPECT_EQ(layer.plane, row.name);
    EXPECT_EQ(layer.plane_order, row.order);
    EXPECT_DOUBLE_EQ(layer.sheet_resistance, row.sheet);
    EXPECT_DOUBLE_EQ(layer.area_capacitance, row.area);
    EXPECT_DOUBLE_EQ(layer.perimeter_capacitance, row.perimeter);
    EXPECT_DOUBLE_EQ(layer.sidewall, row.sidewall);
    EXPECT_DOUBLE_EQ(layer.sidewall_offset, row.offset);
  }
}

TEST(Tech, KitCuts) {
  struct Row {
    const char* name;
    const char* alias;
    const char* bottom;
    const char* top;
    double resistance;   // ohm per cut
  };

  // Lines of the kit's extract section, contact statements.
  const Row rows[] = {
    {"viali", "mcon", "locali", "metal1", 9.3},   // 5004
    {"via1",  "m2c",  "metal1", "metal2", 4.5},   // 5005
    {"via2",  "m3c",  "metal2", "metal3", 3.41},  // 5006
    {"via3",  "v3",   "metal3", "metal4", 3.41},  // 5009
    {"via4",  "v4",   "metal4", "metal5", 0.38},  // 5010
  };

  const Tech& tech = kitTech();
  EXPECT_EQ(tech.cuts.size(), 5u);
  for (const Row& row : rows) {
    SCOPED_TRACE(row.name);
    const Cut& cut = tech.cut(row.alias);
    EXPECT_EQ(cut.name, row.name);
    EXPECT_EQ(cut.bottom, row.bottom);
    EXPECT_EQ(cut.top, row.top);
    EXPECT_DOUBLE_EQ(cut.resistance, row.resistance);
  }
}

TEST(Tech, KitOverlap) {
  const Tech& tech = kitTech();

  // Adjacent planes, lines 5207, 5234, 5268, 5305, 5347
  EXPECT_DOUBLE_EQ(tech.overlapCapacitance("met1", "li"), 114.20e-18);
  EXPECT_DOUBLE_EQ(tech.overlapCapacitance("met2", "met1"), 133.86e-18);
  EXPECT_DOUBLE_EQ(tech.overlapCapacitance("met1", "met2"), 133.86e-18);
  EXPECT_DOUBLE_EQ(tech.overlapCapacitance("met3", "met2"), 86.19e-18);
  EXPECT_DOUBLE_EQ(tech.overlapCapacitance("met4", "met3"), 84.03e-18);
  EXPECT_DOUBLE_EQ(tech.overlapCapacitance("met5", "met4"), 68.33e-18);

  // Two planes apart, line 5262, kept in the table but not returned
  EXPECT_DOUBLE_EQ(tech.overlap.at({"metal3", "metal1"}), 34.54e-18);
  EXPECT_EQ(tech.overlapCapacitance("met1", "met3"), 0);
  EXPECT_EQ(tech.overlapCapacitance("met3", "met1"), 0);
  EXPECT_EQ(tech.overlapCapacitance("met2", "met2"), 0);
  EXPECT_EQ(tech.overlap.count({"metal1", "metal2"}), 0u);
}

TEST(Tech, Aliases) {
  const Tech& tech = kitTech();
  EXPECT_EQ(&tech.layer("met2"), &tech.layer("metal2"));
  EXPECT_EQ(&tech.layer("m2"), &tech.layer("metal2"));
  EXPECT_EQ(&tech.layer("li"), &tech.layer("locali"));
  EXPECT_EQ(&tech.cut("mcon"), &tech.cut("viali"));
  EXPECT_EQ(&tech.cut("m2c"), &tech.cut("via1"));

  EXPECT_TRUE(tech.isLayer("met2"));
  EXPECT_FALSE(tech.isLayer("mcon"));
  EXPECT_TRUE(tech.isCut("mcon"));
  EXPECT_FALSE(tech.isCut("met2"));
  EXPECT_FALSE(tech.isLayer("met9"));
  EXPECT_FALSE(tech.isLayer("allm2"));
}

TEST(Tech, UnknownNameThrows) {
  const Tech& tech = kitTech();
  expectFailure([&] { tech.layer("met9"); }, {"met9"});
  expectFailure([&] { tech.cut("met9"); }, {"met9"});
  expectFailure([&] { tech.cut("met2"); }, {"met2"});
  expectFailure([&] { tech.overlapCapacitance("met9", "met2"); }, {"met9"});
}

// ---------------------------------------------------------------------------
// Kit name and PDK_ROOT
// ---------------------------------------------------------------------------

TEST(Tech, UnknownKitThrows) {
  expectFailure([] { techFile("nokit"); }, {"nokit"});
}

TEST(Tech, MissingPdkRootThrows) {
  Environment unset("PDK_ROOT", nullptr);
  expectFailure([] { techFile("sky130hd"); }, {"sky130hd", "PDK_ROOT"});
}

TEST(Tech, MissingKitFileThrows) {
  const std::string root = cases + "no_such_root";
  Environment empty("PDK_ROOT", root.c_str());
  expectFailure([] { techFile("sky130hd"); }, {"sky130A.tech", "missing"});
}

// ---------------------------------------------------------------------------
// Hand-made tech files
// ---------------------------------------------------------------------------

TEST(Tech, MissingResistNamesStyleLine) {
  expectCaseFailure("missing_resist.tech", 53, "resist for metal3");
}

TEST(Tech, GarbledNumberNamesItsLine) {
  expectCaseFailure("bad_number.tech", 85, "'17.5x'");
}

TEST(Tech, UnitsLambdaRefused) {
  expectCaseFailure("units_lambda.tech", 54, "units lambda");
}

TEST(Tech, NoNgspiceStyle) {
  expectCaseFailure("no_ngspice.tech", 52, "no style ngspice");
}

// A value given only in variant hrhc is not one of the default's.
TEST(Tech, VariantOnlyValueIsMissing) {
  expectCaseFailure("variant_only.tech", 53, "resist for metal3");
}

// Each file sets metal2 to 125 and m2c to 4500 in variant (), then 145 and 15000 in variant
// (hrhc). The style line lists () first in one file and last in the other.
TEST(Tech, VariantsDefaultFirst) {
  const Tech tech = readTech(cases + "variants_default_first.tech");
  EXPECT_DOUBLE_EQ(tech.layer("met2").sheet_resistance, 0.125);
  EXPECT_DOUBLE_EQ(tech.cut("m2c").resistance, 4.5);
  EXPECT_DOUBLE_EQ(tech.layer("met2").area_capacitance, 17.5e-18);
}

TEST(Tech, VariantsDefaultLast) {
  const Tech tech = readTech(cases + "variants_default_last.tech");
  EXPECT_DOUBLE_EQ(tech.layer("met2").sheet_resistance, 0.125);
  EXPECT_DOUBLE_EQ(tech.cut("m2c").resistance, 4.5);
  EXPECT_DOUBLE_EQ(tech.layer("met2").area_capacitance, 17.5e-18);
}

// ---------------------------------------------------------------------------
// Magic on two wires
// ---------------------------------------------------------------------------

TEST(Tech, MagicHelperNeedsMagic) {
  Environment path("PATH", "");
  expectFailure([] { degray::test::magicTwoWires("met2", 100, 0.14, 0.5); }, {"magic"});
}

// The helper keeps the scratch folder of a failed run, so this test removes it.
TEST(Tech, MagicHelperRefusesFailedRun) {
  try {
    degray::test::magicTwoWires("met9", 100, 0.14, 0.5);
    ADD_FAILURE() << "no exception";
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("magic failed with status 1"), std::string::npos) << message;
    const std::size_t start = message.find("/tmp/degray_magic_");
    const std::size_t end = message.find("/magic.log");
    ASSERT_NE(start, std::string::npos) << message;
    ASSERT_NE(end, std::string::npos) << message;
    std::filesystem::remove_all(message.substr(start, end - start));
  }
}

// Magic's figures are printed beside the ones the tech values give by hand, without fringe
// shielding, for comparison with the wire network.
TEST(Tech, MagicTwoWiresRuns) {
  const double length = 100;
  const double width = 0.14;
  const double spacing = 0.5;
  const degray::test::MagicTwoWires magic =
      degray::test::magicTwoWires("met2", length, width, spacing);

  const Layer& metal2 = kitTech().layer("met2");
  const double ground = metal2.area_capacitance * length * width +
                        metal2.perimeter_capacitance * 2 * (length + width);
  const double coupling = metal2.sidewall * length / (spacing + metal2.sidewall_offset);

  std::printf("met2 wires %g um long, %g um wide, %g um apart\n", length, width, spacing);
  std::printf("  %-8s %12s %12s %12s\n", "", "ground a", "ground b", "coupling");
  std::printf("  %-8s %9.4f fF %9.4f fF %9.4f fF\n", "Magic", magic.ground_a * 1e15,
              magic.ground_b * 1e15, magic.coupling * 1e15);
  std::printf("  %-8s %9.4f fF %9.4f fF %9.4f fF\n", "by hand", ground * 1e15, ground * 1e15,
              coupling * 1e15);

  EXPECT_GT(magic.coupling, 0);
  EXPECT_GT(magic.ground_a, 0);
  EXPECT_GT(magic.ground_b, 0);
}
