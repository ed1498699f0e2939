// ---------------------------------------------------------------------------
// playback.cpp     second simulation of three-state tables and output limits
// ---------------------------------------------------------------------------

#include "arcs/playback.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "arcs/function.h"
#include "arcs/table.h"
#include "liberty/error.h"
#include "spice/deck.h"

namespace degray::arcs {

namespace fs = std::filesystem;
using liberty::Attribute;
using liberty::Group;
using liberty::fail;
using liberty::failAt;
using spice::Edge;
using spice::Probe;
using spice::RunRequest;
using spice::RunResult;

namespace {

const char* const delay_kinds[]      = {"cell_rise", "cell_fall"};
const char* const transition_kinds[] = {"rise_transition", "fall_transition"};

std::string delayKind(Edge edge) {
  return edge == Edge::Rise ? "cell_rise" : "cell_fall";
}

std::string transitionKind(Edge edge) {
  return edge == Edge::Rise ? "rise_transition" : "fall_transition";
}

Edge edgeOf(const std::string& kind) {
  return kind == "cell_rise" || kind == "rise_transition" ? Edge::Rise : Edge::Fall;
}

std::string picoseconds(double seconds) {
  std::ostringstream text;
  text.precision(4);
  text << seconds * 1e12 << " ps";
  return text.str();
}

std::string femtofarads(double farads) {
  std::ostringstream text;
  text.precision(4);
  text << farads * 1e15 << " fF";
  return text.str();
}

// ---------------------------------------------------------------------------
// Liberty text
// ---------------------------------------------------------------------------

std::string readText(const std::string& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream)
    fail(file, ": cannot be opened");
  std::ostringstream text;
  text << stream.rdbuf();
  if (stream.bad())
    fail(file, ": cannot be read");
  return text.str();
}

// Numbers of one index or values string, separated by commas or blanks.
std::vector<double> numbers(const std::string& text, double unit, const std::string& file,
                            int line, const std::string& what) {
  std::string spaced = text;
  std::replace(spaced.begin(), spaced.end(), ',', ' ');
  std::istringstream words(spaced);
  std::vector<double> values;
  for (std::string word; words >> word;) {
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size() || !std::isfinite(value))
      failAt(file, line, what, " holds '", word, "', which is not a number");
    values.push_back(value * unit);
  }
  if (values.empty())
    failAt(file, line, what, " is empty");
  return values;
}

const Group* child(const Group& group, const std::string& kind, const std::string& name) {
  for (const auto& inner : group.groups)
    if (inner->kind == kind && !inner->names.empty() && inner->names.front() == name)
      return inner.get();
  return nullptr;
}

const Group* child(const Group& group, const std::string& kind) {
  for (const auto& inner : group.groups)
    if (inner->kind == kind)
      return inner.get();
  return nullptr;
}

std::vector<std::string> splitWords(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> found;
  for (std::string word; stream >> word;)
    found.push_back(word);
  return found;
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

// An index of the table's own replaces its template's, as Liberty allows.
std::vector<double> index(const Group& table, const Group& shape, const std::string& name,
                          double unit, const std::string& file, const std::string& where) {
  const Attribute* own = table.attribute(name);
  const Attribute* found = own ? own : shape.attribute(name);
  if (!found || found->values.size() != 1)
    failAt(file, table.line, where, " has no single ", name);
  std::vector<double> values = numbers(found->values.front(), unit, file, found->line, name);
  for (std::size_t k = 1; k < values.size(); ++k)
    if (!(values[k] > values[k - 1]))
      failAt(file, found->line, where, ": ", name, " does not rise at entry ", k);
  return values;
}

PlaybackTable readTable(const Group& table, const PlaybackLibrary& library,
                        const std::string& where) {
  const std::string& file = library.file;
  const liberty::Corner& corner = library.corner;
  const std::string shape_name = table.names.empty() ? "" : table.names.front();
  const Group* shape = child(*library.group, "lu_table_template", shape_name);
  if (!shape)
    failAt(file, table.line, where, " names template '", shape_name, "', which is not defined");
  if (shape->value("variable_1") != "input_net_transition" ||
      shape->value("variable_2") != "total_output_net_capacitance")
    failAt(file, shape->line, "template ", shape_name, " has variables '",
           shape->value("variable_1"), "' and '", shape->value("variable_2"),
           "', not input_net_transition and total_output_net_capacitance");

  PlaybackTable read;
  read.kind = table.kind;
  read.index_1 = index(table, *shape, "index_1", corner.time_unit, file, where);
  read.index_2 = index(table, *shape, "index_2", corner.capacitance_unit, file, where);

  const Attribute* values = table.attribute("values");
  if (!values)
    failAt(file, table.line, where, " has no values");
  const auto rows = static_cast<Eigen::Index>(read.index_1.size());
  const auto columns = static_cast<Eigen::Index>(read.index_2.size());
  if (static_cast<Eigen::Index>(values->values.size()) != rows)
    failAt(file, values->line, where, " has ", values->values.size(), " rows for ", rows,
           " index_1 entries");
  read.values.resize(rows, columns);
  for (Eigen::Index i = 0; i < rows; ++i) {
    const std::vector<double> row =
        numbers(values->values[static_cast<std::size_t>(i)], corner.time_unit, file,
                values->line, where + " row " + std::to_string(i));
    if (static_cast<Eigen::Index>(row.size()) != columns)
      failAt(file, values->line, where, " row ", i, " has ", row.size(), " values for ",
             columns, " index_2 entries");
    for (Eigen::Index j = 0; j < columns; ++j)
      read.values(i, j) = row[static_cast<std::size_t>(j)];
  }
  return read;
}

ArcType arcType(const Group& timing, bool three_state, const std::string& file,
                const std::string& where) {
  const std::string type = timing.value("timing_type", "combinational");
  if (type == "combinational")
    return ArcType::Combinational;
  if (three_state && type == "three_state_enable")
    return ArcType::Enable;
  if (three_state && type == "three_state_disable")
    return ArcType::Disable;
  failAt(file, timing.line, where, " has timing_type ", type, ", which a ",
         three_state ? "three-state" : "two-state", " output does not take");
}

// A single non-negative number in UNIT
double scalar(const Attribute& attribute, double unit, const std::string& file,
              const std::string& where) {
  const std::vector<double> values =
      attribute.values.size() == 1
          ? numbers(attribute.values.front(), unit, file, attribute.line, attribute.name)
          : std::vector<double>();
  if (values.size() != 1)
    failAt(file, attribute.line, where, ": ", attribute.name, " is not a single number");
  const double value = values.front();
  if (!(value >= 0))
    failAt(file, attribute.line, where, ": ", attribute.name, " is below 0");
  return value;
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

PlaybackBench writeDeck(const liberty::Kit& kit, const liberty::Corner& corner,
                        const PlaybackLibrary& library, const PlaybackCell& cell,
                        const std::string& netlist, const std::string& decks,
                        const PlaybackSettings& settings) {
  spice::CellBench bench;
  bench.title = cell.name + " at " + corner.name + ", playback";
  bench.verb = "playback";
  bench.cell = cell.name;
  bench.netlist = fs::absolute(netlist).string();
  bench.model_file = kit.model_file;
  bench.model_section = kit.model_section;
  bench.options = settings.deck_options + " " + settings.tolerances.text();
  bench.temperature = corner.temperature;
  bench.ports = spice::subcircuitPorts(netlist, cell.name);
  bench.supplies = {{kit.power_pin, corner.voltage},
                    {kit.nwell_pin, corner.voltage},
                    {kit.ground_pin, 0.0},
                    {kit.pwell_pin, 0.0}};
  bench.inputs = cell.inputs;
  bench.outputs = cell.outputs;
  for (const PlaybackOutput& output : cell.output_pins)
    if (output.threeState())
      bench.pulls.push_back(output.pin);

  // ports against pins
  auto named = [](const std::vector<std::string>& pins, const std::string& pin) {
    return std::find(pins.begin(), pins.end(), pin) != pins.end();
  };
  for (const std::string& port : bench.ports)
    if (!bench.supplies.count(port) && !named(cell.inputs, port) && !named(cell.outputs, port))
      fail(netlist, ": port ", port, " of ", cell.name,
           " is neither a supply nor a pin of the written cell");
  for (const auto& pins : {cell.inputs, cell.outputs})
    for (const std::string& pin : pins)
      if (!named(bench.ports, pin))
        fail(netlist, ": pin ", pin, " of the written cell is no port of ", cell.name);

  fs::create_directories(decks);
  const std::string file = decks + "/" + cell.name + ".sp";
  std::ofstream stream(file);
  stream << spice::cellDeck(bench);
  if (!stream)
    fail("can't write deck ", file);

  PlaybackBench played;
  played.deck = fs::absolute(file).string();
  played.inputs = cell.inputs;
  played.outputs = cell.outputs;
  played.pulled = bench.pulls;
  played.corner = library.corner;
  return played;
}

// Library corner against the kit's
void checkCorner(const liberty::Corner& library, const liberty::Corner& corner) {
  const bool voltage = std::fabs(library.voltage - corner.voltage) <= 1e-9 * corner.voltage;
  const bool temperature = std::fabs(library.temperature - corner.temperature) <= 1e-9;
  if (!voltage || !temperature)
    fail(library.file, ": written at ", library.voltage, " V and ", library.temperature,
         " C, while the kit corner ", corner.name, " is at ", corner.voltage, " V and ",
         corner.temperature, " C");
}

// ---------------------------------------------------------------------------
// Plan of the runs
// ---------------------------------------------------------------------------

struct Prepared {
  PlaybackCell cell;
  PlaybackBench bench;
};

// Runs whose greatest figure a row compares: each candidate of one output edge of a timing
// group at one point, or each candidate of an output at its max_capacitance.
struct Job {
  std::string label;
  std::size_t first = 0;
  std::size_t count = 0;
};

struct Plan {
  std::vector<PlaybackRun> runs;
  std::vector<RunRequest> requests;
  std::vector<std::size_t> benches;
  std::vector<Job> jobs;
  std::vector<std::pair<PlaybackRow, std::size_t>> rows;          // row and its job
  std::vector<std::pair<MaxCapacitanceRow, std::size_t>> maxima;  // row and its job

  void append(Plan&& other) {
    const std::size_t run_offset = runs.size();
    const std::size_t job_offset = jobs.size();
    runs.insert(runs.end(), other.runs.begin(), other.runs.end());
    requests.insert(requests.end(), other.requests.begin(), other.requests.end());
    benches.insert(benches.end(), other.benches.begin(), other.benches.end());
    for (Job& job : other.jobs) {
      job.first += run_offset;
      jobs.push_back(job);
    }
    for (auto& [row, job] : other.rows)
      rows.emplace_back(row, job + job_offset);
    for (auto& [row, job] : other.maxima)
      maxima.emplace_back(row, job + job_offset);
  }
};

// A run at one point, expecting what TIMING's own tables give there
PlaybackRun expectedRun(const PlaybackTiming& timing, Edge edge, double slew, double total,
                        double external) {
  PlaybackRun run;
  run.slew = slew;
  run.total = total;
  run.external = external;
  const PlaybackTable* delay = timing.table(delayKind(edge));
  run.expected_delay =
      std::max(0.0, interpolate(delay->index_1, delay->index_2, delay->values, slew, total));
  if (timing.type != ArcType::Disable) {
    const PlaybackTable* transition = timing.table(transitionKind(edge));
    run.expected_slew =
        interpolate(transition->index_1, transition->index_2, transition->values, slew, total);
  }
  return run;
}

Plan planCell(const Prepared& prepared, std::size_t bench, const PlaybackSettings& settings) {
  const PlaybackCell& cell = prepared.cell;
  Plan plan;
  using Key = std::tuple<std::string, std::string, ArcType, Edge, double, double>;
  std::map<Key, std::size_t> jobs;

  for (const PlaybackOutput& output : cell.output_pins) {
    if (!output.threeState())
      continue;
    for (const PlaybackTiming& timing : output.timings) {
      const std::vector<Candidate> candidates = playbackCandidates(cell, output, timing);
      const std::string arc = cell.name + " " + timing.related_pin + " to " + output.pin + " " +
                              timingTypeName(timing.type);

      for (const PlaybackTable& table : timing.tables) {
        const Edge edge = edgeOf(table.kind);
        for (const PlaybackPoint& point : choosePoints(table, output.capacitance)) {
          const Key key{output.pin, timing.related_pin, timing.type, edge, point.slew,
                        point.total};
          auto found = jobs.find(key);
          if (found == jobs.end()) {
            Job job;
            job.label = arc + " " + spice::edgeName(edge) + " at " + picoseconds(point.slew) +
                        " and " + femtofarads(point.total);
            job.first = plan.runs.size();
            PlaybackRun run =
                expectedRun(timing, edge, point.slew, point.total, point.external);
            for (const Candidate& candidate : candidates)
              if (candidate.output_edge == edge) {
                run.candidate = candidate;
                plan.runs.push_back(run);
                plan.requests.push_back(playbackRequest(prepared.bench, run, settings));
                plan.benches.push_back(bench);
              }
            job.count = plan.runs.size() - job.first;
            if (job.count == 0)
              throw std::runtime_error(arc + ": no candidate gives " + output.pin + " " +
                                       spice::edgeName(edge));
            found = jobs.emplace(key, plan.jobs.size()).first;
            plan.jobs.push_back(job);
          }

          PlaybackRow row;
          row.cell = cell.name;
          row.pin = output.pin;
          row.related_pin = timing.related_pin;
          row.timing_type = timingTypeName(timing.type);
          row.table = table.kind;
          row.where = point.where;
          row.slew = point.slew;
          row.total = point.total;
          row.external = point.external;
          row.table_value = point.value;
          plan.rows.emplace_back(row, found->second);
        }
      }
    }
  }
  return plan;
}

// Every combinational candidate of each output at its max_capacitance, and every enable
// candidate of a three-state one. An output that can't be planned is a failure of its own, so
// that the cell's other rows still run.
Plan planMaxima(const PlaybackLibrary& library, const Prepared& prepared, std::size_t bench,
                const PlaybackSettings& settings, std::vector<std::string>& failures) {
  const PlaybackCell& cell = prepared.cell;
  Plan plan;
  for (const PlaybackOutput& output : cell.output_pins) {
    MaxCapacitanceRow row;
    try {
      row = maxCapacitancePoint(library, cell, output);
    } catch (const std::exception& error) {
      failures.push_back(error.what());
      continue;
    }

    Job job;
    job.label = cell.name + " " + output.pin + " at max_capacitance " +
                femtofarads(row.max_capacitance);
    try {
      Plan own;
      for (const PlaybackTiming& timing : output.timings) {
        if (timing.type == ArcType::Disable)
          continue;
        for (const Candidate& candidate : playbackCandidates(cell, output, timing)) {
          PlaybackRun run = expectedRun(timing, candidate.output_edge, row.slew,
                                        row.max_capacitance, row.external);
          run.candidate = candidate;
          own.runs.push_back(run);
          own.requests.push_back(playbackRequest(prepared.bench, run, settings));
          own.benches.push_back(bench);
        }
      }
      job.count = own.runs.size();
      if (job.count == 0)
        throw std::runtime_error("no candidate moves the output");
      own.jobs.push_back(job);
      own.maxima.emplace_back(row, 0);
      plan.append(std::move(own));
    } catch (const std::exception& error) {
      failures.push_back(job.label + ": " + error.what());
    }
  }
  return plan;
}

}  // namespace

// ---------------------------------------------------------------------------
// Library model
// ---------------------------------------------------------------------------

const PlaybackTable* PlaybackTiming::table(const std::string& kind) const {
  for (const PlaybackTable& entry : tables)
    if (entry.kind == kind)
      return &entry;
  return nullptr;
}

PlaybackLibrary readPlaybackLibrary(const std::string& file) {
  PlaybackLibrary library;
  library.file = file;
  library.group = liberty::parseLiberty(readText(file), file);
  if (library.group->kind != "library")
    failAt(file, library.group->line, "expected a library group, found ", library.group->kind);
  library.corner = liberty::readHeader(file);
  return library;
}

PlaybackCell readPlaybackCell(const PlaybackLibrary& library, const std::string& name) {
  const std::string& file = library.file;
  const liberty::Corner& corner = library.corner;
  const Group* group = child(*library.group, "cell", name);
  if (!group)
    fail(file, ": cell ", name, " not found");

  PlaybackCell cell;
  cell.name = name;
  for (const auto& pin : group->groups) {
    if (pin->kind == "bus" || pin->kind == "bundle")
      failAt(file, pin->line, "cell ", name, ": ", pin->kind, " groups are not played back");
    if (pin->kind != "pin")
      continue;
    if (pin->names.empty())
      failAt(file, pin->line, "cell ", name, ": pin group has no name");

    const std::string direction = pin->value("direction");
    for (const std::string& pin_name : pin->names) {
      const std::string where = "cell " + name + " pin " + pin_name;
      if (direction == "input") {
        cell.inputs.push_back(pin_name);
        continue;
      }
      if (direction != "output")
        failAt(file, pin->line, where, " is '", direction, "', neither input nor output");
      cell.outputs.push_back(pin_name);

      PlaybackOutput output;
      output.pin = pin_name;
      output.function = pin->value("function");
      output.three_state = pin->value("three_state");
      const bool three_state = output.threeState();
      if (output.function.empty())
        failAt(file, pin->line, where, " has no function");

      // capacitance, the offset of the load index
      const Attribute* capacitance = pin->attribute("capacitance");
      if (!capacitance && three_state)
        failAt(file, pin->line, where,
               " is three-state and has no capacitance, so its load index has no offset");
      if (capacitance)
        output.capacitance = scalar(*capacitance, corner.capacitance_unit, file, where);

      // limits
      if (const Attribute* limit = pin->attribute("max_capacitance"))
        output.max_capacitance = scalar(*limit, corner.capacitance_unit, file, where);
      if (const Attribute* limit = pin->attribute("max_transition"))
        output.max_transition = scalar(*limit, corner.time_unit, file, where);

      // timing groups
      for (const auto& timing : pin->groups) {
        if (timing->kind != "timing")
          continue;
        const std::vector<std::string> related = splitWords(timing->value("related_pin"));
        if (related.empty())
          failAt(file, timing->line, where, ": timing group has no related_pin");
        const ArcType type = arcType(*timing, three_state, file, where);
        const std::string at = where + " " + timingTypeName(type);

        std::vector<PlaybackTable> tables;
        std::vector<const char*> kinds(std::begin(delay_kinds), std::end(delay_kinds));
        if (type != ArcType::Disable)
          kinds.insert(kinds.end(), std::begin(transition_kinds), std::end(transition_kinds));
        for (const char* kind : kinds) {
          const Group* table = child(*timing, kind);
          if (!table)
            failAt(file, timing->line, at, " has no ", kind);
          tables.push_back(readTable(*table, library, at + " " + kind));
        }
        for (const std::string& input : related)
          output.timings.push_back({input, type, tables});
      }
      if (output.timings.empty() && three_state)
        failAt(file, pin->line, where, " has no timing group");
      cell.output_pins.push_back(std::move(output));
    }
  }

  const bool played = std::any_of(
      cell.output_pins.begin(), cell.output_pins.end(), [](const PlaybackOutput& output) {
        return output.threeState() || output.max_capacitance.has_value();
      });
  if (!played)
    failAt(file, group->line, "cell ", name,
           " has neither a three-state output nor an output with max_capacitance");
  return cell;
}

// ---------------------------------------------------------------------------
// Points and comparison
// ---------------------------------------------------------------------------

double externalLoad(double total, double pin) {
  if (!(pin >= 0))
    throw std::invalid_argument("a pin capacitance below 0 F");
  if (!(total >= pin))
    throw std::invalid_argument("total load " + femtofarads(total) + " lies under the pin's own " +
                                femtofarads(pin));
  return total - pin;
}

std::vector<PlaybackPoint> choosePoints(const PlaybackTable& table, double pin_capacitance) {
  const std::size_t count_1 = table.index_1.size();
  const std::size_t count_2 = table.index_2.size();
  if (count_1 < 3 || count_2 < 3)
    throw std::invalid_argument(table.kind + " has " + std::to_string(count_1) + " x " +
                                std::to_string(count_2) +
                                " points; playback needs three on each axis");
  const std::size_t i = count_1 / 2;
  const std::size_t j = count_2 / 2;
  const auto row = static_cast<Eigen::Index>(i);
  const auto column = static_cast<Eigen::Index>(j);

  PlaybackPoint grid;
  grid.where = "grid";
  grid.slew = table.index_1[i];
  grid.total = table.index_2[j];
  grid.external = externalLoad(grid.total, pin_capacitance);
  grid.value = table.values(row, column);

  PlaybackPoint between;
  between.where = "between";
  between.slew = 0.5 * (table.index_1[i] + table.index_1[i + 1]);
  between.total = 0.5 * (table.index_2[j] + table.index_2[j + 1]);
  between.external = externalLoad(between.total, pin_capacitance);
  between.value =
      interpolate(table.index_1, table.index_2, table.values, between.slew, between.total);
  return {grid, between};
}

Comparison compare(double table, const std::vector<double>& candidates,
                   const PlaybackSettings& settings) {
  Comparison comparison;
  comparison.ngspice = candidates[greatest(candidates)];
  comparison.error = table - comparison.ngspice;
  comparison.within =
      withinBound(table, comparison.ngspice, settings.bound_share, settings.bound_floor);
  return comparison;
}

std::vector<Candidate> playbackCandidates(const PlaybackCell& cell, const PlaybackOutput& output,
                                          const PlaybackTiming& timing) {
  const ExpressionPtr function = Expression::parse(output.function);
  const ExpressionPtr released =
      output.threeState() ? Expression::parse(output.three_state) : nullptr;

  // inputs that the output reads
  std::set<std::string> read = function->variables();
  if (released) {
    const std::set<std::string> enables = released->variables();
    read.insert(enables.begin(), enables.end());
  }
  read.insert(timing.related_pin);
  std::vector<std::string> varied;
  for (const std::string& input : cell.inputs)
    if (read.count(input))
      varied.push_back(input);

  std::vector<Candidate> found =
      timing.type == ArcType::Combinational
          ? enumerateCandidates(*function, varied, timing.related_pin, output.pin,
                                released.get())
          : enumerateThreeState(*function, *released, varied, timing.related_pin, output.pin,
                                timing.type);
  for (Candidate& candidate : found)
    for (const std::string& input : cell.inputs)
      if (input != candidate.input)
        candidate.side.emplace(input, false);
  return found;
}

// ---------------------------------------------------------------------------
// Stimuli and requests
// ---------------------------------------------------------------------------

double fullRamp(const liberty::Corner& corner, double slew, Edge edge) {
  const liberty::Thresholds& t = corner.thresholds;
  const double span =
      edge == Edge::Rise ? t.upper_rise - t.lower_rise : t.upper_fall - t.lower_fall;
  return slew * corner.slew_derate / span;
}

// A released output moves only through its pull, and an RC step takes RC ln 4 from 20 % to 80 %.
double stepSlew(const PlaybackRun& run, const PlaybackSettings& settings) {
  if (run.candidate.type != ArcType::Disable)
    return run.expected_slew;
  return settings.pull_resistance * run.total * std::log(4.0);
}

RunRequest playbackRequest(const PlaybackBench& bench, const PlaybackRun& run,
                           const PlaybackSettings& settings) {
  const liberty::Corner& corner = bench.corner;
  const liberty::Thresholds& t = corner.thresholds;
  const double vdd = corner.voltage;
  const Candidate& candidate = run.candidate;
  const bool enable = candidate.type == ArcType::Enable;
  const bool disable = candidate.type == ArcType::Disable;
  const double full = fullRamp(corner, run.slew, candidate.input_edge);
  const double start = settings.lead;
  auto level = [vdd](bool high) { return high ? vdd : 0.0; };

  RunRequest request;
  request.deck = bench.deck;
  request.options = settings.tolerances.text();
  request.max_step =
      largestStep(settings.step_rule, full, stepSlew(run, settings)) * settings.step_scale;

  // inputs
  for (const std::string& pin : bench.inputs) {
    if (pin == candidate.input) {
      const double from = level(candidate.input_edge == Edge::Fall);
      request.alters.push_back(
          spice::pwlAlter(pin, {{0, from}, {start, from}, {start + full, vdd - from}}));
      continue;
    }
    const double flat = level(candidate.side.at(pin));
    request.alters.push_back(spice::pwlAlter(pin, {{0, flat}, {start, flat}}));
  }

  // loads, pulls and keepers
  for (const std::string& pin : bench.outputs)
    request.alters.push_back(
        spice::loadAlter(pin, pin == candidate.output ? run.external : settings.other_load));
  for (const std::string& pin : bench.pulled) {
    if (enable && pin == candidate.output) {
      for (std::string& alter :
           spice::enableStartAlters(pin, level(candidate.output_edge == Edge::Fall), start,
                                    settings.keeper_conductance))
        request.alters.push_back(std::move(alter));
      continue;
    }
    if (disable && pin == candidate.output) {
      const double rail = level(candidate.output_edge == Edge::Rise);
      request.alters.push_back(spice::pullAlter(pin, settings.pull_resistance));
      request.alters.push_back(spice::pullSourceAlter(pin, {{0, rail}, {start, rail}}));
    } else {
      request.alters.push_back(spice::pullAlter(pin, spice::open_pull));
      request.alters.push_back(spice::pullSourceAlter(pin, {{0, 0.0}, {start, 0.0}}));
    }
    request.alters.push_back(spice::keeperAlter(pin, {{0, 0.0}, {start, 0.0}}));
  }

  // probes
  const Edge in = candidate.input_edge;
  const Edge out = candidate.output_edge;
  const double in_share = in == Edge::Rise ? t.input_rise : t.input_fall;
  const std::string node_in = spice::nodeName(candidate.input);
  const std::string node_out = spice::nodeName(candidate.output);
  const double delay = std::max(0.0, run.expected_delay);

  if (disable) {
    const double rc = settings.pull_resistance * run.total;
    request.stop = start + 2 * full + 3 * delay + 0.5 * rc + settings.window_tail;
    request.probes = {
        Probe::release(node_in, in, in_share, node_out, out, settings.disable_share, start, 0.0,
                       vdd),
        Probe::hold(node_out, start, level(out == Edge::Fall), settings.driven_share, 0.0, vdd)};
    return request;
  }

  const double out_share = out == Edge::Rise ? t.output_rise : t.output_fall;
  const double lower = out == Edge::Rise ? t.lower_rise : t.lower_fall;
  const double upper = out == Edge::Rise ? t.upper_rise : t.upper_fall;
  const double slew = std::max(0.0, stepSlew(run, settings));
  request.stop = start + 2 * full + 3 * delay + 6 * slew + settings.window_tail;
  request.probes = {
      Probe::delay(node_in, in, in_share, node_out, out, out_share, 0.0, vdd),
      Probe::slew(node_out, out, lower, upper, corner.slew_derate, 0.0, vdd),
      Probe::settle(node_out, level(out == Edge::Rise), settings.settle_share, 0.0, vdd)};
  if (enable)
    request.probes.push_back(Probe::atRail(node_out, start, level(out == Edge::Fall),
                                           settings.rail_share, 0.0, vdd));
  return request;
}

// ---------------------------------------------------------------------------
// Output capacitance
// ---------------------------------------------------------------------------

RunRequest capacitanceRequest(const PlaybackBench& bench, const std::string& output,
                              const std::map<std::string, bool>& state, Edge edge,
                              double written, const PlaybackSettings& settings) {
  const double vdd = bench.corner.voltage;
  const double from = edge == Edge::Rise ? 0.0 : vdd;
  const double lead = settings.lead;
  const double rc = settings.pull_resistance * written;

  RunRequest request;
  request.deck = bench.deck;
  request.options = settings.tolerances.text();
  request.max_step = std::min(10e-12, 0.02 * rc);
  request.stop = lead + settings.step_ramp + 10 * rc;
  for (const std::string& pin : bench.inputs) {
    const double level = state.at(pin) ? vdd : 0.0;
    request.alters.push_back(spice::pwlAlter(pin, {{0, level}, {lead, level}}));
  }
  for (const std::string& pin : bench.outputs)
    request.alters.push_back(spice::loadAlter(pin, pin == output ? 0.0 : settings.other_load));
  for (const std::string& pin : bench.pulled) {
    if (pin == output) {
      request.alters.push_back(spice::pullAlter(pin, settings.pull_resistance));
      request.alters.push_back(spice::pullSourceAlter(
          pin, {{0, from}, {lead, from}, {lead + settings.step_ramp, vdd - from}}));
    } else {
      request.alters.push_back(spice::pullAlter(pin, spice::open_pull));
      request.alters.push_back(spice::pullSourceAlter(pin, {{0, 0.0}, {lead, 0.0}}));
    }
    request.alters.push_back(spice::keeperAlter(pin, {{0, 0.0}, {lead, 0.0}}));
  }
  request.probes = {Probe::delay(spice::pullNodeName(output), edge, 0.5,
                                 spice::nodeName(output), edge, 0.5, 0.0, vdd)};
  return request;
}

double stepCapacitance(double delay, const PlaybackSettings& settings) {
  return delay / (settings.pull_resistance * std::log(2.0));
}

CapacitanceRow compareCapacitance(double written,
                                  const std::vector<std::pair<double, double>>& states,
                                  const PlaybackSettings& settings) {
  if (states.empty())
    throw std::invalid_argument("no releasing state to compare the capacitance in");
  CapacitanceRow row;
  row.written = written;
  row.measured = true;
  row.ngspice = -1;
  for (const auto& [rise, fall] : states)
    row.ngspice = std::max(row.ngspice, 0.5 * (rise + fall));
  row.within = std::fabs(written - row.ngspice) <= settings.capacitance_share * row.ngspice;
  return row;
}

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

MaxCapacitanceRow maxCapacitancePoint(const PlaybackLibrary& library, const PlaybackCell& cell,
                                      const PlaybackOutput& output) {
  const std::string where = "cell " + cell.name + " pin " + output.pin;
  if (!output.max_capacitance)
    fail(library.file, ": ", where, " has no max_capacitance");
  if (output.timings.empty() || output.timings.front().tables.empty())
    fail(library.file, ": ", where, " has no table to take its first input slew from");

  MaxCapacitanceRow row;
  row.cell = cell.name;
  row.pin = output.pin;
  row.slew = output.timings.front().tables.front().index_1.front();
  row.max_capacitance = *output.max_capacitance;
  try {
    row.external = externalLoad(row.max_capacitance, output.capacitance);
  } catch (const std::invalid_argument& error) {
    fail(library.file, ": ", where, " max_capacitance: ", error.what());
  }
  row.max_transition = output.max_transition.value_or(library.corner.default_max_transition);
  return row;
}

MaxCapacitanceRow compareMaxCapacitance(MaxCapacitanceRow row, const std::vector<double>& slews,
                                        const PlaybackSettings& settings) {
  const Comparison comparison = compare(row.max_transition, slews, settings);
  row.measured = true;
  row.ngspice = comparison.ngspice;
  row.error = comparison.error;
  row.within = comparison.within;
  return row;
}

// ---------------------------------------------------------------------------
// Whole playback
// ---------------------------------------------------------------------------

namespace {

// The library's own name first, then the kit's prefixed one
std::string cellName(const PlaybackLibrary& library, const std::string& name,
                     const std::string& prefix) {
  if (child(*library.group, "cell", name))
    return name;
  const std::string prefixed = prefix + "__" + name;
  if (child(*library.group, "cell", prefixed))
    return prefixed;
  fail(library.file, ": cell ", name, " not found, nor ", prefixed);
}

}  // namespace

std::size_t PlaybackResult::missed() const {
  auto out = [](const auto& row) { return !row.within; };
  return static_cast<std::size_t>(std::count_if(rows.begin(), rows.end(), out) +
                                  std::count_if(capacitances.begin(), capacitances.end(), out) +
                                  std::count_if(maxima.begin(), maxima.end(), out));
}

PlaybackResult playBack(spice::WorkerPool& pool, const liberty::Kit& kit,
                        const liberty::Corner& corner, const std::string& library,
                        const std::vector<std::string>& cells, const std::string& netlists,
                        const std::map<std::string, std::string>& netlist_files,
                        const std::string& decks, const PlaybackSettings& settings) {
  PlaybackResult result;
  PlaybackLibrary written;
  try {
    written = readPlaybackLibrary(library);
    checkCorner(written.corner, corner);
  } catch (const std::exception& error) {
    result.failures.push_back(error.what());
    return result;
  }

  // netlists given by cell
  std::map<std::string, std::string> files;
  for (const auto& [name, file] : netlist_files) {
    try {
      files[cellName(written, name, kit.library)] = file;
    } catch (const std::exception& error) {
      result.failures.push_back("netlist " + file + ": " + error.what());
    }
  }

  // cells and decks
  std::vector<Prepared> prepared;
  Plan plan;
  std::set<std::string> named;
  for (const std::string& given : cells) {
    std::string name;
    try {
      name = cellName(written, given, kit.library);
    } catch (const std::exception& error) {
      result.failures.push_back(given + ": " + error.what());
      continue;
    }
    if (!named.insert(name).second) {
      result.failures.push_back(name + " is named twice");
      continue;
    }
    try {
      Prepared cell;
      cell.cell = readPlaybackCell(written, name);
      const auto file = files.find(name);
      const std::string netlist =
          file != files.end() ? file->second : netlists + "/" + name + ".spice";
      if (!fs::exists(netlist))
        fail(netlist, file != files.end() ? " is missing"
                                          : " is missing; run signoff extract signoff/cells.toml "
                                            "first");
      cell.bench = writeDeck(kit, corner, written, cell.cell, netlist, decks, settings);
      Plan own = planCell(cell, prepared.size(), settings);
      own.append(planMaxima(written, cell, prepared.size(), settings, result.failures));
      prepared.push_back(std::move(cell));
      plan.append(std::move(own));
    } catch (const std::exception& error) {
      result.failures.push_back(name + ": " + error.what());
    }
  }
  for (const auto& [name, file] : files)
    if (!named.count(name))
      result.failures.push_back("netlist " + file + " is for " + name + ", which is not played");
  if (prepared.empty())
    return result;

  // runs
  std::vector<RunRequest>& requests = plan.requests;
  pool.plan(prepared.size());
  std::vector<spice::WorkerPool::Lease> leases;
  for (const Prepared& cell : prepared)
    leases.push_back(pool.lease(cell.bench.deck));
  std::vector<RunResult> results = pool.run(requests);

  // A table slower than the cell gives a coarse step, so a run whose measured slew asks for
  // a shorter one runs again with that slew expected.
  std::vector<std::size_t> again;
  for (std::size_t k = 0; k < requests.size(); ++k) {
    PlaybackRun& run = plan.runs[k];
    if (!results[k].ok || run.candidate.type == ArcType::Disable)
      continue;
    const double measured = results[k].values[1];
    if (!(measured > 0))
      continue;
    const double full = fullRamp(written.corner, run.slew, run.candidate.input_edge);
    const double rule = largestStep(settings.step_rule, full, measured) * settings.step_scale;
    if (requests[k].max_step > rule * (1 + 1e-9)) {
      run.expected_slew = measured;
      requests[k] = playbackRequest(prepared[plan.benches[k]].bench, run, settings);
      again.push_back(k);
    }
  }
  if (!again.empty()) {
    std::vector<RunRequest> repeated;
    for (std::size_t k : again)
      repeated.push_back(requests[k]);
    const std::vector<RunResult> second = pool.run(repeated);
    for (std::size_t r = 0; r < again.size(); ++r)
      results[again[r]] = second[r];
  }

  // output capacitance, in every state that releases the output, both edges
  struct Step {
    std::size_t cell;
    std::size_t output;
    std::size_t state;
    Edge edge;
  };
  std::vector<Step> steps;
  std::vector<RunRequest> step_requests;
  std::vector<std::vector<std::map<std::string, bool>>> releasing;
  for (std::size_t c = 0; c < prepared.size(); ++c) {
    const PlaybackCell& cell = prepared[c].cell;
    for (const PlaybackOutput& output : cell.output_pins) {
      if (!output.threeState())
        continue;
      const ExpressionPtr released = Expression::parse(output.three_state);
      releasing.emplace_back();
      const std::size_t states = std::size_t{1} << cell.inputs.size();
      for (std::size_t state = 0; state < states; ++state) {
        std::map<std::string, bool> levels;
        for (std::size_t k = 0; k < cell.inputs.size(); ++k)
          levels[cell.inputs[k]] = (state >> (cell.inputs.size() - 1 - k)) & 1;
        if (!released->evaluate(levels))
          continue;
        for (Edge edge : {Edge::Rise, Edge::Fall}) {
          steps.push_back({c, releasing.size() - 1, releasing.back().size(), edge});
          step_requests.push_back(capacitanceRequest(prepared[c].bench, output.pin, levels, edge,
                                                     output.capacitance, settings));
        }
        releasing.back().push_back(levels);
      }
    }
  }
  const std::vector<RunResult> step_results = pool.run(step_requests);
  leases.clear();
  result.runs = static_cast<long>(requests.size() + again.size() + step_requests.size());
  result.reruns = static_cast<long>(again.size());

  std::size_t group = 0;
  for (std::size_t c = 0; c < prepared.size(); ++c)
    for (const PlaybackOutput& output : prepared[c].cell.output_pins) {
      if (!output.threeState())
        continue;
      std::vector<std::pair<double, double>> states(releasing[group].size());
      bool complete = !states.empty();
      for (std::size_t k = 0; k < steps.size(); ++k) {
        if (steps[k].output != group)
          continue;
        if (!step_results[k].ok) {
          result.failures.push_back(prepared[c].cell.name + " " + output.pin +
                                    " capacitance step: " + step_results[k].error);
          complete = false;
          continue;
        }
        const double farads = stepCapacitance(step_results[k].values[0], settings);
        auto& pair = states[steps[k].state];
        (steps[k].edge == Edge::Rise ? pair.first : pair.second) = farads;
      }
      CapacitanceRow row;
      row.written = output.capacitance;
      if (complete)
        row = compareCapacitance(output.capacitance, states, settings);
      row.cell = prepared[c].cell.name;
      row.pin = output.pin;
      result.capacitances.push_back(row);
      ++group;
    }

  // comparison
  std::set<std::size_t> reported;
  auto figures = [&](const Job& job, std::size_t figure) {
    std::vector<double> values;
    for (std::size_t k = job.first; k < job.first + job.count; ++k) {
      if (!results[k].ok) {
        if (reported.insert(k).second)
          result.failures.push_back(job.label + ", " + plan.runs[k].candidate.label() + ": " +
                                    results[k].error);
        continue;
      }
      values.push_back(results[k].values[figure]);
    }
    return values;
  };
  for (auto& [row, index] : plan.rows) {
    const Job& job = plan.jobs[index];
    const bool delay = row.table == "cell_rise" || row.table == "cell_fall";
    const std::vector<double> values = figures(job, delay ? 0 : 1);
    if (values.size() == job.count) {
      const Comparison comparison = compare(row.table_value, values, settings);
      row.measured = true;
      row.ngspice = comparison.ngspice;
      row.error = comparison.error;
      row.within = comparison.within;
    }
    result.rows.push_back(row);
  }
  for (auto& [row, index] : plan.maxima) {
    const Job& job = plan.jobs[index];
    const std::vector<double> slews = figures(job, 1);
    result.maxima.push_back(slews.size() == job.count
                                ? compareMaxCapacitance(row, slews, settings)
                                : row);
  }
  return result;
}

}  // namespace degray::arcs
