#include "liberty/BoolExpr.hh"

#include <gtest/gtest.h>

using namespace notch::liberty;

namespace {

std::map<std::string, bool> v(bool a, bool b, bool c) {
  return {{"A", a}, {"B", b}, {"C", c}};
}

// The expression's truth table over A, B, C as 8 bits, A the most significant.
std::string table(const std::string &text) {
  BoolExpr e = BoolExpr::parse(text);
  std::string t;
  for (int i = 0; i < 8; ++i)
    t += e.eval(v(i & 4, i & 2, i & 1)) ? '1' : '0';
  return t;
}

} // namespace

TEST(BoolExpr, OperatorsAndSpellings) {
  EXPECT_EQ(table("A&B&!C"), "00000010");
  EXPECT_EQ(table("A*B*C'"), table("A&B&!C"));
  EXPECT_EQ(table("A B !C"), table("A&B&!C"));
  EXPECT_EQ(table("A|B"), "00111111");
  EXPECT_EQ(table("A+B"), table("A|B"));
  EXPECT_EQ(table("A^B"), "00111100");
  EXPECT_EQ(table("!(A|B)"), "11000000");
  EXPECT_EQ(table("(A|B)'"), table("!(A|B)"));
  EXPECT_EQ(table("A''"), table("A"));
  EXPECT_EQ(table("1"), "11111111");
  EXPECT_EQ(table("0|C"), "01010101");
}

TEST(BoolExpr, Precedence) {
  // AND before OR; XOR before AND; NOT before all.
  EXPECT_EQ(table("A|B&C"), table("A|(B&C)"));
  EXPECT_EQ(table("A&B^C"), table("A&(B^C)"));
  EXPECT_EQ(table("!A&B"), table("(!A)&B"));
  EXPECT_EQ(table("A B|C"), table("(A&B)|C"));
  EXPECT_NE(table("A|B&C"), table("(A|B)&C"));
}

TEST(BoolExpr, Variables) {
  BoolExpr e = BoolExpr::parse("CLK&D&!Q | D");
  EXPECT_EQ(e.variables(), (std::vector<std::string>{"CLK", "D", "Q"}));
  EXPECT_TRUE(e.eval({{"CLK", true}, {"D", true}, {"Q", false}}));
  EXPECT_FALSE(e.eval({{"CLK", true}, {"D", false}, {"Q", false}}));
}

TEST(BoolExpr, Errors) {
  auto msg = [](const std::string &text) {
    try {
      BoolExpr::parse(text);
    } catch (const BoolExprError &e) {
      return std::string(e.what());
    }
    return std::string("no error");
  };
  EXPECT_EQ(msg("A&"), "EXPR-1 'A&' at column 3: unexpected end");
  EXPECT_EQ(msg("A&(B|C"), "EXPR-2 'A&(B|C' at column 7: '(' without ')'");
  EXPECT_EQ(msg("A)"), "EXPR-2 'A)' at column 2: ')' without '('");
  EXPECT_EQ(msg("A&#"), "EXPR-1 'A&#' at column 3: unexpected '#'");
  EXPECT_EQ(msg(""), "EXPR-1 '' at column 1: unexpected end");
  BoolExpr e = BoolExpr::parse("A&Z");
  try {
    e.eval({{"A", true}});
    FAIL() << "no error for an unknown variable";
  } catch (const BoolExprError &x) {
    EXPECT_STREQ(x.what(), "EXPR-3 'A&Z': no value for Z");
  }
}

// The pin and level of a one-pin expression (clocked_on, a `when`): the
// level read the wrong way round, or an expression of two pins or none,
// must not pass.
TEST(BoolExpr, PinLevelOfOnePin) {
  using notch::liberty::BoolExpr;
  using notch::liberty::pinLevel;
  auto l = pinLevel(BoolExpr::parse("CLK"));
  EXPECT_EQ(l.pin, "CLK");
  EXPECT_TRUE(l.high);
  EXPECT_FALSE(pinLevel(BoolExpr::parse("(!CLK)")).high);
  EXPECT_FALSE(pinLevel(BoolExpr::parse("D'")).high);
  for (const char *bad : {"CLK&EN", "1", "D|!D"})
    try {
      pinLevel(BoolExpr::parse(bad));
      FAIL() << "accepted " << bad;
    } catch (const notch::liberty::BoolExprError &e) {
      EXPECT_EQ(std::string(e.what()).rfind("EXPR-4", 0), 0u) << e.what();
    }
}
