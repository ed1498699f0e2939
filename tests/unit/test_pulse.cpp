// ---------------------------------------------------------------------------
// test_pulse.cpp     pulsing candidates, their peaks and measurement
// ---------------------------------------------------------------------------

#include <cmath>
#include <filesystem>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include <unistd.h>

#include "arcs/block.h"
#include "block_cases.h"
#include "liberty/kit.h"
#include "liberty/reader.h"
#include "spice/measure.h"
#include "spice/pool.h"
#include "spice/run.h"
#include "wires/netlist.h"

using namespace degray;
using namespace degray::arcs;
using spice::Edge;
namespace fs = std::filesystem;

namespace {

constexpr double vdd = 1.8;
constexpr double pico = 1e-12;
using cases::instance;

const CellFunctions& functions() {
  static const CellFunctions read = cases::kitFunctions({"fa_1", "xnor3_1", "mux4_1"});
  return read;
}

// The S2 test block read from its Verilog, into a folder of this process's own.
const wires::Block& pulseBlock() {
  static const wires::Block read = [] {
    const std::string scratch =
        testing::TempDir() + "pulse_block_yosys_" + std::to_string(::getpid());
    return wires::readVerilog("tests/cases/blocks/pulse_block/pulse_block.v", scratch);
  }();
  return read;
}

// u1 mux4_1 selects a (s = 0) or b (s = 1) onto y.
wires::Block mux() {
  wires::Block made;
  made.name = "mux";
  made.file = "mux.v";
  for (const char* port : {"a", "b", "s"}) {
    made.ports.push_back(port);
    made.directions[port] = "input";
  }
  made.ports.push_back("y");
  made.directions["y"] = "output";
  made.instances = {instance("u1", "mux4_1",
                             {{"A0", "a"}, {"A1", "b"}, {"A2", "VGND"}, {"A3", "VGND"},
                              {"S0", "s"}, {"S1", "VGND"}, {"X", "y"}})};
  return made;
}

std::vector<Candidate> pulses(const std::vector<Candidate>& candidates) {
  std::vector<Candidate> found;
  for (const Candidate& candidate : candidates)
    if (candidate.pulse) found.push_back(candidate);
  return found;
}

// A wave through (time, value) corners, linear between them.
spice::Wave wave(const std::vector<std::pair<double, double>>& corners) {
  spice::Wave made;
  for (const auto& [time, value] : corners) {
    made.time.push_back(time);
    made.value.push_back(value);
  }
  return made;
}

}  // namespace

// ---------------------------------------------------------------------------
// Ternary evaluation
// ---------------------------------------------------------------------------

// X = !Q, so P never toggles X, but P reaches the xnor3_1 at A and, through two sums, at B. Each
// side state of Q gives a pulse for each edge of P, returning to the level that !Q holds.
TEST(PulseBlock, TernaryKeepsTheReconvergentAssignment) {
  const wires::Block& made = pulseBlock();
  const BlockModel model = blockModel(made, functions(), {});
  const ExpressionPtr x = Expression::parse(model.functions.at("X")->text());
  for (bool p : {false, true})
    for (bool q : {false, true})
      EXPECT_EQ(x->evaluate({{"P", p}, {"Q", q}}), !q);

  const std::vector<Candidate> candidates =
      blockCandidates(model, made, functions(), {}, "P", "X", ArcType::Combinational);
  ASSERT_EQ(candidates.size(), 4u);
  std::set<std::string> seen;
  for (const Candidate& candidate : candidates) {
    EXPECT_TRUE(candidate.pulse) << candidate.label();
    const bool q = candidate.side.at("Q");
    EXPECT_EQ(candidate.output_edge, q ? Edge::Fall : Edge::Rise) << candidate.label();
    seen.insert(std::string(spice::edgeName(candidate.input_edge)) + (q ? "1" : "0"));
  }
  EXPECT_EQ(seen, (std::set<std::string>{"rise0", "rise1", "fall0", "fall1"}));

  const std::vector<Candidate> toggles =
      blockCandidates(model, made, functions(), {}, "Q", "X", ArcType::Combinational);
  EXPECT_EQ(toggles.size(), 4u);
  EXPECT_TRUE(pulses(toggles).empty());
}

// With s = 1 the mux passes b, and a at X leaves y at b: no pulse. The select at X with both
// data pins high gives X through the kit's sum of products, so the run must judge it; with both
// low it gives 0.
TEST(PulseBlock, TernaryDropsAGlitchFreeAssignment) {
  const wires::Block made = mux();
  const BlockModel model = blockModel(made, functions(), {});
  const std::vector<Candidate> from_a =
      blockCandidates(model, made, functions(), {}, "a", "y", ArcType::Combinational);
  EXPECT_TRUE(pulses(from_a).empty());
  for (const Candidate& candidate : from_a)
    EXPECT_FALSE(candidate.side.at("s")) << candidate.label();

  const std::vector<Candidate> from_s = pulses(
      blockCandidates(model, made, functions(), {}, "s", "y", ArcType::Combinational));
  ASSERT_EQ(from_s.size(), 2u);
  for (const Candidate& candidate : from_s) {
    EXPECT_TRUE(candidate.side.at("a") && candidate.side.at("b")) << candidate.label();
    EXPECT_EQ(candidate.output_edge, Edge::Rise);
  }
}

TEST(PulseBlock, PulseMakesTheArcNonUnate) {
  Candidate toggle;
  toggle.input_edge = Edge::Rise;
  toggle.output_edge = Edge::Rise;
  Candidate pulse = toggle;
  pulse.pulse = true;
  EXPECT_EQ(senseOf({toggle}), "positive_unate");
  EXPECT_EQ(senseOf({toggle, pulse}), "non_unate");
  EXPECT_EQ(senseOf({pulse, toggle}), "non_unate");
  EXPECT_NE(pulse.label().find("(pulse)"), std::string::npos);
}

// ---------------------------------------------------------------------------
// Measurement at the last crossing
// ---------------------------------------------------------------------------

// An output that sits high, dips through both slew thresholds and comes back: its delay and slew
// are those of the return, the last rising crossings, not of the dip.
TEST(PulseMeasure, TwoCrossingsAreMeasuredAtTheLast) {
  const spice::Wave input = wave({{0, 0}, {20 * pico, 0}, {30 * pico, vdd}, {900 * pico, vdd}});
  const spice::Wave output = wave({{0, vdd},
                                   {100 * pico, vdd},
                                   {140 * pico, 0.1},
                                   {300 * pico, 0.1},
                                   {400 * pico, vdd},
                                   {900 * pico, vdd}});
  const double delay = spice::delay(input, Edge::Rise, 0.5, output, Edge::Rise, 0.5, 0, vdd);
  EXPECT_NEAR(delay, (300 + 100 * 0.8 / 1.7) * pico - 25 * pico, 1e-15);
  const double slew = spice::slew(output, Edge::Rise, 0.2, 0.8, 0, vdd, 1.0);
  EXPECT_NEAR(slew, 100 * pico * (0.6 * vdd) / 1.7, 1e-15);
  EXPECT_THROW(spice::delay(input, Edge::Rise, 0.5, wave({{0, vdd}, {900 * pico, vdd}}),
                            Edge::Rise, 0.5, 0, vdd),
               spice::MeasureError);
}

// ---------------------------------------------------------------------------
// Peaks from samples
// ---------------------------------------------------------------------------

TEST(PulsePeak, DeeperDipIsThePeakInEitherOrder) {
  const std::vector<double> times = {0, 1, 2, 3, 4, 5};
  const PulsePeak first = pulsePeak(times, {1.8, 0.3, 1.2, 0.9, 1.8, 1.8}, true, 0, vdd, 0.36, 0.01);
  EXPECT_DOUBLE_EQ(first.value, 0.3);
  EXPECT_DOUBLE_EQ(first.time, 1);
  const PulsePeak second = pulsePeak(times, {1.8, 0.9, 1.2, 0.3, 1.8, 1.8}, true, 0, vdd, 0.36, 0.01);
  EXPECT_DOUBLE_EQ(second.value, 0.3);
  EXPECT_DOUBLE_EQ(second.time, 3);
  EXPECT_NEAR(second.depth, 1.5 / 1.8, 1e-12);
  EXPECT_TRUE(second.passes);
  EXPECT_TRUE(second.returned);
}

// From low the peak is the highest sample, and an overshoot below the starting rail is none.
TEST(PulsePeak, RiseFromLowIgnoresUndershoot) {
  const std::vector<double> times = {0, 1, 2, 3};
  const PulsePeak peak = pulsePeak(times, {0, -0.2, 1.0, 0.005}, false, 0, vdd, 1.44, 0.01);
  EXPECT_DOUBLE_EQ(peak.value, 1.0);
  EXPECT_FALSE(peak.passes);
  EXPECT_TRUE(peak.returned);
}

// The far threshold of a dip from high at 0.36 V: just past it passes, just short does not.
TEST(PulsePeak, FarThresholdJustPastAndJustShort) {
  const std::vector<double> times = {0, 1, 2};
  EXPECT_TRUE(pulsePeak(times, {1.8, 0.359, 1.8}, true, 0, vdd, 0.36, 0.01).passes);
  EXPECT_FALSE(pulsePeak(times, {1.8, 0.361, 1.8}, true, 0, vdd, 0.36, 0.01).passes);
  EXPECT_TRUE(pulsePeak(times, {0, 1.441, 0}, false, 0, vdd, 1.44, 0.01).passes);
  EXPECT_FALSE(pulsePeak(times, {0, 1.439, 0}, false, 0, vdd, 1.44, 0.01).passes);
}

// A last sample more than 1 % of the swing from the rail has not come back.
TEST(PulsePeak, UnreturnedPulseIsSeen) {
  const std::vector<double> times = {0, 1, 2};
  EXPECT_FALSE(pulsePeak(times, {1.8, 0.2, 1.7}, true, 0, vdd, 0.36, 0.01).returned);
  EXPECT_TRUE(pulsePeak(times, {1.8, 0.2, 1.783}, true, 0, vdd, 0.36, 0.01).returned);
}

TEST(PulsePeak, GarbledSamplesFail) {
  EXPECT_THROW(pulsePeak({}, {}, true, 0, vdd, 0.36, 0.01), std::invalid_argument);
  EXPECT_THROW(pulsePeak({0, 1}, {1.8}, true, 0, vdd, 0.36, 0.01), std::invalid_argument);
  EXPECT_THROW(pulsePeak({0, 0}, {1.8, 1.8}, true, 0, vdd, 0.36, 0.01), std::invalid_argument);
  EXPECT_THROW(pulsePeak({0, 1}, {1.8, NAN}, true, 0, vdd, 0.36, 0.01), std::invalid_argument);
  EXPECT_THROW(pulsePeak({0, 1}, {1.8, 1.8}, true, vdd, 0, 0.36, 0.01), std::invalid_argument);
  EXPECT_THROW(pulseSamples("out", 0, 1e-9, 1, 0, 0, vdd), std::invalid_argument);
  EXPECT_THROW(pulseSamples("out", 1e-9, 1e-9, 10, 0, 0, vdd), std::invalid_argument);
}

// A 50 ps pulse of 1.8 V into 10 kohm and 10 fF peaks at 1.8 (1 - exp(-0.5)) = 0.7082 V at its
// end, by hand. The samples, 1 ps apart, must find it within 1 %.
TEST(PulsePeak, SampledRcPulseMatchesHandPeak) {
  fs::path folder = fs::temp_directory_path() / "degray_test_pulse_rc";
  fs::remove_all(folder);
  spice::WorkerPool pool(1, (folder / "workers").string(), (folder / "cache").string(),
                         DEGRAY_BINARY);
  spice::RunRequest request;
  request.deck = fs::absolute("tests/cases/decks/rc_step.sp").string();
  request.options = spice::Tolerances().text();
  request.alters = {"alter r1 = 10000",
                    "alter @v_in[pwl] = [ 0 0 10e-12 0 10.1e-12 1.8 60e-12 1.8 60.1e-12 0 ]"};
  request.max_step = 0.5 * pico;
  request.stop = 1e-9;
  request.probes = pulseSamples("out", 0, request.stop, 1000, 0, 0, vdd);
  const std::vector<spice::RunResult> results = pool.run({request});
  ASSERT_TRUE(results[0].ok) << results[0].error;

  std::vector<double> times;
  for (const spice::Probe& probe : request.probes) times.push_back(probe.t0);
  const PulsePeak peak = pulsePeak(times, results[0].values, false, 0, vdd, 1.44, 0.01);
  const double hand = vdd * (1 - std::exp(-0.5));
  EXPECT_NEAR(peak.value, hand, 0.01 * hand);
  EXPECT_NEAR(peak.time, 60 * pico, 2 * pico);
  EXPECT_FALSE(peak.passes);
  EXPECT_TRUE(peak.returned);
}

// ---------------------------------------------------------------------------
// Load axis of a pulse's table
// ---------------------------------------------------------------------------

TEST(PulseLoadLimit, LeastKeptLoadInEitherOrder) {
  EXPECT_DOUBLE_EQ(pulseLoadLimit({40e-15, 3e-15}, 141e-15), 3e-15);
  EXPECT_DOUBLE_EQ(pulseLoadLimit({3e-15, 40e-15}, 141e-15), 3e-15);
}

// A pulse that reaches its threshold up to max_capacitance, or a table without one, leaves the
// axis at max_capacitance.
TEST(PulseLoadLimit, NoneUnderMaxCapacitanceGivesNone) {
  EXPECT_EQ(pulseLoadLimit({141e-15}, 141e-15), 0.0);
  EXPECT_EQ(pulseLoadLimit({}, 141e-15), 0.0);
  EXPECT_DOUBLE_EQ(pulseLoadLimit({140.9e-15}, 141e-15), 140.9e-15);
  EXPECT_THROW(pulseLoadLimit({0.0}, 141e-15), std::invalid_argument);
}
