#include "check/registry.h"
#include "check/ac.h"
#include "check/cin_edges.h"
#include "check/corners.h"
#include "check/cp_load.h"
#include "check/edge.h"
#include "check/hookup.h"
#include "check/path_case.h"
#include "check/receiver_integ.h"
#include "check/receivers.h"
#include "check/stage_case.h"
#include "check/study_chain.h"
#include "check/study_drive.h"
#include "check/study_results.h"
#include "check/tristate.h"
#include "check/unseen.h"

namespace unceff {

const std::map<std::string, OwnCheck> &ownChecks() {
  static const std::map<std::string, OwnCheck> checks = {
      {"cp-load", {checkCpLoad, false}},
      {"ac", {checkAc, true}},
      {"ac-fa_1", {checkAcFullAdder, true}},
      {"cin-edges", {checkCinEdges, true}},
      {"edge", {checkEdge, true}},
      {"hookup", {checkHookup, true}},
      {"corners", {checkCorners, false}},
      {"unseen", {checkUnseen, false}},
      {"disable", {checkDisable, true}},
      {"dcalc", {checkDcalc, true}},
      {"path-case", {checkPathCase, true}},
      {"receivers", {checkReceivers, true}},
      {"receiver-integ", {checkReceiverInteg, true}},
      {"stage-case", {checkStageCase, true}},
      {"study-copies", {checkStudyCopies, true}},
      {"study-fixed-load", {checkStudyFixedLoad, true}},
      {"study-tristate", {checkStudyTristate, true}},
      {"study-batch", {checkStudyBatch, true}},
      {"study-cin-ratio", {checkStudyCinRatio, false}},
      {"study-cp2", {checkStudyCp2, false}},
  };
  return checks;
}

} // namespace unceff
