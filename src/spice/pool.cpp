// ---------------------------------------------------------------------------
// pool.cpp     worker processes, dispatch and merge of runs
// ---------------------------------------------------------------------------

#include "spice/pool.h"

#include <cerrno>
#include <csignal>
#include <cstring>
#include <deque>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include <fcntl.h>
#include <poll.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace degray::spice {

namespace fs = std::filesystem;

std::string selfExecutable() {
  return fs::read_symlink("/proc/self/exe").string();
}

// ---------------------------------------------------------------------------
// Workers
// ---------------------------------------------------------------------------

WorkerPool::WorkerPool(int workers, const std::string& run_folder,
                       const std::string& cache_folder, const std::string& executable)
    : executable_(executable), run_folder_(run_folder), cache_(cache_folder) {
  if (workers < 1)
    throw std::invalid_argument("a pool needs at least one worker");
  std::signal(SIGPIPE, SIG_IGN);
  workers_.resize(static_cast<std::size_t>(workers));
  for (std::size_t k = 0; k < workers_.size(); ++k)
    spawn(workers_[k], static_cast<int>(k));
}

WorkerPool::~WorkerPool() {
  for (Worker& worker : workers_)
    stop(worker);
}

void WorkerPool::spawn(Worker& worker, int index) {
  worker.folder = run_folder_ + "/worker" + std::to_string(index);
  fs::create_directories(worker.folder);

  int requests[2], results[2];
  if (pipe(requests) != 0 || pipe(results) != 0)
    throw std::runtime_error(std::string("pipe: ") + std::strerror(errno));

  pid_t pid = fork();
  if (pid < 0)
    throw std::runtime_error(std::string("fork: ") + std::strerror(errno));
  if (pid == 0) {
    // A worker outlives no parent: a long run would otherwise go on after degray stops.
    prctl(PR_SET_PDEATHSIG, SIGKILL);

    // Requests arrive on 3 and results leave on 4, so that anything ngspice prints
    // on stdout can't land inside the protocol.
    int in = fcntl(requests[0], F_DUPFD, 10);
    int out = fcntl(results[1], F_DUPFD, 10);
    dup2(in, 3);
    dup2(out, 4);
    for (int fd = 5; fd < 1024; ++fd)
      close(fd);
    int log = open((worker.folder + "/worker.log").c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (log >= 0) {
      dup2(log, 1);
      dup2(log, 2);
      close(log);
    }
    if (chdir(worker.folder.c_str()) != 0)
      _exit(127);
    setenv("OMP_NUM_THREADS", "1", 1);
    execl(executable_.c_str(), executable_.c_str(), "worker", static_cast<char*>(nullptr));
    _exit(127);
  }

  close(requests[0]);
  close(results[1]);
  worker.pid = pid;
  worker.to = requests[1];
  worker.from = results[0];
  worker.buffer.clear();
  worker.request = -1;

  std::string line;
  if (!readLine(worker, line, true) || line.rfind("hello ", 0) != 0)
    throw std::runtime_error("worker " + std::to_string(index) + " did not start; see " +
                             worker.folder + "/worker.log");
  std::string version = line.substr(6);
  if (version_.empty())
    version_ = version;
  else if (version != version_)
    throw std::runtime_error("workers report different ngspice versions");
}

void WorkerPool::stop(Worker& worker) {
  if (worker.to >= 0)
    close(worker.to);
  if (worker.from >= 0)
    close(worker.from);
  if (worker.pid > 0) {
    int status = 0;
    waitpid(worker.pid, &status, 0);
  }
  worker = Worker{-1, -1, -1, "", -1, worker.folder, ""};
}

bool WorkerPool::readLine(Worker& worker, std::string& line, bool wait) {
  for (;;) {
    std::size_t end = worker.buffer.find('\n');
    if (end != std::string::npos) {
      line = worker.buffer.substr(0, end);
      worker.buffer.erase(0, end + 1);
      return true;
    }
    if (!wait) {
      pollfd ready{worker.from, POLLIN, 0};
      if (poll(&ready, 1, 0) <= 0)
        return false;
    }
    char chunk[65536];
    ssize_t count = read(worker.from, chunk, sizeof chunk);
    if (count < 0 && errno == EINTR)
      continue;
    if (count <= 0)
      return false;
    worker.buffer.append(chunk, static_cast<std::size_t>(count));
    wait = true;
  }
}

// ---------------------------------------------------------------------------
// Dispatch
// ---------------------------------------------------------------------------

const std::string& WorkerPool::digest(const std::string& deck) {
  auto found = digests_.find(deck);
  if (found == digests_.end())
    found = digests_.emplace(deck, deckDigest(deck)).first;
  return found->second;
}

std::string WorkerPool::describe(const RunRequest& request) {
  std::string text = "deck " + digest(request.deck).substr(0, 16) + " (" + request.deck +
                     "), alters [";
  for (std::size_t k = 0; k < request.alters.size(); ++k)
    text += (k ? "; " : "") + request.alters[k];
  return text + "], " + request.analysis();
}

std::vector<RunResult> WorkerPool::run(const std::vector<RunRequest>& requests) {
  std::vector<RunResult> results(requests.size());
  std::vector<std::string> keys(requests.size());
  std::deque<std::size_t> queue;

  for (std::size_t k = 0; k < requests.size(); ++k) {
    keys[k] = ResultCache::key(digest(requests[k].deck), requests[k], version_,
                               measurementDigest());
    if (cache_.find(keys[k], results[k].values) &&
        results[k].values.size() == requests[k].probes.size()) {
      results[k].ok = true;
      results[k].cached = true;
      ++counts_.cached;
    } else {
      queue.push_back(k);
    }
  }

  std::size_t busy = 0;
  while (!queue.empty() || busy > 0) {
    for (std::size_t w = 0; w < workers_.size() && !queue.empty(); ++w) {
      Worker& worker = workers_[w];
      if (worker.request >= 0)
        continue;
      std::size_t k = queue.front();
      queue.pop_front();

      // A worker that has loaded another deck starts afresh: libngspice keeps part of every
      // circuit it loaded, and a second and third load took 20 s and 42 s against 7 s for
      // the first.
      if (!worker.deck.empty() && worker.deck != requests[k].deck) {
        stop(worker);
        spawn(worker, static_cast<int>(w));
      }
      worker.deck = requests[k].deck;
      std::ostringstream text;
      writeRequest(text, static_cast<long>(k), requests[k]);
      const std::string message = text.str();
      if (write(worker.to, message.data(), message.size()) !=
          static_cast<ssize_t>(message.size()))
        throw std::runtime_error("worker " + std::to_string(w) + " stopped taking runs; see " +
                                 worker.folder + "/worker.log");
      worker.request = static_cast<long>(k);
      ++busy;
    }

    std::vector<pollfd> ready;
    std::vector<std::size_t> owners;
    for (std::size_t w = 0; w < workers_.size(); ++w)
      if (workers_[w].request >= 0) {
        ready.push_back({workers_[w].from, POLLIN, 0});
        owners.push_back(w);
      }
    if (ready.empty())
      continue;
    bool buffered = false;
    for (std::size_t r = 0; r < owners.size(); ++r)
      buffered |= workers_[owners[r]].buffer.find('\n') != std::string::npos;
    if (!buffered && poll(ready.data(), ready.size(), -1) < 0 && errno != EINTR)
      throw std::runtime_error(std::string("poll: ") + std::strerror(errno));

    for (std::size_t r = 0; r < owners.size(); ++r) {
      Worker& worker = workers_[owners[r]];
      bool has_line = worker.buffer.find('\n') != std::string::npos;
      if (!has_line && !(ready[r].revents & (POLLIN | POLLHUP | POLLERR)))
        continue;
      std::string line;
      std::size_t k = static_cast<std::size_t>(worker.request);
      if (!readLine(worker, line, true)) {
        results[k].ok = false;
        results[k].error = "worker " + std::to_string(owners[r]) + " ended during the run; see " +
                           worker.folder + "/worker.log";
        ++counts_.simulated;
        ++counts_.failed;
        --busy;
        stop(worker);
        spawn(worker, static_cast<int>(owners[r]));
        continue;
      }

      std::istringstream stream(line + "\n");
      long id = -1;
      RunResult result;
      if (!readResult(stream, id, result) || id != worker.request)
        throw std::runtime_error("worker " + std::to_string(owners[r]) + " answered out of turn");
      ++counts_.simulated;
      counts_.seconds += result.seconds;
      if (result.load_seconds > 0) {
        ++counts_.loads;
        counts_.load_seconds += result.load_seconds;
      }
      if (result.ok) {
        cache_.store(keys[k], result.values);
      } else {
        ++counts_.failed;
        result.error = "run failed on " + describe(requests[k]) + ": " + result.error;
      }
      results[k] = std::move(result);
      worker.request = -1;
      --busy;
    }
  }
  return results;
}

}  // namespace degray::spice
