// Rows of the independent checks: a value NOTCH wrote (read back from the
// written Liberty file) or a quantity it claims, against an independent run,
// with the tolerance the mission sets for that class:
//     ratio = |value - reference| / tolerance
// A gate takes the worst (max) ratio of a class, or the smallest (min) where
// two things must differ by more than the tolerance (gate/Source.hh `check`).
// A point whose run failed keeps its row with a NaN reference: nothing is
// dropped on the way to a gate, and NaN fails it.
#pragma once

#include "qa/Deviation.hh"

#include <limits>
#include <string>
#include <vector>

namespace notch::check {

struct CheckRow {
  std::string cls;              // the class a gate selects, e.g. "pin_cap"
  std::string pin, arc, table;  // where: pin, arc (timing_type, when ...), table
  std::string point = "-";      // index point, "(i,j)" or a slew
  double value = std::numeric_limits<double>::quiet_NaN();     // written
  double reference = std::numeric_limits<double>::quiet_NaN(); // independent run
  double tolerance = std::numeric_limits<double>::quiet_NaN(); // > 0, same unit
  std::string unit;             // the unit of value, reference and tolerance
  std::string note;             // what was run, in a few words
  double ratio() const;         // |value - reference| / tolerance
  qa::Deviation deviation() const { return {value, reference, tolerance}; }
};

// The check table of one cell, corner and kind: cell, corner, netlist, then
// the row's fields; numbers at fixed precision, NaN as nan.
std::string checkHeader();
std::string checkRowsText(const std::string &cell, const std::string &corner,
                          const std::string &kind, const std::vector<CheckRow> &rows);

// Reads a check table back; errors name the file and line (CHECK-1).
std::vector<CheckRow> readCheckRows(const std::string &path);

} // namespace notch::check
