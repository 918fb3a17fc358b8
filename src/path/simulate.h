#pragma once

#include "common/config.h"
#include "extract/cellview.h"
#include "liberty/header.h"
#include "path/case.h"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace unceff {

// The values that every path deck template shares: design, corner, models, section, netlists, temperature and vdd.
std::map<std::string, std::string> pathDeckValues(const std::string &design, const Kit &kit, const Corner &corner,
                                                  const std::string &netlists);

// spice/path.sp filled for a case: the kit's models, each cell's extracted netlist, VPWR and VPB at the supply and
// VGND and VNB at 0 on unmetered sources, each held port on a DC source, the path input on vp0 and the load on the
// path output. views holds the cell view of every stage, in stage order.
std::string pathDeck(const std::string &root, const PathCase &path, const Kit &kit, const Corner &corner,
                     const std::vector<CellView> &views);

// Crossings of one stage in a transient of the path deck, in seconds.
struct SpiceStage {
  double inputAt = 0, outputAt = 0;     // the input at its delay threshold, the output at its own
  double inputSlew = 0, outputSlew = 0; // between the slew thresholds, over slew_derate_from_library
  double delay() const { return outputAt - inputAt; }
};

// One net's edge in a transient: where it passes the input and the output delay thresholds and its slew, in
// seconds. A net that does not end at least 95 % along its swing, or that misses a threshold, is an Error naming the
// net; "ends at" in the reason marks a window that was too short.
struct NetEdge {
  double inputAt = 0, outputAt = 0, slew = 0;
};
NetEdge measureNet(const std::vector<double> &time, const std::vector<double> &volts, const Corner &corner,
                   bool rises, const std::string &net);

// Each stage's crossings from the voltages of the path nets p0 .. pN, all sampled at time. A net that does not
// end at least 95 % along its swing, or that misses a threshold, is an Error naming the net; "ends at" in the
// reason marks a window that was too short.
std::vector<SpiceStage> measurePath(const std::vector<double> &time, const std::vector<std::vector<double>> &nets,
                                    const PathCase &path, const Corner &corner, bool pathRises);

} // namespace unceff
