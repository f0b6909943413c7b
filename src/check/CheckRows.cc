#include "check/CheckRows.hh"

#include "report/Tsv.hh"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace notch::check {

double CheckRow::ratio() const { return std::abs(value - reference) / tolerance; }

std::string checkHeader() {
  return "cell\tcorner\tnetlist\tclass\tpin\tarc\ttable\tpoint\tvalue\treference\ttolerance"
         "\tratio\tunit\tverdict\tnote";
}

namespace {
std::string number(double x) {
  if (std::isnan(x))
    return "nan";
  char b[64];
  std::snprintf(b, sizeof b, "%.10g", x);
  return b;
}
} // namespace

std::string checkRowsText(const std::string &cell, const std::string &corner,
                          const std::string &kind, const std::vector<CheckRow> &rows) {
  std::ostringstream o;
  o << checkHeader() << '\n';
  for (auto &r : rows) {
    double q = r.ratio();
    o << cell << '\t' << corner << '\t' << kind << '\t' << r.cls << '\t' << r.pin << '\t'
      << r.arc << '\t' << r.table << '\t' << r.point << '\t' << number(r.value) << '\t'
      << number(r.reference) << '\t' << number(r.tolerance) << '\t' << number(q) << '\t'
      << r.unit << '\t' << (std::isnan(q) ? "FAILED" : q <= 1 ? "within" : "beyond") << '\t'
      << r.note << '\n';
  }
  return o.str();
}

std::vector<CheckRow> readCheckRows(const std::string &path) {
  report::Tsv t = report::readTsv(path);
  std::vector<CheckRow> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    CheckRow r;
    r.cls = t.text(i, "class");
    r.pin = t.text(i, "pin");
    r.arc = t.text(i, "arc");
    r.table = t.text(i, "table");
    r.point = t.text(i, "point");
    r.value = t.num(i, "value");
    r.reference = t.num(i, "reference");
    r.tolerance = t.num(i, "tolerance");
    r.unit = t.text(i, "unit");
    r.note = t.text(i, "note");
    if (!(r.tolerance > 0) && !std::isnan(r.tolerance))
      throw std::runtime_error("CHECK-1 " + path + " line " + std::to_string(t.lines[i]) +
                               ": tolerance must be > 0, is " + t.text(i, "tolerance"));
    out.push_back(r);
  }
  return out;
}

} // namespace notch::check
