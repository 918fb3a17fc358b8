#pragma once

#include "characterise/flow.h"
#include "characterise/series.h"
#include "measure/measure.h"
#include "measure/point.h"

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace unceff {

// One arc of one cell that a check runs on, with the output edge its input edge must give.
struct CheckArc {
  std::string cell, input, output;
  std::map<std::string, int> sideLevels;
  bool inputRises = true, outputRises = false;
};

// Every check uses a22oi_1, A1 rising and Y falling, with A2 high and both B inputs low.
inline const CheckArc kA22oi = {"a22oi_1", "A1", "Y", {{"A2", 1}, {"B1", 0}, {"B2", 0}}, true, false};

// Significant digits of the numbers in a check's deck
constexpr int kDeckDigits = 10;
// Slews and loads of two records are the same index point within this share of the larger
constexpr double kIndexMatch = 1e-9;

bool sameIndex(double a, double b, double share = kIndexMatch);

// Figures in the checks' messages
std::string femtofarads(double farads);
std::string picoseconds(double seconds);
std::string percent(double share);
std::string hertz(double frequency);
std::string verdict(bool pass);

std::string stateLabel(const CheckArc &arc);
SeriesKey arcKey(const std::string &cell, const CheckArc &arc, bool inputRises);

// The lowest-supply corner among the run's, from the corner.json of each.
std::string lowestCorner(const Run &run);

// The series of the arc's own input edge, which must give the arc's output edge.
Series arcSeries(const CellFunction &function, const CheckArc &wanted);

// The good figures or point of a series at one index point. A missing or failed one is an Error naming path.
const Figures &figureAt(const std::vector<Figures> &figures, const SeriesKey &key, double slew, double load,
                        const std::string &path);
const PointRecord &pointAt(const std::vector<PointRecord> &points, const SeriesKey &key, double slew, double load,
                           const std::string &path);

// Index of the largest of misses, the first of equals, where a miss that is not a number counts as the largest. An
// empty list is an Error.
size_t worstIndex(const std::vector<double> &misses);

// build/LIBRARY/CORNER/checks, made when missing, where the checks keep their decks and logs.
std::string checksFolder(const Run &run, const std::string &corner);

} // namespace unceff
