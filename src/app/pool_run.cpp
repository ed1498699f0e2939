// ---------------------------------------------------------------------------
// pool_run.cpp     several subjects characterised on one pool
// ---------------------------------------------------------------------------

#include "app/pool_run.h"

#include <exception>
#include <iostream>
#include <memory>
#include <mutex>
#include <thread>

#include <sys/resource.h>

#include "app/report.h"

namespace degray::app {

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
                        const arcs::Settings& settings) {
  auto pool = std::make_unique<spice::WorkerPool>(jobs, folder + "/workers", cache,
                                                  spice::selfExecutable());
  std::cout << "workers " << pool->size() << ", " << pool->version() << "\n";
  arcs::CellCharacteriser characteriser(*pool, kit, corner, settings, folder + "/decks");

  // Each table's line as its arc is final, so that a long main job shows where it is
  std::mutex printing;
  characteriser.onTable([&printing](const std::string& subject, const arcs::TableReport& table) {
    const std::lock_guard<std::mutex> lock(printing);
    std::cout << tableLine(subject, table) << "\n" << std::flush;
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
