#pragma once

#include "measure/index.h"

namespace unceff::test {

// A small index with one output, shared by the index and refinement tests.
inline CellGrid sampleGrid() {
  CellGrid grid;
  grid.cell = "cell";
  grid.corner = "ss_n40C_1v28";
  grid.slews = {10e-12, 100e-12, 1e-9};
  grid.loads["Y"] = {1e-15, 2e-15, 4e-15, 8e-15};
  return grid;
}

} // namespace unceff::test
