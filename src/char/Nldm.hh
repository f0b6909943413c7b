// Clock-to-Q NLDM: cell_rise, cell_fall, rise_transition, fall_transition
// on the shipped arc's grid (index_1 CLK transition, index_2 load).
#pragma once

#include "char/Context.hh"
#include "liberty/LibertyReader.hh"

#include <map>
#include <string>
#include <vector>

namespace notch::chr {

struct NldmResult {
  // keyed by Liberty table name, values in library time units
  std::map<std::string, liberty::LibertyTable> tables;
  std::vector<std::string> errors; // one per failed point, naming it
  spice::RunStats stats;
};

NldmResult characterizeClockToQ(const CellContext &ctx,
                                const liberty::TimingArc &shippedArc);

// The shipped rising_edge arc of pin Q related to CLK (grid source).
const liberty::TimingArc &clockToQArc(const liberty::LibertyCell &cell,
                                      const std::string &outPin = "Q");

} // namespace notch::chr
