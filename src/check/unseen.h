#pragma once

#include "characterise/flow.h"
#include "measure/unseen.h"

#include <ostream>
#include <set>
#include <string>

namespace unceff {

// The row of signoff/pending that lists an arc left out for missing at unseen points:
// own:unseen:CELL/INPUT/OUTPUT/SENSE/CORNER
std::string unseenPendingKey(const std::string &corner, const ArcVerdict &arc);
// Keys of the own:unseen: rows of a pending file. A missing file, a row with no reason or a row given twice is an
// Error naming the file and line.
std::set<std::string> unseenPendingRows(const std::string &path);

// `unceff check unseen` over every corner and cell of the run: each CELL/unseen.csv is held against the seeded
// plan and the figures, and every miss gets a line on out (every arc does when verbose). An arc that missed is left
// out of the library by the liberty stage and must stand on signoff/pending under unseenPendingKey. Returns 1 on a
// missed arc that is not listed, a listed arc that passed, a cell that cannot be checked or no point at all.
int checkUnseen(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
