// ---------------------------------------------------------------------------
// cache.cpp     result cache keyed by SHA-256
// ---------------------------------------------------------------------------

#include "spice/cache.h"

#include <openssl/evp.h>

#include <filesystem>
#include <fstream>
#include <cctype>
#include <set>
#include <sstream>
#include <stdexcept>

#include <unistd.h>

#include "spice/measure_digest.h"

namespace degray::spice {

namespace fs = std::filesystem;

namespace {

std::string readWhole(const std::string& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream)
    throw std::runtime_error("can't read " + file);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

// Reads the path of a .lib, .include or .inc line; returns false for any other line.
bool includePath(const std::string& line, std::string& keyword, std::string& name) {
  std::size_t at = line.find_first_not_of(" \t");
  if (at == std::string::npos || line[at] != '.')
    return false;
  std::istringstream words(line.substr(at + 1));
  words >> keyword;
  for (char& c : keyword)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (keyword != "lib" && keyword != "include" && keyword != "inc")
    return false;
  words >> std::ws;
  std::string rest;
  std::getline(words, rest);
  if (rest.empty())
    return false;
  if (rest[0] == '"' || rest[0] == '\'') {
    std::size_t close = rest.find(rest[0], 1);
    name = rest.substr(1, close == std::string::npos ? std::string::npos : close - 1);
  } else {
    name = rest.substr(0, rest.find_first_of(" \t"));
  }
  return !name.empty();
}

void follow(const std::string& text, const fs::path& folder, std::set<std::string>& seen,
            std::string& gathered) {
  std::istringstream lines(text);
  for (std::string line, keyword, name; std::getline(lines, line);) {
    if (!includePath(line, keyword, name))
      continue;
    fs::path file = fs::path(name).is_absolute() ? fs::path(name) : folder / name;

    // A ".lib NAME" line with no file of that name opens a section of the file being read.
    if (keyword == "lib" && !fs::exists(file) && name.find('/') == std::string::npos)
      continue;
    std::string canonical = fs::weakly_canonical(file).string();
    if (!seen.insert(canonical).second)
      continue;
    std::string body = readWhole(canonical);
    gathered += "\n* file " + sha256(body) + "\n" + body;
    follow(body, fs::path(canonical).parent_path(), seen, gathered);
  }
}

}  // namespace

// ---------------------------------------------------------------------------
// Digests
// ---------------------------------------------------------------------------

std::string sha256(const std::string& text) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (!EVP_Digest(text.data(), text.size(), digest, &length, EVP_sha256(), nullptr))
    throw std::runtime_error("SHA-256 failed");
  static const char* hex = "0123456789abcdef";
  std::string out;
  for (unsigned int k = 0; k < length; ++k) {
    out += hex[digest[k] >> 4];
    out += hex[digest[k] & 15];
  }
  return out;
}

std::string includedText(const std::string& deck_text, const std::string& deck_folder) {
  std::set<std::string> seen;
  std::string gathered;
  follow(deck_text, fs::path(deck_folder), seen, gathered);
  return gathered;
}

// Files are named by their content, not their path, so that a copy of the project in another
// folder, as signoff makes for a fault, keys its runs as the original does.
std::string deckDigest(const std::string& deck_file) {
  const std::string text = readWhole(deck_file);
  const fs::path folder = fs::path(deck_file).parent_path();
  std::istringstream lines(text);
  std::string located;
  for (std::string line, keyword, name; std::getline(lines, line);) {
    if (includePath(line, keyword, name)) {
      const fs::path file = fs::path(name).is_absolute() ? fs::path(name) : folder / name;
      if (fs::exists(file))
        line.replace(line.find(name), name.size(), sha256(readWhole(file.string())));
    }
    located += line + "\n";
  }
  return sha256(located + "\n" + includedText(text, folder.string()));
}

const char* measurementDigest() {
  return DEGRAY_MEASURE_DIGEST;
}

// ---------------------------------------------------------------------------
// Store
// ---------------------------------------------------------------------------

ResultCache::ResultCache(std::string folder) : folder_(std::move(folder)) {}

std::string ResultCache::key(const std::string& deck_digest, const RunRequest& request,
                             const std::string& version, const std::string& measurement) {
  return sha256("deck " + deck_digest + "\n" + request.body() + request.analysis() +
                "\nngspice " + version + "\nmeasurement " + measurement + "\n");
}

std::string ResultCache::stimulus(const std::string& deck_digest, const RunRequest& request) {
  std::istringstream lines(request.body());
  std::string kept;
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("option ", 0) != 0 && line.rfind("tran ", 0) != 0 &&
        line.rfind("rest ", 0) != 0)
      kept += line + "\n";
  return sha256("deck " + deck_digest + "\n" + kept);
}

std::string ResultCache::path(const std::string& key) const {
  return folder_ + "/" + key.substr(0, 2) + "/" + key;
}

bool ResultCache::find(const std::string& key, std::vector<double>& values) const {
  std::ifstream stream(path(key));
  if (!stream)
    return false;
  std::size_t count = 0;
  if (!(stream >> count))
    return false;
  values.assign(count, 0.0);
  for (double& value : values)
    if (!(stream >> value))
      return false;
  return true;
}

void ResultCache::store(const std::string& key, const std::vector<double>& values) const {
  fs::path file = path(key);
  fs::create_directories(file.parent_path());
  fs::path temporary = file;
  temporary += ".tmp" + std::to_string(getpid());
  {
    std::ofstream stream(temporary);
    stream << values.size();
    for (double value : values)
      stream << " " << exact(value);
    stream << "\n";
    if (!stream)
      throw std::runtime_error("can't write " + temporary.string());
  }
  fs::rename(temporary, file);
}

}  // namespace degray::spice
