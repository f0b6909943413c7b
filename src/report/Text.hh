// Small text helpers every subsystem shares.
#pragma once

#include <string>

namespace notch::report {

// ASCII lower case (SPICE names and keywords are case-insensitive).
std::string lowerCase(std::string s);

} // namespace notch::report
