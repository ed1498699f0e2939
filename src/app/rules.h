// ---------------------------------------------------------------------------
// rules.h     rules of the method replayed on a run index
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <vector>

#include "app/pool_run.h"
#include "arcs/characterise.h"
#include "arcs/run_index.h"
#include "liberty/writer.h"

namespace degray::app {

// ---------------------------------------------------------------------------
// Rules
// ---------------------------------------------------------------------------

// One way to choose the candidates that get full tables and the runs at check points.
struct Rule {
  std::string name;
  std::string text;                     // what it changes, for the report
  arcs::Settings settings;
};

// The rules that the study replays, the method as it stands first.
std::vector<Rule> studiedRules();

// The passing figures of an index by stimulus digest, each with its largest step and cache key.
// Runs of the same key are kept once.
Replay replayOf(const std::vector<arcs::IndexedRun>& runs);

// ---------------------------------------------------------------------------
// Table moves
// ---------------------------------------------------------------------------

// The worst move of one kind of table between a reference library and a replayed one, judged at
// the reference's grid points against the step test's limit, 0.1 ps or 0.1 % of the reference,
// whichever is larger. A replayed grid that differs is read by bilinear interpolation there.
struct TableMove {
  bool measured = false;
  std::string table;                    // cell, related pin, pin, timing type and table
  double move = 0;                      // s, replayed less reference
  double reference = 0;                 // s
  double share = 0;                     // of the limit
  bool grid_differs = false;
};

struct LibraryMoves {
  TableMove delay;                      // cell_rise and cell_fall
  TableMove slew;                       // rise_transition and fall_transition
  std::size_t tables = 0;
  std::size_t grids_differ = 0;
  std::vector<std::string> missing;     // reference tables the replay did not write
};

LibraryMoves libraryMoves(const std::vector<liberty::Cell>& reference,
                          const std::vector<liberty::Cell>& replayed);

// ---------------------------------------------------------------------------
// Runs of a rule
// ---------------------------------------------------------------------------

// A rule's runs by group of the study's table, and the written points of the tables that passed.
struct RuleRuns {
  std::map<std::string, long> by_group;
  long all = 0;
  long missing = 0;                     // runs that the index could not serve
  long written_points = 0;
  long tabled = 0;
  long candidates = 0;
};

RuleRuns countRuns(const std::vector<arcs::CellReport>& reports);

// ---------------------------------------------------------------------------
// Verb
// ---------------------------------------------------------------------------

// degray rules: characterises blocks once for each studied rule, serving every run from a run
// index, and writes the runs and the worst table move of each rule against a reference library.
int rules(int argc, char** argv);

}  // namespace degray::app
