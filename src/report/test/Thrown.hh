// The message a call throws, "" when it throws nothing: for tests that read
// an error's id and its file and line.
#pragma once

#include <exception>
#include <functional>
#include <string>

namespace notch::test {

inline std::string thrownMessage(const std::function<void()> &f) {
  try {
    f();
  } catch (const std::exception &e) {
    return e.what();
  }
  return "";
}

} // namespace notch::test
