#pragma once

#include "characterise/flow.h"

#include <ostream>

namespace unceff {

// `unceff check unseen` over every corner and cell of the run: each CELL/unseen.csv is held against the seeded
// plan and the figures, and every miss gets a line on out (every arc does when verbose). A cell whose file is
// missing, cut, garbled or stale gets a line on error. Returns 1 on any miss or cell that cannot be checked, else 0.
int checkUnseen(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
