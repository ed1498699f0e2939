// ---------------------------------------------------------------------------
// test_spice.cpp     session, workers, cache and deck templates
// ---------------------------------------------------------------------------

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <gtest/gtest.h>

#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/pool.h"
#include "spice/run.h"

using namespace degray::spice;
namespace fs = std::filesystem;

namespace {

std::string caseDeck(const std::string& name) {
  return fs::absolute("tests/cases/decks/" + name).string();
}

// A fresh folder under the build tree for one test.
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

RunRequest rcStep() {
  RunRequest request;
  request.deck = caseDeck("rc_step.sp");
  request.options = Tolerances().text();
  request.alters = {"alter r1 = 10000"};
  request.max_step = 0.5e-12;
  request.stop = 5e-9;
  request.probes = {Probe::delay("in", Edge::Rise, 0.5, "out", Edge::Rise, 0.5, 0.0, 1.8),
                    Probe::settle("out", 1.8, 0.01, 0.0, 1.8)};
  return request;
}

RunRequest capacitorCharge(Edge edge) {
  const double ramp = 60e-12;
  const double from = edge == Edge::Rise ? 0.0 : 1.8;
  RunRequest request;
  request.deck = caseDeck("cap_charge.sp");
  request.options = Tolerances().text();
  request.alters = {"alter @v_in[pwl] = [ 0 " + exact(from) + " 20e-12 " + exact(from) + " " +
                    exact(20e-12 + ramp) + " " + exact(1.8 - from) + " ]"};
  request.max_step = 1e-12;
  request.stop = 100e-12;
  request.probes = {Probe::charge("v_in", 20e-12, 20e-12 + ramp, 0.0, 1.8)};
  return request;
}

}  // namespace

// ---------------------------------------------------------------------------
// Second computations
// ---------------------------------------------------------------------------

TEST(Spice, RcStepDelayIsLn2TimesRc) {
  WorkerPool pool(1, scratch("rc"), scratch("rc_cache"), DEGRAY_BINARY);
  std::vector<RunResult> results = pool.run({rcStep()});
  ASSERT_TRUE(results[0].ok) << results[0].error;
  EXPECT_NEAR(results[0].values[0], std::log(2.0) * 100e-12, 0.005 * 69.3e-12);
}

TEST(Spice, ChargeOverSwingOfTenFemtofarads) {
  WorkerPool pool(1, scratch("charge"), scratch("charge_cache"), DEGRAY_BINARY);
  std::vector<RunResult> results = pool.run({capacitorCharge(Edge::Rise), capacitorCharge(Edge::Fall)});
  for (const RunResult& result : results) {
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_NEAR(result.values[0], 10e-15, 0.01e-15);
  }
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

TEST(Spice, ShortedSourcesFailNamingDeckAndAlters) {
  RunRequest request;
  request.deck = caseDeck("shorted_sources.sp");
  request.options = Tolerances().text();
  request.alters = {"alter r1 = 2000"};
  request.max_step = 1e-12;
  request.stop = 10e-12;
  request.probes = {Probe::settle("a", 1.8, 0.01, 0.0, 1.8)};
  WorkerPool pool(1, scratch("short"), scratch("short_cache"), DEGRAY_BINARY);
  RunResult result = pool.run({request})[0];
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find(deckDigest(request.deck).substr(0, 16)), std::string::npos);
  EXPECT_NE(result.error.find("alter r1 = 2000"), std::string::npos);
  EXPECT_EQ(pool.counts().failed, 1);
}

TEST(Spice, MissingCrossingFailsTheRun) {
  RunRequest request = rcStep();
  request.probes = {Probe::delay("in", Edge::Rise, 0.5, "out", Edge::Fall, 0.5, 0.0, 1.8)};
  WorkerPool pool(1, scratch("cross"), scratch("cross_cache"), DEGRAY_BINARY);
  RunResult result = pool.run({request})[0];
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find("fall"), std::string::npos);
}

TEST(Spice, UnsettledOutputFailsTheRun) {
  RunRequest request = rcStep();
  request.stop = 150e-12;
  WorkerPool pool(1, scratch("settle"), scratch("settle_cache"), DEGRAY_BINARY);
  RunResult result = pool.run({request})[0];
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find("out ends at"), std::string::npos);
}

TEST(Spice, MissingVectorFailsTheRun) {
  RunRequest request = rcStep();
  request.probes = {Probe::settle("nowhere", 1.8, 0.01, 0.0, 1.8)};
  WorkerPool pool(1, scratch("vector"), scratch("vector_cache"), DEGRAY_BINARY);
  RunResult result = pool.run({request})[0];
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find("nowhere"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Workers and cache
// ---------------------------------------------------------------------------

TEST(Spice, ResultsDoNotDependOnWorkerCount) {
  std::vector<RunRequest> requests;
  for (double ohms : {5e3, 10e3, 20e3, 40e3}) {
    RunRequest request = rcStep();
    request.alters = {"alter r1 = " + exact(ohms)};
    requests.push_back(request);
  }
  WorkerPool one(1, scratch("one"), scratch("one_cache"), DEGRAY_BINARY);
  WorkerPool two(2, scratch("two"), scratch("two_cache"), DEGRAY_BINARY);
  std::vector<RunResult> first = one.run(requests);
  std::vector<RunResult> second = two.run(requests);
  for (std::size_t k = 0; k < requests.size(); ++k) {
    ASSERT_TRUE(first[k].ok && second[k].ok);
    EXPECT_EQ(first[k].values, second[k].values);
  }
  EXPECT_LT(first[0].values[0], first[1].values[0]);
  EXPECT_LT(first[2].values[0], first[3].values[0]);
}

TEST(Spice, SecondRunComesFromCache) {
  const std::string cache = scratch("again_cache");
  WorkerPool pool(1, scratch("again"), cache, DEGRAY_BINARY);
  RunResult first = pool.run({rcStep()})[0];
  RunResult second = pool.run({rcStep()})[0];
  ASSERT_TRUE(first.ok && second.ok);
  EXPECT_FALSE(first.cached);
  EXPECT_TRUE(second.cached);
  EXPECT_EQ(first.values, second.values);
}

// A step test that tightens reltol changes no deck text, alter or tran line, so the options in
// force must reach the key (design-review section 4, finding 2).
TEST(Spice, ChangedReltolMissesTheCache) {
  const std::string cache = scratch("reltol_cache");
  WorkerPool pool(1, scratch("reltol"), cache, DEGRAY_BINARY);
  RunRequest tight = rcStep();
  Tolerances tolerances;
  tolerances.reltol = 1e-5;
  tight.options = tolerances.text();
  const RunResult first = pool.run({rcStep()})[0];
  const RunResult second = pool.run({tight})[0];
  const RunResult third = pool.run({tight})[0];
  ASSERT_TRUE(first.ok && second.ok && third.ok) << second.error;
  EXPECT_FALSE(first.cached);
  EXPECT_FALSE(second.cached);
  EXPECT_TRUE(third.cached);
  EXPECT_NE(ResultCache::key("d", rcStep(), "45", "m"), ResultCache::key("d", tight, "45", "m"));
  for (const std::string& option : {"method=gear", "abstol=", "vntol=", "chgtol=", "trtol="}) {
    RunRequest changed = rcStep();
    changed.options.replace(changed.options.find(option), std::string(option).size(),
                            std::string(option) + "9");
    EXPECT_NE(ResultCache::key("d", rcStep(), "45", "m"), ResultCache::key("d", changed, "45", "m"))
        << option;
  }
}

// Every run sets its own options, so an option that one run set does not stay in force for the
// next run of the same deck on the same worker.
TEST(Spice, OptionsOfOneRunDoNotLeakIntoTheNext) {
  WorkerPool pool(1, scratch("leak"), scratch("leak_cache"), DEGRAY_BINARY);
  RunRequest loose = rcStep();
  Tolerances tolerances;
  tolerances.reltol = 0.2;
  tolerances.method = "trap";
  loose.options = tolerances.text();
  loose.max_step = 50e-12;
  RunRequest plain = rcStep();
  plain.max_step = 50e-12;
  const std::vector<RunResult> fresh = pool.run({plain});
  WorkerPool other(1, scratch("leak_other"), scratch("leak_other_cache"), DEGRAY_BINARY);
  const std::vector<RunResult> after = other.run({loose, plain});
  ASSERT_TRUE(fresh[0].ok && after[0].ok && after[1].ok);
  EXPECT_NE(fresh[0].values[0], after[0].values[0]);
  EXPECT_EQ(fresh[0].values, after[1].values);
}

TEST(Spice, RequestWithoutOptionsFails) {
  RunRequest request = rcStep();
  request.options = " ";
  EXPECT_THROW(request.body(), std::invalid_argument);
  long id = 0;
  RunRequest read;
  std::stringstream empty("run 1\ndeck x.sp\noption\ntran 1e-12 1e-9\nend\n");
  EXPECT_THROW(readRequest(empty, id, read), std::runtime_error);
}

TEST(Spice, KeyChangesWithIncludedFile) {
  const std::string folder = scratch("key");
  write(folder + "/models.spice", "* models\n.param width=1\n");
  write(folder + "/deck.sp", "* deck\n.include \"models.spice\"\nr1 a 0 1k\n.end\n");
  RunRequest request = rcStep();
  const std::string before = ResultCache::key(deckDigest(folder + "/deck.sp"), request, "45", "m");
  write(folder + "/models.spice", "* models\n.param width=2\n");
  const std::string after = ResultCache::key(deckDigest(folder + "/deck.sp"), request, "45", "m");
  EXPECT_NE(before, after);

  EXPECT_NE(ResultCache::key("d", request, "45", "m"), ResultCache::key("d", request, "44", "m"));
  RunRequest altered = request;
  altered.alters.push_back("alter c_out = 2e-14");
  EXPECT_NE(ResultCache::key("d", request, "45", "m"), ResultCache::key("d", altered, "45", "m"));
  RunRequest longer = request;
  longer.stop *= 2;
  EXPECT_NE(ResultCache::key("d", request, "45", "m"), ResultCache::key("d", longer, "45", "m"));
}

// A corrected measurement must miss every figure cached before it, with deck and alters unchanged
// (design-review section 3, case 5).
TEST(Spice, KeyChangesWithMeasurement) {
  const RunRequest request = rcStep();
  const std::string reference = ResultCache::key("d", request, "45", measurementDigest());
  EXPECT_NE(reference, ResultCache::key("d", request, "45", std::string(measurementDigest()) + "x"));
  EXPECT_EQ(std::string(measurementDigest()).size(), 64u);

  std::vector<RunRequest> changed(6, request);
  changed[0].probes[0].share = 0.6;
  changed[1].probes[0].from_share = 0.4;
  changed[2].probes[0].edge = Edge::Fall;
  changed[3].probes[0].from_node = "out";
  changed[4].probes[1].share = 0.02;
  changed[5].probes.push_back(Probe::slew("out", Edge::Rise, 0.1, 0.9, 1.0, 0.0, 1.8));
  for (std::size_t k = 0; k < changed.size(); ++k)
    EXPECT_NE(reference, ResultCache::key("d", changed[k], "45", measurementDigest())) << k;
}

TEST(Spice, CachedFigureOfAnotherMeasurementIsNotServed) {
  const std::string cache = scratch("measurement_cache");
  ResultCache store(cache);
  const RunRequest request = rcStep();
  store.store(ResultCache::key("d", request, "45", "old"), {1.0, 2.0});
  std::vector<double> values;
  EXPECT_TRUE(store.find(ResultCache::key("d", request, "45", "old"), values));
  EXPECT_FALSE(store.find(ResultCache::key("d", request, "45", "new"), values));
}

TEST(Spice, KeyDoesNotDependOnTheProjectFolder) {
  std::string digests[2];
  for (int copy = 0; copy < 2; ++copy) {
    const std::string folder = scratch("moved_" + std::to_string(copy));
    write(folder + "/cell.spice", "* cell\n.subckt cell a y\nr1 a y 1k\n.ends\n");
    write(folder + "/deck.sp", "* deck\n.include \"" + folder + "/cell.spice\"\nx1 a y cell\n.end\n");
    digests[copy] = deckDigest(folder + "/deck.sp");
  }
  EXPECT_EQ(digests[0], digests[1]);
}

TEST(Spice, MissingIncludeFails) {
  const std::string folder = scratch("missing");
  write(folder + "/deck.sp", "* deck\n.include \"absent.spice\"\n.end\n");
  EXPECT_THROW(deckDigest(folder + "/deck.sp"), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Protocol and templates
// ---------------------------------------------------------------------------

TEST(Spice, RequestRoundTrip) {
  RunRequest request = rcStep();
  request.probes.push_back(Probe::slew("out", Edge::Fall, 0.2, 0.8, 1.0, 0.0, 1.8));
  request.probes.push_back(Probe::charge("v_in", 1e-12, 2e-12, 0.0, 1.8));
  std::stringstream stream;
  writeRequest(stream, 7, request);
  long id = 0;
  RunRequest read;
  ASSERT_TRUE(readRequest(stream, id, read));
  EXPECT_EQ(id, 7);
  EXPECT_EQ(read.body(), request.body());
  EXPECT_EQ(read.deck, request.deck);
}

TEST(Spice, GarbledRequestFails) {
  long id = 0;
  RunRequest read;
  std::stringstream unknown("run 1\ndeck x.sp\nprobe y\nend\n");
  EXPECT_THROW(readRequest(unknown, id, read), std::runtime_error);
  std::stringstream unended("run 1\ndeck x.sp\ntran 1e-12 1e-9\n");
  EXPECT_THROW(readRequest(unended, id, read), std::runtime_error);
  std::stringstream number("run 1\ntran 1e-12 soon\nend\n");
  EXPECT_THROW(readRequest(number, id, read), std::runtime_error);
  RunRequest bad = rcStep();
  bad.alters = {"tran 1p 1n"};
  EXPECT_THROW(bad.body(), std::invalid_argument);
}

TEST(Spice, TemplateFieldsMustMatch) {
  EXPECT_EQ(fillTemplate("r1 {a} {b} 1k", {{"a", "in"}, {"b", "out"}}, "t"), "r1 in out 1k");
  EXPECT_THROW(fillTemplate("r1 {a} {b} 1k", {{"a", "in"}}, "t"), std::runtime_error);
  EXPECT_THROW(fillTemplate("r1 {a} 1k", {{"a", "in"}, {"c", "x"}}, "t"), std::runtime_error);
  EXPECT_THROW(fillTemplate("r1 {a 1k", {{"a", "in"}}, "t"), std::runtime_error);
}

TEST(Spice, PullOnAThreeStateOutputOnly) {
  CellBench bench;
  bench.title = "pull test";
  bench.verb = "cells";
  bench.cell = "nokit_ebuf";
  bench.netlist = "nokit_ebuf.spice";
  bench.ports = {"A", "TE_B", "Z"};
  bench.inputs = {"A", "TE_B"};
  bench.outputs = {"Z"};
  EXPECT_NE(cellDeck(bench).find("* none"), std::string::npos);

  bench.pulls = {"Z"};
  const std::string deck = cellDeck(bench);
  EXPECT_NE(deck.find("r_pull_z z pull_z 1000000000000000\n"), std::string::npos) << deck;
  EXPECT_NE(deck.find("v_pull_z pull_z 0 pwl(0 0 1 0)"), std::string::npos);
  EXPECT_EQ(pullAlter("Z", 10e3), "alter r_pull_z = 10000");
  EXPECT_EQ(pullSourceAlter("Z", {{0, 1.8}, {0.5, 1.8}}),
            "alter @v_pull_z[pwl] = [ 0 1.8 0.5 1.8 ]");
  EXPECT_NE(deck.find("b_keep_z z pull_z i=v(keep_z)*v(z,pull_z)\n"), std::string::npos);
  EXPECT_NE(deck.find("v_keep_z keep_z 0 pwl(0 0 1 0)"), std::string::npos);
  EXPECT_EQ(keeperAlter("Z", {{0, 1.0}, {0.5, 0.0}}), "alter @v_keep_z[pwl] = [ 0 1 0.5 0 ]");

  bench.pulls = {"A"};
  EXPECT_THROW(cellDeck(bench), std::runtime_error);
}

// The keeper holds the output at the starting rail and lets go over the second half of the lead,
// and the pull stays open.
TEST(Spice, EnableStartHoldsTheOtherRailThroughTheKeeper) {
  const std::vector<std::string> alters = enableStartAlters("Z", 1.8, 20e-12, 1.0);
  EXPECT_EQ(alters, (std::vector<std::string>{
                        pullAlter("Z", open_pull), pullSourceAlter("Z", {{0, 1.8}, {20e-12, 1.8}}),
                        keeperAlter("Z", {{0, 1.0}, {10e-12, 1.0}, {20e-12, 0.0}})}));
}

TEST(Spice, HoldProbeRoundTrips) {
  RunRequest request = rcStep();
  request.probes.push_back(Probe::hold("out", 5e-12, 0.0, 0.1, 0.0, 1.8));
  request.probes.push_back(Probe::atRail("out", 6e-12, 1.8, 0.001, 0.0, 1.8));
  std::stringstream text;
  writeRequest(text, 7, request);
  long id = 0;
  RunRequest read;
  ASSERT_TRUE(readRequest(text, id, read));
  EXPECT_EQ(read.body(), request.body());
  EXPECT_EQ(read.probes[read.probes.size() - 2].kind, Probe::Kind::Hold);
  EXPECT_EQ(read.probes[read.probes.size() - 2].t0, 5e-12);
  EXPECT_EQ(read.probes.back().kind, Probe::Kind::Rail);
  EXPECT_EQ(read.probes.back().rail, 1.8);
  EXPECT_EQ(read.options, request.options);
}

TEST(Spice, SubcircuitPortsInOrder) {
  const std::string folder = scratch("ports");
  write(folder + "/cell.spice", "* cell\n.subckt inv A VGND VNB\n+ VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n");
  EXPECT_EQ(subcircuitPorts(folder + "/cell.spice", "inv"),
            (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_THROW(subcircuitPorts(folder + "/cell.spice", "nand"), std::runtime_error);
  EXPECT_THROW(subcircuitPorts(folder + "/absent.spice", "inv"), std::runtime_error);
}
