#include "common/config.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "study/chain.h"
#include "study/predict.h"
#include "study/study.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string cases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/study/";

Config configOfDrivers() {
  Config config;
  config.path = "config/unceff.toml";
  config.kit.library = "sky130_fd_sc_hd";
  for (const char *cell : {"inv_1", "inv_2", "inv_4", "inv_8", "buf_8"})
    config.cells.push_back(std::string("sky130_fd_sc_hd__") + cell);
  return config;
}

StudySettings settingsOf(const std::string &name, const std::string &sample = "") {
  return readStudySettings(cases + name, configOfDrivers(), sample.empty() ? "" : cases + sample);
}

// a table on two slews and three loads whose four corners all differ
Table2 tableOf(double base, double perSlew, double perLoad, double cross) {
  Table2 table;
  table.index1 = {100e-12, 400e-12};
  table.index2 = {1e-15, 4e-15, 10e-15};
  for (double slew : table.index1)
    for (double load : table.index2)
      table.values.push_back(base + perSlew * slew * 1e12 + perLoad * load * 1e15 + cross * slew * 1e12 * load * 1e15);
  return table;
}

CellView inverterView(const std::string &name) {
  CellView view;
  view.name = name;
  view.netlist = "/nowhere/" + name + ".spice";
  view.ports = {{"A", "input", "signal"},  {"VGND", "inout", "ground"}, {"VNB", "inout", "ground"},
                {"VPB", "inout", "power"}, {"VPWR", "inout", "power"}, {"Y", "output", "signal"}};
  return view;
}

Chain inverterChain(int driverCopies, int receiverCopies) {
  BenchContext context;
  context.cell = inverterView("sky130_fd_sc_hd__inv_1");
  context.corner.voltage = 1.28;
  context.kit.power = "VPWR";
  context.kit.ground = "VGND";
  Chain chain;
  chain.name = "c" + std::to_string(receiverCopies);
  chain.driver = {context, driverCopies};
  chain.driverInput = chain.receiverInput = "A";
  chain.driverOutput = "Y";
  chain.receiver = ChainStage{context, receiverCopies};
  return chain;
}

// A chain point of a falling stage 1 output, with charges in coulombs and times in seconds chosen by hand.
ChainPoint handPoint() {
  ChainPoint point;
  point.experiment = "E1";
  point.chain = "c1";
  point.ok = true;
  PointRecord &first = point.first, &second = point.second;
  first.cell = "sky130_fd_sc_hd__inv_1";
  first.input = "A";
  first.output = "Y";
  first.inputEdge = "rise";
  first.outputEdge = "fall";
  first.benchEdge = "ramp";
  first.slew = 500e-12;
  first.vdd = 1.28;
  first.inputDelayShare = 0.5;
  first.ok = true;
  first.inputAtDelay = 1.0e-9;
  first.outputAtDelay = 1.3e-9;
  first.outputAtUpper = 1.2e-9; // the 80 % voltage is passed first on a falling edge
  first.outputAtLower = 1.45e-9;
  // 2 fF of input, 7 fF of supply on 0.8 * 1.28 V, both taken out of the node as it falls
  first.inputCharge = 2e-15 * 0.8 * 1.28;
  first.supplyCharge = -7e-15 * 0.8 * 1.28;
  second = first;
  second.input = "A";
  second.output = "Y";
  second.inputEdge = "fall";
  second.outputEdge = "rise";
  second.state = "-";
  second.load = second.cl = 5e-15;
  second.inputCharge = -4.5e-15 * 0.8 * 1.28;
  second.supplyCharge = 6.5e-15 * 0.8 * 1.28;
  second.outputAtDelay = 1.7e-9;
  second.outputAtLower = 1.6e-9;
  second.outputAtUpper = 1.9e-9;
  return point;
}

} // namespace

// The deck writes a size multiple as X lines and never as m=, and each chain's sources carry its own name.
TEST(ChainDeck, CopiesAreXLines) {
  std::vector<Chain> chains = {inverterChain(1, 1), inverterChain(1, 4)};
  std::string deck = chainDeck(UNCEFF_SOURCE_DIR, "E1", chains);
  EXPECT_EQ(count(deck, "\nxr_c4_"), 4u) << deck;
  EXPECT_EQ(count(deck, "\nxr_c1_"), 1u);
  EXPECT_EQ(count(deck, "\nxd_c4_"), 1u);
  EXPECT_EQ(count(deck, " m="), 0u);
  EXPECT_EQ(count(deck, ".include \"/nowhere/sky130_fd_sc_hd__inv_1.spice\""), 1u);
  EXPECT_NE(deck.find("vmeter_c4 mid_c4 rx_c4 0"), std::string::npos);
  EXPECT_NE(deck.find("xr_c4_1 rx_c4 r_vgnd_c4 r_vnb_c4 r_vpb_c4 r_vpwr_c4 r_y_c4 sky130_fd_sc_hd__inv_1"),
            std::string::npos)
      << deck;
  // bodies sit on sources of their own that are never metered
  EXPECT_NE(deck.find("vr_vnb_c4 r_vnb_c4 0 0 $ not metered"), std::string::npos);
  EXPECT_NE(deck.find("vr_vgnd_c4 r_vgnd_c4 0 0\n"), std::string::npos);
}

// Four chains of two-output cells need more than one save line, and no line may pass the bound.
TEST(ChainDeck, SaveLinesAreShortAndHoldEveryVector) {
  std::vector<Chain> chains;
  for (int copies = 1; copies <= 4; ++copies) {
    Chain chain = inverterChain(1, copies);
    chain.receiver->context.outputSupplies["Y"] = {"VPWR_Y", "VGND_Y"};
    chains.push_back(chain);
  }
  std::vector<std::string> lines = saveCommands(chains);
  EXPECT_GT(lines.size(), 2u);
  std::string all;
  for (const std::string &line : lines) {
    EXPECT_LE(line.size(), kSaveLine) << line;
    EXPECT_TRUE(startsWith(line, "save ")) << line;
    all += line.substr(4);
  }
  for (const std::string &name : {"time", "in_c1", "mid_c4", "vmeter_c4#branch", "r_y_c4", "vr_vpwr_y_c4#branch",
                                  "vr_vgnd_y_c4#branch", "vd_vgnd_c4#branch"})
    EXPECT_NE(all.find(" " + std::string(name)), std::string::npos) << name;
}

TEST(ChainDeck, RefusesZeroCopiesAndUnknownPins) {
  EXPECT_NE(errorOf([] { checkChain(inverterChain(0, 1)); }).find("0 copies of sky130_fd_sc_hd__inv_1"),
            std::string::npos);
  EXPECT_NE(errorOf([] { checkChain(inverterChain(1, 0)); }).find("a stage needs at least one"), std::string::npos);
  Chain chain = inverterChain(1, 1);
  chain.receiverInput = "Y";
  EXPECT_NE(errorOf([&] { checkChain(chain); }).find("Y is not an input of sky130_fd_sc_hd__inv_1"),
            std::string::npos);
  chain = inverterChain(1, 1);
  chain.name = "C1";
  EXPECT_NE(errorOf([&] { checkChain(chain); }).find("must be lower-case"), std::string::npos);
  EXPECT_NE(errorOf([&] { chainDeck(UNCEFF_SOURCE_DIR, "E1", {inverterChain(1, 2), inverterChain(1, 2)}); })
                .find("two chains named c2"),
            std::string::npos);
}

// Hand figures: Cp1 is stage 1's 7 fF of supply charge less the 4.5 fF into stage 2, on a falling output.
TEST(ChainFigures, HandCalculation) {
  ChainFigures figures = chainFigures(handPoint(), 1.0);
  EXPECT_NEAR(figures.cin1 * 1e15, 2.0, 1e-9);
  EXPECT_NEAR(figures.cin2 * 1e15, 4.5, 1e-9);
  EXPECT_NEAR(figures.cpFirst * 1e15, 7.0, 1e-9);
  EXPECT_NEAR(figures.cp1 * 1e15, 2.5, 1e-9);
  EXPECT_NEAR(figures.cp2 * 1e15, 1.5, 1e-9);
  EXPECT_NEAR(figures.d1 * 1e12, 300, 1e-6);
  EXPECT_NEAR(figures.d2 * 1e12, 400, 1e-6);
  EXPECT_NEAR(figures.total * 1e12, 700, 1e-6);
  EXPECT_NEAR(figures.slew1 * 1e12, 250, 1e-6);
  EXPECT_NEAR(figures.slew2 * 1e12, 300, 1e-6);
}

// More charge into stage 2 than stage 1 delivered is a negative Cp1 and not a positive one, on either edge.
TEST(ChainFigures, ChargeSignsAreKept) {
  ChainPoint point = handPoint();
  point.second.inputCharge = -9e-15 * 0.8 * 1.28;
  EXPECT_NEAR(chainFigures(point, 1.0).cp1 * 1e15, -2.0, 1e-9);
  point.first.outputEdge = "rise";
  point.first.supplyCharge = 7e-15 * 0.8 * 1.28;
  point.second.inputCharge = 9e-15 * 0.8 * 1.28;
  EXPECT_NEAR(chainFigures(point, 1.0).cp1 * 1e15, -2.0, 1e-9);
}

TEST(ChainFigures, UnmeasuredOutputAndFailedPoint) {
  ChainPoint point = handPoint();
  point.outputMeasured = false;
  ChainFigures figures = chainFigures(point, 1.0);
  EXPECT_TRUE(std::isnan(figures.d2));
  EXPECT_TRUE(std::isnan(figures.cp2));
  EXPECT_NEAR(figures.cin2 * 1e15, 4.5, 1e-9);
  point.ok = false;
  point.reason = "stage 1: no crossing of a threshold";
  EXPECT_NE(errorOf([&] { chainFigures(point, 1.0); }).find("no crossing"), std::string::npos);
  point = handPoint();
  point.first.outputAtDelay = std::nan("");
  EXPECT_NE(errorOf([&] { chainFigures(point, 1.0); }).find("not finite"), std::string::npos);
}

TEST(ChainPoints, RowRoundTrip) {
  ChainPoint point = handPoint();
  point.attempts = 2;
  point.reason = "";
  std::string row = toCsvRow(point);
  ChainPoint back = chainPointFromCsv(row, "row");
  EXPECT_EQ(toCsvRow(back), row);
  EXPECT_EQ(back.attempts, 2);
  EXPECT_EQ(split(chainPointsHeader(), ',').size(), split(row, ',').size());
}

TEST(ChainPoints, GarbledRowsFail) {
  std::string row = toCsvRow(handPoint());
  EXPECT_NE(errorOf([&] { chainPointFromCsv(row + ",1", "here"); }).find("here"), std::string::npos);
  ASSERT_TRUE(startsWith(row, "E1,c1,1,"));
  std::string noCopies = "E1,c1,x," + row.substr(8);
  EXPECT_NE(errorOf([&] { chainPointFromCsv(noCopies, "here"); }).find("is not a count"), std::string::npos);
  ChainPoint failedFirst = handPoint();
  failedFirst.first.ok = false;
  EXPECT_NE(errorOf([&] { chainPointFromCsv(toCsvRow(failedFirst), "here"); }).find("stage 1 failed"),
            std::string::npos);
}

// The bilinear lookup of (a), worked by hand: the delay table is 50 + 0.2 s + 30 C + 0.01 s C (ps, fF), so at
// 250 ps and 2.5 fF it is 50 + 50 + 75 + 6.25 = 181.25 ps.
TEST(PredictD1, PinCapacitanceLookupByHand) {
  SeriesTables driver{tableOf(50e-12, 0.2e-12, 30e-12, 0.01e-12), tableOf(80e-12, 0.1e-12, 40e-12, 0), {}, {}, {}};
  Table2 cin = tableOf(2e-15, 0, 0, 0);
  D1Prediction prediction = predictD1(driver, cin, 250e-12, 5e-15, 2.5e-15, 20);
  EXPECT_NEAR(prediction.withPin * 1e12, 181.25, 1e-6);
  // a Cin flat at 2 fF settles in two rounds at 2 fF: 50 + 50 + 60 + 5 = 165 ps
  EXPECT_TRUE(prediction.settled) << prediction.reason;
  EXPECT_EQ(prediction.rounds, 2);
  EXPECT_NEAR(prediction.cin * 1e15, 2.0, 1e-9);
  EXPECT_NEAR(prediction.withCin * 1e12, 165.0, 1e-6);
  // the table's last interval in both axes: 400 ps and 7 fF give 50 + 80 + 210 + 28 = 368 ps
  EXPECT_NEAR(driver.delay.lookup(400e-12, 7e-15) * 1e12, 368.0, 1e-6);
  EXPECT_NEAR(driver.delay.lookup(300e-12, 7e-15) * 1e12, 50 + 60 + 210 + 21, 1e-6);
}

// Cin that follows the slew: transition 80 + 40 C ps and Cin 1 + 0.01 s fF settle where C = 1 + 0.01 (80 + 40 C)
// (the slew term of the transition table is zero at the lookup below), so C = 1.8 / 0.6 = 3 fF.
TEST(PredictD1, IterationSettlesAtTheFixedPoint) {
  SeriesTables driver{tableOf(50e-12, 0, 30e-12, 0), tableOf(80e-12, 0, 40e-12, 0), {}, {}, {}};
  Table2 cin = tableOf(1e-15, 0.01e-15, 0, 0);
  D1Prediction prediction = predictD1(driver, cin, 250e-12, 5e-15, 2e-15, 60);
  ASSERT_TRUE(prediction.settled) << prediction.reason;
  EXPECT_NEAR(prediction.cin * 1e15, 3.0, 1e-3);
  EXPECT_NEAR(prediction.slew * 1e12, 200.0, 0.05);
  EXPECT_NEAR(prediction.withCin * 1e12, 140.0, 0.05);
  EXPECT_GT(prediction.rounds, 2);
}

// The same case with one round too few leaves (b) unset with its reason, and no default takes its place.
TEST(PredictD1, RoundLimitIsACount) {
  SeriesTables driver{tableOf(50e-12, 0, 30e-12, 0), tableOf(80e-12, 0, 40e-12, 0), {}, {}, {}};
  Table2 cin = tableOf(1e-15, 0.01e-15, 0, 0);
  int needed = predictD1(driver, cin, 250e-12, 5e-15, 2e-15, 60).rounds;
  D1Prediction short1 = predictD1(driver, cin, 250e-12, 5e-15, 2e-15, needed - 1);
  EXPECT_FALSE(short1.settled);
  EXPECT_NE(short1.reason.find("had not settled after " + std::to_string(needed - 1) + " rounds"), std::string::npos);
  EXPECT_EQ(short1.withCin, 0.0);
  EXPECT_TRUE(predictD1(driver, cin, 250e-12, 5e-15, 2e-15, needed).settled);
  EXPECT_NE(errorOf([&] { predictD1(driver, cin, 250e-12, 5e-15, 2e-15, 0); }).find("round limit"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { predictD1(driver, cin, 250e-12, 0, 2e-15, 5); }).find("positive"), std::string::npos);
}

// Receiver capacitances 1 and 2 equal to Cin make (c) the same load as (b) on every span, so the iteration, d1 and
// stage 2's slew are (b)'s.
TEST(PredictD1Piecewise, EqualPiecesGiveCin) {
  SeriesTables driver{tableOf(50e-12, 0.2e-12, 30e-12, 0.01e-12), tableOf(80e-12, 0.1e-12, 40e-12, 0), {}, {}, {}};
  SeriesTables receiver;
  receiver.cin = receiver.rc1 = receiver.rc2 = tableOf(1e-15, 0.01e-15, 0, 0);
  D1Prediction cin = predictD1(driver, receiver.cin, 250e-12, 5e-15, 2e-15, 60);
  PiecewisePrediction piecewise =
      predictD1Piecewise(driver, receiver, 250e-12, 5e-15, 2e-15, EdgeShares{}, 0.5, 60, "inv_1 into buf_8");
  ASSERT_TRUE(cin.settled) << cin.reason;
  ASSERT_TRUE(piecewise.settled) << piecewise.reason;
  EXPECT_EQ(piecewise.rounds, cin.rounds);
  EXPECT_NEAR(piecewise.c1, cin.cin, 1e-12 * cin.cin);
  EXPECT_NEAR(piecewise.c2, cin.cin, 1e-12 * cin.cin);
  EXPECT_NEAR(piecewise.delay, cin.withCin, 1e-12 * cin.withCin);
  EXPECT_NEAR(piecewise.slew, cin.slew, 1e-12 * cin.slew);
}

// One (c) point by hand, with unequal thresholds (0.1, 0.6 and 0.9 of the driver's edge) and the receiver split at
// 0.4. C1 = 2 fF and C2 = 4 fF, flat, so the pieces settle in the second round. The load to the delay threshold is
// (2 x 0.4 + 4 x 0.2) / 0.6 = 8/3 fF, so d1 = 50 + 50 + 80 + 6.667 = 186.667 ps. The slew takes 2.8 fF below the
// delay threshold and 4 fF above it, T = 105 + 40 C gives 217 and 265 ps, and 0.625 x 217 + 0.375 x 265 = 235 ps.
TEST(PredictD1Piecewise, OnePointByHand) {
  SeriesTables driver{tableOf(50e-12, 0.2e-12, 30e-12, 0.01e-12), tableOf(80e-12, 0.1e-12, 40e-12, 0), {}, {}, {}};
  SeriesTables receiver;
  receiver.rc1 = tableOf(2e-15, 0, 0, 0);
  receiver.rc2 = tableOf(4e-15, 0, 0, 0);
  PiecewisePrediction prediction =
      predictD1Piecewise(driver, receiver, 250e-12, 5e-15, 2.5e-15, {0.1, 0.6, 0.9}, 0.4, 20, "inv_1 into buf_8");
  ASSERT_TRUE(prediction.settled) << prediction.reason;
  EXPECT_EQ(prediction.rounds, 2);
  EXPECT_NEAR(prediction.c1 * 1e15, 2.0, 1e-9);
  EXPECT_NEAR(prediction.c2 * 1e15, 4.0, 1e-9);
  EXPECT_NEAR(prediction.delay * 1e12, 186.0 + 2.0 / 3, 1e-6);
  EXPECT_NEAR(prediction.slew * 1e12, 235.0, 1e-6);
}

// C2 that follows the slew settles at its fixed point, and one round too few leaves (c) unset with its reason.
TEST(PredictD1Piecewise, RoundLimitIsACount) {
  SeriesTables driver{tableOf(50e-12, 0, 30e-12, 0), tableOf(80e-12, 0, 40e-12, 0), {}, {}, {}};
  SeriesTables receiver;
  receiver.rc1 = tableOf(1e-15, 0, 0, 0);
  receiver.rc2 = tableOf(1e-15, 0.01e-15, 0, 0);
  PiecewisePrediction settled = predictD1Piecewise(driver, receiver, 250e-12, 5e-15, 2e-15, EdgeShares{}, 0.5, 60, "x");
  ASSERT_TRUE(settled.settled) << settled.reason;
  EXPECT_NEAR(settled.c2, receiver.rc2.lookup(settled.slew, 5e-15), 2e-4 * settled.c2);
  EXPECT_GT(settled.rounds, 2);

  PiecewisePrediction short1 =
      predictD1Piecewise(driver, receiver, 250e-12, 5e-15, 2e-15, EdgeShares{}, 0.5, settled.rounds - 1, "x");
  EXPECT_FALSE(short1.settled);
  EXPECT_NE(short1.reason.find("had not settled after " + std::to_string(settled.rounds - 1) + " rounds"),
            std::string::npos);
  EXPECT_EQ(short1.delay, 0.0);
  EXPECT_NE(errorOf([&] { predictD1Piecewise(driver, receiver, 250e-12, 5e-15, 2e-15, EdgeShares{}, 1.0, 5, "x"); })
                .find("cannot split"),
            std::string::npos);

  receiver.rc1 = tableOf(-1e-15, 0, 0, 0);
  PiecewisePrediction negative = predictD1Piecewise(driver, receiver, 250e-12, 5e-15, 2e-15, EdgeShares{}, 0.5, 5, "x");
  EXPECT_FALSE(negative.settled);
  EXPECT_NE(negative.reason.find("receiver capacitances 1 and 2"), std::string::npos);
}

TEST(StudySeriesTables, MissingOrPinOnlySeriesFails) {
  std::vector<Figures> figures;
  for (double slew : {100e-12, 400e-12})
    for (double load : {1e-15, 4e-15}) {
      Figures figure;
      figure.ok = true;
      figure.point.input = "A";
      figure.point.output = "X";
      figure.point.inputEdge = "rise";
      figure.point.slew = slew;
      figure.point.load = load;
      figure.delay = figure.transition = 100e-12 + slew + load * 1e3;
      figure.cin = 2e-15 + load * 0.01;
      figures.push_back(figure);
    }
  SeriesTables tables = seriesTables(figures, "A", "X", "", "rise", "buf_8");
  EXPECT_EQ(tables.cin.values.size(), 4u);
  EXPECT_NE(errorOf([&] { seriesTables(figures, "A", "X", "", "fall", "buf_8"); }).find("no arc-level table"),
            std::string::npos);
  std::vector<Figures> pinOnly(figures.begin(), figures.begin() + 2);
  EXPECT_NE(errorOf([&] { seriesTables(pinOnly, "A", "X", "", "rise", "buf_8"); }).find("pin capacitance only"),
            std::string::npos);
  figures[3].ok = false;
  figures[3].reason = "failed";
  EXPECT_NE(errorOf([&] { seriesTables(figures, "A", "X", "", "rise", "buf_8"); }).find("no arc-level table"),
            std::string::npos);
}

TEST(StudySettings, ReadsTheWholeFile) {
  StudySettings settings = settingsOf("good.toml");
  EXPECT_EQ(settings.slews.size(), 3u);
  EXPECT_NEAR(settings.slews[2], 1.2e-9, 1e-21);
  EXPECT_EQ(settings.copies, (std::vector<int>{1, 2, 3, 4, 5}));
  EXPECT_NEAR(settings.e1Loads[2], 20e-15, 1e-27);
  EXPECT_NEAR(settings.e2LoadPerCopy, 5e-15, 1e-27);
  EXPECT_EQ(settings.drivers.back(), "sky130_fd_sc_hd__inv_8");
  EXPECT_EQ(settings.experiments.size(), 4u);
  EXPECT_TRUE(settings.e4Arcs.empty());
  EXPECT_EQ(settings.transientLimit, 2088);
  EXPECT_EQ(settings.roundLimit, 20);
}

TEST(StudySettings, SampleRestrictsTheStudy) {
  StudySettings settings = settingsOf("good.toml", "sample.toml");
  EXPECT_EQ(settings.experiments, (std::vector<std::string>{"E1", "E4"}));
  ASSERT_EQ(settings.e1Loads.size(), 1u);
  EXPECT_NEAR(settings.e1Loads[0], 5e-15, 1e-27);
  ASSERT_EQ(settings.e4Arcs.size(), 1u);
  EXPECT_EQ(settings.e4Arcs[0].cell, "sky130_fd_sc_hd__buf_8");
  EXPECT_EQ(settings.e4Arcs[0].output, "X");
  StudySettings arcs = settingsOf("arcs.toml");
  ASSERT_EQ(arcs.e4Arcs.size(), 2u);
  EXPECT_EQ(arcs.e4Arcs[1].cell, "sky130_fd_sc_hd__inv_2");
}

TEST(StudySettings, BadFilesFailNamingTheEntry) {
  struct Case {
    std::string file, sample, says;
  };
  for (const Case &one : std::vector<Case>{
           {"zero_copies.toml", "", "copies[1] must be a count of at least 1, not 0"},
           {"fractional_copies.toml", "", "copies[1] must be an integer count"},
           {"negative_load.toml", "", "E1.loads_ff[1] is -5, not a positive number"},
           {"zero_load.toml", "", "E3.load_ff is 0, not a positive number"},
           {"unknown_driver.toml", "", "sky130_fd_sc_hd__inv_16 is not a cell of config/unceff.toml"},
           {"unknown_key.toml", "", "limits.seconds is not a setting"},
           {"garbled.toml", "", "garbled.toml"},
           {"no_rounds.toml", "", "limits needs transients and rounds"},
           {"arc_unknown_key.toml", "", "E4.arcs[0].pin is not a setting"},
           {"missing.toml", "", "missing.toml"},
           {"good.toml", "sample_unknown_experiment.toml", "study.experiments names E5"},
           {"good.toml", "sample_e4_without_arcs.toml", "study.E4 must name its arcs"},
           {"good.toml", "sample_no_study.toml", "no [study] table"},
       }) {
    std::string error = errorOf([&] { settingsOf(one.file, one.sample); });
    EXPECT_NE(error.find(one.says), std::string::npos) << one.file << " " << one.sample << ": " << error;
  }
}

// The full study against its count limit: E4 has 98 series of the eleven configured cells at 3 slews and 7 loads,
// and E1 to E3 have 9, 3 and 3 transients an input edge. A plan one transient over the limit is refused.
TEST(StudySettings, FullStudyFitsItsCountLimit) {
  StudySettings settings = settingsOf("good.toml");
  long e4 = 98L * long(settings.slews.size()) * 7;
  long chains = 2L * long(settings.slews.size()) * (long(settings.e1Loads.size()) + 2);
  EXPECT_EQ(e4 + chains, 2088);
  EXPECT_EQ(errorOf([&] { requireTransientLimit(e4 + chains, settings, "ss_n40C_1v28"); }), "");
  std::string error = errorOf([&] { requireTransientLimit(e4 + chains + 1, settings, "ss_n40C_1v28"); });
  EXPECT_NE(error.find("2089 transients at ss_n40C_1v28, above the limit of 2088"), std::string::npos) << error;
}
