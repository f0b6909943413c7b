// Tab-separated result tables, as NOTCH writes them: a header line naming
// the columns, then one row per line ('#' lines are comments). Cells are
// read by column name; every error names the file and line.
#pragma once

#include <string>
#include <vector>

namespace notch::report {

struct Tsv {
  std::string path;
  std::vector<std::string> header;
  std::vector<std::vector<std::string>> rows;
  std::vector<int> lines; // file line of each row

  size_t col(const std::string &name) const; // throws TSV-3 naming the file
  const std::string &text(size_t row, const std::string &column) const;
  // "nan", "-nan", "inf" and "-" read as NaN; anything else that is not a
  // number throws TSV-4 naming file and line.
  double num(size_t row, const std::string &column) const;
};

// Reads `path`; every row must have as many cells as the header (TSV-2).
Tsv readTsv(const std::string &path);

std::vector<std::string> splitTabs(const std::string &line);

} // namespace notch::report
