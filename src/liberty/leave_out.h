#pragma once

#include "liberty/library.h"
#include "measure/unseen.h"

#include <string>
#include <vector>

namespace unceff {

// Takes every timing group of each arc with an unseen miss (related pin, output and sense, the conditional groups
// and the unconditional one) out of the cell, and returns a line for lib/left_out.txt for each arc taken out. An arc
// that the cell lacks is an Error. The liberty stage then leaves out the whole cell, so that nothing links to it
// with a path untimed.
std::vector<std::string> leaveOutMissedArcs(CellGroup &cell, const std::vector<UnseenRow> &rows);

} // namespace unceff
