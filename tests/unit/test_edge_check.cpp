#include "check/edge.h"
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

namespace {

const std::string kEdgeCases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/edge/";

InputEdge madeUpEdge() {
  InputEdge edge;
  edge.kind = InputEdge::Kind::driver;
  edge.shape = readShape(kEdgeCases + "driver_edge.toml");
  return edge;
}

CellView inverter() {
  CellView cell;
  cell.name = "sky130_fd_sc_hd__inv_1";
  cell.netlist = "/build/extract/sky130_fd_sc_hd__inv_1.spice";
  cell.ports = {{"A", "input", "signal"},  {"VGND", "inout", "ground"}, {"VNB", "inout", "ground"},
                {"VPB", "inout", "power"}, {"VPWR", "inout", "power"},  {"Y", "output", "signal"}};
  return cell;
}

DriverBench bench() {
  DriverBench result;
  result.receiver = context();
  result.receiver.cell.netlist = "/build/extract/" + kCell + ".spice";
  result.receiver.edge = madeUpEdge();
  result.arc = kA22oi;
  result.driver = inverter();
  result.cl = 7.25e-15;
  return result;
}

std::string pwlOf(const std::vector<std::pair<double, double>> &points, double stop) {
  std::string text = "0 " + formatNumber(points.front().second, kDeckDigits);
  for (const auto &[time, value] : points)
    text += " " + formatNumber(time, 12) + " " + formatNumber(value, kDeckDigits);
  return text + " " + formatNumber(10 * stop, 12) + " " + formatNumber(points.back().second, kDeckDigits);
}

EdgeCopy copyOf(const std::string &name, bool inputRises, bool timed) {
  EdgeCopy copy;
  copy.name = name;
  copy.inputRises = inputRises;
  copy.outputRises = !inputRises;
  copy.source = {{0, 0}, {1e-9, kVdd}};
  copy.timed = timed;
  return copy;
}

} // namespace

// the decisions, each just inside and just past its bound

TEST(EdgeCheck, DelayWithinTwoPercentOfTheDriver) {
  EXPECT_TRUE(edgeMatchesDriver(101.99e-12, 100e-12));
  EXPECT_FALSE(edgeMatchesDriver(102.01e-12, 100e-12));
  EXPECT_TRUE(edgeMatchesDriver(98.01e-12, 100e-12));
  EXPECT_FALSE(edgeMatchesDriver(97.99e-12, 100e-12));
  // the bound is a share of the driver's delay, so the order of the two matters
  EXPECT_TRUE(edgeMatchesDriver(100e-12, 102.03e-12));
  EXPECT_FALSE(edgeMatchesDriver(102.03e-12, 100e-12));
  EXPECT_FALSE(edgeMatchesDriver(NAN, 100e-12));
  EXPECT_FALSE(edgeMatchesDriver(100e-12, 0));
}

TEST(EdgeCheck, RampMustLieOutsideTheBound) {
  EXPECT_TRUE(rampApart(102.01e-12, 100e-12));
  EXPECT_TRUE(rampApart(97.99e-12, 100e-12));
  EXPECT_FALSE(rampApart(101.99e-12, 100e-12));
  EXPECT_FALSE(rampApart(98.01e-12, 100e-12));
  EXPECT_FALSE(rampApart(NAN, 100e-12));
  EXPECT_FALSE(rampApart(150e-12, NAN));
  EXPECT_FALSE(rampApart(150e-12, 0));
}

TEST(EdgeCheck, SlewWithinHalfAPercent) {
  EXPECT_TRUE(slewHeld(5.0249e-9, 5e-9));
  EXPECT_FALSE(slewHeld(5.0251e-9, 5e-9));
  EXPECT_TRUE(slewHeld(9.951e-12, 10e-12));
  EXPECT_FALSE(slewHeld(9.949e-12, 10e-12));
  EXPECT_FALSE(slewHeld(NAN, 10e-12));
  EXPECT_FALSE(slewHeld(10e-12, -10e-12));
}

// the pre-driver load search

TEST(EdgeCheck, NearestTrialInEitherOrder) {
  std::vector<LoadTrial> trials = {{1e-15, 250e-12}, {2e-15, 290e-12}, {4e-15, 320e-12}};
  EXPECT_DOUBLE_EQ(nearestTrial(trials, 300e-12).load, 2e-15);
  std::reverse(trials.begin(), trials.end());
  EXPECT_DOUBLE_EQ(nearestTrial(trials, 300e-12).load, 2e-15);
  EXPECT_DOUBLE_EQ(nearestTrial(trials, 315e-12).load, 4e-15);
  EXPECT_DOUBLE_EQ(nearestTrial(trials, 1e-9).load, 4e-15);
  EXPECT_DOUBLE_EQ(nearestTrial(trials, 1e-12).load, 1e-15);
}

TEST(EdgeCheck, NearestTrialTieKeepsTheFirst) {
  std::vector<LoadTrial> trials = {{1e-15, 290e-12}, {2e-15, 310e-12}};
  EXPECT_DOUBLE_EQ(nearestTrial(trials, 300e-12).load, 1e-15);
  std::reverse(trials.begin(), trials.end());
  EXPECT_DOUBLE_EQ(nearestTrial(trials, 300e-12).load, 2e-15);
  EXPECT_FALSE(errorOf([] { nearestTrial({}, 300e-12); }).empty());
}

TEST(EdgeCheck, BracketAroundTheTarget) {
  std::vector<LoadTrial> trials = {{1e-15, 100e-12}, {2e-15, 200e-12}, {4e-15, 400e-12}};
  EXPECT_EQ(bracketOf(trials, 300e-12, "deck"), std::make_pair(2e-15, 4e-15));
  EXPECT_EQ(bracketOf(trials, 150e-12, "deck"), std::make_pair(1e-15, 2e-15));
  EXPECT_EQ(bracketOf(trials, 100e-12, "deck"), std::make_pair(1e-15, 2e-15));
  EXPECT_EQ(bracketOf(trials, 400e-12, "deck"), std::make_pair(2e-15, 4e-15));
}

TEST(EdgeCheck, BracketRefusesATargetOutsideOrAFallingSlew) {
  std::vector<LoadTrial> trials = {{1e-15, 100e-12}, {2e-15, 200e-12}, {4e-15, 400e-12}};
  std::string message = errorOf([&] { bracketOf(trials, 401e-12, "search.sp"); });
  EXPECT_NE(message.find("search.sp"), std::string::npos) << message;
  EXPECT_NE(message.find("cannot give"), std::string::npos) << message;
  EXPECT_FALSE(errorOf([&] { bracketOf(trials, 99e-12, "search.sp"); }).empty());
  EXPECT_FALSE(errorOf([&] { bracketOf({trials[0]}, 100e-12, "search.sp"); }).empty());
  trials[1].slew = 90e-12;
  message = errorOf([&] { bracketOf(trials, 300e-12, "search.sp"); });
  EXPECT_NE(message.find("must rise with the load"), std::string::npos) << message;
  trials[1] = {0.5e-15, 150e-12};
  EXPECT_FALSE(errorOf([&] { bracketOf(trials, 300e-12, "search.sp"); }).empty());
}

// the deck, filled without running it

TEST(EdgeCheck, DeckOnTheMadeUpEdge) {
  DriverBench edges = bench();
  const Corner &corner = edges.receiver.corner;
  double slew = 300e-12, stop = 21e-9;
  auto volts = edgeVolts(edges.receiver.edge, corner, false, slew, 1e-11);
  EdgeCopy direct{"fall_edge", false, true, 0, volts, true};
  InputEdge ramp;
  auto rampVolts = edgeVolts(ramp, corner, false, 50e-12, 6e-12);
  EdgeCopy driven{"rise_driver", true, false, 3e-15, rampVolts, true};
  std::string deck = edgeDriverDeck(edges, {direct, driven}, stop, 1e-12, "trial");

  // the made-up edge holds 19 points, each of them in the PWL
  ASSERT_EQ(volts.size(), 19u);
  EXPECT_TRUE(hasLine(deck, "va1_fall_edge a1_fall_edge 0 pwl(" + pwlOf(volts, stop) + ")")) << deck;
  EXPECT_TRUE(hasLine(deck, "xfall_edge a1_fall_edge a2 b1 b2 vgnd vnb vpb vpwr y_fall_edge " + kCell)) << deck;
  EXPECT_TRUE(hasLine(deck, "cl_y_fall_edge y_fall_edge 0 7.25e-15")) << deck;

  // inv_1 behind a ramp, loaded, into the receiver's input
  EXPECT_TRUE(hasLine(deck, "vramp_rise_driver ramp_rise_driver 0 pwl(" + pwlOf(rampVolts, stop) + ")")) << deck;
  EXPECT_TRUE(hasLine(deck, "xdriver_rise_driver ramp_rise_driver vgnd vnb vpb vpwr a1_rise_driver "
                            "sky130_fd_sc_hd__inv_1"))
      << deck;
  EXPECT_TRUE(hasLine(deck, "cdriver_rise_driver a1_rise_driver 0 3e-15")) << deck;
  EXPECT_TRUE(hasLine(deck, "xrise_driver a1_rise_driver a2 b1 b2 vgnd vnb vpb vpwr y_rise_driver " + kCell)) << deck;

  // shared supplies and side inputs, both netlists, one transient
  EXPECT_TRUE(hasLine(deck, ".include \"/build/extract/" + kCell + ".spice\"")) << deck;
  EXPECT_TRUE(hasLine(deck, ".include \"/build/extract/sky130_fd_sc_hd__inv_1.spice\"")) << deck;
  EXPECT_TRUE(hasLine(deck, "vvpwr vpwr 0 1.28")) << deck;
  EXPECT_TRUE(hasLine(deck, "va2 a2 0 1.28")) << deck;
  EXPECT_TRUE(hasLine(deck, "vb1 b1 0 0")) << deck;
  EXPECT_TRUE(hasLine(deck, "vb2 b2 0 0")) << deck;
  EXPECT_EQ(count(deck, "va2 "), 1u) << deck;
  EXPECT_TRUE(hasLine(deck, "tran 1e-12 2.1e-08 0 1e-12")) << deck;

  // a falling input passes 80 % of the supply first
  EXPECT_TRUE(hasLine(deck, "meas tran fall_edge_first when v(a1_fall_edge)=1.024 fall=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran fall_edge_second when v(a1_fall_edge)=0.256 fall=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran fall_edge_input when v(a1_fall_edge)=0.64 fall=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran fall_edge_output when v(y_fall_edge)=0.64 rise=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran rise_driver_first when v(a1_rise_driver)=0.256 rise=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran rise_driver_output when v(y_rise_driver)=0.64 fall=1")) << deck;
}

TEST(EdgeCheck, UntimedCopyMeasuresOnlyItsSlew) {
  std::string deck = edgeDriverDeck(bench(), {copyOf("rise_most", true, false)}, 2e-9, 1e-12, "slews");
  EXPECT_TRUE(hasLine(deck, "meas tran rise_most_first when v(a1_rise_most)=0.256 rise=1")) << deck;
  EXPECT_TRUE(hasLine(deck, "meas tran rise_most_second when v(a1_rise_most)=1.024 rise=1")) << deck;
  EXPECT_EQ(deck.find("rise_most_input"), std::string::npos) << deck;
  EXPECT_EQ(deck.find("rise_most_output"), std::string::npos) << deck;
}

TEST(EdgeCheck, DeckRefusesWhatItCannotPlace) {
  DriverBench edges = bench();
  edges.arc.sideLevels.erase("B2");
  std::string message = errorOf([&] { edgeDriverDeck(edges, {copyOf("rise", true, true)}, 1e-9, 1e-12, "x"); });
  EXPECT_NE(message.find("B2"), std::string::npos) << message;

  edges = bench();
  edges.driver.ports.push_back({"VDDIO", "inout", "power"});
  message = errorOf([&] { edgeDriverDeck(edges, {copyOf("rise", true, true)}, 1e-9, 1e-12, "x"); });
  EXPECT_NE(message.find("VDDIO"), std::string::npos) << message;

  EXPECT_FALSE(errorOf([] { edgeDriverDeck(bench(), {}, 1e-9, 1e-12, "x"); }).empty());
  EdgeCopy empty = copyOf("rise", true, true);
  empty.source.clear();
  EXPECT_FALSE(errorOf([&] { edgeDriverDeck(bench(), {empty}, 1e-9, 1e-12, "x"); }).empty());
}

// the figures read back from an ngspice log

TEST(EdgeCheck, FiguresFromTheLog) {
  std::vector<EdgeCopy> copies = {copyOf("rise_edge", true, true), copyOf("fall_least", false, false)};
  auto figures = copyFigures(readFile(kEdgeCases + "driver.log"), copies, context().corner, "driver.log");
  EXPECT_NEAR(figures.at("rise_edge").slew, 300e-12, 1e-18);
  EXPECT_NEAR(figures.at("rise_edge").delay, 250e-12, 1e-18);
  EXPECT_NEAR(figures.at("fall_least").slew, 10e-12, 1e-18);
  EXPECT_DOUBLE_EQ(figures.at("fall_least").delay, 0);
}

TEST(EdgeCheck, MissingOrGarbledMeasureFailsNamingTheDeck) {
  std::vector<EdgeCopy> copies = {copyOf("rise_edge", true, true), copyOf("fall_least", false, false)};
  for (const char *name : {"driver_missing.log", "driver_garbled.log", "driver_failed.log"}) {
    std::string message =
        errorOf([&] { copyFigures(readFile(kEdgeCases + name), copies, context().corner, "edge_driver.sp"); });
    EXPECT_NE(message.find("edge_driver.sp"), std::string::npos) << name << ": " << message;
  }
  // crossings out of order give a negative slew
  std::string message = errorOf([&] {
    copyFigures(readFile(kEdgeCases + "driver_backwards.log"), copies, context().corner, "edge_driver.sp");
  });
  EXPECT_NE(message.find("must be positive"), std::string::npos) << message;
  EXPECT_FALSE(errorOf([&] { copyFigures("", copies, context().corner, "edge_driver.sp"); }).empty());
}

// the whole check, where it stops before any simulator would start

TEST_F(ScratchBuild, EdgeRefusesARampRun) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  std::ostringstream out, error;
  EXPECT_EQ(checkEdge(run, false, out, error), 1);
  EXPECT_NE(error.str().find("straight ramp"), std::string::npos) << error.str();
  EXPECT_FALSE(fs::exists(run.paths("ss_n40C_1v28").root + "/checks"));
}

TEST_F(ScratchBuild, EdgeWithoutAnExtractedDriverFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  run.edge = madeUpEdge();
  writeFileAtomic(cellFolder("ss_n40C_1v28") + "/grid.toml",
                  "cell = \"" + kCell + "\"\ncorner = \"ss_n40C_1v28\"\nslew_ps = [10, 100, 5000]\n\n[load_ff]\n"
                  "Y = [0.5, 5, 20]\n");
  std::ostringstream out, error;
  EXPECT_EQ(checkEdge(run, false, out, error), 1);
  EXPECT_NE(error.str().find("sky130_fd_sc_hd__inv_1"), std::string::npos) << error.str();
  EXPECT_FALSE(fs::exists(run.paths("ss_n40C_1v28").root + "/checks"));
}
