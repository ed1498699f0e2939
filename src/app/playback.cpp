// ---------------------------------------------------------------------------
// playback.cpp     the playback verb and its report
// ---------------------------------------------------------------------------

#include "app/playback.h"
#include "app/report.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <thread>
#include <utility>
#include <vector>

#include <boost/program_options.hpp>

#include "liberty/kit.h"
#include "spice/pool.h"

namespace degray::app {

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace {

std::string picoseconds(double seconds) {
  return format("%.3f", seconds * 1e12);
}

std::string femtofarads(double farads) {
  return format("%.3f", farads * 1e15);
}

template <typename Row>
std::string verdict(const Row& row) {
  if (!row.measured)
    return "not measured";
  return row.within ? "within" : "missed";
}

// CELL=FILE
std::pair<std::string, std::string> netlistOption(const std::string& text) {
  const std::size_t equals = text.find('=');
  if (equals == std::string::npos || equals == 0 || equals + 1 == text.size())
    throw std::runtime_error("--netlist " + text + " is not CELL=FILE");
  return {text.substr(0, equals), text.substr(equals + 1)};
}

}  // namespace

// ---------------------------------------------------------------------------
// Lines and report
// ---------------------------------------------------------------------------

std::string playbackLine(const arcs::PlaybackRow& row) {
  std::string line = row.cell + " " + row.pin + " " + row.related_pin + " " + row.timing_type +
                     " " + row.table + " " + row.where +
                     ": slew " + picoseconds(row.slew) + " ps" +
                     ", total " + femtofarads(row.total) + " fF" +
                     ", external " + femtofarads(row.external) + " fF" +
                     ", table " + picoseconds(row.table_value) + " ps";
  if (row.measured)
    line += ", ngspice " + picoseconds(row.ngspice) + " ps" +
            ", error " + picoseconds(row.error) + " ps";
  return line + ", " + verdict(row);
}

std::string maxCapacitanceLine(const arcs::MaxCapacitanceRow& row) {
  std::string line = row.cell + " " + row.pin + " max_capacitance" +
                     ": slew " + picoseconds(row.slew) + " ps" +
                     ", total " + femtofarads(row.max_capacitance) + " fF" +
                     ", external " + femtofarads(row.external) + " fF" +
                     ", max_transition " + picoseconds(row.max_transition) + " ps";
  if (row.measured)
    line += ", ngspice " + picoseconds(row.ngspice) + " ps" +
            ", error " + picoseconds(row.error) + " ps";
  return line + ", " + verdict(row);
}

void writePlaybackReport(const arcs::PlaybackResult& result, const std::string& library,
                         const std::string& file, const arcs::PlaybackSettings& settings) {
  std::ofstream md(file);
  if (!md)
    throw std::runtime_error("can't write " + file);

  md << "# Playback\n\n"
     << "## 1 Points\n\n"
     << "The table compares each played-back point of `" << library
     << "` with ngspice, simulated at the total index less the pin's capacitance, against a "
     << "bound of " << format("%g", 100 * settings.bound_share) << " % or "
     << format("%g", 1e12 * settings.bound_floor) << " ps, whichever is larger.\n\n"
     << "| cell | pin | related_pin | timing_type | table | point | slew (ps) | total (fF) "
        "| external (fF) | table (ps) | ngspice (ps) | error (ps) | result |\n"
     << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const arcs::PlaybackRow& row : result.rows)
    md << "| " << row.cell
       << " | " << row.pin
       << " | " << row.related_pin
       << " | " << row.timing_type
       << " | " << row.table
       << " | " << row.where
       << " | " << picoseconds(row.slew)
       << " | " << femtofarads(row.total)
       << " | " << femtofarads(row.external)
       << " | " << picoseconds(row.table_value)
       << " | " << (row.measured ? picoseconds(row.ngspice) : "-")
       << " | " << (row.measured ? picoseconds(row.error) : "-")
       << " | " << verdict(row) << " |\n";

  md << "\n## 2 Output capacitance\n\n"
     << "The table compares each three-state output's written capacitance with a second "
        "simulation. A 10 kohm step through the output's pull moves the released output, and "
        "its 50 % delay is R C ln 2. The mean of the rise and fall figures is taken in every "
        "state that releases the output, and the greatest of them must lie within "
     << format("%g", 100 * settings.capacitance_share) << " % of the written value.\n\n"
     << "| cell | pin | written (fF) | ngspice (fF) | result |\n|---|---|---|---|---|\n";
  for (const arcs::CapacitanceRow& row : result.capacitances)
    md << "| " << row.cell << " | " << row.pin << " | " << femtofarads(row.written) << " | "
       << (row.measured ? femtofarads(row.ngspice) : "-") << " | "
       << (row.within ? "within" : "missed") << " |\n";

  md << "\n## 3 Maximum capacitance\n\n"
     << "The table compares each output's max_transition, or default_max_transition where the "
        "pin has none, with the greatest output slew of its combinational and enable candidates "
        "at the first input slew of its tables and an external load of max_capacitance less "
        "the pin's capacitance, against the bound of section 1.\n\n"
     << "| cell | pin | slew (ps) | max_capacitance (fF) | external (fF) "
        "| max_transition (ps) | ngspice (ps) | error (ps) | result |\n"
     << "|---|---|---|---|---|---|---|---|---|\n";
  for (const arcs::MaxCapacitanceRow& row : result.maxima)
    md << "| " << row.cell
       << " | " << row.pin
       << " | " << picoseconds(row.slew)
       << " | " << femtofarads(row.max_capacitance)
       << " | " << femtofarads(row.external)
       << " | " << picoseconds(row.max_transition)
       << " | " << (row.measured ? picoseconds(row.ngspice) : "-")
       << " | " << (row.measured ? picoseconds(row.error) : "-")
       << " | " << verdict(row) << " |\n";

  md << "\n## 4 Runs\n\nThe points, capacitances and maximum capacitances asked for "
     << result.runs
     << " runs, of which " << result.reruns
     << " ran again at the step of their measured slew. A disable's transitions are the scalar "
        "0 and have no row. What could not be played back is listed below.\n\n";
  if (result.failures.empty())
    md << "- none\n";
  for (const std::string& failure : result.failures)
    md << "- " << failure << "\n";
  if (!md)
    throw std::runtime_error("can't write " + file);
}

// ---------------------------------------------------------------------------
// Verb
// ---------------------------------------------------------------------------

int playback(int argc, char** argv) {
  po::options_description options("degray playback");
  options.add_options()
      ("help", "this text")
      ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
      ("library", po::value<std::string>()->required(), "written Liberty file")
      ("cells", po::value<std::vector<std::string>>()->multitoken()->required(),
       "cell names as the library writes them, or without the kit's prefix")
      ("netlist", po::value<std::vector<std::string>>()->composing(),
       "CELL=FILE, a netlist in place of NETLISTS/CELL.spice, once per cell")
      ("part", po::value<std::string>()->default_value("cells"),
       "build subfolder of the report and decks, cells or blocks")
      ("jobs,j", po::value<int>()->default_value(
           static_cast<int>(std::max(1u, std::thread::hardware_concurrency()))),
       "worker processes")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("netlists", po::value<std::string>()->default_value("build/extracted"),
       "folder of the extracted cell netlists");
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
  const std::string library = values["library"].as<std::string>();
  const std::string folder = build + "/" + corner.name + "/" + values["part"].as<std::string>();
  fs::create_directories(folder);

  std::map<std::string, std::string> netlist_files;
  if (values.count("netlist"))
    for (const std::string& text : values["netlist"].as<std::vector<std::string>>()) {
      const auto [cell, file] = netlistOption(text);
      if (!netlist_files.emplace(cell, file).second)
        throw std::runtime_error("--netlist names " + cell + " twice");
    }

  arcs::PlaybackResult result;
  {
    spice::WorkerPool pool(values["jobs"].as<int>(), folder + "/playback/workers",
                           build + "/cache", spice::selfExecutable());
    result = arcs::playBack(pool, kit, corner, library,
                            values["cells"].as<std::vector<std::string>>(),
                            values["netlists"].as<std::string>(), netlist_files,
                            folder + "/playback/decks");
  }

  for (const arcs::PlaybackRow& row : result.rows)
    std::cout << playbackLine(row) << "\n";
  for (const arcs::CapacitanceRow& row : result.capacitances)
    std::cout << row.cell << " " << row.pin << " capacitance: written " << femtofarads(row.written)
              << " fF, ngspice "
              << (row.measured ? femtofarads(row.ngspice) + " fF" : std::string("not measured"))
              << ", " << (row.within ? "within" : "missed") << "\n";
  for (const arcs::MaxCapacitanceRow& row : result.maxima)
    std::cout << maxCapacitanceLine(row) << "\n";
  for (const std::string& failure : result.failures)
    std::cout << "failed: " << failure << "\n";
  const std::string report = folder + "/playback.md";
  writePlaybackReport(result, library, report);
  std::cout << "wrote " << report << "\n";

  const std::size_t missed = result.missed();
  std::cout << "playback: "
            << result.rows.size() + result.capacitances.size() + result.maxima.size() << " points, "
            << missed << " missed\n";
  return missed == 0 && result.failures.empty() ? 0 : 1;
}

}  // namespace degray::app
