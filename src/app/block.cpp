// ---------------------------------------------------------------------------
// block.cpp     the block verb: foliation, promotion and read-back checks
// ---------------------------------------------------------------------------

#include "app/block.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <thread>

#include <boost/program_options.hpp>

#include "app/pool_run.h"
#include "app/report.h"
#include "arcs/block.h"
#include "arcs/digest.h"
#include "liberty/kit.h"
#include "liberty/reader.h"
#include "liberty/sample.h"
#include "liberty/writer.h"
#include "wires/context.h"
#include "wires/cut.h"
#include "wires/netlist.h"
#include "wires/network.h"
#include "wires/readback.h"
#include "wires/tech.h"
#include "wires/wiring.h"
#include "wires/writer.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace degray::app {

namespace {

// ---------------------------------------------------------------------------
// Cells of the library
// ---------------------------------------------------------------------------

// A cell belongs to the library when the kit Liberty has it and its extracted netlist exists.
wires::CellPins libraryPins(const wires::Block& block, const std::string& liberty,
                            const std::string& netlists) {
  wires::CellPins pins;
  std::set<std::string> cells;
  for (const wires::Instance& instance : block.instances) cells.insert(instance.cell);
  for (const std::string& cell : cells) {
    if (!fs::exists(netlists + "/" + cell + ".spice")) continue;
    liberty::CellFunction function;
    try {
      function = liberty::readCellFunction(liberty, cell);
    } catch (const std::exception&) {
      continue;
    }
    for (const liberty::PinFunction& pin : function.pins) pins[cell][pin.name] = pin.direction;
  }
  return pins;
}

// ---------------------------------------------------------------------------
// Promotion report
// ---------------------------------------------------------------------------

void writeReport(const std::string& file, const std::string& run, const wires::Block& block,
                 const wires::Wiring& wiring, const wires::Network& network,
                 const wires::Partition& partition,
                 const std::vector<wires::CheckResult>& checks) {
  std::ofstream out(file);
  if (!out) throw std::runtime_error("cannot write " + file);

  out << "# Promotion of " << block.name << "\n\n"
      << "Written by `degray block` in run " << (run.empty() ? "(unnamed)" : run) << " from "
      << wiring.file << ".\n\n";

  // Wires by side
  out << "## 1 Port nets\n\n"
      << "The table gives, for each port net, the wire and via records whose sections all went "
         "to the SPEF (promoted), those that stayed in the core netlist (kept), and those split "
         "by the boundary node, with the promoted resistance and capacitance.\n\n"
      << "| port net | boundary node | promoted records | kept records | split records | "
         "promoted R (ohm) | promoted ground C (fF) | promoted coupling C (fF) |\n"
      << "|---|---|---|---|---|---:|---:|---:|\n";
  for (const std::string& net : partition.port_nets) {
    std::map<int, std::set<bool>> sides;
    double resistance = 0;
    for (std::size_t index = 0; index < network.resistors.size(); ++index) {
      const wires::Resistor& resistor = network.resistors[index];
      if (network.nodes[resistor.first].net != net) continue;
      sides[resistor.line].insert(partition.promoted[index]);
      if (partition.promoted[index]) resistance += resistor.ohm;
    }
    std::vector<std::string> promoted, kept, split;
    for (const auto& [line, side] : sides)
      (side.size() == 2 ? split : *side.begin() ? promoted : kept).push_back(std::to_string(line));
    const auto join = [](const std::vector<std::string>& lines) {
      std::string text;
      for (const std::string& line : lines) text += (text.empty() ? "" : ", ") + line;
      return text.empty() ? std::string("none") : text;
    };
    double ground = 0, coupling = 0;
    for (const wires::GroundCapacitor& capacitor : network.ground)
      if (network.nodes[capacitor.node].net == net && partition.promoted[capacitor.resistor])
        ground += capacitor.farad;
    for (const wires::Coupling& pair : network.couplings) {
      const bool first  = network.nodes[pair.first].net == net && partition.promoted[pair.first_resistor];
      const bool second = network.nodes[pair.second].net == net && partition.promoted[pair.second_resistor];
      if (first || second) coupling += pair.farad;
    }
    out << "| " << net << " | " << network.nodes[partition.pin(net).node].name << " | "
        << join(promoted) << " | " << join(kept) << " | " << join(split) << " | "
        << format("%.2f", resistance) << " | " << format("%.3f", ground * 1e15) << " | "
        << format("%.3f", coupling * 1e15) << " |\n";
  }

  // Coupling by pair of nets
  out << "\n## 2 Coupling capacitance\n\n"
      << "The table sums the coupling capacitors by pair of nets and by where the cut sends "
         "them. A capacitor between a promoted and a kept section is written to ground at full "
         "value on both sides.\n\n"
      << "| net | other net | written as | C (fF) |\n|---|---|---|---:|\n";
  std::map<std::tuple<std::string, std::string, std::string>, double> pairs;
  for (const wires::Coupling& pair : network.couplings) {
    std::string first = network.nodes[pair.first].net, second = network.nodes[pair.second].net;
    bool first_promoted  = partition.promoted[pair.first_resistor];
    bool second_promoted = partition.promoted[pair.second_resistor];
    if (second < first) {
      std::swap(first, second);
      std::swap(first_promoted, second_promoted);
    }
    const std::string kind = first_promoted && second_promoted     ? "SPEF coupling"
                             : !first_promoted && !second_promoted ? "core coupling"
                                                                   : "ground on both sides";
    pairs[{first, second, kind}] += pair.farad;
  }
  for (const auto& [key, farad] : pairs)
    out << "| " << std::get<0>(key) << " | " << std::get<1>(key) << " | " << std::get<2>(key)
        << " | " << format("%.3f", farad * 1e15) << " |\n";

  // Path resistance
  out << "\n## 3 Read-back checks\n\n"
      << "The path check compares, for each physical port, the SPEF's resistance to the gray "
         "box's pin with the flat netlist's (limit 1 %).\n\n"
      << "| physical port | SPEF (ohm) | flat (ohm) |\n|---|---:|---:|\n";
  for (const wires::CheckResult& check : checks)
    if (check.check == "path")
      for (const wires::CheckRow& row : check.rows)
        out << "| " << row.item << " | " << format("%.3f", row.written) << " | "
            << format("%.3f", row.reference) << " |\n";
  out << "\nThe checks ended as follows.\n\n| check | rows | faults |\n|---|---:|---:|\n";
  for (const wires::CheckResult& check : checks)
    out << "| " << check.check << " | " << check.rows.size() << " | " << check.faults.size()
        << " |\n";
}

// ---------------------------------------------------------------------------
// Promotion of one block
// ---------------------------------------------------------------------------

struct Promoted {
  std::string name;
  wires::Block block;
  wires::Wiring wiring;
  wires::Partition partition;
  wires::CellPins cell_pins;
  wires::WrittenBlock written;
  bool passed = false;
};

Promoted promote(const fs::path& source, const liberty::Kit& kit, const liberty::Corner& corner,
                 const std::string& folder, const std::string& netlists, const std::string& run) {
  Promoted result;
  result.name = source.filename().string();
  const std::string& name = result.name;
  fs::create_directories(folder + "/" + name + ".yosys");

  // Inputs
  const wires::Tech tech = wires::readTech(wires::techFile(kit.name));
  result.block = wires::readVerilog((source / (name + ".v")).string(), folder + "/" + name + ".yosys");
  const wires::Block& block = result.block;
  if (block.name != name)
    throw std::runtime_error(block.file + ": module " + block.name + " is not named " + name);
  result.cell_pins = libraryPins(block, corner.file, netlists);
  wires::checkCells(block, result.cell_pins);
  result.wiring = wires::readWiring((source / (name + ".wires")).string(), tech);
  const wires::Wiring& wiring = result.wiring;
  wires::checkPins(wiring, block);
  std::vector<std::string> contexts;
  if (fs::exists(source / "contexts"))
    for (const auto& entry : fs::directory_iterator(source / "contexts"))
      if (entry.path().extension() == ".sdc") contexts.push_back(entry.path().string());
  std::sort(contexts.begin(), contexts.end());
  std::vector<wires::Context> read_contexts;
  for (const std::string& context : contexts)
    read_contexts.push_back(wires::readContext(context, wiring));
  std::cout << name << ": " << block.instances.size() << " instances, " << block.ports.size()
            << " logical ports, " << wiring.ports.size() << " physical ports, "
            << wiring.wires.size() << " wires, " << wiring.vias.size() << " vias, "
            << contexts.size() << " contexts\n";

  // Foliation and the cut
  const wires::Network network = wires::buildNetwork(block, wiring, tech);
  result.partition = wires::cutPorts(block, wiring, network, result.cell_pins);
  const wires::Partition& partition = result.partition;
  std::size_t promoted = 0;
  for (bool side : partition.promoted) promoted += side;
  std::cout << name << ": " << network.nodes.size() << " nodes, " << network.resistors.size()
            << " wire sections and vias, " << promoted << " promoted, "
            << network.couplings.size() << " coupling capacitors\n";

  // Files
  const auto cells = wires::readCellNetlists(block, netlists);
  wires::WrittenBlock& written = result.written;
  written.name = name;
  written.core = folder + "/" + name + ".sp";
  written.flat = folder + "/" + name + "_flat.sp";
  written.spef = folder + "/" + name + ".spef";
  for (const wires::PortRecord& port : wiring.ports) written.physical[port.physical] = port.logical;
  for (const wires::WireRecord& wire : wiring.wires) written.records.insert(wire.line);
  for (const wires::ViaRecord& via : wiring.vias) written.records.insert(via.line);
  wires::writeCore(written.core, block, network, partition, cells);
  wires::writeFlat(written.flat, block, wiring, network, cells);
  wires::writeSpef(written.spef, block, wiring, network, partition);
  wires::writeStub(folder + "/" + name + "_stub.lib", block, partition);
  wires::writeHarness(folder + "/" + name + "_harness.v", block, wiring, partition);
  std::cout << "wrote " << written.core << ", " << written.flat << ", " << written.spef << "\n";

  // A harness and SPEF for each context, whose open physical inputs are inner nodes, since an
  // undriven input port would time its net from a second driver of zero slew
  for (const wires::Context& context : read_contexts) {
    std::set<std::string> open;
    for (const wires::PortRecord& port : wiring.ports) {
      const auto entry = context.ports.find(port.physical);
      if (port.direction == "input" && (entry == context.ports.end() || !entry->second.driven))
        open.insert(port.physical);
    }
    const std::string stem = folder + "/" + name + "." + context.name;
    wires::writeSpef(stem + ".spef", block, wiring, network, partition, open);
    wires::writeHarness(stem + "_harness.v", block, wiring, partition, open);
  }

  // Read-back checks
  std::vector<wires::CheckResult> checks = {wires::checkLedger(written),
                                            wires::checkCharge(written),
                                            wires::checkPath(written)};
  result.passed = true;
  for (const wires::CheckResult& check : checks) {
    std::cout << name << ": " << check.check << " check, " << check.rows.size() << " rows, "
              << (check.passed() ? "passed" : "failed") << "\n";
    for (const std::string& fault : check.faults) std::cout << "  " << fault << "\n";
    result.passed = result.passed && check.passed();
  }
  writeReport(folder + "/" + name + ".promotion.md", run, block, wiring, network, partition, checks);
  return result;
}

// ---------------------------------------------------------------------------
// Gray boxes
// ---------------------------------------------------------------------------

// The characteriser's view of a promoted block: its core netlist, the block functions of its
// gray-box pins, its outline's area and candidates merged by sensitised path.
arcs::Subject subjectOf(const Promoted& promoted, const liberty::Corner& corner) {
  auto cells = std::make_shared<arcs::CellFunctions>();
  for (const wires::Instance& instance : promoted.block.instances)
    if (!cells->count(instance.cell))
      (*cells)[instance.cell] = liberty::readCellFunction(corner.file, instance.cell);
  std::set<std::string> feedback;
  for (const wires::BoxPin& pin : promoted.partition.pins)
    if (pin.name == pin.net + "_fb") feedback.insert(pin.net);
  auto shared = std::make_shared<arcs::BlockModel>(arcs::blockModel(promoted.block, *cells, feedback));

  arcs::Subject subject;
  subject.name     = promoted.name;
  subject.netlist  = promoted.written.core;
  subject.function = shared->pins;
  const wires::Outline& outline = promoted.wiring.outline;
  subject.area = (outline.x1 - outline.x0) * (outline.y1 - outline.y0);
  const wires::Block* block = &promoted.block;
  subject.candidates = [block, cells, shared, feedback](const std::string& input,
                                                        const std::string& output,
                                                        arcs::ArcType type) {
    return arcs::blockCandidates(*shared, *block, *cells, feedback, input, output, type);
  };
  subject.driver_state = [block, cells, feedback](const arcs::Candidate& candidate) {
    return arcs::driverState(*block, *cells, feedback, candidate);
  };
  subject.neighbours = [block, cells, shared, feedback](const std::string& pin) {
    return arcs::pinNeighbours(*shared, *block, *cells, feedback, pin);
  };
  return subject;
}

}  // namespace

// The candidate source holds the promoted block, which its block functions point into.
arcs::Subject blockSubject(const std::string& source, const liberty::Kit& kit,
                           const liberty::Corner& corner, const std::string& build,
                           const std::string& netlists, const std::string& run) {
  fs::path folder = source;
  if (folder.filename().empty()) folder = folder.parent_path();
  auto promoted = std::make_shared<Promoted>(
      promote(folder, kit, corner, build + "/" + corner.name + "/blocks", netlists, run));
  if (!promoted->passed)
    throw std::runtime_error(promoted->name + ": a read-back check failed");
  arcs::Subject subject = subjectOf(*promoted, corner);
  const arcs::CandidateSource inner = subject.candidates;
  subject.candidates = [promoted, inner](const std::string& input, const std::string& output,
                                         arcs::ArcType type) { return inner(input, output, type); };
  const arcs::DriverState state = subject.driver_state;
  subject.driver_state = [promoted, state](const arcs::Candidate& candidate) {
    return state(candidate);
  };
  return subject;
}

// ---------------------------------------------------------------------------
// Verb
// ---------------------------------------------------------------------------

arcs::Settings blockSettings() {
  arcs::Settings settings;
  settings.centre_setters      = true;
  settings.promotion_diagonals = true;

  // A block's run rests only when its other outputs do, and a late output through a long path
  // can still be moving at twice the measured output's window, so a failed run is widened three
  // times.
  settings.window_widenings    = 3;
  return settings;
}

int block(int argc, char** argv) {
  po::options_description options("degray block");
  options.add_options()
      ("help", "this text")
      ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
      ("block", po::value<std::vector<std::string>>()->multitoken()->required(),
       "folders of the blocks: NAME.v, NAME.wires and contexts/*.sdc")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("netlists", po::value<std::string>()->default_value("build/extracted"),
       "folder of the extracted cell netlists")
      ("run", po::value<std::string>()->default_value(""), "name of the run, for the report")
      ("characterise", "characterise each gray box into build/CORNER/blocks/LIBRARY.lib")
      ("library", po::value<std::string>()->default_value("degray_blocks"),
       "name of the written library and of its digest file LIBRARY_digests.txt")
      ("digests", po::value<std::string>(),
       "digests of committed gray boxes, checked against the core netlists just written")
      ("jobs,j", po::value<int>()->default_value(
           static_cast<int>(std::max(1u, std::thread::hardware_concurrency()))),
       "worker processes")
      ("sample", po::value<std::string>(),
       "a library that degray block wrote in the main job, with the same corner")
      ("sample-cells", po::value<std::vector<std::string>>()->multitoken(),
       "blocks taken from the sample into the library without a run");
  po::variables_map values;
  po::store(po::parse_command_line(argc, argv, options), values);
  if (values.count("help")) {
    std::cout << options;
    return 0;
  }
  po::notify(values);

  const liberty::Kit kit = liberty::findKit(values["kit"].as<std::string>());
  const liberty::Corner corner = liberty::selectCorner(kit);
  const std::string build = values["build"].as<std::string>();
  const std::string folder = build + "/" + corner.name + "/blocks";
  const std::string run = values["run"].as<std::string>();
  const std::string netlists = values["netlists"].as<std::string>();

  // Promotion of every block, each stopping at its read-back checks
  std::vector<Promoted> promoted;
  bool passed = true;
  for (const std::string& argument : values["block"].as<std::vector<std::string>>()) {
    fs::path source = argument;
    if (source.filename().empty()) source = source.parent_path();
    promoted.push_back(promote(source, kit, corner, folder, netlists, run));
    passed = passed && promoted.back().passed;
  }
  if (!passed) return 1;

  // Committed gray boxes must have been made from the core netlists just written, under this
  // build's deck template, options, step rule and measurement
  const arcs::Settings settings = blockSettings();
  if (values.count("digests")) {
    const std::string file = values["digests"].as<std::string>();
    try {
      std::map<std::string, std::string> current;
      for (const Promoted& block : promoted)
        current[block.name] = arcs::subjectDigest(arcs::digestSources(block.written.core, settings));
      arcs::checkDigests(arcs::readDigests(file), current, file);
    } catch (const std::runtime_error& error) {
      std::cerr << "degray block: " << error.what() << "\n";
      return 2;
    }
    std::cout << "degray block: the digest of every block matches " << file << "\n";
  }
  if (!values.count("characterise")) return 0;

  // Sample blocks, read before any run so that a fault there stops nothing late
  std::vector<liberty::Cell> sampled;
  std::string sample;
  if (values.count("sample-cells")) {
    if (!values.count("sample")) throw std::runtime_error("--sample-cells needs --sample");
    sample = values["sample"].as<std::string>();
    std::vector<std::string> names;
    for (const Promoted& block : promoted) names.push_back(block.name);
    sampled = liberty::readSample(sample, corner,
                                  values["sample-cells"].as<std::vector<std::string>>(), names);
  }

  // Gray boxes, one thread each on one pool
  std::vector<arcs::Subject> subjects;
  for (const Promoted& block : promoted) {
    subjects.push_back(subjectOf(block, corner));
    for (const liberty::PinFunction& pin : subjects.back().function.pins)
      if (pin.direction == "output")
        std::cout << block.name << ": " << pin.name << " = " << pin.function << "\n";
  }
  const PoolRun pool_run =
      characteriseAll(subjects, values["jobs"].as<int>(), folder, build + "/cache", kit, corner,
                      settings);
  const std::vector<arcs::CellReport>& reports = pool_run.reports;

  liberty::Library library;
  const std::string name = values["library"].as<std::string>();
  library.name = name + "_" + corner.name;
  library.comment = "Written by degray block: each test block as one gray box of its worst\n"
                    "port-to-port arcs, simulated with ngspice on its core netlist at " +
                    corner.name + ". Do not edit.";
  library.corner = corner;
  library.kit = kit;
  for (const auto& report : reports)
    if (report.passed) library.cells.push_back(report.liberty);
  library.cells.insert(library.cells.end(), sampled.begin(), sampled.end());
  liberty::writeLibrary(library, folder + "/" + name + ".lib");

  std::map<std::string, std::string> digests;
  for (std::size_t k = 0; k < promoted.size(); ++k)
    if (reports[k].passed)
      digests[promoted[k].name] =
          arcs::subjectDigest(arcs::digestSources(promoted[k].written.core, settings));
  arcs::writeDigests(folder + "/" + name + "_digests.txt", digests,
                     "Written by degray block: the digest of what made each gray box of " + name +
                         ".lib. Do not edit.");

  RunFacts facts{run, pool_run.workers, pool_run.worker_megabytes, sample, {}};
  for (const auto& cell : sampled) facts.sample_cells.push_back(cell.name);
  // Each library's reports lie in a folder of its own, so the CI gray box and the main job's do
  // not overwrite each other
  const std::string reports_folder = folder + "/" + name;
  fs::create_directories(reports_folder);
  writeBlockReports(reports, kit, corner, pool_run.counts, facts, reports_folder);
  std::cout << "wrote " << folder << "/" << name << ".lib with " << library.cells.size()
            << " gray boxes, " << sampled.size() << " of them from the sample\n";

  // An arc that misses its unseen-point bound is an accuracy gate: it is left out, listed and
  // fails the command.
  bool complete = true;
  for (const arcs::CellReport& report : reports) {
    for (const std::string& arc : report.left_out)
      std::cout << report.cell << ": left out " << arc << "\n";
    for (const std::string& failure : report.failures)
      std::cout << report.cell << ": " << failure << "\n";
    complete = complete && report.passed && report.left_out.empty();
  }
  return complete ? 0 : 1;
}

}  // namespace degray::app
