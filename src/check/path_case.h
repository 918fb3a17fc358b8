#pragma once

#include "characterise/flow.h"
#include "path/compare.h"

#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// A stage or the whole path passes when OpenSTA lies within this share of ngspice.
constexpr double kPathBound = 0.10;

// The case that `unceff check path-case` runs, under the repository root.
inline const std::string kPathCaseFile = "tests/cases/paths/five_stage.toml";

// Every figure of a result that misses: a stage or the whole path beyond the bound (or not finite), and a stage
// whose OpenSTA slew differs from its held arc's. Each names the corner, edge, slew and stage.
std::vector<std::string> pathMisses(const PathResult &result, double bound = kPathBound);

// `unceff check path-case`: the five-stage case at each corner of the run against ngspice, OpenSTA and unceff's
// own path delay under the gated receiver model alike. A corner whose path holds a receiver that signoff/pending
// lists as left out is not timed by unceff, and the check says so.
int checkPathCase(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
