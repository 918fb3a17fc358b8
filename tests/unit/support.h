#pragma once

#include "common/error.h"

#include <cstddef>
#include <functional>
#include <string>

namespace unceff::test {

// The reason of the Error an action throws, or empty when it throws none.
inline std::string errorOf(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  return "";
}

// Occurrences of part in text, overlapping ones included.
inline size_t count(const std::string &text, const std::string &part) {
  size_t found = 0;
  for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
    ++found;
  return found;
}

} // namespace unceff::test
