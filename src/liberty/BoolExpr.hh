// Boolean expressions in Liberty's syntax, as `function`, `when`,
// `next_state` and `clocked_on` write them: pin names, 0 and 1, NOT as `!A`
// or `A'`, AND as `A&B`, `A*B` or `A B`, XOR as `A^B`, OR as `A|B` or
// `A+B`, parentheses. Precedence, high to low: NOT, XOR, AND, OR (the
// Liberty reference's order); operators of one level group left to right.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace notch::liberty {

// A malformed expression or an unknown variable: what() reads
// "EXPR-<n> '<expression>' at column <c>: <cause>" (column from 1) or
// "EXPR-3 '<expression>': no value for <name>".
class BoolExprError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

class BoolExpr {
public:
  // Parses `text`; throws BoolExprError (EXPR-1 unexpected character or
  // end, EXPR-2 unbalanced parenthesis).
  static BoolExpr parse(const std::string &text);

  const std::string &text() const { return text_; }
  // Names the expression reads, in order of first appearance.
  const std::vector<std::string> &variables() const { return vars_; }
  // Value under `values`; throws BoolExprError (EXPR-3) for a variable it
  // has no value for.
  bool eval(const std::map<std::string, bool> &values) const;

private:
  enum class Op { var, konst, op_not, op_and, op_or, op_xor };
  struct Node {
    Op op;
    int a = -1, b = -1; // operands (node indices)
    std::string name;   // var
    bool value = false; // konst
  };
  class Parser;
  bool evalNode(int n, const std::map<std::string, bool> &values) const;
  std::string text_;
  std::vector<Node> nodes_;
  std::vector<std::string> vars_;
  int root_ = -1;
};

// The one pin an expression reads and the level at which it holds ("CLK"
// -> CLK high; "!CLK", "(CLK')" -> low): a `clocked_on`, a `when` of one
// pin. Throws BoolExprError (EXPR-4) when it reads more or fewer pins than
// one, or holds at both levels of its pin.
struct PinLevel {
  std::string pin;
  bool high = true;
};
PinLevel pinLevel(const BoolExpr &e);

} // namespace notch::liberty
