// ---------------------------------------------------------------------------
// run.h     one transient run: alters, analysis and probes
// ---------------------------------------------------------------------------

#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "spice/measure.h"

namespace degray::spice {

// ---------------------------------------------------------------------------
// Probes
// ---------------------------------------------------------------------------

// One figure measured from the vectors of a run, in SI units. Node names are the
// deck's, in lower case as ngspice keeps them.
struct Probe {
  enum class Kind { Delay, Slew, Charge, Settle, Hold, Rail, Release };

  Kind kind = Kind::Delay;
  std::string node;             // output node; for Charge the voltage source
  std::string from_node;        // Delay, Release: input node
  Edge edge = Edge::Rise;       // output edge
  Edge from_edge = Edge::Rise;  // Delay, Release: input edge
  double share = 0.5;           // Delay: output threshold; Release: share moved
  double from_share = 0.5;      // Delay, Release: input threshold
  double lower = 0.2;           // Slew thresholds
  double upper = 0.8;
  double derate = 1.0;
  double low = 0.0;             // rails of the swing
  double high = 0.0;
  double t0 = 0.0;              // Charge window; Hold, Rail: the time; Release: when held
  double t1 = 0.0;
  double rail = 0.0;            // Settle, Hold, Rail: the rail, within share of the swing

  static Probe delay(const std::string& from_node, Edge from_edge, double from_share,
                     const std::string& node, Edge edge, double share, double low, double high);
  static Probe slew(const std::string& node, Edge edge, double lower, double upper,
                    double derate, double low, double high);
  static Probe charge(const std::string& source, double t0, double t1, double low, double high);
  static Probe settle(const std::string& node, double rail, double share, double low, double high);
  static Probe hold(const std::string& node, double time, double rail, double share, double low,
                    double high);
  static Probe atRail(const std::string& node, double time, double rail, double share,
                      double low, double high);
  static Probe release(const std::string& from_node, Edge from_edge, double from_share,
                       const std::string& node, Edge edge, double share, double held_at,
                       double low, double high);

  // The vectors that the probe reads.
  std::vector<std::string> vectors() const;
};

// ---------------------------------------------------------------------------
// Simulator options
// ---------------------------------------------------------------------------

// The integration method and tolerances that every run sets before its tran.
struct Tolerances {
  std::string method = "gear";
  double reltol      = 1e-4;
  double abstol      = 1e-13;    // A
  double vntol       = 1e-6;     // V
  double chgtol      = 1e-17;    // C
  double trtol       = 7;

  // The assignments of ngspice's option command, every number at full precision.
  std::string text() const;
};

// ---------------------------------------------------------------------------
// Requests and results
// ---------------------------------------------------------------------------

// A run that ends at rest advances in chunks from AFTER, the end of its input ramp, and ends at
// the first chunk end at which no node of the plot moved by more than SHARE of SWING over the
// chunk. Its window is then an upper limit that it must not reach. No chunk: the whole window.
struct RestRule {
  double chunk = 0;                   // s
  double after = 0;                   // s
  double share = 0.01;
  double swing = 0;                   // V
};

struct RunRequest {
  std::string deck;                   // path of the deck file
  std::vector<std::string> alters;    // each a full ngspice alter command
  std::string options;                // ngspice option assignments, set before every tran
  double max_step = 0;                // s
  double stop = 0;                    // s
  RestRule rest;
  std::vector<Probe> probes;

  // ngspice's transient command for this run.
  std::string analysis() const;

  // The request as protocol text, without the deck. It is also the run's part of the
  // cache key, so it holds every number at full precision. Throws when the options are
  // missing, because an option set by an earlier run would stay in force unseen.
  std::string body() const;
};

struct RunResult {
  bool ok = false;
  bool cached = false;
  double seconds = 0;                 // CPU time of the worker over the run, load excluded
  double load_seconds = 0;            // CPU time to load the deck, when this run loaded it
  double reached = 0;                 // s, where the transient ended; not cached
  std::vector<double> values;         // one per probe; Settle and Hold give the node's value
  std::string error;
};

// ---------------------------------------------------------------------------
// Protocol between parent and workers
// ---------------------------------------------------------------------------

void writeRequest(std::ostream& stream, long id, const RunRequest& request);

// Reads one request; returns false at end of input. Throws std::runtime_error on a
// garbled request.
bool readRequest(std::istream& stream, long& id, RunRequest& request);

void writeResult(std::ostream& stream, long id, const RunResult& result);
bool readResult(std::istream& stream, long& id, RunResult& result);

// Whole-precision text of a number, identical for identical doubles.
std::string exact(double value);

}  // namespace degray::spice
