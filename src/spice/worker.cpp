// ---------------------------------------------------------------------------
// worker.cpp     worker process loop over run requests
// ---------------------------------------------------------------------------

#include "spice/worker.h"

#include <cmath>
#include <cstdio>
#include <exception>
#include <iostream>
#include <set>

#include <ext/stdio_filebuf.h>

#include <time.h>

#include "spice/session.h"

namespace degray::spice {

std::vector<double> measureProbes(const std::vector<Probe>& probes,
                                  const std::map<std::string, Wave>& waves) {
  auto wave = [&](const std::string& name) -> const Wave& {
    auto found = waves.find(name);
    if (found == waves.end())
      throw MeasureError("vector " + name + " was not read");
    return found->second;
  };

  std::vector<double> values;
  for (const Probe& probe : probes) {
    switch (probe.kind) {
      case Probe::Kind::Delay:
        values.push_back(delay(wave(probe.from_node), probe.from_edge, probe.from_share,
                               wave(probe.node), probe.edge, probe.share, probe.low, probe.high));
        break;
      case Probe::Kind::Slew:
        values.push_back(slew(wave(probe.node), probe.edge, probe.lower, probe.upper, probe.low,
                              probe.high, probe.derate));
        break;
      case Probe::Kind::Charge:
        values.push_back(std::fabs(charge(wave(probe.node + "#branch"), probe.t0, probe.t1)) /
                         (probe.high - probe.low));
        break;
      case Probe::Kind::Settle: {
        const Wave& settled = wave(probe.node);
        requireSettled(settled, probe.rail, probe.high - probe.low, probe.share, probe.node);
        values.push_back(settled.value.back());
        break;
      }
      case Probe::Kind::Hold:
        values.push_back(requireHeld(wave(probe.node), probe.t0, probe.rail, probe.low,
                                     probe.high, probe.share, probe.node));
        break;
      case Probe::Kind::Rail:
        values.push_back(requireAtRail(wave(probe.node), probe.t0, probe.rail, probe.low,
                                       probe.high, probe.share, probe.node));
        break;
      case Probe::Kind::Release:
        values.push_back(releaseDelay(wave(probe.from_node), probe.from_edge, probe.from_share,
                                      wave(probe.node), probe.edge, probe.share, probe.t0,
                                      probe.low, probe.high));
        break;
    }
  }
  return values;
}

namespace {

// CPU time of this process, so that a busy machine does not lengthen a run's figure.
double cpuSeconds() {
  timespec now{};
  clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now);
  return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

}  // namespace

int runWorker(int in_fd, int out_fd) {
  __gnu_cxx::stdio_filebuf<char> in_buffer(in_fd, std::ios::in);
  __gnu_cxx::stdio_filebuf<char> out_buffer(out_fd, std::ios::out);
  std::istream in(&in_buffer);
  std::ostream out(&out_buffer);

  Session session;
  out << "hello " << session.version() << "\n";
  out.flush();

  long id = 0;
  RunRequest request;
  while (readRequest(in, id, request)) {
    RunResult result;
    double start = cpuSeconds();
    try {
      if (session.deck() != request.deck) {
        session.load(request.deck);
        const double loaded = cpuSeconds();
        result.load_seconds = loaded - start;
        start = loaded;
      }

      std::set<std::string> names;
      for (const Probe& probe : request.probes)
        for (const std::string& name : probe.vectors())
          names.insert(name);
      // A disable's figure is complete at its share of the swing moved, and its run ends there.
      // Any other run at rest ends once every settled output lies within its share of its rail.
      Session::Complete complete;
      Session::Complete settled;
      std::vector<Probe> settles;
      for (const Probe& probe : request.probes)
        if (probe.kind == Probe::Kind::Settle)
          settles.push_back(probe);
      if (!settles.empty())
        settled = [settles](const std::map<std::string, Wave>& waves) {
          for (const Probe& probe : settles) {
            const Wave& wave = waves.at(probe.node);
            if (std::fabs(wave.value.back() - probe.rail) > probe.share * (probe.high - probe.low))
              return false;
          }
          return true;
        };
      for (const Probe& probe : request.probes)
        if (probe.kind == Probe::Kind::Release)
          complete = [probe](const std::map<std::string, Wave>& waves) {
            try {
              releaseDelay(waves.at(probe.from_node), probe.from_edge, probe.from_share,
                           waves.at(probe.node), probe.edge, probe.share, probe.t0, probe.low,
                           probe.high);
              return true;
            } catch (const MeasureError&) {
              return false;
            }
          };
      auto waves = session.run(request.alters, request.options, request.analysis(), request.stop,
                               request.rest, std::vector<std::string>(names.begin(), names.end()),
                               complete, settled);
      result.reached = session.reached();
      result.values = measureProbes(request.probes, waves);
      result.ok = true;
    } catch (const std::exception& error) {
      result.ok = false;
      result.error = error.what();
    }
    result.seconds = cpuSeconds() - start;
    writeResult(out, id, result);
  }
  return 0;
}

}  // namespace degray::spice
