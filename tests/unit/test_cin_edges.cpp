#include "check/cin_edges.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

// the edge pair with the widest Cin gap

TEST(EdgeGap, PicksWidestShareInEitherOrder) {
  std::vector<Figures> figures = {
      cinFigure("rise", 1e-11, 1e-15, 2.0e-15), cinFigure("fall", 1e-11, 1e-15, 1.9e-15),
      cinFigure("rise", 1e-10, 1e-15, 2.0e-15), cinFigure("fall", 1e-10, 1e-15, 1.6e-15),
      cinFigure("rise", 1e-9, 1e-15, 1.0e-15), cinFigure("fall", 1e-9, 1e-15, 1.1e-15),
  };
  EdgeGap gap = widestEdgeGap(figures, key("rise"), key("fall"));
  EXPECT_DOUBLE_EQ(gap.slew, 1e-10);
  EXPECT_DOUBLE_EQ(gap.rise, 2.0e-15);
  EXPECT_DOUBLE_EQ(gap.fall, 1.6e-15);
  EXPECT_EQ(gap.searched, 3u);
  EXPECT_NEAR(gap.difference(), 0.4e-15, 1e-27);
  EXPECT_NEAR(gap.share(), 0.4 / 1.8, 1e-12);

  // the same gap with fall above rise, and the widest point first and last
  std::vector<Figures> swapped = {
      cinFigure("rise", 1e-10, 1e-15, 1.6e-15), cinFigure("fall", 1e-10, 1e-15, 2.0e-15),
      cinFigure("rise", 1e-11, 1e-15, 2.0e-15), cinFigure("fall", 1e-11, 1e-15, 1.9e-15),
  };
  gap = widestEdgeGap(swapped, key("rise"), key("fall"));
  EXPECT_DOUBLE_EQ(gap.slew, 1e-10);
  EXPECT_DOUBLE_EQ(gap.fall, 2.0e-15);
  std::reverse(swapped.begin(), swapped.end());
  EXPECT_DOUBLE_EQ(widestEdgeGap(swapped, key("rise"), key("fall")).slew, 1e-10);
}

TEST(EdgeGap, RelativeNotAbsolute) {
  // 0.2 fF on 1 fF is wider than 0.3 fF on 3 fF
  std::vector<Figures> figures = {
      cinFigure("rise", 1e-11, 1e-15, 3.3e-15), cinFigure("fall", 1e-11, 1e-15, 3.0e-15),
      cinFigure("rise", 1e-10, 1e-15, 1.1e-15), cinFigure("fall", 1e-10, 1e-15, 0.9e-15),
  };
  EXPECT_DOUBLE_EQ(widestEdgeGap(figures, key("rise"), key("fall")).slew, 1e-10);
}

TEST(EdgeGap, SkipsFailedAndUnpairedPoints) {
  std::vector<Figures> figures = {
      cinFigure("rise", 1e-11, 1e-15, 2.0e-15), cinFigure("fall", 1e-11, 1e-15, 1.9e-15),
      cinFigure("rise", 1e-10, 1e-15, 2.0e-15), cinFigure("fall", 1e-10, 1e-15, 1.0e-15, false),
      cinFigure("rise", 1e-9, 1e-15, 3.0e-15), cinFigure("fall", 1e-9, 2e-15, 1.0e-15),
  };
  EdgeGap gap = widestEdgeGap(figures, key("rise"), key("fall"));
  EXPECT_DOUBLE_EQ(gap.slew, 1e-11);
  EXPECT_EQ(gap.searched, 1u);
}

TEST(EdgeGap, TiesKeepTheFirst) {
  std::vector<Figures> figures = {
      cinFigure("rise", 1e-11, 1e-15, 2.0e-15), cinFigure("fall", 1e-11, 1e-15, 1.0e-15),
      cinFigure("rise", 1e-10, 1e-15, 4.0e-15), cinFigure("fall", 1e-10, 1e-15, 2.0e-15),
  };
  EXPECT_DOUBLE_EQ(widestEdgeGap(figures, key("rise"), key("fall")).slew, 1e-11);
}

TEST(EdgeGap, NoCommonPointFails) {
  std::vector<Figures> figures = {cinFigure("rise", 1e-11, 1e-15, 2.0e-15), cinFigure("fall", 1e-10, 1e-15, 1.9e-15)};
  std::string message = errorOf([&] { widestEdgeGap(figures, key("rise"), key("fall")); });
  EXPECT_NE(message.find("no good point common"), std::string::npos) << message;
  EXPECT_FALSE(errorOf([] { widestEdgeGap({}, key("rise"), key("fall")); }).empty());
}

TEST(EdgeGap, ZeroCinFails) {
  std::vector<Figures> figures = {cinFigure("rise", 1e-11, 1e-15, 0), cinFigure("fall", 1e-11, 1e-15, 1.9e-15)};
  EXPECT_NE(errorOf([&] { widestEdgeGap(figures, key("rise"), key("fall")); }).find("not both positive"),
            std::string::npos);
}

TEST(EdgeGap, TwoPercentFloor) {
  EdgeGap gap;
  gap.rise = 1.0101e-15;
  gap.fall = 0.9899e-15; // 2.02 % of the mean
  EXPECT_TRUE(edgesApart(gap));
  gap.rise = 1.0099e-15;
  gap.fall = 0.9901e-15; // 1.98 %
  EXPECT_FALSE(edgesApart(gap));
  std::swap(gap.rise, gap.fall);
  EXPECT_FALSE(edgesApart(gap));
}

TEST(EdgeGap, EdgeBoundIsHalfTheGap) {
  EdgeGap gap;
  gap.rise = 2.0e-15;
  gap.fall = 1.6e-15; // bound 0.2 fF
  EXPECT_TRUE(edgeAgrees(2.0e-15, 2.199e-15, gap));
  EXPECT_TRUE(edgeAgrees(2.0e-15, 1.801e-15, gap));
  EXPECT_FALSE(edgeAgrees(2.0e-15, 2.201e-15, gap));
  EXPECT_FALSE(edgeAgrees(2.0e-15, 1.799e-15, gap));
  // a swapped edge and a factor of 2 both fail
  EXPECT_FALSE(edgeAgrees(gap.rise, gap.fall, gap));
  EXPECT_FALSE(edgeAgrees(gap.fall, gap.rise, gap));
  EXPECT_FALSE(edgeAgrees(gap.rise, 2 * gap.rise, gap));
  EXPECT_FALSE(edgeAgrees(gap.rise, 0.5 * gap.rise, gap));
  EXPECT_FALSE(edgeAgrees(gap.rise, NAN, gap));
}

// decks, filled without running them

TEST(Decks, EdgeRampAsTheArcBench) {
  BenchContext bench = context();
  double slew = 0.5e-9, ramp = slew / 0.6, start = 5e-12 + 0.02 * ramp;
  std::string deck = edgeChargeDeck(bench, "A1", false, {{"A2", 1}, {"B1", 0}, {"B2", 0}}, "Y", slew, 5e-15, 3e-9, 1.5e-12);
  std::string pwl = "va1 a1 0 pwl(0 1.28 " + formatNumber(start, 12) + " 1.28 " + formatNumber(start + ramp, 12) +
                    " 0 3e-08 0)";
  EXPECT_TRUE(hasLine(deck, pwl)) << deck;
  EXPECT_TRUE(hasLine(deck, "va2 a2 0 1.28")) << deck;
  EXPECT_TRUE(hasLine(deck, "vb1 b1 0 0")) << deck;
  EXPECT_TRUE(hasLine(deck, "cl_y y 0 5e-15")) << deck;
  EXPECT_TRUE(hasLine(deck, "vvnb vnb 0 0 $ not metered")) << deck;
  EXPECT_TRUE(hasLine(deck, "tran 1.5e-12 3e-09 0 1.5e-12")) << deck;
  // a falling input passes 90 % of the supply first
  EXPECT_TRUE(hasLine(deck, "meas tran input_10 when v(a1)=1.152 fall=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_90 when v(a1)=0.128 fall=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_charge integ i(va1) from=$&input_10 to=$&input_90")) << deck;
}

TEST(Decks, EdgeMissingSideLevelFails) {
  std::string message =
      errorOf([] { edgeChargeDeck(context(), "A1", true, {{"A2", 1}, {"B1", 0}}, "Y", 1e-10, 1e-15, 1e-9, 1e-12); });
  EXPECT_NE(message.find("B2"), std::string::npos) << message;
}

// the whole check on a scratch build, where it fails before any simulator would start

TEST_F(ScratchBuild, CinEdgesTooCloseFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  writeFigures(cellFolder("ss_n40C_1v28") + "/figures.csv",
               {cinFigure("rise", 1e-10, 1e-15, 1.01e-15), cinFigure("fall", 1e-10, 1e-15, 1.0e-15)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCinEdges(run, false, out, error), 1);
  EXPECT_NE(error.str().find("cannot tell them apart"), std::string::npos) << error.str();
  EXPECT_FALSE(fs::exists(run.paths("ss_n40C_1v28").root + "/checks"));
}
