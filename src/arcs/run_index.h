// ---------------------------------------------------------------------------
// run_index.h     the run index of a characterisation job
// ---------------------------------------------------------------------------

#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "arcs/characterise.h"

namespace degray::arcs {

// One run of the index with the subject it belongs to.
struct IndexedRun {
  std::string subject;
  RunRecord run;
};

// Writes the header line of the index.
void writeRunIndexHeader(std::ostream& stream);

// Writes every run of SUBJECT, one CSV line each, numbers at full precision.
void writeRunIndex(std::ostream& stream, const std::string& subject,
                   const std::vector<RunRecord>& runs);

// Reads an index that writeRunIndex wrote. Throws std::runtime_error naming the line of a
// missing header, a short or garbled line, an unknown edge, type or kind, or a bad number.
std::vector<IndexedRun> readRunIndex(std::istream& stream);

}  // namespace degray::arcs
