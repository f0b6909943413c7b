#include "NetlistFault.hh"

#include "report/Text.hh"

#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace notch::fault {

namespace {
// "l=150000u" -> "l=300000u", "l=0.15" -> "l=0.3": the number doubled, the
// scale suffix kept.
bool doubleLength(std::string &word) {
  if (report::lowerCase(word.substr(0, 2)) != "l=")
    return false;
  std::string v = word.substr(2);
  size_t used = 0;
  double x = 0;
  try {
    x = std::stod(v, &used);
  } catch (const std::exception &) {
    return false;
  }
  char b[64];
  std::snprintf(b, sizeof b, "%.12g", 2 * x);
  word = word.substr(0, 2) + b + v.substr(used);
  return true;
}
} // namespace

std::string doubleFeedbackLength(chr::Subckt &dut, const std::string &m1) {
  std::istringstream in(dut.text);
  std::ostringstream out;
  std::string line, found;
  int n = 0, hits = 0;
  auto where = [&] {
    return dut.file + " line " + std::to_string(dut.line) + " (subckt " + dut.name + ")";
  };
  while (std::getline(in, line)) {
    ++n;
    std::istringstream ls(line);
    std::vector<std::string> w;
    for (std::string s; ls >> s;)
      w.push_back(s);
    // Xname drain gate source bulk model params...
    bool device = w.size() >= 6 && (w[0][0] == 'X' || w[0][0] == 'x' || w[0][0] == 'M' ||
                                    w[0][0] == 'm');
    if (device && w[2] == m1 && report::lowerCase(w[5]).find("pfet") != std::string::npos &&
        (report::lowerCase(w[1]) == "vpwr" || report::lowerCase(w[3]) == "vpwr")) {
      ++hits;
      found = w[0];
      bool changed = false;
      for (size_t k = 6; k < w.size(); ++k)
        changed = doubleLength(w[k]) || changed;
      if (!changed)
        throw std::runtime_error("FAULT-1 " + where() + ": device " + w[0] +
                                 " has no readable l=");
      line.clear();
      for (size_t k = 0; k < w.size(); ++k)
        line += (k ? " " : "") + w[k];
    }
    out << line << '\n';
  }
  if (hits != 1)
    throw std::runtime_error("FAULT-2 " + where() + ": " + std::to_string(hits) +
                             " p-channel devices with gate " + m1 +
                             " and a channel to VPWR; the fault needs exactly one");
  dut.text = out.str();
  return found;
}

} // namespace notch::fault
