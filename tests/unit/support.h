#pragma once

#include "common/error.h"

#include <cstddef>
#include <cstdio>
#include <functional>
#include <string>
#include <sys/wait.h>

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

// A shell command's exit status, or -1 when it could not start or did not exit, and its output with stderr.
struct ToolRun {
  int status = -1;
  std::string output;
};

inline ToolRun run(const std::string &command) {
  ToolRun result;
  FILE *pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe)
    return result;
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
    result.output.append(buffer, count);
  int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

} // namespace unceff::test
