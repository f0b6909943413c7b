// The committed gate specs expanded on the sample the tests hold them to:
// dfxtp_1 at tt_025C_1v80, both views, CI's first constraint grid point.
#pragma once

#include "gate/Spec.hh"

#include <string>
#include <vector>

namespace notch::gate::test {

inline Sample repoSample() {
  Sample s;
  s.cells = {"dfxtp_1"};
  s.corners = {"tt_025C_1v80"};
  s.kinds = {"plain", "extracted"};
  s.out = "OUT";
  s.grid = "first";
  return s;
}

// spec/<file> of the source tree, expanded on repoSample().
inline std::vector<Gate> repoGates(const std::string &file = "gates.tsv") {
  return expand(readSpec(std::string(NOTCH_SOURCE_DIR) + "/spec/" + file), repoSample());
}

} // namespace notch::gate::test
