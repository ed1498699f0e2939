// ---------------------------------------------------------------------------
// test_playback.cpp     points, reading, limits and runs of the playback
// ---------------------------------------------------------------------------

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "arcs/playback.h"
#include "cell_cases.h"
#include "liberty/kit.h"
#include "spice/deck.h"
#include "spice/pool.h"

using namespace degray;
using namespace degray::arcs;
using spice::Edge;
namespace fs = std::filesystem;

namespace {

const std::string cases = "tests/cases/playback/";

std::string scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("degray_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

// The cell around grid point (2, 1) has corners 50, 70, 90 and 130 ps.
PlaybackTable cornersDiffer() {
  PlaybackTable table;
  table.kind = "cell_rise";
  table.index_1 = {10e-12, 40e-12, 100e-12, 300e-12};
  table.index_2 = {3e-15, 6e-15, 12e-15};
  table.values.resize(4, 3);
  table.values << 11, 21, 31,
                  22, 32, 42,
                  33, 50, 70,
                  44, 90, 130;
  table.values *= 1e-12;
  return table;
}

// Message of what CALL throws, or empty when it throws nothing.
template <typename Call>
std::string thrown(Call call) {
  try {
    call();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}

liberty::Corner corner() {
  liberty::Corner corner;
  corner.voltage = 1.8;
  corner.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
  corner.slew_derate = 1.0;
  return corner;
}

}  // namespace

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

TEST(PlaybackPoints, GridPointAndCellCentreOffTheGrid) {
  const PlaybackTable table = cornersDiffer();
  const std::vector<PlaybackPoint> points = choosePoints(table, 2e-15);
  ASSERT_EQ(points.size(), 2u);

  const PlaybackPoint& grid = points[0];
  EXPECT_EQ(grid.where, "grid");
  EXPECT_DOUBLE_EQ(grid.slew, 100e-12);
  EXPECT_DOUBLE_EQ(grid.total, 6e-15);
  EXPECT_DOUBLE_EQ(grid.value, 50e-12);

  // The centre lies on neither axis, and the bilinear lookup gives the mean of the corners.
  const PlaybackPoint& between = points[1];
  EXPECT_EQ(between.where, "between");
  EXPECT_DOUBLE_EQ(between.slew, 200e-12);
  EXPECT_DOUBLE_EQ(between.total, 9e-15);
  EXPECT_EQ(std::count(table.index_1.begin(), table.index_1.end(), between.slew), 0);
  EXPECT_EQ(std::count(table.index_2.begin(), table.index_2.end(), between.total), 0);
  EXPECT_NEAR(between.value, 85e-12, 1e-18);
}

TEST(PlaybackPoints, TwoPointAxisHasNoCellAboveItsMiddle) {
  PlaybackTable table = cornersDiffer();
  table.index_2 = {3e-15, 6e-15};
  table.values = table.values.leftCols(2).eval();
  EXPECT_THROW(choosePoints(table, 2e-15), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// External load
// ---------------------------------------------------------------------------

TEST(PlaybackLoad, IndexLessPinCapacitance) {
  const std::vector<PlaybackPoint> points = choosePoints(cornersDiffer(), 2e-15);
  EXPECT_DOUBLE_EQ(points[0].external, 4e-15);
  EXPECT_DOUBLE_EQ(points[1].external, 7e-15);

  EXPECT_DOUBLE_EQ(externalLoad(6e-15, 2e-15), 4e-15);
  EXPECT_DOUBLE_EQ(externalLoad(2e-15, 2e-15), 0.0);
  EXPECT_THROW(externalLoad(1e-15, 2e-15), std::invalid_argument);
  EXPECT_THROW(externalLoad(6e-15, -1e-15), std::invalid_argument);
  EXPECT_THROW(choosePoints(cornersDiffer(), 7e-15), std::invalid_argument);
}

TEST(PlaybackLoad, PinWithoutCapacitanceFails) {
  const PlaybackLibrary library = readPlaybackLibrary(cases + "no_capacitance.lib");
  const std::string message = thrown([&] { readPlaybackCell(library, "nokit_ebuf"); });
  EXPECT_TRUE(contains(message, "no_capacitance.lib:")) << message;
  EXPECT_TRUE(contains(message, "pin Z is three-state and has no capacitance")) << message;
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

// 5 % of 100 ps is 5 ps, above the 2 ps floor.
TEST(PlaybackCompare, FivePercentOfTheGreatestCandidate) {
  const PlaybackSettings settings;
  for (const std::vector<double>& candidates :
       {std::vector<double>{100e-12, 90e-12}, std::vector<double>{90e-12, 100e-12}}) {
    EXPECT_DOUBLE_EQ(compare(105e-12, candidates, settings).ngspice, 100e-12);
    EXPECT_FALSE(compare(105.01e-12, candidates, settings).within);
    EXPECT_TRUE(compare(104.99e-12, candidates, settings).within);
    EXPECT_FALSE(compare(94.99e-12, candidates, settings).within);
    EXPECT_TRUE(compare(95.01e-12, candidates, settings).within);
    EXPECT_NEAR(compare(94.99e-12, candidates, settings).error, -5.01e-12, 1e-18);
  }
}

// 5 % of 20 ps is 1 ps, under the 2 ps floor.
TEST(PlaybackCompare, TwoPicosecondFloor) {
  const PlaybackSettings settings;
  for (const std::vector<double>& candidates :
       {std::vector<double>{20e-12, 15e-12}, std::vector<double>{15e-12, 20e-12}}) {
    EXPECT_FALSE(compare(22.01e-12, candidates, settings).within);
    EXPECT_TRUE(compare(21.99e-12, candidates, settings).within);
    EXPECT_FALSE(compare(17.99e-12, candidates, settings).within);
    EXPECT_TRUE(compare(18.01e-12, candidates, settings).within);
  }
  EXPECT_THROW(compare(20e-12, {}, settings), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

TEST(PlaybackMaxCapacitance, OutputWithoutItFailsNamingThePin) {
  const PlaybackLibrary library = readPlaybackLibrary(cases + "nokit_ebuf.lib");
  const PlaybackCell cell = readPlaybackCell(library, "nokit_ebuf");
  const std::string message =
      thrown([&] { maxCapacitancePoint(library, cell, cell.output_pins.front()); });
  EXPECT_TRUE(contains(message, "cell nokit_ebuf pin Z has no max_capacitance")) << message;
}

// Against a max_transition of 100 ps the bound is 5 % of the slew, so the slew may lie between
// 95.24 and 105.26 ps.
TEST(PlaybackMaxCapacitance, GreatestSlewAgainstMaxTransition) {
  const PlaybackSettings settings;
  MaxCapacitanceRow row;
  row.max_transition = 100e-12;

  const MaxCapacitanceRow above = compareMaxCapacitance(row, {60e-12, 105.2e-12}, settings);
  EXPECT_TRUE(above.measured);
  EXPECT_DOUBLE_EQ(above.ngspice, 105.2e-12);
  EXPECT_TRUE(above.within);
  EXPECT_FALSE(compareMaxCapacitance(row, {105.3e-12, 60e-12}, settings).within);
  EXPECT_TRUE(compareMaxCapacitance(row, {95.3e-12}, settings).within);
  const MaxCapacitanceRow below = compareMaxCapacitance(row, {95.2e-12}, settings);
  EXPECT_FALSE(below.within);
  EXPECT_NEAR(below.error, 4.8e-12, 1e-18);
}

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

// X reads A and C of four inputs, so an arc from A sets C and holds B and D low. Z reads A
// and its enable E, so E's enable sets A alone.
TEST(PlaybackCandidates, SideStatesOverTheInputsTheOutputReads) {
  PlaybackCell cell;
  cell.name = "nokit_gray";
  cell.inputs = {"A", "B", "C", "D"};
  PlaybackOutput x;
  x.pin = "X";
  x.function = "A&C";
  const PlaybackTiming from_a{"A", ArcType::Combinational, {}};

  const std::vector<Candidate> found = playbackCandidates(cell, x, from_a);
  ASSERT_EQ(found.size(), 2u);
  for (const Candidate& candidate : found)
    EXPECT_EQ(candidate.side, (std::map<std::string, bool>{{"B", false}, {"C", true},
                                                            {"D", false}}));
  EXPECT_EQ(enumerateCandidates(*Expression::parse("A&C"), cell.inputs, "A", "X").size(), 8u);

  cell.inputs = {"A", "B", "E"};
  PlaybackOutput z;
  z.pin = "Z";
  z.function = "A";
  z.three_state = "E";
  const std::vector<Candidate> enables =
      playbackCandidates(cell, z, {"E", ArcType::Enable, {}});
  ASSERT_EQ(enables.size(), 2u);
  EXPECT_NE(enables[0].side.at("A"), enables[1].side.at("A"));
  for (const Candidate& candidate : enables)
    EXPECT_FALSE(candidate.side.at("B"));
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

TEST(PlaybackRead, HandWrittenThreeStateCellInItsOwnUnits) {
  const PlaybackLibrary library = readPlaybackLibrary(cases + "nokit_ebuf.lib");
  EXPECT_DOUBLE_EQ(library.corner.time_unit, 1e-12);
  EXPECT_DOUBLE_EQ(library.corner.capacitance_unit, 1e-15);

  const PlaybackCell cell = readPlaybackCell(library, "nokit_ebuf");
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "TE_B"}));
  EXPECT_EQ(cell.outputs, (std::vector<std::string>{"Z"}));
  ASSERT_EQ(cell.output_pins.size(), 1u);

  const PlaybackOutput& output = cell.output_pins.front();
  EXPECT_EQ(output.pin, "Z");
  EXPECT_EQ(output.function, "(A)");
  EXPECT_EQ(output.three_state, "(TE_B)");
  EXPECT_DOUBLE_EQ(output.capacitance, 2e-15);

  // The disable has no transitions to play back.
  ASSERT_EQ(output.timings.size(), 3u);
  const ArcType types[] = {ArcType::Combinational, ArcType::Enable, ArcType::Disable};
  const char* related[] = {"A", "TE_B", "TE_B"};
  const std::size_t tables[] = {4, 4, 2};
  for (std::size_t k = 0; k < 3; ++k) {
    EXPECT_EQ(output.timings[k].type, types[k]);
    EXPECT_EQ(output.timings[k].related_pin, related[k]);
    EXPECT_EQ(output.timings[k].tables.size(), tables[k]);
  }
  EXPECT_EQ(output.timings[2].table("rise_transition"), nullptr);

  // The reader's table matches the one built by hand in SI units.
  const PlaybackTable* rise = output.timings[0].table("cell_rise");
  ASSERT_NE(rise, nullptr);
  const PlaybackTable expected = cornersDiffer();
  for (std::size_t k = 0; k < expected.index_1.size(); ++k)
    EXPECT_NEAR(rise->index_1[k], expected.index_1[k], 1e-24);
  for (std::size_t k = 0; k < expected.index_2.size(); ++k)
    EXPECT_NEAR(rise->index_2[k], expected.index_2[k], 1e-27);
  EXPECT_TRUE(rise->values.isApprox(expected.values, 1e-12));
}

TEST(PlaybackRead, GarbledInputFailsNamingWhatIsWrong) {
  const std::string missing = thrown([] { readPlaybackLibrary(cases + "absent.lib"); });
  EXPECT_TRUE(contains(missing, "absent.lib: cannot be opened")) << missing;

  const PlaybackLibrary library = readPlaybackLibrary(cases + "nokit_ebuf.lib");
  const std::string absent = thrown([&] { readPlaybackCell(library, "nokit_mux"); });
  EXPECT_TRUE(contains(absent, "cell nokit_mux not found")) << absent;

  const std::string plain = thrown([&] { readPlaybackCell(library, "nokit_buf"); });
  EXPECT_TRUE(contains(plain, "nokit_buf has neither a three-state output nor an output with "
                              "max_capacitance"))
      << plain;

  const PlaybackLibrary uncapped = readPlaybackLibrary(cases + "no_capacitance.lib");
  EXPECT_FALSE(thrown([&] { readPlaybackCell(uncapped, "nokit_ebuf"); }).empty());
}

TEST(PlaybackRead, TwoStateAndThreeStateOutputsWithTheirLimits) {
  const PlaybackLibrary library = readPlaybackLibrary(cases + "two_outputs.lib");
  const PlaybackCell cell = readPlaybackCell(library, "nokit_limits");
  EXPECT_EQ(cell.outputs, (std::vector<std::string>{"X", "Z"}));
  ASSERT_EQ(cell.output_pins.size(), 2u);

  const PlaybackOutput& x = cell.output_pins[0];
  EXPECT_FALSE(x.threeState());
  EXPECT_EQ(x.function, "(A&B)");
  EXPECT_DOUBLE_EQ(x.capacitance, 0.0);
  ASSERT_TRUE(x.max_capacitance.has_value());
  EXPECT_NEAR(*x.max_capacitance, 50e-15, 1e-27);
  ASSERT_TRUE(x.max_transition.has_value());
  EXPECT_NEAR(*x.max_transition, 1.2e-9, 1e-21);
  EXPECT_EQ(x.timings.size(), 2u);

  const PlaybackOutput& z = cell.output_pins[1];
  EXPECT_TRUE(z.threeState());
  ASSERT_TRUE(z.max_capacitance.has_value());
  EXPECT_NEAR(*z.max_capacitance, 40e-15, 1e-27);
  EXPECT_FALSE(z.max_transition.has_value());

  // X keeps its own limit, and Z's external load leaves out its 2 fF.
  const MaxCapacitanceRow own = maxCapacitancePoint(library, cell, x);
  EXPECT_NEAR(own.slew, 10e-12, 1e-24);
  EXPECT_NEAR(own.external, 50e-15, 1e-27);
  EXPECT_NEAR(own.max_transition, 1.2e-9, 1e-21);
  const MaxCapacitanceRow released = maxCapacitancePoint(library, cell, z);
  EXPECT_NEAR(released.external, 38e-15, 1e-27);
  EXPECT_NEAR(released.max_transition, 1.5e-9, 1e-21);
}

// ---------------------------------------------------------------------------
// Requests
// ---------------------------------------------------------------------------

// A 0Z disable pulls the output toward the supply through 10 kohm from the start, and its
// step follows the pull's RC on the total load, not the table's zero transition.
TEST(PlaybackRequest, DisablePullsTowardTheRailItIsNotDrivenTo) {
  PlaybackBench bench{"/tmp/ebuf.sp", {"A", "TE_B"}, {"Z"}, {"Z"}, corner()};
  PlaybackRun run;
  run.candidate = enumerateThreeState(*Expression::parse("A"), *Expression::parse("TE_B"),
                                      bench.inputs, "TE_B", "Z", ArcType::Disable)
                      .front();
  ASSERT_EQ(run.candidate.output_edge, Edge::Rise);
  run.slew = 60e-12;
  run.total = 12e-15;
  run.external = 10e-15;
  run.expected_delay = 40e-12;

  const PlaybackSettings settings;
  const spice::RunRequest request = playbackRequest(bench, run, settings);
  const auto& alters = request.alters;
  EXPECT_EQ(std::count(alters.begin(), alters.end(), spice::loadAlter("Z", 10e-15)), 1);
  EXPECT_EQ(std::count(alters.begin(), alters.end(), spice::pullAlter("Z", 10e3)), 1);
  EXPECT_EQ(std::count(alters.begin(), alters.end(),
                       spice::pullSourceAlter("Z", {{0, 1.8}, {20e-12, 1.8}})),
            1);
  EXPECT_EQ(std::count(alters.begin(), alters.end(),
                       spice::pwlAlter("TE_B", {{0, 0.0}, {20e-12, 0.0}, {120e-12, 1.8}})),
            1);
  EXPECT_DOUBLE_EQ(request.max_step,
                   0.5 * largestStep(settings.step_rule, 100e-12, 120e-12 * std::log(4.0)));
  ASSERT_EQ(request.probes.size(), 2u);
  EXPECT_EQ(request.probes[0].kind, spice::Probe::Kind::Release);
  EXPECT_DOUBLE_EQ(request.probes[0].share, 0.1);
}

// An enable starts with Z at the other rail, held there by the keeper while TE_B keeps the
// driver off. The keeper lets go over the lead, and TE_B makes the measured edge from the end of
// the lead, with A at its side level for the whole run and the pull open.
TEST(PlaybackRequest, EnableStartsAtTheOtherRailFromTheKeeper) {
  PlaybackBench bench{"/tmp/ebuf.sp", {"A", "TE_B"}, {"Z"}, {"Z"}, corner()};
  PlaybackRun run;
  for (const Candidate& candidate :
       enumerateThreeState(*Expression::parse("A"), *Expression::parse("TE_B"), bench.inputs,
                           "TE_B", "Z", ArcType::Enable))
    if (candidate.output_edge == Edge::Rise)
      run.candidate = candidate;
  run.slew = 60e-12;
  run.total = 12e-15;
  run.external = 10e-15;
  run.expected_delay = 40e-12;
  run.expected_slew = 30e-12;

  const PlaybackSettings settings;
  const spice::RunRequest request = playbackRequest(bench, run, settings);
  const auto& alters = request.alters;
  auto count = [&alters](const std::string& alter) {
    return std::count(alters.begin(), alters.end(), alter);
  };
  EXPECT_EQ(count(spice::pwlAlter("TE_B", {{0, 1.8}, {20e-12, 1.8}, {120e-12, 0.0}})), 1);
  EXPECT_EQ(count(spice::pwlAlter("A", {{0, 1.8}, {20e-12, 1.8}})), 1);
  EXPECT_EQ(count(spice::pullAlter("Z", spice::open_pull)), 1);
  EXPECT_EQ(count(spice::pullSourceAlter("Z", {{0, 0.0}, {20e-12, 0.0}})), 1);
  EXPECT_EQ(count(spice::keeperAlter("Z", {{0, 1.0}, {10e-12, 1.0}, {20e-12, 0.0}})), 1);
  EXPECT_DOUBLE_EQ(request.max_step,
                   0.5 * largestStep(settings.step_rule, 100e-12, run.expected_slew));
  ASSERT_EQ(request.probes.size(), 4u);
  EXPECT_EQ(request.probes[3].kind, spice::Probe::Kind::Rail);
  EXPECT_DOUBLE_EQ(request.probes[3].t0, 20e-12);
  EXPECT_DOUBLE_EQ(request.probes[3].rail, 0.0);
}

// ---------------------------------------------------------------------------
// Output capacitance
// ---------------------------------------------------------------------------

// 10 kohm into 15 fF: the 50 % delay is ln 2 times 150 ps, 103.97 ps.
TEST(PlaybackCapacitance, StepDelayGivesRcLn2) {
  const PlaybackSettings settings;
  EXPECT_NEAR(stepCapacitance(std::log(2.0) * 150e-12, settings), 15e-15, 1e-21);
}

TEST(PlaybackCapacitance, GreatestStateMeanWithinAQuarter) {
  PlaybackSettings settings;

  // means of 14 and 10 fF in either order; 14 fF is the figure
  for (const auto& states : {std::vector<std::pair<double, double>>{{20e-15, 8e-15}, {10e-15, 10e-15}},
                             std::vector<std::pair<double, double>>{{10e-15, 10e-15}, {20e-15, 8e-15}}}) {
    const CapacitanceRow inside = compareCapacitance(17.4e-15, states, settings);
    EXPECT_NEAR(inside.ngspice, 14e-15, 1e-21);
    EXPECT_TRUE(inside.within);
    EXPECT_FALSE(compareCapacitance(17.6e-15, states, settings).within);
    EXPECT_TRUE(compareCapacitance(10.6e-15, states, settings).within);
    EXPECT_FALSE(compareCapacitance(10.4e-15, states, settings).within);
  }
  EXPECT_THROW(compareCapacitance(10e-15, {}, settings), std::invalid_argument);
}

TEST(PlaybackCapacitance, StepComesThroughThePullWithNoLoad) {
  PlaybackBench bench{"/tmp/ebuf.sp", {"A", "TE_B"}, {"Z"}, {"Z"}, corner()};
  const PlaybackSettings settings;
  const spice::RunRequest request =
      capacitanceRequest(bench, "Z", {{"A", false}, {"TE_B", true}}, Edge::Fall, 15e-15, settings);
  const auto& alters = request.alters;
  EXPECT_EQ(std::count(alters.begin(), alters.end(), spice::loadAlter("Z", 0.0)), 1);
  EXPECT_EQ(std::count(alters.begin(), alters.end(), spice::pullAlter("Z", 10e3)), 1);
  EXPECT_EQ(std::count(alters.begin(), alters.end(),
                       spice::pullSourceAlter("Z", {{0, 1.8}, {20e-12, 1.8}, {21e-12, 0.0}})),
            1);
  EXPECT_EQ(std::count(alters.begin(), alters.end(),
                       spice::pwlAlter("TE_B", {{0, 1.8}, {20e-12, 1.8}})),
            1);
  ASSERT_EQ(request.probes.size(), 1u);
  EXPECT_EQ(request.probes[0].from_node, "pull_z");
  EXPECT_EQ(request.probes[0].node, "z");
  EXPECT_EQ(request.probes[0].edge, Edge::Fall);
  EXPECT_DOUBLE_EQ(request.max_step, 3e-12);
}

// ---------------------------------------------------------------------------
// Simulation
// ---------------------------------------------------------------------------

// Every table value of ebufn_8 Z is 1 ns, far above the cell, so every point must miss. The
// real extracted netlist runs on two workers. A slow TE_B lets the pull win before its 50 %
// crossing, so a 1Z disable may end near or below zero delay, as the kit's own table does.
TEST(PlaybackSimulation, WrongTablesOfEbufn8MissEveryPoint) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  spice::WorkerPool pool(2, scratch("playback_workers"), scratch("playback_cache"),
                         DEGRAY_BINARY);
  const PlaybackResult result =
      playBack(pool, kit, corner, cases + "ebufn_8_wrong.lib", {"sky130_fd_sc_hd__ebufn_8"},
               "build/extracted", {}, scratch("playback_decks"));

  for (const std::string& failure : result.failures)
    ADD_FAILURE() << failure;

  // Combinational and enable groups play four tables, the disable two, each at two points. The
  // written 9.7 fF lies more than a quarter under the cell's off-state capacitance.
  ASSERT_EQ(result.rows.size(), 20u);
  ASSERT_EQ(result.capacitances.size(), 1u);
  EXPECT_TRUE(result.capacitances[0].measured);
  EXPECT_FALSE(result.capacitances[0].within);
  EXPECT_GT(result.capacitances[0].ngspice, 12e-15);
  EXPECT_LT(result.capacitances[0].ngspice, 20e-15);
  ASSERT_EQ(result.maxima.size(), 1u);
  EXPECT_TRUE(result.maxima[0].measured);
  EXPECT_TRUE(result.maxima[0].within) << result.maxima[0].ngspice;
  EXPECT_EQ(result.missed(), 21u);
  for (const PlaybackRow& row : result.rows) {
    EXPECT_TRUE(row.measured) << row.timing_type << " " << row.table << " " << row.where;
    EXPECT_FALSE(row.within);
    EXPECT_NEAR(row.external, row.total - 9.7e-15, 1e-21);
    EXPECT_LT(std::fabs(row.ngspice), 0.5e-9)
        << row.timing_type << " " << row.table << " " << row.where;
  }
}

// The extracted inv_1 at twice its max_capacitance drives Y up in about twice max_transition,
// so the row misses. The same file with the characterised 141.5 fF lies within.
TEST(PlaybackSimulation, DoubledMaxCapacitanceOfInv1Misses) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const std::string folder = scratch("playback_inv_1");
  spice::WorkerPool pool(2, folder + "/workers", folder + "/cache", DEGRAY_BINARY);

  std::ostringstream text;
  text << std::ifstream(cases + "inv_1_doubled.lib").rdbuf();
  std::string characterised = text.str();
  const std::size_t doubled = characterised.find("0.2830918");
  ASSERT_NE(doubled, std::string::npos);
  characterised.replace(doubled, 9, "0.1415459");
  std::ofstream(folder + "/inv_1.lib") << characterised;

  const PlaybackResult missed =
      playBack(pool, kit, corner, cases + "inv_1_doubled.lib", {"inv_1"}, "build/extracted", {},
               folder + "/doubled");
  const PlaybackResult kept = playBack(pool, kit, corner, folder + "/inv_1.lib", {"inv_1"},
                                       "build/extracted", {}, folder + "/characterised");
  for (const PlaybackResult* result : {&missed, &kept}) {
    for (const std::string& failure : result->failures)
      ADD_FAILURE() << failure;
    EXPECT_TRUE(result->rows.empty());
    EXPECT_TRUE(result->capacitances.empty());
    ASSERT_EQ(result->maxima.size(), 1u);
    EXPECT_TRUE(result->maxima[0].measured);
    EXPECT_EQ(result->maxima[0].cell, "sky130_fd_sc_hd__inv_1");
  }

  EXPECT_NEAR(missed.maxima[0].external, 283.0918e-15, 1e-21);
  EXPECT_FALSE(missed.maxima[0].within);
  EXPECT_GT(missed.maxima[0].ngspice, 1.8 * 1.5e-9);
  EXPECT_EQ(missed.missed(), 1u);
  EXPECT_TRUE(kept.maxima[0].within) << kept.maxima[0].ngspice;
  EXPECT_EQ(kept.missed(), 0u);
}

namespace {

// A deck of the extracted ebufn_8 with a pull and a keeper on Z, as the playback writes it.
PlaybackBench ebufnBench(const std::string& folder) {
  const liberty::Corner corner = liberty::selectCorner(liberty::findKit("sky130hd"));
  const std::string deck =
      extracted::cellDeck(folder, "ebufn_8", {"A", "TE_B"}, {"Z"}, {"Z"}, "ebufn_8 enable start");
  return PlaybackBench{deck, {"A", "TE_B"}, {"Z"}, {"Z"}, corner};
}

}  // namespace

// An enable's output must sit at its starting rail as TE_B begins to move, within 0.1 % of the
// swing, 1.8 mV. The keeper leaves only the off driver's leakage there, far under that, while the
// driven phase that this start replaced left Z kicked 0.26 V past its rail. Without the keeper,
// Z floats at a level that leakage sets, past the 50 % point here, and the run fails.
TEST(PlaybackSimulation, EnableStartsAtItsRailOnlyWithTheKeeper) {
  const std::string folder = scratch("enable_start");
  const PlaybackBench bench = ebufnBench(folder);
  const PlaybackSettings settings;
  std::vector<spice::RunRequest> requests;
  std::vector<double> rails;
  for (const Candidate& candidate :
       enumerateThreeState(*Expression::parse("A"), *Expression::parse("TE_B"), bench.inputs,
                           "TE_B", "Z", ArcType::Enable)) {
    PlaybackRun run;
    run.candidate = candidate;
    run.slew = 50e-12;
    run.total = 25e-15;
    run.external = 10e-15;
    run.expected_delay = 100e-12;
    run.expected_slew = 50e-12;
    requests.push_back(playbackRequest(bench, run, settings));
    rails.push_back(candidate.output_edge == Edge::Rise ? 0.0 : 1.8);
  }
  ASSERT_EQ(requests.size(), 2u);

  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  const std::vector<spice::RunResult> held = pool.run(requests);
  for (std::size_t k = 0; k < held.size(); ++k) {
    ASSERT_TRUE(held[k].ok) << held[k].error;
    EXPECT_NEAR(held[k].values[3], rails[k], 1.8e-3);
  }

  std::vector<spice::RunRequest> floating = requests;
  for (spice::RunRequest& request : floating)
    for (std::string& alter : request.alters)
      if (alter.find("v_keep_z") != std::string::npos)
        alter = spice::keeperAlter("Z", {{0, 0.0}, {settings.lead, 0.0}});
  const std::vector<spice::RunResult> free = pool.run(floating);
  for (const spice::RunResult& result : free) {
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(contains(result.error, "from its rail") || contains(result.error, "crossing"))
        << result.error;
  }
}
