// ---------------------------------------------------------------------------
// playback.h     second simulation of three-state tables and output limits
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "arcs/search.h"
#include "arcs/step.h"
#include "liberty/kit.h"
#include "liberty/reader.h"
#include "spice/pool.h"
#include "spice/run.h"

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

// The playback's own copy of the measurement conventions, so that a change to the
// characterisation's settings does not move the check with it.
struct PlaybackSettings {
  double bound_share     = 0.05;
  double bound_floor     = 2e-12;     // s
  double step_scale      = 0.5;       // share of the characterisation's step rule
  double lead            = 20e-12;    // s, flat inputs before the first edge
  double keeper_conductance = 1;      // S, an enable's output before its edge
  double rail_share      = 0.001;     // an enable's output at its rail, at most
  double settle_share    = 0.01;
  double pull_resistance = 10e3;      // ohm, disable
  double disable_share   = 0.1;       // share of the swing a disabled output moves
  double driven_share    = 0.25;      // a disable's output against its pull, at most
  double other_load      = 0.5e-15;   // F, outputs not measured
  double window_tail     = 50e-12;    // s, after the expected output edge
  double capacitance_share = 0.25;    // output capacitance, two definitions apart
  double step_ramp       = 1e-12;     // s, the pull's step into a released output
  StepRule step_rule;                 // the characterisation's
  spice::Tolerances tolerances;
  std::string deck_options = "noinit klu";
};

// ---------------------------------------------------------------------------
// Library model, SI units
// ---------------------------------------------------------------------------

// values(i, j) belongs to index_1[i] (input slew) and index_2[j] (total output net capacitance).
struct PlaybackTable {
  std::string kind;                     // cell_rise, cell_fall, rise_transition, fall_transition
  std::vector<double> index_1;          // s
  std::vector<double> index_2;          // F
  Eigen::MatrixXd values;               // s
};

struct PlaybackTiming {
  std::string related_pin;
  ArcType type = ArcType::Combinational;
  std::vector<PlaybackTable> tables;    // the played kinds only

  const PlaybackTable* table(const std::string& kind) const;
};

struct PlaybackOutput {
  std::string pin;
  std::string function;
  std::string three_state;              // empty on a two-state output
  double capacitance = 0;               // F, off-state, the index offset, 0 when absent
  std::optional<double> max_capacitance;  // F, total
  std::optional<double> max_transition;   // s, the pin's own
  std::vector<PlaybackTiming> timings;

  bool threeState() const { return !three_state.empty(); }
};

struct PlaybackCell {
  std::string name;
  std::vector<std::string> inputs;      // in the library's order
  std::vector<std::string> outputs;
  std::vector<PlaybackOutput> output_pins;  // in the library's order
};

// Written library and its header
struct PlaybackLibrary {
  std::string file;
  liberty::Corner corner;
  std::unique_ptr<liberty::Group> group;
};

// Throws naming the file when it is missing, garbled or lacks a header attribute.
PlaybackLibrary readPlaybackLibrary(const std::string& file);

// Outputs of CELL with the tables played back. A disable's transitions are the scalar 0 and
// are left unread. Throws "file:line: message" when the cell is absent, when it has neither a
// three-state output nor an output with max_capacitance, when an output lacks its function or
// a played table, or when a three-state output lacks its capacitance or a timing group.
PlaybackCell readPlaybackCell(const PlaybackLibrary& library, const std::string& cell);

// ---------------------------------------------------------------------------
// Points and comparison
// ---------------------------------------------------------------------------

// Simulated load of an output whose table is indexed by TOTAL net capacitance and which carries
// PIN itself. Throws when PIN is negative or exceeds TOTAL.
double externalLoad(double total, double pin);

struct PlaybackPoint {
  std::string where;                    // grid, between
  double slew = 0;                      // s
  double total = 0;                     // F, index_2
  double external = 0;                  // F, simulated
  double value = 0;                     // s, read from the table
};

// The grid point at index size/2 of both axes, and the centre of the grid cell whose lower
// corner it is, read by bilinear interpolation. Throws when an axis has fewer than three points,
// since a two-point axis has no cell above its middle index.
std::vector<PlaybackPoint> choosePoints(const PlaybackTable& table, double pin_capacitance);

struct Comparison {
  double ngspice = 0;                   // s, greatest over the candidates
  double error = 0;                     // s, table minus ngspice
  bool within = false;
};

// The table entry is the slowest candidate's, so TABLE is compared with the greatest of
// CANDIDATES. Throws on an empty list.
Comparison compare(double table, const std::vector<double>& candidates,
                   const PlaybackSettings& settings);

// Candidates of TIMING on OUTPUT. Side states range over the inputs that OUTPUT's function
// and three_state name, and every other input of CELL holds low.
std::vector<Candidate> playbackCandidates(const PlaybackCell& cell, const PlaybackOutput& output,
                                          const PlaybackTiming& timing);

// ---------------------------------------------------------------------------
// Stimuli and requests
// ---------------------------------------------------------------------------

// Deck, pins and the library's thresholds
struct PlaybackBench {
  std::string deck;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<std::string> pulled;      // three-state outputs, each with a pull
  liberty::Corner corner;
};

// One candidate at one point
struct PlaybackRun {
  Candidate candidate;
  double slew = 0;                      // s, input slew
  double total = 0;                     // F
  double external = 0;                  // F
  double expected_delay = 0;            // s
  double expected_slew = 0;             // s
};

// Full 0-100 % input ramp
double fullRamp(const liberty::Corner& corner, double slew, spice::Edge edge);

// Output slew that sets the step
double stepSlew(const PlaybackRun& run, const PlaybackSettings& settings);

// A disable's probes give its release delay and its driven level. Other runs give delay, slew
// and the settled level, and an enable adds the output's level at its rail as its edge begins.
spice::RunRequest playbackRequest(const PlaybackBench& bench, const PlaybackRun& run,
                                  const PlaybackSettings& settings);

// A three-state output's capacitance, written and simulated again
struct CapacitanceRow {
  std::string cell;
  std::string pin;
  double written = 0;                   // F
  bool measured = false;
  double ngspice = 0;                   // F
  bool within = false;
};

// A step of the output's pull, PULL_RESISTANCE from the other rail, into OUTPUT released by
// STATE, with no load capacitor. Its delay from the pull's node to the output, both at 50 %,
// is R C ln 2 for a linear capacitance C. WRITTEN sets the step and the window.
spice::RunRequest capacitanceRequest(const PlaybackBench& bench, const std::string& output,
                                     const std::map<std::string, bool>& state, spice::Edge edge,
                                     double written, const PlaybackSettings& settings);

// The capacitance that a step's 50 % DELAY through the pull implies.
double stepCapacitance(double delay, const PlaybackSettings& settings);

// Greatest over the releasing states of the mean of a state's rise and fall capacitance, the
// characterisation's own rule, against WRITTEN, within the capacitance share of it.
CapacitanceRow compareCapacitance(double written,
                                  const std::vector<std::pair<double, double>>& states,
                                  const PlaybackSettings& settings);

// ---------------------------------------------------------------------------
// Maximum capacitance
// ---------------------------------------------------------------------------

// An output's max_capacitance, simulated again at the first input slew of its tables
struct MaxCapacitanceRow {
  std::string cell;
  std::string pin;
  double slew = 0;                      // s, index_1's first
  double max_capacitance = 0;           // F, total
  double external = 0;                  // F, simulated
  double max_transition = 0;            // s, the pin's or default_max_transition
  bool measured = false;
  double ngspice = 0;                   // s, greatest output slew
  double error = 0;                     // s, max_transition minus ngspice
  bool within = false;
};

// The row's point, not yet measured. The limit is the pin's max_transition, or the library's
// default_max_transition when the pin has none. Throws naming the pin when OUTPUT has no
// max_capacitance or its pin capacitance exceeds it.
MaxCapacitanceRow maxCapacitancePoint(const PlaybackLibrary& library, const PlaybackCell& cell,
                                      const PlaybackOutput& output);

// ROW with the greatest of SLEWS compared against its max_transition.
MaxCapacitanceRow compareMaxCapacitance(MaxCapacitanceRow row, const std::vector<double>& slews,
                                        const PlaybackSettings& settings);

// ---------------------------------------------------------------------------
// Whole playback
// ---------------------------------------------------------------------------

struct PlaybackRow {
  std::string cell;
  std::string pin;
  std::string related_pin;
  std::string timing_type;
  std::string table;                    // cell_rise ...
  std::string where;                    // grid, between
  double slew = 0;                      // s
  double total = 0;                     // F
  double external = 0;                  // F
  double table_value = 0;               // s
  bool measured = false;                // every candidate's run gave its figures
  double ngspice = 0;                   // s
  double error = 0;                     // s
  bool within = false;
};

struct PlaybackResult {
  std::vector<PlaybackRow> rows;
  std::vector<CapacitanceRow> capacitances;
  std::vector<MaxCapacitanceRow> maxima;
  std::vector<std::string> failures;
  long runs = 0;
  long reruns = 0;                      // runs made again at the measured slew's step

  std::size_t missed() const;
};

// Plays back the three-state tables and every output's max_capacitance of CELLS from the
// written LIBRARY, each cell named as the library names it or without the kit's prefix. Decks
// go to DECKS, each from the cell's file in NETLIST_FILES, keyed by full name, or else from
// NETLISTS/<cell>.spice. A cell that can't be read or run is a failure, and so is an output
// without max_capacitance. A point whose runs fail is a failure and a missed row as well.
PlaybackResult playBack(spice::WorkerPool& pool, const liberty::Kit& kit,
                        const liberty::Corner& corner, const std::string& library,
                        const std::vector<std::string>& cells, const std::string& netlists,
                        const std::map<std::string, std::string>& netlist_files,
                        const std::string& decks,
                        const PlaybackSettings& settings = PlaybackSettings());

}  // namespace degray::arcs
