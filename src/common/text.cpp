#include "common/text.h"
#include "common/error.h"

#include <cerrno>
#include <cinttypes>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>
#include <sys/wait.h>

namespace unceff {

std::string trim(const std::string &text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos)
    return "";
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string &text, char separator) {
  std::vector<std::string> parts;
  std::string part;
  std::istringstream stream(text);
  while (std::getline(stream, part, separator))
    parts.push_back(part);
  if (!text.empty() && text.back() == separator)
    parts.push_back("");
  return parts;
}

std::vector<std::string> splitWords(const std::string &text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word)
    words.push_back(word);
  return words;
}

bool startsWith(const std::string &text, const std::string &prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

std::string lower(std::string text) {
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string readFile(const std::string &path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream)
    throw Error("cannot open " + path);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

void writeFileAtomic(const std::string &path, const std::string &text) {
  std::filesystem::path target(path);
  if (target.has_parent_path())
    std::filesystem::create_directories(target.parent_path());
  std::string temporary = path + ".part" + std::to_string(getpid());
  {
    std::ofstream stream(temporary, std::ios::binary);
    if (!stream)
      throw Error("cannot write " + temporary);
    stream << text;
    if (!stream.flush())
      throw Error("cannot write " + temporary);
  }
  std::filesystem::rename(temporary, target);
}

std::string expandVariables(const std::string &text) {
  std::string result;
  for (size_t at = 0; at < text.size(); ++at) {
    if (text[at] != '$') {
      result += text[at];
      continue;
    }
    size_t start = at + 1, end;
    bool braced = start < text.size() && text[start] == '{';
    if (braced) {
      end = text.find('}', start);
      if (end == std::string::npos)
        throw Error("unclosed ${ in " + text);
      start += 1;
    } else {
      end = start;
      while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
        ++end;
    }
    std::string name = text.substr(start, end - start);
    const char *value = std::getenv(name.c_str());
    if (!value || !*value)
      throw Error("$" + name + " is not set (needed by " + text + ")");
    result += value;
    at = braced ? end : end - 1;
  }
  return result;
}

double parseNumber(const std::string &text, const std::string &where) {
  std::string word = trim(text);
  if (word.empty())
    throw Error(where + ": empty number");
  char *end = nullptr;
  errno = 0;
  double value = std::strtod(word.c_str(), &end);
  if (errno != 0 || end != word.c_str() + word.size() || !std::isfinite(value))
    throw Error(where + ": '" + word + "' is not a number");
  return value;
}

std::string formatNumber(double value, int digits) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
  return buffer;
}

std::string hashText(const std::string &text) {
  uint64_t hash = 1469598103934665603ULL;
  for (unsigned char c : text) {
    hash ^= c;
    hash *= 1099511628211ULL;
  }
  char buffer[17];
  std::snprintf(buffer, sizeof buffer, "%016" PRIx64, hash);
  return buffer;
}

std::string shellQuoted(const std::string &text) {
  std::string result = "'";
  for (char c : text)
    result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

void runStaScript(const std::string &script, const std::string &log) {
  std::filesystem::remove(log);
  int status = std::system(("sta -no_init -no_splash -exit " + shellQuoted(script) + " > " + shellQuoted(log) +
                            " 2>&1 < /dev/null").c_str());
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) == 127)
    throw Error("sta did not run (is it on the PATH?), see " + log);
  if (WEXITSTATUS(status) != 0)
    throw Error("sta exited with " + std::to_string(WEXITSTATUS(status)) + ", see " + log);
}

std::string listOf(const std::vector<std::string> &names) {
  std::string text;
  for (size_t k = 0; k < names.size(); ++k)
    text += (k == 0 ? "" : k + 1 == names.size() ? " and " : ", ") + names[k];
  return text;
}

} // namespace unceff
