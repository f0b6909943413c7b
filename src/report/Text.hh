// Small text helpers every subsystem shares.
#pragma once

#include <string>

namespace notch::report {

// ASCII lower case (SPICE names and keywords are case-insensitive).
std::string lowerCase(std::string s);

// `x` through a printf format of one double ("%.6g"); NaN reads "nan".
std::string formatNumber(double x, const char *format = "%.6g");

// The whole of `s` as a finite number ("1.5e-09"; not " 1", "20n", "nan" or
// "failed"): true and `out` set, else false.
bool parseNumber(const std::string &s, double &out);

} // namespace notch::report
