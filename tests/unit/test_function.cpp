// ---------------------------------------------------------------------------
// test_function.cpp     Liberty function parsing, truth tables and senses
// ---------------------------------------------------------------------------

#include "arcs/function.h"

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

using namespace degray::arcs;

namespace {

using Assignment = std::map<std::string, bool>;
using Reference  = std::function<bool(const Assignment&)>;

// Compares EXPRESSION with REFERENCE on every assignment of NAMES.
void expectTruthTable(const Expression& expression, const std::vector<std::string>& names,
                      const Reference& reference) {
  EXPECT_EQ(expression.variables(), std::set<std::string>(names.begin(), names.end()));
  for (unsigned bits = 0; bits < (1U << names.size()); ++bits) {
    Assignment values;
    for (std::size_t k = 0; k < names.size(); ++k) values[names[k]] = (bits >> k) & 1U;
    EXPECT_EQ(expression.evaluate(values), reference(values))
        << expression.text() << " at assignment " << bits;
  }
}

void expectTruthTable(const std::string& text, const std::vector<std::string>& names,
                      const Reference& reference) {
  SCOPED_TRACE(text);
  expectTruthTable(*Expression::parse(text), names, reference);
}

void expectGarbled(const std::string& text) {
  try {
    Expression::parse(text);
    ADD_FAILURE() << "\"" << text << "\" parsed";
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("\"" + text + "\""), std::string::npos) << message;
    EXPECT_NE(message.find("column"), std::string::npos) << message;
  }
}

const char* const kA2bb2o = "(B1&B2) | (!A1_N&!A2_N)";

}  // namespace

// ---------------------------------------------------------------------------
// Kit strings
// ---------------------------------------------------------------------------

TEST(Function, KitStringsMatchTruthTables) {
  expectTruthTable(kA2bb2o, {"A1_N", "A2_N", "B1", "B2"}, [](const Assignment& v) {
    return (v.at("B1") && v.at("B2")) || (!v.at("A1_N") && !v.at("A2_N"));
  });
  expectTruthTable("(A0&!S0&!S1) | (A1&S0&!S1)", {"A0", "A1", "S0", "S1"},
                   [](const Assignment& v) {
                     return (v.at("A0") && !v.at("S0") && !v.at("S1")) ||
                            (v.at("A1") && v.at("S0") && !v.at("S1"));
                   });
  expectTruthTable("!A", {"A"}, [](const Assignment& v) { return !v.at("A"); });
  expectTruthTable("(A^B^C)", {"A", "B", "C"},
                   [](const Assignment& v) { return v.at("A") != (v.at("B") != v.at("C")); });
  expectTruthTable("TE_B", {"TE_B"}, [](const Assignment& v) { return v.at("TE_B"); });
}

TEST(Function, OtherSpellingsAndConstants) {
  expectTruthTable("A B", {"A", "B"},
                   [](const Assignment& v) { return v.at("A") && v.at("B"); });
  expectTruthTable("A*B+C", {"A", "B", "C"},
                   [](const Assignment& v) { return (v.at("A") && v.at("B")) || v.at("C"); });
  expectTruthTable("(A)(B)", {"A", "B"},
                   [](const Assignment& v) { return v.at("A") && v.at("B"); });
  expectTruthTable("D[3] & !D[10]", {"D[3]", "D[10]"},
                   [](const Assignment& v) { return v.at("D[3]") && !v.at("D[10]"); });

  EXPECT_FALSE(Expression::parse("0")->evaluate({}));
  EXPECT_TRUE(Expression::parse("1")->evaluate({}));
  EXPECT_TRUE(Expression::parse("0")->variables().empty());
}

// ---------------------------------------------------------------------------
// Precedence and postfix not
// ---------------------------------------------------------------------------

TEST(Function, PrecedenceIsNotAndXorOr) {
  expectTruthTable("A|B&C", {"A", "B", "C"},
                   [](const Assignment& v) { return v.at("A") || (v.at("B") && v.at("C")); });
  expectTruthTable("A&B|C", {"A", "B", "C"},
                   [](const Assignment& v) { return (v.at("A") && v.at("B")) || v.at("C"); });
  expectTruthTable("A^B&C", {"A", "B", "C"},
                   [](const Assignment& v) { return v.at("A") != (v.at("B") && v.at("C")); });
  expectTruthTable("A|B^C", {"A", "B", "C"},
                   [](const Assignment& v) { return v.at("A") || (v.at("B") != v.at("C")); });
  expectTruthTable("!A&B", {"A", "B"},
                   [](const Assignment& v) { return !v.at("A") && v.at("B"); });
}

TEST(Function, PostfixNot) {
  expectTruthTable("A'", {"A"}, [](const Assignment& v) { return !v.at("A"); });
  expectTruthTable("A''", {"A"}, [](const Assignment& v) { return v.at("A"); });
  expectTruthTable("A'B", {"A", "B"},
                   [](const Assignment& v) { return !v.at("A") && v.at("B"); });
  expectTruthTable("(A+B)'", {"A", "B"},
                   [](const Assignment& v) { return !(v.at("A") || v.at("B")); });
}

// ---------------------------------------------------------------------------
// Garbled strings and missing variables
// ---------------------------------------------------------------------------

TEST(Function, GarbledStringsThrowWithTextAndColumn) {
  expectGarbled("");
  expectGarbled("   ");
  expectGarbled("(A&B");
  expectGarbled("A&B)");
  expectGarbled("A&");
  expectGarbled("|A");
  expectGarbled("A&|B");
  expectGarbled("!");
  expectGarbled("A$B");
  expectGarbled("2A");
  expectGarbled("D[3");
  expectGarbled("()");
}

TEST(Function, EvaluateNamesMissingVariable) {
  const ExpressionPtr expression = Expression::parse(kA2bb2o);
  try {
    expression->evaluate({{"A1_N", false}, {"A2_N", false}, {"B1", true}});
    ADD_FAILURE() << "an assignment without B2 evaluated";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("B2"), std::string::npos);
  }
}

// ---------------------------------------------------------------------------
// Unateness and senses
// ---------------------------------------------------------------------------

TEST(Function, UnatenessOfKitCells) {
  const ExpressionPtr a2bb2o = Expression::parse(kA2bb2o);

  EXPECT_EQ(unateness(*a2bb2o, "A1_N"), Unateness::Negative);
  EXPECT_EQ(unateness(*a2bb2o, "B1"), Unateness::Positive);
  EXPECT_EQ(unateness(*Expression::parse("A^B"), "A"), Unateness::Non);
  EXPECT_EQ(unateness(*a2bb2o, "C1"), Unateness::Independent);
  EXPECT_EQ(unateness(*Expression::parse("A&0 | B"), "A"), Unateness::Independent);
}

TEST(Function, SenseNames) {
  EXPECT_EQ(senseName(Unateness::Positive), "positive_unate");
  EXPECT_EQ(senseName(Unateness::Negative), "negative_unate");
  EXPECT_EQ(senseName(Unateness::Non), "non_unate");
  EXPECT_THROW(senseName(Unateness::Independent), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// Printing
// ---------------------------------------------------------------------------

TEST(Function, TextRoundTrips) {
  EXPECT_EQ(Expression::parse(kA2bb2o)->text(), "((B1&B2)|(!A1_N&!A2_N))");

  for (const char* text : {kA2bb2o, "(A0&!S0&!S1) | (A1&S0&!S1)", "!A", "(A^B^C)", "A B",
                           "A*B+C", "A'", "TE_B", "0", "1", "(A+B)'", "A^B&C", "D[3] D[4]"}) {
    SCOPED_TRACE(text);
    const ExpressionPtr original = Expression::parse(text);
    const ExpressionPtr reread   = Expression::parse(original->text());
    const std::set<std::string> names = original->variables();
    expectTruthTable(*reread, {names.begin(), names.end()},
                     [&](const Assignment& v) { return original->evaluate(v); });
  }
}
