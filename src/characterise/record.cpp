#include "characterise/record.h"
#include "common/text.h"

#include <filesystem>
#include <nlohmann/json.hpp>

namespace unceff {

bool recordMatches(const std::string &path, const std::string &hash) {
  if (!std::filesystem::exists(path))
    return false;
  try {
    return nlohmann::json::parse(readFile(path)).at("hash").get<std::string>() == hash;
  } catch (const std::exception &) {
    return false;
  }
}

void writeRecord(const std::string &path, const std::string &hash) {
  writeFileAtomic(path, nlohmann::json{{"hash", hash}}.dump(2) + "\n");
}

} // namespace unceff
