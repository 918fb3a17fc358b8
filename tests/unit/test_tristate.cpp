#include "characterise/bench.h"
#include "characterise/grid.h"
#include "characterise/jobs.h"
#include "characterise/tristate.h"
#include "check/batch.h"
#include "check/tristate.h"
#include "common/text.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "measure/table.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <sys/wait.h>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;
namespace fs = std::filesystem;

namespace {

const std::string kCell = "sky130_fd_sc_hd__ebufn_2";
const std::string kReport = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/tristate/report_dcalc.txt";

CellView ebufn(double own) {
  CellView cell;
  cell.name = kCell;
  cell.ports = {{"A", "input", "signal"},   {"TE_B", "input", "signal"}, {"VGND", "inout", "ground"},
                {"VNB", "inout", "ground"}, {"VPB", "inout", "power"},   {"VPWR", "inout", "power"},
                {"Z", "output", "signal"}};
  cell.ownCapacitance["Z"] = own;
  return cell;
}

CellInputs ebufnInputs(double own) {
  CellInputs inputs;
  inputs.context.cell = ebufn(own);
  inputs.context.kit.power = "VPWR";
  inputs.context.kit.ground = "VGND";
  inputs.function.cell = kCell;
  inputs.function.inputs = {"A", "TE_B"};
  inputs.function.outputs = {"Z"};
  inputs.function.truth = {{0}, {1}, {-1}, {-1}};
  inputs.function.arcs = findArcs(inputs.function.inputs, inputs.function.outputs, inputs.function.truth);
  return inputs;
}

PointRecord failed(const std::string &reason) {
  PointRecord point;
  point.ok = false;
  point.reason = reason;
  return point;
}

} // namespace

// Every deck load of ebufn_2's index, base axis and refined midpoints, is positive (finding 17 of the review).
TEST(Tristate, EveryDeckLoadOfEbufnIsPositive) {
  GridSettings settings;
  Corner corner;
  corner.name = "ss_n40C_1v28";
  corner.defaultMaxTransition = 5e-9;
  // the kit's pin capacitance and our own at both corners
  for (double own : {2.434e-15, 3.629028589e-15, 4.54028134e-15}) {
    CellInputs inputs = ebufnInputs(own);
    std::vector<double> slews = baseSlewAxis(settings, corner);
    std::vector<double> loads = geometricAxis(loadAxisStart(settings, inputs.context.cell, "Z"), 55e-15, settings.loads);
    std::vector<double> middle = midpoints(loads);
    loads.insert(loads.end(), middle.begin(), middle.end());

    for (const std::string &input : inputs.function.inputs) {
      JobSpec spec;
      spec.name = kCell + "." + input;
      spec.cell = kCell;
      spec.inputs = {input};
      for (double slew : slews)
        for (double load : loads)
          spec.points["Z"].push_back({slew, load});
      EXPECT_EQ(errorOf([&] { checkJobLoads(inputs, spec); }), "") << own;
    }
    double least = std::numeric_limits<double>::infinity();
    for (double load : loads)
      least = std::min(least, deckLoad(inputs.context.cell, "Z", load));
    EXPECT_GT(least, 0) << own;
    EXPECT_NEAR(least, settings.loadMin, 1e-24) << own;
  }
}

TEST(Tristate, SeriesOfTheThreeStateArcs) {
  CellInputs inputs = ebufnInputs(3.6e-15);
  std::vector<Series> enable = seriesOf(inputs.function, "TE_B");
  ASSERT_EQ(enable.size(), 4u);
  std::vector<std::string> labels;
  for (const Series &series : enable)
    labels.push_back(series.label());
  EXPECT_EQ(labels, (std::vector<std::string>{"TE_B fall -> Z fall [A=0]", "TE_B fall -> Z rise [A=1]",
                                              "TE_B rise -> Z rise [A=0]", "TE_B rise -> Z fall [A=1]"}));
  EXPECT_EQ(seriesOf(inputs.function, "A").size(), 2u);
}

TEST(Tristate, OwnCapacitanceSlewIsTheMiddleOfTheAxis) {
  GridSettings settings;
  Corner corner;
  corner.defaultMaxTransition = 5e-9;
  EXPECT_NEAR(ownCapacitanceSlew(settings, corner), 223.6067977e-12, 1e-19);
  corner.defaultMaxTransition = 1.5e-9;
  EXPECT_NEAR(ownCapacitanceSlew(settings, corner), 122.4744871e-12, 1e-19);
}

TEST(Tristate, OwnCapacitanceIsTheMeanOfTheEdges) {
  OwnCapacitance own;
  own.rise = 3.761e-15;
  own.fall = 3.497e-15;
  EXPECT_NEAR(own.value(), 3.629e-15, 1e-24);
}

TEST(Tristate, HandDisableDelay) {
  // one megohm into 55 fF, to 10 % of the swing
  EXPECT_NEAR(handDisableDelay(1e6, 55e-15, 0.1), 5.7948e-9, 1e-12);
  EXPECT_NEAR(handDisableDelay(1e6, 55e-15, 0.5), 1e6 * 55e-15 * std::log(2.0), 1e-15);
}

TEST(Tristate, DisableFactorJustInsideAndOutside) {
  double hand = 1e-9;
  EXPECT_TRUE(withinFactor(1.499e-9, hand, kDisableFactor));
  EXPECT_FALSE(withinFactor(1.501e-9, hand, kDisableFactor));
  EXPECT_TRUE(withinFactor(hand, 1.499e-9, kDisableFactor));
  EXPECT_FALSE(withinFactor(hand, 1.501e-9, kDisableFactor));
  EXPECT_FALSE(withinFactor(std::numeric_limits<double>::quiet_NaN(), hand, kDisableFactor));
}

TEST(Tristate, NoCrossingIsTheOnlyRefusalThatCounts) {
  EXPECT_TRUE(failedWithoutCrossing(failed("TE_B rise -> Z fall [A=1] at slew 223.6 ps, load 4.129 fF: no crossing "
                                           "of 10 % of the swing away from the held rail (output ends at 1.4 % of "
                                           "its swing)")));
  EXPECT_FALSE(failedWithoutCrossing(failed("output ends at 80 % of its swing")));
  EXPECT_FALSE(failedWithoutCrossing(failed("")));
  PointRecord good;
  good.ok = true;
  good.reason = "no crossing";
  EXPECT_FALSE(failedWithoutCrossing(good));
}

TEST(Tristate, DcalcBoundJustInsideAndOutside) {
  // 5 % of 500 ps is 25 ps
  EXPECT_TRUE(dcalcAgrees(524.9e-12, 500e-12));
  EXPECT_FALSE(dcalcAgrees(525.1e-12, 500e-12));
  EXPECT_TRUE(dcalcAgrees(475.1e-12, 500e-12));
  EXPECT_FALSE(dcalcAgrees(474.9e-12, 500e-12));
  // below 40 ps the 2 ps floor is the larger
  EXPECT_TRUE(dcalcAgrees(21.9e-12, 20e-12));
  EXPECT_FALSE(dcalcAgrees(22.1e-12, 20e-12));
  EXPECT_FALSE(dcalcAgrees(17.9e-12, 20e-12));
  EXPECT_FALSE(dcalcAgrees(std::numeric_limits<double>::quiet_NaN(), 20e-12));
  EXPECT_FALSE(dcalcAgrees(20e-12, std::numeric_limits<double>::infinity()));
}

TEST(Tristate, DcalcReportOfBothEdges) {
  std::string report = readFile(kReport);
  DcalcEdge rise = parseDcalc(report, "A ^ -> Z ^", kReport);
  EXPECT_DOUBLE_EQ(rise.delay, 0.522241);
  EXPECT_DOUBLE_EQ(rise.load, 0.004129);
  DcalcEdge fall = parseDcalc(report, "A v -> Z v", kReport);
  EXPECT_DOUBLE_EQ(fall.delay, 0.858628);
  EXPECT_DOUBLE_EQ(fall.load, 0.004129);
}

TEST(Tristate, DcalcReportMissingOrGarbledFails) {
  std::string report = readFile(kReport);
  EXPECT_NE(errorOf([&] { parseDcalc(report, "A ^ -> Z v", kReport); }).find("no arc"), std::string::npos);
  EXPECT_NE(errorOf([&] { parseDcalc("", "A ^ -> Z ^", kReport); }).find("no arc"), std::string::npos);

  std::string garbled = report;
  garbled.replace(garbled.find("Delay = 0.522241"), 16, "Delay = fast");
  EXPECT_NE(errorOf([&] { parseDcalc(garbled, "A ^ -> Z ^", kReport); }), "");

  // the rising arc without its Delay line must not borrow the falling arc's
  std::string cut = report;
  cut.erase(cut.find("Delay = 0.522241"), 17);
  EXPECT_NE(errorOf([&] { parseDcalc(cut, "A ^ -> Z ^", kReport); }).find("no Delay"), std::string::npos);
}

// written libraries

namespace {

Table2 table(double start) {
  Table2 result;
  result.index1 = {10e-12, 223.6e-12, 5e-9};
  result.index2 = {4.13e-15, 15e-15, 55e-15};
  for (int row = 0; row < 3; ++row)
    for (int column = 0; column < 3; ++column)
      result.values.push_back(start * (1 + row) * (1 + column));
  return result;
}

Library ebufnLibrary() {
  Library library;
  library.name = "unceff_ss_n40C_1v28";
  library.corner = readHeader(expandVariables("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/"
                                              "sky130_fd_sc_hd__ss_n40C_1v28.lib"));
  setDriverWaveforms(library, InputEdge(), baseSlewAxis(GridSettings(), library.corner));
  CellGroup cell;
  cell.name = "made_ebufn";
  cell.area = 11.2608;
  cell.pgPins = {{"VPWR", "primary_power", "VPWR"}, {"VGND", "primary_ground", "VGND"}};
  PinGroup a, enable, z;
  a.name = "A";
  a.direction = "input";
  a.capacitance = a.riseCapacitance = a.fallCapacitance = 1.5e-15;
  enable = a;
  enable.name = "TE_B";
  z.name = "Z";
  z.direction = "output";
  z.function = "A";
  z.threeState = "TE_B";
  z.capacitance = 3.629028589e-15;
  z.maxCapacitance = 55e-15;

  TimingGroup driven, on, off;
  driven.relatedPin = "A";
  driven.sense = "positive_unate";
  driven.type = "combinational";
  driven.cellRise = driven.cellFall = table(300e-12);
  driven.riseTransition = driven.fallTransition = table(200e-12);
  on = driven;
  on.relatedPin = "TE_B";
  on.sense = "negative_unate";
  on.type = "three_state_enable";
  off.relatedPin = "TE_B";
  off.sense = "positive_unate";
  off.type = "three_state_disable";
  off.cellRise = table(1.4e-9);
  off.cellFall = table(1.0e-9);
  off.riseTransitionScalar = 20.4e-9;
  off.fallTransitionScalar = 19.7e-9;
  z.timings = {driven, on, off};
  cell.pins = {a, enable, z};
  library.cells = {cell};
  return library;
}

} // namespace

TEST(Tristate, LibertyOfAThreeStateOutput) {
  std::string text = writeLiberty(ebufnLibrary());
  size_t pin = text.find("pin (Z) {");
  ASSERT_NE(pin, std::string::npos);
  std::vector<std::string> order = {"function : \"A\";", "three_state : \"TE_B\";", "capacitance : 0.003629028589;",
                                    "max_capacitance : 0.055;", "timing_type : combinational;",
                                    "timing_type : three_state_enable;", "timing_type : three_state_disable;",
                                    "cell_rise (del_1_3_3)", "rise_transition (scalar) {", "values (\"20.4\");",
                                    "cell_fall (del_1_3_3)", "fall_transition (scalar) {", "values (\"19.7\");"};
  size_t last = pin;
  for (const std::string &part : order) {
    size_t at = text.find(part, last);
    ASSERT_NE(at, std::string::npos) << part;
    last = at;
  }
}

TEST(Tristate, LibertyRefusesAFaultyThreeStateOutput) {
  Library none = ebufnLibrary();
  none.cells[0].pins[2].capacitance = 0;
  EXPECT_NE(errorOf([&] { writeLiberty(none); }).find("three-state output has no positive capacitance"),
            std::string::npos);

  Library both = ebufnLibrary();
  both.cells[0].pins[2].timings[2].riseTransition = table(1e-9);
  EXPECT_NE(errorOf([&] { writeLiberty(both); }).find("both a table and a scalar"), std::string::npos);

  for (double wrong : {-1e-12, std::numeric_limits<double>::quiet_NaN()}) {
    Library negative = ebufnLibrary();
    negative.cells[0].pins[2].timings[2].fallTransitionScalar = wrong;
    EXPECT_NE(errorOf([&] { writeLiberty(negative); }), "") << wrong;
  }
}

TEST(Tristate, OpenStaAndYosysReadAThreeStateOutput) {
  ASSERT_EQ(run("command -v sta").status, 0) << "OpenSTA (sta) is not on PATH";
  ASSERT_EQ(run("command -v yosys").status, 0) << "Yosys is not on PATH";
  fs::path folder = fs::temp_directory_path() / ("unceff_tristate_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::string path = (folder / "unceff_ss_n40C_1v28.lib").string();
  writeFileAtomic(path, writeLiberty(ebufnLibrary()));

  ToolRun read = run("READ_CHECK_LIBERTY='" + path + "' sta -no_init -no_splash -exit '" +
                     std::string(UNCEFF_SOURCE_DIR) + "/tcl/read_check.tcl'");
  EXPECT_EQ(read.status, 0) << read.output;

  writeFileAtomic((folder / "report.tcl").string(),
                  "read_liberty " + path + "\nreport_lib_cell unceff_ss_n40C_1v28/made_ebufn\n");
  ToolRun cell = run("sta -no_init -no_splash -exit " + (folder / "report.tcl").string());
  EXPECT_EQ(cell.status, 0) << cell.output;
  // OpenSTA's enable is the three_state condition negated, and each arc has its two output edges
  for (const std::string &part : {"Z tristate enable=!TE_B function=A", "tristate enable\n  v -> Z1\n  v -> Z0",
                                  "tristate disable\n  ^ -> 0Z\n  ^ -> 1Z"})
    EXPECT_NE(cell.output.find(part), std::string::npos) << part << " not in:\n" << cell.output;

  ToolRun yosys = run("yosys -p 'read_liberty -lib " + path + "'");
  EXPECT_EQ(yosys.status, 0) << yosys.output;
  EXPECT_EQ(yosys.output.find("Warning"), std::string::npos) << yosys.output;
  fs::remove_all(folder);
}
