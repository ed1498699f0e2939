// ---------------------------------------------------------------------------
// pulse.cpp     pulsing candidates of a block, peak and load limit
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <set>

#include "spice/deck.h"

namespace degray::arcs {

struct CellCharacteriser::Work::Sampled {
  bool ok = false;
  std::string error;
  PulsePeak peak;
};

namespace {

bool startsHigh(const Candidate& candidate) {
  return candidate.output_edge == Edge::Rise;
}

}  // namespace

// ---------------------------------------------------------------------------
// Sampled runs
// ---------------------------------------------------------------------------

// The run of PLAN with samples of the output over its window in place of its crossing probes.
// A pulse that stays short of a threshold makes no crossing, so only samples give its peak,
// and the measurement source, which every committed digest holds, stays as it is. The samples
// span the window, so the run lasts all of it, in a window of its own that ends at no rest.
RunRequest CellCharacteriser::Work::pulseRequest(const Plan& plan) const {
  const Settings& settings = owner_.settings_;
  RunRequest run = request(plan);
  run.rest = {};
  run.stop = settings.lead + ramp(plan.slew, plan.candidate.input_edge) +
             settings.pulse_window_delays * plan.expect.window_delay +
             settings.pulse_window_slews * plan.expect.window_slew + settings.pulse_window_tail;
  const double vdd = owner_.corner_.voltage;
  const double start = owner_.settings_.lead;
  const int count = owner_.settings_.pulse_samples;
  const double rail = startsHigh(plan.candidate) ? vdd : 0.0;
  run.probes = pulseSamples(spice::nodeName(plan.candidate.output), start, run.stop, count, rail,
                            0.0, vdd);
  return run;
}

// Runs each plan sampled. A run that fails, or whose output has not come back to its rail by
// the end, is run again in a wider window a fixed number of times.
std::vector<CellCharacteriser::Work::Sampled> CellCharacteriser::Work::runSampled(
    std::vector<Plan> plans) {
  const Settings& settings = owner_.settings_;
  const liberty::Thresholds& t = owner_.corner_.thresholds;
  const double vdd = owner_.corner_.voltage;
  std::vector<Sampled> sampled(plans.size());
  std::vector<std::size_t> open(plans.size());
  for (std::size_t k = 0; k < plans.size(); ++k)
    open[k] = k;

  for (int widening = 0; !open.empty(); ++widening) {
    std::vector<RunRequest> requests;
    std::vector<Plan> sent;
    for (std::size_t k : open) {
      requests.push_back(pulseRequest(plans[k]));
      sent.push_back(plans[k]);
    }
    const std::vector<RunResult> results =
        simulate(requests, sent, widening == 0 ? "first" : "wider " + std::to_string(widening));

    std::vector<std::size_t> again;
    for (std::size_t r = 0; r < open.size(); ++r) {
      const std::size_t k = open[r];
      Sampled& entry = sampled[k];
      entry.ok = results[r].ok;
      entry.error = results[r].error;
      if (entry.ok) {
        std::vector<double> times;
        for (const Probe& probe : requests[r].probes)
          times.push_back(probe.t0);
        const bool high = startsHigh(plans[k].candidate);
        const double far = high ? t.lower_rise * vdd : t.upper_fall * vdd;
        entry.peak = pulsePeak(times, results[r].values, high, 0.0, vdd, far,
                               settings.settle_share);
        if (!entry.peak.returned) {
          entry.ok = false;
          entry.error = "the output has not come back to its rail by the end of the window";
        }
      }
      if (!entry.ok && widening < settings.pulse_widenings) {
        widenPulse(plans[k].expect, 1);
        again.push_back(k);
      }
    }
    open = again;
  }
  return sampled;
}

// ---------------------------------------------------------------------------
// Keep, drop and limit
// ---------------------------------------------------------------------------

// Each pulsing candidate is run sampled at the first load, at the first slew and at
// default_max_transition. One that stays short of the slew threshold of its return edge at both
// is dropped with its peak. A kept one is run at doubling loads up to max_capacitance at the
// first slew, and then at every other slew of the base grid, for the greatest load at which it
// still reaches that threshold at them all, and that load ends its table's load axis. One that
// falls short at the first load of some slew leaves its arc out, since its table spans them all.
void CellCharacteriser::Work::checkPulses() {
  const Settings& settings = owner_.settings_;
  purpose_ = "pulse samples";
  const double last_slew = owner_.corner_.default_max_transition;

  struct Entry {
    std::size_t table;
    std::size_t candidate;
    PulseCheck row;
  };
  std::vector<Entry> entries;
  for (std::size_t t = 0; t < tables_.size(); ++t)
    for (std::size_t c = 0; c < tables_[t].candidates.size(); ++c) {
      const Candidate& candidate = tables_[t].candidates[c];
      if (!candidate.pulse)
        continue;
      Entry entry{t, c, {}};
      entry.row.output = candidate.output;
      entry.row.input = candidate.input;
      entry.row.candidate = candidate.label();
      entries.push_back(entry);
    }
  if (entries.empty())
    return;

  auto plan = [&](const Entry& entry, double slew, double load) {
    const Table& table = tables_[entry.table];
    Plan p;
    p.candidate = table.candidates[entry.candidate];
    p.slew = slew;
    p.load = load;
    if (scouts_.count({table.output, table.edge})) {
      p.expect = expectFromScout(table.output, table.edge, slew, load);
    } else {
      p.expect.step_slew = settings.scout_slew;
      p.expect.window_slew = settings.scout_slew;
      p.expect.window_delay = settings.scout_delay;
    }
    return p;
  };

  // Each pulse moves through the base slews: the first load at the first and the last slew,
  // then loads doubling at the first slew, then each other slew at the least load found so far,
  // bisecting down from it where the pulse falls short.
  enum class Phase { Keep, Doubling, Check, Floor, Bisect, Done };
  struct Limit {
    std::size_t entry = 0;
    Phase phase = Phase::Keep;
    std::size_t slew = 0;          // index into the base slews
    double load = 0;
    double low = 0;
    double high = 0;
    int steps = 0;
    int widening = 0;
    bool confirmed = false;        // a first-load miss, run again wider
    bool failed = false;
    std::string short_at;          // slew at which even the first load falls short
  };
  const std::vector<double> slews =
      geometricAxis(settings.first_slew, last_slew, settings.grid_points);
  std::vector<Limit> limits;
  for (std::size_t e = 0; e < entries.size(); ++e) {
    limits.emplace_back();
    limits.back().entry = e;
  }

  for (;;) {
    // Runs of this round: two for a pulse in its keep phase, one otherwise
    std::vector<std::pair<std::size_t, double>> wanted;   // limit and slew
    std::vector<Plan> plans;
    for (std::size_t l = 0; l < limits.size(); ++l) {
      Limit& limit = limits[l];
      const Entry& entry = entries[limit.entry];
      if (limit.phase == Phase::Done)
        continue;
      if (limit.phase == Phase::Keep) {
        for (double slew : {slews.front(), slews.back()}) {
          wanted.push_back({l, slew});
          plans.push_back(plan(entry, slew, settings.first_load));
          widenPulse(plans.back().expect, limit.widening);
        }
        continue;
      }
      wanted.push_back({l, slews[limit.slew]});
      plans.push_back(plan(entry, slews[limit.slew], limit.load));
      widenPulse(plans.back().expect, limit.widening);
    }
    if (plans.empty())
      break;
    const std::vector<Sampled> runs = runSampled(plans);

    for (std::size_t r = 0; r < runs.size(); ++r) {
      Limit& limit = limits[wanted[r].first];
      Entry& entry = entries[limit.entry];
      if (limit.phase == Phase::Done)
        continue;
      const double slew = wanted[r].second;
      const double ceiling = max_capacitance_.at(entry.row.output);
      if (!runs[r].ok) {
        Table& table = tables_[entry.table];
        if (!table.failed())
          table.report.failures.push_back(entry.row.candidate + " sampled at slew " +
                                          detail::picoseconds(slew) + ": " + runs[r].error);
        limit.failed = true;
        limit.phase = Phase::Done;
        continue;
      }
      const PulsePeak& peak = runs[r].peak;

      // Keep or drop, from the first load at both ends of the slew axis
      if (limit.phase == Phase::Keep) {
        if (peak.depth >= entry.row.depth) {
          entry.row.peak = peak.value;
          entry.row.depth = peak.depth;
        }
        if (!peak.passes)
          limit.short_at += (limit.short_at.empty() ? "" : " and ") + detail::picoseconds(slew);
        if (slew != slews.back())
          continue;

        // A pulse that returns through a long branch can lie wholly past a window taken from
        // the output's scout, so a miss is run once more, wider, before it stands.
        if (!limit.short_at.empty() && !limit.confirmed) {
          limit.confirmed = true;
          limit.widening = 1;
          limit.short_at.clear();
          entry.row.peak = 0;
          entry.row.depth = 0;
          continue;
        }
        if (!limit.short_at.empty()) {
          limit.phase = Phase::Done;
          continue;
        }
        limit.phase = Phase::Doubling;
        limit.low = settings.first_load;
        limit.load = std::min(2 * settings.first_load, ceiling);
        continue;
      }

      // The next run: the next slew at the least load so far, or bisection's middle
      auto advance = [&] {
        limit.phase = ++limit.slew < slews.size() ? Phase::Check : Phase::Done;
        limit.load = limit.low;
      };
      auto bisect = [&] {
        limit.phase = Phase::Bisect;
        limit.load = 0.5 * (limit.low + limit.high);
      };
      switch (limit.phase) {
        case Phase::Doubling:
          if (!peak.passes) {
            limit.high = limit.load;
            limit.steps = 0;
            bisect();
          } else if (limit.load < ceiling) {
            limit.low = limit.load;
            limit.load = std::min(2 * limit.load, ceiling);
          } else {
            limit.low = limit.load;
            advance();
          }
          break;
        case Phase::Check:
          if (peak.passes) {
            advance();
          } else {
            limit.high = limit.load;
            limit.phase = Phase::Floor;
            limit.load = settings.first_load;
          }
          break;
        case Phase::Floor:
          if (!peak.passes) {
            limit.short_at = detail::picoseconds(slew);
            limit.phase = Phase::Done;
          } else {
            limit.low = settings.first_load;
            limit.steps = 0;
            bisect();
          }
          break;
        case Phase::Bisect:
          (peak.passes ? limit.low : limit.high) = limit.load;
          if (++limit.steps >= settings.pulse_bisection_steps)
            advance();
          else
            bisect();
          break;
        default:
          break;
      }
    }
  }

  // Rows
  std::vector<bool> failed(entries.size(), false);
  for (const Limit& limit : limits) {
    PulseCheck& row = entries[limit.entry].row;
    failed[limit.entry] = limit.failed;
    if (limit.short_at.empty() && !limit.failed)
      row.limit = limit.low;
    row.short_at = limit.short_at;
  }

  std::set<std::pair<std::size_t, std::size_t>> dropped;
  std::map<std::size_t, std::vector<double>> kept_loads;
  for (std::size_t e = 0; e < entries.size(); ++e) {
    Entry& entry = entries[e];
    PulseCheck& row = entry.row;
    Table& table = tables_[entry.table];
    row.kept = !failed[e] && row.limit > 0;
    if (row.kept) {
      kept_loads[entry.table].push_back(row.limit);
    } else {
      dropped.insert({entry.table, entry.candidate});
      if (failed[e]) {
        row.reason = "a sampled run failed";
      } else if (row.short_at.find(" and ") != std::string::npos) {
        row.reason = "its peak stays short of the slew threshold of its return edge at the first "
                     "load at both ends of the slew axis";
      } else {
        row.reason = "it falls short of the slew threshold of its return edge at the first load "
                     "at slew " + row.short_at + " alone";
        if (!table.failed())
          table.report.failures.push_back(row.candidate + ": " + row.reason);
      }
    }
    report_.pulses.push_back(row);
  }
  for (const auto& [t, loads] : kept_loads) {
    Table& table = tables_[t];
    table.load_limit = pulseLoadLimit(loads, max_capacitance_.at(table.output));
    table.report.load_limit = table.load_limit;
  }

  // Dropped pulses leave their tables. An arc left with one output edge has no Liberty arc, so
  // its other table is left out with the reason.
  for (std::size_t t = 0; t < tables_.size(); ++t) {
    std::vector<Candidate> remaining;
    for (std::size_t c = 0; c < tables_[t].candidates.size(); ++c)
      if (!dropped.count({t, c}))
        remaining.push_back(tables_[t].candidates[c]);
    tables_[t].candidates = remaining;
    tables_[t].report.candidates = remaining.size();
  }
  for (Table& table : tables_) {
    if (!table.candidates.empty() || table.failed())
      continue;
    for (Table& other : tables_)
      if (&other != &table && other.input == table.input && other.output == table.output &&
          other.type == table.type && !other.candidates.empty() && !other.failed())
        other.report.failures.push_back("every pulse of its other output edge was dropped");
  }
  tables_.erase(std::remove_if(tables_.begin(), tables_.end(),
                               [](const Table& table) {
                                 return table.candidates.empty() && !table.failed();
                               }),
                tables_.end());
}

}  // namespace degray::arcs
