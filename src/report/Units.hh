// A library unit as it reads: an SI scale and a base unit, 1e-9 "W" -> "nW",
// 1e-12 "J" -> "pJ"; a scale without an SI prefix reads "2.5e-09W".
#pragma once

#include <string>

namespace notch::report {

std::string unitText(double scale, const std::string &base);

} // namespace notch::report
