// ---------------------------------------------------------------------------
// test_report.cpp     runs a point, projection, transistor counts, block reports
// ---------------------------------------------------------------------------

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "app/report.h"
#include "liberty/kit.h"
#include "spice/deck.h"

namespace fs = std::filesystem;
using namespace degray;

namespace {

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

// Runs BODY and checks that it throws an exception holding every part.
void expectFailure(const std::function<void()>& body, const std::vector<std::string>& parts) {
  try {
    body();
  } catch (const std::exception& error) {
    const std::string message = error.what();
    for (const std::string& part : parts)
      EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
    return;
  }
  ADD_FAILURE() << "no exception";
}

arcs::StageCount stage(const std::string& name, long simulated, double seconds, long loads = 0,
                       double load_seconds = 0) {
  arcs::StageCount count;
  count.stage        = name;
  count.simulated    = simulated;
  count.seconds      = seconds;
  count.loads        = loads;
  count.load_seconds = load_seconds;
  return count;
}

// One table a count in CANDIDATES.
arcs::CellReport measuredCell(const std::string& cell, const std::vector<std::size_t>& candidates,
                              std::vector<arcs::StageCount> stages) {
  arcs::CellReport report;
  report.cell = cell;
  report.passed = true;
  for (std::size_t count : candidates) {
    arcs::TableReport table;
    table.candidates = count;
    report.tables.push_back(table);
  }
  report.stages = std::move(stages);
  return report;
}

// Four measured cells whose mean run times lie off a line, so the fit is a true least squares.
//   cell    T   K   runs  run s  mean   N  loads
//   single  2   2    900    108  0.12   2  2, 20 s
//   quad    4   4   2100    315  0.15   4  2, 20 s
//   wide    8  24   8000   1520  0.19   8  2, 24 s
//   mixed   4   6   2500    400  0.16   6  2, 16 s
std::vector<arcs::CellReport> handCells() {
  return {
    measuredCell("single", {1, 1},
                 {stage("tables", 600, 72, 2, 20), stage("refinement", 300, 36)}),
    measuredCell("quad", {1, 1, 1, 1}, {stage("tables", 2100, 315, 2, 20)}),
    measuredCell("wide", {3, 3, 3, 3, 3, 3, 3, 3}, {stage("tables", 8000, 1520, 2, 24)}),
    measuredCell("mixed", {1, 1, 2, 2}, {stage("tables", 2500, 400, 2, 16)}),
  };
}

const std::map<std::string, int> hand_transistors = {
  {"single", 2}, {"quad", 4}, {"wide", 8}, {"mixed", 6}};

std::string kitName(const std::string& name) {
  return "sky130_fd_sc_hd__" + name;
}

fs::path writeNetlist(const std::string& name, const std::string& text) {
  const fs::path file = fs::temp_directory_path() / ("degray_report_" + name + ".spice");
  std::ofstream(file) << text;
  return file;
}

// ---------------------------------------------------------------------------
// Runs a written point
// ---------------------------------------------------------------------------

TEST(ReportRunsPerPoint, HandCase) {
  arcs::CellReport report = measuredCell("cell", {1, 1},
                                         {stage("tables", 700, 70), stage("refinement", 300, 30)});
  report.tables[0].slews.assign(12, 0);
  report.tables[0].loads.assign(14, 0);
  report.tables[1].slews.assign(8, 0);
  report.tables[1].loads.assign(7, 0);
  report.tables[0].validation_points = 12;
  report.tables[1].validation_points = 12;
  EXPECT_DOUBLE_EQ(app::runsPerWrittenPoint(report), 1000.0 / (168 + 56 + 24));

  // Runs that the cache served count as runs of the method.
  report.stages[1].simulated = 100;
  report.stages[1].cached = 200;
  EXPECT_DOUBLE_EQ(app::runsPerWrittenPoint(report), 1000.0 / (168 + 56 + 24));
}

TEST(ReportRunsPerPoint, LeftOutCellHasNoFigure) {
  arcs::CellReport report = measuredCell("sky130_fd_sc_hd__nor2_1", {1},
                                         {stage("tables", 100, 10)});
  report.tables[0].slews.assign(7, 0);
  report.tables[0].loads.assign(7, 0);
  report.passed = false;
  expectFailure([&] { app::runsPerWrittenPoint(report); }, {"sky130_fd_sc_hd__nor2_1", "left out"});
}

// ---------------------------------------------------------------------------
// Projection
// ---------------------------------------------------------------------------

// R_t = (900 + 2100) / (2 + 4) = 500 and R_k = (8000 - 4000 + 2500 - 2000) / (16 + 2) = 250.
// The fit through (2, 0.12), (4, 0.15), (6, 0.16), (8, 0.19) has b = 0.22 / 20 = 0.011 and
// a = 0.155 - 5 b = 0.1. A load takes 80 s / 8 = 10 s.
// Two tables of two outputs. Only simulated, passed transition runs at a table's own corner
// count, the step test's halved runs left out, and a corner of one output is none of the other's.
TEST(ReportCornerCost, MeanOfTheRunsAtEachCorner) {
  arcs::CellReport report;
  arcs::TableReport x;
  x.output = "X";
  x.slews = {5e-12, 100e-12, 1.5e-9};
  x.loads = {0.5e-15, 10e-15, 100e-15};
  arcs::TableReport z = x;
  z.output = "Z";
  z.loads = {15e-15, 30e-15, 500e-15};
  report.tables = {x, z};
  auto run = [](const std::string& output, double slew, double load, double seconds) {
    arcs::RunRecord record;
    record.stage = "tables";
    record.kind = "transition";
    record.candidate.output = output;
    record.slew = slew;
    record.load = load;
    record.seconds = seconds;
    record.ok = true;
    return record;
  };
  arcs::RunRecord cached = run("X", 5e-12, 0.5e-15, 9);
  cached.cached = true;
  arcs::RunRecord failed = run("X", 5e-12, 0.5e-15, 9);
  failed.ok = false;
  arcs::RunRecord halved = run("X", 1.5e-9, 100e-15, 9);
  halved.stage = "step test";
  report.runs = {run("X", 5e-12, 0.5e-15, 1), run("X", 5e-12, 0.5e-15, 3), cached, failed,
                 halved, run("X", 1.5e-9, 100e-15, 4), run("Z", 1.5e-9, 500e-15, 8),
                 run("Z", 5e-12, 0.5e-15, 9), run("X", 100e-12, 10e-15, 9)};
  const app::CornerCost cost = app::cornerCost(report);
  EXPECT_EQ(cost.fastest_runs, 2);
  EXPECT_DOUBLE_EQ(cost.fastest_seconds, 2);
  EXPECT_EQ(cost.slowest_runs, 2);
  EXPECT_DOUBLE_EQ(cost.slowest_seconds, 6);

  report.runs.clear();
  const app::CornerCost none = app::cornerCost(report);
  EXPECT_EQ(none.fastest_runs, 0);
  EXPECT_DOUBLE_EQ(none.fastest_seconds, 0);
}

TEST(ReportProjection, HandCalculation) {
  const std::vector<app::ProjectedCell> cells = {
    {"big", 6, 8, 38},     // 3000 + 2 x 250 runs at 0.518 s
    {"small", 2, 2, 2},    // 1000 runs at 0.122 s
    {"narrow", 4, 2, 10},  // 2000 - 500 runs, held at 2000, at 0.21 s
  };
  const app::Projection projection = app::project(handCells(), hand_transistors, cells);

  EXPECT_NEAR(projection.runs_per_table, 500, 1e-9);
  EXPECT_NEAR(projection.runs_per_candidate, 250, 1e-9);
  EXPECT_NEAR(projection.intercept, 0.1, 1e-12);
  EXPECT_NEAR(projection.slope, 0.011, 1e-12);
  EXPECT_NEAR(projection.load_seconds, 10, 1e-12);
  EXPECT_EQ(projection.loads, 5);

  ASSERT_EQ(projection.cells.size(), 3u);
  EXPECT_NEAR(projection.cells[0].runs, 3500, 1e-9);
  EXPECT_NEAR(projection.cells[1].runs, 1000, 1e-9);
  EXPECT_NEAR(projection.cells[2].runs, 2000, 1e-9);
  EXPECT_NEAR(projection.cells[0].run_seconds, 0.518, 1e-12);
  EXPECT_NEAR(projection.cells[2].run_seconds, 0.21, 1e-12);
  EXPECT_NEAR(projection.cells[0].cpu_minutes, 1813.0 / 60, 1e-9);
  EXPECT_NEAR(projection.cells[1].cpu_minutes, 122.0 / 60, 1e-9);
  EXPECT_NEAR(projection.cells[2].cpu_minutes, 420.0 / 60, 1e-9);

  EXPECT_NEAR(projection.runs, 6500, 1e-9);
  EXPECT_NEAR(projection.load_minutes, 50.0 / 60, 1e-12);
  EXPECT_NEAR(projection.cpu_minutes, 2405.0 / 60, 1e-9);
  EXPECT_NEAR(projection.two_core_minutes, 2405.0 / 120, 1e-9);
}

// A negative R_k leaves every cell at T x R_t, whichever of K and T is larger.
TEST(ReportProjection, RunsNeverFallBelowTables) {
  std::vector<arcs::CellReport> measured = handCells();
  measured[2].stages = {stage("tables", 3000, 570, 2, 24)};   // 8 x 500 - 1000
  measured[3].stages = {stage("tables", 1500, 240, 2, 16)};   // 4 x 500 - 500
  const std::vector<app::ProjectedCell> cells = {{"more", 2, 6, 4}, {"fewer", 4, 2, 4}};
  const app::Projection projection = app::project(measured, hand_transistors, cells);
  EXPECT_NEAR(projection.runs_per_candidate, -1500.0 / 18, 1e-9);
  EXPECT_NEAR(projection.cells[0].runs, 1000, 1e-9);
  EXPECT_NEAR(projection.cells[1].runs, 2000, 1e-9);
}

TEST(ReportProjection, MeasuredSetWithoutSingleCandidateCellThrows) {
  const std::vector<arcs::CellReport> measured = {handCells()[2], handCells()[3]};
  expectFailure([&] { app::project(measured, hand_transistors, {{"big", 6, 8, 38}}); },
                {"one candidate in every table"});
}

TEST(ReportProjection, MeasuredSetWithoutFurtherCandidateThrows) {
  const std::vector<arcs::CellReport> measured = {handCells()[0], handCells()[1]};
  expectFailure([&] { app::project(measured, hand_transistors, {{"big", 6, 8, 38}}); },
                {"more than one candidate"});
}

TEST(ReportProjection, OneTransistorCountThrows) {
  const std::map<std::string, int> same = {{"single", 4}, {"quad", 4}, {"wide", 4}, {"mixed", 4}};
  expectFailure([&] { app::project(handCells(), same, {{"big", 6, 8, 38}}); },
                {"two transistor counts"});
}

TEST(ReportProjection, MissingTransistorCountThrowsNamingTheCell) {
  std::map<std::string, int> partial = hand_transistors;
  partial.erase("wide");
  expectFailure([&] { app::project(handCells(), partial, {{"big", 6, 8, 38}}); }, {"wide"});
}

TEST(ReportProjection, CachedRunsThrowNamingTheCell) {
  std::vector<arcs::CellReport> measured = handCells();
  measured[1].stages[0].cached = 10;
  expectFailure([&] { app::project(measured, hand_transistors, {{"big", 6, 8, 38}}); },
                {"quad", "cache"});
}

// ---------------------------------------------------------------------------
// Kit cells
// ---------------------------------------------------------------------------

TEST(ReportTransistors, KitCells) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  EXPECT_EQ(spice::transistorCount(kit.spice_file, kitName("inv_1")), 2);
  EXPECT_EQ(spice::transistorCount(kit.spice_file, kitName("a2bb2o_2")), 14);
  expectFailure([&] { spice::transistorCount(kit.spice_file, kitName("inv_77")); },
                {kit.spice_file, kitName("inv_77")});
}

TEST(ReportTransistors, CommentsAndContinuationsAreNoDevices) {
  const fs::path file = writeNetlist("devices", "* cells\n"
                                                ".SUBCKT pair A Y\n"
                                                "* pull-down\n"
                                                "M0 Y A 0 0 nfet\n"
                                                "+ w=1u l=0.15u\n"
                                                "xp Y A vdd vdd pfet\n"
                                                ".ENDS\n"
                                                ".subckt empty A Y\n"
                                                ".ends\n");
  EXPECT_EQ(spice::transistorCount(file.string(), "pair"), 2);
  expectFailure([&] { spice::transistorCount(file.string(), "empty"); },
                {file.string(), "empty", "no device"});
  fs::remove(file);
}

// a2bb2o_2 matches run cells-6. ebufn_8 gives A two tables and four candidates from its
// function, and TE_B four tables and four candidates from its three_state expression.
TEST(ReportProjectedCells, KitCells) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const std::vector<app::ProjectedCell> cells =
      app::projectedCells(kit, corner, {"a2bb2o_2", "ebufn_8"});
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0].cell, kitName("a2bb2o_2"));
  EXPECT_EQ(cells[0].tables, 8);
  EXPECT_EQ(cells[0].candidates, 24);
  EXPECT_EQ(cells[0].transistors, 14);
  EXPECT_EQ(cells[1].cell, kitName("ebufn_8"));
  EXPECT_EQ(cells[1].tables, 6);
  EXPECT_EQ(cells[1].candidates, 8);
  EXPECT_EQ(cells[1].transistors, 38);
}

TEST(ReportProjectedCells, CellAbsentFromKitNetlistThrowsNamingIt) {
  liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const fs::path file = writeNetlist("inv_only", ".subckt sky130_fd_sc_hd__inv_1 A Y\n"
                                                 "X0 Y A 0 0 nfet\n"
                                                 ".ends\n");
  kit.spice_file = file.string();
  expectFailure([&] { app::projectedCells(kit, corner, {"inv_1", "buf_1"}); },
                {file.string(), kitName("buf_1")});
  fs::remove(file);
}

// ---------------------------------------------------------------------------
// Report file
// ---------------------------------------------------------------------------

TEST(ReportFile, ProjectionFollowsRuns) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  std::vector<arcs::CellReport> measured = {
    measuredCell(kitName("inv_1"), {1, 1}, {stage("tables", 900, 108, 2, 20)}),
    measuredCell(kitName("nand2_1"), {1, 1, 1, 1}, {stage("tables", 2100, 315, 2, 20)}),
    measuredCell(kitName("a2bb2o_2"), {3, 3, 3, 3, 3, 3, 3, 3},
                 {stage("tables", 8000, 1520, 2, 24)}),
  };
  for (auto& report : measured)
    for (auto& table : report.tables) {
      table.slews.assign(7, 0);
      table.loads.assign(7, 0);
      table.validation_points = 12;
    }
  measured[0].passed = false;
  const fs::path folder = fs::temp_directory_path() / "degray_report_file";
  fs::create_directories(folder);

  auto read = [&] {
    std::ifstream stream(folder / "report.md");
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
  };

  app::writeCellReports(measured, kit, corner, {}, {"test", 2, 0}, folder.string(), {});
  EXPECT_EQ(read().find("Projection"), std::string::npos);

  app::writeCellReports(measured, kit, corner, {}, {"test", 2, 0}, folder.string(),
                        {{kitName("buf_1"), 2, 2, 4}});
  const std::string text = read();
  const std::size_t runs = text.find("## 3 Runs");
  const std::size_t projection = text.find("## 4 Projection");
  ASSERT_NE(runs, std::string::npos);
  ASSERT_NE(projection, std::string::npos);
  EXPECT_LT(runs, projection);
  EXPECT_NE(text.find("not a measurement", projection), std::string::npos);
  EXPECT_NE(text.find("| " + kitName("buf_1") + " | 2 | 2 | 4 |", projection), std::string::npos);
  EXPECT_NE(text.find("| " + kitName("nand2_1") + " | written | 2 | 4 | 4 | 0 | 2100 | 335.0 | "
                      "0.150 | 8.61 |"),
            std::string::npos);
  EXPECT_NE(text.find("| " + kitName("inv_1") + " | left out | 1 | 2 | 2 | 0 | 900 | 128.0 | "
                      "0.120 | - |"),
            std::string::npos);
  fs::remove_all(folder);
}

// ---------------------------------------------------------------------------
// Block reports
// ---------------------------------------------------------------------------

// A table of output Z whose unseen-point errors are in ps against a 100 ps reference, where
// the bound is 5 ps.
arcs::TableReport blockTable(const std::string& input, arcs::ArcType type, spice::Edge edge,
                             double delay_ps, double slew_ps) {
  arcs::TableReport table;
  table.input = input;
  table.output = "Z";
  table.type = type;
  table.output_edge = edge;
  table.candidates = 2;
  table.survivors = 1;
  table.tabled = 1;
  table.slews.assign(7, 0);
  table.loads.assign(7, 0);
  table.validation_points = 12;
  table.unseen_delay = {true, delay_ps * 1e-12, 100e-12, std::fabs(delay_ps) / 5};
  table.unseen_slew = {true, slew_ps * 1e-12, 100e-12, std::fabs(slew_ps) / 5};
  return table;
}

std::string readFile(const fs::path& file) {
  std::ifstream stream(file);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

// Classes run combinational, enable and disable, each at rise then fall. The table that missed
// holds the largest error but is left out of the library, so it is no worst.
TEST(ReportBlockUnseen, WorstOfEachClassInBothOrders) {
  arcs::CellReport report = measuredCell("pair_block", {}, {});
  report.tables = {blockTable("A", arcs::ArcType::Combinational, spice::Edge::Rise, 1, -3),
                   blockTable("B", arcs::ArcType::Combinational, spice::Edge::Rise, -4, 2),
                   blockTable("CI", arcs::ArcType::Combinational, spice::Edge::Rise, 9, 9),
                   blockTable("OE_B", arcs::ArcType::Disable, spice::Edge::Fall, 0.5, 0)};
  report.tables[2].failures = {"missed"};
  std::vector<app::WorstUnseen> worst = app::worstUnseen(report);
  ASSERT_EQ(worst.size(), 6u);
  EXPECT_EQ(worst[0].tables, 3u);
  EXPECT_EQ(worst[0].delay, &report.tables[1]);
  EXPECT_EQ(worst[0].slew, &report.tables[0]);
  EXPECT_EQ(worst[1].tables, 0u);
  EXPECT_EQ(worst[1].delay, nullptr);
  EXPECT_EQ(worst[5].delay, &report.tables[3]);
  EXPECT_EQ(worst[5].slew, nullptr);

  std::swap(report.tables[0].unseen_delay, report.tables[1].unseen_delay);
  std::swap(report.tables[0].unseen_slew, report.tables[1].unseen_slew);
  worst = app::worstUnseen(report);
  EXPECT_EQ(worst[0].delay, &report.tables[0]);
  EXPECT_EQ(worst[0].slew, &report.tables[1]);
}

// 400 simulated, 100 cached and 100 more runs over the written table's 7 x 7 entries and 12
// validation points, while the failed table's 7 x 5 and 12 count for nothing.
TEST(ReportBlockRunsPerPoint, FailedTableHasNoPoints) {
  arcs::CellReport report = measuredCell("pair_block", {}, {stage("tables", 400, 40),
                                                            stage("refinement", 100, 10)});
  report.stages[0].cached = 100;
  report.tables = {blockTable("A", arcs::ArcType::Combinational, spice::Edge::Rise, 1, 1),
                   blockTable("B", arcs::ArcType::Combinational, spice::Edge::Fall, 1, 1)};
  report.tables[1].loads.assign(5, 0);
  report.tables[1].failures = {"missed"};
  EXPECT_DOUBLE_EQ(app::runsPerWrittenPoint(report), 600.0 / 61);
}

// Writes REPORT's block reports into the scratch folder NAME and gives the folder.
fs::path writeBlockFolder(const arcs::CellReport& report, const std::string& name) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const fs::path folder = fs::temp_directory_path() / name;
  fs::create_directories(folder);
  app::RunFacts facts;
  facts.run = "test";
  facts.workers = 2;
  app::writeBlockReports({report}, kit, corner, {}, facts, folder.string());
  return folder;
}

TEST(ReportBlockFile, ArcLeftOutIsListed) {
  const std::string arc = "combinational B to Z fall: the unseen-point delay error is 9 ps";
  arcs::CellReport report = measuredCell("pair_block", {}, {stage("tables", 400, 40)});
  report.tables = {blockTable("A", arcs::ArcType::Combinational, spice::Edge::Rise, 1, 1),
                   blockTable("B", arcs::ArcType::Combinational, spice::Edge::Fall, 9, 1)};
  report.tables[1].failures = {"the unseen-point delay error is 9 ps"};
  report.left_out = {arc};
  const fs::path folder = writeBlockFolder(report, "degray_report_block");
  const std::string text = readFile(folder / "report.md");
  EXPECT_NE(text.find("| pair_block | written | 2 | 2 | 4 | 0 | 0 | 2 | 2 | 400 |"),
            std::string::npos);
  EXPECT_NE(text.find("No block has a pulsing candidate."), std::string::npos);
  EXPECT_NE(text.find("## 6 Arcs left out"), std::string::npos);
  EXPECT_NE(text.find("- pair_block: " + arc + "\n"), std::string::npos);
  EXPECT_EQ(text.find("No arc was left out"), std::string::npos);
  EXPECT_EQ(readFile(folder / "left_out.txt"), "pair_block  " + arc + "\n");
  fs::remove_all(folder);
}

// One pulse kept and one dropped: the block's counts and a row for each, the dropped one with
// its peak and reason.
TEST(ReportBlockFile, PulsesAreCountedAndListed) {
  arcs::CellReport report = measuredCell("pulse_block", {}, {stage("tables", 400, 40)});
  report.tables = {blockTable("P", arcs::ArcType::Combinational, spice::Edge::Rise, 1, 1)};
  arcs::PulseCheck kept;
  kept.candidate = "P rise to X rise (pulse) with Q=0";
  kept.kept = true;
  kept.peak = 0.012;
  kept.depth = 0.993;
  kept.limit = 38.25e-15;
  arcs::PulseCheck dropped;
  dropped.candidate = "S rise to Z fall (pulse) with A=1";
  dropped.peak = 0.45;
  dropped.depth = 0.25;
  dropped.reason = "its peak stays short";
  report.pulses = {kept, dropped};
  const fs::path folder = writeBlockFolder(report, "degray_report_pulses");
  const std::string text = readFile(folder / "report.md");
  EXPECT_NE(text.find("| pulse_block | written | 1 | 1 | 2 | 1 | 1 |"), std::string::npos);
  EXPECT_NE(text.find("| pulse_block | P rise to X rise (pulse) with Q=0 | 0.012 | 0.993 | 38.250 "
                      "| yes |"),
            std::string::npos);
  EXPECT_NE(text.find("| pulse_block | S rise to Z fall (pulse) with A=1 | 0.450 | 0.250 | - "
                      "| no, its peak stays short |"),
            std::string::npos);
  fs::remove_all(folder);
}

TEST(ReportBlockFile, MissingFolderThrows) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const arcs::CellReport report = measuredCell("pair_block", {1}, {});
  expectFailure([&] { app::writeBlockReports({report}, kit, corner, {}, {}, ""); }, {"no folder"});

  // A folder under a plain file can't be written, even by root.
  const fs::path file = fs::temp_directory_path() / "degray_report_plain";
  std::ofstream(file) << "plain\n";
  const fs::path folder = file / "blocks";
  expectFailure([&] { app::writeBlockReports({report}, kit, corner, {}, {}, folder.string()); },
                {"can't write", folder.string()});
  fs::remove(file);
}

}  // namespace
