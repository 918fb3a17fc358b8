#pragma once

#include <stdexcept>
#include <string>

namespace unceff {

// A failure with a reason that names what failed (cell, arc, file, line).
class Error : public std::runtime_error {
public:
  explicit Error(const std::string &reason) : std::runtime_error(reason) {}
};

} // namespace unceff
