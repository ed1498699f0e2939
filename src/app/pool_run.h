// ---------------------------------------------------------------------------
// pool_run.h     several subjects characterised on one pool
// ---------------------------------------------------------------------------

#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "arcs/characterise.h"
#include "liberty/kit.h"
#include "spice/pool.h"

namespace degray::app {

struct PoolRun {
  std::vector<arcs::CellReport> reports;      // in the order of the subjects
  spice::PoolCounts counts;
  int workers = 0;
  double worker_megabytes = 0;                // largest resident set of a worker
};

// Runs BODY(k) for every k of NAMES at once, one thread each, and prints each name as its thread
// ends. Rethrows the first error once every thread has ended.
void eachAtOnce(const std::vector<std::string>& names,
                const std::function<void(std::size_t)>& body);

// Characterises SUBJECTS at once under SETTINGS, one thread each, on JOBS workers that run in
// FOLDER/workers and share the result cache CACHE, with decks in FOLDER/decks. Prints each
// subject's stages and verdict, and waits for the workers before it returns. Rethrows the first
// error of a subject. With REPLAY every run is served from its figures and none is simulated.
using Replay = std::map<std::string, std::vector<spice::WorkerPool::Replayed>>;
PoolRun characteriseAll(const std::vector<arcs::Subject>& subjects, int jobs,
                        const std::string& folder, const std::string& cache,
                        const liberty::Kit& kit, const liberty::Corner& corner,
                        const arcs::Settings& settings, const Replay* replay = nullptr);

}  // namespace degray::app
