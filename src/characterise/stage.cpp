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

bool isCapacitor(const std::vector<std::string> &words) {
  return words.size() >= 4 && std::toupper(static_cast<unsigned char>(words[0][0])) == 'C';
}

std::string joined(const std::vector<std::string> &words) {
  std::string line;
  for (const std::string &word : words)
    line += (line.empty() ? "" : " ") + word;
  return line;
}

// Nets joined to the seeds through channels, stopping at the supplies.
std::set<std::string> grownStage(const std::vector<std::vector<std::string>> &elements,
                                 const std::vector<std::string> &seeds, const std::string &power,
                                 const std::string &ground) {
  std::set<std::string> stage(seeds.begin(), seeds.end());
  for (bool grown = true; grown;) {
    grown = false;
    for (const std::vector<std::string> &words : elements) {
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
  return stage;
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
  std::vector<std::vector<std::string>> elements;
  for (size_t k = begin + 1; k < end; ++k)
    elements.push_back(splitWords(lines[k]));

  // one stage for each output of a cell of several, one for the single output otherwise
  bool perOutput = outputs.size() > 1;
  std::vector<std::set<std::string>> stages;
  if (perOutput)
    for (const std::string &output : outputs)
      stages.push_back(grownStage(elements, {output}, power, ground));
  else
    stages.push_back(grownStage(elements, outputs, power, ground));

  MeteredNetlist result;
  std::vector<SupplyPair> pairs;
  for (const std::string &output : outputs)
    pairs.push_back({power + "_" + output, ground + "_" + output});
  SupplyPair quiet{power + quietSuffix, ground + quietSuffix};
  auto isRail = [&](const std::string &net) { return net == power || net == ground; };
  auto onPair = [&](const std::string &net, const SupplyPair &pair) { return net == power ? pair.power : pair.ground; };

  bool quietUsed = false;
  std::ostringstream text;
  for (size_t k = 0; k < elements.size(); ++k) {
    std::vector<std::string> words = elements[k];
    bool changed = false;
    if (isTransistor(words)) {
      size_t owner = stages.size();
      for (size_t stage = 0; stage < stages.size(); ++stage) {
        if (!stages[stage].count(words[1]) && !stages[stage].count(words[3]))
          continue;
        if (owner < stages.size())
          throw Error(cell + ": transistor " + words[0] + " lies in the output stages of both " + outputs[owner] +
                      " and " + outputs[stage] + ", so neither stage can be metered alone");
        owner = stage;
      }
      bool inner = owner == stages.size();
      if (inner || perOutput)
        for (size_t terminal : {size_t(1), size_t(3)})
          if (isRail(words[terminal])) {
            words[terminal] = onPair(words[terminal], inner ? quiet : pairs[owner]);
            changed = true;
          }
      quietUsed = quietUsed || (inner && changed);
    } else if (perOutput && isCapacitor(words)) {
      // rail capacitance of an output stage goes with the stage, so that it cancels within that stage's own pair
      for (auto [rail, other] : {std::pair{size_t(1), size_t(2)}, std::pair{size_t(2), size_t(1)}})
        for (size_t stage = 0; stage < stages.size(); ++stage)
          if (!changed && isRail(words[rail]) && stages[stage].count(words[other])) {
            words[rail] = onPair(words[rail], pairs[stage]);
            changed = true;
          }
    }
    text << (changed ? joined(words) : lines[begin + 1 + k]) << "\n";
  }
  result.split = perOutput || quietUsed;
  if (!result.split)
    return result;

  if (perOutput)
    for (size_t k = 0; k < outputs.size(); ++k) {
      result.outputSupplies[outputs[k]] = pairs[k];
      result.addedPorts.push_back({pairs[k].power, "inout", "power"});
      result.addedPorts.push_back({pairs[k].ground, "inout", "ground"});
    }
  if (quietUsed) {
    result.quietSupplies = {quiet.power, quiet.ground};
    result.addedPorts.push_back({quiet.power, "inout", "power"});
    result.addedPorts.push_back({quiet.ground, "inout", "ground"});
  }

  std::vector<std::string> ports = splitWords(lines[begin]);
  std::set<std::string> nets(ports.begin() + 2, ports.end());
  for (const std::vector<std::string> &words : elements)
    if (words.size() > 1 && words[0][0] != '*')
      nets.insert(words.begin() + 1, words.end());
  for (const Port &port : result.addedPorts)
    if (nets.count(port.name))
      throw Error(netlistPath + ": " + cell + " already has a net " + port.name + ", the name of an added supply");

  result.subckt = cell + "__metered";
  result.path = targetPath;
  std::string header = ".subckt " + result.subckt;
  for (size_t k = 2; k < ports.size(); ++k)
    header += " " + ports[k];
  for (const Port &port : result.addedPorts)
    header += " " + port.name;
  std::string title = perOutput ? " with each output stage on a metered pair of its own and its inner stages on"
                                  " quiet supplies"
                                : " with its inner stages on quiet supplies";
  writeFileAtomic(targetPath, "* " + cell + title + ", written by unceff from " + netlistPath + "\n" + header + "\n" +
                                  text.str() + ".ends\n");
  return result;
}

} // namespace unceff
