// ---------------------------------------------------------------------------
// function.h     Liberty function expressions as trees
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace degray::arcs {

// Liberty's operators: ! and postfix ' (not), & * and juxtaposition (and), | + (or),
// ^ (xor), parentheses, and the constants 0 and 1.
class Expression {
public:
  enum class Kind { Constant, Variable, Not, And, Or, Xor };

  static std::shared_ptr<const Expression> parse(const std::string& text);
  static std::shared_ptr<const Expression> constant(bool value);
  static std::shared_ptr<const Expression> variable(const std::string& name);
  static std::shared_ptr<const Expression> negation(std::shared_ptr<const Expression> operand);
  static std::shared_ptr<const Expression> binary(Kind kind, std::shared_ptr<const Expression> left,
                                                  std::shared_ptr<const Expression> right);

  // Throws std::runtime_error naming the variable when the assignment lacks it.
  bool evaluate(const std::map<std::string, bool>& values) const;
  std::set<std::string> variables() const;

  // Liberty text, fully parenthesised, with ! & | ^.
  std::string text() const;

  Kind kind() const { return kind_; }
  const std::string& name() const { return name_; }
  bool value() const { return value_; }
  const std::shared_ptr<const Expression>& left() const { return left_; }
  const std::shared_ptr<const Expression>& right() const { return right_; }

private:
  Kind kind_ = Kind::Constant;
  bool value_ = false;
  std::string name_;
  std::shared_ptr<const Expression> left_;
  std::shared_ptr<const Expression> right_;
};

using ExpressionPtr = std::shared_ptr<const Expression>;

// Unateness of an expression in one variable, over every assignment of the others.
enum class Unateness { Positive, Negative, Non, Independent };
Unateness unateness(const Expression& expression, const std::string& variable);

// Liberty's timing_sense spelling.
std::string senseName(Unateness unateness);

}  // namespace degray::arcs
