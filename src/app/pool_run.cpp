// ---------------------------------------------------------------------------
// pool_run.cpp     several subjects characterised on one pool
// ---------------------------------------------------------------------------

#include "app/pool_run.h"

#include <chrono>
#include <condition_variable>
#include <cstdio>
#include <exception>
#include <iostream>
#include <map>
#include <memory>
#include <mutex>
#include <thread>

#include <sys/resource.h>

#include "app/report.h"

namespace degray::app {

namespace {

// ---------------------------------------------------------------------------
// Progress lines
// ---------------------------------------------------------------------------

// A line as each stage of a subject starts and ends, and within a stage at most one a minute,
// from the pool's live counts of the subject's deck. The clock sets only when a line is printed.
class Progress {
public:
  explicit Progress(const spice::WorkerPool& pool) : pool_(pool) {
    ticker_ = std::thread([this] {
      std::unique_lock<std::mutex> lock(mutex_);
      while (!closing_) {
        woken_.wait_for(lock, std::chrono::seconds(5));
        const auto now = std::chrono::steady_clock::now();
        for (auto& [name, subject] : subjects_)
          if (!subject.stage.empty() && now - subject.printed >= std::chrono::minutes(1)) {
            print(name, subject, "");
            subject.printed = now;
          }
      }
    });
  }

  ~Progress() {
    {
      const std::lock_guard<std::mutex> lock(mutex_);
      closing_ = true;
    }
    woken_.notify_all();
    ticker_.join();
  }

  void stage(const std::string& name, const std::string& deck, const std::string& stage) {
    const std::lock_guard<std::mutex> lock(mutex_);
    Subject& subject = subjects_[name];
    if (!subject.stage.empty())
      print(name, subject, " ends");
    subject.deck = deck;
    subject.stage = stage;
    subject.start = pool_.counts(deck);
    subject.printed = std::chrono::steady_clock::now();
    if (!stage.empty())
      std::cout << (name + ": " + stage + " starts\n") << std::flush;
  }

private:
  struct Subject {
    std::string deck;
    std::string stage;
    spice::PoolCounts start;
    std::chrono::steady_clock::time_point printed;
  };

  void print(const std::string& name, const Subject& subject, const char* end) const {
    const spice::PoolCounts now = pool_.counts(subject.deck);
    const long sent = now.sent - subject.start.sent;
    const long done = now.simulated + now.cached - subject.start.simulated - subject.start.cached;
    const long cached = now.cached - subject.start.cached;
    const double stage_cpu = now.seconds + now.load_seconds - subject.start.seconds -
                             subject.start.load_seconds;
    const double cpu = now.seconds + now.load_seconds;
    char line[200];
    if (*end)
      std::snprintf(line, sizeof line, ": %ld runs, %ld from the cache", done, cached);
    else
      std::snprintf(line, sizeof line, ": %ld of %ld runs done, %ld from the cache", done, sent,
                    cached);
    char cpu_line[100];
    std::snprintf(cpu_line, sizeof cpu_line, ", %.1f CPU min in the stage, %.1f in all",
                  stage_cpu / 60, cpu / 60);
    std::cout << (name + ": " + subject.stage + end + line + cpu_line + "\n") << std::flush;
  }

  const spice::WorkerPool& pool_;
  std::mutex mutex_;
  std::condition_variable woken_;
  bool closing_ = false;
  std::map<std::string, Subject> subjects_;
  std::thread ticker_;
};

}  // namespace

void eachAtOnce(const std::vector<std::string>& names,
                const std::function<void(std::size_t)>& body) {
  std::vector<std::exception_ptr> errors(names.size());
  std::vector<std::thread> threads;
  std::mutex printing;
  for (std::size_t k = 0; k < names.size(); ++k)
    threads.emplace_back([&, k] {
      try {
        body(k);
      } catch (...) {
        errors[k] = std::current_exception();
      }
      const std::lock_guard<std::mutex> lock(printing);
      std::cout << names[k] << " finished\n" << std::flush;
    });
  for (std::thread& thread : threads) thread.join();
  for (const std::exception_ptr& error : errors)
    if (error) std::rethrow_exception(error);
}

PoolRun characteriseAll(const std::vector<arcs::Subject>& subjects, int jobs,
                        const std::string& folder, const std::string& cache,
                        const liberty::Kit& kit, const liberty::Corner& corner,
                        const arcs::Settings& settings, const Replay* replay) {
  auto pool = std::make_unique<spice::WorkerPool>(jobs, folder + "/workers", cache,
                                                  spice::selfExecutable());
  if (replay)
    pool->replay(*replay);
  std::cout << "workers " << pool->size() << ", " << pool->version() << "\n";
  arcs::CellCharacteriser characteriser(*pool, kit, corner, settings, folder + "/decks");

  // Each table's line as its arc is final, so that a long main job shows where it is
  std::mutex printing;
  characteriser.onTable([&printing](const std::string& subject, const arcs::TableReport& table) {
    const std::lock_guard<std::mutex> lock(printing);
    std::cout << tableLine(subject, table) << "\n" << std::flush;
  });

  // Stage lines as they start and end, and once a minute within one
  auto progress = std::make_unique<Progress>(*pool);
  characteriser.onStage([&progress](const std::string& subject, const std::string& deck,
                                    const std::string& stage) {
    progress->stage(subject, deck, stage);
  });

  // Subjects, one thread each
  PoolRun result;
  pool->plan(subjects.size());
  result.reports.resize(subjects.size());
  std::vector<std::string> names;
  for (const arcs::Subject& subject : subjects) names.push_back(subject.name);
  eachAtOnce(names, [&](std::size_t k) {
    result.reports[k] = characteriser.characterise(subjects[k]);
  });
  progress.reset();

  for (std::size_t k = 0; k < subjects.size(); ++k) {
    const arcs::CellReport& report = result.reports[k];
    for (const auto& stage : report.stages) std::cout << stageLine(subjects[k].name, stage) << "\n";
    std::cout << subjects[k].name << (report.passed ? " passed" : " left out") << "\n";
    for (const std::string& failure : report.failures) std::cout << "  " << failure << "\n";
  }
  std::cout.flush();

  // The workers are waited for first, so that their largest resident set is known.
  result.counts  = pool->counts();
  result.workers = pool->size();
  pool.reset();
  rusage usage{};
  getrusage(RUSAGE_CHILDREN, &usage);
  result.worker_megabytes = static_cast<double>(usage.ru_maxrss) / 1024.0;
  return result;
}

}  // namespace degray::app
