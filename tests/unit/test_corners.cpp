#include "check/corners.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

// the same point at two corners

TEST(CornerMatch, SameSlewAndLoad) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-11, 1e-15, 100e-12), timedPoint(kState, 1e-10, 5e-15, 200e-12)};
  std::vector<PointRecord> second = {timedPoint(kState, 1e-10, 5e-15, 80e-12), timedPoint(kState, 1e-11, 2e-15, 50e-12)};
  CornerMatch match = matchAcrossCorners(first, second);
  EXPECT_TRUE(match.exact);
  EXPECT_DOUBLE_EQ(match.first.slew, 1e-10);
  EXPECT_DOUBLE_EQ(match.second.load, 5e-15);
}

TEST(CornerMatch, NearestInEitherOrder) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-10, 5e-15, 200e-12)};
  std::vector<PointRecord> second = {timedPoint(kState, 1e-10, 20e-15, 80e-12), timedPoint(kState, 1e-10, 6e-15, 70e-12)};
  CornerMatch match = matchAcrossCorners(first, second);
  EXPECT_FALSE(match.exact);
  EXPECT_DOUBLE_EQ(match.second.load, 6e-15);
  std::reverse(second.begin(), second.end());
  EXPECT_DOUBLE_EQ(matchAcrossCorners(first, second).second.load, 6e-15);
}

TEST(CornerMatch, SkipsFailedPointsAndOtherSeries) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-10, 5e-15, 200e-12, false),
                                    timedPoint(kState, 1e-11, 5e-15, 150e-12)};
  std::vector<PointRecord> second = {timedPoint(kState, 1e-10, 5e-15, 80e-12),
                                     timedPoint("A2=1 B1=1 B2=0", 1e-11, 5e-15, 70e-12),
                                     timedPoint(kState, 1e-11, 7e-15, 90e-12)};
  CornerMatch match = matchAcrossCorners(first, second);
  EXPECT_FALSE(match.exact);
  EXPECT_DOUBLE_EQ(match.first.slew, 1e-11);
  EXPECT_EQ(match.second.state, kState);
  EXPECT_DOUBLE_EQ(match.second.load, 7e-15);
}

TEST(CornerMatch, NoCommonSeriesFails) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-10, 5e-15, 200e-12)};
  std::vector<PointRecord> second = {timedPoint("A2=1 B1=1 B2=0", 1e-10, 5e-15, 80e-12)};
  EXPECT_NE(errorOf([&] { matchAcrossCorners(first, second); }).find("no good point"), std::string::npos);
  EXPECT_FALSE(errorOf([&] { matchAcrossCorners(first, {}); }).empty());
}

// limits

TEST(Limits, CornerDelaysMustSplitByFivePercent) {
  // mean 100 ps
  EXPECT_TRUE(delaysDiffer(102.51e-12, 97.49e-12));
  EXPECT_TRUE(delaysDiffer(97.49e-12, 102.51e-12));
  EXPECT_FALSE(delaysDiffer(102.49e-12, 97.51e-12));
  EXPECT_FALSE(delaysDiffer(97.51e-12, 102.49e-12));
  EXPECT_FALSE(delaysDiffer(NAN, 1e-10));
}

// the whole check on a scratch build

TEST_F(ScratchBuild, CornersPass) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 300e-12)});
  writePoints("tt_025C_1v80", {timedPoint(kState, 1e-10, 5e-15, 100e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 0) << out.str() << error.str();
  EXPECT_NE(out.str().find("the same point"), std::string::npos) << out.str();
  EXPECT_EQ(error.str(), "");
}

TEST_F(ScratchBuild, CornersWithEqualDelaysFail) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 100e-12)});
  writePoints("tt_025C_1v80", {timedPoint(kState, 1e-10, 5e-15, 102e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("differ by"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersSharingOneFolderFail) {
  run.corners = {"ss_n40C_1v28", "ss_n40C_1v28"};
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 100e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("share the folder"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersMissingFileFails) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 300e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find(cellFolder("tt_025C_1v80") + "/points.csv"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersGarbledFileFails) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 300e-12)});
  writeFileAtomic(cellFolder("tt_025C_1v80") + "/points.csv", pointsHeader() + "\nsky130_fd_sc_hd__a22oi_1,A1,Y\n");
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("tt_025C_1v80"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersNeedTwo) {
  run.corners = {"ss_n40C_1v28"};
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("needs two"), std::string::npos) << error.str();
}
