// ---------------------------------------------------------------------------
// run.cpp     run requests, results and their protocol text
// ---------------------------------------------------------------------------

#include "spice/run.h"

#include <cstdio>
#include <istream>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace degray::spice {

namespace {

Edge edgeFromText(const std::string& text) {
  if (text == "rise")
    return Edge::Rise;
  if (text == "fall")
    return Edge::Fall;
  throw std::runtime_error("run request: edge '" + text + "' is neither rise nor fall");
}

double number(std::istream& stream, const char* what) {
  std::string word;
  if (!(stream >> word))
    throw std::runtime_error(std::string("run request: ") + what + " is missing");
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(word, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != word.size())
    throw std::runtime_error(std::string("run request: ") + what + " '" + word + "' is no number");
  return value;
}

std::string word(std::istream& stream, const char* what) {
  std::string text;
  if (!(stream >> text))
    throw std::runtime_error(std::string("run request: ") + what + " is missing");
  return text;
}

std::string oneLine(std::string text) {
  for (char& c : text)
    if (c == '\n' || c == '\r')
      c = ' ';
  return text;
}

Probe readProbe(const std::string& keyword, std::istream& fields) {
  Probe probe;
  if (keyword == "delay") {
    probe.kind = Probe::Kind::Delay;
    probe.from_node = word(fields, "delay input node");
    probe.from_edge = edgeFromText(word(fields, "delay input edge"));
    probe.from_share = number(fields, "delay input share");
    probe.node = word(fields, "delay output node");
    probe.edge = edgeFromText(word(fields, "delay output edge"));
    probe.share = number(fields, "delay output share");
  } else if (keyword == "slew") {
    probe.kind = Probe::Kind::Slew;
    probe.node = word(fields, "slew node");
    probe.edge = edgeFromText(word(fields, "slew edge"));
    probe.lower = number(fields, "slew lower share");
    probe.upper = number(fields, "slew upper share");
    probe.derate = number(fields, "slew derate");
  } else if (keyword == "charge") {
    probe.kind = Probe::Kind::Charge;
    probe.node = word(fields, "charge source");
    probe.t0 = number(fields, "charge start");
    probe.t1 = number(fields, "charge end");
  } else if (keyword == "release") {
    probe.kind = Probe::Kind::Release;
    probe.from_node = word(fields, "release input node");
    probe.from_edge = edgeFromText(word(fields, "release input edge"));
    probe.from_share = number(fields, "release input share");
    probe.node = word(fields, "release output node");
    probe.edge = edgeFromText(word(fields, "release output edge"));
    probe.share = number(fields, "release share moved");
    probe.t0 = number(fields, "release hold time");
  } else if (keyword == "hold" || keyword == "rail") {
    probe.kind = keyword == "hold" ? Probe::Kind::Hold : Probe::Kind::Rail;
    probe.node = word(fields, "hold node");
    probe.t0 = number(fields, "hold time");
    probe.rail = number(fields, "hold rail");
    probe.share = number(fields, "hold share");
  } else {
    probe.kind = Probe::Kind::Settle;
    probe.node = word(fields, "settle node");
    probe.rail = number(fields, "settle rail");
    probe.share = number(fields, "settle share");
  }
  probe.low = number(fields, "low rail");
  probe.high = number(fields, "high rail");
  return probe;
}

}  // namespace

// ---------------------------------------------------------------------------
// Probes
// ---------------------------------------------------------------------------

Probe Probe::delay(const std::string& from_node, Edge from_edge, double from_share,
                   const std::string& node, Edge edge, double share, double low, double high) {
  Probe probe;
  probe.kind = Kind::Delay;
  probe.from_node = from_node;
  probe.from_edge = from_edge;
  probe.from_share = from_share;
  probe.node = node;
  probe.edge = edge;
  probe.share = share;
  probe.low = low;
  probe.high = high;
  return probe;
}

Probe Probe::slew(const std::string& node, Edge edge, double lower, double upper,
                  double derate, double low, double high) {
  Probe probe;
  probe.kind = Kind::Slew;
  probe.node = node;
  probe.edge = edge;
  probe.lower = lower;
  probe.upper = upper;
  probe.derate = derate;
  probe.low = low;
  probe.high = high;
  return probe;
}

Probe Probe::charge(const std::string& source, double t0, double t1, double low, double high) {
  Probe probe;
  probe.kind = Kind::Charge;
  probe.node = source;
  probe.t0 = t0;
  probe.t1 = t1;
  probe.low = low;
  probe.high = high;
  return probe;
}

Probe Probe::settle(const std::string& node, double rail, double share, double low,
                    double high) {
  Probe probe;
  probe.kind = Kind::Settle;
  probe.node = node;
  probe.rail = rail;
  probe.share = share;
  probe.low = low;
  probe.high = high;
  return probe;
}

Probe Probe::hold(const std::string& node, double time, double rail, double share, double low,
                  double high) {
  Probe probe = settle(node, rail, share, low, high);
  probe.kind = Kind::Hold;
  probe.t0 = time;
  return probe;
}

Probe Probe::atRail(const std::string& node, double time, double rail, double share,
                    double low, double high) {
  Probe probe = hold(node, time, rail, share, low, high);
  probe.kind = Kind::Rail;
  return probe;
}

Probe Probe::release(const std::string& from_node, Edge from_edge, double from_share,
                     const std::string& node, Edge edge, double share, double held_at,
                     double low, double high) {
  Probe probe = delay(from_node, from_edge, from_share, node, edge, share, low, high);
  probe.kind = Kind::Release;
  probe.t0 = held_at;
  return probe;
}

std::vector<std::string> Probe::vectors() const {
  switch (kind) {
    case Kind::Delay:
    case Kind::Release:
      return {from_node, node};
    case Kind::Charge:
      return {node + "#branch"};
    case Kind::Slew:
    case Kind::Settle:
    case Kind::Hold:
    case Kind::Rail:
      break;
  }
  return {node};
}

// ---------------------------------------------------------------------------
// Requests
// ---------------------------------------------------------------------------

std::string exact(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.17g", value);
  return text;
}

std::string Tolerances::text() const {
  return "method=" + method + " reltol=" + exact(reltol) + " abstol=" + exact(abstol) +
         " vntol=" + exact(vntol) + " chgtol=" + exact(chgtol) + " trtol=" + exact(trtol);
}

std::string RunRequest::analysis() const {
  return "tran " + exact(max_step) + " " + exact(stop) + " 0 " + exact(max_step);
}

std::string RunRequest::body() const {
  std::ostringstream text;
  for (const std::string& alter : alters) {
    if (alter.rfind("alter ", 0) != 0)
      throw std::invalid_argument("run request: '" + alter + "' is no alter command");
    text << oneLine(alter) << "\n";
  }
  if (options.find_first_not_of(' ') == std::string::npos)
    throw std::invalid_argument("run request: no simulator options are set");
  text << "option " << oneLine(options) << "\n";
  text << "tran " << exact(max_step) << " " << exact(stop) << "\n";
  if (rest.chunk > 0)
    text << "rest " << exact(rest.chunk) << " " << exact(rest.after) << " " << exact(rest.share)
         << " " << exact(rest.swing) << "\n";
  for (const Probe& probe : probes) {
    switch (probe.kind) {
      case Probe::Kind::Delay:
        text << "delay " << probe.from_node << " " << edgeName(probe.from_edge) << " "
             << exact(probe.from_share) << " " << probe.node << " " << edgeName(probe.edge) << " "
             << exact(probe.share);
        break;
      case Probe::Kind::Slew:
        text << "slew " << probe.node << " " << edgeName(probe.edge) << " " << exact(probe.lower)
             << " " << exact(probe.upper) << " " << exact(probe.derate);
        break;
      case Probe::Kind::Charge:
        text << "charge " << probe.node << " " << exact(probe.t0) << " " << exact(probe.t1);
        break;
      case Probe::Kind::Settle:
        text << "settle " << probe.node << " " << exact(probe.rail) << " " << exact(probe.share);
        break;
      case Probe::Kind::Release:
        text << "release " << probe.from_node << " " << edgeName(probe.from_edge) << " "
             << exact(probe.from_share) << " " << probe.node << " " << edgeName(probe.edge) << " "
             << exact(probe.share) << " " << exact(probe.t0);
        break;
      case Probe::Kind::Hold:
      case Probe::Kind::Rail:
        text << (probe.kind == Probe::Kind::Hold ? "hold " : "rail ") << probe.node << " "
             << exact(probe.t0) << " " << exact(probe.rail) << " " << exact(probe.share);
        break;
    }
    text << " " << exact(probe.low) << " " << exact(probe.high) << "\n";
  }
  return text.str();
}

// ---------------------------------------------------------------------------
// Protocol
// ---------------------------------------------------------------------------

void writeRequest(std::ostream& stream, long id, const RunRequest& request) {
  stream << "run " << id << "\n" << "deck " << request.deck << "\n" << request.body() << "end\n";
  stream.flush();
}

bool readRequest(std::istream& stream, long& id, RunRequest& request) {
  std::string line;
  while (std::getline(stream, line) && line.empty()) {
  }
  if (!stream)
    return false;

  std::istringstream head(line);
  std::string keyword;
  head >> keyword >> id;
  if (keyword != "run" || !head)
    throw std::runtime_error("run request: expected 'run ID', read '" + line + "'");

  request = RunRequest();
  while (std::getline(stream, line)) {
    if (line == "end")
      return true;
    std::istringstream fields(line);
    fields >> keyword;
    if (keyword == "deck") {
      request.deck = line.substr(5);
    } else if (keyword == "alter") {
      request.alters.push_back(line);
    } else if (keyword == "option") {
      if (line.size() <= 7)
        throw std::runtime_error("run request: an option line sets nothing");
      request.options = line.substr(7);
    } else if (keyword == "tran") {
      request.max_step = number(fields, "tran step");
      request.stop = number(fields, "tran stop");
    } else if (keyword == "rest") {
      request.rest.chunk = number(fields, "rest chunk");
      request.rest.after = number(fields, "rest start");
      request.rest.share = number(fields, "rest share");
      request.rest.swing = number(fields, "rest swing");
      if (!(request.rest.chunk > 0 && request.rest.share > 0 && request.rest.swing > 0))
        throw std::runtime_error("run request: rest '" + line +
                                 "' needs a chunk, share and swing above 0");
    } else if (keyword == "delay" || keyword == "slew" || keyword == "charge" ||
               keyword == "settle" || keyword == "hold" || keyword == "rail" ||
               keyword == "release") {
      request.probes.push_back(readProbe(keyword, fields));
    } else {
      throw std::runtime_error("run request: unknown line '" + line + "'");
    }
  }
  throw std::runtime_error("run request " + std::to_string(id) + " has no 'end'");
}

void writeResult(std::ostream& stream, long id, const RunResult& result) {
  if (result.ok) {
    stream << "ok " << id << " " << exact(result.seconds) << " " << exact(result.load_seconds)
           << " " << exact(result.reached) << " " << result.values.size();
    for (double value : result.values)
      stream << " " << exact(value);
    stream << "\n";
  } else {
    stream << "fail " << id << " " << exact(result.seconds) << " " << exact(result.load_seconds)
           << " " << oneLine(result.error)
           << "\n";
  }
  stream.flush();
}

bool readResult(std::istream& stream, long& id, RunResult& result) {
  std::string line;
  if (!std::getline(stream, line))
    return false;
  std::istringstream fields(line);
  std::string keyword;
  fields >> keyword >> id;
  result = RunResult();
  if (keyword == "ok") {
    result.ok = true;
    result.seconds = number(fields, "run seconds");
    result.load_seconds = number(fields, "load seconds");
    result.reached = number(fields, "time reached");
    std::size_t count = static_cast<std::size_t>(number(fields, "value count"));
    for (std::size_t k = 0; k < count; ++k)
      result.values.push_back(number(fields, "value"));
    return true;
  }
  if (keyword == "fail") {
    result.seconds = number(fields, "run seconds");
    result.load_seconds = number(fields, "load seconds");
    std::getline(fields >> std::ws, result.error);
    return true;
  }
  throw std::runtime_error("run result: garbled line '" + line + "'");
}

}  // namespace degray::spice
