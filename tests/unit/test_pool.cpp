// ---------------------------------------------------------------------------
// test_pool.cpp     deck scheduler, shared pool, leases and worker deaths
// ---------------------------------------------------------------------------

#include <chrono>
#include <cmath>
#include <csignal>
#include <filesystem>
#include <fstream>
#include <future>
#include <stdexcept>
#include <thread>

#include <gtest/gtest.h>

#include "spice/cache.h"
#include "spice/pool.h"
#include "spice/run.h"

using namespace degray::spice;
namespace fs = std::filesystem;

namespace {

using WorkerState = DeckScheduler::WorkerState;
using DeckState   = DeckScheduler::DeckState;

// ---------------------------------------------------------------------------
// Synthetic cells
// ---------------------------------------------------------------------------

struct SyntheticCell {
  int start = 0;                      // tick of the lease and the first stage
  int ticks = 1;                      // ticks a run takes
  std::vector<std::size_t> stages;    // runs of each stage, sent when the last is done
};

// Runs CELLS on WORKERS through one scheduler, a tick at a time, checks the rules after
// every hand-out and returns the loads.
long simulate(std::size_t workers, const std::vector<SyntheticCell>& cells) {
  DeckScheduler scheduler;
  scheduler.plan(cells.size());
  std::vector<WorkerState> pool(workers);
  std::vector<DeckState> decks(cells.size());
  std::vector<int> left(workers, 0);
  std::vector<std::size_t> next(cells.size(), 0);
  std::vector<std::size_t> outstanding(cells.size(), 0);
  std::vector<bool> finished(cells.size(), false);
  long arrivals = 0;
  std::size_t done = 0;

  for (int tick = 0; tick < 100000 && done < cells.size(); ++tick) {
    // Stages and releases
    for (std::size_t c = 0; c < cells.size(); ++c) {
      if (tick < cells[c].start || finished[c] || outstanding[c] > 0)
        continue;
      if (next[c] == cells[c].stages.size()) {
        decks[c].leased = false;
        finished[c] = true;
        ++done;
        continue;
      }
      if (next[c] == 0) {
        decks[c].leased = true;
        decks[c].arrival = arrivals++;
      }
      decks[c].queued += cells[c].stages[next[c]];
      outstanding[c] = cells[c].stages[next[c]];
      ++next[c];
    }

    // Hand-out
    const std::vector<WorkerState> before = pool;
    const std::vector<DeckState> before_decks = decks;
    for (const auto& assignment : scheduler.assign(pool, decks))
      left[assignment.worker] = cells[assignment.deck].ticks;

    // Rules
    EXPECT_LE(scheduler.loads(), static_cast<long>(cells.size() + workers)) << "tick " << tick;
    std::vector<std::size_t> live(cells.size(), 0);
    bool free = false;
    for (std::size_t w = 0; w < workers; ++w) {
      if (before[w].deck >= 0 && DeckScheduler::open(before_decks[before[w].deck])) {
        EXPECT_EQ(pool[w].deck, before[w].deck) << "worker " << w << " left an open deck";
      }
      if (pool[w].deck >= 0)
        ++live[pool[w].deck];
      if (!pool[w].busy && pool[w].deck >= 0) {
        EXPECT_EQ(decks[pool[w].deck].queued, 0u) << "worker " << w << " idle by its runs";
      }
      free |= !pool[w].busy && (pool[w].deck < 0 || !DeckScheduler::open(decks[pool[w].deck]));
    }
    std::size_t started = 0;
    for (const DeckState& deck : decks)
      started += deck.started;
    const bool room =
        scheduler.loads() + static_cast<long>(cells.size() - started) <
        static_cast<long>(cells.size() + workers);
    for (std::size_t d = 0; free && d < cells.size(); ++d) {
      if (decks[d].queued == 0)
        continue;
      EXPECT_GT(live[d], 0u) << "deck " << d << " waits unstarted at tick " << tick;
      EXPECT_FALSE(room && decks[d].queued > live[d]) << "deck " << d << " waits at tick " << tick;
    }

    // Runs
    for (std::size_t w = 0; w < workers; ++w)
      if (pool[w].busy && --left[w] == 0) {
        pool[w].busy = false;
        --outstanding[pool[w].deck];
      }
  }
  EXPECT_EQ(done, cells.size()) << "cells left unfinished";
  return scheduler.loads();
}

const std::vector<SyntheticCell> five_cells = {
    {0, 1, {2, 10, 98, 24, 12, 4}},
    {0, 3, {2, 5, 49, 12}},
    {2, 2, {4, 20, 196, 60, 8}},
    {5, 1, {2, 3}},
    {9, 5, {2, 40, 147, 30, 6, 2}},
};

const std::vector<SyntheticCell> two_cells = {
    {0, 1, {2, 49, 300, 40}},
    {1, 2, {2, 98, 200, 20}},
};

// ---------------------------------------------------------------------------
// Decks and processes
// ---------------------------------------------------------------------------

std::string caseDeck(const std::string& name) {
  return fs::absolute("tests/cases/decks/" + name).string();
}

std::string scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("degray_test_pool_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

RunRequest rcStep(double ohms) {
  RunRequest request;
  request.deck = caseDeck("rc_step.sp");
  request.options = Tolerances().text();
  request.alters = {"alter r1 = " + exact(ohms)};
  request.max_step = 0.5e-12;
  request.stop = 5e-9;
  request.probes = {Probe::delay("in", Edge::Rise, 0.5, "out", Edge::Rise, 0.5, 0.0, 1.8),
                    Probe::settle("out", 1.8, 0.01, 0.0, 1.8)};
  return request;
}

// A run long enough to be caught by a kill or a release while it runs.
RunRequest slowStep(double stop) {
  RunRequest request = rcStep(10e3);
  request.max_step = 0.1e-12;
  request.stop = stop;
  return request;
}

RunRequest capacitorCharge(Edge edge, double farads) {
  const double ramp = 60e-12;
  const double from = edge == Edge::Rise ? 0.0 : 1.8;
  RunRequest request;
  request.deck = caseDeck("cap_charge.sp");
  request.options = Tolerances().text();
  request.alters = {"alter @v_in[pwl] = [ 0 " + exact(from) + " 20e-12 " + exact(from) + " " +
                        exact(20e-12 + ramp) + " " + exact(1.8 - from) + " ]",
                    "alter c_in = " + exact(farads)};
  request.max_step = 1e-12;
  request.stop = 100e-12;
  request.probes = {Probe::charge("v_in", 20e-12, 20e-12 + ramp, 0.0, 1.8)};
  return request;
}

// Waits until a worker other than PREVIOUS holds a run. Returns -1 when CALL ends first.
pid_t awaitRunning(const WorkerPool& pool, pid_t previous,
                   const std::future<std::vector<RunResult>>& call) {
  for (;;) {
    for (pid_t pid : pool.runningWorkers())
      if (pid != previous)
        return pid;
    if (call.wait_for(std::chrono::milliseconds(1)) == std::future_status::ready)
      return -1;
  }
}

}  // namespace

// ---------------------------------------------------------------------------
// Scheduler
// ---------------------------------------------------------------------------

TEST(PoolScheduler, LoadsStayWithinDecksAndWorkers) {
  for (std::size_t workers : {1u, 2u, 8u}) {
    SCOPED_TRACE("workers " + std::to_string(workers));
    const long loads = simulate(workers, five_cells);
    EXPECT_GE(loads, 5);
    EXPECT_LE(loads, static_cast<long>(5 + workers));
  }
  SCOPED_TRACE("two decks");
  EXPECT_LE(simulate(8, two_cells), 2 + 8);
}

TEST(PoolScheduler, BoundWorkerWaitsOnItsOpenDeck) {
  DeckScheduler scheduler;
  scheduler.plan(2);
  std::vector<WorkerState> workers = {{0, false}};
  std::vector<DeckState> decks = {{0, true, true, 0}, {6, true, false, 1}};
  EXPECT_TRUE(scheduler.assign(workers, decks).empty());

  decks[0].leased = false;
  const auto assignments = scheduler.assign(workers, decks);
  ASSERT_EQ(assignments.size(), 1u);
  EXPECT_EQ(assignments[0].deck, 1u);
  EXPECT_TRUE(assignments[0].load);
}

TEST(PoolScheduler, LongerQueueIsStartedInEitherOrder) {
  const DeckState shorter{3, true, false, 0};
  const DeckState longer{7, true, false, 1};
  for (bool reversed : {false, true}) {
    DeckScheduler scheduler;
    std::vector<WorkerState> workers(1);
    std::vector<DeckState> decks = {shorter, longer};
    if (reversed)
      std::swap(decks[0], decks[1]);
    const auto assignments = scheduler.assign(workers, decks);
    ASSERT_EQ(assignments.size(), 1u);
    EXPECT_EQ(assignments[0].deck, reversed ? 0u : 1u);
  }
}

TEST(PoolScheduler, LongerQueueEachIsJoinedInEitherOrder) {
  const DeckState shorter{4, true, true, 0};
  const DeckState longer{9, true, true, 1};
  for (bool reversed : {false, true}) {
    DeckScheduler scheduler;
    scheduler.plan(2);
    std::vector<WorkerState> workers = {{0, true}, {1, true}, {-1, false}};
    std::vector<DeckState> decks = {shorter, longer};
    if (reversed)
      std::swap(decks[0], decks[1]);
    const auto assignments = scheduler.assign(workers, decks);
    ASSERT_EQ(assignments.size(), 1u);
    EXPECT_EQ(assignments[0].worker, 2u);
    EXPECT_EQ(assignments[0].deck, reversed ? 0u : 1u);
  }
}

TEST(PoolScheduler, EqualQueuesGoToTheEarlierDeck) {
  const DeckState earlier{5, true, false, 0};
  const DeckState later{5, true, false, 1};
  for (bool reversed : {false, true}) {
    DeckScheduler scheduler;
    std::vector<WorkerState> workers(1);
    std::vector<DeckState> decks = {earlier, later};
    if (reversed)
      std::swap(decks[0], decks[1]);
    const auto assignments = scheduler.assign(workers, decks);
    ASSERT_EQ(assignments.size(), 1u);
    EXPECT_EQ(assignments[0].deck, reversed ? 1u : 0u);
  }
}

// ---------------------------------------------------------------------------
// Shared pool
// ---------------------------------------------------------------------------

TEST(Pool, TwoCellsShareTwoWorkers) {
  const std::vector<std::vector<RunRequest>> rc = {
      {rcStep(5e3), rcStep(10e3), rcStep(20e3)}, {rcStep(40e3), rcStep(80e3)}};
  const std::vector<std::vector<RunRequest>> cap = {
      {capacitorCharge(Edge::Rise, 10e-15), capacitorCharge(Edge::Fall, 10e-15)},
      {capacitorCharge(Edge::Rise, 20e-15), capacitorCharge(Edge::Fall, 20e-15)}};

  WorkerPool one(1, scratch("one"), scratch("one_cache"), DEGRAY_BINARY);
  std::vector<std::vector<RunResult>> expected;
  for (const auto* cell : {&rc, &cap})
    for (const auto& stage : *cell)
      expected.push_back(one.run(stage));

  WorkerPool shared(2, scratch("shared"), scratch("shared_cache"), DEGRAY_BINARY);
  shared.plan(2);
  auto characterise = [&shared](const std::vector<std::vector<RunRequest>>& stages) {
    WorkerPool::Lease lease = shared.lease(stages[0][0].deck);
    std::vector<std::vector<RunResult>> results;
    for (const auto& stage : stages)
      results.push_back(shared.run(stage));
    return results;
  };
  auto first = std::async(std::launch::async, characterise, std::cref(rc));
  auto second = std::async(std::launch::async, characterise, std::cref(cap));
  std::vector<std::vector<RunResult>> got = first.get();
  for (auto& stage : second.get())
    got.push_back(std::move(stage));

  ASSERT_EQ(got.size(), expected.size());
  for (std::size_t s = 0; s < got.size(); ++s)
    for (std::size_t k = 0; k < got[s].size(); ++k) {
      ASSERT_TRUE(got[s][k].ok && expected[s][k].ok) << got[s][k].error;
      EXPECT_FALSE(got[s][k].cached);
      EXPECT_EQ(got[s][k].values, expected[s][k].values) << "stage " << s << ", run " << k;
    }
  EXPECT_LE(shared.counts().loads, 2 + 2);
  EXPECT_EQ(shared.counts(rc[0][0].deck).simulated, 5);
  EXPECT_EQ(shared.counts(cap[0][0].deck).simulated, 4);
  EXPECT_EQ(shared.counts().restarts, 0);
}

// ---------------------------------------------------------------------------
// Worker deaths
// ---------------------------------------------------------------------------

TEST(Pool, KilledWorkerIsRespawnedAndItsRunRetried) {
  WorkerPool pool(1, scratch("killed"), scratch("killed_cache"), DEGRAY_BINARY);
  const RunRequest request = slowStep(20e-9);
  auto call = std::async(std::launch::async, [&] { return pool.run({request}); });
  const pid_t pid = awaitRunning(pool, -1, call);
  ASSERT_GT(pid, 0) << "the run ended before its worker could be killed";
  kill(pid, SIGKILL);

  const RunResult result = call.get()[0];
  ASSERT_TRUE(result.ok) << result.error;
  EXPECT_NEAR(result.values[0], std::log(2.0) * 100e-12, 0.005 * 69.3e-12);
  const PoolCounts counts = pool.counts();
  EXPECT_EQ(counts.restarts, 1);
  EXPECT_EQ(counts.loads, 0);
  EXPECT_EQ(counts.simulated, 1);
  EXPECT_EQ(counts.failed, 0);
}

TEST(Pool, RunWhoseWorkerEndsTwiceFailsNamingTheDeck) {
  WorkerPool pool(1, scratch("twice"), scratch("twice_cache"), DEGRAY_BINARY);
  const RunRequest request = slowStep(200e-9);
  auto call = std::async(std::launch::async, [&] { return pool.run({request}); });
  const pid_t first = awaitRunning(pool, -1, call);
  ASSERT_GT(first, 0);
  kill(first, SIGKILL);
  const pid_t second = awaitRunning(pool, first, call);
  ASSERT_GT(second, 0);
  kill(second, SIGKILL);

  const RunResult result = call.get()[0];
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find(deckDigest(request.deck).substr(0, 16)), std::string::npos);
  EXPECT_NE(result.error.find("alter r1 = 10000"), std::string::npos);
  EXPECT_EQ(pool.counts().restarts, 2);
  EXPECT_EQ(pool.counts().failed, 1);
}

// ---------------------------------------------------------------------------
// Leases and failures
// ---------------------------------------------------------------------------

TEST(Pool, ReleaseWithRunsQueuedThrowsInTheirCall) {
  WorkerPool pool(1, scratch("release"), scratch("release_cache"), DEGRAY_BINARY);
  const RunRequest slow = slowStep(20e-9);
  WorkerPool::Lease lease = pool.lease(slow.deck);
  auto call = std::async(std::launch::async,
                         [&] { return pool.run({slow, rcStep(5e3), rcStep(20e3)}); });
  ASSERT_GT(awaitRunning(pool, -1, call), 0);
  lease.release();

  EXPECT_THROW(call.get(), std::logic_error);
  EXPECT_EQ(pool.counts().simulated, 1);
  const RunResult after = pool.run({rcStep(5e3)})[0];
  EXPECT_TRUE(after.ok) << after.error;
}

TEST(Pool, RunAfterDispatcherFailureThrows) {
  const std::string folder = scratch("failure");
  WorkerPool pool(1, folder, scratch("failure_cache"), DEGRAY_BINARY);
  ASSERT_TRUE(pool.run({rcStep(10e3)})[0].ok);

  // A file in place of the run folder makes the respawn for the next deck fail.
  fs::remove_all(folder);
  std::ofstream(folder) << "";
  auto failed = std::async(std::launch::async,
                           [&] { return pool.run({capacitorCharge(Edge::Rise, 10e-15)}); });
  EXPECT_THROW(failed.get(), std::exception);
  auto later = std::async(std::launch::async, [&] { return pool.run({rcStep(10e3)}); });
  EXPECT_THROW(later.get(), std::exception);
}
