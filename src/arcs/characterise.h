// ---------------------------------------------------------------------------
// characterise.h     worst-arc search and tables of one cell
// ---------------------------------------------------------------------------

#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "arcs/search.h"
#include "arcs/step.h"
#include "liberty/kit.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/pool.h"
#include "spice/run.h"

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

// Counts and bounds of the method; doc/method.rst gives each with its reason.
struct Settings {
  int grid_points             = 7;
  double first_slew           = 5e-12;     // s
  double first_load           = 0.5e-15;   // F
  double probe_drop           = 0.03;
  Margin probe_tie;                        // of the slowest at a probe, where the first ties
  bool centre_setters         = false;     // a check point: only candidates that set a corner
  bool promotion_diagonals    = false;     // promotion weighs the diagonal cells' centres only
  double bound_share          = 0.05;      // unseen-point bound
  double bound_floor          = 2e-12;     // s
  int refinement_rounds       = 6;
  std::size_t axis_limit      = 16;
  int bracket_steps           = 8;         // maximum capacitance search
  int bisection_steps         = 10;
  double window_widening      = 2;         // window of a failed run, each time it runs again
  int window_widenings        = 1;
  double window_delays        = 4;         // expected delays and slews in a run's window
  double window_slews         = 10;
  double window_chunks        = 6;         // chunks after the ramp in a window, at least
  double chunk_slews          = 1;         // expected output slews in a chunk of a run
  double least_chunk          = 100e-12;   // s
  double rest_share           = 0.01;      // of the swing, the most a node at rest moves
  double settle_share         = 0.01;
  double step_test_floor      = 0.1e-12;   // s
  double step_test_share      = 0.001;     // of the figure, when larger than the floor
  double max_capacitance_floor = 0.98;     // least share of the limit at max_capacitance
  double lead                 = 20e-12;    // flat input before the edge, s
  double capacitance_slew     = 50e-12;    // input slew of the pin capacitance runs, s
  double pull_resistance      = 10e3;      // ohm, three-state disable
  double disable_share        = 0.1;       // share of the swing a disabled output moves
  double drive_resistance     = 1;         // ohm, output capacitance runs
  double keeper_conductance   = 1;         // S, an enable's output before its edge
  double rail_share           = 0.001;     // an enable's output at its rail, at most
  double driven_share         = 0.25;      // a disable's output against its pull, at most
  double scout_slew           = 400e-12;   // s, a block's first run: the rule's largest step
  double scout_delay          = 2e-9;      // s, and a window for a six-cell block
  int pulse_samples           = 400;       // output samples of a pulse's window
  double pulse_window_delays  = 3;         // a pulse's window: expected delays, slews and tail
  double pulse_window_slews   = 4;
  double pulse_window_tail    = 50e-12;    // s
  double pulse_widening       = 4;         // a pulse's window each time it runs again
  int pulse_widenings         = 3;
  int pulse_bisection_steps   = 5;         // load limit of a kept pulse
  StepRule step_rule;
  spice::Tolerances tolerances;
  std::string deck_options    = "noinit klu";

  // The deck's .option line: its own options and the tolerances that every run sets again.
  std::string options() const { return deck_options + " " + tolerances.text(); }

  // The numbers of the rule that ends a run at rest and sizes its window.
  std::string endRule() const;
};

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

struct StageCount {
  std::string stage;
  long simulated = 0;
  long cached = 0;
  long failed = 0;
  double seconds = 0;
  long loads = 0;
  double load_seconds = 0;
};

// Worst error of a table over its validation points, with the reference there.
struct UnseenError {
  bool measured = false;
  double error = 0;         // s, signed model minus reference
  double reference = 0;     // s
  double ratio = 0;         // |error| over the bound
};

struct TableReport {
  std::string input;
  std::string output;
  ArcType type = ArcType::Combinational;
  Edge output_edge = Edge::Rise;
  std::size_t candidates = 0;
  std::size_t survivors = 0;
  std::size_t tabled = 0;
  std::vector<double> slews;
  std::vector<double> loads;
  double load_limit = 0;          // F, external, set by a kept pulse; 0 for none
  Eigen::MatrixXd delay;
  Eigen::MatrixXd slew;
  int refinement_rounds = 0;
  double last_check_miss = 0;     // worst centre miss of the last check, over half the bound
  double last_edge_miss = 0;      // worst miss at the last check's other points
  std::size_t validation_points = 0;
  UnseenError unseen_delay;
  UnseenError unseen_slew;
  StepChange step_fastest;        // step halved at the first slew and load
  StepChange step_slowest;        // and at the last slew and load
  long step_reruns = 0;
  long window_reruns = 0;
  std::vector<std::string> failures;
};

// A block's maximum capacitance search on one candidate of a driver state.
struct StateSearch {
  std::string output;
  std::string state;                    // driverState key
  std::size_t candidates = 0;           // sharing the state
  std::string candidate;                // label of the shortest at the first probe
  double delay = 0;                     // s, its delay there
  double max_capacitance = 0;           // F, external
};

// A block's pulsing candidate: its deeper peak at the first load at both ends of the slew axis,
// and the greatest load at which it still reaches the slew threshold of its return edge at
// every slew of the base grid.
struct PulseCheck {
  std::string output;
  std::string input;
  std::string candidate;                // label
  bool kept = false;
  double peak = 0;                      // V
  double depth = 0;                     // share of the swing from the starting rail
  double limit = 0;                     // F, external; 0 when not kept
  std::string short_at;                 // slews at which the first load falls short
  std::string reason;                   // why it was dropped
};

// One run of a subject as its run index keeps it, cached or simulated, failed runs included.
struct RunRecord {
  std::string stage;
  std::string purpose;                  // what the run is for within its stage
  std::string attempt;                  // first, wider N, or step
  Candidate candidate;                  // input, output and edges; a side state alone for a pin
  std::string kind;                     // transition, capacitance, output capacitance, pulse
  double slew = 0;                      // s
  double load = 0;                      // F, external
  double max_step = 0;                  // s
  double stop = 0;                      // s
  std::string key;                      // result cache key
  std::string stimulus;                 // digest of the deck, alters and probes alone
  bool cached = false;
  bool ok = false;
  double seconds = 0;                   // CPU of the worker, load excluded
  double reached = 0;                   // s, where a simulated run ended
  std::vector<double> values;           // one a probe
  std::string error;
};

struct CellReport {
  std::string cell;
  bool passed = false;
  std::vector<std::string> left_out;    // a block's arcs whose tables missed, with the error
  std::vector<StateSearch> state_searches;
  std::vector<PulseCheck> pulses;
  liberty::Cell liberty;
  std::vector<TableReport> tables;
  std::vector<StageCount> stages;
  std::vector<RunRecord> runs;          // the run index, in the order the runs were sent
  std::vector<std::string> failures;
  std::map<std::string, double> max_capacitance;           // output and F
  std::map<std::string, double> slew_at_max_capacitance;   // greatest table slew there, s
  std::map<std::string, double> output_capacitance;        // three-state outputs, F
};

// ---------------------------------------------------------------------------
// Disable measurement
// ---------------------------------------------------------------------------

// Probes of a disable run on nodes INPUT and OUTPUT: the delay from the input's threshold
// crossing to the output's move by the disable share of the swing from its level at HELD_AT,
// before the input moves, away from the rail it was driven to (0Z rises, 1Z falls), and a
// check that the driver held that level within the driven share of its rail against the pull.
std::vector<spice::Probe> disableProbes(const std::string& input, Edge input_edge,
                                        const std::string& output, Edge output_edge,
                                        double held_at, const liberty::Corner& corner,
                                        const Settings& settings);

// ---------------------------------------------------------------------------
// Subject
// ---------------------------------------------------------------------------

// Candidates of one arc of one type, or none when the input does not reach the output.
using CandidateSource = std::function<std::vector<Candidate>(
    const std::string& input, const std::string& output, ArcType type)>;

// Key of the output's driving cell in a candidate's state after its edge.
using DriverState = std::function<std::string(const Candidate& candidate)>;

// Pins whose states are swept for a pin's capacitance.
using PinNeighbours = std::function<std::vector<std::string>(const std::string& pin)>;

// A cell or block as the characteriser sees it. A kit cell leaves the function, area and
// candidates empty, and they come from the kit's Liberty, its LEF and the function. A block
// also gives its driver states and pin neighbours, which make it a block to the method.
struct Subject {
  std::string name;                     // Liberty cell and subckt
  std::string netlist;
  liberty::CellFunction function;       // no pins: the kit Liberty's
  double area = -1;                     // um2; below 0: the kit LEF's
  CandidateSource candidates;           // empty: every side state of the function
  DriverState driver_state;             // empty: a cell
  PinNeighbours neighbours;             // empty: every other input

  bool block() const { return static_cast<bool>(driver_state); }
};

// ---------------------------------------------------------------------------
// Step study
// ---------------------------------------------------------------------------

// One way to set a run's largest step and tolerances.
struct StudyTrial {
  std::string name;
  StepRule rule;                        // when step is 0
  double step = 0;                      // s, a fixed largest step
  spice::Tolerances tolerances;
};

// The arc that a study runs, by its table: input, output, type and output edge.
struct StudyArc {
  std::string input;
  std::string output;
  ArcType type = ArcType::Combinational;
  Edge edge = Edge::Rise;
};

// One trial at one point. A failed run has no figures and gives its error.
struct StudyFigure {
  std::string point;                    // fastest, inside, slowest
  double slew = 0;                      // s, input slew
  double load = 0;                      // F, external load
  std::string trial;
  bool ok = false;
  std::string error;
  spice::RunRequest request;            // as it was run, to replay by hand
  double max_step = 0;                  // s
  double stop = 0;                      // s, end of the run
  double delay = 0;                     // s
  double output_slew = 0;               // s
  double seconds = 0;                   // CPU of the run in its worker
};

struct StudyReport {
  std::string subject;
  StudyArc arc;
  std::string candidate;                // label of the candidate run
  double max_capacitance = 0;           // F, external, of the arc's output
  std::vector<StudyFigure> figures;     // point by point, trials in their given order
  std::vector<std::string> failures;
};

// ---------------------------------------------------------------------------
// Characteriser
// ---------------------------------------------------------------------------

class CellCharacteriser {
public:
  CellCharacteriser(spice::WorkerPool& pool, const liberty::Kit& kit,
                    const liberty::Corner& corner, const Settings& settings,
                    const std::string& deck_folder);

  // CELL is the full name; NETLIST the extracted SPICE of the cell.
  CellReport characterise(const std::string& cell, const std::string& netlist);
  CellReport characterise(const Subject& subject);

  // Runs the first candidate of ARC at a table's fastest corner, the point inside at the middle
  // of both base axes, and its slowest corner, once for each trial. The slowest corner's load
  // is the output's maximum capacitance from its first candidates, before any probe. Each point's window comes
  // from a first run under the settings' rule, and every trial keeps that window.
  StudyReport study(const Subject& subject, const StudyArc& arc,
                    const std::vector<StudyTrial>& trials);

  // DONE is called with each table of a subject once validation has made it final, before the
  // step test and the pin capacitance, from the thread that characterises the subject.
  using TableDone = std::function<void(const std::string& subject, const TableReport& table)>;
  void onTable(TableDone done) { table_done_ = std::move(done); }

  // STAGE is called as each stage of a subject starts, with the deck that its runs name, and
  // with an empty stage once the subject's last stage has ended.
  using StageStart = std::function<void(const std::string& subject, const std::string& deck,
                                        const std::string& stage)>;
  void onStage(StageStart stage) { stage_start_ = std::move(stage); }

private:
  struct Scout;
  struct Table;
  struct Plan;
  class Work;

  spice::WorkerPool& pool_;
  liberty::Kit kit_;
  liberty::Corner corner_;
  Settings settings_;
  std::string deck_folder_;
  TableDone table_done_;
  StageStart stage_start_;
};

}  // namespace degray::arcs
