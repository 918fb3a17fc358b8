#pragma once

#include "characterise/flow.h"
#include "path/stage_case.h"

#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// The case that `unceff check stage-case` runs, under the repository root.
inline const std::string kStageCaseFile = "tests/cases/stage_case/a22oi_1.toml";
// Passes of the path calculation that places the stage
constexpr int kStageCasePasses = 20;

// The case's CSV rows of one corner, a header first: per point and load, the receiver's capacitances, ngspice's and
// unceff's delay and slew, and each one's error against the real receiver.
std::string stageCaseCsv(const std::string &corner, const std::vector<StageCasePoint> &points);

// Every figure of the points that is not finite, named by corner, point and load.
std::vector<std::string> stageCaseGaps(const std::string &corner, const std::vector<StageCasePoint> &points);

// `unceff check stage-case`: a report, which passes when every run completed and every figure is finite.
int checkStageCase(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
