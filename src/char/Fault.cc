#include "char/Fault.hh"
#include "report/Text.hh"

#include <cctype>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace notch::chr {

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

std::string doubleFeedbackLength(Subckt &dut, const std::string &m1) {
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

namespace {
// "when-swap:D" -> {"when-swap", "D"}
std::pair<std::string, std::string> splitFault(const std::string &spec) {
  auto c = spec.find(':');
  if (c == std::string::npos)
    return {spec, ""};
  return {spec.substr(0, c), spec.substr(c + 1)};
}

int scaleSetup(CellModel &m, double k) {
  int n = 0;
  for (auto &arc : m.constraints.arcs)
    if (arc.timing_type.rfind("setup_", 0) == 0)
      for (auto &[name, t] : arc.tables) {
        for (double &v : t.values)
          v *= k;
        ++n;
      }
  return n;
}

int swapWhen(CellModel &m, const std::string &pin) {
  std::vector<PowerArc *> arcs;
  for (auto &a : m.power.arcs)
    if (a.pin == pin)
      arcs.push_back(&a);
  if (arcs.size() != 2)
    return 0;
  std::swap(arcs[0]->when, arcs[1]->when);
  return 1;
}

int swapRiseFall(CellModel &m, const std::string &pin) {
  int n = 0;
  for (auto &a : m.power.arcs)
    if (a.pin == pin && a.tables.count("rise_power") && a.tables.count("fall_power")) {
      std::swap(a.tables.at("rise_power").values, a.tables.at("fall_power").values);
      ++n;
    }
  return n;
}
} // namespace

bool isWriteFault(const std::string &spec) {
  auto [kind, pin] = splitFault(spec);
  if (kind == "cap-double" || kind == "setup-low")
    return pin.empty();
  return (kind == "when-swap" || kind == "power-swap") && !pin.empty();
}

void plantWriteFault(CellModel &model, const std::string &spec) {
  if (spec.empty())
    return;
  auto [kind, pin] = splitFault(spec);
  int touched = 0;
  if (kind == "cap-double")
    for (auto &[p, c] : model.power.pinCaps) {
      c.rise *= 2;
      c.fall *= 2;
      ++touched;
    }
  else if (kind == "setup-low")
    touched = scaleSetup(model, 0.8);
  else if (kind == "when-swap")
    touched = swapWhen(model, pin);
  else if (kind == "power-swap")
    touched = swapRiseFall(model, pin);
  else
    throw std::runtime_error("FAULT-4 unknown write fault '" + spec + "'");
  if (touched == 0)
    throw std::runtime_error("FAULT-3 write fault '" + spec + "' finds nothing to change in " +
                             model.cell + " " + model.kind);
  std::cerr << "notch: planted fault: " << model.cell << " " << model.kind << " written with "
            << spec << " (" << touched << " item(s))\n";
}

} // namespace notch::chr
