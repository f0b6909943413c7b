// The spec a written Liberty file reads, against the shipped one: the
// library header (units, thresholds, slew derate, operating conditions,
// voltage_map, nom_*, delay model, default_max_transition) and the design-
// rule limits (max_transition, max_capacitance) of every written cell's
// pins. NOTCH copies all of them from the shipped library; this is the check
// that it did, value by value, each mismatch naming both files and lines.
//
// Numbers agree when |written - shipped| <= max(kSpecRelTol |shipped|,
// kSpecAbsTol): the writer prints library-unit numbers with %.10f
// (liberty::libNumber), rounding by at most 5e-11, and copies header text
// verbatim; the relative part covers the same number in another spelling.
// Unit scales (SI per library unit, "1ns" -> 1e-9) are held to the
// relative part alone. Strings (delay model, default conditions) must be
// equal.
#pragma once

#include "liberty/LibertyReader.hh"

#include <string>
#include <vector>

namespace notch::check {

constexpr double kSpecRelTol = 1e-9;
constexpr double kSpecAbsTol = 1e-10; // library units

// One compared value of a Liberty file, as read back.
struct SpecValue {
  std::string key;        // "time_unit", "voltage_map(VPWR)",
                          // "cell(X).pin(Q).max_capacitance", ...
  bool present = false;   // the attribute is in the file
  bool numeric = false;
  double number = 0;      // library units; SI per library unit for a *_unit
  double floor = kSpecAbsTol; // the tolerance's absolute part (0 for unit scales)
  double perText = 1;     // number = (the number `text` spells) * perText
  std::string text;       // the value's source text (a unit's multiplier)
  std::string spelled;    // the whole value as written ("1ns"), as reported
  std::string file;
  int line = 0;           // the attribute's line (the owning group's if absent)
  double tolerance() const; // max(kSpecRelTol |number|, floor)
};

struct Mismatch {
  std::string attribute, written, shipped;
  std::string where; // "<written file> line N; <shipped file> line M"
};

// The header values of a library, in a fixed order.
std::vector<SpecValue> headerValues(const liberty::LibertyLibrary &lib);
// The pin limits of one cell of a library.
std::vector<SpecValue> pinLimitValues(const liberty::LibertyLibrary &lib,
                                      const liberty::LibertyCell &cell);

// Every key of either list whose values differ (absent on one side counts);
// the files name the side a key is missing from.
std::vector<Mismatch> compareValues(const std::vector<SpecValue> &written,
                                    const std::vector<SpecValue> &shipped,
                                    const std::string &writtenFile,
                                    const std::string &shippedFile);

// Header, then the pin limits of every written cell (only `cell` when it is
// not empty) against the shipped cell of the same name.
std::vector<Mismatch> compareLibraries(const liberty::LibertyLibrary &written,
                                       const liberty::LibertyLibrary &shipped,
                                       const std::string &cell = "");

// attribute, written, shipped, where: a header line, then one row each.
std::string mismatchTsv(const std::vector<Mismatch> &m);

} // namespace notch::check
