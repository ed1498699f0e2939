// ---------------------------------------------------------------------------
// steps.cpp     the step study verb and its report
// ---------------------------------------------------------------------------

#include "app/steps.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <boost/program_options.hpp>

#include "app/block.h"
#include "app/pool_run.h"
#include "app/report.h"
#include "liberty/kit.h"
#include "spice/pool.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace degray::app {

namespace {

std::string picoseconds(double seconds) {
  return format("%.4f", seconds * 1e12);
}

// The least of CEILING ps and the output slew over PARTS.
arcs::StudyTrial ruleTrial(double ceiling, int parts) {
  arcs::StudyTrial trial;
  trial.name = format("%g", ceiling) + " ps, slew/" + std::to_string(parts);
  trial.rule.ceiling = ceiling * 1e-12;
  trial.rule.ramp_share = 0;
  trial.rule.slew_share = 1.0 / parts;
  return trial;
}

std::ofstream open(const std::string& file) {
  std::ofstream stream(file);
  if (!stream)
    throw std::runtime_error("can't write " + file);
  return stream;
}

}  // namespace

// ---------------------------------------------------------------------------
// Trials
// ---------------------------------------------------------------------------

const char* const reference_trial = "reference";

std::vector<arcs::StudyTrial> studyTrials() {
  std::vector<arcs::StudyTrial> trials;

  arcs::StudyTrial reference;
  reference.name = reference_trial;
  reference.step = 0.1e-12;
  trials.push_back(reference);

  arcs::StudyTrial tight = reference;
  tight.name = "reference, reltol 1e-5";
  tight.tolerances.reltol = 1e-5;
  trials.push_back(tight);

  arcs::StudyTrial old;
  old.name = "cells-12 rule";
  old.rule.ceiling = 10e-12;
  old.rule.ramp_share = 0.1;
  old.rule.slew_share = 0.05;
  trials.push_back(old);

  for (double ceiling : {10.0, 5.0, 2.0, 1.0, 0.5})
    trials.push_back(ruleTrial(ceiling, 20));
  for (int parts : {40, 80})
    trials.push_back(ruleTrial(10, parts));
  trials.push_back(ruleTrial(2, 40));
  return trials;
}

// ---------------------------------------------------------------------------
// Errors
// ---------------------------------------------------------------------------

std::vector<StudyError> studyErrors(const arcs::StudyReport& report, double floor,
                                    double fraction) {
  std::map<std::string, const arcs::StudyFigure*> references;
  for (const arcs::StudyFigure& figure : report.figures)
    if (figure.trial == reference_trial)
      references[figure.point] = &figure;

  std::vector<StudyError> errors;
  for (const arcs::StudyFigure& figure : report.figures) {
    const auto found = references.find(figure.point);
    if (found == references.end())
      throw std::runtime_error(report.subject + ": no reference run at the " + figure.point +
                               " point");
    const arcs::StudyFigure& reference = *found->second;
    if (!reference.ok)
      throw std::runtime_error(report.subject + ": the reference run at the " + figure.point +
                               " point failed: " + reference.error);
    StudyError error;
    if (figure.ok) {
      error.measured = true;
      error.change = arcs::stepChange(
          {{reference.delay, figure.delay, reference.output_slew, figure.output_slew}}, floor,
          fraction);
    }
    errors.push_back(error);
  }
  return errors;
}

// ---------------------------------------------------------------------------
// Subjects
// ---------------------------------------------------------------------------

StudySubject parseStudySubject(const std::string& text) {
  std::vector<std::string> fields;
  std::stringstream stream(text);
  for (std::string field; std::getline(stream, field, ':');)
    fields.push_back(field);
  if (fields.size() < 4 || fields.size() > 5 ||
      std::any_of(fields.begin(), fields.end(), [](const std::string& f) { return f.empty(); }))
    throw std::invalid_argument("study subject '" + text +
                                "' is not NAME:INPUT:OUTPUT:EDGE[:enable]");
  StudySubject subject;
  subject.name = fields[0];
  subject.arc.input = fields[1];
  subject.arc.output = fields[2];
  if (fields[3] == "rise")
    subject.arc.edge = spice::Edge::Rise;
  else if (fields[3] == "fall")
    subject.arc.edge = spice::Edge::Fall;
  else
    throw std::invalid_argument("study subject '" + text + "': edge '" + fields[3] +
                                "' is neither rise nor fall");
  if (fields.size() == 5) {
    if (fields[4] != "enable")
      throw std::invalid_argument("study subject '" + text + "': '" + fields[4] +
                                  "' is no arc type that the study takes");
    subject.arc.type = arcs::ArcType::Enable;
  }
  return subject;
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

void writeStudyReport(const std::vector<arcs::StudyReport>& reports,
                      const std::vector<arcs::StudyTrial>& trials, const std::string& run,
                      double floor, double fraction, const std::string& folder) {
  std::vector<std::vector<StudyError>> errors;
  for (const arcs::StudyReport& report : reports)
    errors.push_back(studyErrors(report, floor, fraction));

  // Per figure
  {
    std::ofstream csv = open(folder + "/steps.csv");
    csv << "subject,input,output,edge,point,slew_ps,load_ff,trial,max_step_ps,stop_ps,delay_ps,"
           "slew_out_ps,delay_error_ps,slew_error_ps,delay_limit_ps,slew_limit_ps,share,cpu_s,"
           "error\n";
    for (std::size_t r = 0; r < reports.size(); ++r) {
      const arcs::StudyReport& report = reports[r];
      for (std::size_t k = 0; k < report.figures.size(); ++k) {
        const arcs::StudyFigure& figure = report.figures[k];
        const StudyError& error = errors[r][k];
        csv << report.subject << "," << report.arc.input << "," << report.arc.output << ","
            << spice::edgeName(report.arc.edge) << "," << figure.point << ","
            << picoseconds(figure.slew) << "," << format("%.4f", figure.load * 1e15) << ",\""
            << figure.trial << "\"," << picoseconds(figure.max_step) << ","
            << format("%.1f", figure.stop * 1e12) << ",";
        if (figure.ok && error.measured)
          csv << picoseconds(figure.delay) << "," << picoseconds(figure.output_slew) << ","
              << picoseconds(error.change.delay) << "," << picoseconds(error.change.slew) << ","
              << picoseconds(error.change.delay_limit) << ","
              << picoseconds(error.change.slew_limit) << ","
              << format("%.3f", error.change.share()) << ",";
        else
          csv << ",,,,,,,";
        csv << format("%.3f", figure.seconds) << ",\"" << figure.error << "\"\n";
      }
    }
  }

  std::ofstream md = open(folder + "/steps.md");
  md << "# Step study\n\n"
     << "Written by `degray steps`" << (run.empty() ? "" : " in run " + run)
     << ". Each subject's first candidate of the arc below is run at its table's fastest corner "
        "(first slew and load), at the point inside at the middle of both base axes, and at its "
        "slowest corner (last slew and the maximum capacitance of the output). Every trial "
        "keeps the window of the point's first run. The error of a figure is its distance from "
        "the reference trial, a largest step of 0.1 ps, at the same point. The limit is "
     << format("%.1f", floor * 1e12) << " ps or " << format("%g", 100 * fraction)
     << " % of the reference figure, whichever is larger, and the share is the larger of the "
        "delay and slew errors over their limits. CPU is the time of the run in its worker.\n\n";

  md << "## 1 Subjects\n\nThe table gives the arc and candidate of each subject and the maximum "
        "capacitance that set its slowest corner.\n\n"
     << "| subject | arc | candidate | maximum capacitance (fF) |\n|---|---|---|---|\n";
  for (const arcs::StudyReport& report : reports)
    md << "| " << report.subject << " | " << report.arc.input << " to " << report.arc.output
       << " " << spice::edgeName(report.arc.edge)
       << (report.arc.type == arcs::ArcType::Enable ? ", three_state_enable" : "") << " | "
       << report.candidate << " | " << format("%.3f", report.max_capacitance * 1e15) << " |\n";

  md << "\n## 2 Trials\n\nThe table gives, for each trial and subject, the worst share of the "
        "limit over the three points and the mean CPU of a run. A failed run shows as failed.\n\n"
     << "| trial |";
  for (const arcs::StudyReport& report : reports)
    md << " " << report.subject << ": worst share | CPU a run (s) |";
  md << "\n|---|";
  for (std::size_t r = 0; r < reports.size(); ++r)
    md << "---|---|";
  md << "\n";
  for (const arcs::StudyTrial& trial : trials) {
    md << "| " << trial.name << " |";
    for (std::size_t r = 0; r < reports.size(); ++r) {
      double worst = 0, seconds = 0;
      int runs = 0;
      bool failed = false;
      for (std::size_t k = 0; k < reports[r].figures.size(); ++k) {
        const arcs::StudyFigure& figure = reports[r].figures[k];
        if (figure.trial != trial.name)
          continue;
        failed |= !figure.ok;
        if (figure.ok)
          worst = std::max(worst, errors[r][k].change.share());
        seconds += figure.seconds;
        ++runs;
      }
      md << " " << (failed ? std::string("failed") : format("%.3f", worst)) << " | "
         << (runs ? format("%.2f", seconds / runs) : std::string("-")) << " |";
    }
    md << "\n";
  }

  md << "\n## 3 Figures\n\nThe tables give every run of each subject, in ps, fF and s.\n";
  for (std::size_t r = 0; r < reports.size(); ++r) {
    const arcs::StudyReport& report = reports[r];
    md << "\n### " << report.subject << "\n\n"
       << "| point | slew | load | trial | largest step | delay | slew | delay error | slew "
          "error | share | CPU |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (std::size_t k = 0; k < report.figures.size(); ++k) {
      const arcs::StudyFigure& figure = report.figures[k];
      md << "| " << figure.point << " | " << format("%.1f", figure.slew * 1e12) << " | "
         << format("%.2f", figure.load * 1e15) << " | " << figure.trial << " | "
         << format("%.3f", figure.max_step * 1e12) << " | ";
      if (figure.ok)
        md << picoseconds(figure.delay) << " | " << picoseconds(figure.output_slew) << " | "
           << picoseconds(errors[r][k].change.delay) << " | "
           << picoseconds(errors[r][k].change.slew) << " | "
           << format("%.3f", errors[r][k].change.share());
      else
        md << "failed | | | |";
      md << " | " << format("%.2f", figure.seconds) << " |\n";
    }
  }
  if (!md)
    throw std::runtime_error("can't write " + folder + "/steps.md");
}

// ---------------------------------------------------------------------------
// Verb
// ---------------------------------------------------------------------------

int steps(int argc, char** argv) {
  po::options_description options("degray steps");
  options.add_options()
      ("help", "this text")
      ("kit", po::value<std::string>()->default_value("sky130hd"), "process kit")
      ("subject", po::value<std::vector<std::string>>()->multitoken()->required(),
       "NAME:INPUT:OUTPUT:EDGE[:enable], NAME a kit cell without its prefix or a block")
      ("block", po::value<std::vector<std::string>>()->multitoken(),
       "folders of the blocks that a subject names")
      ("jobs,j", po::value<int>()->default_value(
           static_cast<int>(std::max(1u, std::thread::hardware_concurrency()))),
       "worker processes")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("netlists", po::value<std::string>()->default_value("build/extracted"),
       "folder of the extracted cell netlists")
      ("run", po::value<std::string>()->default_value(""), "name of the run, for the report");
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
  const std::string netlists = values["netlists"].as<std::string>();
  const std::string run = values["run"].as<std::string>();
  const std::string folder = build + "/" + corner.name + "/steps";

  std::map<std::string, std::string> blocks;
  if (values.count("block"))
    for (const std::string& argument : values["block"].as<std::vector<std::string>>()) {
      fs::path source = argument;
      if (source.filename().empty()) source = source.parent_path();
      blocks[source.filename().string()] = source.string();
    }

  // Subjects, every one read before any run
  std::vector<StudySubject> named;
  std::vector<arcs::Subject> subjects;
  for (const std::string& text : values["subject"].as<std::vector<std::string>>()) {
    named.push_back(parseStudySubject(text));
    const auto block = blocks.find(named.back().name);
    if (block != blocks.end()) {
      subjects.push_back(blockSubject(block->second, kit, corner, build, netlists, run));
      continue;
    }
    arcs::Subject subject;
    subject.name = kit.library + "__" + named.back().name;
    subject.netlist = netlists + "/" + subject.name + ".spice";
    if (!fs::exists(subject.netlist))
      throw std::runtime_error(subject.netlist +
                               " is missing; run signoff extract signoff/cells.toml first");
    subjects.push_back(subject);
  }

  // Every run times itself, so the study starts from an empty cache of its own.
  fs::remove_all(folder);
  fs::create_directories(folder);
  const std::vector<arcs::StudyTrial> trials = studyTrials();
  const arcs::Settings settings;
  std::vector<arcs::StudyReport> reports(subjects.size());
  {
    spice::WorkerPool pool(values["jobs"].as<int>(), folder + "/workers", folder + "/cache",
                           spice::selfExecutable());
    std::cout << "workers " << pool.size() << ", " << pool.version() << "\n";
    arcs::CellCharacteriser characteriser(pool, kit, corner, settings, folder + "/decks");
    pool.plan(subjects.size());
    std::vector<std::string> names;
    for (const arcs::Subject& subject : subjects) names.push_back(subject.name);
    eachAtOnce(names, [&](std::size_t k) {
      reports[k] = characteriser.study(subjects[k], named[k].arc, trials);
    });
  }

  bool failed = false;
  for (const arcs::StudyReport& report : reports)
    for (const std::string& failure : report.failures) {
      std::cout << report.subject << ": " << failure << "\n";
      failed = true;
    }
  if (failed)
    return 1;
  writeStudyReport(reports, trials, run, settings.step_test_floor, settings.step_test_share,
                   folder);
  std::cout << "wrote " << folder << "/steps.md\n";
  return 0;
}

}  // namespace degray::app
