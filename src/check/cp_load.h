#pragma once

#include "cell/function.h"
#include "characterise/flow.h"
#include "measure/index.h"
#include "measure/measure.h"
#include "measure/point.h"

#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// Cp of a series may move across the load axis by less than this share of the change in CL. CL left in Cp
// moves it by the whole change.
constexpr double kCpLoadShare = 0.5;

// Cp of one series at the smallest and the largest load of its output, at one slew.
struct LoadSpan {
  SeriesKey series;
  std::string outputEdge;
  double slew = 0;
  double lowLoad = 0, highLoad = 0; // index loads
  double lowCl = 0, highCl = 0;     // capacitance placed in the deck
  double lowCp = 0, highCp = 0;
};

// True when Cp moves by at least kCpLoadShare of the change in CL.
bool followsLoad(const LoadSpan &span);

// One span for every arc, side state and input edge of the function, at the grid's middle slew. A series, or a
// point of it at either load, that is missing or failed is an error naming it.
std::vector<LoadSpan> loadSpans(const CellFunction &function, const CellGrid &grid,
                                const std::vector<Figures> &figures);

// Corner, cell, input and output with their edges, side state and slew, then both Cp values, the change in CL
// and the limit, in one line.
std::string describeSpan(const std::string &corner, const LoadSpan &span);

// `unceff check cp-load` over every corner and cell of the run. A series that follows the load gets a line on out
// (every series does when verbose), a cell that cannot be checked gets one on error, and a summary ends on out.
// Returns 1 on a miss or on a cell that cannot be checked, else 0.
int checkCpLoad(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
