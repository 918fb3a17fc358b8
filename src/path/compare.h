#pragma once

#include "characterise/flow.h"
#include "path/case.h"
#include "path/simulate.h"
#include "path/timing.h"

#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// One stage, or the whole path, at one input slew and path input edge.
struct PathRow {
  bool pathRises = true;
  double slew = 0;
  size_t stage = 0; // the stage count stands for the whole path
  double staDelay = 0, spiceDelay = 0, staSlew = 0, spiceSlew = 0;
  double error() const { return (staDelay - spiceDelay) / spiceDelay; } // OpenSTA against ngspice
};

// The OpenSTA slew test of one stage: its output slew on the path against its held arc's own.
struct SlewTest {
  bool pathRises = true;
  double slew = 0;
  size_t stage = 0;
  StaStage timed;
  bool pass() const { return slewMatchesHeldArc(timed); }
};

struct PathResult {
  PathCase path;
  std::string corner, csv;
  std::vector<PathRow> rows;
  std::vector<SlewTest> slews;      // with every false arc disabled: a miss fails the run
  std::vector<SlewTest> plainSlews; // case analysis alone, which OpenSTA 3.1.0 gets wrong
  std::vector<std::string> slewMisses() const;
};

// The whole comparison of one case at one corner of a build: OpenSTA on lib/unceff_CORNER.lib, twice (case
// analysis alone, then with the disables), and ngspice on the extracted cells in a forked worker. Writes
// path/CASE.CORNER.csv and its inputs under the corner's build folder and prints the table on out.
PathResult runPathCase(const Run &run, const std::string &casePath, const std::string &corner, std::ostream &out);

// The row's stage for a table or CSV: "3 a22oi_1 A1 -> Y", or "path".
std::string rowStage(const PathCase &path, size_t stage);
std::string pathCsv(const PathResult &result);

} // namespace unceff
