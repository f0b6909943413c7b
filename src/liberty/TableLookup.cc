#include "liberty/TableLookup.hh"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace notch::liberty {

// Error ids raised on reading a table by variable name (LIB-40 and LIB-41
// are the positional lookup's).
enum TableLookupErrorId {
  kLibErrNoVariable = 42,   // the table has no such variable
  kLibErrPointMissing = 43, // a lookup point lacks one of the variables
  kLibErrOrder = 44,        // an order that is not the table's variables
  kLibErrShape = 45,        // variables, indices and values disagree
};

namespace {
// Left breakpoint of the segment that holds x (end segments extended) and
// x's fraction along it.
size_t segment(const std::vector<double> &ix, double x, double &frac) {
  if (ix.size() < 2)
    throw std::runtime_error("LIB-40 table index has fewer than two breakpoints");
  size_t k = std::upper_bound(ix.begin(), ix.end(), x) - ix.begin();
  k = std::clamp<size_t>(k, 1, ix.size() - 1) - 1;
  frac = (x - ix[k]) / (ix[k + 1] - ix[k]);
  return k;
}

[[noreturn]] void fail(const LibertyTable &t, int id, const std::string &m) {
  throw LibertyError(id, t.file, t.line, m);
}

// "a, b" for messages.
std::string joined(const std::vector<std::string> &names) {
  std::string s;
  for (const auto &n : names)
    s += (s.empty() ? "" : ", ") + n;
  return s.empty() ? "none" : s;
}

// Throws unless every index has exactly one variable.
void checkVariables(const LibertyTable &t) {
  if (t.variables.empty())
    fail(t, kLibErrShape, "table '" + t.template_name + "' has no variables");
  if (t.variables.size() != t.indices.size())
    fail(t, kLibErrShape,
         "table names " + std::to_string(t.variables.size()) +
             " variables for " + std::to_string(t.indices.size()) +
             " indices");
}

// Throws unless the values fill the grid the indices span.
void checkValues(const LibertyTable &t) {
  size_t expect = 1;
  for (const auto &ix : t.indices)
    expect *= ix.size();
  if (t.values.size() != expect)
    fail(t, kLibErrShape,
         "table has " + std::to_string(t.values.size()) +
             " values but its indices need " + std::to_string(expect));
}

// For each position of `order`, the table's position of that variable.
std::vector<size_t> permutation(const LibertyTable &t,
                                const std::vector<std::string> &order) {
  std::vector<size_t> from;
  for (const auto &v : order) {
    if (!hasAxis(t, v))
      break;
    size_t k = axisPosition(t, v);
    if (std::find(from.begin(), from.end(), k) != from.end())
      break; // named twice
    from.push_back(k);
  }
  if (from.size() != order.size() || order.size() != t.variables.size())
    fail(t, kLibErrOrder,
         "order (" + joined(order) + ") is not an ordering of the table's "
         "variables (" + joined(t.variables) + ")");
  return from;
}

// Row-major strides of the grid the indices span (the last index fastest).
std::vector<size_t> strides(const std::vector<std::vector<double>> &indices) {
  std::vector<size_t> s(indices.size(), 1);
  for (size_t k = indices.size(); k-- > 1;)
    s[k - 1] = s[k] * indices[k].size();
  return s;
}
} // namespace

double lookup(const LibertyTable &t, double x1, double x2) {
  if (t.values.empty() || t.indices.empty())
    throw std::runtime_error("LIB-41 table at line " + std::to_string(t.line) +
                             " has no values or no index");
  double f1 = 0;
  size_t i = segment(t.indices[0], x1, f1);
  if (t.indices.size() < 2)
    return t.at(i) + f1 * (t.at(i + 1) - t.at(i));
  double f2 = 0;
  size_t j = segment(t.indices[1], x2, f2);
  double lo = t.at(i, j) + f2 * (t.at(i, j + 1) - t.at(i, j));
  double hi = t.at(i + 1, j) + f2 * (t.at(i + 1, j + 1) - t.at(i + 1, j));
  return lo + f1 * (hi - lo);
}

bool hasAxis(const LibertyTable &t, const std::string &variable) {
  return std::find(t.variables.begin(), t.variables.end(), variable) !=
         t.variables.end();
}

size_t axisPosition(const LibertyTable &t, const std::string &variable) {
  auto it = std::find(t.variables.begin(), t.variables.end(), variable);
  if (it == t.variables.end())
    fail(t, kLibErrNoVariable,
         "table '" + t.template_name + "' has no variable '" + variable +
             "' (its variables: " + joined(t.variables) + ")");
  checkVariables(t);
  return static_cast<size_t>(it - t.variables.begin());
}

const std::vector<double> &axis(const LibertyTable &t,
                                const std::string &variable) {
  return t.indices[axisPosition(t, variable)];
}

double lookup(const LibertyTable &t, const std::map<std::string, double> &at) {
  checkVariables(t);
  if (t.variables.size() > 2)
    fail(t, kLibErrShape, "lookup reads one or two variables, the table has " +
                              std::to_string(t.variables.size()));
  for (const auto &kv : at)
    axisPosition(t, kv.first);
  double x[2] = {0, 0};
  for (size_t k = 0; k < t.variables.size(); k++) {
    auto it = at.find(t.variables[k]);
    if (it == at.end())
      fail(t, kLibErrPointMissing,
           "lookup point gives no value for '" + t.variables[k] + "'");
    x[k] = it->second;
  }
  return lookup(t, x[0], x[1]);
}

LibertyTable transposedTo(const LibertyTable &t,
                          const std::vector<std::string> &variables) {
  checkVariables(t);
  checkValues(t);
  const std::vector<size_t> from = permutation(t, variables);
  const std::vector<size_t> step = strides(t.indices);
  LibertyTable out = t;
  out.variables = variables;
  for (size_t k = 0; k < from.size(); k++)
    out.indices[k] = t.indices[from[k]];
  for (size_t flat = 0; flat < out.values.size(); flat++) {
    size_t rest = flat, src = 0;
    for (size_t k = from.size(); k-- > 0;) {
      src += (rest % out.indices[k].size()) * step[from[k]];
      rest /= out.indices[k].size();
    }
    out.values[flat] = t.values[src];
  }
  return out;
}

LibertyTable transposedToTemplate(const LibertyTable &t,
                                  const TableTemplate &tmpl) {
  LibertyTable out = transposedTo(t, tmpl.variables);
  out.template_name = tmpl.name;
  return out;
}

double sharpestPowerTransition(const LibertyCell &cell, const std::vector<std::string> &pins) {
  double fastest = std::numeric_limits<double>::quiet_NaN();
  for (auto &name : pins)
    if (const LibertyPin *p = cell.pin(name))
      for (auto &ip : p->internal_power)
        for (auto &[table, t] : ip.tables) {
          if (t.indices.empty() || t.indices[0].empty())
            continue;
          double s = t.variables.empty() ? t.indices[0].front()
                                         : axis(t, "input_transition_time").front();
          fastest = std::isnan(fastest) ? s : std::min(fastest, s);
        }
  return fastest;
}

LibertyTable inOrder(const LibertyTable &table, const std::vector<std::string> &preferred) {
  if (table.variables.empty())
    return table;
  std::vector<std::string> order;
  for (auto &v : preferred)
    if (hasAxis(table, v))
      order.push_back(v);
  for (auto &v : table.variables)
    if (std::find(order.begin(), order.end(), v) == order.end())
      order.push_back(v);
  return transposedTo(table, order);
}

} // namespace notch::liberty
