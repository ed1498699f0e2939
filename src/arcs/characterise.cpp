// ---------------------------------------------------------------------------
// characterise.cpp     worst-arc search and tables of one cell
// ---------------------------------------------------------------------------

#include "arcs/characterise.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include "arcs/work.h"
#include "liberty/reader.h"
#include "spice/deck.h"

namespace degray::arcs {

namespace fs = std::filesystem;

// ---------------------------------------------------------------------------
// Setup
// ---------------------------------------------------------------------------

void CellCharacteriser::Work::prepare() {
  function_ = subject_.function.pins.empty()
                  ? liberty::readCellFunction(owner_.corner_.file, cell_)
                  : subject_.function;
  for (const liberty::PinFunction& pin : function_.pins) {
    if (pin.direction == "input") {
      inputs_.push_back(pin.name);
    } else if (pin.direction == "output") {
      if (pin.function.empty())
        throw std::runtime_error(cell_ + ": output " + pin.name + " has no function");
      outputs_.push_back(pin.name);
      expressions_[pin.name] = Expression::parse(pin.function);
      if (!pin.three_state.empty())
        three_states_[pin.name] = Expression::parse(pin.three_state);
    } else {
      throw std::runtime_error(cell_ + ": pin " + pin.name + " is " + pin.direction +
                               ", which this release does not characterise");
    }
  }

  for (const std::string& output : outputs_) {
    const auto three_state = three_states_.find(output);
    const Expression* released =
        three_state == three_states_.end() ? nullptr : three_state->second.get();
    for (const std::string& input : inputs_) {
      if (subject_.candidates) {
        for (ArcType type : {ArcType::Combinational, ArcType::Enable, ArcType::Disable})
          addTables(input, output, type, subject_.candidates(input, output, type));
        continue;
      }
      addTables(input, output, ArcType::Combinational,
                enumerateCandidates(*expressions_[output], inputs_, input, output, released));
      if (!released || !released->variables().count(input))
        continue;
      for (ArcType type : {ArcType::Enable, ArcType::Disable})
        addTables(input, output, type,
                  enumerateThreeState(*expressions_[output], *released, inputs_, input, output,
                                      type));
    }
  }
  if (tables_.empty())
    throw std::runtime_error(cell_ + " has no arc");
  deck_ = writeDeck();
}

// One table for each output edge that the candidates reach.
void CellCharacteriser::Work::addTables(const std::string& input, const std::string& output,
                                        ArcType type, const std::vector<Candidate>& candidates) {
  for (Edge edge : {Edge::Rise, Edge::Fall}) {
    Table table;
    table.input = input;
    table.output = output;
    table.type = type;
    table.edge = edge;
    for (const Candidate& candidate : candidates)
      if (candidate.output_edge == edge)
        table.candidates.push_back(candidate);
    if (table.candidates.empty())
      continue;
    table.report.input = input;
    table.report.output = output;
    table.report.type = type;
    table.report.output_edge = edge;
    table.report.candidates = table.candidates.size();
    tables_.push_back(std::move(table));
  }
}

std::string CellCharacteriser::Work::writeDeck() {
  const liberty::Kit& kit = owner_.kit_;
  spice::CellBench bench;
  bench.title = cell_ + " at " + owner_.corner_.name;
  bench.verb = "cells";
  bench.cell = cell_;
  bench.netlist = fs::absolute(netlist_).string();
  bench.model_file = kit.model_file;
  bench.model_section = kit.model_section;
  bench.options = owner_.settings_.options();
  bench.temperature = owner_.corner_.temperature;
  bench.ports = spice::subcircuitPorts(netlist_, cell_);
  bench.supplies = {{kit.power_pin, owner_.corner_.voltage},
                    {kit.nwell_pin, owner_.corner_.voltage},
                    {kit.ground_pin, 0.0},
                    {kit.pwell_pin, 0.0}};
  bench.inputs = inputs_;
  bench.outputs = outputs_;
  for (const auto& [output, expression] : three_states_)
    bench.pulls.push_back(output);
  for (const std::string& port : bench.ports) {
    bool known = bench.supplies.count(port) ||
                 std::count(inputs_.begin(), inputs_.end(), port) ||
                 std::count(outputs_.begin(), outputs_.end(), port);
    if (!known)
      throw std::runtime_error(netlist_ + ": port " + port + " of " + cell_ +
                               " is neither a supply nor a pin of the Liberty cell");
  }

  fs::create_directories(owner_.deck_folder_);
  const std::string file = owner_.deck_folder_ + "/" + cell_ + ".sp";
  std::ofstream stream(file);
  stream << spice::cellDeck(bench);
  if (!stream)
    throw std::runtime_error("can't write deck " + file);
  return fs::absolute(file).string();
}

// ---------------------------------------------------------------------------
// Flow
// ---------------------------------------------------------------------------

CellReport CellCharacteriser::Work::run() {
  report_.cell = cell_;

  // The pool keeps workers on this cell's deck until the lease ends with the last stage,
  // in every path.
  spice::WorkerPool::Lease lease;
  try {
    prepare();
    lease = owner_.pool_.lease(deck_);

    stage("output capacitance");
    outputCapacitance();

    // A block searches every state of each output's driver, so no probe can lie over the limit
    stage("maximum capacitance");
    if (subject_.block()) {
      const std::vector<Search> searches = findMaxCapacitance(stateSearches());
      for (std::size_t k = 0; k < searches.size(); ++k)
        report_.state_searches[k].max_capacitance = searches[k].bracket.low;
      if (report_.failures.empty()) {
        stage("pulses");
        checkPulses();
      }
    } else {
      findMaxCapacitance(firstSearches());
    }
    if (report_.failures.empty()) {
      stage("probes");
      probe();
      for (int again = 0; again < 4 && !subject_.block() && report_.failures.empty(); ++again) {
        std::vector<Search> over = overLimit();
        if (over.empty())
          break;
        findMaxCapacitance(over);
        if (report_.failures.empty())
          probe();
      }

      stage("tables");
      std::vector<Point> points;
      for (Table& table : tables_)
        fillGrid(table, points);
      purpose_ = "full table";
      measureBySlew(points);
      for (Table& table : tables_)
        computeMaximum(table);

      stage("promotion");
      promote();

      stage("refinement");
      refine();

      stage("validation");
      validate();

      checkMaxCapacitance();
      if (owner_.table_done_)
        for (const Table& table : tables_) {
          TableReport done = table.report;
          done.slews = table.slews;
          done.loads = table.loads;
          owner_.table_done_(cell_, done);
        }

      stage("step test");
      stepTest();

      stage("pin capacitance");
      pinCapacitance();
    }
    stage("");
  } catch (const std::exception& error) {
    report_.failures.push_back(error.what());
  }
  lease.release();
  if (owner_.stage_start_ && !last_stage_.empty())
    owner_.stage_start_(cell_, deck_, "");

  for (Table& table : tables_) {
    table.report.slews = table.slews;
    table.report.loads = table.loads;
    table.report.delay = table.delay;
    table.report.slew = table.slew;
    // A block's arc whose table missed is left out and listed; a cell is left out whole
    for (const std::string& failure : table.report.failures)
      (subject_.block() ? report_.left_out : report_.failures)
          .push_back(std::string(timingTypeName(table.type)) + " " + table.input + " to " +
                     table.output + " " + spice::edgeName(table.edge) + ": " + failure);
    report_.tables.push_back(table.report);
  }
  report_.max_capacitance = max_capacitance_;
  for (const auto& [output, capacitance] : output_capacitance_)
    if (report_.max_capacitance.count(output))
      report_.max_capacitance[output] += capacitance;
  report_.output_capacitance = output_capacitance_;

  if (report_.failures.empty()) {
    try {
      assemble();
    } catch (const std::exception& error) {
      report_.failures.push_back(error.what());
    }
  }
  report_.passed = report_.failures.empty();
  return report_;
}

// ---------------------------------------------------------------------------
// Disable measurement
// ---------------------------------------------------------------------------

std::vector<Probe> disableProbes(const std::string& input, Edge input_edge,
                                 const std::string& output, Edge output_edge, double held_at,
                                 const liberty::Corner& corner, const Settings& settings) {
  const liberty::Thresholds& t = corner.thresholds;
  const double vdd = corner.voltage;
  const double in_share = input_edge == Edge::Rise ? t.input_rise : t.input_fall;
  const bool rises = output_edge == Edge::Rise;
  return {Probe::release(input, input_edge, in_share, output, output_edge,
                         settings.disable_share, held_at, 0.0, vdd),
          Probe::hold(output, held_at, rises ? 0.0 : vdd, settings.driven_share, 0.0, vdd)};
}

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

std::string Settings::endRule() const {
  return "chunk " + spice::exact(chunk_slews) + " slews, at least " + spice::exact(least_chunk) +
         " s, move " + spice::exact(rest_share) + ", settle " + spice::exact(settle_share) +
         ", window " + spice::exact(window_delays) + " delays and " +
         spice::exact(window_slews) + " slews, at least " + spice::exact(window_chunks) +
         " chunks, widened " + std::to_string(window_widenings) + " times by " +
         spice::exact(window_widening);
}

// ---------------------------------------------------------------------------
// Characteriser
// ---------------------------------------------------------------------------

CellCharacteriser::CellCharacteriser(spice::WorkerPool& pool, const liberty::Kit& kit,
                                     const liberty::Corner& corner, const Settings& settings,
                                     const std::string& deck_folder)
    : pool_(pool), kit_(kit), corner_(corner), settings_(settings), deck_folder_(deck_folder) {}

CellReport CellCharacteriser::characterise(const std::string& cell, const std::string& netlist) {
  Subject subject;
  subject.name    = cell;
  subject.netlist = netlist;
  return characterise(subject);
}

CellReport CellCharacteriser::characterise(const Subject& subject) {
  Work work(*this, subject);
  return work.run();
}

StudyReport CellCharacteriser::study(const Subject& subject, const StudyArc& arc,
                                     const std::vector<StudyTrial>& trials) {
  Work work(*this, subject);
  return work.study(arc, trials);
}

}  // namespace degray::arcs
