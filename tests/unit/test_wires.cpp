// ---------------------------------------------------------------------------
// test_wires.cpp     RC networks, the cut, writers and read-back checks
// ---------------------------------------------------------------------------

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "magic_extract.h"
#include "wires/cut.h"
#include "wires/network.h"
#include "wires/readback.h"
#include "wires/tech.h"
#include "wires/writer.h"

namespace fs = std::filesystem;
using namespace degray::wires;

namespace {

const std::string cases = std::string(DEGRAY_SOURCE_DIR) + "/tests/cases/";

const Tech& kitTech() {
  static const Tech tech = readTech(techFile("sky130hd"));
  return tech;
}

std::string scratch(const std::string& name) {
  const fs::path folder = fs::temp_directory_path() / ("degray_wires_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

std::string read(const std::string& file) {
  std::ifstream in(file);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write(const std::string& file, const std::string& text) {
  std::ofstream out(file);
  out << text;
}

// ---------------------------------------------------------------------------
// Small blocks built in code
// ---------------------------------------------------------------------------

Instance instance(const std::string& name, const std::string& cell,
                  std::map<std::string, std::string> pins) {
  Instance made;
  made.name = name;
  made.cell = cell;
  made.pins = std::move(pins);
  return made;
}

WireRecord wire(const std::string& net, const std::string& layer, double x0, double y0, double x1,
                double y1, double width, int line) {
  WireRecord made;
  made.net = net;
  made.layer = kitTech().layer(layer).name;
  made.x0 = x0;
  made.y0 = y0;
  made.x1 = x1;
  made.y1 = y1;
  made.width = width;
  made.line = line;
  return made;
}

PinRecord pin(const std::string& instance, const std::string& name, const std::string& layer,
              double x, double y, int line) {
  return {instance, name, kitTech().layer(layer).name, x, y, line};
}

PortRecord port(const std::string& logical, const std::string& physical,
                const std::string& direction, const std::string& layer, double x, double y,
                int line) {
  return {logical, physical, direction, kitTech().layer(layer).name, x, y, line};
}

const CellPins cell_pins = {
    {"sky130_fd_sc_hd__inv_1", {{"A", "input"}, {"Y", "output"}}},
    {"sky130_fd_sc_hd__nand2_1", {{"A", "input"}, {"B", "input"}, {"Y", "output"}}}};

// One net n from port n_W at x = 0 to the pin of u1 at x = 10, on LAYER.
struct Segment {
  Block block;
  Wiring wiring;
};

Segment segment(const std::string& layer, double width) {
  Segment made;
  made.block.name = "segment";
  made.block.ports = {"n"};
  made.block.directions = {{"n", "input"}};
  made.block.instances = {instance("u1", "sky130_fd_sc_hd__inv_1", {{"A", "n"}, {"Y", "m"}})};
  made.wiring.file = "segment.wires";
  made.wiring.outline = {0, 0, 20, 20, 1};
  made.wiring.ports = {port("n", "n_W", "input", layer, 0, 5, 2)};
  made.wiring.pins = {pin("u1", "A", layer, 10, 5, 3)};
  made.wiring.wires = {wire("n", layer, 0, 5, 10, 5, width, 4)};
  return made;
}

double netResistance(const Network& network, const std::string& net) {
  double total = 0;
  for (const Resistor& resistor : network.resistors)
    if (network.nodes[resistor.first].net == net) total += resistor.ohm;
  return total;
}

double netGround(const Network& network, const std::string& net) {
  double total = 0;
  for (const GroundCapacitor& capacitor : network.ground)
    if (network.nodes[capacitor.node].net == net) total += capacitor.farad;
  return total;
}

}  // namespace

// ---------------------------------------------------------------------------
// Hand calculations
// ---------------------------------------------------------------------------

// A 10 um segment on each layer, one section. By hand from the tech file's nominal values:
// R = sheet x L / W and C = area x L x W + perimeter x 2 (L + W).
TEST(Network, SegmentOnEachLayerMatchesHandCalculation) {
  struct Expected {
    const char* layer;
    double width;      // um
    double ohm;
    double attofarad;
  };
  const Expected expected[] = {
      {"li",   0.17, 752.941176, 890.7210},    // 12.8 ohm/sq, 36.99 aF/um2, 40.70 aF/um
      {"met1", 0.14, 8.928571,   858.8516},    // 0.125, 25.78, 40.57
      {"met2", 0.14, 8.928571,   790.2728},    // 0.125, 17.5, 37.76
      {"met3", 0.30, 1.566667,   881.5040},    // 0.047, 12.37, 40.99
      {"met4", 0.30, 1.566667,   780.8680},    // 0.047, 8.42, 36.68
      {"met5", 1.60, 0.181250,   1002.4400}};  // 0.029, 6.32, 38.85
  for (const Expected& row : expected) {
    const Segment made = segment(row.layer, row.width);
    const Network network = buildNetwork(made.block, made.wiring, kitTech());
    EXPECT_NEAR(netResistance(network, "n"), row.ohm, row.ohm * 1e-6) << row.layer;
    EXPECT_NEAR(netGround(network, "n") * 1e18, row.attofarad, 1e-3) << row.layer;
  }
}

// 25 um of met2 becomes three equal sections of 8.33 um, each named NET:N.
TEST(Network, LongWireSplitsIntoNamedSections) {
  Segment made = segment("met2", 0.14);
  made.wiring.pins[0].x  = 25;
  made.wiring.wires[0].x1 = 25;
  made.wiring.outline.x1 = 30;
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  ASSERT_EQ(network.resistors.size(), 3u);
  for (const Resistor& resistor : network.resistors) {
    EXPECT_EQ(resistor.line, 4);
    EXPECT_NEAR(resistor.ohm, 0.125 * 25.0 / 3 / 0.14, 1e-9);
  }
  EXPECT_EQ(network.nodes[network.port_nodes.at("n_W")].name, "n_W");
  for (int index : network.net_nodes.at("n")) {
    const std::string& name = network.nodes[index].name;
    EXPECT_TRUE(name == "n_W" || std::regex_match(name, std::regex("n:[0-9]+"))) << name;
  }
}

// Two met2 wires 10 um long, 0.5 um apart: 50 aF x 10 / (0.5 + 0.3) = 625 aF.
TEST(Network, SidewallCouplingMatchesHandCalculation) {
  Segment made = segment("met2", 0.14);
  made.block.instances = {
      instance("u1", "sky130_fd_sc_hd__nand2_1", {{"A", "n"}, {"B", "k"}, {"Y", "m"}})};
  made.wiring.pins.push_back(pin("u1", "B", "met2", 10, 5.64, 5));
  made.wiring.wires.push_back(wire("k", "met2", 0, 5.64, 10, 5.64, 0.14, 6));
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  double coupling = 0;
  for (const Coupling& pair : network.couplings) coupling += pair.farad;
  EXPECT_NEAR(coupling * 1e18, 625.0, 1e-6);
}

namespace {

// Nets a and b on LAYER, LENGTH long and WIDTH wide, SPACING apart between their shapes.
Segment twoWires(const std::string& layer, double length, double width, double spacing,
                 bool middle = false) {
  Segment made;
  made.block.name = "pair";
  made.block.instances = {
      instance("u1", "sky130_fd_sc_hd__nand2_1", {{"A", "a"}, {"B", "b"}, {"Y", "m"}})};
  made.wiring.file = "pair.wires";
  made.wiring.outline = {0, 0, length, 20, 1};
  const double pitch = width + spacing;
  const double far = middle ? 2 * pitch : pitch;
  made.wiring.pins = {pin("u1", "A", layer, length, 1, 2), pin("u1", "B", layer, length, 1 + far, 3)};
  made.wiring.wires = {wire("a", layer, 0, 1, length, 1, width, 4),
                       wire("b", layer, 0, 1 + far, length, 1 + far, width, 5)};
  if (middle) {
    made.block.instances.push_back(
        instance("u2", "sky130_fd_sc_hd__inv_1", {{"A", "c"}, {"Y", "q"}}));
    made.wiring.pins.push_back(pin("u2", "A", layer, length, 1 + pitch, 6));
    made.wiring.wires.push_back(wire("c", layer, 0, 1 + pitch, length, 1 + pitch, width, 7));
  }
  return made;
}

double coupling(const Network& network, const std::string& first, const std::string& second) {
  double total = 0;
  for (const Coupling& pair : network.couplings) {
    const std::string& a = network.nodes[pair.first].net;
    const std::string& b = network.nodes[pair.second].net;
    if ((a == first && b == second) || (a == second && b == first)) total += pair.farad;
  }
  return total;
}

}  // namespace

// Magic's own extraction of the same two wires, ground and coupling within 2 %.
TEST(Network, TwoWiresAgreeWithMagic) {
  struct Geometry {
    const char* layer;
    double length, width, spacing;
  };
  for (const Geometry& geometry : {Geometry{"met2", 100, 0.14, 0.5}, Geometry{"met2", 100, 0.14, 2.0},
                                   Geometry{"met1", 60, 0.14, 0.3}}) {
    const Segment made =
        twoWires(geometry.layer, geometry.length, geometry.width, geometry.spacing);
    const Network network = buildNetwork(made.block, made.wiring, kitTech());
    const degray::test::MagicTwoWires magic =
        degray::test::magicTwoWires(geometry.layer, geometry.length, geometry.width, geometry.spacing);
    const std::string label = std::string(geometry.layer) + " at " +
                              std::to_string(geometry.spacing) + " um";
    std::printf("%s: ground %.4f fF (Magic %.4f fF), coupling %.4f fF (Magic %.4f fF)\n",
                label.c_str(), netGround(network, "a") * 1e15, magic.ground_a * 1e15,
                coupling(network, "a", "b") * 1e15, magic.coupling * 1e15);
    EXPECT_NEAR(netGround(network, "a"), magic.ground_a, 0.02 * magic.ground_a) << label;
    EXPECT_NEAR(netGround(network, "b"), magic.ground_b, 0.02 * magic.ground_b) << label;
    EXPECT_NEAR(coupling(network, "a", "b"), magic.coupling, 0.02 * magic.coupling) << label;
  }
}

// A wire between two others shields them from each other, as in Magic's extraction.
TEST(Network, MiddleWireShieldsTheOuterPair) {
  const Segment made = twoWires("met2", 100, 0.14, 0.86, true);
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  EXPECT_EQ(coupling(network, "a", "b"), 0.0);
  EXPECT_NEAR(coupling(network, "a", "c") * 1e15, 50.0 * 100 / (0.86 + 0.3) / 1000, 1e-9);
}

// A met1 wire crossing a met2 wire, both 0.14 um wide: 133.86 aF/um2 x 0.0196 um2 = 2.6237 aF.
TEST(Network, OverlapCouplingMatchesHandCalculation) {
  Segment made = segment("met2", 0.14);
  made.block.instances = {
      instance("u1", "sky130_fd_sc_hd__nand2_1", {{"A", "n"}, {"B", "k"}, {"Y", "m"}})};
  made.wiring.pins.push_back(pin("u1", "B", "met1", 5, 10, 5));
  made.wiring.wires.push_back(wire("k", "met1", 5, 0, 5, 10, 0.14, 6));
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  ASSERT_EQ(network.couplings.size(), 1u);
  EXPECT_NEAR(network.couplings[0].farad * 1e18, 2.623656, 1e-6);
}

// via1 is 4.5 ohm for one cut, so two cuts give 2.25 ohm.
TEST(Network, ViaIsCutResistanceOverCount) {
  Segment made = segment("met2", 0.14);
  made.wiring.pins[0].layer = kitTech().layer("met1").name;
  ViaRecord via;
  via.net   = "n";
  via.cut   = kitTech().cut("via1").name;
  via.x     = 10;
  via.y     = 5;
  via.count = 2;
  via.line  = 7;
  made.wiring.vias.push_back(via);
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  ASSERT_EQ(network.resistors.size(), 2u);
  EXPECT_EQ(network.resistors[1].section, 0);
  EXPECT_NEAR(network.resistors[1].ohm, 2.25, 1e-9);
}

// ---------------------------------------------------------------------------
// Wiring faults found by the network
// ---------------------------------------------------------------------------

TEST(Network, PortWithNoPathToPinsIsRefused) {
  Segment made = segment("met2", 0.14);
  made.wiring.wires[0].x1 = 6;
  made.wiring.wires.push_back(wire("n", "met2", 8, 5, 10, 5, 0.14, 5));
  try {
    buildNetwork(made.block, made.wiring, kitTech());
    FAIL() << "a broken net was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("segment.wires:3:"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("no path"), std::string::npos) << error.what();
  }
}

TEST(Network, ShapesOfTwoNetsTouchingAreRefused) {
  Segment made = segment("met2", 0.14);
  made.block.instances = {
      instance("u1", "sky130_fd_sc_hd__nand2_1", {{"A", "n"}, {"B", "k"}, {"Y", "m"}})};
  made.wiring.pins.push_back(pin("u1", "B", "met2", 10, 5.14, 5));
  made.wiring.wires.push_back(wire("k", "met2", 0, 5.14, 10, 5.14, 0.14, 6));
  EXPECT_THROW(buildNetwork(made.block, made.wiring, kitTech()), std::runtime_error);
}

TEST(Network, PinOffItsWireIsRefused) {
  Segment made = segment("met2", 0.14);
  made.wiring.pins[0].y = 6;
  try {
    buildNetwork(made.block, made.wiring, kitTech());
    FAIL() << "a pin off its wire was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("segment.wires:3:"), std::string::npos) << error.what();
  }
}

// ---------------------------------------------------------------------------
// Boundary node on small trees
// ---------------------------------------------------------------------------

namespace {

// A chain 0 - 1 - 2 - 3 - 4.
std::map<int, std::vector<int>> chain() {
  return {{0, {1}}, {1, {0, 2}}, {2, {1, 3}}, {3, {2, 4}}, {4, {3}}};
}

}  // namespace

TEST(Cut, DisjointSubtreesGiveThePinNodeNearestThePorts) {
  EXPECT_EQ(boundaryNode(chain(), {0, 1}, {3, 4}), 1);
  EXPECT_EQ(boundaryNode(chain(), {3, 4}, {0, 1}), 3);
}

TEST(Cut, OneSharedNodeIsTheBoundary) {
  EXPECT_EQ(boundaryNode(chain(), {0, 2}, {2, 4}), 2);
  EXPECT_EQ(boundaryNode(chain(), {2, 4}, {0, 2}), 2);
}

TEST(Cut, OneSinkOnTheTrunkIsTheBoundary) {
  EXPECT_EQ(boundaryNode(chain(), {2}, {0, 4}), 2);
}

TEST(Cut, TwoSharedNodesHaveNoBoundary) {
  EXPECT_EQ(boundaryNode(chain(), {0, 3}, {1, 4}), -1);
  EXPECT_EQ(boundaryNode(chain(), {1, 4}, {0, 3}), -1);
}

// ---------------------------------------------------------------------------
// The cut on wired blocks
// ---------------------------------------------------------------------------

namespace {

// Output Y of u1 runs on met2 from x = 10 to port Y_E at x = 40, with branches at x = 20 and
// x = 30 down to u2 and u3 when they are asked for.
Segment feedback(bool second_receiver) {
  Segment made;
  made.block.name = "feedback";
  made.block.ports = {"a", "Y"};
  made.block.directions = {{"a", "input"}, {"Y", "output"}};
  made.block.instances = {instance("u1", "sky130_fd_sc_hd__inv_1", {{"A", "a"}, {"Y", "Y"}}),
                          instance("u2", "sky130_fd_sc_hd__inv_1", {{"A", "Y"}, {"Y", "q"}})};
  made.wiring.file = "feedback.wires";
  made.wiring.outline = {0, 0, 40, 10, 1};
  made.wiring.ports = {port("a", "a", "input", "met2", 0, 8, 2),
                       port("Y", "Y_E", "output", "met2", 40, 5, 3)};
  made.wiring.pins = {pin("u1", "A", "met2", 5, 8, 4), pin("u1", "Y", "met2", 10, 5, 5),
                      pin("u2", "A", "met2", 20, 2, 6)};
  made.wiring.wires = {wire("a", "met2", 0, 8, 5, 8, 0.14, 7),
                       wire("Y", "met2", 10, 5, 40, 5, 0.14, 8),
                       wire("Y", "met2", 20, 5, 20, 2, 0.14, 9)};
  if (second_receiver) {
    made.block.instances.push_back(
        instance("u3", "sky130_fd_sc_hd__inv_1", {{"A", "Y"}, {"Y", "r"}}));
    made.wiring.pins.push_back(pin("u3", "A", "met2", 30, 2, 10));
    made.wiring.wires.push_back(wire("Y", "met2", 30, 5, 30, 2, 0.14, 11));
  }
  return made;
}

}  // namespace

// Second review case S1: the output is cut at its driver and its inner receiver gets Y_fb.
TEST(Cut, OutputThatFeedsAnInnerCellGetsAFeedbackPin) {
  const Segment made = feedback(false);
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  const Partition partition = cutPorts(made.block, made.wiring, network, cell_pins);
  EXPECT_EQ(partition.pin("Y").node, network.pin_nodes.at("u1/Y"));
  EXPECT_EQ(partition.pin("Y_fb").node, network.pin_nodes.at("u2/A"));
  EXPECT_EQ(partition.pin("Y_fb").direction, "input");
  for (std::size_t index = 0; index < network.resistors.size(); ++index) {
    if (network.nodes[network.resistors[index].first].net != "Y") continue;
    EXPECT_TRUE(partition.promoted[index]) << "line " << network.resistors[index].line;
  }
}

TEST(Cut, OutputWithTwoDriversIsRefused) {
  Segment made = feedback(false);
  made.block.instances[1] = instance("u2", "sky130_fd_sc_hd__inv_1", {{"A", "a"}, {"Y", "Y"}});
  made.wiring.pins[2] = pin("u2", "Y", "met2", 20, 2, 6);
  made.wiring.pins.push_back(pin("u2", "A", "met2", 3, 8, 10));
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  try {
    cutPorts(made.block, made.wiring, network, cell_pins);
    FAIL() << "an output with two drivers was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("output port Y has 2 drivers"), std::string::npos)
        << error.what();
  }
}

// The input a's pin lies on its port's own point, so the gray box's pin would be the port.
TEST(Cut, BoundaryOnAPhysicalPortIsRefused) {
  Segment made = feedback(false);
  made.wiring.pins[0].x = 0;
  made.wiring.wires[0].x1 = 5;
  try {
    const Network network = buildNetwork(made.block, made.wiring, kitTech());
    cutPorts(made.block, made.wiring, network, cell_pins);
    FAIL() << "a boundary on a physical port was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("net a"), std::string::npos) << error.what();
  }
}

TEST(Cut, InnerReceiversBranchingTwiceAreRefused) {
  const Segment made = feedback(true);
  const Network network = buildNetwork(made.block, made.wiring, kitTech());
  try {
    cutPorts(made.block, made.wiring, network, cell_pins);
    FAIL() << "two branches of inner receivers were accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("net Y"), std::string::npos) << error.what();
  }
}

TEST(Cut, FeedthroughTappedTwiceIsRefusedNamingItsNet) {
  const std::string folder = scratch("feedthrough");
  const std::string command = std::string(DEGRAY_BINARY) + " block --block " + cases +
                              "blocks/feedthrough --build " + folder + " > " + folder +
                              "/out.txt 2>&1";
  const int status = std::system(command.c_str());
  const std::string output = read(folder + "/out.txt");
  EXPECT_NE(status, 0);
  EXPECT_NE(output.find("net IN: its pin and port subtrees share more than one node"),
            std::string::npos)
      << output;
}

// ---------------------------------------------------------------------------
// Read-back checks
// ---------------------------------------------------------------------------

namespace {

// The hand-made pair, copied so that a test may break one file.
WrittenBlock pair(const std::string& name) {
  const std::string folder = scratch(name);
  for (const char* file : {"pair.sp", "pair_flat.sp", "pair.spef"})
    fs::copy_file(cases + "readback/" + file, folder + "/" + file);
  WrittenBlock block;
  block.name = "pair";
  block.core = folder + "/pair.sp";
  block.flat = folder + "/pair_flat.sp";
  block.spef = folder + "/pair.spef";
  block.physical = {{"A_W", "A"}, {"Y_E", "Y"}};
  block.records  = {10, 20, 21};
  return block;
}

void replace(const std::string& file, const std::string& from, const std::string& to) {
  std::string text = read(file);
  const std::size_t at = text.find(from);
  ASSERT_NE(at, std::string::npos) << from;
  text.replace(at, from.size(), to);
  write(file, text);
}

}  // namespace

TEST(Readback, HandMadePairPassesEveryCheck) {
  const WrittenBlock block = pair("good");
  EXPECT_TRUE(checkLedger(block).passed());
  const CheckResult charge = checkCharge(block);
  EXPECT_TRUE(charge.passed());
  ASSERT_EQ(charge.rows.size(), 3u);
  EXPECT_NEAR(charge.rows[0].written * 1e15, 3.4, 1e-9);   // A
  const CheckResult path = checkPath(block);
  EXPECT_TRUE(path.passed());
  EXPECT_NEAR(path.rows[1].written, 24.5, 1e-9);            // Y_E, 20 + 4.5 ohm
}

TEST(Readback, WireInBothFilesFailsTheLedger) {
  const WrittenBlock block = pair("ledger");
  replace(block.core, "RW10_2 A A:2 5.0\n", "RW10_2 A A:2 5.0\nRW10_1 A A:9 5.0\n");
  const CheckResult ledger = checkLedger(block);
  ASSERT_FALSE(ledger.passed());
  EXPECT_NE(ledger.faults[0].find("RW10_1 appears 2 times"), std::string::npos)
      << ledger.faults[0];
}

TEST(Readback, WireInNeitherFileFailsTheLedger) {
  const WrittenBlock block = pair("ledger_lost");
  replace(block.spef, "20001 Y:2 Y_E 20.0\n", "");
  EXPECT_FALSE(checkLedger(block).passed());
}

// A wire that foliation lost is missing from all three files, so the wiring's lines are the
// ledger's reference.
TEST(Readback, WireMissingFromEveryFileFailsTheLedger) {
  WrittenBlock block = pair("ledger_dropped");
  block.records.insert(30);
  const CheckResult ledger = checkLedger(block);
  ASSERT_FALSE(ledger.passed());
  EXPECT_NE(ledger.faults[0].find("wiring line 30"), std::string::npos) << ledger.faults[0];
}

TEST(Readback, ChargeOffBy002FemtofaradFails) {
  const WrittenBlock block = pair("charge");
  replace(block.core, "CG1 A:2 VGND 1f", "CG1 A:2 VGND 1.02f");
  const CheckResult charge = checkCharge(block);
  ASSERT_FALSE(charge.passed());
  EXPECT_NE(charge.faults[0].find("net A"), std::string::npos) << charge.faults[0];
}

TEST(Readback, ChargeOffBy0009FemtofaradPasses) {
  const WrittenBlock block = pair("charge_near");
  replace(block.core, "CG1 A:2 VGND 1f", "CG1 A:2 VGND 1.009f");
  EXPECT_TRUE(checkCharge(block).passed());
}

TEST(Readback, ChargeOffInTheFlatNetlistFailsToo) {
  const WrittenBlock block = pair("charge_flat");
  replace(block.flat, "CG7 n VGND 0.2f", "CG7 n VGND 0.22f");
  EXPECT_FALSE(checkCharge(block).passed());
}

TEST(Readback, PathOffByTwoPercentFails) {
  const WrittenBlock block = pair("path");
  replace(block.spef, "10001 A_W core:A 5.0", "10001 A_W core:A 5.1");
  const CheckResult path = checkPath(block);
  ASSERT_FALSE(path.passed());
  EXPECT_NE(path.faults[0].find("port A_W"), std::string::npos) << path.faults[0];
}

TEST(Readback, PathOffByPointNinePercentPasses) {
  const WrittenBlock block = pair("path_near");
  replace(block.spef, "10001 A_W core:A 5.0", "10001 A_W core:A 5.045");
  EXPECT_TRUE(checkPath(block).passed());
}

// The promotion fault of architecture section 6: every physical port joined at the pin.
TEST(Readback, PortShortedToItsPinFailsThePath) {
  const WrittenBlock block = pair("path_short");
  replace(block.spef, "10001 A_W core:A 5.0", "10001 A_W core:A 0.001");
  EXPECT_FALSE(checkPath(block).passed());
}

TEST(Readback, MissingFileThrows) {
  WrittenBlock block = pair("missing");
  fs::remove(block.spef);
  EXPECT_THROW(checkLedger(block), std::runtime_error);
  EXPECT_THROW(checkCharge(block), std::runtime_error);
  EXPECT_THROW(checkPath(block), std::runtime_error);
}

TEST(Readback, GarbledLinesThrowWithFileAndLine) {
  const WrittenBlock spef = pair("garbled_spef");
  replace(spef.spef, "2 core:A 0.5", "2 core:A 0.5 0.7 0.9");
  try {
    checkCharge(spef);
    FAIL() << "a garbled *CAP entry was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("pair.spef:"), std::string::npos) << error.what();
  }
  const WrittenBlock core = pair("garbled_core");
  replace(core.core, "CG3 n VGND 0.2f", "L1 n VGND 1n");
  EXPECT_THROW(checkCharge(core), std::runtime_error);
  const WrittenBlock value = pair("garbled_value");
  replace(value.flat, "CG7 n VGND 0.2f", "CG7 n VGND 0.2q");
  EXPECT_THROW(checkCharge(value), std::runtime_error);
}

// Two 10 ohm resistors in parallel, then 5 ohm in series: 10 ohm by hand.
TEST(Readback, EffectiveResistanceMatchesHandCalculation) {
  const std::vector<ResistorElement> resistors = {
      {"a", "b", 10}, {"a", "b", 10}, {"b", "c", 5}, {"c", "d", 7}};
  EXPECT_NEAR(effectiveResistance(resistors, "a", "c"), 10.0, 1e-9);
  EXPECT_NEAR(effectiveResistance(resistors, "c", "a"), 10.0, 1e-9);
  EXPECT_THROW(effectiveResistance(resistors, "a", "z"), std::runtime_error);
}

// ---------------------------------------------------------------------------
// Written files of the CI block
// ---------------------------------------------------------------------------

TEST(Writer, CiBlockFilesPassTheReadbackChecks) {
  const std::string folder = scratch("ci_block");
  const std::string command = std::string(DEGRAY_BINARY) + " block --block " + cases +
                              "blocks/ci_block --build " + folder + " > " + folder +
                              "/out.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << read(folder + "/out.txt");
  const std::string blocks = folder + "/tt_025C_1v80/blocks/";
  const std::string spef = read(blocks + "ci_block.spef");

  // Inner nodes as NET:N only, since OpenSTA 3.1.0 drops other forms
  std::istringstream lines(spef);
  std::string line, section;
  while (std::getline(lines, line)) {
    if (line.rfind("*", 0) == 0) {
      section = line;
      continue;
    }
    if (section != "*RES" || line.empty()) continue;
    std::istringstream fields(line);
    std::string id, first, second;
    fields >> id >> first >> second;
    for (const std::string& node : {first, second})
      EXPECT_TRUE(std::regex_match(node, std::regex("[A-Za-z_0-9]+(:[0-9]+)?|core:[A-Za-z_0-9]+")))
          << node;
  }
  EXPECT_NE(read(blocks + "ci_block.sp").find(".subckt ci_block "), std::string::npos);
  EXPECT_NE(read(blocks + "ci_block_flat.sp").find(".subckt ci_block_flat "), std::string::npos);
}

// The promotion report's figures by hand for tests/cases/wires/one_wire: A is 20 um of met2,
// 0.125 x 20 / 0.14 = 17.857 ohm, and faces Y over 10 um at 0.5 um. Its ground capacitance is
// 17.5 x 20 x 0.14 + 37.76 x (20 + 10 + 10 x 0.1103) + 2 x 37.76 x 0.14 = 1234.0 aF, with
// (2 / pi) atan(0.35 x 0.5) = 0.1103. Y is 30 um, 26.786 ohm and 2013.7 aF. The pair couples by
// 50 x 10 / (0.5 + 0.3) = 625 aF.
TEST(Writer, PromotionReportMatchesHandCalculation) {
  const std::string folder = scratch("one_wire");
  const std::string command = std::string(DEGRAY_BINARY) + " block --block " + cases +
                              "wires/one_wire --build " + folder + " > " + folder +
                              "/out.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << read(folder + "/out.txt");
  const std::string report = read(folder + "/tt_025C_1v80/blocks/one_wire.promotion.md");

  // Port net rows: net, boundary, promoted, kept, split, R, ground C, coupling C
  std::map<std::string, std::vector<double>> rows;
  std::istringstream lines(report);
  std::string line;
  const std::regex port_row(
      R"(\| (A|Y) \| [^|]+ \| [^|]+ \| [^|]+ \| [^|]+ \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|)");
  const std::regex path_row(R"(\| (A|Y) \| ([0-9.]+) \| ([0-9.]+) \|)");
  std::map<std::string, double> paths;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (std::regex_match(line, match, port_row))
      rows[match[1]] = {std::stod(match[2]), std::stod(match[3]), std::stod(match[4])};
    else if (std::regex_match(line, match, path_row))
      paths[match[1]] = std::stod(match[2]);
  }
  ASSERT_EQ(rows.size(), 2u) << report;
  EXPECT_NEAR(rows["A"][0], 17.857, 0.01);
  EXPECT_NEAR(rows["A"][1], 1.2340, 0.001);
  EXPECT_NEAR(rows["A"][2], 0.625, 0.001);
  EXPECT_NEAR(rows["Y"][0], 26.786, 0.01);
  EXPECT_NEAR(rows["Y"][1], 2.0137, 0.001);
  EXPECT_NEAR(rows["Y"][2], 0.625, 0.001);
  EXPECT_NEAR(paths["A"], 17.857, 0.001);
  EXPECT_NEAR(paths["Y"], 26.786, 0.001);
  EXPECT_NE(report.find("| A | Y | SPEF coupling | 0.625 |"), std::string::npos) << report;
}

// ---------------------------------------------------------------------------
// Files of a context
// ---------------------------------------------------------------------------

// typical.sdc drives A_W and leaves A_E open, far_load.sdc the reverse. The open port is neither a
// port of the context's harness nor a *P of its SPEF, but an inner node NET:number of the same
// net, so the net keeps its whole capacitance.
TEST(ContextFiles, OpenInputIsAnInnerNodeOfItsNet) {
  const std::string folder = scratch("context_files");
  const std::string command = std::string(DEGRAY_BINARY) + " block --block " + cases +
                              "blocks/pair_block --build " + folder + " > " + folder +
                              "/out.txt 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << read(folder + "/out.txt");
  const std::string blocks = folder + "/tt_025C_1v80/blocks/pair_block";

  const std::string typical = read(blocks + ".typical_harness.v");
  EXPECT_NE(typical.find("module pair_block_harness (A_W, B, C, OE_B, X, Z_W, Z_E);"),
            std::string::npos)
      << typical;
  EXPECT_EQ(typical.find("A_E"), std::string::npos) << typical;
  const std::string far = read(blocks + ".far_load_harness.v");
  EXPECT_NE(far.find("assign A = A_E;"), std::string::npos) << far;
  EXPECT_EQ(far.find("A_W"), std::string::npos) << far;

  auto totalOfA = [](const std::string& spef) {
    const std::size_t at = spef.find("*D_NET A ");
    return at == std::string::npos ? std::string() : spef.substr(at, spef.find('\n', at) - at);
  };
  const std::string base = read(blocks + ".spef");
  const std::string open = read(blocks + ".typical.spef");
  ASSERT_FALSE(totalOfA(base).empty());
  EXPECT_EQ(totalOfA(open), totalOfA(base));
  EXPECT_NE(base.find("*P A_E I"), std::string::npos);
  EXPECT_EQ(open.find("A_E"), std::string::npos);
  EXPECT_NE(open.find("*P A_W I"), std::string::npos);
  EXPECT_EQ(std::count(open.begin(), open.end(), '\n'), std::count(base.begin(), base.end(), '\n') - 1);
}
