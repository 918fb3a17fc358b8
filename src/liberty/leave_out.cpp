#include "liberty/leave_out.h"
#include "common/error.h"

#include <algorithm>

namespace unceff {

std::vector<std::string> leaveOutMissedArcs(CellGroup &cell, const std::vector<UnseenRow> &rows) {
  std::vector<std::string> lines;
  for (const ArcVerdict &arc : arcVerdicts(rows)) {
    if (arc.misses == 0)
      continue;
    if (arc.cell != cell.name)
      throw Error(cell.name + ": unseen points of " + arc.cell + " given to its Liberty group");

    size_t removed = 0;
    for (PinGroup &pin : cell.pins) {
      if (pin.name != arc.output)
        continue;
      auto missed = [&](const TimingGroup &timing) {
        return timing.relatedPin == arc.input && timing.sense == arc.sense;
      };
      auto from = std::remove_if(pin.timings.begin(), pin.timings.end(), missed);
      removed += static_cast<size_t>(pin.timings.end() - from);
      pin.timings.erase(from, pin.timings.end());
    }
    if (removed == 0)
      throw Error(cell.name + ": the arc " + arc.input + " -> " + arc.output + " " + arc.sense +
                  " missed at unseen points but has no timing group to leave out");
    lines.push_back(describeArc(arc) + ", so the arc is left out");
  }
  return lines;
}

} // namespace unceff
