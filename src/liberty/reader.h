// ---------------------------------------------------------------------------
// reader.h     Liberty groups, attributes and cell functions
// ---------------------------------------------------------------------------

#pragma once

#include <memory>
#include <string>
#include <vector>

namespace degray::liberty {

// ---------------------------------------------------------------------------
// Parsed groups
// ---------------------------------------------------------------------------

// A simple attribute (name : value ;) has one value. A complex attribute
// (name (a, b) ;) has its arguments as values. Quotes are removed.
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  int line = 0;
};

struct Group {
  std::string kind;                         // cell, pin, timing ...
  std::vector<std::string> names;           // the arguments in parentheses
  std::vector<Attribute> attributes;
  std::vector<std::unique_ptr<Group>> groups;
  int line = 0;

  const Attribute* attribute(const std::string& name) const;
  std::string value(const std::string& name, const std::string& fallback = "") const;
};

// Parses Liberty text that holds one top-level group. Throws std::runtime_error
// "file:line: message" on a syntax fault.
std::unique_ptr<Group> parseLiberty(const std::string& text, const std::string& file);

// Parses the library group up to its first cell group and leaves the cells unread. Text
// that ends inside the library group is accepted only when a cell group was reached.
std::unique_ptr<Group> parseLibraryHeader(const std::string& text, const std::string& file);

// ---------------------------------------------------------------------------
// Cell functions
// ---------------------------------------------------------------------------

// Only direction, function and three_state are read; no table is read. Parentheses that
// enclose a whole expression are dropped, so the kit's "(TE_B)" reads as TE_B.
struct PinFunction {
  std::string name;
  std::string direction;     // input, output, inout
  std::string function;      // empty for inputs
  std::string three_state;   // empty unless the output is three-state
};

struct CellFunction {
  std::string name;
  std::vector<PinFunction> pins;             // in the library's order
};

// Finds cell NAME in the Liberty file and reads its signal pins (pg_pin groups are not pins).
// Throws naming the file and cell when the cell is absent or garbled.
CellFunction readCellFunction(const std::string& file, const std::string& cell);

}  // namespace degray::liberty
