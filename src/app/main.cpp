// ---------------------------------------------------------------------------
// main.cpp     the degray command and its verbs
// ---------------------------------------------------------------------------

#include <algorithm>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <boost/program_options.hpp>

#include "app/block.h"
#include "app/playback.h"
#include "app/pool_run.h"
#include "app/report.h"
#include "app/rules.h"
#include "app/steps.h"
#include "arcs/characterise.h"
#include "arcs/digest.h"
#include "liberty/kit.h"
#include "liberty/sample.h"
#include "liberty/writer.h"
#include "spice/worker.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace {

const char* usage =
    "usage: degray VERB [options]\n"
    "  cells     characterise kit cells into build/CORNER/cells/degray_cells.lib\n"
    "  block     write a block's core netlist, flat netlist and promoted SPEF, and with\n"
    "            --characterise its gray box\n"
    "  playback  simulate the three-state tables of a written library again\n"
    "  steps     the step study: each trial's largest step against a 0.1 ps reference\n"
    "  rules     the rules of the method replayed on a run index, with each one's runs\n"
    "  worker    run requests from the parent (started by degray itself)\n";

// ---------------------------------------------------------------------------
// cells
// ---------------------------------------------------------------------------

int cells(int argc, char** argv) {
  po::options_description options("degray cells");
  options.add_options()
      ("help", "this text")
      ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
      ("cells", po::value<std::vector<std::string>>()->multitoken()->required(),
       "cell names without the library prefix")
      ("jobs,j", po::value<int>()->default_value(
           static_cast<int>(std::max(1u, std::thread::hardware_concurrency()))),
       "worker processes")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("netlists", po::value<std::string>()->default_value("build/extracted"),
       "folder of the extracted cell netlists")
      ("run", po::value<std::string>()->default_value(""), "name of the run, for the report")
      ("project", po::value<std::vector<std::string>>()->multitoken(),
       "cells whose CPU time the report projects from this run's figures")
      ("sample", po::value<std::string>(),
       "a library that degray cells wrote in the main job, with the same corner")
      ("sample-cells", po::value<std::vector<std::string>>()->multitoken(),
       "cells taken from the sample into the library without a run");
  po::variables_map values;
  po::store(po::parse_command_line(argc, argv, options), values);
  if (values.count("help")) {
    std::cout << options;
    return 0;
  }
  po::notify(values);

  const degray::liberty::Kit kit = degray::liberty::findKit(values["kit"].as<std::string>());
  const degray::liberty::Corner corner = degray::liberty::selectCorner(kit);
  const std::string build = values["build"].as<std::string>();
  const std::string folder = build + "/" + corner.name + "/cells";
  fs::create_directories(folder);
  std::cout << "corner " << corner.name << " from " << degray::liberty::rootRelative(kit, corner.file)
            << "\n";

  // Netlists
  std::vector<std::string> names;
  std::vector<std::string> netlists;
  for (const std::string& short_name : values["cells"].as<std::vector<std::string>>()) {
    const std::string cell = kit.library + "__" + short_name;
    const std::string netlist = values["netlists"].as<std::string>() + "/" + cell + ".spice";
    if (!fs::exists(netlist)) {
      std::cerr << "degray cells: " << netlist
                << " is missing; run signoff extract signoff/cells.toml first\n";
      return 2;
    }
    // Each cell writes a deck of its own name, so a cell named twice would have two threads
    // writing one file.
    if (std::find(names.begin(), names.end(), cell) != names.end()) {
      std::cerr << "degray cells: " << short_name << " is named twice\n";
      return 2;
    }
    names.push_back(cell);
    netlists.push_back(netlist);
  }

  // Sample cells, read before any run so that a fault there stops nothing late. Each must have
  // been made from the netlist, deck template, options, step rule and measurement of this build.
  const degray::arcs::Settings settings;
  std::map<std::string, std::string> digests;
  std::vector<degray::liberty::Cell> sampled;
  std::string sample;
  if (values.count("sample-cells")) {
    if (!values.count("sample")) {
      std::cerr << "degray cells: --sample-cells needs --sample\n";
      return 2;
    }
    sample = values["sample"].as<std::string>();
    std::vector<std::string> wanted;
    for (const std::string& short_name : values["sample-cells"].as<std::vector<std::string>>())
      wanted.push_back(kit.library + "__" + short_name);
    try {
      sampled = degray::liberty::readSample(sample, corner, wanted, names);
      std::map<std::string, std::string> current;
      for (const std::string& cell : wanted)
        current[cell] = degray::arcs::subjectDigest(degray::arcs::digestSources(
            values["netlists"].as<std::string>() + "/" + cell + ".spice", settings));
      const std::string recorded = (fs::path(sample).parent_path() / "digests.txt").string();
      degray::arcs::checkDigests(degray::arcs::readDigests(recorded), current, recorded);
      digests.insert(current.begin(), current.end());
    } catch (const std::runtime_error& error) {
      std::cerr << "degray cells: " << error.what() << "\n";
      return 2;
    }
  }

  // Projected cells, read from the kit before any run so that a fault there stops nothing late
  std::vector<degray::app::ProjectedCell> projected;
  if (values.count("project"))
    projected = degray::app::projectedCells(kit, corner,
                                            values["project"].as<std::vector<std::string>>());

  // Cells, one thread each
  std::vector<degray::arcs::Subject> subjects;
  for (std::size_t k = 0; k < names.size(); ++k) {
    degray::arcs::Subject subject;
    subject.name    = names[k];
    subject.netlist = netlists[k];
    subjects.push_back(subject);
  }
  const degray::app::PoolRun run = degray::app::characteriseAll(
      subjects, values["jobs"].as<int>(), folder, build + "/cache", kit, corner, settings);
  const std::vector<degray::arcs::CellReport>& reports = run.reports;

  degray::liberty::Library library;
  library.name = "degray_cells_" + corner.name;
  library.comment = "Written by degray cells from the Magic extractions of the kit cells,\n"
                    "simulated with ngspice at " + corner.name + ". Do not edit.";
  library.corner = corner;
  library.kit = kit;
  for (const auto& report : reports)
    if (report.passed)
      library.cells.push_back(report.liberty);
  library.cells.insert(library.cells.end(), sampled.begin(), sampled.end());
  degray::liberty::writeLibrary(library, folder + "/degray_cells.lib");
  for (std::size_t k = 0; k < reports.size(); ++k)
    if (reports[k].passed)
      digests[names[k]] =
          degray::arcs::subjectDigest(degray::arcs::digestSources(netlists[k], settings));
  degray::arcs::writeDigests(
      folder + "/digests.txt", digests,
      "Written by degray cells: the digest of what made each cell of degray_cells.lib. Do not "
      "edit.");

  degray::app::RunFacts facts{values["run"].as<std::string>(), run.workers,
                              run.worker_megabytes, sample, {}};
  for (const auto& cell : sampled)
    facts.sample_cells.push_back(cell.name);
  degray::app::writeCellReports(reports, kit, corner, run.counts, facts, folder, projected);
  std::cout << "wrote " << folder << "/degray_cells.lib with " << library.cells.size() << " of "
            << reports.size() + sampled.size() << " cells, " << sampled.size()
            << " of them from the sample\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << usage;
    return 2;
  }
  const std::string verb = argv[1];
  try {
    if (verb == "worker")
      return degray::spice::runWorker(3, 4);
    if (verb == "cells")
      return cells(argc - 1, argv + 1);
    if (verb == "block")
      return degray::app::block(argc - 1, argv + 1);
    if (verb == "playback")
      return degray::app::playback(argc - 1, argv + 1);
    if (verb == "steps")
      return degray::app::steps(argc - 1, argv + 1);
    if (verb == "rules")
      return degray::app::rules(argc - 1, argv + 1);
  } catch (const std::exception& error) {
    std::cerr << "degray " << verb << ": " << error.what() << "\n";
    return 1;
  }
  std::cerr << "degray: unknown verb '" << verb << "'\n" << usage;
  return 2;
}
