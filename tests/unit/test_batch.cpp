#include "check/ac.h"
#include "check/batch.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

using namespace unceff;
using namespace unceff::test;

// ngspice's ac table

TEST(AcTable, ReadsBothFrequencies) {
  auto rows = parseAcTable(caseText("ac_cp.log"), "ac_cp.log");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_DOUBLE_EQ(rows[0].frequency, 1e8);
  EXPECT_DOUBLE_EQ(rows[1].frequency, 1e9);
  EXPECT_DOUBLE_EQ(rows[0].real, 9.519643e-06);
  EXPECT_DOUBLE_EQ(rows[1].imag, 2.104878e-05);
  EXPECT_NEAR(smallSignalCapacitance(rows[0], 1) * 1e15, 3.35, 0.01);
  EXPECT_NEAR(smallSignalCapacitance(rows[1], 1) * 1e15, 3.35, 0.01);
}

TEST(AcTable, GarbledNumberFails) {
  std::string message = errorOf([] { parseAcTable(caseText("ac_garbled.log"), "ac_garbled.log"); });
  EXPECT_NE(message.find("ac_garbled.log: line"), std::string::npos) << message;
  EXPECT_NE(message.find("current_imag"), std::string::npos) << message;
}

TEST(AcTable, CutRowFails) {
  std::string message = errorOf([] { parseAcTable(caseText("ac_cut.log"), "ac_cut.log"); });
  EXPECT_NE(message.find("fields, expected 5"), std::string::npos) << message;
}

TEST(AcTable, MissingTableFails) {
  std::string message = errorOf([] { parseAcTable(caseText("ac_missing.log"), "ac_missing.log"); });
  EXPECT_NE(message.find("no ac table"), std::string::npos) << message;
  EXPECT_NE(errorOf([] { parseAcTable("", "empty log"); }).find("empty log"), std::string::npos);
}

TEST(AcTable, HeaderWithoutRowsFails) {
  std::string log = "Index   frequency       frequency_hz    current_real    current_imag\n-----\nNote: done\n";
  EXPECT_NE(errorOf([&] { parseAcTable(log, "bare"); }).find("no rows"), std::string::npos);
}

TEST(SmallSignal, CapacitanceFromImaginaryCurrent) {
  AcRow row{1e8, 5e-6, 2 * kPi * 1e8 * 0.5 * 2e-15};
  EXPECT_NEAR(smallSignalCapacitance(row, 0.5), 2e-15, 1e-27);
  row.imag = -row.imag;
  EXPECT_NEAR(smallSignalCapacitance(row, 0.5), -2e-15, 1e-27);
  EXPECT_FALSE(errorOf([] { smallSignalCapacitance(AcRow{0, 0, 1e-6}, 1); }).empty());
  EXPECT_FALSE(errorOf([] { smallSignalCapacitance(AcRow{1e8, 0, 1e-6}, 0); }).empty());
}

// ngspice's meas results

TEST(Measures, ReadsEdgeCharge) {
  auto values = parseMeasures(caseText("edge_rise.log"), {"input_10", "input_90", "input_charge"}, "edge_rise.log");
  EXPECT_DOUBLE_EQ(values.at("input_10"), 2.454729e-10);
  EXPECT_DOUBLE_EQ(values.at("input_90"), 1.848625e-09);
  EXPECT_DOUBLE_EQ(values.at("input_charge"), -2.21764e-15);
}

TEST(Measures, FailedMeasureFails) {
  std::string message =
      errorOf([] { parseMeasures(caseText("edge_failed.log"), {"input_10", "input_90", "input_charge"}, "edge_failed.log"); });
  EXPECT_NE(message.find("measure input_90 failed"), std::string::npos) << message;
}

TEST(Measures, MissingOrGarbledFails) {
  std::string log = "input_10            =  1.015003e-10\ninput_90            =  7.6816x7e-10\n";
  EXPECT_NE(errorOf([&] { parseMeasures(log, {"input_charge"}, "cut"); }).find("no result for measure input_charge"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parseMeasures(log, {"input_90"}, "garbled"); }).find("garbled: line 2, input_90"),
            std::string::npos);
}

TEST(Measures, FailingLines) {
  EXPECT_EQ(failingLine(caseText("edge_rise.log")), "");
  EXPECT_EQ(failingLine(caseText("ac_cp.log")), "");
  EXPECT_NE(failingLine(caseText("edge_failed.log")), "");
  EXPECT_EQ(failingLine("a\nError: unknown subckt: xdut\n"), "Error: unknown subckt: xdut");
  EXPECT_EQ(failingLine("doAnalyses: Timestep too small\n"), "doAnalyses: Timestep too small");
}

// limits

TEST(Limits, FlatWithinOnePercent) {
  double mean = 2e-15;
  double inside = 0.00999 * mean, outside = 0.01001 * mean;
  EXPECT_TRUE(agreeWithin(mean + inside / 2, mean - inside / 2, kFlatShare));
  EXPECT_TRUE(agreeWithin(mean - inside / 2, mean + inside / 2, kFlatShare));
  EXPECT_FALSE(agreeWithin(mean + outside / 2, mean - outside / 2, kFlatShare));
  EXPECT_FALSE(agreeWithin(mean - outside / 2, mean + outside / 2, kFlatShare));
  EXPECT_FALSE(agreeWithin(NAN, mean, kFlatShare));
}

TEST(Limits, FactorBothWays) {
  double small = 2e-15;
  EXPECT_TRUE(withinFactor(small * 1.4999, small, kSecondFactor));
  EXPECT_FALSE(withinFactor(small * 1.5001, small, kSecondFactor));
  EXPECT_TRUE(withinFactor(small, small * 1.4999, kSecondFactor));
  EXPECT_FALSE(withinFactor(small, small * 1.5001, kSecondFactor));
  EXPECT_FALSE(withinFactor(-small, -small, kSecondFactor));
  EXPECT_FALSE(withinFactor(small, 0, kSecondFactor));
  EXPECT_FALSE(withinFactor(NAN, small, kSecondFactor));
}

// the batch run

TEST(Decks, BatchTakesOnlySetCommands) {
  std::string message = errorOf([] { runBatch("nokit.sp", {"source nokit.spiceinit"}); });
  EXPECT_NE(message.find("set NAME=VALUE"), std::string::npos) << message;
}
