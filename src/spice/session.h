// ---------------------------------------------------------------------------
// session.h     the libngspice simulator of one worker process
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/measure.h"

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

  // Applies the alters and the options, runs the analysis synchronously and copies the
  // named vectors. Throws SimulationError when ngspice reports an error, the transient ends
  // before STOP, or a vector is missing.
  std::map<std::string, Wave> run(const std::vector<std::string>& alters,
                                  const std::string& options,
                                  const std::string& analysis, double stop,
                                  const std::vector<std::string>& vectors);

  // Lines that ngspice printed during the last command.
  const std::vector<std::string>& transcript() const { return transcript_; }

  // Callback targets; public only for the C callbacks.
  void received(const std::string& line);
  void exited(int status);

private:
  void command(const std::string& text);
  void throwOnErrors(const std::string& what);

  std::string version_;
  std::string deck_;
  bool loaded_ = false;
  bool exited_ = false;
  std::vector<std::string> transcript_;
  std::vector<std::string> errors_;
};

}  // namespace degray::spice
