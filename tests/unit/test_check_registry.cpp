#include "check/ac.h"
#include "check/cin_edges.h"
#include "check/corners.h"
#include "check/cp_load.h"
#include "check/edge.h"
#include "check/hookup.h"
#include "check/path_case.h"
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
  for (const auto &[name, function] : checks)
    names.push_back(name);
  EXPECT_EQ(names, (std::vector<std::string>{"ac", "ac-fa_1", "cin-edges", "corners", "cp-load", "dcalc", "disable", "edge", "hookup", "path-case", "unseen"}));
  EXPECT_EQ(checks.at("cp-load"), &checkCpLoad);
  EXPECT_EQ(checks.at("ac"), &checkAc);
  EXPECT_EQ(checks.at("ac-fa_1"), &checkAcFullAdder);
  EXPECT_EQ(checks.at("cin-edges"), &checkCinEdges);
  EXPECT_EQ(checks.at("edge"), &checkEdge);
  EXPECT_EQ(checks.at("hookup"), &checkHookup);
  EXPECT_EQ(checks.at("corners"), &checkCorners);
  EXPECT_EQ(checks.at("unseen"), &checkUnseen);
  EXPECT_EQ(checks.at("disable"), &checkDisable);
  EXPECT_EQ(checks.at("dcalc"), &checkDcalc);
  EXPECT_EQ(checks.at("path-case"), &checkPathCase);
}

TEST_F(ScratchBuild, EveryRegisteredCheckFailsOnAnEmptyBuild) {
  for (const auto &[name, check] : ownChecks()) {
    std::ostringstream out, error;
    EXPECT_EQ(check(run, false, out, error), 1) << name;
    EXPECT_NE(error.str().find(folder.string()), std::string::npos) << name << ": " << error.str();
  }
}
