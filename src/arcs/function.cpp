// ---------------------------------------------------------------------------
// function.cpp     Liberty function expressions as trees
// ---------------------------------------------------------------------------

#include "arcs/function.h"

#include <cctype>
#include <cstddef>
#include <cstdint>
#include <stdexcept>
#include <vector>

namespace degray::arcs {

namespace {

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

// Precedence from loose to tight: or, xor, and, not. An operand that directly follows
// another one is and (juxtaposition).
class Parser {
public:
  explicit Parser(const std::string& text) : text_(text) {}

  ExpressionPtr parseWhole() {
    skipSpace();
    if (atEnd()) fail("the function is empty", position_);

    ExpressionPtr expression = parseOr();
    skipSpace();
    if (!atEnd()) {
      if (peek() == ')') fail("closing parenthesis without an opening one", position_);
      fail(std::string("unexpected character '") + peek() + "'", position_);
    }
    return expression;
  }

private:
  ExpressionPtr parseOr() {
    ExpressionPtr left = parseXor();
    for (;;) {
      skipSpace();
      if (atEnd() || (peek() != '|' && peek() != '+')) return left;
      ++position_;
      left = Expression::binary(Expression::Kind::Or, left, parseXor());
    }
  }

  ExpressionPtr parseXor() {
    ExpressionPtr left = parseAnd();
    for (;;) {
      skipSpace();
      if (atEnd() || peek() != '^') return left;
      ++position_;
      left = Expression::binary(Expression::Kind::Xor, left, parseAnd());
    }
  }

  ExpressionPtr parseAnd() {
    ExpressionPtr left = parseUnary();
    for (;;) {
      skipSpace();
      if (atEnd()) return left;
      if (peek() == '&' || peek() == '*') {
        ++position_;
      } else if (!startsOperand(peek())) {
        return left;
      }
      left = Expression::binary(Expression::Kind::And, left, parseUnary());
    }
  }

  ExpressionPtr parseUnary() {
    skipSpace();
    if (!atEnd() && peek() == '!') {
      ++position_;
      return Expression::negation(parseUnary());
    }

    ExpressionPtr operand = parsePrimary();
    for (;;) {
      skipSpace();
      if (atEnd() || peek() != '\'') return operand;
      ++position_;
      operand = Expression::negation(operand);
    }
  }

  ExpressionPtr parsePrimary() {
    skipSpace();
    if (atEnd()) fail("operand expected at the end", position_);

    if (peek() == '(') {
      const std::size_t opening = position_++;
      ExpressionPtr inner = parseOr();
      skipSpace();
      if (atEnd() || peek() != ')')
        fail("parenthesis opened at column " + std::to_string(opening + 1) + " is not closed",
             position_);
      ++position_;
      return inner;
    }
    if (isNameCharacter(peek())) return parseName();
    fail(std::string("operand expected, found '") + peek() + "'", position_);
  }

  // Names are letters, digits and underscores with optional bus bits such as D[3].
  ExpressionPtr parseName() {
    const std::size_t start = position_;
    while (!atEnd() && isNameCharacter(peek())) ++position_;
    const std::string name = text_.substr(start, position_ - start);

    if (name == "0" || name == "1") return Expression::constant(name == "1");
    if (std::isdigit(static_cast<unsigned char>(name[0])) || name[0] == '[' || name[0] == ']')
      fail("name '" + name + "' does not begin with a letter or underscore", start);

    for (std::size_t k = 0; k < name.size(); ++k) {
      if (name[k] == ']') fail("bus bit in '" + name + "' has no opening bracket", start + k);
      if (name[k] != '[') continue;
      std::size_t digit = k + 1;
      while (digit < name.size() && std::isdigit(static_cast<unsigned char>(name[digit])))
        ++digit;
      if (digit == k + 1 || digit == name.size() || name[digit] != ']')
        fail("bus bit in '" + name + "' is not a number in brackets", start + k);
      k = digit;
    }
    return Expression::variable(name);
  }

  static bool isNameCharacter(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
  }

  static bool startsOperand(char c) {
    return isNameCharacter(c) || c == '(' || c == '!';
  }

  void skipSpace() {
    while (!atEnd() && std::isspace(static_cast<unsigned char>(peek()))) ++position_;
  }

  bool atEnd() const { return position_ >= text_.size(); }
  char peek() const { return text_[position_]; }

  [[noreturn]] void fail(const std::string& problem, std::size_t position) const {
    throw std::runtime_error("function \"" + text_ + "\" at column " +
                             std::to_string(position + 1) + ": " + problem);
  }

  const std::string& text_;
  std::size_t position_ = 0;
};

// ---------------------------------------------------------------------------
// Compiled form for exhaustive sweeps
// ---------------------------------------------------------------------------

// A postfix program over variable indices, so a sweep of every assignment does no name
// lookup.
struct Step {
  Expression::Kind kind;
  bool value;
  std::size_t variable;
};

void compile(const Expression& expression, const std::vector<std::string>& order,
             std::vector<Step>& program) {
  switch (expression.kind()) {
    case Expression::Kind::Constant:
      program.push_back({expression.kind(), expression.value(), 0});
      return;
    case Expression::Kind::Variable: {
      std::size_t index = 0;
      while (order[index] != expression.name()) ++index;
      program.push_back({expression.kind(), false, index});
      return;
    }
    case Expression::Kind::Not:
      compile(*expression.left(), order, program);
      program.push_back({expression.kind(), false, 0});
      return;
    default:
      compile(*expression.left(), order, program);
      compile(*expression.right(), order, program);
      program.push_back({expression.kind(), false, 0});
      return;
  }
}

bool run(const std::vector<Step>& program, std::uint64_t assignment, std::vector<char>& stack) {
  stack.clear();
  for (const Step& step : program) {
    switch (step.kind) {
      case Expression::Kind::Constant:
        stack.push_back(step.value);
        break;
      case Expression::Kind::Variable:
        stack.push_back(static_cast<char>((assignment >> step.variable) & 1U));
        break;
      case Expression::Kind::Not:
        stack.back() = !stack.back();
        break;
      default: {
        const bool right = stack.back();
        stack.pop_back();
        const bool left = stack.back();
        if (step.kind == Expression::Kind::And) stack.back() = left && right;
        else if (step.kind == Expression::Kind::Or) stack.back() = left || right;
        else stack.back() = left != right;
        break;
      }
    }
  }
  return stack.back();
}

// Each further variable doubles the sweep. A sweep of 24 others over a 50-step program
// took about 10 s on this machine.
constexpr std::size_t kMostSweptVariables = 24;

}  // namespace

// ---------------------------------------------------------------------------
// Construction
// ---------------------------------------------------------------------------

ExpressionPtr Expression::parse(const std::string& text) {
  return Parser(text).parseWhole();
}

ExpressionPtr Expression::constant(bool value) {
  auto expression    = std::make_shared<Expression>();
  expression->kind_  = Kind::Constant;
  expression->value_ = value;
  return expression;
}

ExpressionPtr Expression::variable(const std::string& name) {
  if (name.empty()) throw std::invalid_argument("a variable needs a name");
  auto expression   = std::make_shared<Expression>();
  expression->kind_ = Kind::Variable;
  expression->name_ = name;
  return expression;
}

ExpressionPtr Expression::negation(ExpressionPtr operand) {
  if (!operand) throw std::invalid_argument("negation of a missing operand");
  auto expression   = std::make_shared<Expression>();
  expression->kind_ = Kind::Not;
  expression->left_ = std::move(operand);
  return expression;
}

ExpressionPtr Expression::binary(Kind kind, ExpressionPtr left, ExpressionPtr right) {
  if (kind != Kind::And && kind != Kind::Or && kind != Kind::Xor)
    throw std::invalid_argument("a binary expression is and, or or xor");
  if (!left || !right) throw std::invalid_argument("binary expression with a missing operand");
  auto expression    = std::make_shared<Expression>();
  expression->kind_  = kind;
  expression->left_  = std::move(left);
  expression->right_ = std::move(right);
  return expression;
}

// ---------------------------------------------------------------------------
// Evaluation and printing
// ---------------------------------------------------------------------------

bool Expression::evaluate(const std::map<std::string, bool>& values) const {
  switch (kind_) {
    case Kind::Constant:
      return value_;
    case Kind::Variable: {
      const auto found = values.find(name_);
      if (found == values.end())
        throw std::runtime_error("variable " + name_ + " is absent from the assignment");
      return found->second;
    }
    case Kind::Not:
      return !left_->evaluate(values);
    case Kind::And:
      return left_->evaluate(values) && right_->evaluate(values);
    case Kind::Or:
      return left_->evaluate(values) || right_->evaluate(values);
    case Kind::Xor:
      return left_->evaluate(values) != right_->evaluate(values);
  }
  return false;
}

std::set<std::string> Expression::variables() const {
  std::set<std::string> names;
  if (kind_ == Kind::Variable) names.insert(name_);
  if (left_) names.merge(left_->variables());
  if (right_) names.merge(right_->variables());
  return names;
}

std::string Expression::text() const {
  switch (kind_) {
    case Kind::Constant:
      return value_ ? "1" : "0";
    case Kind::Variable:
      return name_;
    case Kind::Not:
      return "!" + left_->text();
    case Kind::And:
      return "(" + left_->text() + "&" + right_->text() + ")";
    case Kind::Or:
      return "(" + left_->text() + "|" + right_->text() + ")";
    case Kind::Xor:
      return "(" + left_->text() + "^" + right_->text() + ")";
  }
  return "";
}

// ---------------------------------------------------------------------------
// Unateness
// ---------------------------------------------------------------------------

Unateness unateness(const Expression& expression, const std::string& variable) {
  const std::set<std::string> names = expression.variables();
  if (names.count(variable) == 0) return Unateness::Independent;

  // The swept variable takes bit 0, the others the bits above it.
  std::vector<std::string> order{variable};
  for (const std::string& name : names)
    if (name != variable) order.push_back(name);
  if (order.size() - 1 > kMostSweptVariables)
    throw std::runtime_error("unateness in " + variable + " would sweep " +
                             std::to_string(order.size() - 1) + " other variables, more than " +
                             std::to_string(kMostSweptVariables));

  std::vector<Step> program;
  compile(expression, order, program);
  std::vector<char> stack;
  stack.reserve(program.size());

  bool rises = false;
  bool falls = false;
  const std::uint64_t others = std::uint64_t{1} << (order.size() - 1);
  for (std::uint64_t rest = 0; rest < others && !(rises && falls); ++rest) {
    const bool low  = run(program, rest << 1, stack);
    const bool high = run(program, (rest << 1) | 1U, stack);
    rises = rises || (high && !low);
    falls = falls || (low && !high);
  }

  if (rises && falls) return Unateness::Non;
  if (rises) return Unateness::Positive;
  if (falls) return Unateness::Negative;
  return Unateness::Independent;
}

std::string senseName(Unateness unateness) {
  switch (unateness) {
    case Unateness::Positive:
      return "positive_unate";
    case Unateness::Negative:
      return "negative_unate";
    case Unateness::Non:
      return "non_unate";
    case Unateness::Independent:
      break;
  }
  throw std::invalid_argument("an output independent of its input has no arc and no timing sense");
}

}  // namespace degray::arcs
