#include "liberty/header.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>

namespace unceff {

namespace {

// Values of the library group's own attributes, as written. A complex attribute keeps its arguments
// joined by commas, with the quotes removed.
using Attributes = std::map<std::string, std::string>;

// Text of the file up to the first cell group. A kit file holds over ten megabytes, and the header
// ends within its first two hundred lines, so we stop reading there.
std::string headerText(const std::string &path) {
  std::ifstream stream(path);
  if (!stream)
    throw Error("cannot open Liberty file " + path);

  std::string text, line;
  bool inComment = false;
  while (std::getline(stream, line)) {
    std::string code;
    for (size_t at = 0; at < line.size(); ++at) {
      if (inComment) {
        if (line.compare(at, 2, "*/") == 0) {
          inComment = false;
          ++at;
        }
      } else if (line.compare(at, 2, "/*") == 0) {
        inComment = true;
        ++at;
      } else {
        code += line[at];
      }
    }
    std::string start = trim(code);
    if (startsWith(start, "cell") && trim(start.substr(4)).rfind('(', 0) == 0)
      break;
    text += code;
    text += '\n';
  }
  return text;
}

struct Token {
  std::string text;
  bool quoted = false;
  bool isPunctuation(char c) const { return !quoted && text.size() == 1 && text[0] == c; }
};

std::vector<Token> tokenize(const std::string &text, const std::string &path) {
  std::vector<Token> tokens;
  size_t at = 0;
  while (at < text.size()) {
    char c = text[at];
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (c == '\\' && at + 1 < text.size() && (text[at + 1] == '\n' || text[at + 1] == '\r')) {
      at += 2;
    } else if (c == '"') {
      size_t end = text.find('"', at + 1);
      if (end == std::string::npos)
        throw Error(path + ": unclosed string in the library header");
      tokens.push_back({text.substr(at + 1, end - at - 1), true});
      at = end + 1;
    } else if (std::string(":;(){},").find(c) != std::string::npos) {
      tokens.push_back({std::string(1, c), false});
      ++at;
    } else {
      size_t end = at;
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
             std::string(":;(){},\"").find(text[end]) == std::string::npos)
        ++end;
      tokens.push_back({text.substr(at, end - at), false});
      at = end;
    }
  }
  return tokens;
}

// Attributes at the top level of the library group. Nested groups (operating_conditions, templates)
// are skipped, because none of their values is read.
Attributes libraryAttributes(const std::string &path) {
  std::vector<Token> tokens = tokenize(headerText(path), path);
  Attributes attributes;

  size_t at = 0;
  auto expect = [&](char c) {
    if (at >= tokens.size() || !tokens[at].isPunctuation(c))
      throw Error(path + ": library header does not parse (expected '" + std::string(1, c) + "' near token " +
                  std::to_string(at) + ")");
    ++at;
  };

  if (at >= tokens.size() || tokens[at].text != "library")
    throw Error(path + ": no library group");
  ++at;
  expect('(');
  while (at < tokens.size() && !tokens[at].isPunctuation(')'))
    ++at;
  expect(')');
  expect('{');

  int depth = 1;
  while (at < tokens.size() && depth > 0) {
    if (tokens[at].isPunctuation('}')) {
      --depth;
      ++at;
      continue;
    }
    if (tokens[at].isPunctuation(';')) {
      ++at;
      continue;
    }

    std::string name = tokens[at].text;
    ++at;
    if (at < tokens.size() && tokens[at].isPunctuation(':')) {
      ++at;
      if (at >= tokens.size() || (!tokens[at].quoted && tokens[at].text.size() == 1 &&
                                  std::string(":;(){},").find(tokens[at].text[0]) != std::string::npos))
        throw Error(path + ": attribute " + name + " has no value");
      if (depth == 1)
        attributes[name] = tokens[at].text;
      ++at;
    } else if (at < tokens.size() && tokens[at].isPunctuation('(')) {
      ++at;
      std::string arguments;
      while (at < tokens.size() && !tokens[at].isPunctuation(')')) {
        if (!tokens[at].isPunctuation(','))
          arguments += (arguments.empty() ? "" : ",") + tokens[at].text;
        ++at;
      }
      expect(')');
      if (at < tokens.size() && tokens[at].isPunctuation('{')) {
        ++depth;
        ++at;
      } else if (depth == 1) {
        attributes[name] = arguments;
      }
    } else if (at < tokens.size() && tokens[at].isPunctuation('{')) {
      ++depth;
      ++at;
    } else {
      throw Error(path + ": library header does not parse near attribute " + name);
    }
  }
  return attributes;
}

std::string attribute(const Attributes &attributes, const std::string &name, const std::string &path) {
  auto found = attributes.find(name);
  if (found == attributes.end())
    throw Error(path + ": library header has no " + name);
  return found->second;
}

double number(const Attributes &attributes, const std::string &name, const std::string &path) {
  return parseNumber(attribute(attributes, name, path), path + " " + name);
}

double share(const Attributes &attributes, const std::string &name, const std::string &path) {
  double percent = number(attributes, name, path);
  if (percent <= 0 || percent >= 100)
    throw Error(path + " " + name + ": " + formatNumber(percent) + " is not a percentage between 0 and 100");
  return percent / 100;
}

// Scale of a unit such as "1ns" or "10ps" against its base unit (seconds, farads, volts and so on).
double unitScale(const std::string &text, const std::string &base, const std::string &name, const std::string &path) {
  static const std::map<std::string, double> prefixes = {{"", 1},     {"k", 1e3},   {"m", 1e-3}, {"u", 1e-6},
                                                         {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  std::string word = lower(trim(text));
  size_t digits = word.find_first_not_of("0123456789.");
  if (digits == 0 || digits == std::string::npos)
    throw Error(path + " " + name + ": '" + text + "' is not a unit");
  double multiplier = parseNumber(word.substr(0, digits), path + " " + name);
  std::string unit = word.substr(digits);
  if (unit.size() < base.size() || unit.compare(unit.size() - base.size(), base.size(), base) != 0)
    throw Error(path + " " + name + ": '" + text + "' is not in " + base);
  auto prefix = prefixes.find(unit.substr(0, unit.size() - base.size()));
  if (prefix == prefixes.end() || multiplier <= 0)
    throw Error(path + " " + name + ": '" + text + "' is not a unit");
  return multiplier * prefix->second;
}

std::string cornerName(const std::string &path) {
  std::string file = std::filesystem::path(path).filename().string();
  size_t separator = file.find("__");
  if (separator == std::string::npos || file.size() < 4 || file.compare(file.size() - 4, 4, ".lib") != 0)
    throw Error(path + ": file name is not LIBRARY__CORNER.lib");
  std::string name = file.substr(separator + 2, file.size() - 4 - separator - 2);
  if (name.empty() || name.front() == '_')
    throw Error(path + ": file name is not LIBRARY__CORNER.lib");
  return name;
}

} // namespace

Corner readHeader(const std::string &libertyPath) {
  const std::string &path = libertyPath;
  if (!std::filesystem::is_regular_file(path))
    throw Error("Liberty file " + path + " does not exist");
  Attributes attributes = libraryAttributes(path);

  Corner corner;
  corner.name = cornerName(path);
  corner.process = corner.name.substr(0, corner.name.find('_'));
  corner.kitLiberty = path;

  // units
  corner.timeUnit = attribute(attributes, "time_unit", path);
  corner.timeScale = unitScale(corner.timeUnit, "s", "time_unit", path);
  corner.voltageUnit = attribute(attributes, "voltage_unit", path);
  double voltageScale = unitScale(corner.voltageUnit, "v", "voltage_unit", path);
  corner.currentUnit = attribute(attributes, "current_unit", path);
  unitScale(corner.currentUnit, "a", "current_unit", path);
  corner.leakagePowerUnit = attribute(attributes, "leakage_power_unit", path);
  unitScale(corner.leakagePowerUnit, "w", "leakage_power_unit", path);
  corner.pullingResistanceUnit = attribute(attributes, "pulling_resistance_unit", path);
  unitScale(corner.pullingResistanceUnit, "ohm", "pulling_resistance_unit", path);

  // capacitive_load_unit (1.0000000000, "pf") is the one complex attribute among them
  std::vector<std::string> load = split(attribute(attributes, "capacitive_load_unit", path), ',');
  if (load.size() != 2)
    throw Error(path + " capacitive_load_unit: expected a multiplier and a unit");
  double loadMultiplier = parseNumber(load[0], path + " capacitive_load_unit");
  corner.capacitiveLoadUnit = formatNumber(loadMultiplier, 10) + lower(trim(load[1]));
  corner.capacitanceScale = unitScale(corner.capacitiveLoadUnit, "f", "capacitive_load_unit", path);

  // operating values
  corner.voltage = number(attributes, "nom_voltage", path) * voltageScale;
  corner.temperature = number(attributes, "nom_temperature", path);
  if (corner.voltage <= 0)
    throw Error(path + " nom_voltage: " + formatNumber(corner.voltage) + " is not a supply");

  // thresholds, stored as shares of the swing
  corner.inputThresholdRise = share(attributes, "input_threshold_pct_rise", path);
  corner.inputThresholdFall = share(attributes, "input_threshold_pct_fall", path);
  corner.outputThresholdRise = share(attributes, "output_threshold_pct_rise", path);
  corner.outputThresholdFall = share(attributes, "output_threshold_pct_fall", path);
  corner.slewLowerRise = share(attributes, "slew_lower_threshold_pct_rise", path);
  corner.slewLowerFall = share(attributes, "slew_lower_threshold_pct_fall", path);
  corner.slewUpperRise = share(attributes, "slew_upper_threshold_pct_rise", path);
  corner.slewUpperFall = share(attributes, "slew_upper_threshold_pct_fall", path);
  if (corner.slewLowerRise >= corner.slewUpperRise || corner.slewLowerFall >= corner.slewUpperFall)
    throw Error(path + ": slew lower threshold is not below the upper one");

  corner.slewDerate = number(attributes, "slew_derate_from_library", path);
  if (corner.slewDerate <= 0)
    throw Error(path + " slew_derate_from_library: " + formatNumber(corner.slewDerate) + " is not positive");
  corner.defaultMaxTransition = number(attributes, "default_max_transition", path) * corner.timeScale;
  if (corner.defaultMaxTransition <= 0)
    throw Error(path + " default_max_transition: not positive");
  return corner;
}

std::string lowestSupplyCorner(const std::string &libertyFolder, const std::string &library) {
  if (!std::filesystem::is_directory(libertyFolder))
    throw Error("Liberty folder " + libertyFolder + " does not exist");

  std::string prefix = library + "__";
  std::vector<std::pair<double, std::string>> supplies;
  for (const auto &entry : std::filesystem::directory_iterator(libertyFolder)) {
    std::string file = entry.path().filename().string();
    if (!entry.is_regular_file() || !startsWith(file, prefix) || file.size() < 4 ||
        file.compare(file.size() - 4, 4, ".lib") != 0)
      continue;
    if (file.size() >= 13 && file.compare(file.size() - 13, 13, "_ccsnoise.lib") == 0)
      continue;

    std::string path = entry.path().string();
    Attributes attributes = libraryAttributes(path);
    double voltage = number(attributes, "nom_voltage", path) *
                     unitScale(attribute(attributes, "voltage_unit", path), "v", "voltage_unit", path);
    supplies.emplace_back(voltage, cornerName(path));
  }
  if (supplies.empty())
    throw Error("no " + prefix + "*.lib file in " + libertyFolder);

  std::sort(supplies.begin(), supplies.end());
  if (supplies.size() > 1 && supplies[0].first == supplies[1].first)
    throw Error("corners " + supplies[0].second + " and " + supplies[1].second + " share the lowest nom_voltage " +
                formatNumber(supplies[0].first) + " V in " + libertyFolder);
  return supplies[0].second;
}

nlohmann::json toJson(const Corner &corner) {
  return {
      {"name", corner.name},
      {"process", corner.process},
      {"section", corner.section},
      {"kit_liberty", corner.kitLiberty},
      {"voltage", corner.voltage},
      {"temperature", corner.temperature},
      {"input_threshold_rise", corner.inputThresholdRise},
      {"input_threshold_fall", corner.inputThresholdFall},
      {"output_threshold_rise", corner.outputThresholdRise},
      {"output_threshold_fall", corner.outputThresholdFall},
      {"slew_lower_rise", corner.slewLowerRise},
      {"slew_lower_fall", corner.slewLowerFall},
      {"slew_upper_rise", corner.slewUpperRise},
      {"slew_upper_fall", corner.slewUpperFall},
      {"slew_derate", corner.slewDerate},
      {"time_unit", corner.timeUnit},
      {"capacitive_load_unit", corner.capacitiveLoadUnit},
      {"voltage_unit", corner.voltageUnit},
      {"current_unit", corner.currentUnit},
      {"leakage_power_unit", corner.leakagePowerUnit},
      {"pulling_resistance_unit", corner.pullingResistanceUnit},
      {"time_scale", corner.timeScale},
      {"capacitance_scale", corner.capacitanceScale},
      {"default_max_transition", corner.defaultMaxTransition},
  };
}

Corner cornerFromJson(const nlohmann::json &json) {
  if (!json.is_object())
    throw Error("corner record is not a JSON object");
  auto get = [&json](const char *key, auto &field) {
    auto found = json.find(key);
    if (found == json.end())
      throw Error(std::string("corner record has no ") + key);
    try {
      found->get_to(field);
    } catch (const nlohmann::json::exception &) {
      throw Error(std::string("corner record ") + key + " has the wrong type (" + found->dump() + ")");
    }
  };

  Corner corner;
  get("name", corner.name);
  get("process", corner.process);
  get("section", corner.section);
  get("kit_liberty", corner.kitLiberty);
  get("voltage", corner.voltage);
  get("temperature", corner.temperature);
  get("input_threshold_rise", corner.inputThresholdRise);
  get("input_threshold_fall", corner.inputThresholdFall);
  get("output_threshold_rise", corner.outputThresholdRise);
  get("output_threshold_fall", corner.outputThresholdFall);
  get("slew_lower_rise", corner.slewLowerRise);
  get("slew_lower_fall", corner.slewLowerFall);
  get("slew_upper_rise", corner.slewUpperRise);
  get("slew_upper_fall", corner.slewUpperFall);
  get("slew_derate", corner.slewDerate);
  get("time_unit", corner.timeUnit);
  get("capacitive_load_unit", corner.capacitiveLoadUnit);
  get("voltage_unit", corner.voltageUnit);
  get("current_unit", corner.currentUnit);
  get("leakage_power_unit", corner.leakagePowerUnit);
  get("pulling_resistance_unit", corner.pullingResistanceUnit);
  get("time_scale", corner.timeScale);
  get("capacitance_scale", corner.capacitanceScale);
  get("default_max_transition", corner.defaultMaxTransition);
  return corner;
}

} // namespace unceff
