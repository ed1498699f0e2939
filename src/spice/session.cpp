// ---------------------------------------------------------------------------
// session.cpp     libngspice through its shared API
// ---------------------------------------------------------------------------

#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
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

// ngspice's type of a node voltage vector (SV_VOLTAGE)
constexpr int voltage_type = 3;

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
                                         const RestRule& rest,
                                         const std::vector<std::string>& vectors,
                                         const Complete& complete, const Complete& settled) {
  if (!loaded_)
    throw SimulationError("no deck is loaded");
  if (exited_)
    throw SimulationError("ngspice has exited; the worker must restart");
  transcript_.clear();
  errors_.clear();
  reached_ = 0;

  // ngspice keeps a stop armed after it fires and tests it at every later time point, so no
  // stop of an earlier run may stand when this one starts, and none is left when it ends.
  command("delete all");
  for (const std::string& alter : alters)
    command(alter);
  throwOnErrors("alter");

  // An option set by command stays in force for every later run, so each run sets its own.
  command("option " + options);
  throwOnErrors("option " + options);

  std::map<std::string, Wave> waves;
  try {
    const bool chunked = rest.chunk > 0;
    double end = chunked ? std::min(stop, rest.after + rest.chunk) : stop;
    auto arm = [&] {
      if (end < stop * (1 - 1e-12))
        command("stop when time > " + exact(end));
    };
    arm();
    command(analysis);
    throwOnErrors(analysis);

    // A halted transient prints "condition met", "pause requested" and "simulation
    // interrupted", which are expected: the time that the plot reached judges the run.
    for (;;) {
      reached_ = lastTime(analysis);
      if (reached_ < end * (1 - 1e-9)) {
        std::ostringstream message;
        message << "transient stopped at " << reached_ << " s of " << end << " s";
        for (const std::string& line : transcript_)
          if (line.find("condition met") != std::string::npos)
            message << ", " << line;
        throw SimulationError(message.str());
      }
      if (!chunked)
        break;
      // A window shorter than its first chunk is judged from the end of the ramp
      std::string moving = "its figure is not complete";
      if (complete) {
        if (complete(copy(vectors, analysis)))
          break;
      } else if (atRest(std::max(rest.after, end - rest.chunk), rest, moving)) {
        if (!settled || settled(copy(vectors, analysis)))
          break;
        moving = "a measured output is not yet settled at its rail";
      }
      if (end >= stop * (1 - 1e-12)) {
        std::ostringstream message;
        message << "not at rest at the end of its window, " << stop << " s: " << moving;
        throw SimulationError(message.str());
      }
      command("delete all");
      end = std::min(stop, end + rest.chunk);
      arm();
      command("resume");
      throwOnErrors("resume");
    }
    waves = copy(vectors, analysis);
  } catch (...) {
    command("delete all");
    command("destroy all");
    throw;
  }
  command("delete all");
  command("destroy all");
  return waves;
}

// ---------------------------------------------------------------------------
// Vectors
// ---------------------------------------------------------------------------

double Session::lastTime(const std::string& analysis) {
  std::string key = "time";
  vector_info* info = ngGet_Vec_Info(key.data());
  if (!info || !info->v_realdata || info->v_length < 2)
    throw SimulationError("vector time is missing after " + analysis);
  return info->v_realdata[info->v_length - 1];
}

// ngGet_Vec_Info returns one static record that the next call overwrites, so each vector is
// copied before the next is asked for.
std::map<std::string, Wave> Session::copy(const std::vector<std::string>& vectors,
                                          const std::string& analysis) {
  auto values = [&](const std::string& name) {
    std::string key = name;
    vector_info* info = ngGet_Vec_Info(key.data());
    if (!info || !info->v_realdata || info->v_length < 2)
      throw SimulationError("vector " + name + " is missing after " + analysis);
    return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
  };
  const std::vector<double> time = values("time");
  std::map<std::string, Wave> waves;
  for (const std::string& name : vectors) {
    Wave wave;
    wave.time = time;
    wave.value = values(name);
    if (wave.value.size() != time.size())
      throw SimulationError("vector " + name + " is not as long as time");
    waves[name] = std::move(wave);
  }
  return waves;
}

// Every node voltage of the plot, the cells' inner nodes included, over the chunk from FROM.
// MOVING names the node that moved most and by how much.
bool Session::atRest(double from, const RestRule& rest, std::string& moving) {
  std::string time_name = "time";
  vector_info* info = ngGet_Vec_Info(time_name.data());
  if (!info || !info->v_realdata || info->v_length < 2)
    throw SimulationError("vector time is missing in a halted transient");
  const std::vector<double> time(info->v_realdata, info->v_realdata + info->v_length);
  const std::size_t first = static_cast<std::size_t>(
      std::upper_bound(time.begin(), time.end(), from) - time.begin());
  if (first == 0 || first >= time.size())
    throw SimulationError("the chunk from " + exact(from) + " s lies outside the plot");

  Wave tail;
  tail.time.assign(time.begin() + static_cast<long>(first - 1), time.end());
  char** names = ngSpice_AllVecs(ngSpice_CurPlot());
  if (!names)
    throw SimulationError("the plot of a halted transient lists no vectors");
  std::vector<std::string> nodes;
  for (char** name = names; *name; ++name)
    nodes.emplace_back(*name);

  double largest = 0;
  std::size_t counted = 0;
  for (std::string& name : nodes) {
    vector_info* node = ngGet_Vec_Info(name.data());
    if (!node || node->v_type != voltage_type || !node->v_realdata)
      continue;
    if (static_cast<std::size_t>(node->v_length) != time.size())
      throw SimulationError("vector " + name + " is not as long as time");
    tail.value.assign(node->v_realdata + (first - 1), node->v_realdata + node->v_length);
    const double move = moveSince(tail, from);
    ++counted;
    if (move > largest) {
      largest = move;
      moving = name + " moved " + exact(move) + " V over the last chunk";
    }
  }
  if (counted == 0)
    throw SimulationError("the plot of a halted transient holds no node voltage");
  return largest <= rest.share * rest.swing;
}

}  // namespace degray::spice
