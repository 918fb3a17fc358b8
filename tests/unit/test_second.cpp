#include "characterise/second.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace fs = std::filesystem;

namespace {

const std::string kCases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/second/";
const std::string kCell = "sky130_fd_sc_hd__a22oi_1";
const std::string kState = "A2=1 B1=0 B2=0";
constexpr double kVdd = 1.28;
constexpr double kPi = 3.14159265358979323846;

std::string caseText(const std::string &name) { return readFile(kCases + name); }

SeriesKey key(const std::string &edge) { return {kCell, "A1", "Y", kState, edge}; }

Figures cinFigure(const std::string &edge, double slew, double load, double cin, bool ok = true) {
  Figures figure;
  figure.point.cell = kCell;
  figure.point.input = "A1";
  figure.point.output = "Y";
  figure.point.state = kState;
  figure.point.inputEdge = edge;
  figure.point.outputEdge = edge == "rise" ? "fall" : "rise";
  figure.point.slew = slew;
  figure.point.load = load;
  figure.point.cl = load;
  figure.cin = cin;
  figure.ok = ok;
  return figure;
}

PointRecord timedPoint(const std::string &state, double slew, double load, double delay, bool ok = true) {
  PointRecord point;
  point.cell = kCell;
  point.input = "A1";
  point.output = "Y";
  point.state = state;
  point.inputEdge = "rise";
  point.outputEdge = "fall";
  point.slew = slew;
  point.load = load;
  point.cl = load;
  point.vdd = kVdd;
  point.ok = ok;
  point.inputAtDelay = 1e-10;
  point.outputAtDelay = 1e-10 + delay;
  return point;
}

CellView a22oi() {
  CellView cell;
  cell.name = kCell;
  cell.netlist = "extract/" + kCell + ".spice";
  cell.area = 7.5072;
  for (const char *name : {"A1", "A2", "B1", "B2"})
    cell.ports.push_back({name, "input", "signal"});
  cell.ports.push_back({"VGND", "inout", "ground"});
  cell.ports.push_back({"VNB", "inout", "ground"});
  cell.ports.push_back({"VPB", "inout", "power"});
  cell.ports.push_back({"VPWR", "inout", "power"});
  cell.ports.push_back({"Y", "output", "signal"});
  return cell;
}

BenchContext context() {
  BenchContext result;
  result.root = UNCEFF_SOURCE_DIR;
  result.kit.name = "sky130";
  result.kit.library = "sky130_fd_sc_hd";
  result.kit.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  result.corner.name = "ss_n40C_1v28";
  result.corner.section = "ss";
  result.corner.voltage = kVdd;
  result.corner.temperature = -40;
  result.cell = a22oi();
  return result;
}

bool hasLine(const std::string &text, const std::string &line) {
  for (const std::string &each : split(text, '\n'))
    if (each == line)
      return true;
  return false;
}

// A scratch build folder under the system's temporary folder, removed at the end of the test.
class ScratchBuild : public ::testing::Test {
protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("unceff_second_" + std::to_string(getpid()) + "_" +
                                          ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::remove_all(folder);
    fs::create_directories(folder);
    run.config.root = UNCEFF_SOURCE_DIR;
    run.config.kit = context().kit;
    run.config.kit.spiceInit = {"set ngbehavior=hsa"};
    run.options.build = folder.string();
    run.options.jobs = 1;
    run.corners = {"ss_n40C_1v28", "tt_025C_1v80"};
    run.cells = {kCell};
  }
  void TearDown() override { fs::remove_all(folder); }

  std::string cellFolder(const std::string &corner) { return run.paths(corner).cell(kCell); }
  std::string cellFolderOf(const std::string &corner, const std::string &cell) { return run.paths(corner).cell(cell); }

  void writePoints(const std::string &corner, const std::vector<PointRecord> &points) {
    std::string text = pointsHeader() + "\n";
    for (const PointRecord &point : points)
      text += toCsvRow(point) + "\n";
    writeFileAtomic(cellFolder(corner) + "/points.csv", text);
  }

  // corner.json, the extracted view and netlist and the function of a22oi_1 at one corner
  void writeCell(const std::string &corner, double voltage) {
    BuildPaths paths = run.paths(corner);
    Corner read = context().corner;
    read.name = corner;
    read.voltage = voltage;
    writeFileAtomic(paths.cornerJson(), toJson(read).dump(2) + "\n");
    CellView view = a22oi();
    view.netlist = kCell + ".spice";
    writeFileAtomic(paths.extract() + "/" + kCell + ".json", toJson(view).dump(2) + "\n");
    writeFileAtomic(paths.extract() + "/" + kCell + ".spice",
                    "* netlist not simulated here\n.subckt " + kCell + " A1 A2 B1 B2 VGND VNB VPB VPWR Y\n.ends\n");
    CellFunction function;
    function.cell = kCell;
    function.inputs = {"A1", "A2", "B1", "B2"};
    function.outputs = {"Y"};
    Arc arc{"A1", "Y", "negative_unate", {SideState{{{"A2", 1}, {"B1", 0}, {"B2", 0}}}}};
    function.arcs = {arc};
    writeFileAtomic(paths.cell(kCell) + "/function.json", toJson(function).dump(2) + "\n");
  }

  // buf_8 as far as check ac reads it before the middle point, its arc of the given sense
  void writeBuffer(const std::string &corner, const std::string &sense) {
    const std::string cell = "sky130_fd_sc_hd__buf_8";
    BuildPaths paths = run.paths(corner);
    CellView view;
    view.name = cell;
    view.netlist = cell + ".spice";
    view.area = 15.0144;
    view.ports = {{"A", "input", "signal"},  {"VGND", "inout", "ground"}, {"VNB", "inout", "ground"},
                  {"VPB", "inout", "power"}, {"VPWR", "inout", "power"},  {"X", "output", "signal"}};
    writeFileAtomic(paths.extract() + "/" + cell + ".json", toJson(view).dump(2) + "\n");
    writeFileAtomic(paths.extract() + "/" + cell + ".spice",
                    "* netlist not simulated here\n.subckt " + cell + " A VGND VNB VPB VPWR X\n.ends\n");
    CellFunction function;
    function.cell = cell;
    function.inputs = {"A"};
    function.outputs = {"X"};
    function.arcs = {Arc{"A", "X", sense, {SideState{}}}};
    writeFileAtomic(paths.cell(cell) + "/function.json", toJson(function).dump(2) + "\n");
  }

  fs::path folder;
  unceff::Run run;
};

} // namespace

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

TEST(Limits, HookupMustSplitByMoreThanOneFemtofarad) {
  EXPECT_TRUE(hookupSplits(1.49e-15, 3.66e-15));
  EXPECT_TRUE(hookupSplits(3.66e-15, 1.49e-15));
  EXPECT_TRUE(hookupSplits(2e-15, 3.001e-15));
  EXPECT_FALSE(hookupSplits(2e-15, 2.999e-15));
  EXPECT_FALSE(hookupSplits(2.999e-15, 2e-15));
  EXPECT_FALSE(hookupSplits(NAN, 3e-15));
}

TEST(Limits, CornerDelaysMustSplitByFivePercent) {
  // mean 100 ps
  EXPECT_TRUE(delaysDiffer(102.51e-12, 97.49e-12));
  EXPECT_TRUE(delaysDiffer(97.49e-12, 102.51e-12));
  EXPECT_FALSE(delaysDiffer(102.49e-12, 97.51e-12));
  EXPECT_FALSE(delaysDiffer(97.51e-12, 102.49e-12));
  EXPECT_FALSE(delaysDiffer(NAN, 1e-10));
}

TEST(Limits, MeasureFormulas) {
  PointRecord point = timedPoint(kState, 5e-10, 5e-15, 3e-10);
  point.supplyCharge = -(5e-15 + 3.66e-15) * 0.8 * kVdd;
  point.inputCharge = 1.9e-15 * 0.8 * kVdd;
  EXPECT_NEAR(cpOf(point), 3.66e-15, 1e-24);
  EXPECT_NEAR(cinOf(point), 1.9e-15, 1e-24);
  EXPECT_NEAR(delayOf(point), 3e-10, 1e-20);
}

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

// the tied hookup

TEST(Hookup, TiesBothBodiesToTheMeteredRails) {
  BenchContext bench = context();
  std::string deck = "* title\n" + supplyLines(bench) + "xdut a1 a2 b1 b2 vgnd vnb vpb vpwr y cell\n.end\n";
  std::string tied = tieBodies(deck, bench.cell, bench.kit);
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
  std::string message = errorOf([&] { tieBodies(deck, bench.cell, bench.kit); });
  EXPECT_NE(message.find("vvnb"), std::string::npos) << message;
}

TEST(Hookup, CellWithoutBodiesFails) {
  BenchContext bench = context();
  std::vector<Port> ports;
  for (const Port &port : bench.cell.ports)
    if (port.name != "VPB" && port.name != "VNB")
      ports.push_back(port);
  bench.cell.ports = ports;
  std::string message = errorOf([&] { tieBodies("* title\n.end\n", bench.cell, bench.kit); });
  EXPECT_NE(message.find("no body pin"), std::string::npos) << message;
}

// the same point at two corners

TEST(CornerMatch, SameSlewAndLoad) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-11, 1e-15, 100e-12), timedPoint(kState, 1e-10, 5e-15, 200e-12)};
  std::vector<PointRecord> second = {timedPoint(kState, 1e-10, 5e-15, 80e-12), timedPoint(kState, 1e-11, 2e-15, 50e-12)};
  CornerMatch match = matchAcrossCorners(first, second);
  EXPECT_TRUE(match.exact);
  EXPECT_DOUBLE_EQ(match.first.slew, 1e-10);
  EXPECT_DOUBLE_EQ(match.second.load, 5e-15);
}

TEST(CornerMatch, NearestInEitherOrder) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-10, 5e-15, 200e-12)};
  std::vector<PointRecord> second = {timedPoint(kState, 1e-10, 20e-15, 80e-12), timedPoint(kState, 1e-10, 6e-15, 70e-12)};
  CornerMatch match = matchAcrossCorners(first, second);
  EXPECT_FALSE(match.exact);
  EXPECT_DOUBLE_EQ(match.second.load, 6e-15);
  std::reverse(second.begin(), second.end());
  EXPECT_DOUBLE_EQ(matchAcrossCorners(first, second).second.load, 6e-15);
}

TEST(CornerMatch, SkipsFailedPointsAndOtherSeries) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-10, 5e-15, 200e-12, false),
                                    timedPoint(kState, 1e-11, 5e-15, 150e-12)};
  std::vector<PointRecord> second = {timedPoint(kState, 1e-10, 5e-15, 80e-12),
                                     timedPoint("A2=1 B1=1 B2=0", 1e-11, 5e-15, 70e-12),
                                     timedPoint(kState, 1e-11, 7e-15, 90e-12)};
  CornerMatch match = matchAcrossCorners(first, second);
  EXPECT_FALSE(match.exact);
  EXPECT_DOUBLE_EQ(match.first.slew, 1e-11);
  EXPECT_EQ(match.second.state, kState);
  EXPECT_DOUBLE_EQ(match.second.load, 7e-15);
}

TEST(CornerMatch, NoCommonSeriesFails) {
  std::vector<PointRecord> first = {timedPoint(kState, 1e-10, 5e-15, 200e-12)};
  std::vector<PointRecord> second = {timedPoint("A2=1 B1=1 B2=0", 1e-10, 5e-15, 80e-12)};
  EXPECT_NE(errorOf([&] { matchAcrossCorners(first, second); }).find("no good point"), std::string::npos);
  EXPECT_FALSE(errorOf([&] { matchAcrossCorners(first, {}); }).empty());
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

TEST(Decks, AcProbeOnInput) {
  std::string deck = acDeck(context(), {{"A2", 1.28}, {"B1", 0}, {"B2", 0}}, "A1", 0.64, 1, 1e8, {{"Y", 3.7e-15}}, "Cin of A1");
  EXPECT_TRUE(hasLine(deck, "va1 a1 0 dc 0.64 ac 1")) << deck;
  EXPECT_TRUE(hasLine(deck, "va2 a2 0 1.28")) << deck;
  EXPECT_TRUE(hasLine(deck, "cl_y y 0 3.7e-15")) << deck;
  EXPECT_TRUE(hasLine(deck, "ac dec 1 100000000 1000000000")) << deck;
  EXPECT_TRUE(hasLine(deck, "let current_imag = imag(-i(va1))")) << deck;
}

TEST(Decks, AcProbeOnOutputHasNoLoad) {
  std::string deck = acDeck(context(), {{"A1", 1.28}, {"A2", 1.28}, {"B1", 0}, {"B2", 0}}, "Y", 0.64, 1, 1e8, {}, "Cp of Y");
  EXPECT_TRUE(hasLine(deck, "vy y 0 dc 0.64 ac 1")) << deck;
  EXPECT_EQ(deck.find("cl_y"), std::string::npos) << deck;
  EXPECT_NE(errorOf([] { acDeck(context(), {{"A1", 1.28}, {"A2", 1.28}, {"B1", 0}, {"B2", 0}}, "Y", 0.64, 1, 1e8,
                                {{"Y", 1e-15}}, "Cp of Y"); })
                .find("cannot carry a load"),
            std::string::npos);
  EXPECT_NE(errorOf([] { acDeck(context(), {}, "Z", 0.64, 1, 1e8, {}, "nothing"); }).find("no signal pin Z"),
            std::string::npos);
  EXPECT_NE(errorOf([] { acDeck(context(), {{"A1", 1.28}}, "Y", 0.64, 1, 1e8, {}, "Cp of Y"); }).find("A2"),
            std::string::npos);
}

TEST(Decks, BatchTakesOnlySetCommands) {
  std::string message = errorOf([] { runBatch("nokit.sp", {"source nokit.spiceinit"}); });
  EXPECT_NE(message.find("set NAME=VALUE"), std::string::npos) << message;
}

// whole checks on a scratch build, where they fail before any simulator would start

TEST_F(ScratchBuild, CornersPass) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 300e-12)});
  writePoints("tt_025C_1v80", {timedPoint(kState, 1e-10, 5e-15, 100e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 0) << out.str() << error.str();
  EXPECT_NE(out.str().find("the same point"), std::string::npos) << out.str();
  EXPECT_EQ(error.str(), "");
}

TEST_F(ScratchBuild, CornersWithEqualDelaysFail) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 100e-12)});
  writePoints("tt_025C_1v80", {timedPoint(kState, 1e-10, 5e-15, 102e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("differ by"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersSharingOneFolderFail) {
  run.corners = {"ss_n40C_1v28", "ss_n40C_1v28"};
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 100e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("share the folder"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersMissingFileFails) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 300e-12)});
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find(cellFolder("tt_025C_1v80") + "/points.csv"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersGarbledFileFails) {
  writePoints("ss_n40C_1v28", {timedPoint(kState, 1e-10, 5e-15, 300e-12)});
  writeFileAtomic(cellFolder("tt_025C_1v80") + "/points.csv", pointsHeader() + "\nsky130_fd_sc_hd__a22oi_1,A1,Y\n");
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("tt_025C_1v80"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, CornersNeedTwo) {
  run.corners = {"ss_n40C_1v28"};
  std::ostringstream out, error;
  EXPECT_EQ(checkCorners(run, false, out, error), 1);
  EXPECT_NE(error.str().find("needs two"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, EmptyBuildFailsEveryCheck) {
  for (auto check : {checkAc, checkCinEdges, checkHookup, checkCorners}) {
    std::ostringstream out, error;
    EXPECT_EQ(check(run, false, out, error), 1);
    EXPECT_NE(error.str().find(folder.string()), std::string::npos) << error.str();
  }
}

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

TEST_F(ScratchBuild, AcWithoutMiddlePointFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  CellGrid grid;
  grid.cell = kCell;
  grid.corner = "ss_n40C_1v28";
  grid.slews = {1e-11, 1e-10, 1e-9};
  grid.loads["Y"] = {0.5e-15, 5e-15, 50e-15};
  writeGrid(cellFolder("ss_n40C_1v28") + "/grid.toml", grid, "test_second.cpp");
  writeFigures(cellFolder("ss_n40C_1v28") + "/figures.csv", {cinFigure("rise", 1e-11, 0.5e-15, 1.5e-15)});
  std::ostringstream out, error;
  EXPECT_EQ(checkAc(run, false, out, error), 1);
  EXPECT_NE(error.str().find("check ac: " + kCell + ": "), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("no figures for"), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("slew 100 ps"), std::string::npos) << error.str();
  // buf_8 has no build here, and its failure is reported beside a22oi_1's
  EXPECT_NE(error.str().find("check ac: sky130_fd_sc_hd__buf_8: "), std::string::npos) << error.str();
  EXPECT_NE(error.str().find("sky130_fd_sc_hd__buf_8.json"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, AcBufferFallingOutputFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  writeBuffer("ss_n40C_1v28", "negative_unate");
  std::ostringstream out, error;
  EXPECT_EQ(checkAc(run, false, out, error), 1);
  EXPECT_NE(error.str().find("check ac: sky130_fd_sc_hd__buf_8: A rise -> X fall"),
            std::string::npos)
      << error.str();
  EXPECT_NE(error.str().find("wants X rising"), std::string::npos) << error.str();
}

TEST_F(ScratchBuild, AcBufferWithoutGridFails) {
  writeCell("ss_n40C_1v28", 1.28);
  writeCell("tt_025C_1v80", 1.8);
  writeBuffer("ss_n40C_1v28", "positive_unate");
  std::ostringstream out, error;
  EXPECT_EQ(checkAc(run, false, out, error), 1);
  EXPECT_NE(error.str().find(cellFolderOf("ss_n40C_1v28", "sky130_fd_sc_hd__buf_8") + "/grid.toml"),
            std::string::npos)
      << error.str();
  EXPECT_EQ(error.str().find("wants X"), std::string::npos) << error.str();
}
