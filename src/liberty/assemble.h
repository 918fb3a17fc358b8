#pragma once

#include "cell/function.h"
#include "extract/cellview.h"
#include "liberty/library.h"
#include "measure/index.h"
#include "measure/point.h"

#include <vector>

namespace unceff {

// A cell's Liberty group from its measured figures: an arc per side state with when and sdf_cond, and the
// unconditional arc as the pointwise slowest state, each with its receiver capacitance. An input's pin-level
// receiver capacitance is the largest over its arcs and side states at the middle load of each. A missing or
// failed point is an error naming it, and the caller leaves the cell out.
CellGroup assembleCell(const CellView &cell, const CellFunction &function, const CellGrid &grid,
                       const std::vector<Figures> &figures);

// The middle of an axis, the geometric mean of its ends, which is an index point of the base grid.
double middleOf(const std::vector<double> &axis);

} // namespace unceff
