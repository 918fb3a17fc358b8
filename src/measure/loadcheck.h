#pragma once

#include "cell/function.h"
#include "characterise/flow.h"
#include "characterise/grid.h"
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

// "CORNER CELL input A rise, output Y fall, state B=1: Cp 1.2 fF at CL 0.5 fF, 1.4 fF at CL 36 fF, ..."
std::string describeSpan(const std::string &corner, const LoadSpan &span);

// `unceff check cp-load`: every corner and cell of the run. Prints a line for each series that follows the load
// (every series when verbose) and a summary. Returns 1 on a miss or when a cell cannot be checked, else 0.
int checkCpLoad(const Run &run, bool verbose, std::ostream &out);

} // namespace unceff
