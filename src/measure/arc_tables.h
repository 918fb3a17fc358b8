#pragma once

#include "cell/function.h"
#include "measure/index.h"
#include "measure/left_out.h"
#include "measure/point.h"

#include <string>
#include <vector>

namespace unceff {

// The arc-level Cin and Cp tables of one cell in long form: a CSV row per index point of every arc, side state
// and input edge, on the committed index of the delay tables.
struct ArcTableRows {
  std::string rows;                 // CSV lines without the header
  std::vector<std::string> leftOut; // a line for each series that was left out, naming it and the reason
  std::vector<LeftOut> series;      // the same series for the run's summary, with no stage or corner
};

std::string arcTablesHeader();

// A series with a missing or failed point, or with figures off the committed index, is left out whole.
ArcTableRows arcTableRows(const CellFunction &function, const CellGrid &grid, const std::vector<Figures> &figures);

} // namespace unceff
