#include "characterise/flow.h"
#include "characterise/jobs.h"
#include "characterise/sample.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/left_out.h"
#include "measure/unseen.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <sys/wait.h>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string kCorner = "ss_n40C_1v28";
const std::string kFirst = kCell;
const std::string kSecond = "sky130_fd_sc_hd__a22oi_2";
const std::vector<double> kSlews = {10e-12, 100e-12, 1e-9};
const std::vector<double> kLoads = {1e-15, 4e-15, 16e-15};

// figures that bilinear interpolation meets exactly, so direct runs on them pass the unseen gate
double delayAt(double slew, double load) { return 20e-12 + 0.4 * slew + 3e3 * load + 1e14 * slew * load; }
double cinAt(double slew, double load) { return 1.5e-15 + 2e-7 * slew + 0.01 * load + 2e7 * slew * load; }
double cpAt(double slew, double load) { return 2e-15 + 1e-7 * slew + 0.02 * load; }

InputEdge driverEdge() {
  InputEdge edge;
  edge.kind = InputEdge::Kind::driver;
  edge.shape = readShape(std::string(UNCEFF_SOURCE_DIR) + "/config/edge.toml");
  return edge;
}

// The same file after `unceff edge` has measured a slightly later tail
InputEdge changedEdge() {
  InputEdge edge = driverEdge();
  EdgePoint &last = edge.shape.points[edge.shape.points.size() - 2];
  last.time += 0.01;
  return edge;
}

// A cell of one arc, A1 to Y with A2=1 B1=0 B2=0, on both input edges
CellFunction functionOf(const std::string &cell) {
  CellFunction function;
  function.cell = cell;
  function.inputs = {"A1"};
  function.outputs = {"Y"};
  function.function["Y"] = "!A1";
  function.arcs = {Arc{"A1", "Y", "negative_unate", {SideState{{{"A2", 1}, {"B1", 0}, {"B2", 0}}}}}};
  return function;
}

CellGrid gridOf(const std::string &cell) {
  CellGrid grid;
  grid.cell = cell;
  grid.corner = kCorner;
  grid.slews = kSlews;
  grid.loads["Y"] = kLoads;
  return grid;
}

std::vector<Figures> figuresOf(const std::string &cell, const std::string &edge) {
  std::vector<Figures> figures;
  for (const char *input : {"rise", "fall"})
    for (double slew : kSlews)
      for (double load : kLoads) {
        Figures figure;
        PointRecord &point = figure.point;
        point.cell = cell;
        point.input = "A1";
        point.output = "Y";
        point.state = kState;
        point.inputEdge = input;
        point.outputEdge = std::string(input) == "rise" ? "fall" : "rise";
        point.benchEdge = edge;
        point.slew = slew;
        point.load = load;
        point.cl = load;
        figure.delay = delayAt(slew, load);
        figure.transition = 2 * delayAt(slew, load);
        figure.cin = cinAt(slew, load);
        figure.cp = cpAt(slew, load);
        figure.cpFloor = 0.1e-15;
        figure.receiverCapacitance1 = figure.receiverCapacitance2 = cinAt(slew, load);
        figure.ok = true;
        figures.push_back(figure);
      }
  return figures;
}

// A recorded point whose figures come out good, with the delay rising along the load
PointRecord pointOf(const std::string &cell, const std::string &input, const std::string &edge, double slew,
                    double load) {
  PointRecord point;
  point.cell = cell;
  point.input = input;
  point.output = "Y";
  point.state = kState;
  point.inputEdge = "rise";
  point.outputEdge = "fall";
  point.benchEdge = edge;
  point.slew = slew;
  point.load = load;
  point.cl = load;
  point.vdd = kVdd;
  point.inputDelayShare = 0.5;
  point.inputStartShare = 0.2;
  point.inputEndShare = 0.8;
  point.ok = true;
  double delay = delayAt(slew, load);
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
  point.inputChargeToDelay = point.inputChargeFromDelay = 1.5e-15 * 0.4 * kVdd;
  point.inputChargeStartToDelay = point.inputChargeDelayToEnd = 1.5e-15 * 0.3 * kVdd;
  point.supplyCharge = -(load + 1e-15) * 0.8 * kVdd;
  point.stop = 5e-9;
  point.steps = 2000;
  point.attempts = 1;
  return point;
}

// Two cells of one arc each, recorded on disk as the stages up to unseen leave them, at ss_n40C_1v28
class RecordedBuild : public ScratchBuild {
protected:
  void SetUp() override {
    ScratchBuild::SetUp();
    run.corners = {kCorner};
    run.config.cells = {kFirst, kSecond};
    run.cells = run.config.cells;
    run.config.seed = 7;
    run.config.unseen = UnseenSettings{3, 0.1};
    Corner corner = readHeader(expandVariables("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" +
                                               kCorner + ".lib"));
    corner.section = "ss";
    writeFileAtomic(run.paths(kCorner).cornerJson(), toJson(corner).dump(2) + "\n");
  }

  // Everything the liberty stage reads for a cell. Direct runs agree with the tables, except that a Cin scale other
  // than 1 makes every unseen point of the cell miss.
  void record(const std::string &cell, const std::string &edge, double cinScale = 1) {
    BuildPaths paths = run.paths(kCorner);
    std::string folder = paths.cell(cell);
    CellView view = a22oi();
    view.name = cell;
    view.netlist = cell + ".spice";
    writeFileAtomic(paths.extract() + "/" + cell + ".json", toJson(view).dump(2) + "\n");
    CellFunction function = functionOf(cell);
    writeFileAtomic(folder + "/function.json", toJson(function).dump(2) + "\n");
    writeFileAtomic(cellSampleFile(folder), toJson(CellSample{"", function.inputs, {}}).dump(2) + "\n");
    writeGrid(folder + "/grid.toml", gridOf(cell), "the records test");
    std::vector<Figures> figures = figuresOf(cell, edge);
    writeFigures(folder + "/figures.csv", figures);
    recordUnseen(cell, edge, cinScale);
  }

  void recordUnseen(const std::string &cell, const std::string &edge, double cinScale = 1) {
    std::string folder = run.paths(kCorner).cell(cell);
    std::vector<UnseenPoint> planned = unseenPoints(functionOf(cell), gridOf(cell), run.config.seed, run.config.unseen);
    std::vector<DirectRun> direct;
    for (const UnseenPoint &point : planned) {
      DirectRun one;
      one.ran = true;
      one.benchEdge = edge;
      one.cl = point.load;
      one.cin = cinAt(point.slew, point.load) * cinScale;
      one.cp = cpAt(point.slew, point.load);
      direct.push_back(one);
    }
    writeUnseen(folder + "/unseen.csv", judgeCell(planned, direct, readFigures(folder + "/figures.csv")));
  }

  void recordPoints(const std::string &cell, const std::string &edgeOfA1, const std::string &edgeOfA2) {
    std::vector<PointRecord> points;
    for (const auto &[input, edge] : {std::pair{"A1", edgeOfA1}, std::pair{"A2", edgeOfA2}})
      for (double slew : {10e-12, 100e-12})
        for (double load : kLoads)
          points.push_back(pointOf(cell, input, edge, slew, load));
    std::string text = pointsHeader() + "\n";
    for (const PointRecord &point : points)
      text += toCsvRow(point) + "\n";
    writeFileAtomic(run.paths(kCorner).cell(cell) + "/points.csv", text);
  }

  std::string library() { return run.paths(kCorner).liberty(kCorner); }
  std::string arcTables() { return run.paths(kCorner).arcTables(kCorner); }
  std::string leftOutFile() { return run.paths(kCorner).root + "/lib/left_out.txt"; }

  // The liberty stage's items and what it printed
  std::vector<LeftOut> liberty(std::string &printed) {
    testing::internal::CaptureStdout();
    std::vector<LeftOut> items;
    std::string refusal = errorOf([&] { items = libertyStage(run); });
    printed = testing::internal::GetCapturedStdout();
    if (!refusal.empty())
      throw Error(refusal);
    return items;
  }

  static bool holdsCell(const std::string &text, const std::string &cell) {
    return text.find("cell (" + cell + ")") != std::string::npos;
  }
};

} // namespace

// the edge identity

TEST(EdgeIdentity, NamesTheKindAndAHashOfTheShape) {
  EXPECT_EQ(InputEdge().identity(), "ramp");
  std::string driver = driverEdge().identity();
  EXPECT_EQ(driver.rfind("driver:", 0), 0u) << driver;
  EXPECT_EQ(driver.size(), std::string("driver:").size() + 8);
  EXPECT_EQ(driverEdge().identity(), driver);
  EXPECT_NE(changedEdge().identity(), driver);
}

TEST(EdgeIdentity, JobRecordOfAnotherEdgeIsNotReused) {
  std::string folder = (fs::temp_directory_path() / ("unceff_job_edge_" + std::to_string(getpid()))).string();
  fs::remove_all(folder);
  std::string driver = driverEdge().identity(), changed = changedEdge().identity();
  PointRecord point = pointOf(kFirst, "A1", driver, 10e-12, 1e-15);
  writeFileAtomic(folder + "/points.csv", pointsHeader() + "\n" + toCsvRow(point) + "\n");
  writeFileAtomic(folder + "/done.json", "{\"hash\": \"abc\", \"bench_edge\": \"" + driver + "\"}\n");
  EXPECT_TRUE(jobComplete(folder, "abc", driver));
  EXPECT_FALSE(jobComplete(folder, "abc", changed));
  EXPECT_FALSE(jobComplete(folder, "abc", "ramp"));

  // a record of the edge over points of another
  writeFileAtomic(folder + "/done.json", "{\"hash\": \"abc\", \"bench_edge\": \"" + changed + "\"}\n");
  EXPECT_FALSE(jobComplete(folder, "abc", changed));

  // a record written before the edge was kept
  writeFileAtomic(folder + "/done.json", "{\"hash\": \"abc\"}\n");
  EXPECT_FALSE(jobComplete(folder, "abc", driver));
  fs::remove_all(folder);
}

// measure

TEST_F(RecordedBuild, MeasureRefusesPointsOfAnotherEdgeNamingTheJob) {
  run.cells = {kFirst};
  run.edge = changedEdge();
  std::string driver = driverEdge().identity(), changed = changedEdge().identity();

  // every job of the shape file that was replaced
  recordPoints(kFirst, driver, driver);
  std::string refusal = errorOf([&] { measureStage(run); });
  EXPECT_NE(refusal.find(kFirst + ".A1 was simulated with the edge " + driver + ", but the edge asked for is " +
                         changed),
            std::string::npos)
      << refusal;
  EXPECT_FALSE(fs::exists(cellFolder(kCorner) + "/figures.csv"));

  // one job rerun, the other not
  recordPoints(kFirst, changed, driver);
  refusal = errorOf([&] { measureStage(run); });
  EXPECT_NE(refusal.find(kFirst + ".A2 was simulated with the edge " + driver), std::string::npos) << refusal;

  // both rerun
  recordPoints(kFirst, changed, changed);
  std::vector<LeftOut> items;
  EXPECT_EQ(errorOf([&] { items = measureStage(run); }), "");
  EXPECT_TRUE(items.empty());
  for (const Figures &figure : readFigures(cellFolder(kCorner) + "/figures.csv"))
    EXPECT_EQ(figure.point.benchEdge, changed);
}

TEST_F(RecordedBuild, MeasureReturnsItsFailedFigures) {
  run.cells = {kFirst};
  recordPoints(kFirst, "ramp", "ramp");
  std::vector<PointRecord> points = readPoints(cellFolder(kCorner) + "/points.csv");
  points[1].ok = false;
  points[1].reason = "no crossing of the output's 90 % share";
  writePoints(kCorner, points);
  std::vector<LeftOut> items = measureStage(run);
  ASSERT_EQ(items.size(), 1u);
  EXPECT_EQ(describeLeftOut(items[0], false),
            "measure " + kCorner + " " + kFirst + " A1 to Y state " + kState +
                " input rise: slew 10 ps load 4 fF: no crossing of the output's 90 % share");
}

// unseen

TEST_F(RecordedBuild, UnseenRefusesFiguresOfAnotherEdgeBeforeItRuns) {
  record(kFirst, driverEdge().identity());
  recordPoints(kFirst, driverEdge().identity(), driverEdge().identity());
  run.cells = {kFirst};
  run.edge = InputEdge();
  std::string refusal = errorOf([&] { unseenStage(run); });
  EXPECT_NE(refusal.find(kFirst + ".A1 was simulated with the edge " + driverEdge().identity() +
                         ", but the edge asked for is ramp"),
            std::string::npos)
      << refusal;
  EXPECT_FALSE(fs::exists(run.paths(kCorner).root + "/unseen"));
}

TEST(UnseenEdge, DirectRunOfAnotherEdgeThanItsTablesIsRefused) {
  CellFunction function = functionOf(kFirst);
  std::vector<Figures> figures = figuresOf(kFirst, "ramp");
  std::vector<UnseenPoint> planned = unseenPoints(function, gridOf(kFirst), 7, UnseenSettings{3, 0.1});
  std::vector<DirectRun> direct(planned.size());
  for (size_t k = 0; k < planned.size(); ++k) {
    direct[k].ran = true;
    direct[k].benchEdge = "ramp";
    direct[k].cl = planned[k].load;
    direct[k].cin = cinAt(planned[k].slew, planned[k].load);
    direct[k].cp = cpAt(planned[k].slew, planned[k].load);
  }
  EXPECT_EQ(judgeCell(planned, direct, figures).front().benchEdge, "ramp");
  direct[4].benchEdge = driverEdge().identity();
  std::string refusal = errorOf([&] { judgeCell(planned, direct, figures); });
  EXPECT_NE(refusal.find("simulated with the edge " + driverEdge().identity() + ", but the tables with ramp"),
            std::string::npos)
      << refusal;
}

// liberty

TEST_F(RecordedBuild, DriverBuildWrittenWithRampIsRefused) {
  std::string driver = driverEdge().identity();
  record(kFirst, driver);
  record(kSecond, driver);
  run.edge = driverEdge();
  std::string printed;
  liberty(printed);
  std::string written = readFile(library());

  run.edge = InputEdge();
  std::string refusal = errorOf([&] { liberty(printed); });
  EXPECT_NE(refusal.find(kCorner + " " + kFirst + " figures.csv: input " + kFirst + ".A1 was simulated with the edge " +
                         driver + ", but the edge asked for is ramp"),
            std::string::npos)
      << refusal;
  EXPECT_NE(refusal.find(kSecond), std::string::npos) << refusal;
  EXPECT_EQ(readFile(library()), written);
}

TEST_F(RecordedBuild, ChangedShapeIsRefusedUntilCharacteriseRunsAgain) {
  std::string driver = driverEdge().identity(), changed = changedEdge().identity();
  record(kFirst, driver);
  record(kSecond, driver);
  run.edge = changedEdge();
  std::string printed;
  std::string refusal = errorOf([&] { liberty(printed); });
  EXPECT_NE(refusal.find("the edge " + driver + ", but the edge asked for is " + changed), std::string::npos)
      << refusal;
  EXPECT_FALSE(fs::exists(library()));
  EXPECT_FALSE(fs::exists(leftOutFile()));

  // one cell characterised again, then both
  record(kFirst, changed);
  refusal = errorOf([&] { liberty(printed); });
  EXPECT_EQ(refusal.find(kFirst), std::string::npos) << refusal;
  EXPECT_NE(refusal.find(kSecond), std::string::npos) << refusal;
  record(kSecond, changed);
  EXPECT_TRUE(liberty(printed).empty());
  EXPECT_TRUE(holdsCell(readFile(library()), kFirst));
  EXPECT_TRUE(holdsCell(readFile(library()), kSecond));
}

TEST_F(RecordedBuild, UnseenRowsOfAnotherEdgeAreRefused) {
  std::string driver = driverEdge().identity();
  record(kFirst, driver);
  record(kSecond, driver);
  // the figures measured again on ramp points, and unseen not run since
  for (const std::string &cell : {kFirst, kSecond})
    writeFigures(cellFolderOf(kCorner, cell) + "/figures.csv", figuresOf(cell, "ramp"));
  run.edge = InputEdge();
  std::string printed;
  std::string refusal = errorOf([&] { liberty(printed); });
  EXPECT_NE(refusal.find(kCorner + " " + kFirst + " unseen.csv: " + kFirst +
                         " was judged at unseen points with the edge " + driver + ", but the edge asked for is ramp"),
            std::string::npos)
      << refusal;
  EXPECT_FALSE(fs::exists(library()));
}

TEST_F(RecordedBuild, BuildOfOneEdgePasses) {
  for (const InputEdge &edge : {InputEdge(), driverEdge()}) {
    record(kFirst, edge.identity());
    record(kSecond, edge.identity());
    run.edge = edge;
    std::string printed;
    EXPECT_TRUE(liberty(printed).empty());
    std::string text = readFile(library());
    EXPECT_TRUE(holdsCell(text, kFirst) && holdsCell(text, kSecond));
    EXPECT_NE(text.find("driver_waveform_rise : \"" + edge.name() + "\""), std::string::npos);
    EXPECT_EQ(readFile(leftOutFile()), "");
  }
}

// a run narrowed by --cell

TEST_F(RecordedBuild, NarrowedRunKeepsTheWholeLibrarysCells) {
  record(kFirst, "ramp");
  record(kSecond, "ramp");
  std::string printed;
  liberty(printed);
  std::string whole = readFile(library()), tables = readFile(arcTables());

  run.cells = {kSecond};
  EXPECT_TRUE(liberty(printed).empty());
  EXPECT_EQ(readFile(library()), whole);
  EXPECT_EQ(readFile(arcTables()), tables);
  EXPECT_EQ(count(tables, kFirst + ",A1,Y,"), 18u);
  EXPECT_EQ(readFile(leftOutFile()), "");
  EXPECT_NE(printed.find("2 cells in " + library() + ": " + kFirst + " and " + kSecond), std::string::npos)
      << printed;
}

TEST_F(RecordedBuild, ConfiguredCellWithoutFiguresIsNamed) {
  record(kFirst, "ramp");

  // outside the run's cells: named, and no error
  run.cells = {kFirst};
  std::string printed;
  EXPECT_TRUE(liberty(printed).empty());
  EXPECT_NE(printed.find("1 cell in " + library() + ": " + kFirst), std::string::npos) << printed;
  EXPECT_NE(printed.find("not characterised in this build, so not in the library: " + kSecond), std::string::npos)
      << printed;
  EXPECT_EQ(readFile(leftOutFile()), kSecond + ": not characterised in this build\n");

  // named by the run: left out
  run.cells = {kFirst, kSecond};
  std::vector<LeftOut> items = liberty(printed);
  ASSERT_EQ(items.size(), 1u);
  EXPECT_EQ(items[0].cell, kSecond);
  EXPECT_NE(items[0].reason.find("no figures.csv"), std::string::npos) << items[0].reason;
  EXPECT_NE(readFile(leftOutFile()).find(kSecond + ": left out, no figures.csv"), std::string::npos);
  std::ostringstream summary;
  EXPECT_EQ(summariseLeftOut(items, run.config.leaveOut, summary), kLeftOutStatus);
}

// the summary and the exit status

TEST_F(RecordedBuild, MissOfACellLeftOutByTheConfigurationSetsNoStatus) {
  // a third cell that always passes, because a library of no cell is an error
  const std::string steady = "sky130_fd_sc_hd__a22oi_4";
  run.config.cells.push_back(steady);
  run.cells = run.config.cells;
  record(steady, "ramp");
  for (bool firstLeftOut : {true, false}) {
    const std::string &configured = firstLeftOut ? kFirst : kSecond, &other = firstLeftOut ? kSecond : kFirst;
    run.config.leaveOut = {{configured, "a reason of the test"}};

    // the configured cell misses at unseen points, the other passes
    record(configured, "ramp", 1.2);
    record(other, "ramp");
    std::string printed;
    std::vector<LeftOut> items = liberty(printed);
    ASSERT_EQ(items.size(), 2u) << configured;
    std::ostringstream summary;
    EXPECT_EQ(summariseLeftOut(items, run.config.leaveOut, summary), 0) << summary.str();
    EXPECT_NE(summary.str().find("left out: liberty " + kCorner + " " + configured +
                                 " A1 to Y negative_unate: 6 of 6 unseen points missed"),
              std::string::npos)
        << summary.str();
    EXPECT_NE(summary.str().find("(the configuration leaves the cell out)"), std::string::npos);
    EXPECT_NE(summary.str().find("unceff: 2 left out, 2 of them in cells that the configuration leaves out\n"),
              std::string::npos)
        << summary.str();
    EXPECT_TRUE(holdsCell(readFile(library()), other));

    // the other cell misses too
    record(other, "ramp", 1.2);
    items = liberty(printed);
    summary.str("");
    EXPECT_EQ(summariseLeftOut(items, run.config.leaveOut, summary), kLeftOutStatus) << summary.str();
    EXPECT_NE(summary.str().find("left out: liberty " + kCorner + " " + other + ": left out, because 1 of its arcs"),
              std::string::npos)
        << summary.str();
  }
}

TEST(LeftOutSummary, StatusInEitherOrderOfTwoCells) {
  std::map<std::string, std::string> leaveOut = {{kSecond, "configured"}};
  LeftOut configured{"unseen", kCorner, kSecond, "A1", "Y", "negative_unate", "", "", "1 of 20 unseen points missed"};
  LeftOut other{"measure", kCorner, kFirst, "A1", "Y", "", kState, "rise", "slew 10 ps load 1 fF: no crossing"};
  std::ostringstream out;
  EXPECT_EQ(summariseLeftOut({}, leaveOut, out), 0);
  EXPECT_EQ(out.str(), "unceff: nothing left out\n");
  EXPECT_EQ(summariseLeftOut({configured}, leaveOut, out), 0);
  EXPECT_EQ(summariseLeftOut({configured, other}, leaveOut, out), kLeftOutStatus);
  EXPECT_EQ(summariseLeftOut({other, configured}, leaveOut, out), kLeftOutStatus);
  EXPECT_EQ(summariseLeftOut({other}, {}, out), kLeftOutStatus);
  EXPECT_EQ(describeLeftOut(other, false), "measure " + kCorner + " " + kFirst + " A1 to Y state " + kState +
                                               " input rise: slew 10 ps load 1 fF: no crossing");
  EXPECT_NE(kLeftOutStatus, 1);
  EXPECT_NE(kLeftOutStatus, 2);
}

TEST_F(RecordedBuild, LibertyCommandExitsWithTheLeftOutStatus) {
  const char *binary = std::getenv("UNCEFF_BINARY");
  ASSERT_NE(binary, nullptr) << "UNCEFF_BINARY names no unceff binary (ctest sets it)";
  const std::string steady = "sky130_fd_sc_hd__a22oi_4";
  std::string config = folder.string() + "/project/config/unceff.toml";
  auto configure = [&](const std::string &leftOutCell) {
    writeFileAtomic(config, "kit = \"sky130\"\n"
                            "corners = [\"" + kCorner + "\"]\n"
                            "cells = [\"" + kFirst + "\", \"" + kSecond + "\", \"" + steady + "\"]\n"
                            "seed = 7\n"
                            "[leave_out]\n\"" + leftOutCell + "\" = \"a reason of the test\"\n"
                            "[kits.sky130]\n"
                            "library = \"sky130_fd_sc_hd\"\n"
                            "liberty = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib\"\n"
                            "layouts = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag\"\n"
                            "magicrc = \"$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc\"\n"
                            "models = \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\"\n"
                            "sections = { ss = \"ss\", tt = \"tt\" }\n"
                            "spiceinit = [\"set ngbehavior=hsa\"]\n"
                            "power = \"VPWR\"\n"
                            "ground = \"VGND\"\n"
                            "[unseen]\npoints = 3\nclearance = 0.1\n"
                            "[edge]\nkind = \"ramp\"\n");
  };
  std::string command = std::string(binary) + " liberty --jobs 1 --root '" + UNCEFF_SOURCE_DIR + "' --config '" +
                        config + "' --build '" +
                        folder.string() + "' --cell " + kFirst;
  record(steady, "ramp");

  for (bool firstLeftOut : {true, false}) {
    const std::string &configured = firstLeftOut ? kFirst : kSecond, &other = firstLeftOut ? kSecond : kFirst;
    configure(configured);
    record(configured, "ramp", 1.2);
    record(other, "ramp");
    ToolRun liberty = test::run(command);
    EXPECT_EQ(liberty.status, 0) << liberty.output;
    EXPECT_NE(liberty.output.find("unceff: 2 left out, 2 of them in cells that the configuration leaves out\n"),
              std::string::npos)
        << liberty.output;

    record(other, "ramp", 1.2);
    liberty = test::run(command);
    EXPECT_EQ(liberty.status, kLeftOutStatus) << liberty.output;
    EXPECT_NE(liberty.output.find("left out: liberty " + kCorner + " " + other + " A1 to Y negative_unate: 6 of 6"),
              std::string::npos)
        << liberty.output;
    EXPECT_NE(liberty.output.find("unceff: 4 left out, 2 of them in cells that the configuration leaves out, so the "
                                  "run exits with status 3\n"),
              std::string::npos)
        << liberty.output;
  }
}
