#include "check/support.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/header.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <nlohmann/json.hpp>

namespace unceff {

namespace fs = std::filesystem;

bool sameIndex(double a, double b, double share) {
  return std::fabs(a - b) <= share * std::max(std::fabs(a), std::fabs(b));
}

std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 4) + " fF"; }
std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }
std::string percent(double share) { return formatNumber(share * 100, 3) + " %"; }
std::string hertz(double frequency) {
  return frequency >= 1e9 ? formatNumber(frequency / 1e9) + " GHz" : formatNumber(frequency / 1e6) + " MHz";
}
std::string verdict(bool pass) { return pass ? "pass" : "FAIL"; }

std::string stateLabel(const CheckArc &arc) { return SideState{arc.sideLevels}.label(); }

SeriesKey arcKey(const std::string &cell, const CheckArc &arc, bool inputRises) {
  return {cell, arc.input, arc.output, stateLabel(arc), inputRises ? "rise" : "fall"};
}

std::string lowestCorner(const Run &run) {
  std::string lowest;
  double voltage = 0;
  for (const std::string &corner : run.corners) {
    Corner read = run.cornerValues(corner);
    if (lowest.empty() || read.voltage < voltage) {
      lowest = corner;
      voltage = read.voltage;
    }
  }
  if (lowest.empty())
    throw Error("the run has no corner");
  return lowest;
}

Series arcSeries(const CellFunction &function, const CheckArc &wanted) {
  std::string label = stateLabel(wanted);
  for (const Arc &arc : function.arcs) {
    if (arc.input != wanted.input || arc.output != wanted.output)
      continue;
    for (const SideState &state : arc.states)
      if (state.label() == label) {
        Series series{function.cell, arc, state, wanted.inputRises};
        series.arc.states.clear();
        if (series.outputRises() != wanted.outputRises)
          throw Error(function.cell + ": " + series.label() + ", the check wants " + wanted.output + " " +
                      (wanted.outputRises ? "rising" : "falling"));
        return series;
      }
  }
  throw Error(function.cell + ": no arc " + wanted.input + " -> " + wanted.output + " in state " + label);
}

const Figures &figureAt(const std::vector<Figures> &figures, const SeriesKey &key, double slew, double load,
                        const std::string &path) {
  for (const Figures &figure : figures)
    if (seriesOf(figure.point) == key && sameIndex(figure.point.slew, slew) && sameIndex(figure.point.load, load)) {
      if (!figure.ok)
        throw Error(path + ": " + describeSeries(key) + " at slew " + picoseconds(slew) + " load " +
                    femtofarads(load) + " failed: " + figure.reason);
      return figure;
    }
  throw Error(path + ": no figures for " + describeSeries(key) + " at slew " + picoseconds(slew) + " load " +
              femtofarads(load));
}

const PointRecord &pointAt(const std::vector<PointRecord> &points, const SeriesKey &key, double slew, double load,
                           const std::string &path) {
  for (const PointRecord &point : points)
    if (seriesOf(point) == key && sameIndex(point.slew, slew) && sameIndex(point.load, load)) {
      if (!point.ok)
        throw Error(path + ": " + describeSeries(key) + " at slew " + picoseconds(slew) + " failed: " + point.reason);
      return point;
    }
  throw Error(path + ": no point of " + describeSeries(key) + " at slew " + picoseconds(slew) + " load " +
              femtofarads(load));
}

size_t worstIndex(const std::vector<double> &misses) {
  if (misses.empty())
    throw Error("no item to pick the worst of");
  size_t worst = 0;
  for (size_t k = 1; k < misses.size() && !std::isnan(misses[worst]); ++k)
    if (std::isnan(misses[k]) || misses[k] > misses[worst])
      worst = k;
  return worst;
}

std::string checksFolder(const Run &run, const std::string &corner) {
  std::string folder = run.paths(corner).root + "/checks";
  fs::create_directories(folder);
  return folder;
}

} // namespace unceff
