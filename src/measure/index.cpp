#include "measure/index.h"
#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

#include <cmath>
#include <filesystem>
#include <sstream>
#include <toml++/toml.hpp>

namespace unceff {

namespace fs = std::filesystem;

const std::vector<double> &CellGrid::loadsOf(const std::string &output) const {
  auto found = loads.find(output);
  if (found == loads.end())
    throw Error("index of " + cell + " at " + corner + " has no load axis for " + output);
  return found->second;
}

namespace {

std::vector<double> axis(const toml::node *node, double scale, const std::string &where) {
  const toml::array *array = node ? node->as_array() : nullptr;
  if (!array || array->empty())
    throw Error(where + " is missing or empty");
  std::vector<double> values;
  for (size_t k = 0; k < array->size(); ++k) {
    std::string entry = where + " entry " + std::to_string(k + 1);
    double value = realOf((*array)[k], entry);
    if (value <= 0)
      throw Error(entry + " must be above 0, not " + describeValue((*array)[k]));
    values.push_back(value * scale);
  }
  for (size_t k = 1; k < values.size(); ++k)
    if (values[k] <= values[k - 1])
      throw Error(where + " does not rise");
  return values;
}

std::string list(const std::vector<double> &values, double scale) {
  std::string text = "[";
  for (size_t k = 0; k < values.size(); ++k)
    text += (k ? ", " : "") + formatNumber(values[k] / scale, 10);
  return text + "]";
}

} // namespace

CellGrid readGrid(const std::string &path) {
  toml::table file = readTomlFile(path);
  CellGrid grid;
  grid.cell = file["cell"].value_or(std::string());
  grid.corner = file["corner"].value_or(std::string());
  if (grid.cell.empty() || grid.corner.empty())
    throw Error(path + ": cell or corner is missing");

  // a committed index (CORNER/CELL.toml) or the build's copy of it (CORNER/CELL/grid.toml)
  fs::path location = fs::absolute(path).lexically_normal();
  bool copy = location.filename() == "grid.toml";
  std::string cell = copy ? location.parent_path().filename().string() : location.stem().string();
  std::string corner = (copy ? location.parent_path().parent_path() : location.parent_path()).filename().string();
  if (grid.cell != cell || grid.corner != corner)
    throw Error(path + ": the file names " + grid.cell + " at " + grid.corner + ", but its path is the index of " +
                cell + " at " + corner);
  grid.slews = axis(file.get("slew_ps"), 1e-12, path + " slew_ps");
  const toml::table *loads = file["load_ff"].as_table();
  if (!loads || loads->empty())
    throw Error(path + ": load_ff is missing");
  for (const auto &[pin, node] : *loads)
    grid.loads[std::string(pin.str())] = axis(&node, 1e-15, path + " load_ff." + std::string(pin.str()));
  return grid;
}

void writeGrid(const std::string &path, const CellGrid &grid, const std::string &generator) {
  std::ostringstream text;
  text << "# Index of " << grid.cell << " at " << grid.corner << ", written by " << generator << ".\n"
       << "# CI characterises on this index; refinement rewrites it.\n"
       << "cell = \"" << grid.cell << "\"\n"
       << "corner = \"" << grid.corner << "\"\n"
       << "slew_ps = " << list(grid.slews, 1e-12) << "\n\n[load_ff]\n";
  for (const auto &[pin, values] : grid.loads)
    text << pin << " = " << list(values, 1e-15) << "\n";
  writeFileAtomic(path, text.str());
}

std::string gridPath(const std::string &gridsFolder, const std::string &library, const std::string &corner,
                     const std::string &cell) {
  return gridsFolder + "/" + library + "/" + corner + "/" + cell + ".toml";
}

} // namespace unceff
