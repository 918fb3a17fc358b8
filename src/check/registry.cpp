#include "check/registry.h"
#include "check/ac.h"
#include "check/cin_edges.h"
#include "check/corners.h"
#include "check/cp_load.h"
#include "check/edge.h"
#include "check/hookup.h"
#include "check/path_case.h"
#include "check/tristate.h"
#include "check/unseen.h"

namespace unceff {

const std::map<std::string, CheckFunction> &ownChecks() {
  static const std::map<std::string, CheckFunction> checks = {
      {"cp-load", checkCpLoad},
      {"ac", checkAc},
      {"ac-fa_1", checkAcFullAdder},
      {"cin-edges", checkCinEdges},
      {"edge", checkEdge},
      {"hookup", checkHookup},
      {"corners", checkCorners},
      {"unseen", checkUnseen},
      {"disable", checkDisable},
      {"dcalc", checkDcalc},
      {"path-case", checkPathCase},
  };
  return checks;
}

} // namespace unceff
