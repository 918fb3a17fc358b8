#pragma once

#include "characterise/flow.h"
#include "net/network.h"
#include "path/generate.h"

#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// The files of one routed path at one corner, under CORNER/paths/PATH/.
struct PathFiles {
  std::string folder, verilog, placement, spef, def, routeLog, stages, nets, staLog, crossings;
};
PathFiles pathFiles(const Run &run, const std::string &corner, const std::string &path);

// The stage estimates of every path edge and input slew as CSV.
std::string stagesCsv(const std::string &corner, const PathCase &path,
                      const std::vector<std::vector<StageEstimate>> &estimates, const std::vector<bool> &edges,
                      const std::vector<double> &slews);

// One row a net: its driver, size and totals, the SPEF's total beside the network's.
std::string netsCsv(const std::map<std::string, RcNetwork> &networks);

// Each stage's load after routing: the extracted net's capacitance, the receiver's largest Cin (or the path load),
// and a three-state output's own capacitance. A stage above its driver's top load index is an Error naming it.
std::vector<double> routedLoads(const PathSet &set, const PathCase &path, const CornerCells &cells,
                                const std::map<std::string, RcNetwork> &networks, const std::string &where);

// The cells of the build's written library, read from its cell groups.
std::vector<std::string> libraryCells(const std::string &liberty);

// `unceff nets`: for every path of the set (or those named) at every corner of the run: the stage estimates and
// their refusals, Verilog and placement, route and extraction in OpenROAD, the SPEF read into RC networks, the
// routed loads, OpenSTA's reading of the path with its SPEF, and the ngspice run of the path deck. Paths run in
// parallel on the run's workers, each in a process of its own. Returns 0 when every path passed, 1 otherwise;
// a path that fails keeps the files it wrote and leaves the others' alone. With estimateOnly, the estimates alone
// are written and nothing is routed.
int netsStage(const Run &run, const std::string &file, const std::vector<std::string> &only, bool estimateOnly,
              std::ostream &out);

} // namespace unceff
