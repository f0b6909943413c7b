#include "liberty/BoolExpr.hh"

#include <algorithm>
#include <cctype>

namespace notch::liberty {

// Recursive descent: or := xand {(|,+) xand}; xand := xor {(&,*,space) xor};
// xor := unary {^ unary}; unary := ! unary | atom {'}; atom := name | 0 | 1
// | ( or ).
class BoolExpr::Parser {
public:
  explicit Parser(BoolExpr &e) : e_(e), s_(e.text_) {}

  int parseAll() {
    int n = parseOr();
    skipSpace();
    if (pos_ < s_.size())
      fail(s_[pos_] == ')' ? 2 : 1,
           s_[pos_] == ')' ? "')' without '('" : std::string("unexpected '") + s_[pos_] + "'");
    return n;
  }

private:
  [[noreturn]] void fail(int id, const std::string &cause) const {
    throw BoolExprError("EXPR-" + std::to_string(id) + " '" + s_ + "' at column " +
                        std::to_string(pos_ + 1) + ": " + cause);
  }
  void skipSpace() {
    while (pos_ < s_.size() && std::isspace((unsigned char)s_[pos_]))
      ++pos_;
  }
  static bool nameChar(char c) {
    return std::isalnum((unsigned char)c) || c == '_' || c == '[' || c == ']' || c == '.';
  }
  int add(Op op, int a = -1, int b = -1) {
    e_.nodes_.push_back({op, a, b, "", false});
    return (int)e_.nodes_.size() - 1;
  }
  int parseOr() {
    int n = parseAnd();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && (s_[pos_] == '|' || s_[pos_] == '+')) {
        ++pos_;
        n = add(Op::op_or, n, parseAnd());
      } else {
        return n;
      }
    }
  }
  // An operand starts here: AND by juxtaposition ("A B", "A (B)", "A !B").
  bool operandStarts() {
    skipSpace();
    return pos_ < s_.size() && (nameChar(s_[pos_]) || s_[pos_] == '(' || s_[pos_] == '!');
  }
  int parseAnd() {
    int n = parseXor();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && (s_[pos_] == '&' || s_[pos_] == '*')) {
        ++pos_;
        n = add(Op::op_and, n, parseXor());
      } else if (operandStarts()) {
        n = add(Op::op_and, n, parseXor());
      } else {
        return n;
      }
    }
  }
  int parseXor() {
    int n = parseUnary();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && s_[pos_] == '^') {
        ++pos_;
        n = add(Op::op_xor, n, parseUnary());
      } else {
        return n;
      }
    }
  }
  int parseUnary() {
    skipSpace();
    if (pos_ < s_.size() && s_[pos_] == '!') {
      ++pos_;
      return add(Op::op_not, parseUnary());
    }
    int n = parseAtom();
    for (;;) {
      skipSpace();
      if (pos_ < s_.size() && s_[pos_] == '\'') {
        ++pos_;
        n = add(Op::op_not, n);
      } else {
        return n;
      }
    }
  }
  int parseAtom() {
    skipSpace();
    if (pos_ >= s_.size())
      fail(1, "unexpected end");
    if (s_[pos_] == '(') {
      ++pos_;
      int n = parseOr();
      skipSpace();
      if (pos_ >= s_.size() || s_[pos_] != ')')
        fail(2, "'(' without ')'");
      ++pos_;
      return n;
    }
    size_t b = pos_;
    while (pos_ < s_.size() && nameChar(s_[pos_]))
      ++pos_;
    if (b == pos_)
      fail(1, std::string("unexpected '") + s_[pos_] + "'");
    std::string name = s_.substr(b, pos_ - b);
    if (name == "0" || name == "1") {
      int n = add(Op::konst);
      e_.nodes_[n].value = name == "1";
      return n;
    }
    int n = add(Op::var);
    e_.nodes_[n].name = name;
    if (std::find(e_.vars_.begin(), e_.vars_.end(), name) == e_.vars_.end())
      e_.vars_.push_back(name);
    return n;
  }

  BoolExpr &e_;
  const std::string &s_;
  size_t pos_ = 0;
};

BoolExpr BoolExpr::parse(const std::string &text) {
  BoolExpr e;
  e.text_ = text;
  Parser p(e);
  e.root_ = p.parseAll();
  return e;
}

bool BoolExpr::eval(const std::map<std::string, bool> &values) const {
  return evalNode(root_, values);
}

bool BoolExpr::evalNode(int n, const std::map<std::string, bool> &values) const {
  const Node &x = nodes_[n];
  switch (x.op) {
  case Op::var: {
    auto it = values.find(x.name);
    if (it == values.end())
      throw BoolExprError("EXPR-3 '" + text_ + "': no value for " + x.name);
    return it->second;
  }
  case Op::konst:
    return x.value;
  case Op::op_not:
    return !evalNode(x.a, values);
  case Op::op_and:
    return evalNode(x.a, values) && evalNode(x.b, values);
  case Op::op_or:
    return evalNode(x.a, values) || evalNode(x.b, values);
  case Op::op_xor:
    return evalNode(x.a, values) != evalNode(x.b, values);
  }
  return false;
}

PinLevel pinLevel(const BoolExpr &e) {
  if (e.variables().size() != 1)
    throw BoolExprError("EXPR-4 '" + e.text() + "': reads " +
                        std::to_string(e.variables().size()) + " pins, not one");
  PinLevel l;
  l.pin = e.variables()[0];
  bool atHigh = e.eval({{l.pin, true}}), atLow = e.eval({{l.pin, false}});
  if (atHigh == atLow)
    throw BoolExprError("EXPR-4 '" + e.text() + "': holds at both levels of " + l.pin);
  l.high = atHigh;
  return l;
}

} // namespace notch::liberty
