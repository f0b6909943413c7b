#include "qa/Gaps.hh"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace notch::qa {

static std::vector<std::string> splitTabs(const std::string &line) {
  std::vector<std::string> c;
  std::stringstream ss(line);
  std::string cell;
  while (std::getline(ss, cell, '\t'))
    c.push_back(cell);
  return c;
}

std::vector<GapRow> readGaps(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error("GAPS-1 cannot read " + path);
  std::vector<GapRow> rows;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (n == 1) {
      if (line != "id\tfigure\ttarget\tmeasured\tsince")
        throw std::runtime_error("GAPS-2 " + path +
                                 " line 1: header must be id, figure, target, measured, since");
      continue;
    }
    if (line.empty())
      continue;
    auto c = splitTabs(line);
    if (c.size() != 5)
      throw std::runtime_error("GAPS-3 " + path + " line " + std::to_string(n) +
                               ": 5 tab-separated columns expected, found " +
                               std::to_string(c.size()));
    rows.push_back({c[0], c[1], c[2], c[3], c[4], n});
  }
  return rows;
}

bool Check::passes() const {
  if (!std::isfinite(measured))
    return false;
  if (op == "<=") return measured <= bound;
  if (op == ">=") return measured >= bound;
  if (op == "<") return measured < bound;
  if (op == ">") return measured > bound;
  throw std::runtime_error("GAPS-4 check " + id + ": unknown operator " + op);
}

Verdict gate(const Check &c, const std::vector<GapRow> &gaps) {
  bool listed = false;
  for (auto &g : gaps)
    listed = listed || g.id == c.id;
  bool ok = c.passes();
  if (ok)
    return listed ? Verdict::StaleGap : Verdict::Pass;
  return listed ? Verdict::Gap : Verdict::Fail;
}

const char *verdictName(Verdict v) {
  switch (v) {
  case Verdict::Pass: return "PASS";
  case Verdict::Fail: return "FAIL";
  case Verdict::Gap: return "GAP";
  case Verdict::StaleGap: return "FAIL(met: remove its GAPS.tsv row)";
  }
  return "?";
}

std::vector<Check> readChecks(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error("GAPS-5 cannot read " + path);
  std::vector<Check> out;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (line.empty() || line[0] == '#')
      continue;
    auto c = splitTabs(line);
    if (c.size() != 5)
      throw std::runtime_error("GAPS-6 " + path + " line " + std::to_string(n) +
                               ": id, figure, measured, op, bound expected");
    Check k;
    k.id = c[0];
    k.figure = c[1];
    try {
      k.measured = c[2] == "nan" || c[2].empty() ? std::nan("") : std::stod(c[2]);
      k.bound = std::stod(c[4]);
    } catch (const std::exception &) {
      throw std::runtime_error("GAPS-7 " + path + " line " + std::to_string(n) +
                               ": measured and bound must be numbers");
    }
    k.op = c[3];
    out.push_back(k);
  }
  return out;
}

} // namespace notch::qa
