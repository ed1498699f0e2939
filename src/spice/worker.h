// ---------------------------------------------------------------------------
// worker.h     worker process loop over run requests
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <vector>

#include "spice/run.h"

namespace degray::spice {

// Reads requests from IN_FD and writes results to OUT_FD until the parent closes IN_FD.
// The first line written is "hello VERSION".
int runWorker(int in_fd, int out_fd);

// Evaluates the probes of a request on vectors already read; throws MeasureError.
std::vector<double> measureProbes(const std::vector<Probe>& probes,
                                  const std::map<std::string, Wave>& waves);

}  // namespace degray::spice
