// ---------------------------------------------------------------------------
// run_index.cpp     the run index of a characterisation job
// ---------------------------------------------------------------------------

#include "arcs/run_index.h"

#include <algorithm>
#include <istream>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include "spice/run.h"

namespace degray::arcs {

namespace {

// The index of a run made before runs ended at rest has no column of the time reached.
const std::vector<std::string>& columns(bool reached = true) {
  static const std::vector<std::string> names = {
      "subject", "stage",       "purpose", "attempt",  "kind",   "type",     "input",
      "input_edge", "output",   "output_edge", "pulse", "side",  "slew",     "load",
      "max_step", "stop",       "key",     "stimulus", "cached", "ok",      "seconds",
      "reached", "values",      "error"};
  static const std::vector<std::string> legacy = [] {
    std::vector<std::string> kept = names;
    kept.erase(std::find(kept.begin(), kept.end(), "reached"));
    return kept;
  }();
  return reached ? names : legacy;
}

std::string joined(const std::vector<std::string>& names) {
  std::string text;
  for (std::size_t k = 0; k < names.size(); ++k)
    text += (k ? "," : "") + names[k];
  return text;
}

// ---------------------------------------------------------------------------
// CSV fields
// ---------------------------------------------------------------------------

std::string quoted(const std::string& text) {
  if (text.find_first_of(",\"\n\r") == std::string::npos)
    return text;
  std::string out = "\"";
  for (char c : text) {
    if (c == '"')
      out += '"';
    out += (c == '\n' || c == '\r') ? ' ' : c;
  }
  return out + "\"";
}

std::vector<std::string> fields(const std::string& line, long number) {
  std::vector<std::string> out(1);
  bool inside = false;
  for (std::size_t k = 0; k < line.size(); ++k) {
    const char c = line[k];
    if (inside) {
      if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
        out.back() += '"';
        ++k;
      } else if (c == '"') {
        inside = false;
      } else {
        out.back() += c;
      }
    } else if (c == '"') {
      inside = true;
    } else if (c == ',') {
      out.emplace_back();
    } else {
      out.back() += c;
    }
  }
  if (inside)
    throw std::runtime_error("run index line " + std::to_string(number) +
                             ": a quoted field does not end");
  return out;
}

// ---------------------------------------------------------------------------
// Values
// ---------------------------------------------------------------------------

double number(const std::string& text, const char* what, long line) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (text.empty() || used != text.size())
    throw std::runtime_error("run index line " + std::to_string(line) + ": " + what + " '" +
                             text + "' is no number");
  return value;
}

Edge edge(const std::string& text, long line) {
  if (text == "rise")
    return Edge::Rise;
  if (text == "fall")
    return Edge::Fall;
  throw std::runtime_error("run index line " + std::to_string(line) + ": edge '" + text +
                           "' is neither rise nor fall");
}

ArcType type(const std::string& text, long line) {
  for (ArcType kind : {ArcType::Combinational, ArcType::Enable, ArcType::Disable})
    if (text == timingTypeName(kind))
      return kind;
  throw std::runtime_error("run index line " + std::to_string(line) + ": timing type '" + text +
                           "' is unknown");
}

bool flag(const std::string& text, const char* what, long line) {
  if (text == "1")
    return true;
  if (text == "0")
    return false;
  throw std::runtime_error("run index line " + std::to_string(line) + ": " + what + " '" + text +
                           "' is neither 0 nor 1");
}

}  // namespace

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

void writeRunIndexHeader(std::ostream& stream) {
  stream << joined(columns()) << "\n";
}

void writeRunIndex(std::ostream& stream, const std::string& subject,
                   const std::vector<RunRecord>& runs) {
  for (const RunRecord& run : runs) {
    const Candidate& candidate = run.candidate;
    std::string side;
    for (const auto& [name, level] : candidate.side)
      side += (side.empty() ? "" : " ") + name + "=" + (level ? "1" : "0");
    std::string values;
    for (double value : run.values)
      values += (values.empty() ? "" : " ") + spice::exact(value);
    stream << quoted(subject) << "," << quoted(run.stage) << "," << quoted(run.purpose) << ","
           << quoted(run.attempt) << "," << quoted(run.kind) << ","
           << timingTypeName(candidate.type) << "," << candidate.input << ","
           << spice::edgeName(candidate.input_edge) << "," << candidate.output << ","
           << spice::edgeName(candidate.output_edge) << "," << (candidate.pulse ? 1 : 0) << ","
           << side << "," << spice::exact(run.slew) << "," << spice::exact(run.load) << ","
           << spice::exact(run.max_step) << "," << spice::exact(run.stop) << "," << run.key
           << "," << run.stimulus << "," << (run.cached ? 1 : 0) << ","
           << (run.ok ? 1 : 0) << "," << spice::exact(run.seconds) << ","
           << spice::exact(run.reached) << "," << values << "," << quoted(run.error) << "\n";
  }
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

std::vector<IndexedRun> readRunIndex(std::istream& stream) {
  std::string line;
  if (!std::getline(stream, line))
    throw std::runtime_error("run index: empty, no header line");
  const bool reached = line == joined(columns(true));
  if (!reached && line != joined(columns(false)))
    throw std::runtime_error("run index line 1: the header is not '" + joined(columns()) + "'");
  const std::size_t count = columns(reached).size();

  std::vector<IndexedRun> runs;
  for (long number_of_line = 2; std::getline(stream, line); ++number_of_line) {
    if (line.empty())
      continue;
    const std::vector<std::string> f = fields(line, number_of_line);
    if (f.size() != count)
      throw std::runtime_error("run index line " + std::to_string(number_of_line) + ": " +
                               std::to_string(f.size()) + " fields, not " +
                               std::to_string(count));
    const long at = number_of_line;
    IndexedRun entry;
    entry.subject = f[0];
    RunRecord& run = entry.run;
    run.stage = f[1];
    run.purpose = f[2];
    run.attempt = f[3];
    run.kind = f[4];
    if (run.kind != "transition" && run.kind != "capacitance" && run.kind != "output capacitance")
      throw std::runtime_error("run index line " + std::to_string(at) + ": kind '" + run.kind +
                               "' is unknown");
    run.candidate.type = type(f[5], at);
    run.candidate.input = f[6];
    run.candidate.input_edge = edge(f[7], at);
    run.candidate.output = f[8];
    run.candidate.output_edge = edge(f[9], at);
    run.candidate.pulse = flag(f[10], "pulse", at);
    std::istringstream side(f[11]);
    for (std::string pair; side >> pair;) {
      const std::size_t equal = pair.find('=');
      if (equal == std::string::npos || equal == 0 || pair.size() != equal + 2)
        throw std::runtime_error("run index line " + std::to_string(at) + ": side '" + pair +
                                 "' is not NAME=0 or NAME=1");
      run.candidate.side[pair.substr(0, equal)] = flag(pair.substr(equal + 1), "side level", at);
    }
    run.slew = number(f[12], "slew", at);
    run.load = number(f[13], "load", at);
    run.max_step = number(f[14], "largest step", at);
    run.stop = number(f[15], "stop", at);
    run.key = f[16];
    run.stimulus = f[17];
    for (const std::string* digest : {&run.key, &run.stimulus})
      if (digest->size() != 64 ||
          digest->find_first_not_of("0123456789abcdef") != std::string::npos)
        throw std::runtime_error("run index line " + std::to_string(at) + ": digest '" +
                                 *digest + "' is no SHA-256");
    run.cached = flag(f[18], "cached", at);
    run.ok = flag(f[19], "ok", at);
    run.seconds = number(f[20], "seconds", at);
    const std::size_t next = reached ? 22 : 21;
    if (reached)
      run.reached = number(f[21], "time reached", at);
    std::istringstream values(f[next]);
    for (std::string value; values >> value;)
      run.values.push_back(number(value, "value", at));
    if (run.ok && run.values.empty())
      throw std::runtime_error("run index line " + std::to_string(at) +
                               ": a passed run without figures");
    run.error = f[next + 1];
    runs.push_back(std::move(entry));
  }
  return runs;
}

}  // namespace degray::arcs
