#include "characterise/stage.h"
#include "common/error.h"
#include "common/text.h"

#include <set>
#include <sstream>

namespace unceff {

namespace {

const std::string quietSuffix = "_QUIET";

bool isTransistor(const std::vector<std::string> &words) {
  if (words.size() < 6)
    return false;
  char kind = char(std::toupper(static_cast<unsigned char>(words[0][0])));
  if (kind == 'M')
    return true;
  // subcircuit devices of the kit: X name d g s b model
  return kind == 'X' && words[5].find("fet") != std::string::npos;
}

} // namespace

MeteredNetlist meterOutputStage(const std::string &netlistPath, const std::string &cell,
                                const std::vector<std::string> &outputs, const std::string &power,
                                const std::string &ground, const std::string &targetPath) {
  std::vector<std::string> lines = split(readFile(netlistPath), '\n');
  size_t begin = lines.size(), end = lines.size();
  for (size_t k = 0; k < lines.size(); ++k) {
    std::vector<std::string> words = splitWords(lines[k]);
    if (words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == cell)
      begin = k;
    else if (begin < lines.size() && !words.empty() && lower(words[0]) == ".ends") {
      end = k;
      break;
    }
  }
  if (begin == lines.size() || end == lines.size())
    throw Error(netlistPath + ": no closed .subckt " + cell);
  for (size_t k = begin + 1; k < end; ++k)
    if (startsWith(trim(lines[k]), "+"))
      throw Error(netlistPath + ":" + std::to_string(k + 1) + ": continuation lines are not read by the stage split");

  // the output stage: nets joined to an output through channels, stopping at the supplies
  std::set<std::string> stage(outputs.begin(), outputs.end());
  for (bool grown = true; grown;) {
    grown = false;
    for (size_t k = begin + 1; k < end; ++k) {
      std::vector<std::string> words = splitWords(lines[k]);
      if (!isTransistor(words))
        continue;
      const std::string &drain = words[1], &source = words[3];
      for (auto [from, to] : {std::pair{drain, source}, std::pair{source, drain}})
        if (stage.count(from) && !stage.count(to) && to != power && to != ground) {
          stage.insert(to);
          grown = true;
        }
    }
  }

  MeteredNetlist result;
  std::ostringstream text;
  for (size_t k = begin + 1; k < end; ++k) {
    std::vector<std::string> words = splitWords(lines[k]);
    if (isTransistor(words) && !stage.count(words[1]) && !stage.count(words[3])) {
      bool changed = false;
      for (size_t terminal : {size_t(1), size_t(3)})
        if (words[terminal] == power || words[terminal] == ground) {
          words[terminal] += quietSuffix;
          changed = true;
        }
      if (changed) {
        result.split = true;
        std::string line;
        for (const std::string &word : words)
          line += (line.empty() ? "" : " ") + word;
        text << line << "\n";
        continue;
      }
    }
    text << lines[k] << "\n";
  }
  if (!result.split)
    return result;

  result.subckt = cell + "__metered";
  result.path = targetPath;
  result.quietPower = {power + quietSuffix};
  result.quietGround = {ground + quietSuffix};
  std::string header = ".subckt " + result.subckt;
  std::vector<std::string> ports = splitWords(lines[begin]);
  for (size_t k = 2; k < ports.size(); ++k)
    header += " " + ports[k];
  header += " " + result.quietPower[0] + " " + result.quietGround[0];
  writeFileAtomic(targetPath, "* " + cell + " with its inner stages on quiet supplies, written by unceff from " +
                                  netlistPath + "\n" + header + "\n" + text.str() + ".ends\n");
  return result;
}

} // namespace unceff
