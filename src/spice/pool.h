// ---------------------------------------------------------------------------
// pool.h     worker processes, dispatch and merge of runs
// ---------------------------------------------------------------------------

#pragma once

#include <condition_variable>
#include <cstddef>
#include <deque>
#include <exception>
#include <map>
#include <mutex>
#include <string>
#include <sys/types.h>
#include <thread>
#include <vector>

#include "spice/cache.h"
#include "spice/run.h"

namespace degray::spice {

struct PoolCounts {
  long sent = 0;          // runs asked for, served by the cache or not
  long simulated = 0;     // runs made by ngspice, failed ones included
  long cached    = 0;     // runs served by the cache
  long failed    = 0;
  double seconds = 0;     // ngspice time summed over the simulated runs, loads excluded
  long loads = 0;         // decks loaded by workers, restarts excluded
  double load_seconds = 0;
  long restarts = 0;      // workers respawned after ending during a run
};

// ---------------------------------------------------------------------------
// Deck scheduler
// ---------------------------------------------------------------------------

// Chooses which worker runs which deck. It holds no processes, so that its rules can be
// tried on synthetic cells. A deck is open while it is leased or has queued runs. A worker
// bound to an open deck takes only that deck's runs. A free worker first starts the deck with
// the most queued runs and no worker, and otherwise joins the open deck with the most queued
// runs a worker, while the loads stay within the planned decks plus the workers.
class DeckScheduler {
public:
  struct WorkerState {
    long deck = -1;            // deck the worker is bound to, or -1 before its first
    bool busy = false;
  };

  struct DeckState {
    std::size_t queued = 0;
    bool leased = false;       // leased and not yet released
    bool started = false;      // loaded by a worker before
    long arrival = 0;          // order of the deck's first run among all decks
  };

  struct Assignment {
    std::size_t worker = 0;
    std::size_t deck = 0;
    bool load = false;         // the worker leaves its deck and loads this one
  };

  static bool open(const DeckState& deck) { return deck.leased || deck.queued > 0; }

  // The cell count of the run. The load budget is these decks plus the workers.
  void plan(std::size_t decks) { planned_ = decks; }

  // Hands one queued run to each worker that may take one under the rules, and updates
  // WORKERS and DECKS as if the runs had been sent.
  std::vector<Assignment> assign(std::vector<WorkerState>& workers,
                                 std::vector<DeckState>& decks);

  long loads() const { return loads_; }

private:
  bool room(const std::vector<DeckState>& decks, std::size_t workers) const;

  std::size_t planned_ = 0;
  long loads_ = 0;
};

// ---------------------------------------------------------------------------
// Worker pool
// ---------------------------------------------------------------------------

// Each worker is a process of its own with one libngspice, one ngspice thread and its own
// run folder. Several threads may call run() at once. Each call gets its results in the
// order of its requests, whatever the worker count.
class WorkerPool {
public:
  // Keeps a deck open from the writing of the deck to the end of its cell's last stage.
  // Workers bound to an open deck wait for its runs instead of moving to another deck. A deck
  // stays open while any of its leases is held. Runs still queued when the last lease goes
  // are dropped, and the run() calls that sent them throw std::logic_error.
  class Lease {
  public:
    Lease() = default;
    Lease(Lease&& other) noexcept;
    Lease& operator=(Lease&& other) noexcept;
    Lease(const Lease&) = delete;
    Lease& operator=(const Lease&) = delete;
    ~Lease() { release(); }

    // Releases the deck now, and leaves the destructor nothing to do.
    void release() noexcept;

  private:
    friend class WorkerPool;
    Lease(WorkerPool& pool, std::size_t deck) : pool_(&pool), deck_(deck) {}

    WorkerPool* pool_ = nullptr;
    std::size_t deck_ = 0;
  };

  WorkerPool(int workers, const std::string& run_folder, const std::string& cache_folder,
             const std::string& executable);
  ~WorkerPool();
  WorkerPool(const WorkerPool&) = delete;
  WorkerPool& operator=(const WorkerPool&) = delete;

  const std::string& version() const { return version_; }
  int size() const { return static_cast<int>(workers_.size()); }

  // The number of decks this run will use, one a cell.
  void plan(std::size_t decks);

  // DECK is the path that the deck's runs name.
  Lease lease(const std::string& deck);

  // Blocks until every result of REQUESTS is in. Throws the dispatcher's error once it has
  // failed, and std::logic_error when a lease was released with runs of this call queued.
  // KEYS and STIMULI, when given, receive the cache key and the stimulus digest of each request.
  std::vector<RunResult> run(const std::vector<RunRequest>& requests,
                             std::vector<std::string>* keys = nullptr,
                             std::vector<std::string>* stimuli = nullptr);

  // Serves every later request from FIGURES, by its stimulus digest: the figure of its own
  // cache key, or else the one whose largest step lies nearest its own. It simulates none, and a
  // request that FIGURES lacks fails, naming it. Each such run counts as served by the cache. For
  // a study that replays a run index, called before any run.
  struct Replayed {
    double max_step = 0;      // s
    std::string key;
    std::vector<double> values;
  };
  void replay(std::map<std::string, std::vector<Replayed>> figures);

  PoolCounts counts() const;
  PoolCounts counts(const std::string& deck) const;

  // Process ids of the workers holding a run now.
  std::vector<pid_t> runningWorkers() const;

private:
  struct Call;

  struct Entry {
    Call* call = nullptr;
    std::size_t index = 0;         // request within the call
    int deaths = 0;                // workers that ended during this run
  };

  struct Deck {
    std::string path;
    std::string digest;
    std::deque<Entry> queue;
    int leases = 0;
    bool started = false;
    long arrival = -1;
    PoolCounts counts;
  };

  struct Worker {
    pid_t pid = -1;
    int to = -1;
    int from = -1;
    std::string buffer;
    std::string folder;
    std::string log;
    long deck = -1;                // deck bound to, as the scheduler sees it
    long loaded = -1;              // deck sent to this process, or -1 for a fresh one
    bool restarted = false;        // the process replaces one that ended during a run
    bool busy = false;
    long id = -1;
    Entry entry;
  };

  // Dispatcher
  void dispatch();
  void handOut();
  void send(std::size_t index, const Entry& entry);
  void collect(std::size_t index);
  void ended(std::size_t index);
  void finish(const Entry& entry, RunResult result);
  void fail(std::exception_ptr error);
  void wake();

  // Processes
  void spawn(std::size_t index);
  void stop(Worker& worker, bool kill) noexcept;
  bool readHello(Worker& worker, std::string& line);

  // Decks
  std::size_t deckIndex(const std::string& path);
  std::size_t digestedDeck(const std::string& path);
  void release(std::size_t deck) noexcept;
  std::string describe(const RunRequest& request) const;
  void replayed(const std::string& stimulus, const std::string& key, const RunRequest& request,
                RunResult& result) const;

  std::string executable_;
  std::string run_folder_;
  ResultCache cache_;
  std::string version_;
  std::vector<std::string> arguments_;
  std::vector<std::string> environment_;
  std::vector<char*> argument_pointers_;
  std::vector<char*> environment_pointers_;
  int wake_[2] = {-1, -1};

  mutable std::mutex mutex_;
  std::condition_variable changed_;
  std::vector<Worker> workers_;
  std::deque<Deck> decks_;
  std::map<std::string, std::size_t> deck_indices_;
  DeckScheduler scheduler_;
  PoolCounts counts_;
  long arrivals_ = 0;
  long sent_ = 0;
  bool started_ = false;
  bool closing_ = false;
  bool replaying_ = false;
  std::map<std::string, std::vector<Replayed>> figures_;
  std::exception_ptr failure_;
  std::thread dispatcher_;
};

// Path of the running executable, for spawning workers of the same build.
std::string selfExecutable();

}  // namespace degray::spice
