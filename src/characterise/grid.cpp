#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/table.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

namespace unceff {

const std::vector<double> &CellGrid::loadsOf(const std::string &output) const {
  auto found = loads.find(output);
  if (found == loads.end())
    throw Error("index of " + cell + " at " + corner + " has no load axis for " + output);
  return found->second;
}

namespace {

// An index value read back from its ten digits matches the exact one within this share.
constexpr double kAxisEndMatch = 1e-9;

std::vector<double> axis(const toml::node *node, double scale, const std::string &where) {
  const toml::array *array = node ? node->as_array() : nullptr;
  if (!array || array->empty())
    throw Error(where + " is missing or empty");
  std::vector<double> values;
  for (const auto &item : *array) {
    auto value = item.value<double>();
    if (!value || !std::isfinite(*value) || *value <= 0)
      throw Error(where + " holds a value that is not a positive number");
    values.push_back(*value * scale);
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

double loadAxisStart(const GridSettings &settings, const CellView &cell, const std::string &output) {
  return cell.ownCapacitanceOf(output) + settings.loadMin;
}

CellGrid readGrid(const std::string &path) {
  toml::table file;
  try {
    file = toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw Error(path + ": " + std::string(error.description()));
  }
  CellGrid grid;
  grid.cell = file["cell"].value_or(std::string());
  grid.corner = file["corner"].value_or(std::string());
  if (grid.cell.empty() || grid.corner.empty())
    throw Error(path + ": cell or corner is missing");
  grid.slews = axis(file.get("slew_ps"), 1e-12, path + " slew_ps");
  const toml::table *loads = file["load_ff"].as_table();
  if (!loads || loads->empty())
    throw Error(path + ": load_ff is missing");
  for (const auto &[pin, node] : *loads)
    grid.loads[std::string(pin.str())] = axis(&node, 1e-15, path + " load_ff." + std::string(pin.str()));
  return grid;
}

std::vector<double> baseSlewAxis(const GridSettings &settings, const Corner &corner) {
  if (!(corner.defaultMaxTransition > settings.slewMin))
    throw Error("corner " + corner.name + ": default_max_transition " +
                formatNumber(corner.defaultMaxTransition * 1e12, 10) + " ps is not above the first slew " +
                formatNumber(settings.slewMin * 1e12, 10) + " ps");
  return geometricAxis(settings.slewMin, corner.defaultMaxTransition, settings.slews);
}

void requireSlewAxisEnd(const CellGrid &grid, const Corner &corner, const std::string &path) {
  double end = grid.slews.empty() ? 0 : grid.slews.back();
  double limit = corner.defaultMaxTransition;
  if (!(std::fabs(end - limit) <= kAxisEndMatch * limit))
    throw Error(path + ": the slew axis ends at " + formatNumber(end * 1e12, 10) + " ps, but default_max_transition of " +
                corner.name + " is " + formatNumber(limit * 1e12, 10) + " ps (refine the corner again with `unceff refine --fresh --corner " +
                corner.name + "`)");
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

std::vector<double> midpoints(const std::vector<double> &axis) {
  std::vector<double> found;
  for (size_t k = 1; k < axis.size(); ++k)
    found.push_back(0.5 * (axis[k - 1] + axis[k]));
  return found;
}

double midpointError(const std::vector<double> &axis, const std::vector<double> &values, size_t k) {
  if (axis.size() != values.size() || k + 1 >= axis.size())
    throw Error("midpoint error: interval outside the line");
  double worst = 0;
  bool any = false;
  for (size_t first : {k == 0 ? k : k - 1, k}) {
    if (first + 2 >= axis.size())
      continue;
    const double *x = &axis[first], *y = &values[first];
    double second = 2 * ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0]);
    double span = axis[k + 1] - axis[k];
    worst = std::max(worst, std::fabs(second) * span * span / 8);
    any = true;
  }
  return any ? worst : std::numeric_limits<double>::infinity();
}

int refineGrid(CellGrid &grid, const std::vector<CentreMiss> &misses, int maxPoints) {
  std::vector<CentreMiss> ordered = misses;
  std::stable_sort(ordered.begin(), ordered.end(),
                   [](const CentreMiss &a, const CentreMiss &b) { return a.excess > b.excess; });
  std::set<size_t> slewIntervals;
  std::map<std::string, std::set<size_t>> loadIntervals;
  size_t slewRoom = grid.slews.size() < size_t(maxPoints) ? maxPoints - grid.slews.size() : 0;
  for (const CentreMiss &miss : ordered) {
    if (miss.slewInterval + 1 >= grid.slews.size())
      throw Error("slew interval " + std::to_string(miss.slewInterval) + " is outside the index of " + grid.cell);
    const std::vector<double> &loads = grid.loadsOf(miss.output);
    if (miss.loadInterval + 1 >= loads.size())
      throw Error("load interval " + std::to_string(miss.loadInterval) + " is outside the index of " + grid.cell);
    if (miss.splitSlew && slewIntervals.size() < slewRoom)
      slewIntervals.insert(miss.slewInterval);
    std::set<size_t> &chosen = loadIntervals[miss.output];
    if (miss.splitLoad && loads.size() + chosen.size() < size_t(maxPoints))
      chosen.insert(miss.loadInterval);
  }

  int added = 0;
  auto split = [&](std::vector<double> &axis, const std::set<size_t> &intervals) {
    std::vector<double> middle = midpoints(axis);
    for (size_t interval : intervals)
      axis.push_back(middle[interval]);
    std::sort(axis.begin(), axis.end());
    added += int(intervals.size());
  };
  split(grid.slews, slewIntervals);
  for (auto &[output, intervals] : loadIntervals)
    split(grid.loads[output], intervals);
  return added;
}

} // namespace unceff
