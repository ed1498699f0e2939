// ---------------------------------------------------------------------------
// test_run_index.cpp     the run index written and read back
// ---------------------------------------------------------------------------

#include <gtest/gtest.h>

#include <sstream>
#include <string>

#include "arcs/run_index.h"

namespace degray::arcs {
namespace {

const std::string key_a(64, 'a');

RunRecord sampleRun() {
  RunRecord run;
  run.stage = "refinement";
  run.purpose = "centre";
  run.attempt = "wider 1";
  run.kind = "transition";
  run.candidate.input = "OE_B";
  run.candidate.output = "Z";
  run.candidate.type = ArcType::Enable;
  run.candidate.input_edge = Edge::Fall;
  run.candidate.output_edge = Edge::Rise;
  run.candidate.side = {{"A", true}, {"B", false}};
  run.slew = 86.60254037844386e-12;
  run.load = 1.0 / 3.0 * 1e-15;
  run.max_step = 2.5e-12;
  run.stop = 3.1e-9;
  run.key = key_a;
  run.stimulus = std::string(64, 'b');
  run.ok = true;
  run.seconds = 1.25;
  run.reached = 0.75e-9;
  run.values = {1.0 / 7.0 * 1e-10, 3.3e-11, 1.8};
  return run;
}

std::string written(const std::vector<RunRecord>& runs) {
  std::ostringstream text;
  writeRunIndexHeader(text);
  writeRunIndex(text, "pair_block", runs);
  return text.str();
}

std::string header() {
  std::ostringstream text;
  writeRunIndexHeader(text);
  return text.str();
}

// ---------------------------------------------------------------------------
// Round trip
// ---------------------------------------------------------------------------

TEST(RunIndex, RoundTripKeepsEveryFieldAtFullPrecision) {
  RunRecord failed = sampleRun();
  failed.ok = false;
  failed.values.clear();
  failed.cached = false;
  failed.error = "run failed on deck 1a2b, alters \"alter @vin[pwl]\", tran 1e-12 2e-9";

  std::istringstream text(written({sampleRun(), failed}));
  const std::vector<IndexedRun> runs = readRunIndex(text);
  ASSERT_EQ(runs.size(), 2u);
  const RunRecord& run = runs[0].run;
  EXPECT_EQ(runs[0].subject, "pair_block");
  EXPECT_EQ(run.purpose, "centre");
  EXPECT_EQ(run.attempt, "wider 1");
  EXPECT_EQ(run.candidate.label(), sampleRun().candidate.label());
  EXPECT_EQ(run.slew, sampleRun().slew);
  EXPECT_EQ(run.load, sampleRun().load);
  EXPECT_EQ(run.values, sampleRun().values);
  EXPECT_EQ(run.key, key_a);
  EXPECT_FALSE(runs[1].run.ok);
  EXPECT_EQ(runs[1].run.error, failed.error);
}

// ---------------------------------------------------------------------------
// Garbled input
// ---------------------------------------------------------------------------

TEST(RunIndex, MissingHeaderFails) {
  std::istringstream empty("");
  EXPECT_THROW(readRunIndex(empty), std::runtime_error);
  std::istringstream other("subject,stage\n");
  EXPECT_THROW(readRunIndex(other), std::runtime_error);
}

TEST(RunIndex, GarbledLinesFailNamingTheLine) {
  const std::string good = written({sampleRun()});
  const std::string line = good.substr(header().size());
  auto fails = [&](const std::string& from, const std::string& to) {
    std::string changed = line;
    const std::size_t at = changed.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    changed.replace(at, from.size(), to);
    std::istringstream text(header() + changed);
    try {
      readRunIndex(text);
      ADD_FAILURE() << "read " << changed;
    } catch (const std::runtime_error& error) {
      EXPECT_NE(std::string(error.what()).find("line 2"), std::string::npos) << error.what();
    }
  };
  fails(",fall,", ",sideways,");
  fails("three_state_enable", "three_state_nothing");
  fails(key_a, std::string(63, 'a'));
  fails(std::string(64, 'b'), std::string(64, 'B'));
  fails("A=1", "A=2");
  fails(",1.25,", ",1.25ps,");
  fails(",1.25,", ",1.25,extra,");
  fails(",transition,", ",sweep,");

  std::istringstream short_line(header() + "pair_block,refinement\n");
  EXPECT_THROW(readRunIndex(short_line), std::runtime_error);
  std::istringstream open_quote(header() + "\"pair_block,refinement\n");
  EXPECT_THROW(readRunIndex(open_quote), std::runtime_error);
}

// An index written before runs ended at rest has no column of the time reached, and reads with
// none.
TEST(RunIndex, IndexWithoutTheTimeReachedReads) {
  std::string text = written({sampleRun()});
  for (const std::string& column : {std::string(",reached"), std::string(",7.5e-10")}) {
    const std::size_t at = text.find(column);
    ASSERT_NE(at, std::string::npos) << column;
    text.erase(at, column.size());
  }
  std::istringstream stream(text);
  const std::vector<IndexedRun> runs = readRunIndex(stream);
  ASSERT_EQ(runs.size(), 1u);
  EXPECT_EQ(runs[0].run.reached, 0);
  EXPECT_EQ(runs[0].run.values, sampleRun().values);
  EXPECT_EQ(runs[0].run.seconds, 1.25);

  std::istringstream read_back(written({sampleRun()}));
  EXPECT_EQ(readRunIndex(read_back)[0].run.reached, 0.75e-9);
}

TEST(RunIndex, PassedRunWithoutFiguresFails) {
  RunRecord run = sampleRun();
  run.values.clear();
  std::istringstream text(written({run}));
  EXPECT_THROW(readRunIndex(text), std::runtime_error);
}

}  // namespace
}  // namespace degray::arcs
