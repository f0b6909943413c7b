// Clock-to-Q NLDM: cell_rise, cell_fall, rise_transition, fall_transition
// on the shipped arc's grid (index_1 CLK transition, index_2 load).
// The written tables are then checked against direct runs at points they
// never saw: the geometric midpoint of every grid cell, read off the file as
// written, as a static timer reads it (liberty::lookup), tolerance
// max(5 %, 2 ps).
#pragma once

#include "char/Context.hh"
#include "liberty/LibertyReader.hh"

#include <map>
#include <string>
#include <vector>

namespace notch::chr {

// One direct run at an off-grid point against the table's value there.
struct NldmHeldOut {
  std::string table;  // cell_rise, rise_transition, ...
  double slew = 0;    // library units (index_1)
  double load = 0;    // library units (index_2)
  double direct = 0;  // library time units, the run at that point
  double model = 0;   // library time units, read off the written table
                      // (readHeldOutModel, after the Liberty file is written)
  double tolerance = 0; // max(relTol * |direct|, absTol), library units
  double ratio() const;  // |model - direct| / tolerance
};

struct NldmHeldOutOptions {
  double relTol = 0.05;
  double absTol = 2e-12; // s
};

struct NldmResult {
  // keyed by Liberty table name, values in library time units
  std::map<std::string, liberty::LibertyTable> tables;
  std::vector<std::string> errors; // one per failed point, naming it
  std::vector<NldmHeldOut> heldOut;
  spice::RunStats stats;
};

NldmResult characterizeClockToQ(const CellContext &ctx,
                                const liberty::TimingArc &shippedArc,
                                const NldmHeldOutOptions &heldOut = {});

// Fills each point's `model` from the Liberty file as written and read back
// (so the check covers the writer and its units too); errors name the table.
std::vector<std::string> readHeldOutModel(const liberty::LibertyCell &written,
                                          std::vector<NldmHeldOut> &heldOut);

// Geometric midpoints of consecutive breakpoints (the held-out axis).
std::vector<double> midpoints(const std::vector<double> &index);

// Held-out table, one row per point (header first).
std::string heldOutHeader();
std::string heldOutRows(const CellContext &ctx, const std::vector<NldmHeldOut> &h);

// The shipped rising_edge arc of pin Q related to CLK (grid source).
const liberty::TimingArc &clockToQArc(const liberty::LibertyCell &cell,
                                      const std::string &outPin = "Q");

} // namespace notch::chr
