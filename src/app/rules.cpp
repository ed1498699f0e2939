// ---------------------------------------------------------------------------
// rules.cpp     rules of the method replayed on a run index
// ---------------------------------------------------------------------------

#include "app/rules.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <boost/program_options.hpp>

#include "app/block.h"
#include "app/report.h"
#include "arcs/table.h"
#include "liberty/sample.h"

namespace degray::app {

namespace fs = std::filesystem;
namespace po = boost::program_options;

// ---------------------------------------------------------------------------
// Rules
// ---------------------------------------------------------------------------

std::vector<Rule> studiedRules() {
  const arcs::Margin step_limit{0.001, 0.1e-12};
  std::vector<Rule> rules;

  Rule method{"method", "the method before the study: every tabled candidate at every check point "
                        "and every survivor at every centre of the base grid", arcs::Settings()};
  rules.push_back(method);

  Rule ties = method;
  ties.name = "ties";
  ties.text = "of candidates within 0.1 ps or 0.1 % of the slowest at a probe, the first is "
              "taken as the slowest";
  ties.settings.probe_tie = step_limit;
  rules.push_back(ties);

  Rule setters = method;
  setters.name = "setters";
  setters.text = "a refinement check point runs only the candidates that are slowest at a "
                 "corner of its cell";
  setters.settings.centre_setters = true;
  rules.push_back(setters);

  Rule diagonals = method;
  diagonals.name = "diagonals";
  diagonals.text = "a survivor without a full table is weighed at the centres of the base grid's "
                   "cells on its two diagonals alone";
  diagonals.settings.promotion_diagonals = true;
  rules.push_back(diagonals);

  Rule two = setters;
  two.name = "setters and diagonals";
  two.text = "the setters rule and the diagonals rule together";
  two.settings.promotion_diagonals = true;
  rules.push_back(two);

  Rule all = ties;
  all.name = "ties, setters and diagonals";
  all.text = "the three rules together";
  all.settings.centre_setters = true;
  all.settings.promotion_diagonals = true;
  rules.push_back(all);
  return rules;
}

Replay replayOf(const std::vector<arcs::IndexedRun>& runs) {
  Replay replay;
  std::set<std::string> seen;
  for (const arcs::IndexedRun& entry : runs) {
    const arcs::RunRecord& run = entry.run;
    if (!run.ok || !seen.insert(run.key).second)
      continue;
    replay[run.stimulus].push_back({run.max_step, run.key, run.values});
  }
  return replay;
}

// ---------------------------------------------------------------------------
// Table moves
// ---------------------------------------------------------------------------

namespace {

double at(const liberty::Table& table, double x_1, double x_2) {
  if (table.index_1.empty())
    return table.values(0, 0);
  return arcs::interpolate(table.index_1, table.index_2, table.values, x_1, x_2);
}

void judge(const std::string& name, const liberty::Table& reference,
           const liberty::Table& replayed, TableMove& worst, LibraryMoves& moves) {
  ++moves.tables;
  const bool differs = reference.index_1 != replayed.index_1 ||
                       reference.index_2 != replayed.index_2;
  moves.grids_differ += differs ? 1 : 0;
  const std::size_t rows = reference.index_1.empty() ? 1 : reference.index_1.size();
  const std::size_t columns = reference.index_2.empty() ? 1 : reference.index_2.size();
  for (std::size_t i = 0; i < rows; ++i)
    for (std::size_t j = 0; j < columns; ++j) {
      const double x_1 = reference.index_1.empty() ? 0 : reference.index_1[i];
      const double x_2 = reference.index_2.empty() ? 0 : reference.index_2[j];
      const double value = reference.values(static_cast<Eigen::Index>(i),
                                            static_cast<Eigen::Index>(j));
      const double move = at(replayed, x_1, x_2) - value;
      const double share = std::fabs(move) / std::max(0.001 * std::fabs(value), 0.1e-12);
      if (!worst.measured || share > worst.share)
        worst = TableMove{true, name, move, value, share, differs};
    }
}

}  // namespace

LibraryMoves libraryMoves(const std::vector<liberty::Cell>& reference,
                          const std::vector<liberty::Cell>& replayed) {
  LibraryMoves moves;
  for (const liberty::Cell& cell : reference) {
    const auto other = std::find_if(replayed.begin(), replayed.end(),
                                    [&](const liberty::Cell& c) { return c.name == cell.name; });
    for (const liberty::Pin& pin : cell.pins)
      for (const liberty::Timing& timing : pin.timings) {
        const std::string name = cell.name + " " + timing.related_pin + " to " + pin.name + " " +
                                 timing.timing_type;
        const liberty::Timing* match = nullptr;
        if (other != replayed.end())
          for (const liberty::Pin& candidate : other->pins)
            if (candidate.name == pin.name)
              for (const liberty::Timing& t : candidate.timings)
                if (t.related_pin == timing.related_pin && t.timing_type == timing.timing_type)
                  match = &t;
        if (!match) {
          moves.missing.push_back(name);
          continue;
        }
        const std::pair<const liberty::Table*, const liberty::Table*> delays[] = {
            {&timing.cell_rise, &match->cell_rise}, {&timing.cell_fall, &match->cell_fall}};
        const std::pair<const liberty::Table*, const liberty::Table*> slews[] = {
            {&timing.rise_transition, &match->rise_transition},
            {&timing.fall_transition, &match->fall_transition}};
        const char* delay_names[] = {" cell_rise", " cell_fall"};
        const char* slew_names[] = {" rise_transition", " fall_transition"};
        for (int k = 0; k < 2; ++k) {
          for (auto [tables, table_name, worst] :
               {std::tuple{delays[k], delay_names[k], &moves.delay},
                std::tuple{slews[k], slew_names[k], &moves.slew}}) {
            const bool in_reference = tables.first->values.size() > 0;
            const bool in_replay = tables.second->values.size() > 0;
            if (in_reference && !in_replay)
              moves.missing.push_back(name + table_name);
            else if (in_reference)
              judge(name + table_name, *tables.first, *tables.second, *worst, moves);
          }
        }
      }
  }
  return moves;
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

namespace {

std::string groupOf(const arcs::RunRecord& run) {
  if (run.stage == "refinement")
    return run.purpose == "grid" ? "refinement grid" : "refinement checks";
  if (run.stage == "tables" || run.stage == "promotion" || run.stage == "validation" ||
      run.stage == "probes")
    return run.purpose == "full table" ? "tables" : run.purpose;
  return "other";
}

}  // namespace

RuleRuns countRuns(const std::vector<arcs::CellReport>& reports) {
  RuleRuns counts;
  for (const arcs::CellReport& report : reports) {
    for (const arcs::RunRecord& run : report.runs) {
      ++counts.by_group[groupOf(run)];
      ++counts.all;
      if (!run.ok && run.error.rfind("not in the run index", 0) == 0)
        ++counts.missing;
    }
    for (const arcs::TableReport& table : report.tables) {
      counts.tabled += static_cast<long>(table.tabled);
      counts.candidates += static_cast<long>(table.candidates);
      if (table.failures.empty())
        counts.written_points +=
            static_cast<long>(table.slews.size() * table.loads.size() + table.validation_points);
    }
  }
  return counts;
}

namespace {

std::string moveCell(const TableMove& move) {
  if (!move.measured)
    return "-";
  return format("%.3f", move.move * 1e12) + " ps, " + format("%.2f", move.share) + " of the limit, " +
         move.table + (move.grid_differs ? " (grid differs)" : "");
}

}  // namespace

// ---------------------------------------------------------------------------
// Verb
// ---------------------------------------------------------------------------

int rules(int argc, char** argv) {
  po::options_description options("degray rules");
  options.add_options()
      ("help", "this text")
      ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
      ("index", po::value<std::string>()->required(), "run index of the replayed run, runs.csv")
      ("reference", po::value<std::string>()->required(),
       "library that the replayed run wrote")
      ("block", po::value<std::vector<std::string>>()->multitoken()->required(),
       "folders of the blocks, as the replayed run had them")
      ("rule", po::value<std::vector<std::string>>()->multitoken(),
       "rules to replay, by name; default every studied rule")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("netlists", po::value<std::string>()->default_value("build/extracted"),
       "folder of the extracted cell netlists")
      ("run", po::value<std::string>()->default_value(""), "name of the study, for the report");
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
  const std::string folder = build + "/" + corner.name + "/rules";
  fs::create_directories(folder);

  // Index and reference, read before any replay
  const std::string index_file = values["index"].as<std::string>();
  std::ifstream index_stream(index_file);
  if (!index_stream)
    throw std::runtime_error("can't read run index " + index_file);
  const Replay replay = replayOf(arcs::readRunIndex(index_stream));
  std::vector<arcs::Subject> subjects;
  std::vector<std::string> names;
  for (const std::string& block : values["block"].as<std::vector<std::string>>()) {
    subjects.push_back(blockSubject(block, kit, corner, build, values["netlists"].as<std::string>(),
                                    values["run"].as<std::string>()));
    names.push_back(subjects.back().name);
  }
  const std::string reference_file = values["reference"].as<std::string>();
  const std::vector<liberty::Cell> reference = liberty::readWrittenCells(reference_file, names);

  std::vector<Rule> chosen;
  for (const Rule& rule : studiedRules())
    if (!values.count("rule") || std::count(values["rule"].as<std::vector<std::string>>().begin(),
                                            values["rule"].as<std::vector<std::string>>().end(),
                                            rule.name))
      chosen.push_back(rule);
  if (chosen.empty())
    throw std::runtime_error("no studied rule has that name");

  // Each rule on a pool of its own that simulates nothing
  std::ofstream md(folder + "/rules.md");
  md << "# Rules replayed on a run index\n\nWritten by `degray rules` in study "
     << values["run"].as<std::string>() << ". Every run is served from the run index "
     << index_file << " by its stimulus, at the largest step nearest its own, and none is "
     << "simulated. Each written table is judged at the grid points of " << reference_file
     << " against 0.1 ps or 0.1 % of its entry, whichever is larger.\n\n"
     << "| rule | what it changes |\n|---|---|\n";
  for (const Rule& rule : chosen)
    md << "| " << rule.name << " | " << rule.text << " |\n";
  md << "\nThe table gives each rule's runs by purpose, its runs a written point, the runs that "
        "the index could not serve, and the worst move of a delay and of a slew entry.\n\n"
        "| rule | tabled of candidates | tables | promotion | refinement checks | refinement "
        "grid | validation | other | all | a written point | not in the index | delay move | "
        "slew move |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";

  std::ostringstream by_block;
  bool complete = true;
  for (const Rule& rule : chosen) {
    std::cout << "rule " << rule.name << "\n" << std::flush;
    const std::string rule_folder = folder + "/" + rule.name;
    fs::create_directories(rule_folder);
    const PoolRun run = characteriseAll(subjects, 1, rule_folder, rule_folder + "/cache", kit,
                                        corner, rule.settings, &replay);
    liberty::Library library;
    library.name = "rule_" + corner.name;
    library.corner = corner;
    library.kit = kit;
    for (const arcs::CellReport& report : run.reports)
      if (report.passed)
        library.cells.push_back(report.liberty);
    const std::string file = rule_folder + "/replayed.lib";
    liberty::writeLibrary(library, file);
    std::vector<std::string> written;
    for (const liberty::Cell& cell : library.cells)
      written.push_back(cell.name);
    const LibraryMoves moves =
        libraryMoves(reference, liberty::readWrittenCells(file, written));

    const RuleRuns counts = countRuns(run.reports);
    auto group = [&](const std::string& name) {
      const auto found = counts.by_group.find(name);
      return found == counts.by_group.end() ? 0L : found->second;
    };
    const long listed = group("tables") + group("survivor centre") + group("refinement checks") +
                        group("refinement grid") + group("validation");
    md << "| " << rule.name << " | " << counts.tabled << " of " << counts.candidates << " | "
       << group("tables") << " | " << group("survivor centre") << " | "
       << group("refinement checks") << " | " << group("refinement grid") << " | "
       << group("validation") << " | " << counts.all - listed << " | " << counts.all << " | "
       << (counts.written_points > 0
               ? format("%.2f", static_cast<double>(counts.all) / counts.written_points)
               : std::string("-"))
       << " | " << counts.missing << " | " << moveCell(moves.delay) << " | "
       << moveCell(moves.slew) << " |\n";
    for (const std::string& table : moves.missing)
      md << "\nRule " << rule.name << " did not write " << table << ".\n";
    complete = complete && moves.missing.empty();
    for (const arcs::CellReport& report : run.reports) {
      const RuleRuns own = countRuns({report});
      by_block << "| " << rule.name << " | " << report.cell << " | " << own.all << " | "
               << own.written_points << " | "
               << (own.written_points > 0 ? format("%.2f", static_cast<double>(own.all) /
                                                               own.written_points)
                                          : std::string("-"))
               << " |\n";
    }
  }
  md << "\nThe table gives each rule's runs and written points block by block.\n\n"
        "| rule | block | runs | written points | runs a written point |\n"
        "|---|---|---|---|---|\n"
     << by_block.str();
  md.close();
  std::cout << "wrote " << folder << "/rules.md\n";
  return complete ? 0 : 1;
}

}  // namespace degray::app
