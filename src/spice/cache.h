// ---------------------------------------------------------------------------
// cache.h     result cache keyed by SHA-256
// ---------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

#include "spice/run.h"

namespace degray::spice {

// Lower-case hex SHA-256 of TEXT.
std::string sha256(const std::string& text);

// Text of every file that the deck reaches through .lib, .include and .inc, at any depth,
// each once, in the order first reached. Every section of a .lib file is followed, which
// is a superset of what ngspice reads. Throws naming a file that can't be read.
std::string includedText(const std::string& deck_text, const std::string& deck_folder);

// Digest of a deck file and of every file it includes, each file named by its content.
std::string deckDigest(const std::string& deck_file);

// SHA-256 of the measurement source this binary was built from (cmake/measure_digest.cmake).
const char* measurementDigest();

// Measured figures only, never vectors, one file a run under FOLDER/xx/KEY.
class ResultCache {
public:
  explicit ResultCache(std::string folder);

  // SHA-256 over the deck digest, the alter list, the analysis line, the probes (nodes, edges,
  // thresholds, derate and rails), the ngspice version and the measurement source's digest.
  // Which crossing a probe takes is the measurement code's, so the source digest covers it.
  static std::string key(const std::string& deck_digest, const RunRequest& request,
                         const std::string& version, const std::string& measurement);

  // SHA-256 over the deck digest, the alter list and the probes alone: the run's stimulus and
  // measurement, the same for the same experiment made at another step, window or options.
  static std::string stimulus(const std::string& deck_digest, const RunRequest& request);

  bool find(const std::string& key, std::vector<double>& values) const;
  void store(const std::string& key, const std::vector<double>& values) const;

private:
  std::string path(const std::string& key) const;

  std::string folder_;
};

}  // namespace degray::spice
