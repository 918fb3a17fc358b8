#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "measure/point.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string kCases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/measure/";
constexpr double kVdd = 1.28;

void expectRelative(double got, double want, double tolerance, const std::string &what) {
  EXPECT_LE(std::fabs(got - want), tolerance * std::fabs(want)) << what << ": got " << got << ", want " << want;
}

// A good point whose figures come out as the delay and Cp given, with Cin 1.5 fF, and receiver capacitances
// 1.4 fF before the 50 % threshold and 1.6 fF after it.
PointRecord makePoint(const std::string &state, double slew, double load, double delay, double cp = 1e-15) {
  PointRecord point;
  point.cell = "sky130_fd_sc_hd__nand2_1";
  point.input = "A";
  point.output = "Y";
  point.state = state;
  point.inputEdge = "rise";
  point.outputEdge = "fall";
  point.benchEdge = "ramp";
  point.slew = slew;
  point.load = load;
  point.cl = load;
  point.vdd = kVdd;
  point.inputDelayShare = 0.5;
  point.inputStartShare = 0.2;
  point.inputEndShare = 0.8;
  point.ok = true;
  point.inputAt10 = 1e-9;
  point.inputAtDelay = 1e-9 + 0.5 * slew;
  point.inputAt90 = 1e-9 + slew;
  point.inputAtStart = 1e-9 + 0.125 * slew;
  point.inputAtEnd = 1e-9 + 0.875 * slew;
  point.outputAt10 = point.inputAtDelay + 0.6 * delay;
  point.outputAtUpper = point.inputAtDelay + 0.8 * delay;
  point.outputAtDelay = point.inputAtDelay + delay;
  point.outputAtLower = point.inputAtDelay + 1.3 * delay;
  point.outputAt90 = point.inputAtDelay + 1.5 * delay;
  point.inputCharge = 1.5e-15 * 0.8 * kVdd;
  point.inputChargeToDelay = 1.4e-15 * 0.4 * kVdd;
  point.inputChargeFromDelay = 1.6e-15 * 0.4 * kVdd;
  point.inputChargeStartToDelay = 1.3e-15 * 0.3 * kVdd;
  point.inputChargeDelayToEnd = 1.7e-15 * 0.3 * kVdd;
  point.supplyCharge = -(point.cl + cp) * 0.8 * kVdd;
  point.inputChargeTotal = 2.0e-15 * kVdd;
  point.stop = 5e-9;
  point.steps = 2000;
  point.attempts = 1;
  return point;
}

// Delay rises 4 ps a fF, so the Cp floor is 0.5 fF everywhere.
double linearDelay(double slew, double load) { return 50e-12 + 0.3 * slew + 4e3 * load; }

const std::vector<double> kSlews{10e-12, 100e-12};
const std::vector<double> kLoads{1e-15, 2e-15, 4e-15};

std::vector<PointRecord> linearSeries(const std::string &state) {
  std::vector<PointRecord> points;
  for (double slew : kSlews)
    for (double load : kLoads)
      points.push_back(makePoint(state, slew, load, linearDelay(slew, load)));
  return points;
}

std::string scratchFolder(const std::string &name) {
  std::string folder = testing::TempDir() + "unceff_measure_" + name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

} // namespace

// Hand calculation

TEST(MeasureStep, HandCalculationOfOnePoint) {
  PointRecord point = makePoint("B=1", 10e-12, 5.5e-15, 40e-12);
  PointRecord other = makePoint("B=1", 10e-12, 8e-15, 52e-12);
  // 1.536 fC over 0.8 * 1.28 V is 1.5 fF; 7.168 fC over 1.024 V is 7 fF, less the 5 fF placed in the deck
  point.inputCharge = -1.536e-15;
  point.cl = 5e-15;
  point.supplyCharge = -7.168e-15;
  point.outputAtUpper = point.inputAtDelay + 30e-12;
  point.outputAtLower = point.inputAtDelay + 54e-12;

  std::vector<Figures> figures = measurePoints({point, other}, 1.0);
  ASSERT_EQ(figures.size(), 2u);
  const Figures &figure = figures[0];
  ASSERT_TRUE(figure.ok) << figure.reason;
  expectRelative(figure.cin, 1.5e-15, 1e-12, "Cin");
  expectRelative(figure.cp, 2e-15, 1e-9, "Cp");
  expectRelative(figure.delay, 40e-12, 1e-9, "delay");
  expectRelative(figure.transition, 24e-12, 1e-9, "transition");
  // 12 ps over 2.5 fF is 4.8 ps/fF, so 2 ps needs 0.41667 fF
  expectRelative(figure.cpFloor, 2e-12 / (12e-12 / 2.5e-15), 1e-9, "Cp floor");

  std::vector<Figures> derated = measurePoints({point, other}, 0.5);
  expectRelative(derated[0].transition, 48e-12, 1e-9, "derated transition");
}

TEST(MeasureStep, ReceiverCapacitanceByHand) {
  // 24 aC over 0.4 * 1.28 V and 56 aC over 0.4 * 1.28 V, then the same charges split at 70 % of the swing
  PointRecord point = makePoint("B=1", 10e-12, 1e-15, 40e-12);
  point.inputChargeToDelay = -24e-18;
  point.inputChargeFromDelay = -56e-18;
  expectRelative(receiverCapacitance1Of(point), 46.875e-18, 1e-12, "receiver capacitance 1");
  expectRelative(receiverCapacitance2Of(point), 109.375e-18, 1e-12, "receiver capacitance 2");

  point.inputDelayShare = 0.7;
  point.inputChargeToDelay = 48e-18;
  point.inputChargeFromDelay = 32e-18;
  expectRelative(receiverCapacitance1Of(point), 62.5e-18, 1e-12, "receiver capacitance 1 at 70 %");
  expectRelative(receiverCapacitance2Of(point), 125e-18, 1e-12, "receiver capacitance 2 at 70 %");

  std::vector<Figures> figures = measurePoints(linearSeries("B=1"), 1.0);
  ASSERT_TRUE(figures[0].ok) << figures[0].reason;
  expectRelative(figures[0].receiverCapacitance1, 1.4e-15, 1e-12, "figure 1");
  expectRelative(figures[0].receiverCapacitance2, 1.6e-15, 1e-12, "figure 2");
  expectRelative(figures[0].libertyReceiver1, 1.3e-15, 1e-12, "Liberty's figure 1");
  expectRelative(figures[0].libertyReceiver2, 1.7e-15, 1e-12, "Liberty's figure 2");
}

TEST(MeasureStep, LibertyReceiverCapacitanceByHand) {
  // 36 aC over (0.5 - 0.2) * 1.28 V and 60 aC over (0.8 - 0.5) * 1.28 V, then split at 40 % with unequal ends
  PointRecord point = makePoint("B=1", 10e-12, 1e-15, 40e-12);
  point.inputChargeStartToDelay = -36e-18;
  point.inputChargeDelayToEnd = -60e-18;
  expectRelative(libertyReceiver1Of(point), 93.75e-18, 1e-12, "Liberty's receiver capacitance 1");
  expectRelative(libertyReceiver2Of(point), 156.25e-18, 1e-12, "Liberty's receiver capacitance 2");

  point.inputDelayShare = 0.4;
  point.inputStartShare = 0.1;
  point.inputEndShare = 0.9;
  expectRelative(libertyReceiver1Of(point), 36e-18 / (0.3 * 1.28), 1e-12, "Liberty's 1 at 10/40/90");
  expectRelative(libertyReceiver2Of(point), 60e-18 / (0.5 * 1.28), 1e-12, "Liberty's 2 at 10/40/90");
}

TEST(MeasureStep, SlewThresholdsMustHoldTheDelayThreshold) {
  for (auto [start, end] : {std::pair{0.5, 0.8}, {0.2, 0.5}, {0.6, 0.8}, {0.2, 0.4}}) {
    std::vector<PointRecord> points = linearSeries("B=1");
    points[1].inputStartShare = start;
    points[1].inputEndShare = end;
    std::string message = errorOf([&] { measurePoints(points, 1.0); });
    EXPECT_NE(message.find("do not hold the delay threshold"), std::string::npos) << start << " " << end;
  }
  std::vector<PointRecord> points = linearSeries("B=1");
  points[1].inputStartShare = 0.5 - 1e-9;
  points[1].inputEndShare = 0.5 + 1e-9;
  EXPECT_TRUE(measurePoints(points, 1.0)[1].ok);
}

TEST(MeasureStep, DelayShareMustLieInsideTheChargeWindow) {
  for (double share : {0.1, 0.9, 0.0, 1.0, double(NAN)}) {
    std::vector<PointRecord> points = linearSeries("B=1");
    points[1].inputDelayShare = share;
    std::string message = errorOf([&] { measurePoints(points, 1.0); });
    EXPECT_NE(message.find("splits its input charge"), std::string::npos) << share << ": " << message;
  }
  for (double share : {0.1 + 1e-9, 0.9 - 1e-9}) {
    std::vector<PointRecord> points = linearSeries("B=1");
    points[1].inputDelayShare = share;
    // slew thresholds on either side, as a header of such thresholds would put them
    points[1].inputStartShare = share - 0.05;
    points[1].inputEndShare = share + 0.05;
    std::vector<Figures> figures = measurePoints(points, 1.0);
    EXPECT_TRUE(figures[1].ok) << share << ": " << figures[1].reason;
    EXPECT_TRUE(std::isfinite(figures[1].receiverCapacitance1) && std::isfinite(figures[1].receiverCapacitance2));
  }
}

TEST(MeasureStep, FailedPointHasNoReceiverCapacitance) {
  std::vector<PointRecord> points = linearSeries("B=1");
  points[2].ok = false;
  points[2].reason = "no crossing of a threshold";
  std::vector<Figures> figures = measurePoints(points, 1.0);
  EXPECT_TRUE(std::isnan(figures[2].receiverCapacitance1));
  EXPECT_TRUE(std::isnan(figures[2].receiverCapacitance2));
}

TEST(MeasureStep, RefusesBadDerate) {
  EXPECT_THROW(measurePoints(linearSeries("B=1"), 0), Error);
  EXPECT_THROW(measurePoints(linearSeries("B=1"), -1), Error);
  EXPECT_THROW(measurePoints(linearSeries("B=1"), NAN), Error);
}

TEST(MeasureStep, RefusesOkPointWithoutVdd) {
  std::vector<PointRecord> points = linearSeries("B=1");
  points[2].vdd = 0;
  EXPECT_NE(errorOf([&] { measurePoints(points, 1.0); }).find("vdd"), std::string::npos);
}

TEST(MeasureStep, RefusesTwoPointsAtOneGridPoint) {
  std::vector<PointRecord> points = linearSeries("B=1");
  points.push_back(points[1]);
  EXPECT_NE(errorOf([&] { measurePoints(points, 1.0); }).find("two points"), std::string::npos);
}

// Cp floor

TEST(MeasureStep, CpJustPastMinusFloorFails) {
  std::vector<PointRecord> points = linearSeries("B=1");
  PointRecord &target = points[1]; // 10 ps, 2 fF
  target.supplyCharge = -(target.cl - 0.5e-15 * (1 + 1e-6)) * 0.8 * kVdd;

  std::vector<Figures> figures = measurePoints(points, 1.0);
  const Figures &figure = figures[1];
  EXPECT_FALSE(figure.ok);
  expectRelative(figure.cpFloor, 0.5e-15, 1e-9, "floor");
  for (const char *part : {"Cp -0.5 fF", "floor 0.5 fF", "sky130_fd_sc_hd__nand2_1", "A to Y", "state B=1",
                           "slew 10 ps", "load 2 fF"})
    EXPECT_NE(figure.reason.find(part), std::string::npos) << "'" << part << "' missing from: " << figure.reason;

  for (size_t i = 0; i < figures.size(); ++i)
    if (i != 1) {
      EXPECT_TRUE(figures[i].ok) << figures[i].reason;
    }
}

TEST(MeasureStep, CpJustInsideMinusFloorPasses) {
  std::vector<PointRecord> points = linearSeries("B=1");
  PointRecord &target = points[1];
  target.supplyCharge = -(target.cl - 0.5e-15 * (1 - 1e-6)) * 0.8 * kVdd;

  std::vector<Figures> figures = measurePoints(points, 1.0);
  EXPECT_TRUE(figures[1].ok) << figures[1].reason;
  EXPECT_LT(figures[1].cp, 0);
  expectRelative(figures[1].cpFloor, 0.5e-15, 1e-9, "floor");
}

TEST(MeasureStep, FloorUsesNearestGoodLoadsBesideAFailedPoint) {
  // delay bends with load, so each pair of loads gives its own slope
  std::vector<double> loads{1e-15, 2e-15, 4e-15, 8e-15};
  auto delayAt = [](double slew, double load) { return 30e-12 + 0.2 * slew + 1e3 * load + 2e17 * load * load; };
  std::vector<PointRecord> points;
  for (double slew : kSlews)
    for (double load : loads)
      points.push_back(makePoint("B=1", slew, load, delayAt(slew, load)));
  points[1].ok = false;
  points[1].reason = "no crossing of a threshold";

  std::vector<Figures> figures = measurePoints(points, 1.0);
  auto floorOf = [&](double slew, double low, double high) {
    return 2e-12 * (high - low) / (delayAt(slew, high) - delayAt(slew, low));
  };
  ASSERT_TRUE(figures[0].ok) << figures[0].reason;
  EXPECT_FALSE(figures[1].ok);
  EXPECT_EQ(figures[1].reason, "no crossing of a threshold");
  EXPECT_TRUE(std::isnan(figures[1].delay));
  EXPECT_TRUE(std::isnan(figures[1].cp));
  expectRelative(figures[0].cpFloor, floorOf(10e-12, 1e-15, 4e-15), 1e-9, "1 fF beside the failed 2 fF");
  expectRelative(figures[2].cpFloor, floorOf(10e-12, 4e-15, 8e-15), 1e-9, "4 fF");
  expectRelative(figures[3].cpFloor, floorOf(10e-12, 4e-15, 8e-15), 1e-9, "8 fF");
  expectRelative(figures[4].cpFloor, floorOf(100e-12, 1e-15, 2e-15), 1e-9, "full row 1 fF");
  expectRelative(figures[5].cpFloor, floorOf(100e-12, 2e-15, 4e-15), 1e-9, "full row 2 fF");
  expectRelative(figures[7].cpFloor, floorOf(100e-12, 4e-15, 8e-15), 1e-9, "full row 8 fF");
}

TEST(MeasureStep, FloorFailsWithOneGoodLoadInItsRow) {
  std::vector<PointRecord> points = linearSeries("B=1");
  points[1].ok = false;
  points[1].reason = "output ends at 80 % of its swing";
  points[2].ok = false;
  points[2].reason = "output ends at 70 % of its swing";

  std::vector<Figures> figures = measurePoints(points, 1.0);
  EXPECT_FALSE(figures[0].ok);
  EXPECT_NE(figures[0].reason.find("no delay slope for the Cp floor"), std::string::npos) << figures[0].reason;
  for (size_t i = 3; i < 6; ++i)
    EXPECT_TRUE(figures[i].ok) << figures[i].reason;
}

TEST(MeasureStep, FloorFailsOnASingleLoad) {
  std::vector<Figures> figures = measurePoints({makePoint("B=1", 10e-12, 2e-15, 40e-12)}, 1.0);
  EXPECT_FALSE(figures[0].ok);
  EXPECT_NE(figures[0].reason.find("no delay slope for the Cp floor"), std::string::npos);
}

TEST(MeasureStep, FloorFailsWhenDelayFallsWithLoad) {
  std::vector<PointRecord> points = {makePoint("B=1", 10e-12, 1e-15, 40e-12), makePoint("B=1", 10e-12, 2e-15, 30e-12)};
  std::vector<Figures> figures = measurePoints(points, 1.0);
  for (const Figures &figure : figures) {
    EXPECT_FALSE(figure.ok);
    EXPECT_NE(figure.reason.find("no delay slope for the Cp floor"), std::string::npos);
  }
}

TEST(MeasureStep, FailedPointWithoutReasonGetsOne) {
  std::vector<PointRecord> points = linearSeries("B=1");
  points[4].ok = false;
  points[4].reason = "";
  std::vector<Figures> figures = measurePoints(points, 1.0);
  EXPECT_FALSE(figures[4].ok);
  EXPECT_FALSE(figures[4].reason.empty());
}

// Tables and the slowest state

TEST(MeasureStep, TableOfSeries) {
  std::vector<Figures> figures = measurePoints(linearSeries("B=1"), 1.0);
  Table2 delay = tableOf(figures, &Figures::delay);
  EXPECT_EQ(delay.index1, kSlews);
  EXPECT_EQ(delay.index2, kLoads);
  for (size_t i = 0; i < kSlews.size(); ++i)
    for (size_t j = 0; j < kLoads.size(); ++j)
      expectRelative(delay.at(i, j), linearDelay(kSlews[i], kLoads[j]), 1e-9, "delay table");
  Table2 cin = tableOf(figures, &Figures::cin);
  expectRelative(cin.lookup(50e-12, 3e-15), 1.5e-15, 1e-9, "Cin table");
}

TEST(MeasureStep, TableOfRefusesMissingFailedOrMixedPoints) {
  std::vector<Figures> figures = measurePoints(linearSeries("B=1"), 1.0);

  std::vector<Figures> holed = figures;
  holed.erase(holed.begin() + 4);
  std::string missing = errorOf([&] { tableOf(holed, &Figures::delay); });
  EXPECT_NE(missing.find("no point at slew 100 ps load 2 fF"), std::string::npos) << missing;

  std::vector<Figures> failed = figures;
  failed[2].ok = false;
  failed[2].reason = "Cp below its floor";
  std::string refused = errorOf([&] { tableOf(failed, &Figures::delay); });
  EXPECT_NE(refused.find("slew 10 ps load 4 fF failed"), std::string::npos) << refused;

  std::vector<Figures> mixed = figures;
  mixed[3].point.state = "B=0";
  EXPECT_THROW(tableOf(mixed, &Figures::delay), Error);

  EXPECT_THROW(tableOf({}, &Figures::delay), Error);
}

TEST(MeasureStep, SlowestTakesEachStateWhereItIsSlower) {
  // state B=0 is slower at the small load and B=1 at the large one
  std::vector<PointRecord> points;
  for (double slew : kSlews)
    for (double load : kLoads) {
      points.push_back(makePoint("B=0", slew, load, 60e-12 + 2e3 * load + 0.3 * slew));
      points.push_back(makePoint("B=1", slew, load, 50e-12 + 6e3 * load + 0.3 * slew));
    }
  std::vector<Figures> figures = measurePoints(points, 1.0);
  std::vector<Figures> zero, one;
  for (const Figures &figure : figures) {
    ASSERT_TRUE(figure.ok) << figure.reason;
    (figure.point.state == "B=0" ? zero : one).push_back(figure);
  }
  Table2 slowZero = tableOf(zero, &Figures::delay), slowOne = tableOf(one, &Figures::delay);
  ASSERT_GT(slowZero.at(0, 0), slowOne.at(0, 0));
  ASSERT_LT(slowZero.at(0, 2), slowOne.at(0, 2));

  for (const Table2 &pick : {slowest({slowZero, slowOne}), slowest({slowOne, slowZero})}) {
    EXPECT_EQ(pick.at(0, 0), slowZero.at(0, 0));
    EXPECT_EQ(pick.at(1, 0), slowZero.at(1, 0));
    EXPECT_EQ(pick.at(0, 2), slowOne.at(0, 2));
    EXPECT_EQ(pick.at(1, 2), slowOne.at(1, 2));
  }
}

TEST(MeasureStep, SlowestOfPlainTables) {
  Table2 first, second;
  first.index1 = second.index1 = {1, 2};
  first.index2 = second.index2 = {1, 2};
  first.values = {1, 5, 3, 2};
  second.values = {2, 4, 3, 7};
  std::vector<double> want{2, 5, 3, 7};
  EXPECT_EQ(slowest({first, second}).values, want);
  EXPECT_EQ(slowest({second, first}).values, want);
  EXPECT_EQ(slowest({first}).values, first.values);

  Table2 other = second;
  other.index2 = {1, 3};
  EXPECT_THROW(slowest({first, other}), Error);
  Table2 bigger = second;
  bigger.index1 = {1, 2, 3};
  bigger.values = {2, 4, 3, 7, 1, 1};
  EXPECT_THROW(slowest({first, bigger}), Error);
  EXPECT_THROW(slowest({}), Error);
}

TEST(MeasureStep, SlowestIndex) {
  EXPECT_EQ(slowestIndex({1, 3}), 1u);
  EXPECT_EQ(slowestIndex({3, 1}), 0u);
  EXPECT_EQ(slowestIndex({2, 2}), 0u);
  EXPECT_EQ(slowestIndex({1, 3, 3}), 1u);
  EXPECT_EQ(slowestIndex({-4}), 0u);
  EXPECT_THROW(slowestIndex({}), Error);
  EXPECT_THROW(slowestIndex({1, NAN, 3}), Error);
  EXPECT_THROW(slowestIndex({NAN}), Error);
}

TEST(MeasureStep, SeriesKey) {
  PointRecord point = makePoint("B=1", 10e-12, 1e-15, 40e-12);
  SeriesKey key = seriesOf(point);
  EXPECT_EQ(key.cell, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(key.state, "B=1");
  EXPECT_EQ(key.inputEdge, "rise");
  SeriesKey other = key;
  other.inputEdge = "fall";
  EXPECT_TRUE(other < key);
  EXPECT_FALSE(key < other);
  EXPECT_FALSE(key < key);
  EXPECT_FALSE(key == other);
}

// points.csv

TEST(PointsCsv, HeaderFollowsTheRecord) {
  std::vector<std::string> columns = split(pointsHeader(), ',');
  ASSERT_EQ(columns.size(), 36u);
  EXPECT_EQ(columns[0], "cell");
  EXPECT_EQ(columns[4], "input_edge");
  EXPECT_EQ(columns[6], "bench_edge");
  EXPECT_EQ(columns[11], "input_delay_share");
  EXPECT_EQ(columns[12], "input_start_share");
  EXPECT_EQ(columns[13], "input_end_share");
  EXPECT_EQ(columns[14], "ok");
  EXPECT_EQ(columns[15], "reason");
  EXPECT_EQ(columns[19], "input_at_start");
  EXPECT_EQ(columns[20], "input_at_end");
  EXPECT_EQ(columns[26], "input_charge");
  EXPECT_EQ(columns[27], "input_charge_to_delay");
  EXPECT_EQ(columns[28], "input_charge_from_delay");
  EXPECT_EQ(columns[29], "input_charge_start_to_delay");
  EXPECT_EQ(columns[30], "input_charge_delay_to_end");
  EXPECT_EQ(columns[35], "attempts");
}

TEST(PointsCsv, RowReadsBack) {
  PointRecord point = makePoint("A2=1 B1=0 B2=0", 123.456789012e-12, 3.14159265358e-15, 87.6543210987e-12);
  point.attempts = 2;
  PointRecord back = pointFromCsv(toCsvRow(point), "test");
  EXPECT_EQ(back.cell, point.cell);
  EXPECT_EQ(back.state, point.state);
  EXPECT_EQ(back.outputEdge, point.outputEdge);
  EXPECT_EQ(back.benchEdge, "ramp");
  EXPECT_TRUE(back.ok);
  EXPECT_EQ(back.steps, 2000);
  EXPECT_EQ(back.attempts, 2);
  for (auto field : {&PointRecord::slew, &PointRecord::load, &PointRecord::cl, &PointRecord::vdd,
                     &PointRecord::inputDelayShare, &PointRecord::inputChargeToDelay,
                     &PointRecord::inputChargeFromDelay, &PointRecord::inputAt10, &PointRecord::inputAtDelay,
                     &PointRecord::inputAt90, &PointRecord::inputStartShare, &PointRecord::inputEndShare,
                     &PointRecord::inputAtStart, &PointRecord::inputAtEnd, &PointRecord::inputChargeStartToDelay,
                     &PointRecord::inputChargeDelayToEnd, &PointRecord::outputAt10, &PointRecord::outputAtLower, &PointRecord::outputAtDelay,
                     &PointRecord::outputAtUpper, &PointRecord::outputAt90, &PointRecord::inputCharge,
                     &PointRecord::supplyCharge, &PointRecord::inputChargeTotal, &PointRecord::stop})
    expectRelative(back.*field, point.*field, 1e-9, "field");
  // the delay is a difference of two crossings near 1 ns, so it keeps fewer digits than they do
  expectRelative(back.outputAtDelay - back.inputAtDelay, 87.6543210987e-12, 1e-7, "delay after reading");
}

TEST(PointsCsv, FailedPointKeepsNoValues) {
  PointRecord point = makePoint("B=1", 10e-12, 1e-15, 40e-12);
  point.ok = false;
  point.reason = "nand2_1 A to Y at slew 10 ps, load 1 fF:\nno crossing";
  point.outputAtDelay = NAN;
  point.supplyCharge = NAN;
  std::string row = toCsvRow(point);
  EXPECT_EQ(split(row, ',').size(), 36u);
  PointRecord back = pointFromCsv(row, "test");
  EXPECT_FALSE(back.ok);
  EXPECT_EQ(back.reason, "nand2_1 A to Y at slew 10 ps; load 1 fF: no crossing");
  EXPECT_TRUE(std::isnan(back.outputAtDelay));
  EXPECT_TRUE(std::isnan(back.supplyCharge));
}

TEST(PointsCsv, WriteRefusesBadText) {
  PointRecord point = makePoint("B=1,C=0", 10e-12, 1e-15, 40e-12);
  EXPECT_THROW(toCsvRow(point), Error);
  PointRecord broken = makePoint("B=1", 10e-12, 1e-15, 40e-12);
  broken.supplyCharge = NAN;
  EXPECT_THROW(toCsvRow(broken), Error);
  PointRecord noSlew = makePoint("B=1", 10e-12, 1e-15, 40e-12);
  noSlew.ok = false;
  noSlew.slew = NAN;
  EXPECT_THROW(toCsvRow(noSlew), Error);
}

TEST(PointsCsv, GarbledRowsFail) {
  std::string row = toCsvRow(makePoint("B=1", 10e-12, 1e-15, 40e-12));
  std::vector<std::string> fields = split(row, ',');
  auto joined = [](const std::vector<std::string> &parts) {
    std::string text;
    for (size_t i = 0; i < parts.size(); ++i)
      text += (i ? "," : "") + parts[i];
    return text;
  };

  std::vector<std::string> shortRow(fields.begin(), fields.end() - 1);
  EXPECT_NE(errorOf([&] { pointFromCsv(joined(shortRow), "points.csv:7"); }).find("points.csv:7"), std::string::npos);
  std::vector<std::string> longRow = fields;
  longRow.push_back("1");
  EXPECT_THROW(pointFromCsv(joined(longRow), "points.csv:7"), Error);

  std::vector<std::string> garbled = fields;
  garbled[18] = "1.2e-9x";
  std::string message = errorOf([&] { pointFromCsv(joined(garbled), "points.csv:9"); });
  EXPECT_NE(message.find("points.csv:9"), std::string::npos) << message;
  EXPECT_NE(message.find("input_at_90"), std::string::npos) << message;

  std::vector<std::string> flag = fields;
  flag[14] = "yes";
  EXPECT_THROW(pointFromCsv(joined(flag), "points.csv:3"), Error);
  std::vector<std::string> count = fields;
  count[34] = "2000.5";
  EXPECT_THROW(pointFromCsv(joined(count), "points.csv:3"), Error);
  std::vector<std::string> nanInGoodRow = fields;
  nanInGoodRow[23] = "nan";
  EXPECT_THROW(pointFromCsv(joined(nanInGoodRow), "points.csv:3"), Error);
  std::vector<std::string> splitMissing = fields;
  splitMissing[28] = "nan";
  EXPECT_THROW(pointFromCsv(joined(splitMissing), "points.csv:3"), Error);
  std::vector<std::string> shareMissing = fields;
  shareMissing[11] = "nan";
  EXPECT_THROW(pointFromCsv(joined(shareMissing), "points.csv:3"), Error);
  EXPECT_THROW(pointFromCsv("", "points.csv:3"), Error);

  // a row written before the split was recorded
  std::vector<std::string> withoutSplit;
  for (size_t i = 0; i < fields.size(); ++i)
    if (i != 11 && i != 27 && i != 28)
      withoutSplit.push_back(fields[i]);
  std::string old = errorOf([&] { pointFromCsv(joined(withoutSplit), "points.csv:4"); });
  EXPECT_NE(old.find("points.csv:4: 33 fields, expected 36"), std::string::npos) << old;

  // a row written before the slew thresholds' split was recorded
  std::vector<std::string> withoutSlewSplit;
  for (size_t i = 0; i < fields.size(); ++i)
    if (i != 12 && i != 13 && i != 19 && i != 20 && i != 29 && i != 30)
      withoutSlewSplit.push_back(fields[i]);
  std::string older = errorOf([&] { pointFromCsv(joined(withoutSlewSplit), "points.csv:6"); });
  EXPECT_NE(older.find("points.csv:6: 30 fields, expected 36"), std::string::npos) << older;

  // a row written before the bench edge was recorded
  std::vector<std::string> withoutEdge = fields;
  withoutEdge.erase(withoutEdge.begin() + 6);
  std::string unmarked = errorOf([&] { pointFromCsv(joined(withoutEdge), "points.csv:5"); });
  EXPECT_NE(unmarked.find("points.csv:5: 35 fields, expected 36"), std::string::npos) << unmarked;
}

TEST(PointsCsv, ReadCaseFile) {
  std::vector<PointRecord> points = readPoints(kCases + "points_nand2.csv");
  ASSERT_EQ(points.size(), 7u);
  EXPECT_EQ(points[0].cell, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(points[0].state, "B=1");
  EXPECT_FALSE(points[6].ok);
  EXPECT_TRUE(std::isnan(points[6].outputAtDelay));

  std::vector<Figures> figures = measurePoints(points, 1.0);
  for (size_t i = 0; i < 6; ++i) {
    ASSERT_TRUE(figures[i].ok) << figures[i].reason;
    expectRelative(figures[i].cin, 1.5e-15, 1e-6, "Cin of the case file");
    expectRelative(figures[i].cp, 1e-15, 1e-6, "Cp of the case file");
  }
  EXPECT_FALSE(figures[6].ok);
  EXPECT_NE(figures[6].reason.find("no crossing"), std::string::npos);
}

TEST(PointsCsv, CutFileFails) {
  std::string message = errorOf([] { readPoints(kCases + "points_truncated.csv"); });
  EXPECT_NE(message.find("cut"), std::string::npos) << message;
  EXPECT_NE(message.find("points_truncated.csv:4"), std::string::npos) << message;
}

TEST(PointsCsv, LastRowWithoutNewlineIsCut) {
  std::string folder = scratchFolder("unterminated");
  std::string row = toCsvRow(makePoint("B=1", 10e-12, 1e-15, 40e-12));
  writeFileAtomic(folder + "/points.csv", pointsHeader() + "\n" + row);
  std::string message = errorOf([&] { readPoints(folder + "/points.csv"); });
  EXPECT_NE(message.find("cut"), std::string::npos) << message;

  writeFileAtomic(folder + "/points.csv", pointsHeader() + "\n" + row + "\n");
  EXPECT_EQ(readPoints(folder + "/points.csv").size(), 1u);
  writeFileAtomic(folder + "/points.csv", pointsHeader() + "\n");
  EXPECT_TRUE(readPoints(folder + "/points.csv").empty());
  writeFileAtomic(folder + "/points.csv", "");
  EXPECT_THROW(readPoints(folder + "/points.csv"), Error);
}

TEST(PointsCsv, GarbledFileFails) {
  std::string message = errorOf([] { readPoints(kCases + "points_garbled.csv"); });
  EXPECT_NE(message.find("points_garbled.csv:3"), std::string::npos) << message;
  std::string header = errorOf([] { readPoints(kCases + "points_header.csv"); });
  EXPECT_NE(header.find("points_header.csv:1"), std::string::npos) << header;
  EXPECT_NE(header.find("header"), std::string::npos) << header;
}

TEST(PointsCsv, MissingFileFails) {
  std::string message = errorOf([] { readPoints(kCases + "points_absent.csv"); });
  EXPECT_NE(message.find("points_absent.csv"), std::string::npos) << message;
}

// figures.csv

TEST(FiguresCsv, WritesAndReadsBack) {
  std::vector<PointRecord> points = linearSeries("B=1");
  points[3].ok = false;
  points[3].reason = "no crossing, at the 90 % threshold";
  std::vector<Figures> figures = measurePoints(points, 1.0);

  std::string path = scratchFolder("round") + "/figures.csv";
  writeFigures(path, figures);
  std::string text = readFile(path);
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "cell,input,output,state,input_edge,output_edge,bench_edge,slew,load,cl,delay,transition,cin,cp,"
            "cp_floor,receiver_capacitance1,receiver_capacitance2,liberty_receiver1,liberty_receiver2,ok,reason");

  std::vector<Figures> back = readFigures(path);
  ASSERT_EQ(back.size(), figures.size());
  for (size_t i = 0; i < figures.size(); ++i) {
    EXPECT_EQ(back[i].ok, figures[i].ok);
    EXPECT_EQ(back[i].point.state, "B=1");
    EXPECT_EQ(back[i].point.outputEdge, "fall");
    EXPECT_EQ(back[i].point.benchEdge, "ramp");
    expectRelative(back[i].point.load, figures[i].point.load, 1e-9, "load");
    if (figures[i].ok) {
      expectRelative(back[i].delay, figures[i].delay, 1e-9, "delay");
      expectRelative(back[i].cp, figures[i].cp, 1e-9, "Cp");
      expectRelative(back[i].cpFloor, figures[i].cpFloor, 1e-9, "Cp floor");
      expectRelative(back[i].receiverCapacitance1, 1.4e-15, 1e-9, "receiver capacitance 1");
      expectRelative(back[i].receiverCapacitance2, 1.6e-15, 1e-9, "receiver capacitance 2");
    }
  }
  EXPECT_FALSE(back[3].ok);
  EXPECT_TRUE(std::isnan(back[3].delay));
  EXPECT_EQ(back[3].reason, "no crossing; at the 90 % threshold");
}

TEST(FiguresCsv, MissingFileFails) {
  std::string message = errorOf([] { readFigures(kCases + "figures_absent.csv"); });
  EXPECT_NE(message.find("figures_absent.csv"), std::string::npos) << message;
}

TEST(FiguresCsv, CutAndGarbledFilesFail) {
  std::string cut = errorOf([] { readFigures(kCases + "figures_truncated.csv"); });
  EXPECT_NE(cut.find("cut"), std::string::npos) << cut;
  EXPECT_NE(cut.find("figures_truncated.csv:3"), std::string::npos) << cut;
  std::string garbled = errorOf([] { readFigures(kCases + "figures_garbled.csv"); });
  EXPECT_NE(garbled.find("figures_garbled.csv:2"), std::string::npos) << garbled;
  EXPECT_NE(garbled.find("cp_floor"), std::string::npos) << garbled;
}

TEST(FiguresCsv, WriteRefusesMissingValueOfGoodPoint) {
  std::vector<Figures> figures = measurePoints(linearSeries("B=1"), 1.0);
  figures[0].cp = NAN;
  EXPECT_THROW(writeFigures(scratchFolder("refuse") + "/figures.csv", figures), Error);
}
