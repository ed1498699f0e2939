// ---------------------------------------------------------------------------
// test_readers.cpp     wiring, Verilog and context readers of a block
// ---------------------------------------------------------------------------

#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect_failure.h"

#include "wires/context.h"
#include "wires/netlist.h"
#include "wires/tech.h"
#include "wires/wiring.h"

namespace fs = std::filesystem;
using namespace degray::wires;

namespace {

const std::string cases = std::string(DEGRAY_SOURCE_DIR) + "/tests/cases/wires/";

using degray::test::expectFailure;

// ---------------------------------------------------------------------------
// Inputs
// ---------------------------------------------------------------------------

// Three layers and two cuts under the Magic tech file's type names and aliases, so that the
// readers need no kit.
Tech smallTech() {
  Tech tech;
  tech.file = "small.tech";
  tech.style = "ngspice";
  for (const char* name : {"locali", "metal1", "metal2"}) {
    Layer layer;
    layer.name = name;
    layer.plane = name;
    tech.layers[name] = layer;
  }
  Cut viali;
  viali.name = "viali";
  viali.bottom = "locali";
  viali.top = "metal1";
  tech.cuts["viali"] = viali;
  Cut via1;
  via1.name = "via1";
  via1.bottom = "metal1";
  via1.top = "metal2";
  tech.cuts["via1"] = via1;

  tech.names = {
    {"locali", "locali"}, {"li", "locali"},
    {"metal1", "metal1"}, {"met1", "metal1"}, {"m1", "metal1"},
    {"metal2", "metal2"}, {"met2", "metal2"}, {"m2", "metal2"},
    {"viali", "viali"},   {"mcon", "viali"},
    {"via1", "via1"},     {"via", "via1"},
  };
  return tech;
}

Wiring wiringOf(const std::string& name) {
  return readWiring(cases + "wiring/" + name, smallTech());
}

void expectWiringFailure(const std::string& name, int line,
                         const std::vector<std::string>& parts = {}) {
  std::vector<std::string> all = parts;
  all.push_back(name + ":" + std::to_string(line) + ":");
  expectFailure([&] { wiringOf(name); }, all);
}

// The netlist behind good.wires: one inverter u1 from A to Y.
Block inverterBlock() {
  Block block;
  block.name = "inverter";
  block.file = "inverter.v";
  block.ports = {"A", "Y"};
  block.directions = {{"A", "input"}, {"Y", "output"}};
  Instance inverter;
  inverter.name = "u1";
  inverter.cell = "sky130_fd_sc_hd__inv_1";
  inverter.pins = {{"A", "A"}, {"Y", "Y"}};
  inverter.line = 7;
  block.instances = {inverter};
  return block;
}

std::string scratch(const std::string& name) {
  const fs::path folder = fs::temp_directory_path() / ("degray_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

// Each file has a scratch folder of its own, so that tests may run in parallel.
Block verilogOf(const std::string& name) {
  const std::string stem = fs::path(name).stem().string();
  return readVerilog(cases + "verilog/" + name, scratch("verilog_" + stem));
}

const std::map<std::string, std::map<std::string, std::string>> cellPins = {
  {"sky130_fd_sc_hd__inv_1",   {{"A", "input"}, {"Y", "output"}}},
  {"sky130_fd_sc_hd__nand2_1", {{"A", "input"}, {"B", "input"}, {"Y", "output"}}},
  {"sky130_fd_sc_hd__nor2_1",  {{"A", "input"}, {"B", "input"}, {"Y", "output"}}},
};

Context contextOf(const std::string& name) {
  return readContext(cases + "context/" + name, wiringOf("good.wires"));
}

void expectContextFailure(const std::string& name, int line,
                          const std::vector<std::string>& parts = {}) {
  std::vector<std::string> all = parts;
  all.push_back(name + ":" + std::to_string(line) + ":");
  expectFailure([&] { contextOf(name); }, all);
}

}  // namespace

// ---------------------------------------------------------------------------
// Wiring
// ---------------------------------------------------------------------------

TEST(Wiring, GoodFileReadsBackRecordByRecord) {
  const Wiring wiring = wiringOf("good.wires");
  EXPECT_EQ(wiring.file, cases + "wiring/good.wires");

  EXPECT_DOUBLE_EQ(wiring.outline.x0, 0);
  EXPECT_DOUBLE_EQ(wiring.outline.y0, 0);
  EXPECT_DOUBLE_EQ(wiring.outline.x1, 20);
  EXPECT_DOUBLE_EQ(wiring.outline.y1, 10);
  EXPECT_EQ(wiring.outline.line, 5);

  // Ports, aliases resolved to type names
  ASSERT_EQ(wiring.ports.size(), 3u);
  const PortRecord& west = wiring.ports[0];
  EXPECT_EQ(west.logical, "A");
  EXPECT_EQ(west.physical, "A_W");
  EXPECT_EQ(west.direction, "input");
  EXPECT_EQ(west.layer, "metal2");
  EXPECT_DOUBLE_EQ(west.x, 0);
  EXPECT_DOUBLE_EQ(west.y, 5);
  EXPECT_EQ(west.line, 8);
  EXPECT_EQ(wiring.ports[1].physical, "A_E");
  EXPECT_EQ(wiring.ports[1].layer, "metal2");
  EXPECT_DOUBLE_EQ(wiring.ports[1].x, 20);
  EXPECT_EQ(wiring.ports[1].line, 9);
  EXPECT_EQ(wiring.ports[2].logical, "Y");
  EXPECT_EQ(wiring.ports[2].direction, "output");
  EXPECT_EQ(wiring.ports[2].layer, "metal1");
  EXPECT_EQ(wiring.ports[2].line, 10);

  // Pins
  ASSERT_EQ(wiring.pins.size(), 2u);
  EXPECT_EQ(wiring.pins[0].instance, "u1");
  EXPECT_EQ(wiring.pins[0].pin, "A");
  EXPECT_EQ(wiring.pins[0].layer, "locali");
  EXPECT_DOUBLE_EQ(wiring.pins[0].x, 8);
  EXPECT_DOUBLE_EQ(wiring.pins[0].y, 5);
  EXPECT_EQ(wiring.pins[0].line, 13);
  EXPECT_EQ(wiring.pins[1].pin, "Y");
  EXPECT_DOUBLE_EQ(wiring.pins[1].x, 10);
  EXPECT_DOUBLE_EQ(wiring.pins[1].y, 3);
  EXPECT_EQ(wiring.pins[1].line, 14);

  // Wires
  ASSERT_EQ(wiring.wires.size(), 2u);
  const WireRecord& trunk = wiring.wires[0];
  EXPECT_EQ(trunk.net, "A");
  EXPECT_EQ(trunk.layer, "metal2");
  EXPECT_DOUBLE_EQ(trunk.x0, 0);
  EXPECT_DOUBLE_EQ(trunk.y0, 5);
  EXPECT_DOUBLE_EQ(trunk.x1, 20);
  EXPECT_DOUBLE_EQ(trunk.y1, 5);
  EXPECT_DOUBLE_EQ(trunk.width, 0.14);
  EXPECT_EQ(trunk.line, 17);
  const WireRecord& drop = wiring.wires[1];
  EXPECT_EQ(drop.net, "Y");
  EXPECT_EQ(drop.layer, "metal1");
  EXPECT_DOUBLE_EQ(drop.y0, 3);
  EXPECT_DOUBLE_EQ(drop.y1, 0);
  EXPECT_DOUBLE_EQ(drop.width, 0.17);
  EXPECT_EQ(drop.line, 23);

  // Vias, count 1 when not given
  ASSERT_EQ(wiring.vias.size(), 3u);
  EXPECT_EQ(wiring.vias[0].net, "A");
  EXPECT_EQ(wiring.vias[0].cut, "via1");
  EXPECT_DOUBLE_EQ(wiring.vias[0].x, 8);
  EXPECT_DOUBLE_EQ(wiring.vias[0].y, 5);
  EXPECT_EQ(wiring.vias[0].count, 2);
  EXPECT_EQ(wiring.vias[0].line, 18);
  EXPECT_EQ(wiring.vias[1].cut, "viali");
  EXPECT_EQ(wiring.vias[1].count, 1);
  EXPECT_EQ(wiring.vias[1].line, 19);
  EXPECT_EQ(wiring.vias[2].net, "Y");
  EXPECT_EQ(wiring.vias[2].line, 22);
}

TEST(Wiring, UnknownRecordIsRefused) { expectWiringFailure("unknown_record.wires", 10, {"rect"}); }

TEST(Wiring, WrongFieldCountIsRefused) {
  expectWiringFailure("field_count.wires", 9, {"wire has 6 fields, expected 7"});
}

TEST(Wiring, GarbledNumberIsRefused) { expectWiringFailure("garbled_number.wires", 9, {"3x"}); }

TEST(Wiring, UnknownLayerIsRefused) {
  expectWiringFailure("unknown_layer.wires", 9, {"unknown layer met9"});
}

TEST(Wiring, UnknownCutIsRefused) {
  expectWiringFailure("unknown_cut.wires", 9, {"unknown cut via7"});
}

TEST(Wiring, ZeroWidthIsRefused) { expectWiringFailure("zero_width.wires", 10, {"width"}); }

TEST(Wiring, NegativeWidthIsRefused) {
  expectWiringFailure("negative_width.wires", 9, {"width"});
}

TEST(Wiring, DiagonalWireIsRefused) {
  expectWiringFailure("diagonal_wire.wires", 9, {"neither horizontal nor vertical"});
}

TEST(Wiring, ZeroLengthWireIsRefused) {
  expectWiringFailure("zero_length_wire.wires", 9, {"zero length"});
}

TEST(Wiring, RecordOutsideTheOutlineIsRefused) {
  expectWiringFailure("outside_outline.wires", 10, {"outside the outline"});
}

TEST(Wiring, WireAlongTheEdgeWithHalfItsWidthOutsideIsRefused) {
  expectWiringFailure("edge_wire.wires", 10, {"reaches outside the outline"});
}

TEST(Wiring, PortOffTheEdgeIsRefused) {
  expectWiringFailure("port_off_edge.wires", 9, {"B_N", "edge"});
}

TEST(Wiring, PortWithTwoDirectionsIsRefused) {
  expectWiringFailure("two_directions.wires", 10, {"logical port A", "line 10", "line 6"});
}

TEST(Wiring, PhysicalPortGivenTwiceIsRefused) {
  expectWiringFailure("physical_twice.wires", 9, {"A_W", "line 6"});
}

TEST(Wiring, ViaCountBelowOneIsRefused) {
  expectWiringFailure("via_count.wires", 9, {"below 1"});
}

TEST(Wiring, MissingOutlineIsRefused) {
  expectWiringFailure("missing_outline.wires", 5, {"before the outline"});
}

TEST(Wiring, SecondOutlineIsRefused) {
  expectWiringFailure("second_outline.wires", 9, {"line 5"});
}

TEST(Wiring, PinsAndPortsAgreeWithTheNetlist) {
  EXPECT_NO_THROW(checkPins(wiringOf("good.wires"), inverterBlock()));
}

TEST(Wiring, PinNamingNoInstanceIsRefused) {
  const Wiring wiring = wiringOf("pin_no_instance.wires");
  expectFailure([&] { checkPins(wiring, inverterBlock()); },
                {"pin_no_instance.wires:9:", "u9"});
}

TEST(Wiring, PinTheInstanceLacksIsRefused) {
  const Wiring wiring = wiringOf("pin_not_on_cell.wires");
  expectFailure([&] { checkPins(wiring, inverterBlock()); },
                {"pin_not_on_cell.wires:9:", "no pin B"});
}

TEST(Wiring, PortOutsideTheModuleIsRefused) {
  const Wiring wiring = wiringOf("port_not_in_module.wires");
  expectFailure([&] { checkPins(wiring, inverterBlock()); },
                {"port_not_in_module.wires:9:", "port Q"});
}

TEST(Wiring, PortDirectionDisagreeingWithTheModuleIsRefused) {
  const Wiring wiring = wiringOf("port_wrong_direction.wires");
  expectFailure([&] { checkPins(wiring, inverterBlock()); },
                {"port_wrong_direction.wires:7:", "input", "output"});
}

TEST(Wiring, ModulePortWithoutPhysicalPortIsRefused) {
  const Wiring wiring = wiringOf("no_port_y.wires");
  expectFailure([&] { checkPins(wiring, inverterBlock()); },
                {"no_port_y.wires:5:", "port Y"});
}

// ---------------------------------------------------------------------------
// Verilog
// ---------------------------------------------------------------------------

TEST(Verilog, GoodNetlistReadsThroughYosys) {
  const Block block = verilogOf("good.v");
  EXPECT_EQ(block.name, "pair");
  EXPECT_EQ(block.file, cases + "verilog/good.v");
  EXPECT_EQ(block.ports, (std::vector<std::string>{"A", "B", "Y"}));
  EXPECT_EQ(block.directions.at("A"), "input");
  EXPECT_EQ(block.directions.at("B"), "input");
  EXPECT_EQ(block.directions.at("Y"), "output");

  // Instances in name order, constants tied to the rails
  ASSERT_EQ(block.instances.size(), 3u);
  const Instance& inverter = block.instances[0];
  EXPECT_EQ(inverter.name, "u1");
  EXPECT_EQ(inverter.cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(inverter.line, 13);
  EXPECT_EQ(inverter.pins, (std::map<std::string, std::string>{{"A", "B"}, {"Y", "spare"}}));
  const Instance& nor = block.instances[1];
  EXPECT_EQ(nor.name, "u10");
  EXPECT_EQ(nor.line, 12);
  EXPECT_EQ(nor.pins,
            (std::map<std::string, std::string>{{"A", "n1"}, {"B", "VGND"}, {"Y", "Y"}}));
  const Instance& nand = block.instances[2];
  EXPECT_EQ(nand.name, "u2");
  EXPECT_EQ(nand.cell, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(nand.line, 11);
  EXPECT_EQ(nand.pins,
            (std::map<std::string, std::string>{{"A", "A"}, {"B", "VPWR"}, {"Y", "n1"}}));

  EXPECT_NO_THROW(checkCells(block, cellPins));
}

TEST(Verilog, AssignedNetTakesThePortName) {
  const Block block = verilogOf("assigned.v");
  ASSERT_EQ(block.instances.size(), 2u);
  EXPECT_EQ(block.instances[0].pins.at("Y"), "Z");
  EXPECT_EQ(block.instances[1].pins.at("A"), "Z");
}

TEST(Verilog, ConstantNetsAreTheRails) {
  EXPECT_EQ(constantNet(false), "VGND");
  EXPECT_EQ(constantNet(true), "VPWR");
}

TEST(Verilog, TwoModulesAreRefusedNamingTheFile) {
  expectFailure([] { verilogOf("two_modules.v"); }, {"two_modules.v:1:", "2 modules"});
}

TEST(Verilog, InoutPortIsRefusedWithItsLine) {
  expectFailure([] { verilogOf("inout_port.v"); }, {"inout_port.v:7:", "port Z", "inout"});
}

TEST(Verilog, BusPortIsRefusedWithItsLine) {
  expectFailure([] { verilogOf("bus_port.v"); }, {"bus_port.v:7:", "port B", "2 bits"});
}

TEST(Verilog, CellOutsideTheLibraryIsRefused) {
  const Block block = verilogOf("nocell.v");
  expectFailure([&] { checkCells(block, cellPins); },
                {"nocell.v:11: instance u3 is a cell outside the library: "
                 "sky130_fd_sc_hd__nocell_1"});
}

TEST(Verilog, EmptyConnectionIsRefused) {
  expectFailure([] { verilogOf("open_pin.v"); }, {"open_pin.v:8:", "pin B", "open"});
}

TEST(Verilog, UnnamedPinIsRefused) {
  const Block block = verilogOf("missing_pin.v");
  expectFailure([&] { checkCells(block, cellPins); }, {"missing_pin.v:8:", "pin B", "open"});
}

TEST(Verilog, PinTheCellLacksIsRefused) {
  const Block block = verilogOf("extra_pin.v");
  expectFailure([&] { checkCells(block, cellPins); }, {"extra_pin.v:8:", "pin B"});
}

TEST(Verilog, NetHoldingDollarIsRefusedWithItsLine) {
  expectFailure([] { verilogOf("dollar_net.v"); }, {"dollar_net.v:10:", "n$1"});
}

TEST(Verilog, NetsDifferingOnlyInCaseAreRefused) {
  expectFailure([] { verilogOf("case_clash.v"); }, {"case_clash.v:", "differ only in case"});
}

TEST(Verilog, YosysFailureGivesItsLastLines) {
  expectFailure([] { verilogOf("syntax_error.v"); }, {"syntax_error.v", "ERROR"});
}

// ---------------------------------------------------------------------------
// Context
// ---------------------------------------------------------------------------

TEST(Context, GoodContextReadsBack) {
  const Context context = contextOf("good.sdc");
  EXPECT_EQ(context.name, "good");
  EXPECT_EQ(context.file, cases + "context/good.sdc");

  // A_E has no entry, so it is open
  ASSERT_EQ(context.ports.size(), 2u);
  EXPECT_EQ(context.ports.count("A_E"), 0u);

  const PortContext& west = context.ports.at("A_W");
  EXPECT_EQ(west.physical, "A_W");
  EXPECT_TRUE(west.driven);
  EXPECT_TRUE(west.has_transition);
  EXPECT_DOUBLE_EQ(west.transition, 0.12);
  EXPECT_TRUE(west.has_arrival);
  EXPECT_DOUBLE_EQ(west.arrival, 0.3);
  EXPECT_FALSE(west.has_load);
  EXPECT_FALSE(west.has_required);

  const PortContext& south = context.ports.at("Y_S");
  EXPECT_FALSE(south.driven);
  EXPECT_TRUE(south.has_load);
  EXPECT_DOUBLE_EQ(south.load, 0.005);
  EXPECT_TRUE(south.has_required);
  EXPECT_DOUBLE_EQ(south.required, 1.5);
  EXPECT_FALSE(south.has_transition);
}

TEST(Context, DrivingCellIsRefusedWithItsLine) {
  expectContextFailure("driving_cell.sdc", 6, {"set_driving_cell", "outside the context subset"});
}

TEST(Context, TwoDrivenPortsOfOneInputAreRefused) {
  expectContextFailure("two_driven.sdc", 7, {"A_W", "A_E", "line 5", "line 7"});
}

TEST(Context, UnknownPortIsRefused) {
  expectContextFailure("unknown_port.sdc", 5, {"unknown port Y_N"});
}

TEST(Context, LoadOnAnInputIsRefused) {
  expectContextFailure("load_on_input.sdc", 5, {"set_load", "input port A_E"});
}

TEST(Context, TransitionOnAnOutputIsRefused) {
  expectContextFailure("transition_on_output.sdc", 5,
                       {"set_input_transition", "output port Y_S"});
}

TEST(Context, GarbledValueIsRefused) {
  expectContextFailure("garbled_value.sdc", 7, {"5fF"});
}

TEST(Context, DifferingRiseAndFallAreRefused) {
  expectContextFailure("rise_fall_differ.sdc", 6, {"A_W", "line 5"});
}
