#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <toml++/toml.hpp>

namespace unceff {

namespace fs = std::filesystem;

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

// Settings of one table of the configuration, each kept at its default when absent
struct Settings {
  const toml::table &table;
  std::string where; // "config/unceff.toml: engine"

  void count(const char *key, int &target, int least) const {
    if (const toml::node *node = table.get(key))
      target = static_cast<int>(countOf(*node, where + "." + key, least, std::numeric_limits<int>::max()));
  }
  void real(const char *key, double &target, double scale = 1) const {
    if (const toml::node *node = table.get(key))
      target = realOf(*node, where + "." + key) * scale;
  }
  void positive(const char *key, double &target, double scale) const {
    real(key, target, scale);
    if (table.get(key) && !(target > 0))
      throw Error(where + "." + key + " must be above 0, not " + describeValue(*table.get(key)));
  }
};

const toml::table *section(const toml::table &file, const char *key, const std::string &path) {
  const toml::node *node = file.get(key);
  if (node && !node->is_table())
    throw Error(path + ": " + key + " must be a table, not " + describeValue(*node));
  return node ? node->as_table() : nullptr;
}

// A key that nothing reads is an error, so that a stale setting is not silently ignored.
void onlyKnownKeys(const toml::table &table, const std::vector<std::string> &known, const std::string &prefix) {
  for (const auto &[key, value] : table) {
    std::string name(key.str());
    if (std::find(known.begin(), known.end(), name) == known.end()) {
      std::string list;
      for (const std::string &each : known)
        list += (list.empty() ? "" : ", ") + each;
      throw Error(prefix + name + " is not a setting (known: " + list + ")");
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

std::string describeValue(const toml::node &node) {
  switch (node.type()) {
  case toml::node_type::string:
    return "the string \"" + *node.value<std::string>() + "\"";
  case toml::node_type::integer:
    return "the integer " + std::to_string(*node.value<int64_t>());
  case toml::node_type::floating_point: {
    std::string text = formatNumber(*node.value<double>(), 10);
    if (text.find_first_not_of("-0123456789") == std::string::npos)
      text += ".0";
    return "the float " + text;
  }
  case toml::node_type::boolean:
    return std::string("the boolean ") + (*node.value<bool>() ? "true" : "false");
  case toml::node_type::table:
    return "a table";
  case toml::node_type::array:
    return "an array";
  default:
    return "a date or time";
  }
}

int64_t countOf(const toml::node &node, const std::string &where, int64_t least, int64_t most) {
  if (!node.is_integer())
    throw Error(where + " must be an integer count, not " + describeValue(node));
  int64_t value = *node.value<int64_t>();
  if (value < least)
    throw Error(where + " must be a count of at least " + std::to_string(least) + ", not " + std::to_string(value));
  if (value > most)
    throw Error(where + " must be a count of at most " + std::to_string(most) + ", not " + std::to_string(value));
  return value;
}

double realOf(const toml::node &node, const std::string &where) {
  if (!node.is_integer() && !node.is_floating_point())
    throw Error(where + " must be a number, not " + describeValue(node));
  double value = *node.value<double>();
  if (!std::isfinite(value))
    throw Error(where + " must be a finite number, not " + describeValue(node));
  return value;
}

std::string projectRoot(const std::string &given) {
  fs::path root = given.empty() ? fs::current_path() : fs::absolute(given);
  root = root.lexically_normal();
  if (root.has_parent_path() && root.filename().empty())
    root = root.parent_path();
  std::vector<std::string> lacking;
  for (const char *folder : {"spice", "tcl", "config"})
    if (!fs::is_directory(root / folder))
      lacking.push_back(std::string(folder) + "/");
  if (!lacking.empty())
    throw Error("the project root " + root.string() + " has no " + listOf(lacking) +
                " (a project root holds spice/, tcl/ and config/; run unceff from it or name it with --root)");
  return root.string();
}

Config loadConfig(const std::string &path, const std::string &root, const std::string &kitName) {
  if (root.empty())
    throw Error(path + ": read without a project root");
  toml::table file = readTomlFile(path);
  onlyKnownKeys(file, {"kit", "corners", "cells", "seed", "leave_out", "kits", "grid", "engine", "unseen", "edge"},
                path + ": ");
  Config config;
  config.path = path;
  config.root = root;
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
  if (const toml::table *sections = section(*entry, "sections", where))
    for (const auto &[key, value] : *sections) {
      auto text = value.value_exact<std::string>();
      if (!text)
        throw Error(where + ".sections." + std::string(key.str()) + " must be a model section name, not " +
                    describeValue(value));
      kit.sections[std::string(key.str())] = *text;
    }
  kit.spiceInit = strings(entry->get("spiceinit"), where + ".spiceinit");
  kit.power = need(*entry, "power", where);
  kit.ground = need(*entry, "ground", where);

  config.corners = strings(file.get("corners"), path + " corners");
  config.cells = strings(file.get("cells"), path + " cells");
  for (std::string &cell : config.cells)
    cell = kit.cellName(cell);
  if (const toml::node *seed = file.get("seed"))
    config.seed = static_cast<uint64_t>(countOf(*seed, path + ": seed"));
  else
    throw Error(path + ": 'seed' is missing");

  if (const toml::table *grid = section(file, "grid", path)) {
    onlyKnownKeys(*grid, {"slews", "slew_min_ps", "loads", "load_min_ff", "bisection_steps", "max_points"},
                  path + " grid.");
    Settings settings{*grid, path + ": grid"};
    settings.count("slews", config.grid.slews, 2);
    settings.positive("slew_min_ps", config.grid.slewMin, 1e-12);
    settings.count("loads", config.grid.loads, 2);
    settings.positive("load_min_ff", config.grid.loadMin, 1e-15);
    settings.count("bisection_steps", config.grid.bisectionSteps, 1);
    settings.count("max_points", config.grid.maxPoints, 2);
  }
  if (const toml::table *engine = section(file, "engine", path)) {
    onlyKnownKeys(*engine, {"steps", "window_doublings"}, path + " engine.");
    Settings settings{*engine, path + ": engine"};
    settings.count("steps", config.engine.steps, 1);
    settings.count("window_doublings", config.engine.windowDoublings, 0);
  }
  if (const toml::table *unseen = section(file, "unseen", path)) {
    onlyKnownKeys(*unseen, {"points", "clearance"}, path + " unseen.");
    Settings settings{*unseen, path + ": unseen"};
    settings.count("points", config.unseen.points, 1);
    settings.real("clearance", config.unseen.clearance);
  }
  if (const toml::table *edge = section(file, "edge", path)) {
    onlyKnownKeys(*edge, {"kind", "shape"}, path + " edge.");
    config.edge.kind = need(*edge, "kind", path + " edge");
    if (config.edge.kind != "ramp" && config.edge.kind != "driver")
      throw Error(path + " edge.kind is '" + config.edge.kind + "', not ramp or driver");
    // a ramp configuration may still name the shape, for `unceff edge` and for --edge driver
    if (config.edge.kind == "driver" || edge->contains("shape"))
      config.edge.shape = (std::filesystem::path(config.root) / expandVariables(need(*edge, "shape", path + " edge")))
                              .lexically_normal()
                              .string();
  }
  if (const toml::table *leaveOut = section(file, "leave_out", path))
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
  if (!(config.unseen.clearance > 0 && config.unseen.clearance < 0.25))
    throw Error(path + ": unseen.clearance " + formatNumber(config.unseen.clearance) +
                " must lie between 0 and 0.25");
  return config;
}

BuildPaths buildPaths(const std::string &buildFolder, const std::string &library, const std::string &corner) {
  return BuildPaths{buildFolder + "/" + library + "/" + corner};
}

} // namespace unceff
