#include "characterise/bench.h"
#include "check/hookup.h"
#include "check_fixture.h"
#include "support.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

// a22oi_1's ports with a second output Z, as the metered copy of a two-output cell would give them
BenchContext twoOutputs() {
  BenchContext result = context();
  result.subckt = kCell + "__metered";
  result.cell.ports.push_back({"Z", "output", "signal"});
  for (const std::string output : {"Y", "Z"}) {
    SupplyPair pair{"VPWR_" + output, "VGND_" + output};
    result.outputSupplies[output] = pair;
    result.cell.ports.push_back({pair.power, "inout", "power"});
    result.cell.ports.push_back({pair.ground, "inout", "ground"});
  }
  result.quietSupplies = {"VPWR_QUIET", "VGND_QUIET"};
  result.cell.ports.push_back({"VPWR_QUIET", "inout", "power"});
  result.cell.ports.push_back({"VGND_QUIET", "inout", "ground"});
  return result;
}

} // namespace

TEST(Supplies, OutputPairsAreMeteredAndQuietOnesAreNot) {
  std::string lines = supplyLines(twoOutputs());
  EXPECT_TRUE(hasLine(lines, "vvpwr vpwr 0 1.28")) << lines;
  EXPECT_TRUE(hasLine(lines, "vvpwr_y vpwr_y 0 1.28")) << lines;
  EXPECT_TRUE(hasLine(lines, "vvgnd_z vgnd_z 0 0")) << lines;
  EXPECT_TRUE(hasLine(lines, "vvpwr_quiet vpwr_quiet 0 1.28 $ not metered")) << lines;
  EXPECT_TRUE(hasLine(lines, "vvpb vpb 0 1.28 $ not metered")) << lines;
  EXPECT_EQ(count(lines, "not metered"), 4u) << lines;
}

TEST(Supplies, EachOutputIntegratesTheKitPairAndItsOwn) {
  BenchContext bench = twoOutputs();
  MeteredSources y = meteredSources(bench, "Y"), z = meteredSources(bench, "Z");
  EXPECT_EQ(y.power, (std::vector<std::string>{"vvpwr", "vvpwr_y"}));
  EXPECT_EQ(y.ground, (std::vector<std::string>{"vvgnd", "vvgnd_y"}));
  EXPECT_EQ(z.power, (std::vector<std::string>{"vvpwr", "vvpwr_z"}));
  EXPECT_EQ(z.ground, (std::vector<std::string>{"vvgnd", "vvgnd_z"}));
}

TEST(Supplies, SingleOutputCellKeepsTheKitPair) {
  MeteredSources y = meteredSources(context(), "Y");
  EXPECT_EQ(y.power, (std::vector<std::string>{"vvpwr"}));
  EXPECT_EQ(y.ground, (std::vector<std::string>{"vvgnd"}));
}

TEST(Supplies, OutputWithoutPairFails) {
  std::string message = errorOf([] { meteredSources(twoOutputs(), "W"); });
  EXPECT_NE(message.find("output W has no metered supply pair"), std::string::npos) << message;
}

TEST(Supplies, OnlyBodiesAreBodies) {
  BenchContext bench = twoOutputs();
  for (const Port &port : bench.cell.ports)
    EXPECT_EQ(isBody(bench, port), port.name == "VPB" || port.name == "VNB") << port.name;
}

TEST(Supplies, HookupTiesBodiesAndLeavesPairsAndQuietSupplies) {
  BenchContext bench = twoOutputs();
  std::string deck = "* title\n" + supplyLines(bench) + ".end\n";
  std::string tied = tieBodies(deck, bench);
  EXPECT_TRUE(hasLine(tied, "vvpb vpb vpwr 0")) << tied;
  EXPECT_TRUE(hasLine(tied, "vvnb vnb vgnd 0")) << tied;
  EXPECT_TRUE(hasLine(tied, "vvpwr_y vpwr_y 0 1.28")) << tied;
  EXPECT_TRUE(hasLine(tied, "vvgnd_quiet vgnd_quiet 0 0 $ not metered")) << tied;
}

TEST(Supplies, MeteredCurrentIsIddLessIss) {
  BenchContext context;
  context.kit.power = "VPWR";
  context.kit.ground = "VGND";
  MeteredSources metered = meteredSources(context, "Y");
  EXPECT_EQ(meteredBranches(metered), (std::vector<std::string>{"vvpwr#branch", "vvgnd#branch"}));
  Session::Vectors vectors;
  vectors.time = {0, 1e-9};
  // VPWR delivers 3 uA then 1 uA (negative through its source), VGND takes 2 uA then 0.5 uA
  vectors.values["vvpwr#branch"] = {-3e-6, -1e-6};
  vectors.values["vvgnd#branch"] = {2e-6, 0.5e-6};
  std::vector<double> current = meteredCurrent(vectors, metered);
  ASSERT_EQ(current.size(), 2u);
  EXPECT_DOUBLE_EQ(current[0], 3e-6 - 2e-6);
  EXPECT_DOUBLE_EQ(current[1], 1e-6 - 0.5e-6);
  EXPECT_EQ(meteredSaves(context), " vvpwr#branch vvgnd#branch");
}
