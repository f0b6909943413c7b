// Findings against the shipped Liberty: one row per compared point with
// cell, pin, corner, measured, shipped and an action.
#pragma once

#include "liberty/LibertyReader.hh"

#include <string>
#include <vector>

namespace notch::qa {

struct Finding {
  std::string cell, pin, corner, kind; // kind: plain / extracted
  std::string arc;                     // e.g. "CLK->Q rising_edge", "setup_rising"
  std::string table;                   // cell_rise, rise_constraint, rise_power ...
  std::string point;                   // "(i,j)" or "-"
  double measured = 0, shipped = 0;    // library units
  bool hasShipped = true;
  std::string unit;                    // "ns", "pJ", ...
  std::string action;
  double relError() const; // (measured - shipped) / |shipped|
};

struct CompareBounds {
  double review = 0.25; // |relative error| above which a point is flagged
  // Absolute floor below which a difference is not worth a review, in
  // library units (constraints near 0 make relative errors meaningless).
  double floor = 0.0;
};

// Point by point; grids must be equal, else one finding saying so.
std::vector<Finding> compareTables(const Finding &proto,
                                   const liberty::LibertyTable &measured,
                                   const liberty::LibertyTable *shipped,
                                   const CompareBounds &bounds);

void writeFindings(const std::string &path, const std::vector<Finding> &rows);
std::vector<Finding> readFindings(const std::string &path);

double median(std::vector<double> v);

} // namespace notch::qa
