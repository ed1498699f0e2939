// ---------------------------------------------------------------------------
// test_gray_box.cpp     the block path of the method on one inverter
// ---------------------------------------------------------------------------

#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "arcs/characterise.h"
#include "cell_cases.h"
#include "liberty/kit.h"
#include "spice/pool.h"

using namespace degray;
using namespace degray::arcs;

namespace fs = std::filesystem;

namespace {

std::string scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("degray_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}


}  // namespace

// A bound of 1e-18 s leaves no table within it, so both tables of A to Y miss, here at the
// refinement's check before any validation point runs: the arc is left out and listed with its
// error, and the gray box is written without it. The grid is small and has no room to grow,
// to keep the runs few.
TEST(GrayBox, ArcWhoseTableMissesIsLeftOutAndListed) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  spice::WorkerPool pool(2, scratch("gray_box_workers"), scratch("gray_box_cache"),
                         DEGRAY_BINARY);
  Settings settings;
  settings.grid_points       = 4;
  settings.axis_limit        = 4;
  settings.refinement_rounds = 1;
  settings.bound_share       = 0;
  settings.bound_floor       = 1e-18;
  CellCharacteriser characteriser(pool, kit, corner, settings, scratch("gray_box_decks"));
  const CellReport report = characteriser.characterise(extracted::inverterBlock());

  for (const std::string& failure : report.failures)
    ADD_FAILURE() << failure;
  EXPECT_TRUE(report.passed);
  ASSERT_EQ(report.left_out.size(), 2u);
  for (const std::string& line : report.left_out) {
    EXPECT_EQ(line.rfind("combinational A to Y ", 0), 0u) << line;
    EXPECT_NE(line.find("against ngspice"), std::string::npos) << line;
    EXPECT_NE(line.find(" ps"), std::string::npos) << line;
  }

  ASSERT_EQ(report.liberty.pins.size(), 2u);
  EXPECT_EQ(report.liberty.pins[1].name, "Y");
  EXPECT_TRUE(report.liberty.pins[1].timings.empty());
  EXPECT_GT(report.liberty.pins[1].max_capacitance, 0);
  ASSERT_EQ(report.state_searches.size(), 2u);
  EXPECT_GT(report.state_searches[0].max_capacitance, 0);
}
