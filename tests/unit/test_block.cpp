// ---------------------------------------------------------------------------
// test_block.cpp     block functions and sensitised-path candidates
// ---------------------------------------------------------------------------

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
#include "wires/netlist.h"

using namespace degray;
using namespace degray::arcs;

namespace {

using cases::instance;

const CellFunctions& kitFunctions() {
  static const CellFunctions functions =
      cases::kitFunctions({"inv_1", "nand2_1", "nor2_1", "mux4_1", "xnor3_1", "ebufn_8"});
  return functions;
}

wires::Block block(const std::vector<std::string>& inputs, const std::vector<std::string>& outputs,
                   std::vector<wires::Instance> instances) {
  wires::Block made;
  made.name = "test";
  made.file = "test.v";
  for (const std::string& port : inputs) {
    made.ports.push_back(port);
    made.directions[port] = "input";
  }
  for (const std::string& port : outputs) {
    made.ports.push_back(port);
    made.directions[port] = "output";
  }
  made.instances = std::move(instances);
  return made;
}

// u1 mux4_1 selects a (S0 = s = 0) or b, u2 xnor3_1 takes it with c, and u3 inverts d to z,
// off the path of y.
wires::Block muxXnor() {
  return block({"a", "b", "c", "d", "s"}, {"y", "z"},
               {instance("u1", "mux4_1",
                         {{"A0", "a"}, {"A1", "b"}, {"A2", "VGND"}, {"A3", "VGND"}, {"S0", "s"},
                          {"S1", "VGND"}, {"X", "m"}}),
                instance("u2", "xnor3_1", {{"A", "m"}, {"B", "c"}, {"C", "VGND"}, {"X", "y"}}),
                instance("u3", "inv_1", {{"A", "d"}, {"Y", "z"}})});
}

}  // namespace

// ---------------------------------------------------------------------------
// Block functions
// ---------------------------------------------------------------------------

// y = !(!(a & b) | c), by hand for every assignment.
TEST(BlockFunction, TwoCellsMatchHandTruthTable) {
  const wires::Block made =
      block({"a", "b", "c"}, {"y"},
            {instance("u1", "nand2_1", {{"A", "a"}, {"B", "b"}, {"Y", "n"}}),
             instance("u2", "nor2_1", {{"A", "n"}, {"B", "c"}, {"Y", "y"}})});
  const BlockModel model = blockModel(made, kitFunctions(), {});
  const bool truth[8] = {false, false, false, false, false, false, true, false};  // a b c
  for (int row = 0; row < 8; ++row) {
    const std::map<std::string, bool> values = {
        {"a", (row & 4) != 0}, {"b", (row & 2) != 0}, {"c", (row & 1) != 0}};
    EXPECT_EQ(model.functions.at("y")->evaluate(values), truth[row]) << "row " << row;
  }
  EXPECT_EQ(model.pins.pins.size(), 4u);
  EXPECT_EQ(model.pins.pins.back().direction, "output");
}

TEST(BlockFunction, ConstantsFoldAway) {
  const BlockModel model = blockModel(muxXnor(), kitFunctions(), {});
  for (const std::string& name : model.functions.at("y")->variables())
    EXPECT_TRUE(name == "a" || name == "b" || name == "c" || name == "s") << name;
  EXPECT_EQ(model.functions.at("y")->text().find('0'), std::string::npos)
      << model.functions.at("y")->text();
}

TEST(BlockFunction, LoopIsRefused) {
  const wires::Block made =
      block({"a"}, {"y"},
            {instance("u1", "nand2_1", {{"A", "a"}, {"B", "y"}, {"Y", "n"}}),
             instance("u2", "inv_1", {{"A", "n"}, {"Y", "y"}})});
  try {
    blockModel(made, kitFunctions(), {});
    FAIL() << "a loop was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("combinational loop"), std::string::npos)
        << error.what();
  }
}

TEST(BlockFunction, ThreeStateOutputTakesTheDriversEnable) {
  const wires::Block made =
      block({"a", "e"}, {"z"},
            {instance("u1", "inv_1", {{"A", "a"}, {"Y", "n"}}),
             instance("u2", "ebufn_8", {{"A", "n"}, {"TE_B", "e"}, {"Z", "z"}})});
  const BlockModel model = blockModel(made, kitFunctions(), {});
  EXPECT_EQ(model.three_states.at("z")->text(), "e");
  EXPECT_TRUE(model.functions.at("z")->evaluate({{"a", false}, {"e", false}}));
}

// Second review case S1: the inner receiver of an output reads the gray-box input y_fb.
TEST(BlockFunction, FeedbackReceiverReadsTheFeedbackPin) {
  const wires::Block made =
      block({"a"}, {"y", "q"},
            {instance("u1", "inv_1", {{"A", "a"}, {"Y", "y"}}),
             instance("u2", "inv_1", {{"A", "y"}, {"Y", "q"}})});
  const BlockModel model = blockModel(made, kitFunctions(), {"y"});
  EXPECT_EQ(model.functions.at("q")->variables(), std::set<std::string>{"y_fb"});
  EXPECT_EQ(model.inputs, (std::vector<std::string>{"a", "y_fb"}));
}

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

// a reaches y through u1 when s = 0. b and s are side pins of u1, and c of u2, so every side
// state of b and c stays, while d, off the path, merges away.
TEST(BlockCandidates, MuxAndXnorKeepTheSidePinsOfThePath) {
  const wires::Block made = muxXnor();
  const BlockModel model = blockModel(made, kitFunctions(), {});
  const std::vector<Candidate> candidates =
      blockCandidates(model, made, kitFunctions(), {}, "a", "y", ArcType::Combinational);
  std::set<std::string> rises;
  for (const Candidate& candidate : candidates) {
    EXPECT_FALSE(candidate.side.at("s"));
    if (candidate.input_edge != spice::Edge::Rise) continue;
    rises.insert(std::string(1, '0' + candidate.side.at("b")) + std::to_string(candidate.side.at("c")));
    EXPECT_EQ(candidate.output_edge, candidate.side.at("c") ? spice::Edge::Rise : spice::Edge::Fall);
  }
  EXPECT_EQ(rises, (std::set<std::string>{"00", "01", "10", "11"}));
  EXPECT_EQ(candidates.size(), 8u);
}

TEST(BlockCandidates, InputReachingNoOutputGivesNone) {
  const wires::Block made = muxXnor();
  const BlockModel model = blockModel(made, kitFunctions(), {});
  EXPECT_TRUE(
      blockCandidates(model, made, kitFunctions(), {}, "d", "y", ArcType::Combinational).empty());
  EXPECT_TRUE(blockCandidates(model, made, kitFunctions(), {}, "a", "y", ArcType::Enable).empty());
  EXPECT_EQ(
      blockCandidates(model, made, kitFunctions(), {}, "d", "z", ArcType::Combinational).size(),
      2u);
}

TEST(BlockCandidates, TernaryFollowsTheMovingInput) {
  using T = Ternary;
  const ExpressionPtr expression = Expression::parse("(A&B)|!C");
  EXPECT_EQ(evaluateTernary(*expression, {{"A", T::Unknown}, {"B", T::Zero}, {"C", T::One}}),
            T::Zero);
  EXPECT_EQ(evaluateTernary(*expression, {{"A", T::Unknown}, {"B", T::One}, {"C", T::One}}),
            T::Unknown);
  EXPECT_EQ(evaluateTernary(*expression, {{"A", T::Unknown}, {"B", T::One}, {"C", T::Zero}}),
            T::One);
  EXPECT_EQ(evaluateTernary(*Expression::parse("A^B"), {{"A", T::Unknown}, {"B", T::One}}),
            T::Unknown);
}

// ---------------------------------------------------------------------------
// Pair block
// ---------------------------------------------------------------------------

namespace {

// The CI gray box's block read from its Verilog, X cut at its driver as the promotion cuts it.
// ctest runs each test in a process of its own, so each reads into a folder of its own.
const wires::Block& pairBlock() {
  static const wires::Block read = [] {
    const std::string scratch =
        testing::TempDir() + "pair_block_yosys_" + std::to_string(::getpid());
    return wires::readVerilog("tests/cases/blocks/pair_block/pair_block.v", scratch);
  }();
  return read;
}

const CellFunctions& pairFunctions() {
  static const CellFunctions functions = cases::kitFunctions({"a2bb2o_2", "ebufn_8"});
  return functions;
}

}  // namespace

// X = (!A & !B) | C by hand for every assignment, since B2 is tied high; Z follows X_fb while
// OE_B is low.
TEST(PairBlock, FunctionStringsMatchHandTruthTable) {
  const BlockModel model = blockModel(pairBlock(), pairFunctions(), {"X"});
  EXPECT_EQ(model.inputs, (std::vector<std::string>{"A", "B", "C", "OE_B", "X_fb"}));
  EXPECT_EQ(model.outputs, (std::vector<std::string>{"X", "Z"}));

  const bool truth[8] = {true, true, false, true, false, true, false, true};  // A B C
  const ExpressionPtr x = Expression::parse(model.functions.at("X")->text());
  for (int row = 0; row < 8; ++row) {
    const std::map<std::string, bool> values = {
        {"A", (row & 4) != 0}, {"B", (row & 2) != 0}, {"C", (row & 1) != 0}};
    EXPECT_EQ(x->evaluate(values), truth[row]) << "row " << row << ": " << x->text();
  }

  const ExpressionPtr z = Expression::parse(model.functions.at("Z")->text());
  EXPECT_EQ(z->variables(), std::set<std::string>{"X_fb"});
  EXPECT_TRUE(z->evaluate({{"X_fb", true}}));
  EXPECT_FALSE(z->evaluate({{"X_fb", false}}));
  EXPECT_EQ(model.three_states.at("Z")->text(), "OE_B");
  EXPECT_EQ(model.three_states.count("X"), 0u);
}

// X_fb feeds the buffer alone: Z depends on it and X does not, and the cells that read it read
// OE_B beside it.
TEST(PairBlock, FeedbackPinFeedsOnlyTheBuffer) {
  const wires::Block& made = pairBlock();
  const BlockModel model = blockModel(made, pairFunctions(), {"X"});
  EXPECT_EQ(model.functions.at("X")->variables().count("X_fb"), 0u);
  EXPECT_EQ(pinNeighbours(model, made, pairFunctions(), {"X"}, "X_fb"),
            std::vector<std::string>{"OE_B"});
  std::vector<std::string> readers;
  for (const wires::Instance& instance : made.instances)
    for (const auto& [pin, net] : instance.pins)
      if (net == "X" && pin != "X") readers.push_back(instance.name + "." + pin);
  EXPECT_EQ(readers, std::vector<std::string>{"u2.A"});
  EXPECT_TRUE(blockCandidates(model, made, pairFunctions(), {"X"}, "X_fb", "X",
                              ArcType::Combinational)
                  .empty());
}

TEST(PairBlock, NeighboursAreThePinsOfTheSameCells) {
  const wires::Block& made = pairBlock();
  const BlockModel model = blockModel(made, pairFunctions(), {"X"});
  EXPECT_EQ(pinNeighbours(model, made, pairFunctions(), {"X"}, "A"),
            (std::vector<std::string>{"B", "C"}));
  EXPECT_EQ(pinNeighbours(model, made, pairFunctions(), {"X"}, "OE_B"),
            std::vector<std::string>{"X_fb"});
  EXPECT_EQ(pinNeighbours(model, made, pairFunctions(), {"X"}, "Z"),
            (std::vector<std::string>{"OE_B", "X_fb"}));
  EXPECT_EQ(pinNeighbours(model, made, pairFunctions(), {"X"}, "X"),
            (std::vector<std::string>{"A", "B", "C"}));
}

// A falling and B falling both end with u1 at A1_N = A2_N = B1 = 0, one driver state; C rising
// with A = 1 ends in another.
TEST(PairBlock, DriverStateIsTheDriversPinsAfterTheEdge) {
  const wires::Block& made = pairBlock();
  const BlockModel model = blockModel(made, pairFunctions(), {"X"});
  auto first = [&](const std::string& input, spice::Edge edge, bool c) {
    for (const Candidate& candidate :
         blockCandidates(model, made, pairFunctions(), {"X"}, input, "X", ArcType::Combinational))
      if (candidate.input_edge == edge && (input == "C" || candidate.side.at("C") == c))
        return candidate;
    throw std::runtime_error("no candidate of " + input);
  };
  const Candidate a = first("A", spice::Edge::Fall, false);
  const Candidate b = first("B", spice::Edge::Fall, false);
  EXPECT_EQ(driverState(made, pairFunctions(), {"X"}, a),
            driverState(made, pairFunctions(), {"X"}, b));
  EXPECT_EQ(driverState(made, pairFunctions(), {"X"}, a), "u1 rise A1_N=0 A2_N=0 B1=0 B2=1");
  const Candidate c = first("C", spice::Edge::Rise, false);
  EXPECT_NE(driverState(made, pairFunctions(), {"X"}, c),
            driverState(made, pairFunctions(), {"X"}, a));
  EXPECT_EQ(driverState(made, pairFunctions(), {"X"}, c).rfind("u1 rise", 0), 0u);
}
