// ---------------------------------------------------------------------------
// report.cpp     run reports of the cell library
// ---------------------------------------------------------------------------

#include "app/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>

namespace degray::app {

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::string percent(const arcs::UnseenError& error) {
  return error.reference != 0 ? format("%.2f", 100 * error.error / std::fabs(error.reference))
                              : "-";
}

// Error in ps and in %, or dashes where the table failed before validation.
std::string unseen(const arcs::UnseenError& error) {
  return error.measured ? format("%.3f", error.error * 1e12) + "," + percent(error) : "-,-";
}

std::ofstream open(const std::string& file) {
  std::ofstream stream(file);
  if (!stream)
    throw std::runtime_error("can't write " + file);
  return stream;
}

}  // namespace

std::string stageLine(const std::string& cell, const arcs::StageCount& stage) {
  double mean = stage.simulated ? stage.seconds / static_cast<double>(stage.simulated) : 0;
  char text[256];
  std::snprintf(text, sizeof text,
                "%-28s %-20s runs %6ld  cached %6ld  failed %3ld  mean %.3f s  loads %2ld",
                cell.c_str(), stage.stage.c_str(), stage.simulated, stage.cached, stage.failed,
                mean, stage.loads);
  return text;
}

void writeCellReports(const std::vector<arcs::CellReport>& reports, const liberty::Kit& kit,
                      const liberty::Corner& corner, const spice::PoolCounts& counts,
                      const RunFacts& facts, const std::string& folder) {
  // Per table
  {
    std::ofstream csv = open(folder + "/tables.csv");
    csv << "cell,related_pin,pin,edge,candidates,survivors,tabled,slews,loads,rounds,last_centre,last_edge,"
           "unseen_delay_ps,unseen_delay_pct,unseen_slew_ps,unseen_slew_pct,"
           "step_delay_ps,step_slew_ps,step_reruns,passed\n";
    for (const auto& report : reports)
      for (const auto& table : report.tables)
        csv << report.cell << "," << table.input << "," << table.output << ","
            << spice::edgeName(table.output_edge) << "," << table.candidates << ","
            << table.survivors << "," << table.tabled << "," << table.slews.size() << ","
            << table.loads.size() << "," << table.refinement_rounds << ","
            << format("%.3f", table.last_check_miss) << ","
            << format("%.3f", table.last_edge_miss) << ","
            << unseen(table.unseen_delay) << "," << unseen(table.unseen_slew) << ","
            << format("%.4f", table.step_change_delay * 1e12) << ","
            << format("%.4f", table.step_change_slew * 1e12) << "," << table.step_reruns << ","
            << (table.failures.empty() ? "yes" : "no") << "\n";
  }

  // Cells left out
  {
    std::ofstream list = open(folder + "/left_out.txt");
    for (const auto& report : reports)
      if (!report.passed)
        for (const std::string& failure : report.failures)
          list << report.cell << "  " << failure << "\n";
  }

  // Summary
  std::ofstream md = open(folder + "/report.md");
  md << "# Cell library characterisation\n\n";
  md << "Written by `degray cells`" << (facts.run.empty() ? "" : " in run " + facts.run)
     << " with " << facts.workers << " workers. Corner " << corner.name << " from "
     << liberty::rootRelative(kit, corner.file) << ", " << corner.voltage << " V, "
     << corner.temperature << " C.\n\n";

  md << "## 1 Cells\n\nThe first table gives each cell's arcs, candidates and result.\n\n";
  md << "| cell | result | arcs | tables | candidates | tabled | step test (ps) |\n"
        "|---|---|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    std::size_t candidates = 0, tabled = 0;
    double step = 0;
    for (const auto& table : report.tables) {
      candidates += table.candidates;
      tabled += table.tabled;
      step = std::max({step, table.step_change_delay, table.step_change_slew});
    }
    md << "| " << report.cell << " | " << (report.passed ? "written" : "left out") << " | "
       << report.tables.size() / 2 << " | " << report.tables.size() << " | " << candidates
       << " | " << tabled << " | " << format("%.3f", step * 1e12) << " |\n";
  }

  // Each table of the report holds one output edge, so its delay is cell_rise or cell_fall
  // and its slew rise_transition or fall_transition.
  md << "\nThe second table gives each cell's worst unseen-point error for each table kind, in "
        "ps and in % of ngspice, over twelve validation points a table. The bound is 5 % or "
        "2 ps, whichever is larger. A dash marks a kind whose tables all failed before "
        "validation.\n\n";
  md << "| cell | cell_rise | cell_fall | rise_transition | fall_transition |\n"
        "|---|---|---|---|---|\n";
  for (const auto& report : reports) {
    const arcs::UnseenError* worst[4] = {nullptr, nullptr, nullptr, nullptr};
    for (const auto& table : report.tables) {
      const bool rise = table.output_edge == spice::Edge::Rise;
      const arcs::UnseenError*& delay = worst[rise ? 0 : 1];
      const arcs::UnseenError*& slew = worst[rise ? 2 : 3];
      if (table.unseen_delay.measured && (!delay || table.unseen_delay.ratio > delay->ratio))
        delay = &table.unseen_delay;
      if (table.unseen_slew.measured && (!slew || table.unseen_slew.ratio > slew->ratio))
        slew = &table.unseen_slew;
    }
    md << "| " << report.cell;
    for (const arcs::UnseenError* error : worst)
      md << " | "
         << (error ? format("%.2f", error->error * 1e12) + ", " + percent(*error) : std::string("-"));
    md << " |\n";
  }

  md << "\nThe cells left out, with the failures that left them out, are these.\n\n";
  bool none = true;
  for (const auto& report : reports)
    if (!report.passed)
      for (const std::string& failure : report.failures) {
        md << "- " << report.cell << ": " << failure << "\n";
        none = false;
      }
  if (none)
    md << "- none\n";

  md << "\n## 2 Maximum capacitance\n\nThe table gives each output's max_capacitance and the "
        "greatest slew that the written tables hold there at the first slew, which must lie "
        "within 2 % under default_max_transition.\n\n";
  md << "| cell | pin | max_capacitance (fF) | slew there (ps) |\n|---|---|---|---|\n";
  for (const auto& report : reports)
    for (const auto& [pin, farads] : report.max_capacitance) {
      auto found = report.slew_at_max_capacitance.find(pin);
      md << "| " << report.cell << " | " << pin << " | " << format("%.3f", farads * 1e15) << " | "
         << (found == report.slew_at_max_capacitance.end() ? std::string("-")
                                                            : format("%.1f", found->second * 1e12))
         << " |\n";
    }

  md << "\n## 3 Runs\n\nThe table gives ngspice runs by stage, summed over the cells.\n\n";
  md << "| stage | simulated | cached | failed | mean run time (s) | deck loads | load time (s) "
        "|\n|---|---|---|---|---|---|---|\n";
  std::vector<std::string> order;
  std::map<std::string, arcs::StageCount> sums;
  for (const auto& report : reports)
    for (const auto& stage : report.stages) {
      if (!sums.count(stage.stage))
        order.push_back(stage.stage);
      auto& sum = sums[stage.stage];
      sum.simulated += stage.simulated;
      sum.cached += stage.cached;
      sum.failed += stage.failed;
      sum.seconds += stage.seconds;
      sum.loads += stage.loads;
      sum.load_seconds += stage.load_seconds;
    }
  for (const std::string& name : order) {
    const auto& sum = sums[name];
    md << "| " << name << " | " << sum.simulated << " | " << sum.cached << " | " << sum.failed
       << " | "
       << format("%.3f", sum.simulated ? sum.seconds / static_cast<double>(sum.simulated) : 0)
       << " | " << sum.loads << " | " << format("%.1f", sum.load_seconds) << " |\n";
  }
  md << "| all | " << counts.simulated << " | " << counts.cached << " | " << counts.failed
     << " | "
     << format("%.3f", counts.simulated ? counts.seconds / static_cast<double>(counts.simulated)
                                        : 0)
     << " | " << counts.loads << " | " << format("%.1f", counts.load_seconds) << " |\n";
  md << "\nThe largest resident set of a worker was " << format("%.0f", facts.worker_megabytes)
     << " MB, against a budget of 2 GB.\n";
}

}  // namespace degray::app
