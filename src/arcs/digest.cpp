// ---------------------------------------------------------------------------
// digest.cpp     what made a committed sample's figures
// ---------------------------------------------------------------------------

#include "arcs/digest.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/cache.h"
#include "spice/deck.h"

namespace degray::arcs {

namespace {

std::string fileDigest(const std::string& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream)
    throw std::runtime_error("can't read " + file + " for its digest");
  std::ostringstream text;
  text << stream.rdbuf();
  return spice::sha256(text.str());
}

bool hexDigest(const std::string& text) {
  if (text.size() != 64)
    return false;
  for (char c : text)
    if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f')))
      return false;
  return true;
}

}  // namespace

DigestSources digestSources(const std::string& netlist, const Settings& settings) {
  DigestSources sources;
  sources.netlist = fileDigest(netlist);
  sources.deck_template = fileDigest(spice::deckFolder() + "/cell.sp");
  sources.options = settings.options();
  sources.step_rule = settings.step_rule.text();
  sources.step_source = stepRuleDigest();
  sources.measurement = spice::measurementDigest();
  sources.end_rule = settings.endRule();
  return sources;
}

std::string subjectDigest(const DigestSources& sources) {
  return spice::sha256("netlist " + sources.netlist + "\ntemplate " + sources.deck_template +
                       "\noptions " + sources.options + "\nstep rule " + sources.step_rule +
                       "\nstep source " + sources.step_source + "\nmeasurement " +
                       sources.measurement + "\nend rule " + sources.end_rule + "\n");
}

std::map<std::string, std::string> readDigests(const std::string& file) {
  std::ifstream stream(file);
  if (!stream)
    throw std::runtime_error(file + ": the digest file is missing");
  std::map<std::string, std::string> digests;
  int number = 0;
  for (std::string line; std::getline(stream, line);) {
    ++number;
    const std::size_t hash = line.find('#');
    std::istringstream words(line.substr(0, hash));
    std::string name, digest, more;
    if (!(words >> name))
      continue;
    const std::string where = file + ":" + std::to_string(number) + ": ";
    if (!(words >> digest) || (words >> more))
      throw std::runtime_error(where + "a line holds a subject and its digest, not '" + line +
                               "'");
    if (!hexDigest(digest))
      throw std::runtime_error(where + "'" + digest + "' is no SHA-256 digest");
    if (!digests.emplace(name, digest).second)
      throw std::runtime_error(where + name + " is given twice");
  }
  if (digests.empty())
    throw std::runtime_error(file + ": the digest file names no subject");
  return digests;
}

void writeDigests(const std::string& file, const std::map<std::string, std::string>& digests,
                  const std::string& comment) {
  std::ofstream stream(file);
  stream << "# " << comment << "\n";
  for (const auto& [name, digest] : digests)
    stream << name << " " << digest << "\n";
  if (!stream)
    throw std::runtime_error("can't write " + file);
}

void checkDigests(const std::map<std::string, std::string>& recorded,
                  const std::map<std::string, std::string>& current, const std::string& file) {
  std::string wrong;
  for (const auto& [name, digest] : current) {
    const auto found = recorded.find(name);
    if (found == recorded.end())
      wrong += "\n  " + name + " has no digest in " + file;
    else if (found->second != digest)
      wrong += "\n  " + name + " was made from other sources than this build's: recorded " +
               found->second.substr(0, 16) + ", now " + digest.substr(0, 16);
  }
  if (!wrong.empty())
    throw std::runtime_error("the committed sample is not current:" + wrong);
}

}  // namespace degray::arcs
