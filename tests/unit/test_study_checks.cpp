#include "check/batch.h"
#include "check/study_chain.h"
#include "check/study_drive.h"
#include "check/support.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string cases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/study/";
constexpr double kVdd = 1.28;

CellView inverterView() {
  CellView view;
  view.name = "sky130_fd_sc_hd__inv_1";
  view.netlist = "/nowhere/sky130_fd_sc_hd__inv_1.spice";
  view.ports = {{"A", "input", "signal"},  {"VGND", "inout", "ground"}, {"VNB", "inout", "ground"},
                {"VPB", "inout", "power"}, {"VPWR", "inout", "power"}, {"Y", "output", "signal"}};
  return view;
}

BenchContext inverterContext() {
  BenchContext context;
  context.cell = inverterView();
  context.corner.voltage = kVdd;
  context.kit.power = "VPWR";
  context.kit.ground = "VGND";
  return context;
}

CellFunction inverterFunction() {
  CellFunction function;
  function.cell = "sky130_fd_sc_hd__inv_1";
  function.inputs = {"A"};
  function.outputs = {"Y"};
  function.arcs = {Arc{"A", "Y", "negative_unate", {SideState{}}}};
  return function;
}

// ebufn_2's six series into Z: A both edges with TE_B=0, and the enable and disable of TE_B with A=0 and A=1
std::vector<Series> bufferSeries() {
  const std::string cell = "sky130_fd_sc_hd__ebufn_2";
  std::vector<Series> series;
  Arc data{"A", "Z", "positive_unate", {}};
  for (bool rises : {true, false})
    series.push_back({cell, data, SideState{{{"TE_B", 0}}}, rises});
  for (const char *type : {"three_state_enable", "three_state_disable"}) {
    Arc enable{"TE_B", "Z", type == std::string("three_state_enable") ? "negative_unate" : "positive_unate", {}, type};
    for (int level : {0, 1}) {
      SideState state{{{"A", level}}};
      state.driven = level;
      series.push_back({cell, enable, state, enable.inputEdges().front()});
    }
  }
  return series;
}

// A chain point of inv_1 into one series of the buffer, with hand crossings and charges
ChainPoint bufferPoint(const Series &series, bool measured) {
  ChainPoint point;
  point.experiment = "E4";
  point.chain = "into_" + lower(series.arc.input);
  point.outputMeasured = measured;
  point.ok = true;
  PointRecord &first = point.first, &second = point.second;
  first.cell = "sky130_fd_sc_hd__inv_1";
  first.input = "A";
  first.output = "Y";
  first.inputEdge = series.inputRises ? "fall" : "rise";
  first.outputEdge = series.inputEdge();
  first.slew = 500e-12;
  first.vdd = kVdd;
  first.ok = true;
  first.inputAtDelay = 1.0e-9;
  first.outputAtDelay = 1.3e-9;
  first.outputAtLower = 1.2e-9;
  first.outputAtUpper = 1.45e-9;
  first.inputCharge = 2e-15 * 0.8 * kVdd;
  first.supplyCharge = 7e-15 * 0.8 * kVdd;
  second.cell = series.cell;
  second.input = series.arc.input;
  second.output = series.arc.output;
  second.state = series.state.label();
  second.inputEdge = series.inputEdge();
  second.outputEdge = series.outputEdge();
  second.vdd = kVdd;
  second.ok = measured;
  second.inputCharge = 3e-15 * 0.8 * kVdd;
  second.outputAtDelay = 1.8e-9;
  return point;
}

std::vector<ChainPoint> bufferPoints() {
  std::vector<ChainPoint> points;
  for (const Series &series : bufferSeries())
    points.push_back(bufferPoint(series, !series.arc.threeState()));
  return points;
}

// A study job of one chain into input, whose transients run the given loads for each of count series
StudyJob tristateJob(const std::string &input, size_t count, const std::vector<double> &loads) {
  StudyJob job;
  job.name = "E4.sky130_fd_sc_hd__ebufn_2." + input + ".Z";
  Chain chain;
  chain.name = "inv_1";
  chain.receiverInput = input;
  job.chains = {chain};
  for (size_t k = 0; k < count; ++k)
    for (double load : loads) {
      ChainDrive drive;
      drive.load = load;
      drive.slew = 1e-12 * double(k + 1); // marks the series
      job.transients.push_back({drive});
      job.windows.push_back(1e-9 * double(k + 1) + load * 1e3);
    }
  return job;
}

bool holdsLine(const std::string &text, const std::string &line) {
  for (const std::string &each : split(text, '\n'))
    if (each == line)
      return true;
  return false;
}

BatchProbe fallingMiddle() {
  BatchProbe probe;
  probe.input = "in_c5";
  probe.middle = "mid_c5";
  probe.output = "r_y_c5";
  probe.meter = "vmeter_c5";
  probe.source = "vin_c5";
  probe.driverPower = "vd_vpwr_c5";
  probe.driverGround = "vd_vgnd_c5";
  probe.receiverPower = "vr_vpwr_c5";
  probe.receiverGround = "vr_vgnd_c5";
  probe.cl = 5e-15;
  probe.inputRises = true;
  probe.middleRises = false;
  probe.outputRises = true;
  probe.inputDelay = probe.middleDelay = probe.outputDelay = 0.64;
  probe.vdd = kVdd;
  return probe;
}

} // namespace

// study-copies: the deck and the limit

TEST(StudyCopies, DeckHoldsEachReceiverNodeBeforeTheEnd) {
  std::vector<Chain> chains = copiesChains(inverterContext(), inverterFunction());
  std::string deck = copiesDeck(UNCEFF_SOURCE_DIR, chains, kVdd);
  EXPECT_EQ(count(deck, "\nxd_c4_"), 4u) << deck;
  EXPECT_EQ(count(deck, "\nxd_c1_"), 1u);
  EXPECT_EQ(count(deck, " m="), 0u);
  EXPECT_NE(deck.find("vmeter_c4 mid_c4 rx_c4 0\n"), std::string::npos);
  size_t hold = deck.find("\nvhold_c4 rx_c4 0 0.64\n"), end = deck.rfind("\n.end");
  EXPECT_NE(deck.find("\nvhold_c1 rx_c1 0 0.64\n"), std::string::npos) << deck;
  ASSERT_NE(hold, std::string::npos);
  EXPECT_LT(hold, end);
  EXPECT_EQ(flatInput(chains[1], kVdd), "alter @vin_c4[pwl] = [ 0 1.28 1 1.28 ]");
}

TEST(StudyCopies, RefusesACellThatIsNoInverterAndAChainWithAReceiver) {
  CellFunction nand = inverterFunction();
  nand.inputs = {"A", "B"};
  EXPECT_NE(errorOf([&] { copiesChains(inverterContext(), nand); }).find("one input"), std::string::npos);
  std::vector<Chain> chains = copiesChains(inverterContext(), inverterFunction());
  chains[0].receiver = ChainStage{inverterContext(), 1};
  chains[0].receiverInput = "A";
  EXPECT_NE(errorOf([&] { copiesDeck(UNCEFF_SOURCE_DIR, chains, kVdd); }).find("has a receiver"), std::string::npos);
}

TEST(StudyCopies, InsertBeforeEndNeedsAnEndLine) {
  EXPECT_EQ(insertBeforeEnd("* t\nr1 a 0 1\n.end\n", "v1 a 0 1\n", "deck"), "* t\nr1 a 0 1\nv1 a 0 1\n.end\n");
  EXPECT_EQ(insertBeforeEnd("* t\n.END", "v1 a 0 1\n", "deck"), "* t\nv1 a 0 1\n.END");
  EXPECT_NE(errorOf([] { insertBeforeEnd("* t\nr1 a 0 1\n", "v1 a 0 1\n", "deck"); }).find("no .end line"),
            std::string::npos);
}

// The design review's currents: 90.07 uA for one copy, 360.26 uA for four X lines, and 90.07 uA again for m=4.
TEST(StudyCopies, FourCopiesWithinATenthOfAPercentOfFourTimesOne) {
  double one = 90.07e-6;
  EXPECT_TRUE(copiesAgree(one, 360.26e-6, kManyCopies));
  EXPECT_FALSE(copiesAgree(one, 90.07e-6, kManyCopies));
  EXPECT_TRUE(copiesAgree(one, 4 * one * 1.00099, kManyCopies));
  EXPECT_FALSE(copiesAgree(one, 4 * one * 1.00101, kManyCopies));
  EXPECT_TRUE(copiesAgree(one, 4 * one * 0.99901, kManyCopies));
  EXPECT_FALSE(copiesAgree(one, 4 * one * 0.99899, kManyCopies));
  EXPECT_FALSE(copiesAgree(0, 0, kManyCopies));
  EXPECT_FALSE(copiesAgree(-one, -4 * one, kManyCopies));
  EXPECT_FALSE(copiesAgree(NAN, 4 * one, kManyCopies));
  EXPECT_DOUBLE_EQ(drive({"c1", 1, -9.00662e-05}), 9.00662e-05);
}

TEST(StudyCopies, CurrentsReadBackAndGarbledFilesFail) {
  std::vector<MeterCurrent> written = {{"c1", 1, -9.00662e-05}, {"c4", 4, -3.60265e-04}};
  std::vector<MeterCurrent> read = parseCurrents(currentsText(written), "currents.txt");
  ASSERT_EQ(read.size(), 2u);
  EXPECT_EQ(read[1].chain, "c4");
  EXPECT_EQ(read[1].copies, 4);
  EXPECT_DOUBLE_EQ(read[1].current, -3.60265e-04);

  EXPECT_NE(errorOf([] { parseCurrents("", "currents.txt"); }).find("found 0 lines"), std::string::npos);
  EXPECT_NE(errorOf([] { parseCurrents("c1 1 -9e-05\n", "currents.txt"); }).find("found 1 lines"),
            std::string::npos);
  EXPECT_NE(errorOf([] { parseCurrents("c1 1 -9e-05\nc4 4 x\n", "currents.txt"); }).find("currents.txt:2"),
            std::string::npos);
  EXPECT_NE(errorOf([] { parseCurrents("c1 1 -9e-05\nc4 3 -3e-4\n", "currents.txt"); }).find("3 copies"),
            std::string::npos);
  EXPECT_NE(errorOf([] { parseCurrents("c1 1 -9e-05\nc4 4\n", "currents.txt"); }).find("not CHAIN COPIES AMPERES"),
            std::string::npos);
  EXPECT_NE(errorOf([] { parseCurrents("c4 4 -3e-4\nc1 1 -9e-05\n", "currents.txt"); }).find("expected the chain"),
            std::string::npos);
}

// study-fixed-load: the load, the slews and the limit

TEST(StudyFixedLoad, LoadMustLieInsideAnIntervalAndAwayFromItsEnds) {
  // the committed axes of inv_1 at ss_n40C_1v28 and tt_025C_1v80 hold 2 fF 57 % and 44 % into an interval
  EXPECT_EQ(errorOf([] { requireOffIndex({0.5e-15, 1.148582294e-15, 2.638482571e-15, 4.35e-15}, kFixedLoad, "ss"); }),
            "");
  EXPECT_EQ(errorOf([] { requireOffIndex({0.5e-15, 1.781769067e-15, 2.282272978e-15}, kFixedLoad, "tt"); }), "");
  // a tenth of the interval from either end
  EXPECT_EQ(errorOf([] { requireOffIndex({1.9e-15, 2.85e-15}, 2e-15, "axis"); }), "");
  EXPECT_EQ(errorOf([] { requireOffIndex({1.0e-15, 2.115e-15}, 2e-15, "axis"); }), "");
  EXPECT_NE(errorOf([] { requireOffIndex({1.91e-15, 2.85e-15}, 2e-15, "axis"); }).find("too close"),
            std::string::npos);
  EXPECT_NE(errorOf([] { requireOffIndex({1.0e-15, 2.105e-15}, 2e-15, "axis"); }).find("too close"),
            std::string::npos);
  EXPECT_NE(errorOf([] { requireOffIndex({1e-15, 2e-15, 3e-15}, 2e-15, "axis"); }).find("not strictly inside"),
            std::string::npos);
  EXPECT_NE(errorOf([] { requireOffIndex({2.5e-15, 3e-15}, 2e-15, "axis"); }).find("not strictly inside"),
            std::string::npos);
  EXPECT_NE(errorOf([] { requireOffIndex({1e-15}, 2e-15, "axis"); }).find("holds 1 points"), std::string::npos);
}

TEST(StudyFixedLoad, SlewsMustLieInsideTheAxis) {
  EXPECT_EQ(errorOf([] { requireInside({10e-12, 1500e-12}, kFixedSlews, "tt"); }), "");
  EXPECT_EQ(errorOf([] { requireInside({50e-12, 1200e-12}, kFixedSlews, "edges"); }), "");
  EXPECT_NE(errorOf([] { requireInside({10e-12, 1199e-12}, kFixedSlews, "short"); }).find("1200 ps"),
            std::string::npos);
  EXPECT_NE(errorOf([] { requireInside({51e-12, 1500e-12}, kFixedSlews, "late"); }).find("50 ps"), std::string::npos);
  EXPECT_NE(errorOf([] { requireInside({}, kFixedSlews, "empty"); }).find("holds 0 points"), std::string::npos);
}

TEST(StudyFixedLoad, TwoPercentOrTwoPicosecondsOfTheChain) {
  auto item = [](double chain, double table) {
    FixedLoadItem made;
    made.chain = chain;
    made.table = table;
    return made;
  };
  // 2 % of 500 ps is 10 ps
  EXPECT_TRUE(item(500e-12, 509.9e-12).agrees());
  EXPECT_FALSE(item(500e-12, 510.1e-12).agrees());
  EXPECT_TRUE(item(500e-12, 490.1e-12).agrees());
  EXPECT_FALSE(item(500e-12, 489.9e-12).agrees());
  // 2 % of 50 ps is 1 ps, so the 2 ps floor holds
  EXPECT_DOUBLE_EQ(item(50e-12, 0).bound(), 2e-12);
  EXPECT_TRUE(item(50e-12, 51.9e-12).agrees());
  EXPECT_FALSE(item(50e-12, 52.1e-12).agrees());
  EXPECT_FALSE(item(50e-12, 47.9e-12).agrees());
  EXPECT_FALSE(item(NAN, 50e-12).agrees());
  EXPECT_FALSE(item(50e-12, NAN).agrees());
}

TEST(StudyFixedLoad, WorstPointInEitherOrder) {
  FixedLoadItem small, large, broken;
  small.chain = large.chain = broken.chain = 500e-12;
  small.table = 502e-12;
  large.table = 506e-12;
  broken.table = NAN;
  EXPECT_EQ(worstItem({small, large}), 1u);
  EXPECT_EQ(worstItem({large, small}), 0u);
  EXPECT_EQ(worstItem({small, broken, large}), 1u);
  EXPECT_EQ(worstIndex({0.5, 0.5}), 0u);
  EXPECT_EQ(worstIndex({NAN, 0.9}), 0u);
  EXPECT_NE(errorOf([] { worstItem({}); }).find("no point"), std::string::npos);
  EXPECT_NE(errorOf([] { worstIndex({}); }).find("no item"), std::string::npos);
}

// study-tristate: one deck of both inputs, and the verdicts

TEST(StudyTristate, MergesTheJobsAtTheSmallestLoad) {
  // A has two series, TE_B four; the smaller load comes first in one job and last in the other
  std::vector<StudyJob> jobs = {tristateJob("A", 2, {4.129e-15, 9e-15}), tristateJob("TE_B", 4, {9e-15, 4.129e-15})};
  TristateDeck deck = mergeTristateJobs(jobs);
  EXPECT_DOUBLE_EQ(deck.load, 4.129e-15);
  ASSERT_EQ(deck.chains.size(), 2u);
  EXPECT_EQ(deck.chains[0].name, "into_a");
  EXPECT_EQ(deck.chains[1].name, "into_te_b");
  ASSERT_EQ(deck.transients.size(), 4u);
  std::vector<double> first, second;
  for (const auto &drives : deck.transients) {
    ASSERT_EQ(drives.size(), 2u);
    EXPECT_DOUBLE_EQ(drives[0].load, 4.129e-15);
    EXPECT_DOUBLE_EQ(drives[1].load, 4.129e-15);
    first.push_back(std::round(drives[0].slew * 1e12));
    second.push_back(std::round(drives[1].slew * 1e12));
  }
  EXPECT_EQ(first, (std::vector<double>{1, 2, 1, 2}));
  EXPECT_EQ(second, (std::vector<double>{1, 2, 3, 4}));
  // each transient's window is the longer of its two
  EXPECT_DOUBLE_EQ(deck.windows[1], 2e-9 + 4.129e-12);
  EXPECT_DOUBLE_EQ(deck.windows[3], 4e-9 + 4.129e-12);

  std::vector<StudyJob> swapped = {jobs[1], jobs[0]};
  EXPECT_DOUBLE_EQ(mergeTristateJobs(swapped).load, 4.129e-15);
  EXPECT_EQ(mergeTristateJobs(swapped).chains[0].name, "into_te_b");
}

TEST(StudyTristate, MergeRefusesMissingOrClashingJobs) {
  EXPECT_NE(errorOf([] { mergeTristateJobs({}); }).find("no job"), std::string::npos);
  EXPECT_NE(errorOf([] { mergeTristateJobs({tristateJob("A", 0, {5e-15})}); }).find("has no transient"),
            std::string::npos);
  EXPECT_NE(errorOf([] { mergeTristateJobs({tristateJob("A", 2, {5e-15}), tristateJob("A", 4, {5e-15})}); })
                .find("two jobs drive A"),
            std::string::npos);
  EXPECT_NE(errorOf([] { mergeTristateJobs({tristateJob("A", 2, {5e-15}), tristateJob("TE_B", 4, {6e-15})}); })
                .find("job E4.sky130_fd_sc_hd__ebufn_2.TE_B.Z has no transient at 5 fF"),
            std::string::npos);
}

TEST(StudyTristate, EverySeriesFiniteAndTheThreeStateOnesNamed) {
  std::vector<Series> series = bufferSeries();
  ASSERT_EQ(series.size(), 6u);
  std::vector<TristateItem> items = judgeTristate(series, bufferPoints(), 1.0);
  ASSERT_EQ(items.size(), 6u);
  size_t named = 0;
  for (const TristateItem &item : items) {
    EXPECT_TRUE(item.pass) << item.series << ": " << item.note;
    EXPECT_NEAR(item.d1, 300e-12, 1e-18);
    EXPECT_NEAR(item.cin2, 3e-15, 1e-24);
    named += item.note == kNotMeasuredNote;
    EXPECT_EQ(item.threeState, !item.measured);
  }
  EXPECT_EQ(named, 4u);
  EXPECT_EQ(items[2].series, "TE_B fall -> Z fall [A=0]");
}

TEST(StudyTristate, WrongMarksMissingAndFailedSeriesFail) {
  std::vector<Series> series = bufferSeries();
  std::vector<ChainPoint> points = bufferPoints();

  // a three-state series marked measured, and a data series marked not measured
  std::vector<ChainPoint> marked = points;
  marked[3].outputMeasured = true;
  marked[3].second.ok = true;
  marked[0].outputMeasured = false;
  std::vector<TristateItem> items = judgeTristate(series, marked, 1.0);
  EXPECT_FALSE(items[3].pass);
  EXPECT_NE(items[3].note.find("marked measured"), std::string::npos);
  EXPECT_FALSE(items[0].pass);
  EXPECT_TRUE(items[1].pass);

  // a series without a point, a failed point and one whose stage 2 drew no charge
  std::vector<ChainPoint> lacking(points.begin() + 1, points.end());
  items = judgeTristate(series, lacking, 1.0);
  EXPECT_FALSE(items[0].pass);
  EXPECT_EQ(items[0].note, "no chain point");
  std::vector<ChainPoint> failed = points;
  failed[4].ok = false;
  failed[4].reason = "stage 1: no crossing of a threshold";
  failed[5].second.inputCharge = 0;
  items = judgeTristate(series, failed, 1.0);
  EXPECT_FALSE(items[4].pass);
  EXPECT_NE(items[4].note.find("no crossing"), std::string::npos);
  EXPECT_FALSE(items[5].pass);
  EXPECT_NE(items[5].note.find("not finite and positive"), std::string::npos);
  std::vector<ChainPoint> garbled = points;
  garbled[2].first.outputAtDelay = NAN;
  items = judgeTristate(series, garbled, 1.0);
  EXPECT_FALSE(items[2].pass);
  EXPECT_NE(items[2].note.find("not finite"), std::string::npos);
}

// study-batch: the deck, the measures and the limit

TEST(StudyBatch, SourcesWrittenOutByName) {
  std::string deck = "* t\nvin_c5 in_c5 0 pwl(0 0 1 0)\nvin_c55 in_c55 0 pwl(0 0 1 0)\ncl_r_y_c5 r_y_c5 0 1f\n.end\n";
  std::string written = replaceElements(
      deck, {{"vin_c5", "vin_c5 in_c5 0 pwl(0 0 1e-10 1.28)"}, {"cl_r_y_c5", "cl_r_y_c5 r_y_c5 0 5e-15"}}, "batch");
  EXPECT_EQ(written, "* t\nvin_c5 in_c5 0 pwl(0 0 1e-10 1.28)\nvin_c55 in_c55 0 pwl(0 0 1 0)\ncl_r_y_c5 r_y_c5 0 "
                     "5e-15\n.end\n");
  EXPECT_NE(errorOf([&] { replaceElements(deck, {{"vr_a_c5", "vr_a_c5 r_a_c5 0 0"}}, "batch"); })
                .find("batch: the deck has no element vr_a_c5"),
            std::string::npos);
}

TEST(StudyBatch, ControlMeasuresAtTheLastCrossings) {
  std::string text = batchControl(fallingMiddle(), 1.4275e-12, 2.855e-9);
  EXPECT_TRUE(holdsLine(text, "tran 1.4275e-12 2.855e-09 0 1.4275e-12")) << text;
  EXPECT_TRUE(holdsLine(text, "meas tran d1 trig v(in_c5) val=0.64 rise=last targ v(mid_c5) val=0.64 fall=last"));
  EXPECT_TRUE(holdsLine(text, "meas tran d2 trig v(mid_c5) val=0.64 fall=last targ v(r_y_c5) val=0.64 rise=last"));
  EXPECT_TRUE(holdsLine(text, "meas tran middle_10 when v(mid_c5)=1.152 fall=last"));
  EXPECT_TRUE(holdsLine(text, "meas tran middle_90 when v(mid_c5)=0.128 fall=last"));
  EXPECT_TRUE(holdsLine(text, "meas tran stage2_charge integ i(vmeter_c5) from=$&middle_10 to=$&middle_90"));
  EXPECT_TRUE(holdsLine(text, "meas tran input_10 when v(in_c5)=0.128 rise=last"));
  EXPECT_TRUE(holdsLine(text, "meas tran input_charge integ i(vin_c5) from=$&input_10 to=$&input_90"));
  EXPECT_TRUE(holdsLine(text, "meas tran stage1_ground integ i(vd_vgnd_c5) from=$&middle_10 to=$&middle_90"));
  EXPECT_TRUE(holdsLine(text, "meas tran output_90 when v(r_y_c5)=1.152 rise=last"));
  EXPECT_TRUE(holdsLine(text, "meas tran stage2_power integ i(vr_vpwr_c5) from=$&output_10 to=$&output_90"));
  EXPECT_EQ(count(text, ".control\n"), 1u);
  EXPECT_EQ(count(text, ".endc\n"), 1u);
  BatchProbe rising = fallingMiddle();
  rising.inputRises = false;
  rising.middleRises = true;
  std::string other = batchControl(rising, 1e-12, 2e-9);
  EXPECT_TRUE(holdsLine(other, "meas tran middle_10 when v(mid_c5)=0.128 rise=last")) << other;
  EXPECT_TRUE(holdsLine(other, "meas tran middle_90 when v(mid_c5)=1.152 rise=last"));
}

TEST(StudyBatch, FiguresFromTheLogOfOurRun) {
  std::string log = readFile(cases + "batch_e1.log");
  BatchFigures figures = batchFigures(parseMeasures(log, kBatchMeasures, "batch_e1.log"), fallingMiddle());
  EXPECT_NEAR(figures.d1, 350.4356e-12, 1e-18);
  EXPECT_NEAR(figures.d2, 259.0476e-12, 1e-18);
  EXPECT_NEAR(figures.cin2, 8.59616e-15 / (0.8 * kVdd), 1e-24);
  // by hand from the log: the input source gave -1.89818e-15 C, stage 1's supplies -9.71415e-17 and 1.02998e-14 C,
  // stage 2's -1.21983e-14 and 5.0113e-16 C, over 0.8 * 1.28 V
  EXPECT_NEAR(figures.cin1 * 1e15, 1.89818 / 1.024, 1e-9);
  EXPECT_NEAR(figures.cp1 * 1e15, (10.2998 - 0.0971415 - 8.59616) / 1.024, 1e-6);
  EXPECT_NEAR(figures.cp2 * 1e15, (12.1983 - 0.50113) / 1.024 - 5.0, 1e-6);
  // the same charge flowing the wrong way for a rising middle node gives a negative Cin2
  BatchProbe rising = fallingMiddle();
  rising.middleRises = true;
  EXPECT_LT(batchFigures(parseMeasures(log, kBatchMeasures, "batch_e1.log"), rising).cin2, 0);

  std::string failed = readFile(cases + "batch_e1_failed.log");
  EXPECT_NE(errorOf([&] { parseMeasures(failed, kBatchMeasures, "batch_e1_failed.log"); }).find("measure d2 failed"),
            std::string::npos);
  EXPECT_NE(errorOf([] { batchFigures({{"d1", 1e-10}}, fallingMiddle()); }).find("no meas result d2"),
            std::string::npos);
}

// The chain bench gave d1 350.4 ps for a rising input; the falling input's is 882.3 ps (E1 at ss_n40C_1v28).
TEST(StudyBatch, OnePercentOfTheMeanCatchesAFactorOfTwoAndASwappedEdge) {
  EXPECT_TRUE(batchAgrees(100.0, 101.0));
  EXPECT_TRUE(batchAgrees(101.0, 100.0));
  EXPECT_FALSE(batchAgrees(100.0, 101.02));
  EXPECT_FALSE(batchAgrees(101.02, 100.0));
  EXPECT_FALSE(batchAgrees(8.395e-15, 2 * 8.395e-15));
  EXPECT_FALSE(batchAgrees(350.4e-12, 882.3e-12));
  EXPECT_FALSE(batchAgrees(NAN, 350.4e-12));
}
