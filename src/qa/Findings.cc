#include "qa/Findings.hh"
#include "liberty/TableLookup.hh"
#include "report/AtomicFile.hh"
#include "report/Tsv.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace notch::qa {

std::string errorClass(const std::string &table) {
  auto has = [&](const char *s) { return table.find(s) != std::string::npos; };
  if (table == "cell_rise" || table == "cell_fall")
    return "delay";
  if (has("_transition"))
    return "transition";
  if (has("_constraint"))
    return "constraint";
  if (table == "leakage_power")
    return "leakage"; // a state's leakage, not an edge's internal energy
  if (has("_power"))
    return "power";
  return "";
}

double Finding::relError() const {
  double den = std::max(std::abs(shipped), floor);
  if (!hasShipped || !(den > 0))
    return std::nan("");
  return (measured - shipped) / den;
}

bool Finding::floorApplied() const { return hasShipped && std::abs(shipped) < floor; }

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
  Finding base = proto;
  base.floor = bounds.floor;
  if (!s) {
    for (size_t i = 0; i < m.values.size(); ++i) {
      Finding f = base;
      f.point = "(" + std::to_string(i / m.cols()) + "," + std::to_string(i % m.cols()) + ")";
      f.measured = m.values[i];
      f.hasShipped = false;
      f.action = "add: the shipped library lacks this arc";
      out.push_back(f);
    }
    return out;
  }
  // The shipped table in the measured one's order of variables: a template
  // may list them in another order.
  liberty::LibertyTable ordered;
  if (!m.variables.empty() && !s->variables.empty() && m.variables != s->variables) {
    ordered = liberty::transposedTo(*s, m.variables);
    s = &ordered;
  }
  for (size_t i = 0; i < m.rows(); ++i)
    for (size_t j = 0; j < m.cols(); ++j) {
      Finding f = base;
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
      if (std::isfinite(r) && std::abs(r) <= bounds.review)
        f.action = "ok";
      else
        f.action = std::string("review: ") + (d > 0 ? "slower/larger" : "faster/smaller") +
                   " than shipped by " + (std::isfinite(r) ? fmt(r * 100) : "nan") + " %" +
                   (f.floorApplied() ? " of the floor" : "");
      out.push_back(f);
    }
  return out;
}

static const char *kHeader = "cell\tpin\tcorner\tnetlist\tarc\ttable\tpoint\tmeasured\tshipped"
                             "\tunit\terror_pct\trelative_to\taction";

void writeFindings(const std::string &path, const std::vector<Finding> &rows) {
  std::ostringstream o;
  o << kHeader << "\n";
  for (auto &f : rows) {
    double r = f.relError();
    o << f.cell << '\t' << f.pin << '\t' << f.corner << '\t' << f.kind << '\t' << f.arc
      << '\t' << f.table << '\t' << f.point << '\t' << fmt(f.measured) << '\t'
      << (f.hasShipped ? fmt(f.shipped) : "-") << '\t' << f.unit << '\t'
      << (std::isfinite(r) ? fmt(r * 100) : "-") << '\t'
      << (!f.hasShipped ? "-" : f.floorApplied() ? "floor " + fmt(f.floor) : "shipped")
      << '\t' << f.action << "\n";
  }
  report::writeFileAtomic(path, o.str());
}

std::vector<Finding> readFindings(const std::string &path) {
  auto t = report::readTsv(path);
  if (report::splitTabs(kHeader) != t.header)
    throw std::runtime_error("QA-3 " + path + ": not a findings header");
  std::vector<Finding> rows;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    Finding f;
    f.cell = t.text(i, "cell");
    f.pin = t.text(i, "pin");
    f.corner = t.text(i, "corner");
    f.kind = t.text(i, "netlist");
    f.arc = t.text(i, "arc");
    f.table = t.text(i, "table");
    f.point = t.text(i, "point");
    f.measured = t.num(i, "measured");
    f.hasShipped = t.text(i, "shipped") != "-";
    if (f.hasShipped)
      f.shipped = t.num(i, "shipped");
    f.unit = t.text(i, "unit");
    const std::string &rel = t.text(i, "relative_to");
    if (rel.rfind("floor ", 0) == 0)
      f.floor = std::strtod(rel.c_str() + 6, nullptr);
    f.action = t.text(i, "action");
    rows.push_back(f);
  }
  return rows;
}

std::vector<Deviation> classDeviations(const std::vector<Finding> &rows,
                                       const std::string &cls) {
  std::vector<Deviation> d;
  for (auto &f : rows)
    if (f.hasShipped && errorClass(f.table) == cls)
      d.push_back({f.measured, f.shipped, std::max(std::abs(f.shipped), f.floor) / 100});
  return d;
}

} // namespace notch::qa
