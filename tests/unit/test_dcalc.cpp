#include "common/error.h"
#include "common/text.h"
#include "path/dcalc.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::vector<double> kSlews = {100e-12, 400e-12, 1000e-12};
const std::vector<double> kLoads = {1e-15, 4e-15, 10e-15};

// base + perSlew s + perLoad C + cross s C with s in ps and C in fF, times unit, so the bilinear lookup is exact
// anywhere and every corner of the table differs
Table2 surface(double base, double perSlew, double perLoad, double cross, double unit) {
  Table2 table;
  table.index1 = kSlews;
  table.index2 = kLoads;
  for (double slew : kSlews)
    for (double load : kLoads) {
      double s = slew * 1e12, c = load * 1e15;
      table.values.push_back((base + perSlew * s + perLoad * c + cross * s * c) * unit);
    }
  return table;
}

Table2 grid(const std::vector<double> &femtofarads) {
  Table2 table;
  table.index1 = kSlews;
  table.index2 = kLoads;
  for (double value : femtofarads)
    table.values.push_back(value * 1e-15);
  return table;
}

struct CellTables {
  Table2 delay, transition, cin, rc1, rc2;
};

// the driver of the hand cases: delay 50 + 0.2 s + 30 C + 0.01 s C, transition 80 + 0.1 s + 40 C + 0.02 s C
CellTables driverTables() {
  CellTables tables;
  tables.delay = surface(50, 0.2, 30, 0.01, 1e-12);
  tables.transition = surface(80, 0.1, 40, 0.02, 1e-12);
  tables.cin = surface(2, 0.001, 0.05, 0.0001, 1e-15);
  tables.rc1 = surface(1.8, 0.001, 0.04, 0.0001, 1e-15);
  tables.rc2 = surface(2.5, 0.002, 0.08, 0.0002, 1e-15);
  return tables;
}

// the receiver: delay 40 + 0.3 s + 20 C + 0.02 s C, transition 60 + 0.15 s + 35 C + 0.01 s C,
// receiver capacitance 1 at 2 + 0.001 s + 0.05 C + 0.0001 s C and 2 at 4 + 0.002 s + 0.1 C + 0.0002 s C
CellTables receiverTables() {
  CellTables tables;
  tables.delay = surface(40, 0.3, 20, 0.02, 1e-12);
  tables.transition = surface(60, 0.15, 35, 0.01, 1e-12);
  tables.cin = surface(3, 0.0015, 0.07, 0.00015, 1e-15);
  tables.rc1 = surface(2, 0.001, 0.05, 0.0001, 1e-15);
  tables.rc2 = surface(4, 0.002, 0.1, 0.0002, 1e-15);
  return tables;
}

void addSeries(std::vector<Figures> &figures, const std::string &cell, const std::string &edge,
               const CellTables &tables, size_t slewCount = 3) {
  for (size_t i = 0; i < slewCount; ++i)
    for (size_t j = 0; j < kLoads.size(); ++j) {
      Figures figure;
      figure.ok = true;
      figure.point.cell = cell;
      figure.point.input = "A";
      figure.point.output = "Y";
      figure.point.state = "-";
      figure.point.inputEdge = edge;
      figure.point.slew = kSlews[i];
      figure.point.load = kLoads[j];
      figure.delay = tables.delay.at(i, j);
      figure.transition = tables.transition.at(i, j);
      figure.cin = tables.cin.at(i, j);
      figure.receiverCapacitance1 = tables.rc1.at(i, j);
      figure.receiverCapacitance2 = tables.rc2.at(i, j);
      figures.push_back(figure);
    }
}

DcalcCell cellOf(const std::string &name, const CellTables &tables) {
  DcalcCell cell;
  addSeries(cell.figures, name, "rise", tables);
  addSeries(cell.figures, name, "fall", tables);
  cell.riseCapacitance["A"] = 2.5e-15;
  cell.fallCapacitance["A"] = 2.2e-15;
  return cell;
}

DcalcCells handCells(const CellTables &receiver = receiverTables()) {
  return {{"drv", cellOf("drv", driverTables())}, {"rcv", cellOf("rcv", receiver)}};
}

PathStage stageOf(const std::string &cell) {
  PathStage stage;
  stage.cell = cell;
  stage.input = "A";
  stage.output = "Y";
  return stage;
}

PathCase twoStages() {
  PathCase path;
  path.name = "hand";
  path.stages = {stageOf("drv"), stageOf("rcv")};
  path.load = 5e-15;
  return path;
}

Corner handCorner() {
  Corner corner;
  corner.name = "hand";
  return corner;
}

SeriesTables seriesOf(const CellTables &tables) {
  return {tables.delay, tables.transition, tables.cin, tables.rc1, tables.rc2};
}

} // namespace

// Rising output at 20, 40 and 80 %: the lower part is a third of the slew span and the upper part two thirds.
// With 1 fF fixed and a receiver of 3 fF to 0.4 and 7 fF after it, at 250 ps:
// delay 50 + 50 + 30 * 4 + 0.01 * 250 * 4 = 230 ps, T(4 fF) = 80 + 25 + 160 + 20 = 285 ps,
// T(8 fF) = 80 + 25 + 320 + 40 = 465 ps, so the slew is 285 / 3 + 465 * 2 / 3 = 405 ps.
TEST(Dcalc, SlewCompositionWithUnequalThresholds) {
  Corner corner = handCorner();
  corner.slewLowerRise = 0.2;
  corner.outputThresholdRise = 0.4;
  corner.slewUpperRise = 0.8;
  SeriesTables driver = seriesOf(driverTables());
  std::vector<ReceiverPiece> receiver = {{0, 0.4, 3e-15}, {0.4, 1, 7e-15}};
  StageTiming rising = stageTiming(driver, 250e-12, {receiver}, 1e-15, outputShares(corner, true), "here");
  EXPECT_NEAR(rising.lowerWeight, 1.0 / 3, 1e-12);
  EXPECT_NEAR(rising.upperWeight, 2.0 / 3, 1e-12);
  EXPECT_NEAR(rising.loadToDelay * 1e15, 4, 1e-9);
  EXPECT_NEAR(rising.loadUpper * 1e15, 8, 1e-9);
  EXPECT_NEAR(rising.delay * 1e12, 230, 1e-9);
  EXPECT_NEAR(rising.slew * 1e12, 405, 1e-9);

  // A falling output with the same voltages passes 80 % first, so its shares are 0.2, 0.6 and 0.8 and the
  // weights swap: 285 * 2 / 3 + 465 / 3 = 345 ps.
  corner.slewLowerFall = 0.2;
  corner.outputThresholdFall = 0.4;
  corner.slewUpperFall = 0.8;
  EdgeShares falling = outputShares(corner, false);
  EXPECT_NEAR(falling.delay, 0.6, 1e-12);
  std::vector<ReceiverPiece> late = {{0, 0.6, 3e-15}, {0.6, 1, 7e-15}};
  StageTiming fall = stageTiming(driver, 250e-12, {late}, 1e-15, falling, "here");
  EXPECT_NEAR(fall.delay * 1e12, 230, 1e-9);
  EXPECT_NEAR(fall.slew * 1e12, 345, 1e-9);

  // 10, 50 and 90 % against 30, 50 and 70 %: half and half either way, and the receiver split at 0.5
  std::vector<ReceiverPiece> half = {{0, 0.5, 3e-15}, {0.5, 1, 7e-15}};
  for (double lower : {0.1, 0.3}) {
    StageTiming timing = stageTiming(driver, 250e-12, {half}, 1e-15, {lower, 0.5, 1 - lower}, "here");
    EXPECT_NEAR(timing.slew * 1e12, (285 + 465) / 2.0, 1e-9);
  }

  // a receiver split at 0.5 under a delay threshold at 0.4: from 0.4 to 0.8 it draws (0.1 * 3 + 0.3 * 7) / 0.4 =
  // 6 fF, so T(7 fF) = 80 + 25 + 280 + 35 = 420 ps and the slew is 285 / 3 + 420 * 2 / 3 = 375 ps
  StageTiming offset = stageTiming(driver, 250e-12, {half}, 1e-15, outputShares(handCorner(), true), "here");
  EXPECT_NEAR(offset.slew * 1e12, (285 + 465) / 2.0, 1e-9);
  StageTiming shifted = stageTiming(driver, 250e-12, {half}, 1e-15, {0.2, 0.4, 0.8}, "here");
  EXPECT_NEAR(shifted.loadUpper * 1e15, 7, 1e-9);
  EXPECT_NEAR(shifted.slew * 1e12, 375, 1e-9);
}

TEST(Dcalc, ThresholdsOutOfOrderFail) {
  SeriesTables driver = seriesOf(driverTables());
  std::vector<ReceiverPiece> one = {{0, 1, 3e-15}};
  EXPECT_NE(errorOf([&] { stageTiming(driver, 250e-12, {one}, 0, {0.5, 0.5, 0.8}, "here"); }).find("must rise"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { capacitanceOver({{0, 0.5, 1e-15}, {0.6, 1, 1e-15}}, 0, 1); }).find("starts at 0.6"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { capacitanceOver({{0.1, 1, 1e-15}}, 0, 1); }).find("must run from 0 to 1"),
            std::string::npos);
}

// The receiver tables between grid points, in the first interval of both axes and in the last one (700 ps is
// half way from 400 to 1000 ps, 6 fF a third of the way from 4 to 10 fF).
TEST(Dcalc, ReceiverLookupsOffTheGrid) {
  ReceiverPin pin;
  pin.name = "receiver";
  pin.tables.delay = surface(40, 0.3, 20, 0.02, 1e-12);
  pin.tables.cin = grid({2.4, 2.9, 3.6, 2.7, 3.3, 4.6, 3.1, 3.9, 5.9});
  pin.tables.rc1 = grid({2.0, 2.3, 2.9, 2.2, 2.6, 3.5, 2.5, 3.1, 4.4});
  pin.tables.rc2 = grid({3.0, 3.8, 5.1, 3.4, 4.5, 6.6, 4.0, 5.6, 8.7});
  pin.pinCapacitance = 2.5e-15;
  pin.split = 0.5;

  // last interval: (1 - 1/2)(1 - 1/3) of the near corner, and so on
  std::vector<ReceiverPiece> last = receiverPieces(pin, ReceiverModel::piecewise, 700e-12, 6e-15);
  ASSERT_EQ(last.size(), 2u);
  EXPECT_NEAR(last[0].capacitance * 1e15, (2.6 + 3.1) / 3 + (4.4 + 3.5) / 6, 1e-9);
  EXPECT_NEAR(last[1].capacitance * 1e15, (4.5 + 5.6) / 3 + (8.7 + 6.6) / 6, 1e-9);
  EXPECT_EQ(last[0].to, 0.5);
  EXPECT_EQ(last[1].from, 0.5);
  std::vector<ReceiverPiece> cin = receiverPieces(pin, ReceiverModel::cin, 700e-12, 6e-15);
  ASSERT_EQ(cin.size(), 1u);
  EXPECT_NEAR(cin[0].capacitance * 1e15, (3.3 + 3.9) / 3 + (5.9 + 4.6) / 6, 1e-9);

  // first interval
  std::vector<ReceiverPiece> first = receiverPieces(pin, ReceiverModel::piecewise, 250e-12, 2e-15);
  EXPECT_NEAR(first[0].capacitance * 1e15, (2.0 + 2.2) / 3 + (2.6 + 2.3) / 6, 1e-9);
  EXPECT_NEAR(first[1].capacitance * 1e15, (3.0 + 3.4) / 3 + (4.5 + 3.8) / 6, 1e-9);
  EXPECT_NEAR(receiverPieces(pin, ReceiverModel::cin, 250e-12, 2e-15)[0].capacitance * 1e15,
              (2.4 + 2.7) / 3 + (3.3 + 2.9) / 6, 1e-9);

  // (a) is the number given at any slew inside the axis
  EXPECT_NEAR(receiverPieces(pin, ReceiverModel::liberty, 700e-12, 6e-15)[0].capacitance * 1e15, 2.5, 1e-12);
}

// One pass by hand. The receiver at 300 ps into the path load of 5 fF has C1 = 2 + 0.3 + 0.25 + 0.15 = 2.7 fF and
// C2 = 4 + 0.6 + 0.5 + 0.3 = 5.4 fF. The driver at 250 ps then gives 50 + 50 + 81 + 6.75 = 187.75 ps, and a slew
// of half of T(2.7 fF) = 226.5 ps and half of T(5.4 fF) = 348 ps, 287.25 ps. The receiver at 287.25 ps into 5 fF
// gives 40 + 86.175 + 100 + 28.725 = 254.9 ps and 60 + 43.0875 + 175 + 14.3625 = 292.45 ps.
TEST(Dcalc, OnePassByHand) {
  DcalcPath path = dcalcPath(twoStages(), true, 250e-12, handCells(), handCorner(), ReceiverModel::piecewise);
  ASSERT_EQ(path.stages.size(), 2u);
  EXPECT_TRUE(path.stages[0].inputRises);
  EXPECT_FALSE(path.stages[1].inputRises);
  std::vector<PassStage> pass = dcalcPass(path, {250e-12, 300e-12});
  ASSERT_EQ(pass.size(), 2u);
  ASSERT_EQ(pass[0].receiver.size(), 2u);
  EXPECT_NEAR(pass[0].receiverLoad * 1e15, 5, 1e-9);
  EXPECT_NEAR(pass[0].receiver[0].capacitance * 1e15, 2.7, 1e-9);
  EXPECT_NEAR(pass[0].receiver[1].capacitance * 1e15, 5.4, 1e-9);
  EXPECT_NEAR(pass[0].timing.delay * 1e12, 187.75, 1e-9);
  EXPECT_NEAR(pass[0].timing.slew * 1e12, 287.25, 1e-9);
  EXPECT_TRUE(pass[1].receiver.empty());
  EXPECT_NEAR(pass[1].timing.inputSlew * 1e12, 287.25, 1e-9);
  EXPECT_NEAR(pass[1].timing.delay * 1e12, 254.9, 1e-9);
  EXPECT_NEAR(pass[1].timing.slew * 1e12, 292.45, 1e-9);
}

// The settled path must reproduce itself: one more pass from its own slews moves no slew by 0.1 %.
TEST(Dcalc, SettledPathIsAFixedPoint) {
  DcalcPath path = dcalcPath(twoStages(), true, 250e-12, handCells(), handCorner(), ReceiverModel::piecewise);
  PathTiming timing = settlePath(path, 20);
  EXPECT_GT(timing.passes, 2);
  std::vector<PassStage> again = dcalcPass(path, {250e-12, timing.stages[0].timing.slew});
  for (size_t k = 0; k < 2; ++k)
    EXPECT_NEAR(again[k].timing.slew, timing.stages[k].timing.slew, kSlewSettled * timing.stages[k].timing.slew);
  EXPECT_NEAR(timing.delay, timing.stages[0].timing.delay + timing.stages[1].timing.delay, 1e-18);
}

// A limit one pass short of what the path needs fails, naming the stage that moved most. The first receiver
// table moves stage 1 most. The second has a slew table steep enough in slew that stage 2's slew moves by more
// of itself than the slew into it does.
TEST(Dcalc, PassLimitOneShortFailsNamingTheStage) {
  DcalcPath path = dcalcPath(twoStages(), true, 250e-12, handCells(), handCorner(), ReceiverModel::piecewise);
  int needed = settlePath(path, 50).passes;
  std::string error = errorOf([&] { settlePath(path, needed - 1); });
  EXPECT_NE(error.find("stage 1 (drv A -> Y)"), std::string::npos) << error;
  EXPECT_NE(error.find("not settled after " + std::to_string(needed - 1) + " passes"), std::string::npos) << error;

  CellTables steep = receiverTables();
  steep.transition = surface(-200, 2, 5, 0.01, 1e-12);
  DcalcPath other = dcalcPath(twoStages(), true, 250e-12, handCells(steep), handCorner(), ReceiverModel::piecewise);
  int otherNeeded = settlePath(other, 50).passes;
  std::string otherError = errorOf([&] { settlePath(other, otherNeeded - 1); });
  EXPECT_NE(otherError.find("stage 2 (rcv A -> Y)"), std::string::npos) << otherError;

  EXPECT_NE(errorOf([&] { settlePath(path, 1); }).find("at least 2"), std::string::npos);
}

TEST(Dcalc, LargestMoveInBothOrders) {
  SlewMove second = largestMove({100e-12, 200e-12}, {101e-12, 210e-12});
  EXPECT_EQ(second.stage, 1u);
  EXPECT_NEAR(second.change, 0.05, 1e-12);
  SlewMove first = largestMove({100e-12, 200e-12}, {110e-12, 201e-12});
  EXPECT_EQ(first.stage, 0u);
  EXPECT_NEAR(first.change, 0.1, 1e-12);
  // a fall counts as much as a rise, and the first of equals is named
  EXPECT_EQ(largestMove({1, 2}, {0.5, 3}).stage, 0u);
  EXPECT_EQ(largestMove({2, 1}, {3, 0.5}).stage, 0u);
  EXPECT_NE(errorOf([&] { largestMove({1e-12}, {1e-12, 2e-12}); }).find("cannot be compared"), std::string::npos);
}

// (c) with C1 = C2 = Cin is (b), on the whole settled path
TEST(Dcalc, PiecewiseWithEqualPiecesIsCin) {
  CellTables flat = receiverTables();
  flat.rc1 = flat.rc2 = flat.cin;
  DcalcCells cells = handCells(flat);
  for (bool rises : {true, false}) {
    PathTiming piecewise =
        settlePath(dcalcPath(twoStages(), rises, 250e-12, cells, handCorner(), ReceiverModel::piecewise), 20);
    PathTiming cin = settlePath(dcalcPath(twoStages(), rises, 250e-12, cells, handCorner(), ReceiverModel::cin), 20);
    ASSERT_EQ(piecewise.passes, cin.passes);
    for (size_t k = 0; k < 2; ++k) {
      EXPECT_NEAR(piecewise.stages[k].timing.delay, cin.stages[k].timing.delay, 1e-21);
      EXPECT_NEAR(piecewise.stages[k].timing.slew, cin.stages[k].timing.slew, 1e-21);
    }
  }
  // and with the tables as built the models differ, so the comparison above can fail
  PathTiming piecewise =
      settlePath(dcalcPath(twoStages(), true, 250e-12, handCells(), handCorner(), ReceiverModel::piecewise), 20);
  PathTiming cin = settlePath(dcalcPath(twoStages(), true, 250e-12, handCells(), handCorner(), ReceiverModel::cin), 20);
  EXPECT_GT(std::fabs(piecewise.stages[0].timing.slew - cin.stages[0].timing.slew), 1e-12);
}

// (a) takes the Liberty number of the receiver's own edge: rcv's A falls on a rising path input
TEST(Dcalc, LibertyModelTakesTheEdgesCapacitance) {
  DcalcPath path = dcalcPath(twoStages(), true, 250e-12, handCells(), handCorner(), ReceiverModel::liberty);
  PathTiming timing = settlePath(path, 20);
  EXPECT_EQ(timing.passes, 2);
  EXPECT_NEAR(timing.stages[0].receiver[0].capacitance * 1e15, 2.2, 1e-12);
  EXPECT_NEAR(timing.stages[0].timing.delay * 1e12, 50 + 50 + 66 + 0.01 * 250 * 2.2, 1e-9);

  DcalcCells cells = handCells();
  cells["rcv"].fallCapacitance.clear();
  EXPECT_NE(errorOf([&] { dcalcPath(twoStages(), true, 250e-12, cells, handCorner(), ReceiverModel::liberty); })
                .find("no Liberty fall_capacitance of pin A"),
            std::string::npos);
}

TEST(Dcalc, ReceiverWithoutArcLevelTableFails) {
  DcalcCells cells = handCells();
  // the series of rcv's falling input is missing
  DcalcCell risingOnly;
  addSeries(risingOnly.figures, "rcv", "rise", receiverTables());
  cells["rcv"] = risingOnly;
  std::string error =
      errorOf([&] { dcalcPath(twoStages(), true, 250e-12, cells, handCorner(), ReceiverModel::piecewise); });
  EXPECT_NE(error.find("stage 2 (rcv A -> Y)"), std::string::npos) << error;
  EXPECT_NE(error.find("no arc-level table"), std::string::npos) << error;

  // pin capacitance points of a CI sample: one slew only
  DcalcCell pinOnly;
  addSeries(pinOnly.figures, "rcv", "fall", receiverTables(), 1);
  cells["rcv"] = pinOnly;
  error = errorOf([&] { dcalcPath(twoStages(), true, 250e-12, cells, handCorner(), ReceiverModel::piecewise); });
  EXPECT_NE(error.find("pin capacitance only"), std::string::npos) << error;
  EXPECT_NE(error.find("stage 2"), std::string::npos) << error;
}

TEST(Dcalc, ReceiverSlewOutsideItsAxisFails) {
  DcalcPath path = dcalcPath(twoStages(), true, 250e-12, handCells(), handCorner(), ReceiverModel::piecewise);
  for (double slew : {1500e-12, 50e-12}) {
    std::string error = errorOf([&] { dcalcPass(path, {250e-12, slew}); });
    EXPECT_NE(error.find("stage 2 (rcv A -> Y): as a receiver its input slew of " + formatNumber(slew * 1e12, 4) +
                         " ps lies outside the slew axis of its table (100 ps to 1000 ps)"),
              std::string::npos)
        << error;
  }
  // the edge of the axis itself is inside
  EXPECT_EQ(errorOf([&] { dcalcPass(path, {250e-12, 1000e-12}); }), "");

  // a path input outside the first stage's axis
  DcalcPath slow = dcalcPath(twoStages(), true, 1200e-12, handCells(), handCorner(), ReceiverModel::piecewise);
  EXPECT_NE(errorOf([&] { settlePath(slow, 20); }).find("stage 1 (drv A -> Y): its input slew of 1200 ps"),
            std::string::npos);
}

TEST(Dcalc, ReceiverCellNotGivenFails) {
  DcalcCells cells = handCells();
  cells.erase("rcv");
  std::string error =
      errorOf([&] { dcalcPath(twoStages(), true, 250e-12, cells, handCorner(), ReceiverModel::piecewise); });
  EXPECT_NE(error.find("stage 2 (rcv A -> Y): rcv is not among the cells given (drv)"), std::string::npos) << error;
}
