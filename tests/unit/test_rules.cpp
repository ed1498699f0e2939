// ---------------------------------------------------------------------------
// test_rules.cpp     rules replayed on a run index, and the moves they make
// ---------------------------------------------------------------------------

#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "app/rules.h"
#include "cell_cases.h"
#include "liberty/kit.h"
#include "spice/pool.h"

using namespace degray;
using namespace degray::app;

namespace fs = std::filesystem;

namespace {

std::string scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("degray_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

// A 3 x 3 table whose entries all differ, in s, on slews of 10, 100 and 1000 ps and loads of
// 1, 10 and 100 fF.
liberty::Table grid(double base) {
  liberty::Table table;
  table.index_1 = {10e-12, 100e-12, 1000e-12};
  table.index_2 = {1e-15, 10e-15, 100e-15};
  table.values.resize(3, 3);
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j)
      table.values(i, j) = base + (10 * i + j + 1) * 1e-12;
  return table;
}

liberty::Cell cell(double delay, double slew) {
  liberty::Timing timing;
  timing.related_pin = "A";
  timing.timing_sense = "negative_unate";
  timing.timing_type = "combinational";
  timing.cell_rise = grid(delay);
  timing.cell_fall = grid(delay + 5e-12);
  timing.rise_transition = grid(slew);
  timing.fall_transition = grid(slew + 3e-12);
  liberty::Pin pin;
  pin.name = "Y";
  pin.direction = "output";
  pin.timings = {timing};
  liberty::Cell cell;
  cell.name = "block";
  cell.pins = {pin};
  return cell;
}


}  // namespace

// ---------------------------------------------------------------------------
// Table moves
// ---------------------------------------------------------------------------

TEST(LibraryMoves, EqualLibrariesMoveNothing) {
  const LibraryMoves moves = libraryMoves({cell(50e-12, 20e-12)}, {cell(50e-12, 20e-12)});
  EXPECT_EQ(moves.tables, 4u);
  EXPECT_EQ(moves.grids_differ, 0u);
  EXPECT_TRUE(moves.missing.empty());
  EXPECT_DOUBLE_EQ(moves.delay.share, 0);
  EXPECT_DOUBLE_EQ(moves.slew.share, 0);
}

// An entry of 61 ps has a limit of 0.1 ps: 0.11 ps is past it, 0.09 ps short of it. One of
// 1,028 ps has a limit of 1.028 ps, 0.1 % of it.
TEST(LibraryMoves, MoveJustPastAndJustShortOfTheLimit) {
  liberty::Cell past = cell(50e-12, 20e-12);
  past.pins[0].timings[0].cell_rise.values(1, 0) += 0.11e-12;
  liberty::Cell short_of = cell(50e-12, 20e-12);
  short_of.pins[0].timings[0].cell_rise.values(1, 0) += 0.09e-12;
  liberty::Cell relative = cell(1000e-12, 20e-12);
  relative.pins[0].timings[0].cell_fall.values(2, 2) += 1.1e-12;

  const LibraryMoves over = libraryMoves({cell(50e-12, 20e-12)}, {past});
  EXPECT_NEAR(over.delay.share, 1.1, 1e-6);
  EXPECT_NEAR(over.delay.move, 0.11e-12, 1e-18);
  EXPECT_EQ(over.delay.table, "block A to Y combinational cell_rise");
  EXPECT_NEAR(libraryMoves({cell(50e-12, 20e-12)}, {short_of}).delay.share, 0.9, 1e-6);
  const LibraryMoves share = libraryMoves({cell(1000e-12, 20e-12)}, {relative});
  EXPECT_NEAR(share.delay.share, 1.1e-12 / 1.028e-12, 1e-6);
  EXPECT_EQ(share.delay.table, "block A to Y combinational cell_fall");
}

TEST(LibraryMoves, WorstOfUnequalMovesInBothOrders) {
  for (bool rise_first : {true, false}) {
    liberty::Cell moved = cell(50e-12, 20e-12);
    liberty::Timing& timing = moved.pins[0].timings[0];
    (rise_first ? timing.rise_transition : timing.fall_transition).values(0, 0) -= 0.3e-12;
    (rise_first ? timing.fall_transition : timing.rise_transition).values(2, 1) += 0.2e-12;
    const LibraryMoves moves = libraryMoves({cell(50e-12, 20e-12)}, {moved});
    EXPECT_NEAR(moves.slew.move, -0.3e-12, 1e-18);
    EXPECT_EQ(moves.slew.table, std::string("block A to Y combinational ") +
                                    (rise_first ? "rise_transition" : "fall_transition"));
    EXPECT_DOUBLE_EQ(moves.delay.share, 0);
  }
}

// A replayed grid of other points is read at the reference's points by bilinear interpolation,
// off its grid in both axes and in its last interval. Both tables hold one plane, which
// interpolation keeps, so nothing moves. A bend at the replay's last corner reaches the
// reference's last point by the product of its shares along both last intervals.
TEST(LibraryMoves, DifferentGridIsInterpolatedAndFlagged) {
  auto plane = [](double slew, double load) { return 40e-12 + 0.05 * slew + 2e3 * load; };
  auto table = [&](std::vector<double> slews, std::vector<double> loads) {
    liberty::Table t;
    t.index_1 = slews;
    t.index_2 = loads;
    t.values.resize(static_cast<Eigen::Index>(slews.size()),
                    static_cast<Eigen::Index>(loads.size()));
    for (std::size_t i = 0; i < slews.size(); ++i)
      for (std::size_t j = 0; j < loads.size(); ++j)
        t.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) =
            plane(slews[i], loads[j]);
    return t;
  };
  liberty::Cell reference = cell(50e-12, 20e-12);
  reference.pins[0].timings[0].cell_rise =
      table({10e-12, 100e-12, 1000e-12}, {1e-15, 10e-15, 100e-15});
  liberty::Cell replayed = reference;
  replayed.pins[0].timings[0].cell_rise =
      table({10e-12, 55e-12, 300e-12, 2000e-12}, {1e-15, 5e-15, 40e-15, 200e-15});

  const LibraryMoves flat = libraryMoves({reference}, {replayed});
  EXPECT_EQ(flat.grids_differ, 1u);
  EXPECT_NEAR(flat.delay.share, 0, 1e-6);

  replayed.pins[0].timings[0].cell_rise.values(3, 3) += 4e-12;
  const LibraryMoves bent = libraryMoves({reference}, {replayed});
  const double expected = 4e-12 * (700.0 / 1700.0) * (60.0 / 160.0);
  EXPECT_TRUE(bent.delay.grid_differs);
  EXPECT_NEAR(bent.delay.move, expected, 1e-18);
  EXPECT_NEAR(bent.delay.reference, plane(1000e-12, 100e-15), 1e-18);
  EXPECT_NEAR(bent.delay.share, expected / 0.29e-12, 1e-6);
}

TEST(LibraryMoves, TableTheReplayLacksIsListed) {
  liberty::Cell without = cell(50e-12, 20e-12);
  without.pins[0].timings[0].rise_transition = liberty::Table();
  const LibraryMoves moves = libraryMoves({cell(50e-12, 20e-12)}, {without});
  ASSERT_EQ(moves.missing.size(), 1u);
  EXPECT_EQ(moves.missing[0], "block A to Y combinational rise_transition");

  liberty::Cell other = cell(50e-12, 20e-12);
  other.name = "other";
  EXPECT_EQ(libraryMoves({cell(50e-12, 20e-12)}, {other}).missing.size(), 1u);
}

// ---------------------------------------------------------------------------
// Runs of a rule
// ---------------------------------------------------------------------------

// By hand: block a has 4 runs and 3 x 2 grid points with 4 validation points written, block b
// 1 run and a table that missed, so the two together give 5 runs for 10 written points.
TEST(RuleRuns, GroupsAndWrittenPointsOfTwoBlocks) {
  auto run = [](const std::string& stage, const std::string& purpose, bool ok,
                const std::string& error) {
    arcs::RunRecord record;
    record.stage = stage;
    record.purpose = purpose;
    record.ok = ok;
    record.error = error;
    return record;
  };
  arcs::CellReport a;
  a.cell = "a";
  a.runs = {run("tables", "full table", true, ""), run("refinement", "grid", true, ""),
            run("refinement", "centre", true, ""),
            run("validation", "validation point", false, "not in the run index: stimulus 1")};
  arcs::TableReport written;
  written.candidates = 3;
  written.tabled = 2;
  written.slews = {1, 2, 3};
  written.loads = {1, 2};
  written.validation_points = 4;
  a.tables = {written};

  arcs::CellReport b;
  b.cell = "b";
  b.runs = {run("maximum capacitance", "search", false, "timestep too small")};
  arcs::TableReport missed = written;
  missed.failures = {"centre missed"};
  b.tables = {missed};

  const RuleRuns both = countRuns({a, b});
  EXPECT_EQ(both.all, 5);
  EXPECT_EQ(both.missing, 1);
  EXPECT_EQ(both.written_points, 10);
  EXPECT_EQ(both.tabled, 4);
  EXPECT_EQ(both.candidates, 6);
  EXPECT_EQ(both.by_group.at("tables"), 1);
  EXPECT_EQ(both.by_group.at("refinement grid"), 1);
  EXPECT_EQ(both.by_group.at("refinement checks"), 1);
  EXPECT_EQ(both.by_group.at("validation point"), 1);
  EXPECT_EQ(both.by_group.at("other"), 1);

  const RuleRuns own = countRuns({b});
  EXPECT_EQ(own.all, 1);
  EXPECT_EQ(own.missing, 0);
  EXPECT_EQ(own.written_points, 0);
}

// ---------------------------------------------------------------------------
// Replay
// ---------------------------------------------------------------------------

TEST(RuleReplay, FiguresByStimulusOnceEachAndPassedOnly) {
  auto run = [](const std::string& stimulus, char key, double step, bool ok, double value) {
    arcs::IndexedRun entry;
    entry.subject = "block";
    entry.run.stimulus = stimulus;
    entry.run.key = std::string(64, key);
    entry.run.max_step = step;
    entry.run.ok = ok;
    if (ok)
      entry.run.values = {value};
    return entry;
  };
  const Replay replay =
      replayOf({run("a", '1', 1e-12, true, 1), run("a", '1', 1e-12, true, 2),
                run("a", '2', 1e-12, true, 3), run("b", '3', 1e-12, false, 0)});
  ASSERT_EQ(replay.size(), 1u);
  ASSERT_EQ(replay.at("a").size(), 2u);
  EXPECT_EQ(replay.at("a")[0].values, std::vector<double>{1});
  EXPECT_EQ(replay.at("a")[1].values, std::vector<double>{3});
}

// A pool that replays serves the figure of the request's own key, else that of the nearest
// largest step, and fails a request whose stimulus the figures lack, without simulating it.
TEST(RuleReplay, PoolServesTheNearestStepAndFailsAnUnknownStimulus) {
  const std::string folder = scratch("rule_replay_pool");
  spice::WorkerPool pool(1, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  spice::RunRequest request;
  request.deck = fs::absolute("tests/cases/decks/rc_step.sp").string();
  request.options = spice::Tolerances().text();
  request.max_step = 1e-12;
  request.stop = 1e-9;
  request.probes = {spice::Probe::delay("in", spice::Edge::Rise, 0.5, "out", spice::Edge::Rise,
                                        0.5, 0.0, 1.8)};
  std::vector<std::string> stimuli;
  spice::RunRequest other = request;
  other.alters = {"alter r1 = 20000"};

  std::vector<std::string> keys;
  pool.run({request}, &keys, &stimuli);

  pool.replay({{stimuli[0], {{0.4e-12, std::string(64, 'a'), {11.0}},
                             {0.9e-12, std::string(64, 'b'), {22.0}},
                             {4e-12, std::string(64, 'c'), {33.0}},
                             {3e-12, keys[0], {44.0}}}}});
  spice::RunRequest other_step = request;
  other_step.max_step = 1.1e-12;
  const std::vector<spice::RunResult> results = pool.run({request, other_step, other});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  EXPECT_EQ(results[0].values, std::vector<double>{44.0});
  ASSERT_TRUE(results[1].ok) << results[1].error;
  EXPECT_EQ(results[1].values, std::vector<double>{22.0});
  EXPECT_FALSE(results[2].ok);
  EXPECT_EQ(results[2].error.rfind("not in the run index", 0), 0u) << results[2].error;
  EXPECT_EQ(pool.counts().simulated, 1);
}

// A characterisation replayed from its own run index under the same settings makes the same
// runs, every one served from the index, and writes the same tables.
TEST(RuleReplay, InverterBlockReplaysItsOwnIndex) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const std::string folder = scratch("rule_replay_inverter");
  const arcs::Settings settings;
  spice::WorkerPool pool(2, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
  arcs::CellCharacteriser first(pool, kit, corner, settings, folder + "/decks");
  const arcs::CellReport made = first.characterise(extracted::inverterBlock());
  ASSERT_TRUE(made.passed);
  ASSERT_TRUE(made.left_out.empty()) << made.left_out.front();
  std::vector<arcs::IndexedRun> index;
  for (const arcs::RunRecord& run : made.runs)
    index.push_back({made.cell, run});

  spice::WorkerPool replaying(1, folder + "/replay_workers", folder + "/replay_cache",
                              DEGRAY_BINARY);
  replaying.replay(replayOf(index));
  arcs::CellCharacteriser again(replaying, kit, corner, settings, folder + "/replay_decks");
  const arcs::CellReport replayed = again.characterise(extracted::inverterBlock());
  ASSERT_TRUE(replayed.passed);
  EXPECT_EQ(replaying.counts().simulated, 0);
  EXPECT_EQ(replayed.runs.size(), made.runs.size());
  const LibraryMoves moves = libraryMoves({made.liberty}, {replayed.liberty});
  EXPECT_TRUE(moves.missing.empty());
  EXPECT_EQ(moves.tables, 4u);
  EXPECT_EQ(moves.grids_differ, 0u);
  EXPECT_DOUBLE_EQ(moves.delay.share, 0);
  EXPECT_DOUBLE_EQ(moves.slew.share, 0);
}
