#include "qa/Findings.hh"
#include "report/AtomicFile.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace notch::qa {

double Finding::relError() const {
  if (!hasShipped || shipped == 0)
    return std::nan("");
  return (measured - shipped) / std::abs(shipped);
}

static std::string fmt(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

std::vector<Finding> compareTables(const Finding &proto,
                                   const liberty::LibertyTable &m,
                                   const liberty::LibertyTable *s,
                                   const CompareBounds &bounds) {
  std::vector<Finding> out;
  if (!s) {
    for (size_t i = 0; i < m.values.size(); ++i) {
      Finding f = proto;
      f.point = "(" + std::to_string(i / m.cols()) + "," + std::to_string(i % m.cols()) + ")";
      f.measured = m.values[i];
      f.hasShipped = false;
      f.action = "add: the shipped library lacks this arc";
      out.push_back(f);
    }
    return out;
  }
  for (size_t i = 0; i < m.rows(); ++i)
    for (size_t j = 0; j < m.cols(); ++j) {
      Finding f = proto;
      f.point = "(" + std::to_string(i) + "," + std::to_string(j) + ")";
      f.measured = m.at(i, j);
      bool same = i < s->rows() && j < s->cols();
      for (size_t k = 0; same && k < m.indices.size(); ++k) {
        size_t ii = k == 0 ? i : j;
        double a = m.indices[k][ii], b = s->indices.at(k)[ii];
        same = std::abs(a - b) <= 1e-9 * std::max(1.0, std::abs(b));
      }
      if (!same) {
        f.hasShipped = false;
        f.action = "grid differs from the shipped table";
        out.push_back(f);
        continue;
      }
      f.shipped = s->at(i, j);
      double d = f.measured - f.shipped;
      double r = f.relError();
      if (std::abs(d) <= bounds.floor)
        f.action = "ok";
      else if (!std::isfinite(r) || std::abs(r) > bounds.review)
        f.action = std::string("review: ") + (d > 0 ? "slower/larger" : "faster/smaller") +
                   " than shipped by " + fmt(std::isfinite(r) ? r * 100 : 0) + " %";
      else
        f.action = "ok";
      out.push_back(f);
    }
  return out;
}

static const char *kHeader =
    "cell\tpin\tcorner\tnetlist\tarc\ttable\tpoint\tmeasured\tshipped\tunit\terror_pct\taction";

void writeFindings(const std::string &path, const std::vector<Finding> &rows) {
  std::ostringstream o;
  o << kHeader << "\n";
  for (auto &f : rows) {
    double r = f.relError();
    o << f.cell << '\t' << f.pin << '\t' << f.corner << '\t' << f.kind << '\t' << f.arc
      << '\t' << f.table << '\t' << f.point << '\t' << fmt(f.measured) << '\t'
      << (f.hasShipped ? fmt(f.shipped) : "-") << '\t' << f.unit << '\t'
      << (std::isfinite(r) ? fmt(r * 100) : "-") << '\t' << f.action << "\n";
  }
  report::writeFileAtomic(path, o.str());
}

std::vector<Finding> readFindings(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error("QA-2 cannot read " + path);
  std::vector<Finding> rows;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (n == 1) {
      if (line != kHeader)
        throw std::runtime_error("QA-3 " + path + " line 1: not a findings header");
      continue;
    }
    std::vector<std::string> c;
    std::stringstream ss(line);
    std::string cell;
    while (std::getline(ss, cell, '\t'))
      c.push_back(cell);
    if (c.size() != 12)
      throw std::runtime_error("QA-4 " + path + " line " + std::to_string(n) +
                               ": expected 12 columns, found " + std::to_string(c.size()));
    Finding f;
    f.cell = c[0]; f.pin = c[1]; f.corner = c[2]; f.kind = c[3]; f.arc = c[4];
    f.table = c[5]; f.point = c[6];
    f.measured = std::stod(c[7]);
    f.hasShipped = c[8] != "-";
    if (f.hasShipped)
      f.shipped = std::stod(c[8]);
    f.unit = c[9]; f.action = c[11];
    rows.push_back(f);
  }
  return rows;
}

double median(std::vector<double> v) {
  if (v.empty())
    return std::nan("");
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

} // namespace notch::qa
