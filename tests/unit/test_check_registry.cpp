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
#include "check/registry.h"
#include "check/tristate.h"
#include "check/unseen.h"
#include "check_fixture.h"
#include "support.h"

#include <gtest/gtest.h>

#include <sstream>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

// every check on an empty build

TEST_F(ScratchBuild, EmptyBuildFailsEveryCheck) {
  for (auto check : {checkAc, checkCinEdges, checkHookup, checkCorners}) {
    std::ostringstream out, error;
    EXPECT_EQ(check(run, false, out, error), 1);
    EXPECT_NE(error.str().find(folder.string()), std::string::npos) << error.str();
  }
}

// the names `unceff check` takes

TEST(CheckRegistry, EveryCheckByItsName) {
  const auto &checks = ownChecks();
  std::vector<std::string> names;
  for (const auto &[name, entry] : checks)
    names.push_back(name);
  EXPECT_EQ(names, (std::vector<std::string>{"ac", "ac-fa_1", "cin-edges", "corners", "cp-load", "dcalc", "disable",
                                             "edge", "hookup", "path-case", "receiver-integ", "receivers",
                                             "stage-case", "study-batch", "study-cin-ratio", "study-copies",
                                             "study-cp2", "study-fixed-load", "study-tristate", "unseen"}));
  EXPECT_EQ(checks.at("cp-load").function, &checkCpLoad);
  EXPECT_EQ(checks.at("ac").function, &checkAc);
  EXPECT_EQ(checks.at("ac-fa_1").function, &checkAcFullAdder);
  EXPECT_EQ(checks.at("cin-edges").function, &checkCinEdges);
  EXPECT_EQ(checks.at("edge").function, &checkEdge);
  EXPECT_EQ(checks.at("hookup").function, &checkHookup);
  EXPECT_EQ(checks.at("corners").function, &checkCorners);
  EXPECT_EQ(checks.at("unseen").function, &checkUnseen);
  EXPECT_EQ(checks.at("disable").function, &checkDisable);
  EXPECT_EQ(checks.at("dcalc").function, &checkDcalc);
  EXPECT_EQ(checks.at("path-case").function, &checkPathCase);
  EXPECT_EQ(checks.at("receivers").function, &checkReceivers);
  EXPECT_EQ(checks.at("receiver-integ").function, &checkReceiverInteg);
  EXPECT_EQ(checks.at("stage-case").function, &checkStageCase);
  EXPECT_EQ(checks.at("study-copies").function, &checkStudyCopies);
  EXPECT_EQ(checks.at("study-fixed-load").function, &checkStudyFixedLoad);
  EXPECT_EQ(checks.at("study-tristate").function, &checkStudyTristate);
  EXPECT_EQ(checks.at("study-batch").function, &checkStudyBatch);
  EXPECT_EQ(checks.at("study-cin-ratio").function, &checkStudyCinRatio);
  EXPECT_EQ(checks.at("study-cp2").function, &checkStudyCp2);
}

TEST_F(ScratchBuild, EveryRegisteredCheckFailsOnAnEmptyBuild) {
  for (const auto &[name, check] : ownChecks()) {
    std::ostringstream out, error;
    EXPECT_EQ(check.function(run, false, out, error), 1) << name;
    EXPECT_NE(error.str().find(folder.string()), std::string::npos) << name << ": " << error.str();
  }
}

// ngspice runs in ac and ac-fa_1 (ngspice -b), cin-edges, edge and receiver-integ (ngspice -b), hookup, disable and
// dcalc (a session), path-case, receivers and stage-case (a session each) and the study's chain checks (a session,
// and ngspice -b in study-batch); cp-load, corners, unseen, study-cin-ratio and study-cp2 read the build's files only

TEST(CheckRegistry, EachCheckSaysWhetherItSimulates) {
  std::vector<std::string> simulating, reading;
  for (const auto &[name, check] : ownChecks())
    (check.simulates ? simulating : reading).push_back(name);
  EXPECT_EQ(simulating, (std::vector<std::string>{"ac", "ac-fa_1", "cin-edges", "dcalc", "disable", "edge", "hookup",
                                                  "path-case", "receiver-integ", "receivers", "stage-case",
                                                  "study-batch", "study-copies", "study-fixed-load",
                                                  "study-tristate"}));
  EXPECT_EQ(reading, (std::vector<std::string>{"corners", "cp-load", "study-cin-ratio", "study-cp2", "unseen"}));
}
