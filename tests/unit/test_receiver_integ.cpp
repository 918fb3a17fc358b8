#include "check/batch.h"
#include "check/receiver_integ.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/index.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

// thresholds that differ on each edge, so that a swapped pair shows
Corner unequalCorner() {
  Corner corner = context().corner;
  corner.inputThresholdRise = 0.45;
  corner.inputThresholdFall = 0.55;
  corner.slewLowerRise = 0.2;
  corner.slewUpperRise = 0.7;
  corner.slewLowerFall = 0.3;
  corner.slewUpperFall = 0.8;
  return corner;
}

Figures receiverFigure(const std::string &edge, double slew, double load, const std::string &benchEdge) {
  Figures figure = cinFigure(edge, slew, load, 2e-15);
  figure.point.benchEdge = benchEdge;
  figure.point.vdd = kVdd;
  figure.delay = figure.transition = 1e-10;
  figure.cp = 1e-15;
  figure.cpFloor = 1e-16;
  figure.receiverCapacitance1 = 1.8e-15;
  figure.receiverCapacitance2 = 2.2e-15;
  figure.libertyReceiver1 = 1.9e-15;
  figure.libertyReceiver2 = 2.1e-15;
  return figure;
}

} // namespace

// the 5 % bound, taken of ngspice's figure

TEST(ReceiverInteg, FivePercentEitherWay) {
  EXPECT_TRUE(receiverAgrees(1.0499e-15, 1e-15));
  EXPECT_FALSE(receiverAgrees(1.0501e-15, 1e-15));
  EXPECT_TRUE(receiverAgrees(0.9501e-15, 1e-15));
  EXPECT_FALSE(receiverAgrees(0.9499e-15, 1e-15));
  EXPECT_TRUE(receiverAgrees(1e-15, 1e-15));
}

TEST(ReceiverInteg, NothingUsableFails) {
  EXPECT_FALSE(receiverAgrees(NAN, 1e-15));
  EXPECT_FALSE(receiverAgrees(1e-15, NAN));
  EXPECT_FALSE(receiverAgrees(0, 0));
  EXPECT_FALSE(receiverAgrees(-1e-15, -1e-15));
  EXPECT_FALSE(receiverAgrees(INFINITY, INFINITY));
}

// levels in volts from the header's thresholds, in the order each edge passes them

TEST(ReceiverInteg, LevelsOfEachEdge) {
  Corner corner = unequalCorner();
  ChargeLevels rise = chargeLevels(corner, true);
  EXPECT_NEAR(rise.at10, 0.128, 1e-12);
  EXPECT_NEAR(rise.start, 0.256, 1e-12);
  EXPECT_NEAR(rise.delay, 0.576, 1e-12);
  EXPECT_NEAR(rise.end, 0.896, 1e-12);
  EXPECT_NEAR(rise.at90, 1.152, 1e-12);
  ChargeLevels fall = chargeLevels(corner, false);
  EXPECT_NEAR(fall.at10, 1.152, 1e-12);
  EXPECT_NEAR(fall.start, 1.024, 1e-12);
  EXPECT_NEAR(fall.delay, 0.704, 1e-12);
  EXPECT_NEAR(fall.end, 0.384, 1e-12);
  EXPECT_NEAR(fall.at90, 0.128, 1e-12);

  EXPECT_EQ(splitLabels(corner, true),
            (std::vector<std::string>{"C1 10-45 %", "C2 45-90 %", "Liberty C1 20-45 %", "Liberty C2 45-70 %"}));
  EXPECT_EQ(splitLabels(corner, false),
            (std::vector<std::string>{"C1 10-45 %", "C2 45-90 %", "Liberty C1 20-45 %", "Liberty C2 45-70 %"}));
  EXPECT_EQ(splitLabels(context().corner, true),
            (std::vector<std::string>{"C1 10-50 %", "C2 50-90 %", "Liberty C1 20-50 %", "Liberty C2 50-80 %"}));
}

// the deck, filled without running it

TEST(Decks, ReceiverChargeFallingInput) {
  BenchContext bench = context();
  double slew = 0.5e-9, ramp = slew / 0.6, start = 5e-12 + 0.02 * ramp;
  std::string deck = receiverChargeDeck(bench, kA22oi, false, slew, 5e-15, 3e-9, 1.5e-12);
  std::string pwl = "va1 a1 0 pwl(0 1.28 " + formatNumber(start, 12) + " 1.28 " + formatNumber(start + ramp, 12) +
                    " 0 3e-08 0)";
  EXPECT_TRUE(hasLine(deck, pwl)) << deck;
  EXPECT_TRUE(hasLine(deck, "va2 a2 0 1.28")) << deck;
  EXPECT_TRUE(hasLine(deck, "vb2 b2 0 0")) << deck;
  EXPECT_TRUE(hasLine(deck, "cl_y y 0 5e-15")) << deck;
  EXPECT_TRUE(hasLine(deck, "tran 1.5e-12 3e-09 0 1.5e-12")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_10 when v(a1)=1.152 fall=last")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_start when v(a1)=1.024 fall=last")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_delay when v(a1)=0.64 fall=last")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_end when v(a1)=0.256 fall=last")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_90 when v(a1)=0.128 fall=last")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran charge_10_delay integ i(va1) from=$&input_10 to=$&input_delay")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran charge_delay_90 integ i(va1) from=$&input_delay to=$&input_90")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran charge_start_delay integ i(va1) from=$&input_start to=$&input_delay")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran charge_delay_end integ i(va1) from=$&input_delay to=$&input_end")) << deck;
}

TEST(Decks, ReceiverChargeRisingInput) {
  std::string deck = receiverChargeDeck(context(), kA22oi, true, 0.5e-9, 5e-15, 3e-9, 1.5e-12);
  EXPECT_TRUE(hasLine(deck, "meas tran input_10 when v(a1)=0.128 rise=last")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_start when v(a1)=0.256 rise=last")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran input_end when v(a1)=1.024 rise=last")) << deck;
}

// ngspice's log: each charge over its step in volts

TEST(ReceiverInteg, CapacitancesFromTheLog) {
  std::string log = caseText("receiver_integ_fall.log");
  ChargeLevels levels = chargeLevels(context().corner, false);
  ReceiverSplit split = spiceSplit(log, levels, "receiver_integ_fall.log");
  auto measures = parseMeasures(log, {"charge_10_delay", "charge_delay_90", "charge_start_delay", "charge_delay_end"},
                                "receiver_integ_fall.log");
  EXPECT_NEAR(split.first, std::fabs(measures.at("charge_10_delay")) / (0.4 * kVdd), 1e-24);
  EXPECT_NEAR(split.second, std::fabs(measures.at("charge_delay_90")) / (0.4 * kVdd), 1e-24);
  EXPECT_NEAR(split.libertyFirst, std::fabs(measures.at("charge_start_delay")) / (0.3 * kVdd), 1e-24);
  EXPECT_NEAR(split.libertySecond, std::fabs(measures.at("charge_delay_end")) / (0.3 * kVdd), 1e-24);
  EXPECT_GT(split.first, 0);
}

TEST(ReceiverInteg, LogWithoutAMeasureFails) {
  std::string message = errorOf([] {
    spiceSplit(caseText("receiver_integ_cut.log"), chargeLevels(context().corner, false), "receiver_integ_cut.log");
  });
  EXPECT_NE(message.find("receiver_integ_cut.log: no result for measure charge_delay_end"), std::string::npos)
      << message;
}

TEST(ReceiverInteg, LogWithAFailedMeasureFails) {
  std::string message = errorOf([] {
    spiceSplit(caseText("receiver_integ_failed.log"), chargeLevels(context().corner, false),
               "receiver_integ_failed.log");
  });
  EXPECT_NE(message.find("receiver_integ_failed.log: measure input_end failed"), std::string::npos) << message;
}

// the whole check on a scratch build

class ReceiverIntegBuild : public ScratchBuild {
protected:
  // a22oi_1 at both corners, its grid, and the figures and points of the middle point on the given edges
  void writeBuild(const std::vector<std::string> &edges) {
    writeCell("ss_n40C_1v28", 1.28);
    writeCell("tt_025C_1v80", 1.8);
    CellGrid grid;
    grid.cell = kCell;
    grid.corner = "ss_n40C_1v28";
    grid.slews = {1e-11, 1e-10, 1e-9};
    grid.loads["Y"] = {0.5e-15, 5e-15, 50e-15};
    writeGrid(cellFolder("ss_n40C_1v28") + "/grid.toml", grid, "test_receiver_integ.cpp");
    std::string benchEdge = cellInputs(run, "ss_n40C_1v28", kCell).context.edge.identity();
    std::vector<Figures> figures;
    std::vector<PointRecord> points;
    for (const std::string &edge : edges) {
      figures.push_back(receiverFigure(edge, 1e-10, 5e-15, benchEdge));
      PointRecord point = figures.back().point;
      point.stop = 3e-9;
      point.steps = 2000;
      point.attempts = 1;
      point.ok = true;
      points.push_back(point);
    }
    writeFigures(cellFolder("ss_n40C_1v28") + "/figures.csv", figures);
    writePoints("ss_n40C_1v28", points);
  }
};

TEST_F(ReceiverIntegBuild, MissingFiguresRowFails) {
  writeBuild({"rise"});
  std::ostringstream out, error;
  EXPECT_EQ(checkReceiverInteg(run, false, out, error), 1);
  EXPECT_NE(error.str().find("check receiver-integ: "), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("figures.csv"), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("input fall"), std::string::npos) << error.str();
  // nothing ran, not even the rising edge
  EXPECT_FALSE(fs::exists(run.paths("ss_n40C_1v28").root + "/checks"));
}

TEST_F(ReceiverIntegBuild, OtherBenchEdgeFails) {
  writeBuild({"rise", "fall"});
  std::vector<Figures> figures = readFigures(cellFolder("ss_n40C_1v28") + "/figures.csv");
  figures[1].point.benchEdge = "some other edge";
  writeFigures(cellFolder("ss_n40C_1v28") + "/figures.csv", figures);
  std::ostringstream out, error;
  EXPECT_EQ(checkReceiverInteg(run, false, out, error), 1);
  EXPECT_NE(error.str().find("was driven by some other edge"), std::string::npos) << error.str();
  EXPECT_FALSE(fs::exists(run.paths("ss_n40C_1v28").root + "/checks"));
}

TEST_F(ReceiverIntegBuild, NoNgspiceFailsBothEdges) {
  writeBuild({"rise", "fall"});
  const char *path = std::getenv("PATH");
  std::string saved = path ? path : "";
  setenv("PATH", folder.c_str(), 1);
  std::ostringstream out, error;
  int status = checkReceiverInteg(run, false, out, error);
  setenv("PATH", saved.c_str(), 1);
  EXPECT_EQ(status, 1);
  EXPECT_NE(error.str().find("rise edge: ngspice is not on the PATH"), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("fall edge: ngspice is not on the PATH"), std::string::npos) << error.str();
  EXPECT_EQ(out.str().find("pass"), std::string::npos) << out.str();
}
