#include "check/cp_load.h"
#include "characterise/sample.h"
#include "check/support.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"

#include <algorithm>
#include <cmath>
#include <nlohmann/json.hpp>

namespace unceff {

namespace {

// figures.csv and grid.toml keep ten digits, so an index value is matched to this share of itself
constexpr double kStoredIndexMatch = 1e-6;

bool sameStoredIndex(double a, double b) { return sameIndex(a, b, kStoredIndexMatch); }

// The index point at the middle of the slew axis
double middleSlew(const CellGrid &grid) {
  double middle = middleOf(grid.slews);
  for (double slew : grid.slews)
    if (sameStoredIndex(slew, middle))
      return slew;
  throw Error("index of " + grid.cell + " at " + grid.corner + ": the middle slew " + picoseconds(middle) +
              " is not an index point");
}

const Figures &uniquePointAt(const std::vector<const Figures *> &series, const std::string &name, double slew,
                             double load) {
  const Figures *found = nullptr;
  for (const Figures *figure : series)
    if (sameStoredIndex(figure->point.slew, slew) && sameStoredIndex(figure->point.load, load)) {
      if (found)
        throw Error(name + ": two points at slew " + picoseconds(slew) + " load " + femtofarads(load));
      found = figure;
    }
  std::string where = name + ": point at slew " + picoseconds(slew) + " load " + femtofarads(load);
  if (!found)
    throw Error(where + " is missing");
  if (!found->ok)
    throw Error(where + " failed: " + found->reason);
  if (!std::isfinite(found->cp) || !std::isfinite(found->point.cl))
    throw Error(where + " has no finite Cp or cl");
  return *found;
}

} // namespace

bool followsLoad(const LoadSpan &span) {
  return !(std::fabs(span.highCp - span.lowCp) < kCpLoadShare * (span.highCl - span.lowCl));
}

std::vector<LoadSpan> loadSpans(const CellFunction &function, const CellGrid &grid,
                                const std::vector<Figures> &figures) {
  double slew = middleSlew(grid);
  std::vector<LoadSpan> spans;
  for (const Arc &arc : function.arcs) {
    const std::vector<double> &loads = grid.loadsOf(arc.output);
    if (loads.size() < 2)
      throw Error("index of " + grid.cell + " at " + grid.corner + ": the load axis of " + arc.output +
                  " holds one point");

    for (const SideState &state : arc.states)
      for (bool rises : arc.inputEdges()) {
        LoadSpan span;
        span.series = {function.cell, arc.input, arc.output, state.label(), rises ? "rise" : "fall"};
        span.outputEdge = arc.outputRises(state, rises) ? "rise" : "fall";
        span.slew = slew;
        span.lowLoad = loads.front();
        span.highLoad = loads.back();
        std::string name = describeSeries(span.series);

        std::vector<const Figures *> series;
        for (const Figures &figure : figures) {
          const PointRecord &point = figure.point;
          if (point.input == arc.input && point.output == arc.output && point.state == span.series.state &&
              point.inputEdge == span.series.inputEdge)
            series.push_back(&figure);
        }
        if (series.empty())
          throw Error(name + ": no figures for the series");

        const Figures &low = uniquePointAt(series, name, slew, span.lowLoad);
        const Figures &high = uniquePointAt(series, name, slew, span.highLoad);
        span.lowCl = low.point.cl;
        span.highCl = high.point.cl;
        span.lowCp = low.cp;
        span.highCp = high.cp;
        if (!(span.highCl > span.lowCl))
          throw Error(name + ": cl " + femtofarads(span.highCl) + " at the largest load is not above cl " +
                      femtofarads(span.lowCl) + " at the smallest");
        spans.push_back(span);
      }
  }
  if (spans.empty())
    throw Error(function.cell + ": the function holds no arc to check");
  return spans;
}

std::string describeSpan(const std::string &corner, const LoadSpan &span) {
  const SeriesKey &key = span.series;
  double clChange = span.highCl - span.lowCl;
  return corner + " " + key.cell + " input " + key.input + " " + key.inputEdge + ", output " + key.output + " " +
         span.outputEdge + ", state " + key.state + ", slew " + picoseconds(span.slew) + ": Cp " +
         femtofarads(span.lowCp) + " at CL " + femtofarads(span.lowCl) + ", " + femtofarads(span.highCp) +
         " at CL " + femtofarads(span.highCl) + ", Cp change " + femtofarads(std::fabs(span.highCp - span.lowCp)) +
         " against CL change " + femtofarads(clChange) + " (limit " + femtofarads(kCpLoadShare * clChange) + ")";
}

int checkCpLoad(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  size_t checked = 0, follow = 0, unchecked = 0, sampledOut = 0;
  for (const std::string &corner : run.corners)
    for (const std::string &cell : run.cells) {
      std::string folder = run.paths(corner).cell(cell);
      std::vector<LoadSpan> spans;
      try {
        CellFunction function = readFunction(folder + "/function.json");
        // an input outside the CI sample has no load axis to check
        CellSample record = readCellSample(folder, function);
        std::set<std::string> pin(record.pin.begin(), record.pin.end());
        function.arcs.erase(std::remove_if(function.arcs.begin(), function.arcs.end(),
                                           [&](const Arc &arc) { return pin.count(arc.input) > 0; }),
                            function.arcs.end());
        sampledOut += pin.size();
        CellGrid grid = readGrid(folder + "/grid.toml");
        spans = loadSpans(function, grid, readFigures(folder + "/figures.csv"));
      } catch (const Error &reason) {
        error << "cp-load: cannot check " << cell << " at " << corner << ": " << reason.what() << std::endl;
        ++unchecked;
        continue;
      }

      for (const LoadSpan &span : spans) {
        ++checked;
        if (followsLoad(span)) {
          ++follow;
          out << "Cp follows the load: " << describeSpan(corner, span) << std::endl;
        } else if (verbose) {
          out << "ok " << describeSpan(corner, span) << std::endl;
        }
      }
    }

  out << "cp-load: " << checked << " series checked, " << follow << " with Cp following the load, " << unchecked
      << " cells not checked, " << sampledOut << " inputs outside the CI sample" << std::endl;
  return follow > 0 || unchecked > 0 || checked == 0 ? 1 : 0;
}

} // namespace unceff
