// ---------------------------------------------------------------------------
// session.cpp     libngspice through its shared API
// ---------------------------------------------------------------------------

#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

namespace degray::spice {

namespace {

Session* current = nullptr;

// ---------------------------------------------------------------------------
// Callbacks
// ---------------------------------------------------------------------------

int sendChar(char* text, int, void*) {
  if (current && text)
    current->received(text);
  return 0;
}

int sendStat(char*, int, void*) {
  return 0;
}

int controlledExit(int status, NG_BOOL, NG_BOOL, int, void*) {
  if (current)
    current->exited(status);
  return 0;
}

int backgroundRunning(NG_BOOL, int, void*) {
  return 0;
}

const std::regex& errorPattern() {
  static const std::regex pattern(
      R"((^|\s)(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|[Tt]imestep too small|)"
      R"(no such command|is not a valid|Unable to open|[Uu]nknown (device|parameter)|)"
      R"(singular matrix|could not find a valid modelname)");
  return pattern;
}

std::string stripPrefix(const std::string& line) {
  for (const char* prefix : {"stdout ", "stderr "})
    if (line.rfind(prefix, 0) == 0)
      return line.substr(std::string(prefix).size());
  return line;
}

}  // namespace

// ---------------------------------------------------------------------------
// Session
// ---------------------------------------------------------------------------

Session::Session() {
  if (current)
    throw SimulationError("a process holds one ngspice session only");
  current = this;
  setenv("OMP_NUM_THREADS", "1", 1);
  ngSpice_Init(sendChar, sendStat, controlledExit, nullptr, nullptr, backgroundRunning, nullptr);
  command("set num_threads=1");
  command("set ng_nomodcheck");
  command("set ngbehavior=hsa");

  transcript_.clear();
  command("version -s");
  for (const std::string& line : transcript_)
    if (line.find("ngspice-") != std::string::npos || line.find("Creation Date") != std::string::npos) {
      if (!version_.empty())
        version_ += " ";
      version_ += line;
    }
  if (version_.empty())
    throw SimulationError("ngspice printed no version");
}

Session::~Session() {
  current = nullptr;
}

void Session::received(const std::string& line) {
  std::string text = stripPrefix(line);
  transcript_.push_back(text);
  if (std::regex_search(text, errorPattern()))
    errors_.push_back(text);
}

void Session::exited(int status) {
  exited_ = true;
  errors_.push_back("ngspice asked to exit with status " + std::to_string(status));
}

void Session::command(const std::string& text) {
  std::string copy = text;
  ngSpice_Command(copy.data());
}

void Session::throwOnErrors(const std::string& what) {
  if (errors_.empty())
    return;
  std::string message = what + ": " + errors_.front();
  if (errors_.size() > 1)
    message += " (and " + std::to_string(errors_.size() - 1) + " more)";
  errors_.clear();
  throw SimulationError(message);
}

void Session::load(const std::string& deck_file) {
  if (exited_)
    throw SimulationError("ngspice has exited; the worker must restart");
  std::ifstream stream(deck_file);
  if (!stream)
    throw SimulationError("can't read deck " + deck_file);
  std::vector<std::string> lines;
  for (std::string line; std::getline(stream, line);)
    lines.push_back(line);

  if (loaded_)
    command("remcirc");
  loaded_ = false;
  transcript_.clear();
  errors_.clear();

  std::vector<char*> pointers;
  for (std::string& line : lines)
    pointers.push_back(line.data());
  pointers.push_back(nullptr);
  int status = ngSpice_Circ(pointers.data());
  if (status != 0)
    errors_.push_back("ngSpice_Circ returned " + std::to_string(status));
  throwOnErrors("loading " + deck_file);
  loaded_ = true;
  deck_ = deck_file;
}

std::map<std::string, Wave> Session::run(const std::vector<std::string>& alters,
                                         const std::string& options,
                                         const std::string& analysis, double stop,
                                         const std::vector<std::string>& vectors) {
  if (!loaded_)
    throw SimulationError("no deck is loaded");
  if (exited_)
    throw SimulationError("ngspice has exited; the worker must restart");
  transcript_.clear();
  errors_.clear();

  for (const std::string& alter : alters)
    command(alter);
  throwOnErrors("alter");

  // An option set by command stays in force for every later run, so each run sets its own.
  command("option " + options);
  throwOnErrors("option " + options);
  command(analysis);
  throwOnErrors(analysis);

  // ngGet_Vec_Info returns one static record that the next call overwrites, so each
  // vector is copied before the next is asked for.
  auto copy = [&](const std::string& name) {
    std::string key = name;
    vector_info* info = ngGet_Vec_Info(key.data());
    if (!info || !info->v_realdata || info->v_length < 2)
      throw SimulationError("vector " + name + " is missing after " + analysis);
    return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
  };

  std::map<std::string, Wave> waves;
  try {
    std::vector<double> time = copy("time");
    if (time.back() < stop * (1 - 1e-9)) {
      std::ostringstream message;
      message << "transient stopped at " << time.back() << " s of " << stop << " s";
      throw SimulationError(message.str());
    }
    for (const std::string& name : vectors) {
      Wave wave;
      wave.time = time;
      wave.value = copy(name);
      if (wave.value.size() != time.size())
        throw SimulationError("vector " + name + " is not as long as time");
      waves[name] = std::move(wave);
    }
  } catch (...) {
    command("destroy all");
    throw;
  }
  command("destroy all");
  return waves;
}

}  // namespace degray::spice
