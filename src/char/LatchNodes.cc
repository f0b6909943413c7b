#include "char/LatchNodes.hh"

#include "report/Text.hh"

#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace notch::chr {

namespace {

using Nets = std::set<std::string>;

// The plan's pins, as the netlist's nets (lower case).
struct Ports {
  std::string power, ground, data;
  Nets clocks;
  explicit Ports(const LatchPorts &p)
      : power(report::lowerCase(p.power)), ground(report::lowerCase(p.ground)),
        data(report::lowerCase(p.data)) {
    for (auto &c : p.clocks)
      clocks.insert(report::lowerCase(c));
  }
  bool isRail(const std::string &net) const { return net == power || net == ground; }
};

// A transistor of the subckt, names in lower case.
struct Mos {
  std::string name, drain, gate, source;
  bool p = false; // p-channel
};

// The subckt's text with every `+` line joined to the line before.
std::vector<std::string> logicalLines(const std::string &text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    size_t at = line.find_first_not_of(" \t");
    if (at != std::string::npos && line[at] == '+' && !out.empty())
      out.back() += " " + line.substr(at + 1);
    else
      out.push_back(line);
  }
  return out;
}

// `Xname d g s b model ...` (or M...) whose model is a pfet or an nfet.
bool parseMos(const std::string &line, Mos &m) {
  std::istringstream ls(report::lowerCase(line));
  std::vector<std::string> w;
  for (std::string s; ls >> s;)
    w.push_back(s);
  if (w.size() < 6 || (w[0][0] != 'x' && w[0][0] != 'm'))
    return false;
  for (size_t k = 1; k < 6; ++k)
    if (w[k].find('=') != std::string::npos)
      return false;
  m.p = w[5].find("pfet") != std::string::npos;
  if (!m.p && w[5].find("nfet") == std::string::npos)
    return false;
  m.name = w[0];
  m.drain = w[1];
  m.gate = w[2];
  m.source = w[3];
  return true;
}

std::vector<Mos> transistors(const Subckt &dut) {
  std::vector<Mos> out;
  Mos m;
  for (auto &line : logicalLines(dut.text))
    if (parseMos(line, m))
      out.push_back(m);
  return out;
}

// The channel terminal across from `net`; "" when `net` is not on the channel.
std::string across(const Mos &m, const std::string &net) {
  return m.drain == net ? m.source : m.source == net ? m.drain : std::string();
}

bool joins(const Mos &m, const std::string &a, const std::string &b) {
  return !a.empty() && across(m, a) == b;
}

// A pfet with gate `in` from the power rail to `out` and an nfet with gate
// `in` from the ground rail to `out`.
bool staticInverter(const std::vector<Mos> &devs, const Ports &ports, const std::string &in,
                    const std::string &out) {
  bool up = false, down = false;
  for (auto &m : devs)
    if (m.gate == in) {
      up = up || (m.p && joins(m, ports.power, out));
      down = down || (!m.p && joins(m, ports.ground, out));
    }
  return up && down;
}

// The clock ports and, repeatedly, the outputs of static inverters they drive.
Nets clockNets(const Subckt &dut, const std::vector<Mos> &devs, const Ports &ports) {
  Nets clocks;
  for (auto &p : dut.ports)
    if (ports.clocks.count(report::lowerCase(p)))
      clocks.insert(report::lowerCase(p));
  for (size_t before = 0; before != clocks.size();) {
    before = clocks.size();
    for (auto &m : devs) {
      std::string out = m.p ? across(m, ports.power) : std::string();
      if (clocks.count(m.gate) && !out.empty() && staticInverter(devs, ports, m.gate, out))
        clocks.insert(out);
    }
  }
  return clocks;
}

// Whether a device with gate M1 and the rail's channel type joins `rail` to
// M0, directly or in series with one clocked device on either side.
bool feedback(const std::vector<Mos> &devs, const Ports &ports, const Nets &clocks,
              const std::string &m0, const std::string &m1, const std::string &rail) {
  const bool p = rail == ports.power;
  // A clocked device from `a` to the series node `x` (neither a rail nor M1).
  auto clockedJoin = [&](const std::string &a, const std::string &x) {
    for (auto &c : devs)
      if (clocks.count(c.gate) && !ports.isRail(x) && x != m1 && joins(c, a, x))
        return true;
    return false;
  };
  for (auto &m : devs) {
    if (m.gate != m1 || m.p != p)
      continue;
    std::string fromRail = across(m, rail), fromM0 = across(m, m0);
    if (fromRail == m0 || (!fromRail.empty() && clockedJoin(m0, fromRail)) ||
        (!fromM0.empty() && clockedJoin(rail, fromM0)))
      return true;
  }
  return false;
}

// The data port and what it reaches before a clocked device (LatchNodes.hh).
Nets dataCone(const std::vector<Mos> &devs, const Ports &ports, const Nets &clocks) {
  Nets cone = {ports.data};
  for (size_t before = 0; before != cone.size();) {
    before = cone.size();
    for (auto &m : devs) {
      bool touched = cone.count(m.gate) || cone.count(m.drain) || cone.count(m.source);
      if (clocks.count(m.gate) || !touched)
        continue;
      for (auto &t : {m.drain, m.source})
        if (!ports.isRail(t))
          cone.insert(t);
    }
  }
  return cone;
}

bool dataEntersAt(const std::vector<Mos> &devs, const Ports &ports, const Nets &clocks,
                  const std::string &m0) {
  Nets cone = dataCone(devs, ports, clocks);
  if (cone.count(m0))
    return false;
  for (auto &m : devs)
    if (clocks.count(m.gate) && cone.count(across(m, m0)))
      return true;
  return false;
}

bool hasNet(const Subckt &dut, const std::vector<Mos> &devs, const std::string &net) {
  for (auto &p : dut.ports)
    if (report::lowerCase(p) == net)
      return true;
  for (auto &m : devs)
    if (m.drain == net || m.gate == net || m.source == net)
      return true;
  return false;
}

// The row's fields, tab-separated, a trailing carriage return dropped.
std::vector<std::string> fields(std::string line) {
  if (!line.empty() && line.back() == '\r')
    line.pop_back();
  std::vector<std::string> f;
  std::istringstream ls(line);
  for (std::string s; std::getline(ls, s, '\t');)
    f.push_back(s);
  return f;
}

bool blank(const std::string &line) {
  size_t at = line.find_first_not_of(" \t\r");
  return at == std::string::npos || line[at] == '#' || line.rfind("cell\t", 0) == 0;
}

// The cell's one row; its format (and every other row's) checked.
LatchNodes findRow(const std::string &table, const std::string &cell) {
  std::ifstream in(table);
  if (!in)
    throw std::runtime_error("LATCH-1 cannot read " + table);
  LatchNodes row;
  int n = 0;
  for (std::string line; std::getline(in, line);) {
    ++n;
    if (blank(line))
      continue;
    auto f = fields(line);
    if (f.size() != 3 || f[0].empty() || f[1].empty() || f[2].empty() ||
        line.find(' ') != std::string::npos)
      throw std::runtime_error("LATCH-2 " + table + " line " + std::to_string(n) +
                               ": cell, m0, m1 expected, tab-separated");
    if (report::lowerCase(f[0]) != report::lowerCase(cell))
      continue;
    if (row.line)
      throw std::runtime_error("LATCH-3 " + table + " line " + std::to_string(n) +
                               ": a second row for " + cell + " (the first on line " +
                               std::to_string(row.line) + ")");
    row = {f[1], f[2], n};
  }
  if (!row.line)
    throw std::runtime_error("LATCH-8 " + table + ": no row for " + cell);
  return row;
}

// The first check the row fails ("" when it passes), as "LATCH-<n> <why>".
std::string topologyFault(const Subckt &dut, const LatchNodes &row, const Ports &ports) {
  const auto devs = transistors(dut);
  const std::string m0 = report::lowerCase(row.m0), m1 = report::lowerCase(row.m1);
  for (auto &net : {row.m0, row.m1})
    if (!hasNet(dut, devs, report::lowerCase(net)))
      return "LATCH-4 no net " + net;
  if (!staticInverter(devs, ports, m0, m1))
    return "LATCH-5 M1 " + row.m1 + " is not the output of a static inverter whose input is M0 " +
           row.m0 + " (a pfet from " + ports.power + " and an nfet from " + ports.ground +
           ", gates on M0)";
  const Nets clocks = clockNets(dut, devs, ports);
  for (const std::string &rail : {ports.power, ports.ground})
    if (!feedback(devs, ports, clocks, m0, m1, rail)) {
      bool up = rail == ports.power;
      return std::string("LATCH-6 no ") + (up ? "pull-up" : "pull-down") + " from M1 " +
             row.m1 + " back to M0 " + row.m0 + " (a " + (up ? "pfet" : "nfet") +
             " with gate M1 whose channel joins " + rail +
             " to M0, at most one clocked device in series)";
    }
  if (!dataEntersAt(devs, ports, clocks, m0))
    return "LATCH-7 M0 " + row.m0 + " is not the node the data pin " + ports.data +
           " enters through a clocked device";
  return "";
}

} // namespace

LatchPorts latchPorts(const plan::CellPlan &p) {
  LatchPorts ports{p.named(plan::Role::power), p.named(plan::Role::ground),
                   p.named(plan::Role::data), {}};
  for (auto &pin : p.pins)
    if (pin.role == plan::Role::clock || pin.role == plan::Role::enable)
      ports.clocks.push_back(pin.name);
  return ports;
}

LatchNodes readLatchNodes(const std::string &table, const Subckt &dut, const LatchPorts &ports) {
  LatchNodes row = findRow(table, dut.name);
  std::string fault = topologyFault(dut, row, Ports(ports));
  if (fault.empty())
    return row;
  size_t sp = fault.find(' ');
  throw std::runtime_error(fault.substr(0, sp) + " " + table + " line " +
                           std::to_string(row.line) + ": " + fault.substr(sp + 1) +
                           " in subckt " + dut.name + " (" + dut.file + " line " +
                           std::to_string(dut.line) + ")");
}

} // namespace notch::chr
