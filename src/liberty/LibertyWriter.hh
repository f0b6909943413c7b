// Prints a LibertyGroup tree. Attributes before child groups, both in the
// order they were added; numbers are written as given (builders format them
// with fixed precision in library units), so golden diffs stay meaningful.
#pragma once

#include "liberty/LibertyTree.hh"

#include <ostream>
#include <string>

namespace notch::liberty {

void writeLiberty(std::ostream &out, const LibertyGroup &root);
// Atomic: writes path.tmp then renames.
void writeLibertyFile(const std::string &path, const LibertyGroup &root);
// Fixed precision formatting used by every builder: "%.<digits>f".
std::string libNumber(double value, int digits = 10);
// "v1, v2, ..." for index_N / values rows.
std::string libList(const std::vector<double> &values, int digits = 10);

} // namespace notch::liberty
