// ---------------------------------------------------------------------------
// tech.cpp     Magic tech file reader for the routing layers
// ---------------------------------------------------------------------------

#include "wires/tech.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <vector>

#include "wires/error.h"

namespace degray::wires {

namespace {

// Routing layers from the bottom up, by their type names in the kit's file.
const std::vector<std::string> routing = {"locali", "metal1", "metal2", "metal3", "metal4",
                                          "metal5"};

// Values in the file are milliohm and attofarad.
constexpr double milliohm = 1e-3;
constexpr double attofarad = 1e-18;

// ---------------------------------------------------------------------------
// Statements and sections
// ---------------------------------------------------------------------------

struct Statement {
  int line = 0;
  std::vector<std::string> words;
};

struct Section {
  int line = 0;
  std::vector<Statement> statements;
};

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> parts;
  std::string part;
  std::istringstream stream(text);
  while (std::getline(stream, part, separator)) parts.push_back(part);
  if (!text.empty() && text.back() == separator) parts.emplace_back();
  return parts;
}

// A trailing backslash joins the next line; a line whose first word starts with '#' is a comment.
std::vector<Statement> readStatements(const std::string& file) {
  std::ifstream stream(file);
  if (!stream) fail(file, ": cannot be opened");

  std::vector<Statement> statements;
  std::string text;
  std::string joined;
  int number = 0;
  int first = 0;
  while (std::getline(stream, text)) {
    ++number;
    if (!text.empty() && text.back() == '\r') text.pop_back();
    if (joined.empty()) first = number;

    const bool continued = !text.empty() && text.back() == '\\';
    if (continued) text.pop_back();
    joined += text + ' ';
    if (continued) continue;

    Statement statement;
    statement.line = first;
    std::istringstream words(joined);
    std::string word;
    while (words >> word) statement.words.push_back(word);
    joined.clear();
    if (statement.words.empty() || statement.words[0][0] == '#') continue;
    statements.push_back(std::move(statement));
  }
  if (stream.bad()) fail(file, ": cannot be read");
  return statements;
}

std::map<std::string, Section> readSections(const std::string& file) {
  std::map<std::string, Section> sections;
  Section* open = nullptr;
  for (Statement& statement : readStatements(file)) {
    if (open == nullptr) {
      if (statement.words.size() != 1)
        failAt(file, statement.line, "expected a section name, found '", statement.words[0], "'");
      open = &sections[statement.words[0]];
      open->line = statement.line;
    } else if (statement.words.size() == 1 && statement.words[0] == "end") {
      open = nullptr;
    } else {
      open->statements.push_back(std::move(statement));
    }
  }
  if (open != nullptr) failAt(file, open->line, "section has no end");
  return sections;
}

bool parseNumber(const std::string& text, double& value) {
  if (text.empty()) return false;
  const char* begin = text.c_str();
  char* end = nullptr;
  value = std::strtod(begin, &end);
  return end == begin + text.size() && std::isfinite(value);
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

struct Found {
  std::optional<double> sheet;
  std::optional<double> area;
  std::optional<double> perimeter;
  std::optional<double> sidewall;
  double offset = 0;
};

class Reader {
public:
  Reader(const std::string& file, const std::string& style) : file_(file), style_(style) {}

  Tech read() {
    sections_ = readSections(file_);
    readPlanes();
    readTypes();
    readAliases();
    readContacts();
    readExtract();
    return finish();
  }

private:
  const Section& section(const std::string& name) const {
    auto found = sections_.find(name);
    if (found == sections_.end()) fail(file_, ": no ", name, " section");
    return found->second;
  }

  double number(const Statement& statement, std::size_t index) const {
    double value = 0;
    if (!parseNumber(statement.words[index], value))
      failAt(file_, statement.line, statement.words[0], " value '", statement.words[index],
             "' is not a number");
    return value;
  }

  void count(const Statement& statement, std::size_t low, std::size_t high,
             const char* usage) const {
    const std::size_t size = statement.words.size();
    if (size < low || size > high)
      failAt(file_, statement.line, statement.words[0], " takes ", usage);
  }

  std::string plane(const std::string& name, int line) const {
    auto found = plane_names_.find(name);
    if (found == plane_names_.end()) failAt(file_, line, "unknown plane ", name);
    return found->second;
  }

  // planes: "name,alias,alias"
  void readPlanes() {
    for (const Statement& statement : section("planes").statements) {
      const std::vector<std::string> names = split(statement.words[0], ',');
      for (const std::string& name : names) plane_names_[name] = names[0];
    }
  }

  // types: "plane name,alias,alias", a leading '-' on the plane marking a type to skip
  void readTypes() {
    for (const Statement& statement : section("types").statements) {
      count(statement, 2, 2, "a plane and a list of names");
      std::string plane_name = statement.words[0];
      const bool skip = plane_name[0] == '-';
      if (skip) plane_name.erase(0, 1);
      const std::string type_plane = plane(plane_name, statement.line);

      const std::vector<std::string> names = split(statement.words[1], ',');
      for (const std::string& name : names) {
        if (skip)
          skipped_.insert(name);
        else
          type_names_[name] = names[0];
      }
      if (!skip) {
        type_planes_[names[0]] = type_plane;
        type_aliases_[names[0]] = names;
      }
    }
  }

  // aliases: "name list", expanded when a list is read
  void readAliases() {
    for (const Statement& statement : section("aliases").statements) {
      count(statement, 2, 2, "a name and a list of types");
      aliases_[statement.words[0]] = statement.words[1];
    }
  }

  void expand(const std::string& list, int line, std::set<std::string>& types,
              std::set<std::string>& open) const {
    for (std::string name : split(list, ',')) {
      if (!name.empty() && name[0] == '*') name.erase(0, 1);
      if (skipped_.count(name)) continue;

      auto alias = aliases_.find(name);
      if (alias != aliases_.end()) {
        if (!open.insert(name).second) failAt(file_, line, "alias ", name, " holds itself");
        expand(alias->second, line, types, open);
        open.erase(name);
        continue;
      }

      auto type = type_names_.find(name);
      if (type == type_names_.end()) failAt(file_, line, "unknown type ", name);
      types.insert(type->second);
    }
  }

  // The types of LIST, parentheses dropped, that lie on PLANE when one is given.
  std::set<std::string> types(std::string list, const std::string& on_plane, int line) const {
    std::string bare;
    for (char c : list)
      if (c != '(' && c != ')') bare += c;

    std::set<std::string> all;
    std::set<std::string> open;
    expand(bare, line, all, open);
    if (on_plane.empty()) return all;

    const std::string wanted = plane(on_plane, line);
    std::set<std::string> kept;
    for (const std::string& type : all)
      if (type_planes_.at(type) == wanted) kept.insert(type);
    return kept;
  }

  // contact: "type bottom top"; a cut joins two routing layers
  void readContacts() {
    const Section& contacts = section("contact");
    contact_line_ = contacts.line;
    for (const Statement& statement : contacts.statements) {
      if (statement.words[0] == "stackable") continue;
      count(statement, 3, 3, "a contact type and the two types it joins");

      std::string joined[3];
      bool skip = false;
      for (std::size_t index = 0; index < 3; ++index) {
        const std::string& name = statement.words[index];
        if (skipped_.count(name)) {
          skip = true;
          continue;
        }
        auto type = type_names_.find(name);
        if (type == type_names_.end()) failAt(file_, statement.line, "unknown type ", name);
        joined[index] = type->second;
      }
      if (skip || !isRouting(joined[1]) || !isRouting(joined[2])) continue;

      Cut cut;
      cut.name = joined[0];
      cut.bottom = joined[1];
      cut.top = joined[2];
      cuts_[cut.name] = cut;
    }
  }

  static bool isRouting(const std::string& type) {
    for (const std::string& name : routing)
      if (name == type) return true;
    return false;
  }

  static bool holdsDefault(const std::string& list) {
    if (list == "*") return true;
    for (const std::string& variant : split(list, ','))
      if (variant == "()") return true;
    return false;
  }

  static std::string joinFrom(const Statement& statement, std::size_t index) {
    std::string text;
    for (; index < statement.words.size(); ++index) text += statement.words[index];
    return text;
  }

  // extract: style STYLE, default variant "()"
  void readExtract() {
    const Section& extract = section("extract");
    const std::vector<Statement>& statements = extract.statements;

    std::size_t index = 0;
    while (index < statements.size() &&
           !(statements[index].words[0] == "style" && statements[index].words.size() > 1 &&
             statements[index].words[1] == style_))
      ++index;
    if (index == statements.size())
      failAt(file_, extract.line, "extract section has no style ", style_);

    const Statement& style = statements[index];
    style_line_ = style.line;
    if (style.words.size() > 2) {
      if (style.words[2] != "variants")
        failAt(file_, style.line, "style ", style_, " is followed by '", style.words[2], "'");
      const std::string variants = joinFrom(style, 3);
      if (variants == "*" || !holdsDefault(variants))
        failAt(file_, style.line, "style ", style_, " has no default variant ()");
    }

    bool active = true;
    for (++index; index < statements.size() && statements[index].words[0] != "style"; ++index) {
      const Statement& statement = statements[index];
      if (statement.words[0] == "variants") {
        count(statement, 2, 1000, "a list of variants");
        active = holdsDefault(joinFrom(statement, 1));
      } else if (active) {
        readValue(statement);
      }
    }
  }

  void readValue(const Statement& statement) {
    const std::string& keyword = statement.words[0];
    const std::size_t size = statement.words.size();

    if (keyword == "units") {
      count(statement, 2, 2, "one unit");
      if (statement.words[1] != "microns")
        failAt(file_, statement.line, "units ", statement.words[1], " is not supported (microns is)");
      units_ = true;

    } else if (keyword == "sidehalo") {
      count(statement, 2, 2, "one distance");
      sidehalo_ = number(statement, 1);

    } else if (keyword == "planeorder") {
      count(statement, 3, 3, "a plane and an order");
      const double order = number(statement, 2);
      if (order != std::floor(order))
        failAt(file_, statement.line, "plane order '", statement.words[2], "' is not an integer");
      plane_orders_[plane(statement.words[1], statement.line)] = static_cast<int>(order);

    } else if (keyword == "resist") {
      count(statement, 3, 4, "types/plane, a resistance and an optional corner fraction");
      if (statement.words[2] == "None") return;
      const std::string& list = statement.words[1];
      const std::size_t slash = list.rfind('/');
      const std::string on_plane = slash == std::string::npos ? "" : list.substr(slash + 1);
      const double value = number(statement, 2) * milliohm;
      for (const std::string& type : types(list.substr(0, slash), on_plane, statement.line))
        if (isRouting(type)) found_[type].sheet = value;

    } else if (keyword == "contact") {
      count(statement, 3, 3, "types and a resistance per cut");
      const double value = number(statement, 2) * milliohm;
      for (const std::string& type : types(statement.words[1], "", statement.line)) {
        auto cut = cuts_.find(type);
        if (cut != cuts_.end()) cut_resistance_[type] = value;
      }

    } else if (keyword == "defaultareacap" || keyword == "defaultperimeter") {
      if (size != 4 && size != 6)
        failAt(file_, statement.line, keyword, " takes types, a plane, optional shield types and "
               "plane, and a value");
      const double value = number(statement, size - 1) * attofarad;
      if (size == 6) types(statement.words[3], statement.words[4], statement.line);
      for (const std::string& type : types(statement.words[1], statement.words[2], statement.line)) {
        if (!isRouting(type)) continue;
        if (keyword == "defaultareacap")
          found_[type].area = value;
        else
          found_[type].perimeter = value;
      }

    } else if (keyword == "defaultsidewall") {
      count(statement, 4, 5, "types, a plane, a value and an optional offset");
      const double value = number(statement, 3) * attofarad;
      const double offset = size == 5 ? number(statement, 4) : 0.0;
      for (const std::string& type : types(statement.words[1], statement.words[2], statement.line)) {
        if (!isRouting(type)) continue;
        found_[type].sidewall = value;
        found_[type].offset = offset;
      }

    } else if (keyword == "defaultoverlap") {
      count(statement, 6, 6, "types, a plane, other types, their plane and a value");
      const double value = number(statement, 5) * attofarad;
      const auto others = types(statement.words[3], statement.words[4], statement.line);
      for (const std::string& upper : types(statement.words[1], statement.words[2], statement.line))
        for (const std::string& lower : others)
          if (isRouting(upper) && isRouting(lower)) {
            overlap_[{upper, lower}] = value;
            overlap_lines_[{upper, lower}] = statement.line;
          }
    }
  }

  // ---------------------------------------------------------------------------
  // Checks and result
  // ---------------------------------------------------------------------------

  [[noreturn]] void missing(const std::string& what) const {
    failAt(file_, style_line_, "style ", style_, " gives no ", what);
  }

  Tech finish() const {
    if (!units_) missing("'units microns'");
    if (!sidehalo_) missing("sidehalo");

    Tech tech;
    tech.file = file_;
    tech.style = style_;
    tech.sidehalo = *sidehalo_;

    for (const std::string& name : routing) {
      auto plane_of = type_planes_.find(name);
      if (plane_of == type_planes_.end())
        failAt(file_, section("types").line, "types section has no routing layer ", name);

      Layer layer;
      layer.name = name;
      layer.plane = plane_of->second;
      auto order = plane_orders_.find(layer.plane);
      if (order == plane_orders_.end()) missing("planeorder for plane " + layer.plane);
      layer.plane_order = order->second;

      auto found = found_.find(name);
      const Found values = found == found_.end() ? Found() : found->second;
      if (!values.sheet) missing("resist for " + name);
      if (!values.area) missing("defaultareacap for " + name);
      if (!values.perimeter) missing("defaultperimeter for " + name);
      if (!values.sidewall) missing("defaultsidewall for " + name);
      layer.sheet_resistance = *values.sheet;
      layer.area_capacitance = *values.area;
      layer.perimeter_capacitance = *values.perimeter;
      layer.sidewall = *values.sidewall;
      layer.sidewall_offset = values.offset;
      tech.layers[name] = layer;
    }

    for (std::size_t index = 0; index + 1 < routing.size(); ++index) {
      const std::string& lower = routing[index];
      const std::string& upper = routing[index + 1];
      if (tech.layers[upper].plane_order - tech.layers[lower].plane_order != 1)
        failAt(file_, style_line_, "planeorder of ", upper, " is not one above ", lower);

      bool joined = false;
      for (const auto& [name, cut] : cuts_)
        joined = joined || (cut.bottom == lower && cut.top == upper) ||
                 (cut.bottom == upper && cut.top == lower);
      if (!joined)
        failAt(file_, contact_line_, "contact section has no cut between ", lower, " and ", upper);
      if (!overlap_.count({upper, lower})) missing("defaultoverlap of " + upper + " over " + lower);
    }

    for (const auto& [pair, value] : overlap_) {
      if (tech.layers[pair.first].plane_order <= tech.layers[pair.second].plane_order)
        failAt(file_, overlap_lines_.at(pair), "defaultoverlap puts ", pair.first, " over ",
               pair.second, ", which lies above it");
      tech.overlap[pair] = value;
    }

    for (auto [name, cut] : cuts_) {
      auto resistance = cut_resistance_.find(name);
      if (resistance == cut_resistance_.end()) missing("contact resistance for " + name);
      cut.resistance = resistance->second;
      if (tech.layers[cut.bottom].plane_order > tech.layers[cut.top].plane_order)
        std::swap(cut.bottom, cut.top);
      tech.cuts[name] = cut;
    }

    for (const std::string& name : routing)
      for (const std::string& alias : type_aliases_.at(name)) tech.names[alias] = name;
    for (const auto& [name, cut] : cuts_)
      for (const std::string& alias : type_aliases_.at(name)) tech.names[alias] = name;
    return tech;
  }

  std::string file_;
  std::string style_;
  std::map<std::string, Section> sections_;

  std::map<std::string, std::string> plane_names_;                // plane alias to plane
  std::map<std::string, std::string> type_names_;                 // type alias to type
  std::map<std::string, std::string> type_planes_;                // type to plane
  std::map<std::string, std::vector<std::string>> type_aliases_;  // type to all its names
  std::set<std::string> skipped_;
  std::map<std::string, std::string> aliases_;                    // alias to its list
  std::map<std::string, Cut> cuts_;
  int contact_line_ = 0;

  int style_line_ = 0;
  bool units_ = false;
  std::optional<double> sidehalo_;
  std::map<std::string, int> plane_orders_;
  std::map<std::string, Found> found_;
  std::map<std::string, double> cut_resistance_;
  std::map<std::pair<std::string, std::string>, double> overlap_;
  std::map<std::pair<std::string, std::string>, int> overlap_lines_;
};

}  // namespace

// ---------------------------------------------------------------------------
// Tech
// ---------------------------------------------------------------------------

const Layer& Tech::layer(const std::string& name) const {
  auto type = names.find(name);
  if (type != names.end()) {
    auto found = layers.find(type->second);
    if (found != layers.end()) return found->second;
  }
  fail(file, ": no routing layer named ", name);
}

const Cut& Tech::cut(const std::string& name) const {
  auto type = names.find(name);
  if (type != names.end()) {
    auto found = cuts.find(type->second);
    if (found != cuts.end()) return found->second;
  }
  fail(file, ": no cut named ", name);
}

bool Tech::isLayer(const std::string& name) const {
  auto type = names.find(name);
  return type != names.end() && layers.count(type->second);
}

bool Tech::isCut(const std::string& name) const {
  auto type = names.find(name);
  return type != names.end() && cuts.count(type->second);
}

double Tech::overlapCapacitance(const std::string& first, const std::string& second) const {
  const Layer& one = layer(first);
  const Layer& other = layer(second);
  if (std::abs(one.plane_order - other.plane_order) != 1) return 0;

  const bool one_above = one.plane_order > other.plane_order;
  auto found = overlap.find(one_above ? std::make_pair(one.name, other.name)
                                      : std::make_pair(other.name, one.name));
  return found == overlap.end() ? 0 : found->second;
}

// ---------------------------------------------------------------------------
// Reader and kit file
// ---------------------------------------------------------------------------

Tech readTech(const std::string& file, const std::string& style) {
  return Reader(file, style).read();
}

std::string techFile(const std::string& kit) {
  if (kit != "sky130hd") fail("unknown kit ", kit, " (known: sky130hd)");

  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') fail("kit ", kit, ": PDK_ROOT is not set");

  const std::string file = std::string(root) + "/sky130A/libs.tech/magic/sky130A.tech";
  if (!std::filesystem::is_regular_file(file))
    fail("kit ", kit, ": Magic tech file ", file, " is missing");
  return file;
}

}  // namespace degray::wires
