// ---------------------------------------------------------------------------
// digest.h     what made a committed sample's figures
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>

#include "arcs/characterise.h"

namespace degray::arcs {

// The inputs of a subject's figures, each as the text that enters its digest.
struct DigestSources {
  std::string netlist;                  // SHA-256 of the netlist file's content
  std::string deck_template;            // SHA-256 of decks/cell.sp
  std::string options;                  // the deck's .option line, tolerances included
  std::string step_rule;                // the rule's numbers
  std::string step_source;              // SHA-256 of the rule's source
  std::string measurement;              // SHA-256 of the measurement source
  std::string end_rule;                 // the numbers of the rule that ends a run at rest
};

// The sources of a subject simulated from NETLIST under SETTINGS by this binary. Throws naming
// a file that can't be read.
DigestSources digestSources(const std::string& netlist, const Settings& settings);

// SHA-256 over every source, each under its own name.
std::string subjectDigest(const DigestSources& sources);

// Subject name to digest. Each line holds a name and a 64-digit lower-case hex digest; '#'
// starts a comment. Throws "file:line: message" on a missing file, a garbled line or a name
// given twice.
std::map<std::string, std::string> readDigests(const std::string& file);

// Writes DIGESTS with a first comment line COMMENT. Throws when the file can't be written.
void writeDigests(const std::string& file, const std::map<std::string, std::string>& digests,
                  const std::string& comment);

// Each of NAMES must have its digest in RECORDED equal to the one in CURRENT. Throws naming
// every subject that is missing or differs.
void checkDigests(const std::map<std::string, std::string>& recorded,
                  const std::map<std::string, std::string>& current, const std::string& file);

}  // namespace degray::arcs
