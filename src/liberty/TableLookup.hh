// Reads a value off a Liberty lookup table the way a static timer does:
// piecewise linear in each index between its two nearest breakpoints, the
// end segments extended outside the grid. Used to check a written table
// against direct runs at points it never saw.
#pragma once

#include "liberty/LibertyReader.hh"

namespace notch::liberty {

// One- or two-index table; x2 is ignored for one index. Throws on an empty
// table or an index with fewer than two breakpoints where it is needed.
double lookup(const LibertyTable &table, double x1, double x2 = 0.0);

} // namespace notch::liberty
