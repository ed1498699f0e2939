// ---------------------------------------------------------------------------
// test_step.cpp     step rule, step test, step study and sample digests
// ---------------------------------------------------------------------------

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>

#include <gtest/gtest.h>

#include <sys/wait.h>

#include "app/block.h"
#include "app/steps.h"
#include "arcs/digest.h"
#include "arcs/step.h"
#include "expect_failure.h"
#include "liberty/kit.h"
#include "spice/cache.h"
#include "spice/pool.h"

using namespace degray;
using namespace degray::arcs;
using namespace degray::app;
using degray::test::expectFailure;
namespace fs = std::filesystem;

namespace {

std::string scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("degray_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

void write(const std::string& file, const std::string& text) {
  std::ofstream stream(file);
  stream << text;
}

StepRule rule(double ceiling, double ramp_share, double slew_share) {
  StepRule made;
  made.ceiling = ceiling;
  made.ramp_share = ramp_share;
  made.slew_share = slew_share;
  return made;
}

StudyFigure figure(const std::string& point, const std::string& trial, double delay,
                   double slew) {
  StudyFigure made;
  made.point = point;
  made.trial = trial;
  made.ok = true;
  made.delay = delay;
  made.output_slew = slew;
  return made;
}

}  // namespace

// ---------------------------------------------------------------------------
// Step rule
// ---------------------------------------------------------------------------

TEST(StepRule, LargestStepTakesTheLeast) {
  const StepRule all = rule(10e-12, 0.1, 0.05);
  EXPECT_DOUBLE_EQ(largestStep(all, 1e-9, 1e-9), 10e-12);
  EXPECT_DOUBLE_EQ(largestStep(all, 50e-12, 1e-9), 5e-12);
  EXPECT_DOUBLE_EQ(largestStep(all, 1e-9, 40e-12), 2e-12);
}

TEST(StepRule, ShareOfZeroLeavesItsTermOut) {
  const StepRule no_ramp = rule(2e-12, 0, 0.05);
  EXPECT_DOUBLE_EQ(largestStep(no_ramp, 1e-12, 1e-9), 2e-12);
  EXPECT_DOUBLE_EQ(largestStep(no_ramp, 0, 20e-12), 1e-12);
  const StepRule no_slew = rule(2e-12, 0.1, 0);
  EXPECT_DOUBLE_EQ(largestStep(no_slew, 1e-9, 0), 2e-12);
}

TEST(StepRule, MissingTermValueFails) {
  EXPECT_THROW(largestStep(rule(10e-12, 0.1, 0.05), 0, 1e-12), std::invalid_argument);
  EXPECT_THROW(largestStep(rule(10e-12, 0, 0.05), 1e-9, 0), std::invalid_argument);
  EXPECT_THROW(largestStep(rule(0, 0, 0.05), 1e-9, 1e-9), std::invalid_argument);
  EXPECT_THROW(largestStep(rule(1e-12, -0.1, 0.05), 1e-9, 1e-9), std::invalid_argument);
}

TEST(StepRule, TextNamesEveryNumber) {
  EXPECT_EQ(rule(2e-12, 0, 0.05).text(), "ceiling=2e-12 ramp_share=0 "
                                         "slew_share=0.050000000000000003");
  EXPECT_EQ(std::string(stepRuleDigest()).size(), 64u);
}

// ---------------------------------------------------------------------------
// Step test
// ---------------------------------------------------------------------------

// At the slowest corner the delay is 1 ns, so its limit is 0.1 % of it, 1 ps; the slew of 40 ps
// keeps the floor of 0.1 ps.
TEST(StepTest, JustPastTheLimitAtTheSlowestCornerFails) {
  const StepChange inside = stepChange({{1000e-12, 1000.99e-12, 40e-12, 40.09e-12}}, 0.1e-12,
                                       0.001);
  EXPECT_NEAR(inside.delay_limit, 1e-12, 1e-18);
  EXPECT_NEAR(inside.slew_limit, 0.1e-12, 1e-18);
  EXPECT_LE(inside.share(), 1.0);

  const StepChange delay_past = stepChange({{1000e-12, 1001.01e-12, 40e-12, 40e-12}}, 0.1e-12,
                                           0.001);
  EXPECT_GT(delay_past.share(), 1.0);
  const StepChange slew_past = stepChange({{1000e-12, 1000e-12, 40e-12, 39.899e-12}}, 0.1e-12,
                                          0.001);
  EXPECT_GT(slew_past.share(), 1.0);
  EXPECT_NEAR(slew_past.slew, 0.101e-12, 1e-18);
}

TEST(StepTest, LargerCornerDecidesInBothOrders) {
  const StepChange fastest = stepChange({{20e-12, 20.05e-12, 8e-12, 8.02e-12}}, 0.1e-12, 0.001);
  const StepChange slowest = stepChange({{900e-12, 901.2e-12, 1500e-12, 1500.3e-12}}, 0.1e-12,
                                        0.001);
  ASSERT_NEAR(fastest.share(), 0.5, 1e-6);
  ASSERT_NEAR(slowest.share(), 1.2 / 0.9, 1e-6);
  EXPECT_EQ(&worseChange(fastest, slowest), &slowest);
  EXPECT_EQ(&worseChange(slowest, fastest), &slowest);

  StepChange none;
  EXPECT_EQ(&worseChange(none, fastest), &fastest);
  EXPECT_EQ(&worseChange(fastest, none), &fastest);
}

TEST(StepTest, WorstCandidateInBothOrders) {
  const StepPair small{100e-12, 100.02e-12, 30e-12, 30.01e-12};
  const StepPair large{100e-12, 100.3e-12, 30e-12, 30e-12};
  for (const auto& pairs : {std::vector<StepPair>{small, large}, std::vector<StepPair>{large, small}}) {
    const StepChange change = stepChange(pairs, 0.1e-12, 0.001);
    EXPECT_NEAR(change.delay, 0.3e-12, 1e-18);
    EXPECT_NEAR(change.share(), 3.0, 1e-6);
  }
}

TEST(StepTest, MissingOrGarbledFiguresFail) {
  EXPECT_THROW(stepChange({}, 0.1e-12, 0.001), std::invalid_argument);
  EXPECT_THROW(stepChange({{std::nan(""), 1e-12, 1e-12, 1e-12}}, 0.1e-12, 0.001),
               std::invalid_argument);
  EXPECT_THROW(stepChange({{1e-12, 1e-12, 1e-12, INFINITY}}, 0.1e-12, 0.001),
               std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Step study
// ---------------------------------------------------------------------------

// Hand calculation: a 900 ps reference gives a delay limit of 0.9 ps, a 30 ps slew the floor
// of 0.1 ps; 0.45 ps and 0.02 ps off are shares 0.5 and 0.2.
TEST(StepStudy, ErrorsAgainstTheReferenceOfTheSamePoint) {
  StudyReport report;
  report.subject = "nokit_cell";
  report.figures = {figure("slowest", reference_trial, 900e-12, 30e-12),
                    figure("slowest", "10 ps, slew/20", 900.45e-12, 29.98e-12),
                    figure("fastest", "10 ps, slew/20", 10e-12, 8e-12),
                    figure("fastest", reference_trial, 10.2e-12, 8e-12)};
  const std::vector<StudyError> errors = studyErrors(report, 0.1e-12, 0.001);
  ASSERT_EQ(errors.size(), 4u);
  EXPECT_NEAR(errors[1].change.delay, 0.45e-12, 1e-18);
  EXPECT_NEAR(errors[1].change.delay_limit, 0.9e-12, 1e-18);
  EXPECT_NEAR(errors[1].change.share(), 0.5, 1e-6);
  EXPECT_NEAR(errors[2].change.share(), 2.0, 1e-6);
  EXPECT_NEAR(errors[3].change.share(), 0.0, 1e-12);
}

TEST(StepStudy, MissingOrFailedReferenceFails) {
  StudyReport report;
  report.subject = "nokit_cell";
  report.figures = {figure("inside", "1 ps, slew/20", 50e-12, 9e-12)};
  expectFailure([&] { studyErrors(report, 0.1e-12, 0.001); }, {"nokit_cell", "inside"});

  StudyFigure failed = figure("inside", reference_trial, 0, 0);
  failed.ok = false;
  failed.error = "timestep too small";
  report.figures.push_back(failed);
  expectFailure([&] { studyErrors(report, 0.1e-12, 0.001); }, {"inside", "timestep too small"});
}

TEST(StepStudy, SubjectsAreParsed) {
  const app::StudySubject cell = app::parseStudySubject("inv_1:A:Y:fall");
  EXPECT_EQ(cell.name, "inv_1");
  EXPECT_EQ(cell.arc.input, "A");
  EXPECT_EQ(cell.arc.output, "Y");
  EXPECT_EQ(cell.arc.edge, spice::Edge::Fall);
  EXPECT_EQ(cell.arc.type, ArcType::Combinational);
  EXPECT_EQ(app::parseStudySubject("ebufn_8:TE_B:Z:rise:enable").arc.type, ArcType::Enable);

  for (const char* text : {"inv_1:A:Y", "inv_1:A:Y:down", "inv_1::Y:fall", "inv_1:A:Y:fall:disable",
                           "inv_1:A:Y:fall:enable:x"})
    EXPECT_THROW(app::parseStudySubject(text), std::invalid_argument) << text;
}

TEST(StepStudy, TrialsHoldTheReferenceAndTheRuleOfRunCells12) {
  const std::vector<StudyTrial> trials = app::studyTrials();
  ASSERT_GE(trials.size(), 3u);
  EXPECT_EQ(trials[0].name, reference_trial);
  EXPECT_DOUBLE_EQ(trials[0].step, 0.1e-12);
  EXPECT_DOUBLE_EQ(trials[1].tolerances.reltol, 0.1 * spice::Tolerances().reltol);
  EXPECT_DOUBLE_EQ(trials[2].rule.ceiling, 10e-12);
  EXPECT_DOUBLE_EQ(trials[2].rule.ramp_share, 0.1);
  EXPECT_DOUBLE_EQ(trials[2].rule.slew_share, 0.05);
  EXPECT_EQ(trials[3].name, "10 ps, slew/20");
  EXPECT_DOUBLE_EQ(trials[3].rule.ceiling, 10e-12);
  EXPECT_DOUBLE_EQ(trials[3].rule.ramp_share, 0);
}

// A figure of the study against a second simulation: ngspice in batch mode runs the study's deck
// with the run's own alters, options and tran line, and measures with its own meas commands.
TEST(StepStudy, ReferenceAgreesWithABatchRunOfItsDeck) {
  const liberty::Kit kit = liberty::findKit("sky130hd");
  const liberty::Corner corner = liberty::selectCorner(kit);
  const std::string folder = scratch("study_batch");
  StudyReport report;
  {
    spice::WorkerPool pool(2, folder + "/workers", folder + "/cache", DEGRAY_BINARY);
    CellCharacteriser characteriser(pool, kit, corner, Settings(), folder + "/decks");
    Subject subject;
    subject.name = "sky130_fd_sc_hd__inv_1";
    subject.netlist = "build/extracted/sky130_fd_sc_hd__inv_1.spice";
    StudyArc arc;
    arc.input = "A";
    arc.output = "Y";
    arc.edge = spice::Edge::Fall;
    report = characteriser.study(subject, arc, {app::studyTrials().front()});
  }
  ASSERT_TRUE(report.failures.empty()) << report.failures.front();
  const auto inside = std::find_if(report.figures.begin(), report.figures.end(),
                                   [](const StudyFigure& f) { return f.point == "inside"; });
  ASSERT_NE(inside, report.figures.end());
  ASSERT_TRUE(inside->ok) << inside->error;

  // The deck without its .end, then a control block of the run and the measurements
  std::ifstream stream(inside->request.deck);
  std::ostringstream text;
  text << stream.rdbuf();
  std::string deck = text.str();
  deck = deck.substr(0, deck.rfind(".end"));
  deck += ".control\n";
  for (const std::string& alter : inside->request.alters)
    deck += alter + "\n";
  deck += "option " + inside->request.options + "\n" + inside->request.analysis() + "\n";
  deck += "meas tran t_in when v(a)=0.9 rise=1\n"
          "meas tran t_out when v(y)=0.9 fall=last\n"
          "meas tran t_80 when v(y)=1.44 fall=last\n"
          "meas tran t_20 when v(y)=0.36 fall=last\n"
          "echo figures $&t_in $&t_out $&t_80 $&t_20\n"
          ".endc\n.end\n";
  write(folder + "/batch.sp", deck);
  const std::string command = "cd " + folder + " && ngspice -b batch.sp > batch.log 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0);

  std::ifstream log(folder + "/batch.log");
  double t_in = 0, t_out = 0, t_80 = 0, t_20 = 0;
  bool found = false;
  for (std::string line; std::getline(log, line);)
    if (line.rfind("figures ", 0) == 0) {
      std::istringstream words(line.substr(8));
      found = static_cast<bool>(words >> t_in >> t_out >> t_80 >> t_20);
    }
  ASSERT_TRUE(found) << "no figures line in " << folder << "/batch.log";
  EXPECT_NEAR(inside->delay, t_out - t_in, 0.05e-12);
  EXPECT_NEAR(inside->output_slew, t_20 - t_80, 0.05e-12);
  EXPECT_GT(inside->delay, 10e-12);
}

// ---------------------------------------------------------------------------
// Sample digests
// ---------------------------------------------------------------------------

TEST(SampleDigest, EverySourceChangesIt) {
  const std::string folder = scratch("digest_sources");
  write(folder + "/cell.spice", "* cell\n.subckt cell a y\nr1 a y 1k\n.ends\n");
  const Settings settings;
  const DigestSources sources = digestSources(folder + "/cell.spice", settings);
  const std::string reference = subjectDigest(sources);
  EXPECT_EQ(reference.size(), 64u);
  EXPECT_EQ(sources.options, settings.options());
  EXPECT_EQ(sources.measurement, spice::measurementDigest());

  write(folder + "/cell.spice", "* cell\n.subckt cell a y\nr1 a y 2k\n.ends\n");
  EXPECT_NE(subjectDigest(digestSources(folder + "/cell.spice", settings)), reference);
  write(folder + "/cell.spice", "* cell\n.subckt cell a y\nr1 a y 1k\n.ends\n");
  EXPECT_EQ(subjectDigest(digestSources(folder + "/cell.spice", settings)), reference);

  Settings tighter = settings;
  tighter.tolerances.reltol = 1e-5;
  EXPECT_NE(subjectDigest(digestSources(folder + "/cell.spice", tighter)), reference);
  Settings finer = settings;
  finer.step_rule.ceiling *= 0.5;
  EXPECT_NE(subjectDigest(digestSources(folder + "/cell.spice", finer)), reference);
  Settings longer = settings;
  longer.chunk_slews = 2;
  EXPECT_NE(subjectDigest(digestSources(folder + "/cell.spice", longer)), reference);
  Settings floor = settings;
  floor.least_chunk = 50e-12;
  EXPECT_NE(subjectDigest(digestSources(folder + "/cell.spice", floor)), reference);

  for (std::string DigestSources::*field :
       {&DigestSources::netlist, &DigestSources::deck_template, &DigestSources::options,
        &DigestSources::step_rule, &DigestSources::step_source, &DigestSources::measurement,
        &DigestSources::end_rule}) {
    DigestSources changed = sources;
    changed.*field += "x";
    EXPECT_NE(subjectDigest(changed), reference);
  }
}

TEST(SampleDigest, MissingNetlistFails) {
  expectFailure([] { digestSources("/nonexistent/nokit_cell.spice", Settings()); },
                {"/nonexistent/nokit_cell.spice"});
}

TEST(SampleDigest, FileRoundTrips) {
  const std::string file = scratch("digest_file") + "/digests.txt";
  const std::map<std::string, std::string> digests = {{"cell_a", std::string(64, 'a')},
                                                      {"cell_b", std::string(64, '0')}};
  writeDigests(file, digests, "written by a test");
  EXPECT_EQ(readDigests(file), digests);
}

TEST(SampleDigest, MissingOrGarbledFileFails) {
  const std::string folder = scratch("digest_garbled");
  expectFailure([&] { readDigests(folder + "/absent.txt"); }, {"absent.txt", "missing"});

  const std::string good = std::string(64, 'a');
  const std::vector<std::pair<std::string, std::vector<std::string>>> cases = {
      {"# only a comment\n", {"names no subject"}},
      {"cell_a\n", {":1:", "cell_a"}},
      {"cell_a " + good + " extra\n", {":1:", "extra"}},
      {"cell_a " + good.substr(1) + "\n", {":1:", "no SHA-256"}},
      {"cell_a " + std::string(63, 'a') + "G\n", {":1:", "no SHA-256"}},
      {"# comment\ncell_a " + good + "\ncell_a " + good + "\n", {":3:", "twice"}}};
  for (const auto& [text, parts] : cases) {
    write(folder + "/digests.txt", text);
    expectFailure([&] { readDigests(folder + "/digests.txt"); }, parts);
  }
}

TEST(SampleDigest, MismatchNamesTheCell) {
  const std::string a(64, 'a'), b(64, 'b');
  EXPECT_NO_THROW(checkDigests({{"cell_a", a}, {"cell_b", b}}, {{"cell_a", a}}, "digests.txt"));
  expectFailure([&] { checkDigests({{"cell_a", a}}, {{"cell_a", b}}, "digests.txt"); },
                {"cell_a", "other sources"});
  expectFailure([&] { checkDigests({{"cell_a", a}}, {{"cell_b", a}}, "digests.txt"); },
                {"cell_b", "no digest", "digests.txt"});
}

namespace {

// Runs degray cells on inv_1 with a2bb2o_2 taken from a copy of the committed sample beside
// DIGESTS, and returns its exit status with what it printed.
std::pair<int, std::string> cellsWithSample(const std::string& name, const std::string& digests) {
  const std::string folder = scratch(name);
  fs::copy_file("runs/cells/degray_cells.lib", folder + "/degray_cells.lib");
  write(folder + "/digests.txt", digests);
  const std::string command = std::string(DEGRAY_BINARY) + " cells --cells inv_1 -j 1 --build " +
                              folder + "/build --sample " + folder +
                              "/degray_cells.lib --sample-cells a2bb2o_2 > " + folder +
                              "/out.txt 2>&1";
  const int status = std::system(command.c_str());
  std::ifstream stream(folder + "/out.txt");
  std::ostringstream text;
  text << stream.rdbuf();
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text.str()};
}

}  // namespace

// A stale digest, or none, stops degray cells before its first run, naming the cell.
TEST(SampleDigest, CellsVerbStopsOnAStaleSample) {
  const auto [stale, stale_text] = cellsWithSample(
      "digest_stale", "sky130_fd_sc_hd__a2bb2o_2 " + std::string(64, 'a') + "\n");
  EXPECT_EQ(stale, 2) << stale_text;
  EXPECT_NE(stale_text.find("sky130_fd_sc_hd__a2bb2o_2 was made from other sources"),
            std::string::npos)
      << stale_text;
  EXPECT_EQ(stale_text.find("workers"), std::string::npos) << stale_text;

  const auto [garbled, garbled_text] = cellsWithSample("digest_garbled_file", "a2bb2o_2\n");
  EXPECT_EQ(garbled, 2) << garbled_text;
  EXPECT_NE(garbled_text.find("digests.txt:1:"), std::string::npos) << garbled_text;
}

// ---------------------------------------------------------------------------
// Gray-box digests
// ---------------------------------------------------------------------------

namespace {

// degray block on the pair block, promotion only, checked against DIGESTS; exit status and
// output.
std::pair<int, std::string> blockWithDigests(const std::string& name, const std::string& digests) {
  const std::string folder = scratch(name);
  write(folder + "/digests.txt", digests);
  const std::string command = std::string(DEGRAY_BINARY) +
                              " block --block tests/cases/blocks/pair_block --build " + folder +
                              " --digests " + folder + "/digests.txt > " + folder +
                              "/out.txt 2>&1";
  const int status = std::system(command.c_str());
  std::ifstream in(folder + "/out.txt");
  std::ostringstream text;
  text << in.rdbuf();
  return {WEXITSTATUS(status), text.str()};
}

}  // namespace

// The digest of a committed gray box follows its core netlist: the one just written matches, and
// the same file with one capacitor changed, or no digest at all, stops the command naming the
// block.
TEST(GrayBoxDigest, CoreNetlistChangedByOneElementFails) {
  const std::string folder = scratch("gray_box_digest_written");
  const std::string command = std::string(DEGRAY_BINARY) +
                              " block --block tests/cases/blocks/pair_block --build " + folder +
                              " > " + folder + "/out.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0);
  const std::string core = folder + "/tt_025C_1v80/blocks/pair_block.sp";
  const Settings settings = blockSettings();
  const std::string digest = subjectDigest(digestSources(core, settings));

  const auto [same, same_text] = blockWithDigests("gray_box_digest_same", "pair_block " + digest + "\n");
  EXPECT_EQ(same, 0) << same_text;

  // One element of the core netlist changed: its first capacitor's value
  std::ifstream in(core);
  std::ostringstream text;
  text << in.rdbuf();
  std::string changed = text.str();
  const std::size_t line = changed.find("\nC");
  ASSERT_NE(line, std::string::npos);
  const std::size_t end = changed.find('\n', line + 1);
  changed.replace(line + 1, end - line - 1, changed.substr(line + 1, end - line - 1) + "1");
  const std::string other = folder + "/changed.sp";
  write(other, changed);
  const std::string stale = subjectDigest(digestSources(other, settings));
  ASSERT_NE(stale, digest);

  const auto [differs, differs_text] =
      blockWithDigests("gray_box_digest_stale", "pair_block " + stale + "\n");
  EXPECT_EQ(differs, 2) << differs_text;
  EXPECT_NE(differs_text.find("pair_block was made from other sources"), std::string::npos)
      << differs_text;

  const auto [missing, missing_text] =
      blockWithDigests("gray_box_digest_missing", "ci_block " + digest + "\n");
  EXPECT_EQ(missing, 2) << missing_text;
  EXPECT_NE(missing_text.find("pair_block"), std::string::npos) << missing_text;

  const auto [garbled, garbled_text] = blockWithDigests("gray_box_digest_garbled", "pair_block\n");
  EXPECT_EQ(garbled, 2) << garbled_text;
  EXPECT_NE(garbled_text.find("digests.txt:1:"), std::string::npos) << garbled_text;
}
