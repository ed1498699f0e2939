// ---------------------------------------------------------------------------
// pool.cpp     worker processes, dispatch and merge of runs
// ---------------------------------------------------------------------------

#include "spice/pool.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <csignal>
#include <cstring>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include <fcntl.h>
#include <poll.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace degray::spice {

namespace fs = std::filesystem;

namespace {

std::runtime_error systemError(const std::string& call) {
  return std::runtime_error(call + ": " + std::strerror(errno));
}

}  // namespace

std::string selfExecutable() {
  return fs::read_symlink("/proc/self/exe").string();
}

// ---------------------------------------------------------------------------
// Deck scheduler
// ---------------------------------------------------------------------------

// A join needs the loads so far and one load for each planned deck not started yet to stay
// under the budget, so that every planned deck can still be started within it. A deck beyond
// the plan widens the budget by its own load.
bool DeckScheduler::room(const std::vector<DeckState>& decks, std::size_t workers) const {
  std::size_t started = 0;
  for (const DeckState& deck : decks)
    started += deck.started ? 1 : 0;
  const std::size_t waiting = planned_ > started ? planned_ - started : 0;
  const long budget = static_cast<long>(std::max(planned_, started) + workers);
  return loads_ + static_cast<long>(waiting) < budget;
}

std::vector<DeckScheduler::Assignment> DeckScheduler::assign(std::vector<WorkerState>& workers,
                                                             std::vector<DeckState>& decks) {
  std::vector<std::size_t> live(decks.size(), 0);
  for (const WorkerState& worker : workers)
    if (worker.deck >= 0)
      ++live[worker.deck];

  std::vector<Assignment> assignments;
  auto hand = [&](std::size_t w, std::size_t d) {
    WorkerState& worker = workers[w];
    const bool load = worker.deck != static_cast<long>(d);
    if (load) {
      if (worker.deck >= 0)
        --live[worker.deck];
      ++live[d];
      ++loads_;
      decks[d].started = true;
    }
    worker.deck = static_cast<long>(d);
    worker.busy = true;
    --decks[d].queued;
    assignments.push_back({w, d, load});
  };

  // Bound workers
  for (std::size_t w = 0; w < workers.size(); ++w)
    if (!workers[w].busy && workers[w].deck >= 0 && decks[workers[w].deck].queued > 0)
      hand(w, workers[w].deck);

  // Free workers
  for (std::size_t w = 0; w < workers.size(); ++w) {
    if (workers[w].busy || (workers[w].deck >= 0 && open(decks[workers[w].deck])))
      continue;

    // Start
    std::size_t start = decks.size();
    for (std::size_t d = 0; d < decks.size(); ++d) {
      if (decks[d].queued == 0 || live[d] > 0)
        continue;
      if (start == decks.size() || decks[d].queued > decks[start].queued ||
          (decks[d].queued == decks[start].queued && decks[d].arrival < decks[start].arrival))
        start = d;
    }
    if (start < decks.size()) {
      hand(w, start);
      continue;
    }

    // Join
    if (!room(decks, workers.size()))
      continue;
    std::size_t join = decks.size();
    for (std::size_t d = 0; d < decks.size(); ++d) {
      if (!open(decks[d]) || decks[d].queued <= live[d])
        continue;
      if (join == decks.size()) {
        join = d;
        continue;
      }

      // Runs a worker are compared as cross products, so that ties are exact.
      const std::size_t mine = decks[d].queued * live[join];
      const std::size_t best = decks[join].queued * live[d];
      if (mine > best || (mine == best && decks[d].arrival < decks[join].arrival))
        join = d;
    }
    if (join < decks.size())
      hand(w, join);
  }
  return assignments;
}

// ---------------------------------------------------------------------------
// Leases
// ---------------------------------------------------------------------------

// One run() in wait, on its caller's stack.
struct WorkerPool::Call {
  const std::vector<RunRequest>& requests;
  std::vector<std::string> keys;
  std::vector<RunResult> results;
  std::size_t remaining = 0;
  std::string error;
};

WorkerPool::Lease::Lease(Lease&& other) noexcept : pool_(other.pool_), deck_(other.deck_) {
  other.pool_ = nullptr;
}

WorkerPool::Lease& WorkerPool::Lease::operator=(Lease&& other) noexcept {
  if (this != &other) {
    release();
    pool_ = other.pool_;
    deck_ = other.deck_;
    other.pool_ = nullptr;
  }
  return *this;
}

void WorkerPool::Lease::release() noexcept {
  if (pool_)
    pool_->release(deck_);
  pool_ = nullptr;
}

WorkerPool::Lease WorkerPool::lease(const std::string& deck) {
  const std::size_t index = deckIndex(deck);
  std::lock_guard<std::mutex> lock(mutex_);
  ++decks_[index].leases;
  return Lease(*this, index);
}

// Runs still queued when the last lease goes are dropped, and their calls throw once their
// runs in flight are back. A call can't return earlier, since the workers write into it.
void WorkerPool::release(std::size_t index) noexcept {
  std::lock_guard<std::mutex> lock(mutex_);
  Deck& deck = decks_[index];
  if (--deck.leases > 0)
    return;
  if (!deck.queue.empty()) {
    const std::string error = "deck " + deck.path + " was released with " +
                              std::to_string(deck.queue.size()) + " runs queued";
    for (const Entry& entry : deck.queue) {
      if (entry.call->error.empty())
        entry.call->error = error;
      --entry.call->remaining;
    }
    deck.queue.clear();
    changed_.notify_all();
  }
  wake();
}

void WorkerPool::plan(std::size_t decks) {
  std::lock_guard<std::mutex> lock(mutex_);
  scheduler_.plan(decks);
}

// ---------------------------------------------------------------------------
// Pool
// ---------------------------------------------------------------------------

WorkerPool::WorkerPool(int workers, const std::string& run_folder,
                       const std::string& cache_folder, const std::string& executable)
    : executable_(executable), run_folder_(run_folder), cache_(cache_folder) {
  if (workers < 1)
    throw std::invalid_argument("a pool needs at least one worker");
  std::signal(SIGPIPE, SIG_IGN);

  // Child's command and environment
  arguments_ = {executable_, "worker"};
  for (char** entry = environ; *entry; ++entry)
    if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0)
      environment_.emplace_back(*entry);
  environment_.emplace_back("OMP_NUM_THREADS=1");
  for (std::string& argument : arguments_)
    argument_pointers_.push_back(argument.data());
  argument_pointers_.push_back(nullptr);
  for (std::string& variable : environment_)
    environment_pointers_.push_back(variable.data());
  environment_pointers_.push_back(nullptr);

  workers_.resize(static_cast<std::size_t>(workers));
  for (std::size_t k = 0; k < workers_.size(); ++k) {
    workers_[k].folder = run_folder_ + "/worker" + std::to_string(k);
    workers_[k].log = workers_[k].folder + "/worker.log";
  }

  if (pipe2(wake_, O_CLOEXEC | O_NONBLOCK) != 0)
    throw systemError("pipe");
  dispatcher_ = std::thread(&WorkerPool::dispatch, this);

  std::unique_lock<std::mutex> lock(mutex_);
  changed_.wait(lock, [&] { return started_ || failure_; });
  if (failure_) {
    lock.unlock();
    dispatcher_.join();
    close(wake_[0]);
    close(wake_[1]);
    std::rethrow_exception(failure_);
  }
}

WorkerPool::~WorkerPool() {
  {
    std::lock_guard<std::mutex> lock(mutex_);
    closing_ = true;
    wake();
  }
  dispatcher_.join();
  close(wake_[0]);
  close(wake_[1]);
}

std::vector<RunResult> WorkerPool::run(const std::vector<RunRequest>& requests,
                                       std::vector<std::string>* keys,
                                       std::vector<std::string>* stimuli) {
  {
    std::lock_guard<std::mutex> lock(mutex_);
    if (failure_)
      std::rethrow_exception(failure_);
  }

  // Cache look-ups, in the calling thread
  Call call{requests, std::vector<std::string>(requests.size()),
            std::vector<RunResult>(requests.size()), 0, ""};
  std::vector<std::size_t> decks(requests.size());
  std::vector<bool> hits(requests.size(), false);
  std::vector<std::string> stimulus_digests;
  for (std::size_t k = 0; k < requests.size(); ++k) {
    decks[k] = digestedDeck(requests[k].deck);
    std::string digest;
    {
      std::lock_guard<std::mutex> lock(mutex_);
      digest = decks_[decks[k]].digest;
    }
    call.keys[k] = ResultCache::key(digest, requests[k], version_, measurementDigest());
    const std::string stimulus = ResultCache::stimulus(digest, requests[k]);
    if (stimuli)
      stimulus_digests.push_back(stimulus);
    RunResult& result = call.results[k];
    if (replaying_) {
      replayed(stimulus, call.keys[k], requests[k], result);
      hits[k] = true;
      continue;
    }
    hits[k] = cache_.find(call.keys[k], result.values) &&
              result.values.size() == requests[k].probes.size();
    if (hits[k]) {
      result.ok = true;
      result.cached = true;
    }
  }

  // Queue and wait
  std::unique_lock<std::mutex> lock(mutex_);
  if (failure_)
    std::rethrow_exception(failure_);
  for (std::size_t k = 0; k < requests.size(); ++k) {
    Deck& deck = decks_[decks[k]];
    ++counts_.sent;
    ++deck.counts.sent;
    if (hits[k]) {
      ++counts_.cached;
      ++deck.counts.cached;
      counts_.failed += call.results[k].ok ? 0 : 1;
      deck.counts.failed += call.results[k].ok ? 0 : 1;
      continue;
    }
    if (deck.arrival < 0)
      deck.arrival = arrivals_++;
    deck.queue.push_back({&call, k, 0});
    ++call.remaining;
  }
  if (call.remaining > 0) {
    wake();
    changed_.wait(lock, [&] { return call.remaining == 0 || failure_; });
    if (call.remaining > 0)
      std::rethrow_exception(failure_);
  }
  if (!call.error.empty())
    throw std::logic_error(call.error);
  if (keys)
    *keys = call.keys;
  if (stimuli)
    *stimuli = std::move(stimulus_digests);
  return std::move(call.results);
}

void WorkerPool::replay(std::map<std::string, std::vector<Replayed>> figures) {
  const std::lock_guard<std::mutex> lock(mutex_);
  figures_ = std::move(figures);
  replaying_ = true;
}

// The figure of the request's own key, or of the same stimulus at the largest step nearest the
// request's, by ratio.
void WorkerPool::replayed(const std::string& stimulus, const std::string& key,
                          const RunRequest& request, RunResult& result) const {
  const std::lock_guard<std::mutex> lock(mutex_);
  result.cached = true;
  const auto found = figures_.find(stimulus);
  if (found == figures_.end() || found->second.empty()) {
    result.ok = false;
    result.error = "not in the run index: " + describe(request);
    return;
  }
  const Replayed* nearest = nullptr;
  for (const Replayed& figure : found->second)
    if (figure.key == key) {
      nearest = &figure;
      break;
    } else if (!nearest || std::fabs(std::log(figure.max_step / request.max_step)) <
                               std::fabs(std::log(nearest->max_step / request.max_step))) {
      nearest = &figure;
    }
  if (nearest->values.size() != request.probes.size()) {
    result.ok = false;
    result.error = "the run index gives " + std::to_string(nearest->values.size()) +
                   " figures for " + std::to_string(request.probes.size()) + " probes: " +
                   describe(request);
    return;
  }
  result.ok = true;
  result.values = nearest->values;
}

PoolCounts WorkerPool::counts() const {
  std::lock_guard<std::mutex> lock(mutex_);
  return counts_;
}

PoolCounts WorkerPool::counts(const std::string& deck) const {
  std::lock_guard<std::mutex> lock(mutex_);
  auto found = deck_indices_.find(deck);
  return found == deck_indices_.end() ? PoolCounts{} : decks_[found->second].counts;
}

std::vector<pid_t> WorkerPool::runningWorkers() const {
  std::lock_guard<std::mutex> lock(mutex_);
  std::vector<pid_t> running;
  for (const Worker& worker : workers_)
    if (worker.busy)
      running.push_back(worker.pid);
  return running;
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

std::size_t WorkerPool::deckIndex(const std::string& path) {
  std::lock_guard<std::mutex> lock(mutex_);
  auto found = deck_indices_.find(path);
  if (found != deck_indices_.end())
    return found->second;
  decks_.emplace_back();
  decks_.back().path = path;
  deck_indices_.emplace(path, decks_.size() - 1);
  return decks_.size() - 1;
}

// The digest reads the deck and its model files, so it is taken outside the lock.
std::size_t WorkerPool::digestedDeck(const std::string& path) {
  const std::size_t index = deckIndex(path);
  {
    std::lock_guard<std::mutex> lock(mutex_);
    if (!decks_[index].digest.empty())
      return index;
  }
  const std::string digest = deckDigest(path);
  std::lock_guard<std::mutex> lock(mutex_);
  decks_[index].digest = digest;
  return index;
}

std::string WorkerPool::describe(const RunRequest& request) const {
  const Deck& deck = decks_[deck_indices_.at(request.deck)];
  std::string text = "deck " + deck.digest.substr(0, 16) + " (" + request.deck + "), alters [";
  for (std::size_t k = 0; k < request.alters.size(); ++k)
    text += (k ? "; " : "") + request.alters[k];
  text += "], option " + request.options + ", " + request.analysis();
  if (request.rest.chunk > 0)
    text += ", rest " + exact(request.rest.chunk) + " " + exact(request.rest.after) + " " +
            exact(request.rest.share) + " " + exact(request.rest.swing);
  return text;
}

// ---------------------------------------------------------------------------
// Dispatcher
// ---------------------------------------------------------------------------

// The dispatcher holds the lock except while it waits in poll().
void WorkerPool::dispatch() {
  std::unique_lock<std::mutex> lock(mutex_);
  try {
    for (std::size_t w = 0; w < workers_.size(); ++w)
      spawn(w);
    started_ = true;
    changed_.notify_all();

    std::vector<pollfd> ready;
    std::vector<std::size_t> owners;
    while (!closing_) {
      handOut();

      ready.assign(1, pollfd{wake_[0], POLLIN, 0});
      owners.clear();
      for (std::size_t w = 0; w < workers_.size(); ++w)
        if (workers_[w].busy) {
          ready.push_back({workers_[w].from, POLLIN, 0});
          owners.push_back(w);
        }
      lock.unlock();
      const int count = poll(ready.data(), ready.size(), -1);
      const int error = errno;
      lock.lock();
      if (count < 0 && error != EINTR) {
        errno = error;
        throw systemError("poll");
      }

      char drain[256];
      while (read(wake_[0], drain, sizeof drain) > 0) {
      }
      for (std::size_t r = 0; r < owners.size(); ++r)
        if (ready[r + 1].revents & (POLLIN | POLLHUP | POLLERR))
          collect(owners[r]);
    }
    fail(std::make_exception_ptr(std::runtime_error("the worker pool was closed")));
  } catch (...) {
    if (!lock.owns_lock())
      lock.lock();
    fail(std::current_exception());
  }
  for (Worker& worker : workers_)
    stop(worker, worker.busy);
}

void WorkerPool::handOut() {
  std::vector<DeckScheduler::WorkerState> workers(workers_.size());
  for (std::size_t w = 0; w < workers_.size(); ++w)
    workers[w] = {workers_[w].deck, workers_[w].busy};
  std::vector<DeckScheduler::DeckState> decks(decks_.size());
  for (std::size_t d = 0; d < decks_.size(); ++d)
    decks[d] = {decks_[d].queue.size(), decks_[d].leases > 0, decks_[d].started,
                decks_[d].arrival};

  for (const DeckScheduler::Assignment& assignment : scheduler_.assign(workers, decks)) {
    Worker& worker = workers_[assignment.worker];
    Deck& deck = decks_[assignment.deck];
    const Entry entry = deck.queue.front();
    deck.queue.pop_front();
    deck.started = true;
    worker.deck = static_cast<long>(assignment.deck);
    if (assignment.load)
      worker.restarted = false;

    // A worker that has loaded another deck starts afresh: libngspice keeps part of every
    // circuit it loaded, and a second and third load took 20 s and 42 s against 7 s for
    // the first.
    if (worker.loaded >= 0 && worker.loaded != worker.deck) {
      stop(worker, false);
      spawn(assignment.worker);
    }
    send(assignment.worker, entry);
  }
}

void WorkerPool::send(std::size_t index, const Entry& entry) {
  Worker& worker = workers_[index];
  std::ostringstream text;
  writeRequest(text, ++sent_, entry.call->requests[entry.index]);
  const std::string message = text.str();
  worker.busy = true;
  worker.entry = entry;
  worker.id = sent_;
  worker.loaded = worker.deck;

  std::size_t written = 0;
  while (written < message.size()) {
    const ssize_t count = write(worker.to, message.data() + written, message.size() - written);
    if (count < 0 && errno == EINTR)
      continue;
    if (count <= 0) {
      ended(index);
      return;
    }
    written += static_cast<std::size_t>(count);
  }
}

void WorkerPool::collect(std::size_t index) {
  Worker& worker = workers_[index];
  char chunk[65536];
  const ssize_t count = read(worker.from, chunk, sizeof chunk);
  if (count < 0 && (errno == EINTR || errno == EAGAIN))
    return;
  if (count <= 0) {
    ended(index);
    return;
  }
  worker.buffer.append(chunk, static_cast<std::size_t>(count));

  std::size_t end;
  while ((end = worker.buffer.find('\n')) != std::string::npos) {
    std::istringstream stream(worker.buffer.substr(0, end + 1));
    worker.buffer.erase(0, end + 1);
    long id = -1;
    RunResult result;
    if (!readResult(stream, id, result) || !worker.busy || id != worker.id)
      throw std::runtime_error("worker " + std::to_string(index) + " answered out of turn");
    const Entry entry = worker.entry;
    worker.busy = false;

    // Counts
    Deck& deck = decks_[static_cast<std::size_t>(worker.deck)];
    bool load = false;
    if (result.load_seconds > 0) {
      load = !worker.restarted;
      worker.restarted = false;
    }
    for (PoolCounts* tally : {&counts_, &deck.counts}) {
      ++tally->simulated;
      tally->seconds += result.seconds;
      if (load) {
        ++tally->loads;
        tally->load_seconds += result.load_seconds;
      }
      if (!result.ok)
        ++tally->failed;
    }

    const RunRequest& request = entry.call->requests[entry.index];
    if (result.ok)
      cache_.store(entry.call->keys[entry.index], result.values);
    else
      result.error = "run failed on " + describe(request) + ": " + result.error;
    finish(entry, std::move(result));
  }
}

// A worker that ended during a run is respawned on the same deck. The run is queued again
// once, and fails when its second worker ends too.
void WorkerPool::ended(std::size_t index) {
  Worker& worker = workers_[index];
  const Entry entry = worker.entry;
  stop(worker, true);
  Deck& deck = decks_[static_cast<std::size_t>(worker.deck)];
  ++counts_.restarts;
  ++deck.counts.restarts;
  spawn(index);
  worker.restarted = true;

  if (entry.deaths == 0) {
    Entry again = entry;
    again.deaths = 1;
    deck.queue.push_front(again);
    return;
  }
  RunResult result;
  result.error = "run failed on " + describe(entry.call->requests[entry.index]) +
                 ": its worker ended during the run twice; see " + worker.log;
  for (PoolCounts* tally : {&counts_, &deck.counts}) {
    ++tally->simulated;
    ++tally->failed;
  }
  finish(entry, std::move(result));
}

void WorkerPool::finish(const Entry& entry, RunResult result) {
  entry.call->results[entry.index] = std::move(result);
  if (--entry.call->remaining == 0)
    changed_.notify_all();
}

// Drops every queued run and every run in flight, so that no call is written to again, and
// wakes every waiting call to throw ERROR.
void WorkerPool::fail(std::exception_ptr error) {
  failure_ = error;
  for (Deck& deck : decks_)
    deck.queue.clear();
  for (Worker& worker : workers_)
    worker.entry = Entry{};
  changed_.notify_all();
}

void WorkerPool::wake() {
  const char byte = 1;
  [[maybe_unused]] const ssize_t count = write(wake_[1], &byte, 1);
}

// ---------------------------------------------------------------------------
// Processes
// ---------------------------------------------------------------------------

void WorkerPool::spawn(std::size_t index) {
  Worker& worker = workers_[index];
  fs::create_directories(worker.folder);

  int requests[2], results[2];
  if (pipe2(requests, O_CLOEXEC) != 0)
    throw systemError("pipe");
  if (pipe2(results, O_CLOEXEC) != 0) {
    const std::runtime_error error = systemError("pipe");
    close(requests[0]);
    close(requests[1]);
    throw error;
  }

  // Everything the child needs is ready before fork(): the parent has other threads, and a
  // lock that one of them held stays taken in the child, so the child calls only
  // async-signal-safe functions up to execve.
  const char* executable = executable_.c_str();
  char* const* arguments = argument_pointers_.data();
  char* const* environment = environment_pointers_.data();
  const char* folder = worker.folder.c_str();
  const char* log = worker.log.c_str();
  const pid_t parent = getpid();

  const pid_t pid = fork();
  if (pid < 0) {
    const std::runtime_error error = systemError("fork");
    for (int fd : {requests[0], requests[1], results[0], results[1]})
      close(fd);
    throw error;
  }
  if (pid == 0) {
    // A worker outlives no parent: a long run would otherwise go on after degray stops.
    // The signal follows the thread that forked, which is the dispatcher.
    prctl(PR_SET_PDEATHSIG, SIGKILL);
    if (getppid() != parent)
      _exit(127);

    // Requests arrive on 3 and results leave on 4, so that anything ngspice prints
    // on stdout can't land inside the protocol.
    const int in = fcntl(requests[0], F_DUPFD, 10);
    const int out = fcntl(results[1], F_DUPFD, 10);
    dup2(in, 3);
    dup2(out, 4);
    for (int fd = 5; fd < 1024; ++fd)
      close(fd);
    const int file = open(log, O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (file >= 0) {
      dup2(file, 1);
      dup2(file, 2);
      close(file);
    }
    if (chdir(folder) != 0)
      _exit(127);
    execve(executable, arguments, environment);
    _exit(127);
  }

  close(requests[0]);
  close(results[1]);
  worker.pid = pid;
  worker.to = requests[1];
  worker.from = results[0];
  worker.buffer.clear();
  worker.busy = false;
  worker.loaded = -1;

  std::string line;
  if (!readHello(worker, line) || line.rfind("hello ", 0) != 0)
    throw std::runtime_error("worker " + std::to_string(index) + " did not start; see " +
                             worker.log);
  const std::string version = line.substr(6);
  if (version_.empty())
    version_ = version;
  else if (version != version_)
    throw std::runtime_error("workers report different ngspice versions");
}

void WorkerPool::stop(Worker& worker, bool kill) noexcept {
  if (kill && worker.pid > 0)
    ::kill(worker.pid, SIGKILL);
  if (worker.to >= 0)
    close(worker.to);
  if (worker.from >= 0)
    close(worker.from);
  if (worker.pid > 0) {
    int status = 0;
    while (waitpid(worker.pid, &status, 0) < 0 && errno == EINTR) {
    }
  }
  worker.pid = -1;
  worker.to = -1;
  worker.from = -1;
  worker.buffer.clear();
  worker.busy = false;
  worker.loaded = -1;
}

bool WorkerPool::readHello(Worker& worker, std::string& line) {
  for (;;) {
    const std::size_t end = worker.buffer.find('\n');
    if (end != std::string::npos) {
      line = worker.buffer.substr(0, end);
      worker.buffer.erase(0, end + 1);
      return true;
    }
    char chunk[4096];
    const ssize_t count = read(worker.from, chunk, sizeof chunk);
    if (count < 0 && errno == EINTR)
      continue;
    if (count <= 0)
      return false;
    worker.buffer.append(chunk, static_cast<std::size_t>(count));
  }
}

}  // namespace degray::spice
