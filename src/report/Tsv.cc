#include "report/Tsv.hh"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace notch::report {

std::vector<std::string> splitTabs(const std::string &line) {
  std::vector<std::string> c;
  std::stringstream ss(line);
  std::string cell;
  while (std::getline(ss, cell, '\t'))
    c.push_back(cell);
  if (!line.empty() && line.back() == '\t')
    c.push_back("");
  return c;
}

Tsv readTsv(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error("TSV-1 cannot read " + path);
  Tsv t;
  t.path = path;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (line.empty() || line[0] == '#')
      continue;
    auto c = splitTabs(line);
    if (t.header.empty()) {
      t.header = c;
      continue;
    }
    if (c.size() != t.header.size())
      throw std::runtime_error("TSV-2 " + path + " line " + std::to_string(n) + ": " +
                               std::to_string(c.size()) + " columns where the header has " +
                               std::to_string(t.header.size()));
    t.rows.push_back(c);
    t.lines.push_back(n);
  }
  if (t.header.empty())
    throw std::runtime_error("TSV-5 " + path + ": no header line");
  return t;
}

size_t Tsv::col(const std::string &name) const {
  for (size_t i = 0; i < header.size(); ++i)
    if (header[i] == name)
      return i;
  throw std::runtime_error("TSV-3 " + path + ": no column " + name);
}

const std::string &Tsv::text(size_t row, const std::string &column) const {
  return rows.at(row).at(col(column));
}

double Tsv::num(size_t row, const std::string &column) const {
  const std::string &s = text(row, column);
  if (s == "nan" || s == "-nan" || s == "-" || s == "inf" || s == "-inf")
    return std::nan("");
  char *end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (s.empty() || *end)
    throw std::runtime_error("TSV-4 " + path + " line " + std::to_string(lines.at(row)) +
                             ": column " + column + " holds '" + s + "', not a number");
  return v;
}

} // namespace notch::report
