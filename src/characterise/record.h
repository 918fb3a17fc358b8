#pragma once

#include <string>

namespace unceff {

// Completion record of a stage that simulates outside the jobs: {"hash": HASH} in a JSON file, written after the
// stage's own files. A missing or garbled record, or one of another hash, does not match.
bool recordMatches(const std::string &path, const std::string &hash);
void writeRecord(const std::string &path, const std::string &hash);

} // namespace unceff
