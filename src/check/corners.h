#pragma once

#include "characterise/flow.h"
#include "measure/point.h"

#include <ostream>
#include <vector>

namespace unceff {

// The same point at two corners must differ in delay by more than this share of their mean.
constexpr double kCornerSplit = 0.05;

// One point taken at two corners: the same series and the same slew and load where both grids hold one, else the
// pair of that series nearest in log slew plus log load.
struct CornerMatch {
  PointRecord first, second;
  bool exact = false;
};
// Good points only; the first exact match in the first list's order wins, then the first nearest. No common
// series is an Error.
CornerMatch matchAcrossCorners(const std::vector<PointRecord> &first, const std::vector<PointRecord> &second);
// The delays differ by more than kCornerSplit of their mean.
bool delaysDiffer(double first, double second);

// `unceff check corners`: one point of a22oi_1 at the run's first two corners. Returns 0 on a pass and 1 on a miss
// or a check that cannot run.
int checkCorners(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
