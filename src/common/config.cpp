#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <filesystem>
#include <toml++/toml.hpp>

namespace unceff {

std::string Kit::libertyPath(const std::string &corner) const {
  return libertyFolder + "/" + library + "__" + corner + ".lib";
}

std::string Kit::cellName(const std::string &shortName) const {
  return startsWith(shortName, library + "__") ? shortName : library + "__" + shortName;
}

std::string Kit::section(const std::string &corner) const {
  std::string process = corner.substr(0, corner.find('_'));
  auto found = sections.find(process);
  if (found == sections.end())
    throw Error("kit " + name + " names no model section for process '" + process + "' of corner " + corner);
  return found->second;
}

namespace {

std::string need(const toml::table &table, const std::string &key, const std::string &where) {
  auto value = table[key].value<std::string>();
  if (!value)
    throw Error(where + ": '" + key + "' is missing or not a string");
  return *value;
}

std::vector<std::string> strings(const toml::node *node, const std::string &where) {
  std::vector<std::string> found;
  if (!node)
    return found;
  const toml::array *array = node->as_array();
  if (!array)
    throw Error(where + " is not a list");
  for (const auto &item : *array) {
    auto text = item.value<std::string>();
    if (!text)
      throw Error(where + " holds a value that is not a string");
    found.push_back(*text);
  }
  return found;
}

template <typename T> void number(const toml::table &table, const char *key, T &target, double scale = 1) {
  if (auto value = table[key].value<double>())
    target = static_cast<T>(*value * scale);
}

// A key that nothing reads is an error, so that a stale setting is not silently ignored.
void onlyKnownKeys(const toml::table &table, const std::vector<std::string> &known, const std::string &where) {
  for (const auto &[key, value] : table) {
    std::string name(key.str());
    if (std::find(known.begin(), known.end(), name) == known.end()) {
      std::string list;
      for (const std::string &each : known)
        list += (list.empty() ? "" : ", ") + each;
      throw Error(where + "." + name + " is not a setting (known: " + list + ")");
    }
  }
}

} // namespace

toml::table readTomlFile(const std::string &path) {
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw Error(path + ": " + std::string(error.description()) + " (line " +
                std::to_string(error.source().begin.line) + ")");
  }
}

Config loadConfig(const std::string &path, const std::string &kitName) {
  toml::table file = readTomlFile(path);
  Config config;
  config.path = path;
  config.root = std::filesystem::absolute(path).parent_path().parent_path().string();
  std::string name = kitName.empty() ? need(file, "kit", path) : kitName;
  const toml::table *kits = file["kits"].as_table();
  const toml::table *entry = kits ? (*kits)[name].as_table() : nullptr;
  if (!entry) {
    std::string known;
    if (kits)
      for (const auto &[key, value] : *kits)
        known += (known.empty() ? "" : ", ") + std::string(key.str());
    throw Error("kit '" + name + "' has no entry in " + path + " (known: " + known + ")");
  }
  std::string where = path + " kits." + name;
  Kit &kit = config.kit;
  kit.name = name;
  kit.library = need(*entry, "library", where);
  kit.libertyFolder = expandVariables(need(*entry, "liberty", where));
  kit.layouts = expandVariables(need(*entry, "layouts", where));
  kit.magicrc = expandVariables(need(*entry, "magicrc", where));
  kit.models = expandVariables(need(*entry, "models", where));
  if (const toml::table *sections = (*entry)["sections"].as_table())
    for (const auto &[key, value] : *sections)
      if (auto text = value.value<std::string>())
        kit.sections[std::string(key.str())] = *text;
  kit.spiceInit = strings(entry->get("spiceinit"), where + ".spiceinit");
  kit.power = need(*entry, "power", where);
  kit.ground = need(*entry, "ground", where);

  config.corners = strings(file.get("corners"), path + " corners");
  config.cells = strings(file.get("cells"), path + " cells");
  for (std::string &cell : config.cells)
    cell = kit.cellName(cell);
  if (auto seed = file["seed"].value<int64_t>())
    config.seed = static_cast<uint64_t>(*seed);
  else
    throw Error(path + ": 'seed' is missing");

  if (const toml::table *grid = file["grid"].as_table()) {
    onlyKnownKeys(*grid, {"slews", "slew_min_ps", "loads", "load_min_ff", "bisection_steps", "max_points"},
                  path + " grid");
    number(*grid, "slews", config.grid.slews);
    number(*grid, "slew_min_ps", config.grid.slewMin, 1e-12);
    number(*grid, "loads", config.grid.loads);
    number(*grid, "load_min_ff", config.grid.loadMin, 1e-15);
    number(*grid, "bisection_steps", config.grid.bisectionSteps);
    number(*grid, "max_points", config.grid.maxPoints);
  }
  if (const toml::table *engine = file["engine"].as_table()) {
    onlyKnownKeys(*engine, {"steps", "window_doublings"}, path + " engine");
    number(*engine, "steps", config.engine.steps);
    number(*engine, "window_doublings", config.engine.windowDoublings);
  }
  if (const toml::table *unseen = file["unseen"].as_table()) {
    onlyKnownKeys(*unseen, {"points", "clearance"}, path + " unseen");
    number(*unseen, "points", config.unseen.points);
    number(*unseen, "clearance", config.unseen.clearance);
  }
  if (const toml::table *edge = file["edge"].as_table()) {
    onlyKnownKeys(*edge, {"kind", "shape"}, path + " edge");
    config.edge.kind = need(*edge, "kind", path + " edge");
    if (config.edge.kind != "ramp" && config.edge.kind != "driver")
      throw Error(path + " edge.kind is '" + config.edge.kind + "', not ramp or driver");
    // a ramp configuration may still name the shape, for `unceff edge` and for --edge driver
    if (config.edge.kind == "driver" || edge->contains("shape"))
      config.edge.shape = (std::filesystem::path(config.root) / expandVariables(need(*edge, "shape", path + " edge")))
                              .lexically_normal()
                              .string();
  }
  if (const toml::table *leaveOut = file["leave_out"].as_table())
    for (const auto &[key, value] : *leaveOut) {
      std::string cell = kit.cellName(std::string(key.str())), where = path + " leave_out." + std::string(key.str());
      if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end())
        throw Error(where + ": not a configured cell");
      auto reason = value.value<std::string>();
      if (!reason || reason->find_first_not_of(" \t") == std::string::npos)
        throw Error(where + ": the reason must be a text that is not empty");
      config.leaveOut[cell] = *reason;
    }
  // a clearance of a quarter leaves no room between an index line and a midpoint line
  if (config.unseen.points < 1)
    throw Error(path + ": unseen.points must be at least 1");
  if (!(config.unseen.clearance > 0 && config.unseen.clearance < 0.25))
    throw Error(path + ": unseen.clearance " + formatNumber(config.unseen.clearance) +
                " must lie between 0 and 0.25");
  return config;
}

BuildPaths buildPaths(const std::string &buildFolder, const std::string &library, const std::string &corner) {
  return BuildPaths{buildFolder + "/" + library + "/" + corner};
}

} // namespace unceff
