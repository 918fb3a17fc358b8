#pragma once

#include "cell/function.h"
#include "extract/cellview.h"
#include "liberty/library.h"
#include "measure/index.h"
#include "measure/point.h"

#include <set>
#include <string>
#include <vector>

namespace unceff {

// A cell's Liberty group from its measured figures: an arc per side state with when and sdf_cond, and the
// unconditional arc as the pointwise slowest state, each with its receiver capacitance. An input's pin-level
// receiver capacitance is the largest over its arcs and side states at the middle load of each. A missing or
// failed point is an error naming it, and the caller leaves the cell out. An input of pinOnly gets its pin
// capacitance and no timing group, from series that hold the middle slew at the middle load and the next load up,
// and nothing else.
CellGroup assembleCell(const CellView &cell, const CellFunction &function, const CellGrid &grid,
                       const std::vector<Figures> &figures, const std::set<std::string> &pinOnly = {});

// The middle of an axis, the geometric mean of its ends, which is an index point of the base grid.
double middleOf(const std::vector<double> &axis);

} // namespace unceff
