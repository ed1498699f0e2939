// ---------------------------------------------------------------------------
// session.h     the libngspice simulator of one worker process
// ---------------------------------------------------------------------------

#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/measure.h"
#include "spice/run.h"

namespace degray::spice {

// An ngspice error, an aborted or short transient, or a missing vector.
class SimulationError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// libngspice keeps global state, so a process may hold one Session only.
class Session {
public:
  Session();
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  const std::string& version() const { return version_; }

  // Loads the deck file through ngSpice_Circ, replacing any deck loaded before.
  void load(const std::string& deck_file);
  const std::string& deck() const { return deck_; }

  // Decides from the named vectors so far whether a run may end.
  using Complete = std::function<bool(const std::map<std::string, Wave>& waves)>;

  // Applies the alters and the options, runs the analysis synchronously and copies the named
  // vectors. Under a rest rule the transient advances chunk by chunk. With COMPLETE it ends at
  // the first chunk end at which COMPLETE holds. Otherwise it ends at the first chunk end at
  // which no node of the plot moved by more than the rule's share of the swing over the chunk
  // and SETTLED, when given, holds. Throws SimulationError when ngspice reports an error, the
  // transient ends short of its chunk or of STOP, a run under a rest rule reaches STOP before
  // it may end, or a vector is missing.
  std::map<std::string, Wave> run(const std::vector<std::string>& alters,
                                  const std::string& options,
                                  const std::string& analysis, double stop,
                                  const RestRule& rest,
                                  const std::vector<std::string>& vectors,
                                  const Complete& complete = {}, const Complete& settled = {});

  // Time that the last run's plot reached, s.
  double reached() const { return reached_; }

  // Lines that ngspice printed during the last command.
  const std::vector<std::string>& transcript() const { return transcript_; }

  // Callback targets; public only for the C callbacks.
  void received(const std::string& line);
  void exited(int status);

private:
  void command(const std::string& text);
  void throwOnErrors(const std::string& what);
  double lastTime(const std::string& analysis);
  std::map<std::string, Wave> copy(const std::vector<std::string>& vectors,
                                   const std::string& analysis);
  bool atRest(double from, const RestRule& rest, std::string& moving);

  std::string version_;
  std::string deck_;
  bool loaded_ = false;
  bool exited_ = false;
  double reached_ = 0;
  std::vector<std::string> transcript_;
  std::vector<std::string> errors_;
};

}  // namespace degray::spice
