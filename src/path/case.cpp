#include "path/case.h"
#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <regex>
#include <toml++/toml.hpp>

namespace unceff {

namespace {

std::string listed(const std::vector<std::string> &names) {
  std::string text;
  for (const std::string &name : names)
    text += (text.empty() ? "" : ", ") + name;
  return text;
}

void onlyKeys(const toml::table &table, const std::vector<std::string> &known, const std::string &where) {
  for (const auto &[key, value] : table)
    if (std::find(known.begin(), known.end(), std::string(key.str())) == known.end())
      throw Error(where + ": " + std::string(key.str()) + " is not a key of a path case (known: " + listed(known) + ")");
}

bool contains(const std::vector<std::string> &names, const std::string &name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

double positive(const toml::node *node, const std::string &where) {
  if (!node)
    throw Error(where + " is missing");
  double value = realOf(*node, where);
  if (value <= 0)
    throw Error(where + " must be above 0, not " + describeValue(*node));
  return value;
}

PathStage readStage(const toml::table &table, const std::string &where, const Kit &kit,
                    const std::map<std::string, CellFunction> &functions) {
  onlyKeys(table, {"cell", "input", "output", "side"}, where);
  PathStage stage;
  for (const auto &[key, target] : {std::pair{"cell", &stage.cell}, {"input", &stage.input}, {"output", &stage.output}}) {
    auto value = table[key].value<std::string>();
    if (!value || value->empty())
      throw Error(where + ": " + key + " is missing or not a name");
    *target = *value;
  }
  stage.cell = kit.cellName(stage.cell);
  auto found = functions.find(stage.cell);
  if (found == functions.end()) {
    std::vector<std::string> known;
    for (const auto &[name, function] : functions)
      known.push_back(shortCellName(name));
    throw Error(where + ": unknown cell " + shortCellName(stage.cell) + " (known: " + listed(known) + ")");
  }
  const CellFunction &function = found->second;
  std::string cell = shortCellName(stage.cell);
  if (!contains(function.inputs, stage.input))
    throw Error(where + ": " + cell + " has no input " + stage.input + " (inputs: " + listed(function.inputs) + ")");
  if (!contains(function.outputs, stage.output))
    throw Error(where + ": " + cell + " has no output " + stage.output + " (outputs: " + listed(function.outputs) + ")");

  if (const toml::node *side = table.get("side")) {
    const toml::table *levels = side->as_table();
    if (!levels)
      throw Error(where + ": side is not a table of inputs and levels");
    for (const auto &[key, value] : *levels) {
      std::string pin(key.str());
      if (!contains(function.inputs, pin))
        throw Error(where + ": side input " + pin + " is not an input of " + cell + " (inputs: " +
                    listed(function.inputs) + ")");
      if (pin == stage.input)
        throw Error(where + ": timed input " + pin + " is also held");
      auto level = value.value_exact<int64_t>();
      if (!level || (*level != 0 && *level != 1))
        throw Error(where + ": side input " + pin + " has a level other than 0 or 1");
      stage.side[pin] = int(*level);
    }
  }
  for (const std::string &pin : function.inputs)
    if (pin != stage.input && !stage.side.count(pin))
      throw Error(where + ": side input " + pin + " of " + cell + " has no level");

  // the held state must be one in which the timed input moves the output
  SideState held{stage.side};
  for (const Arc &arc : function.arcs) {
    if (arc.input != stage.input || arc.output != stage.output)
      continue;
    for (const SideState &state : arc.states)
      if (state.levels == stage.side) {
        if (arc.threeState())
          throw Error(where + ": " + stage.input + " -> " + stage.output + " in " + held.label() + " is a " +
                      arc.type + " arc, which a path case does not time yet");
        stage.inverting = arc.sense == "negative_unate";
        return stage;
      }
  }
  throw Error(where + ": " + stage.input + " does not move " + stage.output + " of " + cell + " with " +
              (stage.side.empty() ? std::string("no side input") : held.label()));
}

} // namespace

std::string PathStage::label() const { return shortCellName(cell) + " " + input + " -> " + output; }

bool PathCase::inputRises(size_t stage, bool pathRises) const {
  bool rises = pathRises;
  for (size_t k = 0; k < stage; ++k)
    rises = rises != stages[k].inverting;
  return rises;
}

bool PathCase::outputRises(size_t stage, bool pathRises) const {
  return inputRises(stage, pathRises) != stages[stage].inverting;
}

std::string shortCellName(const std::string &cell) {
  size_t at = cell.find("__");
  return at == std::string::npos ? cell : cell.substr(at + 2);
}

std::vector<std::string> pathCaseCells(const std::string &path, const Kit &kit) {
  toml::table file = readTomlFile(path);
  std::vector<std::string> cells;
  if (const toml::array *stages = file["stage"].as_array())
    for (const toml::node &stage : *stages)
      if (auto cell = stage.as_table() ? (*stage.as_table())["cell"].value<std::string>() : std::nullopt)
        if (!contains(cells, kit.cellName(*cell)))
          cells.push_back(kit.cellName(*cell));
  return cells;
}

PathCase readPathCase(const std::string &path, const Kit &kit, const std::map<std::string, CellFunction> &functions) {
  toml::table file = readTomlFile(path);
  PathCase result;
  result.path = path;
  result.name = std::filesystem::path(path).stem().string();
  if (!std::regex_match(result.name, std::regex("[A-Za-z_][A-Za-z0-9_]*")))
    throw Error(path + ": the file's stem " + result.name + " is not a Verilog name");
  onlyKeys(file, {"load_ff", "input_slews_ps", "input_edges", "stage"}, path);

  result.load = positive(file.get("load_ff"), path + ": load_ff") * 1e-15;
  const toml::array *slews = file["input_slews_ps"].as_array();
  if (!slews || slews->empty())
    throw Error(path + ": input_slews_ps is missing or not a list");
  for (const auto &slew : *slews) {
    double value = positive(&slew, path + ": an entry of input_slews_ps") * 1e-12;
    if (std::find(result.slews.begin(), result.slews.end(), value) != result.slews.end())
      throw Error(path + ": input_slews_ps names " + formatNumber(value * 1e12) + " ps twice");
    result.slews.push_back(value);
  }
  const toml::array *edges = file["input_edges"].as_array();
  if (!edges || edges->empty())
    throw Error(path + ": input_edges is missing or not a list");
  std::vector<std::string> seen;
  for (const auto &edge : *edges) {
    auto name = edge.value<std::string>();
    if (!name || (*name != "rise" && *name != "fall"))
      throw Error(path + ": input_edges holds an entry that is not rise or fall");
    if (contains(seen, *name))
      throw Error(path + ": input_edges names " + *name + " twice");
    seen.push_back(*name);
    result.edges.push_back(*name == "rise");
  }

  const toml::array *stages = file["stage"].as_array();
  if (!stages || stages->empty())
    throw Error(path + ": no [[stage]] entries");
  for (size_t k = 0; k < stages->size(); ++k) {
    std::string where = path + ": stage " + std::to_string(k + 1);
    const toml::table *table = (*stages)[k].as_table();
    if (!table)
      throw Error(where + " is not a table");
    result.stages.push_back(readStage(*table, where, kit, functions));
  }
  return result;
}

} // namespace unceff
