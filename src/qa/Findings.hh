// Findings against the shipped Liberty: one row per compared point with
// cell, pin, corner, measured, shipped and an action. Relative errors are
// taken against max(|shipped|, floor), the floor per class being the
// mission's own figures (2 ps for times, 1 fJ for energies): a shipped value
// near zero (a hold of 1 ps, a D-pin energy of -0.24 fJ) measures noise, not
// the model; the row says when the floor applied.
#pragma once

#include "liberty/LibertyReader.hh"
#include "qa/Deviation.hh"

#include <string>
#include <vector>

namespace notch::qa {

// The relative-error floors of each class, in SI units (mission figures).
struct ClassFloors {
  double time = 2e-12;   // s: delay, transition, constraint
  double energy = 1e-15; // J: power
};

// Error class of a Liberty table name: "delay" (cell_rise, cell_fall),
// "transition", "constraint", "power", "leakage" (leakage_power: a state's,
// not an edge's); "" for anything else.
std::string errorClass(const std::string &table);

struct Finding {
  std::string cell, pin, corner, kind; // kind: plain / extracted
  std::string arc;                     // e.g. "CLK->Q rising_edge", "setup_rising"
  std::string table;                   // cell_rise, rise_constraint, rise_power ...
  std::string point;                   // "(i,j)" or "-"
  double measured = 0, shipped = 0;    // library units
  bool hasShipped = true;
  std::string unit;                    // the library's unit, "ns", "pJ", ...
  double floor = 0;                    // library units, see the header
  std::string action;
  double relError() const;   // (measured - shipped) / max(|shipped|, floor)
  bool floorApplied() const; // |shipped| < floor
};

struct CompareBounds {
  double review = 0.25; // |relative error| above which a point is flagged
  double floor = 0.0;   // library units, the class floor of relError()
};

// Point by point; grids must be equal, else one finding saying so.
std::vector<Finding> compareTables(const Finding &proto,
                                   const liberty::LibertyTable &measured,
                                   const liberty::LibertyTable *shipped,
                                   const CompareBounds &bounds);

void writeFindings(const std::string &path, const std::vector<Finding> &rows);
std::vector<Finding> readFindings(const std::string &path);

// Deviations (in %) of the findings of one class that have a shipped value.
std::vector<Deviation> classDeviations(const std::vector<Finding> &rows,
                                       const std::string &cls);

} // namespace notch::qa
