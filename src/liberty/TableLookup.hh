// Reads a value off a Liberty lookup table the way a static timer does:
// piecewise linear in each index between its two nearest breakpoints, the
// end segments extended outside the grid. Used to check a written table
// against direct runs at points it never saw.
//
// Axes are bound to the template's variables, not to their position: a
// template may list total_output_net_capacitance before
// input_net_transition, with the values laid out accordingly. axis() and
// the named lookup() read such a table exactly as the usual order;
// transposedTo() lays a table out in a given variable order for writing.
#pragma once

#include "liberty/LibertyReader.hh"

#include <map>
#include <string>
#include <vector>

namespace notch::liberty {

// One- or two-index table; x2 is ignored for one index. Throws on an empty
// table or an index with fewer than two breakpoints where it is needed.
// Positional: x1 is on index_1 whatever its variable; prefer the named
// lookup below for a table read from a file.
double lookup(const LibertyTable &table, double x1, double x2 = 0.0);

// Whether one of the table's indices holds `variable`.
bool hasAxis(const LibertyTable &table, const std::string &variable);

// Which index (0-based) holds `variable`. Throws LibertyError LIB-42 naming
// the table's file and line when the table has no such variable, LIB-45
// when its variables and indices do not pair up.
size_t axisPosition(const LibertyTable &table, const std::string &variable);

// The breakpoints of the index that holds `variable`; throws like
// axisPosition.
const std::vector<double> &axis(const LibertyTable &table,
                                const std::string &variable);

// Looks the table up at a point given by variable name, e.g.
//   lookup(t, {{"input_net_transition", s},
//              {"total_output_net_capacitance", c}})
// Same interpolation as the positional lookup, whatever the order of the
// template's variables. Throws LibertyError naming file and line: LIB-42
// for a name the table has no variable of, LIB-43 when the point gives no
// value for one of the table's variables, LIB-45 for a table without
// variables or with more than two.
double lookup(const LibertyTable &table,
              const std::map<std::string, double> &at);

// The same table laid out in `variables` order: indices and values moved
// so that every named lookup reads the same, `variables` now naming index_1
// .., values row-major in the new order. The table's own order gives an
// identical copy. Throws LibertyError LIB-44 naming file and line when
// `variables` is not an ordering of the table's variables, LIB-45 when the
// table's variables, indices and values do not agree.
LibertyTable transposedTo(const LibertyTable &table,
                          const std::vector<std::string> &variables);

// transposedTo(table, tmpl.variables), the result naming tmpl as its
// template: a table ready to be written under a shipped template. (Not an
// overload of transposedTo: a braced list of names would also brace-
// initialize a TableTemplate.)
LibertyTable transposedToTemplate(const LibertyTable &table,
                                  const TableTemplate &tmpl);

// The sharpest (least) input_transition_time of the `pins`' internal_power
// tables in `cell` (library units); NaN when none has one. The power, pin
// capacitance and leakage benches drive with it.
double sharpestPowerTransition(const LibertyCell &cell, const std::vector<std::string> &pins);

// The table in the order of `preferred` (those of its variables that are
// named there, in that order, then any others in its own order): how NOTCH
// holds a shipped grid whatever its template's order (clock-to-Q:
// input_net_transition, total_output_net_capacitance; constraints:
// related_pin_transition, constrained_pin_transition). A table built in
// code, without variables, is returned as it is.
LibertyTable inOrder(const LibertyTable &table, const std::vector<std::string> &preferred);

} // namespace notch::liberty
