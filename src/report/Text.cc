#include "report/Text.hh"

#include <cctype>

namespace notch::report {

std::string lowerCase(std::string s) {
  for (auto &c : s)
    c = (char)std::tolower((unsigned char)c);
  return s;
}

} // namespace notch::report
