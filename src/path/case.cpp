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

// wire lengths that a path stage may state
constexpr double kWireLow = 1e-6, kWireHigh = 1000e-6;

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
                    const std::map<std::string, CellFunction> &functions, bool routed) {
  std::vector<std::string> keys = {"cell", "input", "output", "side"};
  if (routed)
    keys.push_back("wire_um");
  onlyKeys(table, keys, where);
  PathStage stage;
  if (routed) {
    stage.wire = positive(table.get("wire_um"), where + ": wire_um") * 1e-6;
    if (stage.wire < kWireLow || stage.wire > kWireHigh)
      throw Error(where + ": wire_um " + formatNumber(stage.wire * 1e6) + " lies outside " +
                  formatNumber(kWireLow * 1e6) + " to " + formatNumber(kWireHigh * 1e6) + " um");
  }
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
        if (arc.threeState() && (!routed || arc.type != "three_state_enable"))
          throw Error(where + ": " + stage.input + " -> " + stage.output + " in " + held.label() + " is a " +
                      arc.type + " arc, which " + (routed ? "a path" : "a path case") + " does not time");
        stage.inverting = arc.sense == "negative_unate";
        if (arc.threeState()) {
          stage.enable = true;
          stage.enablingEdge = arc.inputEdges().front();
          stage.driven = state.driven;
        }
        return stage;
      }
  }
  throw Error(where + ": " + stage.input + " does not move " + stage.output + " of " + cell + " with " +
              (stage.side.empty() ? std::string("no side input") : held.label()));
}

double positiveList(const toml::table &file, const std::string &key, std::vector<double> &values, double unit,
                    const std::string &where) {
  const toml::array *list = file[key].as_array();
  if (!list || list->empty())
    throw Error(where + ": " + key + " is missing or not a list");
  for (const auto &entry : *list) {
    double value = positive(&entry, where + ": an entry of " + key) * unit;
    if (std::find(values.begin(), values.end(), value) != values.end())
      throw Error(where + ": " + key + " names " + formatNumber(value / unit) + " twice");
    values.push_back(value);
  }
  return values.front();
}

void readEdges(const toml::table &file, PathCase &result, const std::string &where) {
  const toml::array *edges = file["input_edges"].as_array();
  if (!edges || edges->empty())
    throw Error(where + ": input_edges is missing or not a list");
  std::vector<std::string> seen;
  for (const auto &edge : *edges) {
    auto name = edge.value<std::string>();
    if (!name || (*name != "rise" && *name != "fall"))
      throw Error(where + ": input_edges holds an entry that is not rise or fall");
    if (contains(seen, *name))
      throw Error(where + ": input_edges names " + *name + " twice");
    seen.push_back(*name);
    result.edges.push_back(*name == "rise");
  }
}

void readStages(const toml::table &file, PathCase &result, const std::string &where, const Kit &kit,
                const std::map<std::string, CellFunction> &functions, bool routed) {
  const toml::array *stages = file["stage"].as_array();
  if (!stages || stages->empty())
    throw Error(where + ": no [[" + std::string(routed ? "path." : "") + "stage]] entries");
  for (size_t k = 0; k < stages->size(); ++k) {
    std::string at = where + ": stage " + std::to_string(k + 1);
    const toml::table *table = (*stages)[k].as_table();
    if (!table)
      throw Error(at + " is not a table");
    result.stages.push_back(readStage(*table, at, kit, functions, routed));
  }
}

bool verilogName(const std::string &name) { return std::regex_match(name, std::regex("[A-Za-z_][A-Za-z0-9_]*")); }

} // namespace

std::string PathStage::label() const { return shortCellName(cell) + " " + input + " -> " + output; }

bool PathCase::inputRises(size_t stage, bool pathRises) const {
  bool rises = pathRises;
  for (size_t k = 0; k < stage; ++k)
    rises = stages[k].enable ? stages[k].driven == 1 : rises != stages[k].inverting;
  return rises;
}

bool PathCase::outputRises(size_t stage, bool pathRises) const {
  if (stages[stage].enable)
    return stages[stage].driven == 1;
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
  if (!verilogName(result.name))
    throw Error(path + ": the file's stem " + result.name + " is not a Verilog name");
  onlyKeys(file, {"load_ff", "input_slews_ps", "input_edges", "stage"}, path);

  result.load = positive(file.get("load_ff"), path + ": load_ff") * 1e-15;
  positiveList(file, "input_slews_ps", result.slews, 1e-12, path);
  readEdges(file, result, path);
  readStages(file, result, path, kit, functions, false);
  return result;
}

const PathCase &PathSet::named(const std::string &name) const {
  std::vector<std::string> known;
  for (const PathCase &each : paths) {
    if (each.name == name)
      return each;
    known.push_back(each.name);
  }
  throw Error(path + ": no path " + name + " (paths: " + listed(known) + ")");
}

std::vector<std::string> pathSetCells(const std::string &path, const Kit &kit) {
  toml::table file = readTomlFile(path);
  std::vector<std::string> cells;
  if (const toml::array *paths = file["path"].as_array())
    for (const toml::node &entry : *paths)
      if (const toml::table *table = entry.as_table())
        if (const toml::array *stages = (*table)["stage"].as_array())
          for (const toml::node &stage : *stages)
            if (auto cell = stage.as_table() ? (*stage.as_table())["cell"].value<std::string>() : std::nullopt)
              if (!contains(cells, kit.cellName(*cell)))
                cells.push_back(kit.cellName(*cell));
  return cells;
}

PathSet readPathSet(const std::string &path, const Kit &kit, const std::map<std::string, CellFunction> &functions) {
  toml::table file = readTomlFile(path);
  onlyKeys(file, {"kit", "input_slews_ps", "load_ff", "input_wire_um", "platform", "route_iterations", "estimate",
                  "path"},
           path);
  PathSet set;
  set.path = path;
  auto kitName = file["kit"].value<std::string>();
  if (!kitName || kitName->empty())
    throw Error(path + ": kit is missing or not a name");
  if (*kitName != kit.name)
    throw Error(path + ": the paths are of the kit " + *kitName + ", and this run is of " + kit.name);
  positiveList(file, "input_slews_ps", set.slews, 1e-12, path);
  set.load = positive(file.get("load_ff"), path + ": load_ff") * 1e-15;
  set.inputWire = positive(file.get("input_wire_um"), path + ": input_wire_um") * 1e-6;
  auto platform = file["platform"].value<std::string>();
  if (!platform || platform->empty())
    throw Error(path + ": platform is missing or not a folder name");
  set.platform = *platform;
  auto iterations = file["route_iterations"].value_exact<int64_t>();
  if (!iterations || *iterations < 1)
    throw Error(path + ": route_iterations is missing or not a count of at least 1");
  set.routeIterations = int(*iterations);
  const toml::table *estimate = file["estimate"].as_table();
  if (!estimate)
    throw Error(path + ": the [estimate] table is missing");
  onlyKeys(*estimate, {"wire_ff_per_um", "margin"}, path + ": [estimate]");
  set.wirePerMetre = positive(estimate->get("wire_ff_per_um"), path + ": estimate.wire_ff_per_um") * 1e-15 / 1e-6;
  set.margin = positive(estimate->get("margin"), path + ": estimate.margin");
  if (set.margin < 1)
    throw Error(path + ": estimate.margin " + formatNumber(set.margin) + " lies below 1");

  const toml::array *paths = file["path"].as_array();
  if (!paths || paths->empty())
    throw Error(path + ": no [[path]] entries");
  for (size_t n = 0; n < paths->size(); ++n) {
    const toml::table *table = (*paths)[n].as_table();
    std::string where = path + ": path " + std::to_string(n + 1);
    if (!table)
      throw Error(where + " is not a table");
    onlyKeys(*table, {"name", "input_edges", "stage"}, where);
    PathCase result;
    result.path = path;
    auto name = (*table)["name"].value<std::string>();
    if (!name || !verilogName(*name))
      throw Error(where + ": name is missing or not a Verilog name");
    result.name = *name;
    where = path + ": path " + result.name;
    for (const PathCase &other : set.paths)
      if (other.name == result.name)
        throw Error(where + " is named twice");
    result.load = set.load;
    result.slews = set.slews;
    readEdges(*table, result, where);
    readStages(*table, result, where, kit, functions, true);
    for (size_t k = 0; k < result.stages.size(); ++k) {
      const PathStage &stage = result.stages[k];
      if (!stage.enable)
        continue;
      for (bool rises : result.edges)
        if (result.inputRises(k, rises) != stage.enablingEdge)
          throw Error(where + ": stage " + std::to_string(k + 1) + " (" + stage.label() + ") is a three-state enable, "
                      "and a " + (rises ? "rising" : "falling") + " path input would disable it; list only the " +
                      "enabling path edge in input_edges");
    }
    set.paths.push_back(result);
  }
  return set;
}

} // namespace unceff
