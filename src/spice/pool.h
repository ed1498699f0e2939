// ---------------------------------------------------------------------------
// pool.h     worker processes, dispatch and merge of runs
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <sys/types.h>
#include <vector>

#include "spice/cache.h"
#include "spice/run.h"

namespace degray::spice {

struct PoolCounts {
  long simulated = 0;     // runs made by ngspice, failed ones included
  long cached    = 0;     // runs served by the cache
  long failed    = 0;
  double seconds = 0;     // ngspice time summed over the simulated runs, loads excluded
  long loads = 0;         // decks loaded by workers
  double load_seconds = 0;
};

// Each worker is a process of its own with one libngspice, one ngspice thread and its own
// run folder. Results come back in the order of the requests, whatever the worker count.
class WorkerPool {
public:
  WorkerPool(int workers, const std::string& run_folder, const std::string& cache_folder,
             const std::string& executable);
  ~WorkerPool();
  WorkerPool(const WorkerPool&) = delete;
  WorkerPool& operator=(const WorkerPool&) = delete;

  const std::string& version() const { return version_; }
  int size() const { return static_cast<int>(workers_.size()); }

  std::vector<RunResult> run(const std::vector<RunRequest>& requests);

  const PoolCounts& counts() const { return counts_; }

private:
  struct Worker {
    pid_t pid = -1;
    int to = -1;
    int from = -1;
    std::string buffer;
    long request = -1;             // index being run, or -1 when idle
    std::string folder;
    std::string deck;              // the deck this worker has loaded
  };

  void spawn(Worker& worker, int index);
  void stop(Worker& worker);
  bool readLine(Worker& worker, std::string& line, bool wait);
  const std::string& digest(const std::string& deck);
  std::string describe(const RunRequest& request);

  std::vector<Worker> workers_;
  std::string executable_;
  std::string run_folder_;
  ResultCache cache_;
  std::string version_;
  std::map<std::string, std::string> digests_;
  PoolCounts counts_;
};

// Path of the running executable, for spawning workers of the same build.
std::string selfExecutable();

}  // namespace degray::spice
