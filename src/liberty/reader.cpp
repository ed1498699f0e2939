// ---------------------------------------------------------------------------
// reader.cpp     Liberty groups, attributes and cell functions
// ---------------------------------------------------------------------------

#include "liberty/reader.h"

#include <algorithm>
#include <cstddef>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "liberty/error.h"

namespace degray::liberty {

namespace {

// ---------------------------------------------------------------------------
// Tokens
// ---------------------------------------------------------------------------

enum class TokenKind { Word, String, Punct, End };

struct Token {
  TokenKind kind = TokenKind::End;
  std::string text;
  int line = 0;
  bool break_before = false;     // an unescaped newline lies between this token and the last

  bool is(char punct) const {
    return kind == TokenKind::Punct && text.size() == 1 && text[0] == punct;
  }
  bool isValue() const { return kind == TokenKind::Word || kind == TokenKind::String; }
};

std::string describe(const Token& token) {
  if (token.kind == TokenKind::End) return "end of text";
  if (token.kind == TokenKind::String) return "\"" + token.text + "\"";
  return "'" + token.text + "'";
}

bool isPunct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool isSpace(char c) {
  return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

class Tokenizer {
public:
  Tokenizer(const std::string& text, std::size_t begin, int line, const std::string& file)
      : text_(text), position_(begin), line_(line), file_(file) {}

  Token next();

private:
  bool continuation(std::size_t at) const;
  void skipBlank(bool& line_break);

  const std::string& text_;
  std::size_t position_;
  int line_;
  const std::string& file_;
};

// A backslash that ends its line, trailing blanks allowed, joins the next line.
bool Tokenizer::continuation(std::size_t at) const {
  if (at >= text_.size() || text_[at] != '\\') return false;
  for (std::size_t k = at + 1; k < text_.size(); ++k) {
    if (text_[k] == '\n') return true;
    if (text_[k] != ' ' && text_[k] != '\t' && text_[k] != '\r') return false;
  }
  return true;
}

void Tokenizer::skipBlank(bool& line_break) {
  const std::size_t size = text_.size();
  while (position_ < size) {
    const char c = text_[position_];

    if (c == '\n') {
      ++line_;
      ++position_;
      line_break = true;
    } else if (isSpace(c)) {
      ++position_;
    } else if (continuation(position_)) {
      position_ = text_.find('\n', position_);
      if (position_ == std::string::npos) {
        position_ = size;
      } else {
        ++line_;
        ++position_;
      }
    } else if (c == '/' && position_ + 1 < size && text_[position_ + 1] == '*') {
      const int start = line_;
      const std::size_t close = text_.find("*/", position_ + 2);
      if (close == std::string::npos) failAt(file_, start, "comment is not closed");
      const auto newlines = std::count(text_.begin() + position_, text_.begin() + close, '\n');
      if (newlines > 0) line_break = true;
      line_ += static_cast<int>(newlines);
      position_ = close + 2;
    } else if (c == '/' && position_ + 1 < size && text_[position_ + 1] == '/') {
      position_ = text_.find('\n', position_);
      if (position_ == std::string::npos) position_ = size;
    } else {
      return;
    }
  }
}

Token Tokenizer::next() {
  Token token;
  bool line_break = false;
  skipBlank(line_break);
  token.break_before = line_break;
  token.line = line_;

  const std::size_t size = text_.size();
  if (position_ >= size) return token;

  const char c = text_[position_];

  // punctuation
  if (isPunct(c)) {
    token.kind = TokenKind::Punct;
    token.text = std::string(1, c);
    ++position_;
    return token;
  }

  // quoted string
  if (c == '"') {
    token.kind = TokenKind::String;
    ++position_;
    while (true) {
      if (position_ >= size) failAt(file_, token.line, "string is not closed");
      const char d = text_[position_];
      if (d == '"') {
        ++position_;
        break;
      }
      if (continuation(position_)) {
        position_ = text_.find('\n', position_) + 1;
        ++line_;
        continue;
      }
      if (d == '\\' && position_ + 1 < size) {
        token.text += text_.substr(position_, 2);
        if (text_[position_ + 1] == '\n') ++line_;
        position_ += 2;
        continue;
      }
      if (d == '\n') ++line_;
      token.text += d;
      ++position_;
    }
    return token;
  }

  // bare word
  token.kind = TokenKind::Word;
  const std::size_t start = position_;
  while (position_ < size) {
    const char d = text_[position_];
    if (isSpace(d) || isPunct(d) || d == '"') break;
    const char after = position_ + 1 < size ? text_[position_ + 1] : '\0';
    if (d == '/' && (after == '*' || after == '/')) break;
    if (continuation(position_)) break;
    ++position_;
  }
  token.text = text_.substr(start, position_ - start);
  return token;
}

// ---------------------------------------------------------------------------
// Groups
// ---------------------------------------------------------------------------

class Parser {
public:
  Parser(const std::string& text, std::size_t begin, int line, const std::string& file)
      : tokenizer_(text, begin, line, file), file_(file) {
    advance();
  }

  // Parses one group and whatever may follow it, which must be nothing.
  std::unique_ptr<Group> parseTop();

  // Parses one group and stops after its closing brace.
  std::unique_ptr<Group> parseOne();

  // Leaves the first cell group of the library unread.
  void stopAtCell() { stop_at_cell_ = true; }

private:
  void advance() { token_ = tokenizer_.next(); }
  std::unique_ptr<Group> statementGroup();
  void body(Group& group, int depth);
  std::vector<std::string> arguments(const std::string& name);
  std::string simpleValue(const std::string& name);

  Tokenizer tokenizer_;
  const std::string& file_;
  Token token_;
  bool stop_at_cell_ = false;
  bool stopped_      = false;
};

std::unique_ptr<Group> Parser::parseTop() {
  if (token_.kind == TokenKind::End) failAt(file_, token_.line, "no group found");
  auto group = statementGroup();
  if (!stopped_ && token_.kind != TokenKind::End)
    failAt(file_, token_.line, "unexpected ", describe(token_), " after group ", group->kind);
  return group;
}

std::unique_ptr<Group> Parser::parseOne() {
  if (token_.kind == TokenKind::End) failAt(file_, token_.line, "no group found");
  return statementGroup();
}

// The first statement, which must open a group.
std::unique_ptr<Group> Parser::statementGroup() {
  if (token_.kind != TokenKind::Word)
    failAt(file_, token_.line, "expected a group, found ", describe(token_));

  auto group = std::make_unique<Group>();
  group->kind = token_.text;
  group->line = token_.line;
  advance();

  if (!token_.is('('))
    failAt(file_, token_.line, "expected '(' after ", group->kind, ", found ", describe(token_));
  group->names = arguments(group->kind);
  if (!token_.is('{'))
    failAt(file_, token_.line, "expected '{' after ", group->kind, " (...), found ",
         describe(token_));
  advance();
  body(*group, 1);
  return group;
}

// Statements up to the closing brace, which is consumed.
void Parser::body(Group& group, int depth) {
  while (true) {
    if (token_.is('}')) {
      advance();
      return;
    }
    if (token_.kind == TokenKind::End)
      failAt(file_, group.line, "group ", group.kind, " is not closed");
    if (token_.is(';')) {
      advance();
      continue;
    }
    if (token_.kind != TokenKind::Word)
      failAt(file_, token_.line, "expected a statement in ", group.kind, ", found ",
           describe(token_));

    const std::string name = token_.text;
    const int line = token_.line;
    advance();

    // simple attribute
    if (token_.is(':')) {
      advance();
      Attribute attribute;
      attribute.name = name;
      attribute.line = line;
      attribute.values.push_back(simpleValue(name));
      group.attributes.push_back(std::move(attribute));
      continue;
    }

    if (!token_.is('('))
      failAt(file_, token_.line, "expected ':' or '(' after ", name, ", found ", describe(token_));

    if (stop_at_cell_ && depth == 1 && name == "cell") {
      stopped_ = true;
      return;
    }

    std::vector<std::string> values = arguments(name);

    // nested group
    if (token_.is('{')) {
      auto child = std::make_unique<Group>();
      child->kind = name;
      child->names = std::move(values);
      child->line = line;
      advance();
      body(*child, depth + 1);
      group.groups.push_back(std::move(child));
      continue;
    }

    // complex attribute, its semicolon optional at the end of a line
    if (token_.is(';')) {
      advance();
    } else if (!token_.break_before && !token_.is('}') && token_.kind != TokenKind::End) {
      failAt(file_, token_.line, "expected ';' or '{' after ", name, " (...), found ",
           describe(token_));
    }
    Attribute attribute;
    attribute.name = name;
    attribute.values = std::move(values);
    attribute.line = line;
    group.attributes.push_back(std::move(attribute));
  }
}

// The parenthesised list; the current token is '('. Consumes the ')'.
std::vector<std::string> Parser::arguments(const std::string& name) {
  const int line = token_.line;
  advance();

  std::vector<std::string> values;
  if (token_.is(')')) {
    advance();
    return values;
  }

  while (true) {
    std::string value;
    bool any = false;
    while (token_.isValue()) {
      if (any) value += ' ';
      value += token_.text;
      any = true;
      advance();
    }
    if (token_.kind == TokenKind::End) failAt(file_, line, "list of ", name, " is not closed");
    if (!any) failAt(file_, token_.line, "empty argument in ", name, " before ", describe(token_));
    values.push_back(std::move(value));

    if (token_.is(')')) {
      advance();
      return values;
    }
    if (!token_.is(','))
      failAt(file_, token_.line, "expected ',' or ')' in ", name, ", found ", describe(token_));
    advance();
  }
}

// The value of a simple attribute; the current token follows the ':'.
std::string Parser::simpleValue(const std::string& name) {
  if (!token_.isValue()) failAt(file_, token_.line, "attribute ", name, " has no value");

  std::string value = token_.text;
  advance();
  while (token_.isValue() && !token_.break_before) {
    value += ' ';
    value += token_.text;
    advance();
  }

  if (token_.is(';')) {
    advance();
  } else if (!token_.break_before && !token_.is('}') && token_.kind != TokenKind::End) {
    failAt(file_, token_.line, "expected ';' after attribute ", name, ", found ", describe(token_));
  }
  return value;
}

// ---------------------------------------------------------------------------
// Cell search
// ---------------------------------------------------------------------------

bool isWordChar(char c) {
  return !isSpace(c) && !isPunct(c) && c != '"';
}

// Position of the "cell" that opens cell (NAME) or cell ("NAME"), or npos.
std::size_t findCell(const std::string& text, const std::string& cell) {
  std::size_t at = 0;
  while ((at = text.find(cell, at)) != std::string::npos) {
    const std::size_t after = at + cell.size();
    std::size_t k = at;
    at = after;

    // name ends at a quote, a blank or ')'
    std::size_t tail = after;
    if (tail < text.size() && text[tail] == '"') ++tail;
    while (tail < text.size() && isSpace(text[tail])) ++tail;
    if (tail >= text.size() || text[tail] != ')') continue;
    const bool quoted_after = after < text.size() && text[after] == '"';

    // back over the quote, '(' and the word cell
    if (k > 0 && text[k - 1] == '"') {
      if (!quoted_after) continue;
      --k;
    } else if (quoted_after) {
      continue;
    }
    while (k > 0 && isSpace(text[k - 1])) --k;
    if (k == 0 || text[k - 1] != '(') continue;
    --k;
    while (k > 0 && isSpace(text[k - 1])) --k;
    if (k < 4 || text.compare(k - 4, 4, "cell") != 0) continue;
    if (k > 4 && isWordChar(text[k - 5])) continue;
    return k - 4;
  }
  return std::string::npos;
}

std::string readText(const std::string& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw std::runtime_error(file + ": cannot be opened");
  std::ostringstream text;
  text << stream.rdbuf();
  if (stream.bad()) throw std::runtime_error(file + ": cannot be read");
  return text.str();
}

// Drops parentheses that enclose the whole expression.
std::string stripEnclosing(std::string text) {
  auto trim = [](std::string& s) {
    const auto first = s.find_first_not_of(" \t");
    if (first == std::string::npos) {
      s.clear();
      return;
    }
    s = s.substr(first, s.find_last_not_of(" \t") - first + 1);
  };

  trim(text);
  while (text.size() >= 2 && text.front() == '(' && text.back() == ')') {
    int depth = 0;
    std::size_t close = 0;
    for (std::size_t k = 0; k < text.size(); ++k) {
      if (text[k] == '(') ++depth;
      if (text[k] == ')' && --depth == 0) {
        close = k;
        break;
      }
    }
    if (close != text.size() - 1) break;
    text = text.substr(1, text.size() - 2);
    trim(text);
  }
  return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// Group access
// ---------------------------------------------------------------------------

const Attribute* Group::attribute(const std::string& name) const {
  for (const Attribute& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

std::string Group::value(const std::string& name, const std::string& fallback) const {
  const Attribute* found = attribute(name);
  if (found == nullptr || found->values.empty()) return fallback;
  return found->values.front();
}

// ---------------------------------------------------------------------------
// Parsing
// ---------------------------------------------------------------------------

std::unique_ptr<Group> parseLiberty(const std::string& text, const std::string& file) {
  Parser parser(text, 0, 1, file);
  return parser.parseTop();
}

std::unique_ptr<Group> parseLibraryHeader(const std::string& text, const std::string& file) {
  Parser parser(text, 0, 1, file);
  parser.stopAtCell();
  auto group = parser.parseTop();
  if (group->kind != "library")
    failAt(file, group->line, "expected a library group, found ", group->kind);
  return group;
}

// ---------------------------------------------------------------------------
// Cell functions
// ---------------------------------------------------------------------------

CellFunction readCellFunction(const std::string& file, const std::string& cell) {
  const std::string text = readText(file);
  const std::size_t at = findCell(text, cell);
  if (at == std::string::npos) throw std::runtime_error(file + ": cell " + cell + " not found");

  const int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
  Parser parser(text, at, line, file);
  const auto group = parser.parseOne();

  CellFunction result;
  result.name = cell;
  for (const auto& child : group->groups) {
    if (child->kind == "bus" || child->kind == "bundle")
      failAt(file, child->line, "cell ", cell, ": ", child->kind, " groups are not supported");
    if (child->kind != "pin") continue;
    if (child->names.empty()) failAt(file, child->line, "cell ", cell, ": pin group has no name");

    const Attribute* direction = child->attribute("direction");
    if (direction == nullptr || direction->values.size() != 1)
      failAt(file, child->line, "cell ", cell, ": pin ", child->names.front(), " has no direction");

    for (const std::string& name : child->names) {
      PinFunction pin;
      pin.name        = name;
      pin.direction   = direction->values.front();
      pin.function    = stripEnclosing(child->value("function"));
      pin.three_state = stripEnclosing(child->value("three_state"));
      result.pins.push_back(std::move(pin));
    }
  }
  return result;
}

}  // namespace degray::liberty
