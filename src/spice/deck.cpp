#include "spice/deck.h"
#include "common/error.h"
#include "common/text.h"

#include <filesystem>
#include <set>

namespace unceff {

namespace {

bool nameStart(char c) { return (c >= 'a' && c <= 'z') || c == '_'; }

bool nameCharacter(char c) { return nameStart(c) || (c >= '0' && c <= '9'); }

// Length of the name after an opening brace at, when {name} follows; zero otherwise.
size_t placeholderLength(const std::string &text, size_t at) {
  size_t end = at + 1;
  if (end >= text.size() || !nameStart(text[end]))
    return 0;
  while (end < text.size() && nameCharacter(text[end]))
    ++end;
  if (end >= text.size() || text[end] != '}')
    return 0;
  return end - at - 1;
}

std::string joined(const std::set<std::string> &names) {
  std::string text;
  for (const std::string &name : names)
    text += (text.empty() ? "{" : ", {") + name + "}";
  return text;
}

} // namespace

std::string fillTemplate(const std::string &text, const std::map<std::string, std::string> &values,
                         const std::string &what) {
  std::string result;
  std::set<std::string> missing, used;
  for (size_t at = 0; at < text.size(); ++at) {
    size_t length = text[at] == '{' ? placeholderLength(text, at) : 0;
    if (length == 0) {
      result += text[at];
      continue;
    }
    std::string name = text.substr(at + 1, length);
    auto found = values.find(name);
    if (found == values.end())
      missing.insert(name);
    else {
      used.insert(name);
      result += found->second;
    }
    at += length + 1;
  }

  std::set<std::string> unused;
  for (const auto &[name, value] : values)
    if (!used.count(name))
      unused.insert(name);
  std::string problem;
  if (!missing.empty())
    problem = "no value for " + joined(missing);
  if (!unused.empty())
    problem += (problem.empty() ? "" : "; ") + std::string("no placeholder for the value of ") + joined(unused);
  if (!problem.empty())
    throw Error(what + ": " + problem);
  return result;
}

std::vector<std::string> deckLines(const std::string &text) {
  std::vector<std::string> lines;
  size_t start = 0;
  while (start < text.size()) {
    size_t end = text.find('\n', start);
    if (end == std::string::npos)
      end = text.size();
    std::string line = text.substr(start, end - start);
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    lines.push_back(line);
    start = end + 1;
  }
  return lines;
}

std::string readTemplate(const std::string &root, const std::string &name) {
  std::string path = root + "/spice/" + name + ".sp";
  if (!std::filesystem::is_regular_file(path))
    throw Error("deck template " + name + ": no file " + path);
  return readFile(path);
}

} // namespace unceff
