#pragma once

#include "characterise/flow.h"
#include "path/dcalc.h"

#include <string>
#include <vector>

namespace unceff {

// What the delay calculation reads of the cells of a build at one corner: each cell's figures, and the rise and
// fall capacitance of each input pin as the liberty stage assembles them from the same figures. A cell whose
// figures, grid, function or view is missing is an Error naming the file.
DcalcCells readDcalcCells(const Run &run, const std::string &corner, const std::vector<std::string> &cells);

// The cells of the list that the corner's written library holds, so that a cell the library leaves out is never
// timed by unceff: the delay calculation then refuses any stage of it, naming the stage.
std::vector<std::string> writtenCells(const Run &run, const std::string &corner, const std::vector<std::string> &cells);

} // namespace unceff
