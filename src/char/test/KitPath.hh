// A file of the kit the tests read in place: $PDK_ROOT/$PDK/<rel>
// (defaults /opt/pdk and sky130A, as scripts/setup.sh).
#pragma once

#include <cstdlib>
#include <string>

namespace notch::test {

inline std::string kitPath(const std::string &rel) {
  const char *r = std::getenv("PDK_ROOT"), *p = std::getenv("PDK");
  return std::string(r ? r : "/opt/pdk") + "/" + (p ? p : "sky130A") + "/" + rel;
}

} // namespace notch::test
