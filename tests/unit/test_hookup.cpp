#include "check/hookup.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

// the tied hookup

TEST(Hookup, TiesBothBodiesToTheMeteredRails) {
  BenchContext bench = context();
  std::string deck = "* title\n" + supplyLines(bench) + "xdut a1 a2 b1 b2 vgnd vnb vpb vpwr y cell\n.end\n";
  std::string tied = tieBodies(deck, bench);
  EXPECT_TRUE(hasLine(tied, "vvpb vpb vpwr 0")) << tied;
  EXPECT_TRUE(hasLine(tied, "vvnb vnb vgnd 0")) << tied;
  EXPECT_TRUE(hasLine(tied, "vvpwr vpwr 0 1.28")) << tied;
  EXPECT_TRUE(hasLine(tied, "vvgnd vgnd 0 0")) << tied;
  EXPECT_EQ(split(tied, '\n').size(), split(deck, '\n').size());
  EXPECT_EQ(tied.find("not metered"), std::string::npos) << tied;
}

TEST(Hookup, MissingBodySourceFails) {
  BenchContext bench = context();
  std::string deck = "* title\nvvpwr vpwr 0 1.28\nvvgnd vgnd 0 0\nvvpb vpb 0 1.28\n.end\n";
  std::string message = errorOf([&] { tieBodies(deck, bench); });
  EXPECT_NE(message.find("vvnb"), std::string::npos) << message;
}

TEST(Hookup, CellWithoutBodiesFails) {
  BenchContext bench = context();
  std::vector<Port> ports;
  for (const Port &port : bench.cell.ports)
    if (port.name != "VPB" && port.name != "VNB")
      ports.push_back(port);
  bench.cell.ports = ports;
  std::string message = errorOf([&] { tieBodies("* title\n.end\n", bench); });
  EXPECT_NE(message.find("no body pin"), std::string::npos) << message;
}

// limits

TEST(Limits, HookupMustSplitByMoreThanOneFemtofarad) {
  EXPECT_TRUE(hookupSplits(1.49e-15, 3.66e-15));
  EXPECT_TRUE(hookupSplits(3.66e-15, 1.49e-15));
  EXPECT_TRUE(hookupSplits(2e-15, 3.001e-15));
  EXPECT_FALSE(hookupSplits(2e-15, 2.999e-15));
  EXPECT_FALSE(hookupSplits(2.999e-15, 2e-15));
  EXPECT_FALSE(hookupSplits(NAN, 3e-15));
}

TEST(Limits, MeasureFormulas) {
  PointRecord point = timedPoint(kState, 5e-10, 5e-15, 3e-10);
  point.supplyCharge = -(5e-15 + 3.66e-15) * 0.8 * kVdd;
  point.inputCharge = 1.9e-15 * 0.8 * kVdd;
  EXPECT_NEAR(cpOf(point), 3.66e-15, 1e-24);
  EXPECT_NEAR(cinOf(point), 1.9e-15, 1e-24);
  EXPECT_NEAR(delayOf(point), 3e-10, 1e-20);
}
