#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/table.h"
#include "measure/unseen.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>

namespace unceff {

namespace {

// A centre misses when its delay or transition is further from bilinear interpolation than half the sign-off's arc
// bound (5 % or 2 ps), or its Cin or Cp further than half the unseen gate's bound.
constexpr double kCentreShare = 0.025;
constexpr double kCentreFloor = 1e-12; // s
constexpr double kCentreGateShare = 0.5;

// An index value read back from its ten digits matches the exact one within this share.
constexpr double kAxisEndMatch = 1e-9;

} // namespace

double loadAxisStart(const GridSettings &settings, const CellView &cell, const std::string &output) {
  return cell.ownCapacitanceOf(output) + settings.loadMin;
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

double centreBound(CentreFigure figure, double centre, double cpFloor) {
  switch (figure) {
  case CentreFigure::delay:
  case CentreFigure::transition:
    return std::max(kCentreShare * std::fabs(centre), kCentreFloor);
  case CentreFigure::cin:
    return kCentreGateShare * kUnseenShare * std::fabs(centre);
  case CentreFigure::cp:
    return kCentreGateShare * std::max(kUnseenShare * std::fabs(centre), cpFloor);
  }
  return 0;
}

} // namespace unceff
