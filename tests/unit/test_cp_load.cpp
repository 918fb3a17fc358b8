#include "characterise/sample.h"
#include "check/cp_load.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "support.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace fs = std::filesystem;

namespace {

const std::string kCell = "sky130_fd_sc_hd__nand2_1";
const std::string kCorner = "ss_n40C_1v28";
const std::vector<double> kSlews = {1e-11, 1e-10, 1e-9};
const std::vector<double> kLoads = {0.5e-15, 5e-15, 50e-15};

LoadSpan span(double lowCp, double highCp, double lowCl = 1e-15, double highCl = 11e-15) {
  LoadSpan result;
  result.series = {kCell, "A", "Y", "B=1", "rise"};
  result.outputEdge = "fall";
  result.slew = 1e-10;
  result.lowLoad = lowCl;
  result.highLoad = highCl;
  result.lowCl = lowCl;
  result.highCl = highCl;
  result.lowCp = lowCp;
  result.highCp = highCp;
  return result;
}

// nand2_1 with the arc A to Y in side state B=1
CellFunction nand2() {
  CellFunction function;
  function.cell = kCell;
  function.inputs = {"A", "B"};
  function.outputs = {"Y"};
  function.truth = {{1}, {1}, {1}, {0}};
  function.function["Y"] = "!(A&B)";
  Arc arc;
  arc.input = "A";
  arc.output = "Y";
  arc.sense = "negative_unate";
  SideState state;
  state.levels["B"] = 1;
  arc.states = {state};
  function.arcs = {arc};
  return function;
}

CellGrid grid() {
  CellGrid result;
  result.cell = kCell;
  result.corner = kCorner;
  result.slews = kSlews;
  result.loads["Y"] = kLoads;
  return result;
}

// Every grid point of both edges. Cp is 2 fF plus slope times CL, plus 1 fF per slew row so that a wrong row
// shows; the rising input's Cp falls with the load, the falling input's rises.
std::vector<Figures> figures(double slope) {
  std::vector<Figures> result;
  for (const std::string edge : {"rise", "fall"})
    for (size_t row = 0; row < kSlews.size(); ++row)
      for (double load : kLoads) {
        Figures figure;
        PointRecord &point = figure.point;
        point.cell = kCell;
        point.input = "A";
        point.output = "Y";
        point.state = "B=1";
        point.inputEdge = edge;
        point.outputEdge = edge == "rise" ? "fall" : "rise";
        point.slew = kSlews[row];
        point.load = load;
        point.cl = load;
        figure.ok = true;
        figure.delay = 1e-10;
        figure.transition = 1e-10;
        figure.cin = 1.5e-15;
        double change = (edge == "rise" ? -slope : slope) * load;
        figure.cp = 2e-15 + 1e-15 * double(row) + change;
        figure.cpFloor = 0.1e-15;
        result.push_back(figure);
      }
  return result;
}

Figures *find(std::vector<Figures> &all, const std::string &edge, double slew, double load) {
  for (Figures &figure : all)
    if (figure.point.inputEdge == edge && figure.point.slew == slew && figure.point.load == load)
      return &figure;
  return nullptr;
}

// A build folder holding one cell at one corner, and the run that checks it
struct Build {
  std::string root;
  Run run;
  explicit Build(const std::string &name) {
    root = (fs::temp_directory_path() / ("unceff_cp_load_" + name + "_" + std::to_string(getpid()))).string();
    fs::remove_all(root);
    run.config.kit.library = "sky130_fd_sc_hd";
    run.options.build = root;
    run.corners = {kCorner};
    run.cells = {kCell};
  }
  ~Build() { fs::remove_all(root); }
  std::string folder() const { return run.paths(kCorner).cell(kCell); }
  void write(const std::vector<Figures> &all, const CellSample &record = {"", {"A", "B"}, {}}) const {
    writeFileAtomic(folder() + "/function.json", toJson(nand2()).dump(2) + "\n");
    writeFileAtomic(cellSampleFile(folder()), toJson(record).dump(2) + "\n");
    writeGrid(folder() + "/grid.toml", grid(), "test_cp_load");
    writeFigures(folder() + "/figures.csv", all);
  }
};

struct Outcome {
  int status = 0;
  std::string out, error;
};

Outcome check(const Build &build, bool verbose = false) {
  std::ostringstream out, error;
  Outcome outcome;
  outcome.status = checkCpLoad(build.run, verbose, out, error);
  outcome.out = out.str();
  outcome.error = error.str();
  return outcome;
}

size_t linesStarting(const std::string &text, const std::string &start) {
  size_t found = 0;
  for (const std::string &line : split(text, '\n'))
    found += line.rfind(start, 0) == 0;
  return found;
}

} // namespace

TEST(LoadCheck, LimitIsHalfTheChangeInCl) {
  EXPECT_DOUBLE_EQ(kCpLoadShare, 0.5);
  // CL changes by 10 fF, so the limit is 5 fF
  EXPECT_TRUE(followsLoad(span(1e-15, 1e-15 + 5.001e-15)));
  EXPECT_FALSE(followsLoad(span(1e-15, 1e-15 + 4.999e-15)));
}

TEST(LoadCheck, EitherOrderOfCp) {
  EXPECT_TRUE(followsLoad(span(1e-15, 7e-15)));
  EXPECT_TRUE(followsLoad(span(7e-15, 1e-15)));
  EXPECT_FALSE(followsLoad(span(1e-15, 4e-15)));
  EXPECT_FALSE(followsLoad(span(4e-15, 1e-15)));
}

TEST(LoadCheck, NotANumberFollows) { EXPECT_TRUE(followsLoad(span(1e-15, std::nan("")))); }

TEST(LoadCheck, SpansAtTheMiddleSlewAndTheAxisEnds) {
  std::vector<LoadSpan> spans = loadSpans(nand2(), grid(), figures(0.2));
  ASSERT_EQ(spans.size(), 2u);
  for (const LoadSpan &one : spans) {
    EXPECT_EQ(one.series.cell, kCell);
    EXPECT_EQ(one.series.state, "B=1");
    EXPECT_DOUBLE_EQ(one.slew, 1e-10);
    EXPECT_DOUBLE_EQ(one.lowCl, 0.5e-15);
    EXPECT_DOUBLE_EQ(one.highCl, 50e-15);
    EXPECT_FALSE(followsLoad(one));
  }
  EXPECT_EQ(spans[0].series.inputEdge, "rise");
  EXPECT_EQ(spans[0].outputEdge, "fall");
  EXPECT_NEAR(spans[0].lowCp, 3e-15 - 0.1e-15, 1e-21);
  EXPECT_NEAR(spans[0].highCp, 3e-15 - 10e-15, 1e-21);
  EXPECT_EQ(spans[1].series.inputEdge, "fall");
  EXPECT_EQ(spans[1].outputEdge, "rise");
  EXPECT_NEAR(spans[1].lowCp, 3e-15 + 0.1e-15, 1e-21);
  EXPECT_NEAR(spans[1].highCp, 3e-15 + 10e-15, 1e-21);
}

TEST(LoadCheck, LoadLeftInCpIsSeenOnBothEdges) {
  std::vector<LoadSpan> spans = loadSpans(nand2(), grid(), figures(1.0));
  ASSERT_EQ(spans.size(), 2u);
  EXPECT_TRUE(followsLoad(spans[0]));
  EXPECT_TRUE(followsLoad(spans[1]));
}

TEST(LoadCheck, MissingPointFails) {
  for (double load : {kLoads.front(), kLoads.back()}) {
    std::vector<Figures> all = figures(0.2);
    Figures *gone = find(all, "fall", 1e-10, load);
    ASSERT_NE(gone, nullptr);
    all.erase(all.begin() + (gone - all.data()));
    std::string reason = errorOf([&] { loadSpans(nand2(), grid(), all); });
    EXPECT_NE(reason.find("input fall"), std::string::npos) << reason;
    EXPECT_NE(reason.find("is missing"), std::string::npos) << reason;
  }
}

TEST(LoadCheck, FailedPointFails) {
  std::vector<Figures> all = figures(0.2);
  Figures *bad = find(all, "rise", 1e-10, kLoads.back());
  ASSERT_NE(bad, nullptr);
  bad->ok = false;
  bad->reason = "no output crossing";
  std::string reason = errorOf([&] { loadSpans(nand2(), grid(), all); });
  EXPECT_NE(reason.find("failed: no output crossing"), std::string::npos) << reason;
}

TEST(LoadCheck, MissingSeriesFails) {
  std::vector<Figures> all = figures(0.2);
  for (Figures &figure : all)
    figure.point.state = "B=0";
  std::string reason = errorOf([&] { loadSpans(nand2(), grid(), all); });
  EXPECT_NE(reason.find("no figures for the series"), std::string::npos) << reason;
}

TEST(LoadCheck, TwoPointsAtOneLoadFail) {
  std::vector<Figures> all = figures(0.2);
  all.push_back(*find(all, "rise", 1e-10, kLoads.front()));
  std::string reason = errorOf([&] { loadSpans(nand2(), grid(), all); });
  EXPECT_NE(reason.find("two points"), std::string::npos) << reason;
}

TEST(LoadCheck, MiddleSlewOffTheIndexFails) {
  CellGrid uneven = grid();
  uneven.slews = {1e-11, 2e-10, 1e-9};
  std::string reason = errorOf([&] { loadSpans(nand2(), uneven, figures(0.2)); });
  EXPECT_NE(reason.find("not an index point"), std::string::npos) << reason;
}

TEST(LoadCheck, OutputWithoutLoadAxisFails) {
  CellGrid other = grid();
  other.loads.clear();
  other.loads["Z"] = kLoads;
  EXPECT_NE(errorOf([&] { loadSpans(nand2(), other, figures(0.2)); }), "");
}

TEST(LoadCheck, CheckPassesOnCpThatHolds) {
  Build build("holds");
  build.write(figures(0.2));
  Outcome outcome = check(build, true);
  EXPECT_EQ(outcome.status, 0) << outcome.out << outcome.error;
  EXPECT_EQ(count(outcome.out, "Cp follows the load"), 0u) << outcome.out;
  EXPECT_EQ(linesStarting(outcome.out, "ok "), 2u) << outcome.out;
  EXPECT_NE(outcome.out.find("2 series checked, 0 with Cp following the load, 0 cells not checked, 0 inputs outside the CI sample"),
            std::string::npos)
      << outcome.out;
}

TEST(LoadCheck, CheckNamesEverySeriesThatFollows) {
  Build build("follows");
  build.write(figures(1.0));
  Outcome outcome = check(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_EQ(count(outcome.out, "Cp follows the load: "), 2u) << outcome.out;
  EXPECT_NE(outcome.out.find("Cp follows the load: " + kCorner + " " + kCell + " input A rise, output Y fall, state B=1"),
            std::string::npos)
      << outcome.out;
  EXPECT_NE(outcome.out.find("input A fall, output Y rise, state B=1"), std::string::npos) << outcome.out;
  EXPECT_NE(outcome.out.find("CL change 49.5 fF"), std::string::npos) << outcome.out;
}

TEST(LoadCheck, MissingFiguresFileFails) {
  Build build("nofigures");
  build.write(figures(0.2));
  fs::remove(build.folder() + "/figures.csv");
  Outcome outcome = check(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_EQ(count(outcome.out + outcome.error, "Cp follows the load"), 0u);
  EXPECT_NE(outcome.error.find("cannot check " + kCell + " at " + kCorner), std::string::npos) << outcome.error;
  EXPECT_NE(outcome.error.find("figures.csv"), std::string::npos) << outcome.error;
}

TEST(LoadCheck, GarbledFunctionFails) {
  Build build("garbled");
  build.write(figures(0.2));
  writeFileAtomic(build.folder() + "/function.json", "{\"cell\": ");
  Outcome outcome = check(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.error.find("function.json"), std::string::npos) << outcome.error;
}

TEST(LoadCheck, CellWithoutArcsFails) {
  Build build("noarcs");
  build.write(figures(0.2));
  CellFunction empty = nand2();
  empty.arcs.clear();
  writeFileAtomic(build.folder() + "/function.json", toJson(empty).dump(2) + "\n");
  Outcome outcome = check(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.error.find("no arc to check"), std::string::npos) << outcome.error;
}

// CI sample

TEST(LoadCheck, InputOutsideTheSampleIsNotChecked) {
  Build build("sampled");
  CellFunction function = nand2();
  Arc fromB = function.arcs.front();
  fromB.input = "B";
  fromB.states.front().levels = {{"A", 1}};
  function.arcs.push_back(fromB);

  // B holds only its two pin capacitance points, where Cp would follow the load
  std::vector<Figures> all = figures(0.2);
  for (const std::string edge : {"rise", "fall"})
    for (double load : {kLoads[1], kLoads[2]}) {
      Figures figure = *find(all, edge, kSlews[1], load);
      figure.point.input = "B";
      figure.point.state = "A=1";
      figure.cp = 2e-15 + load;
      all.push_back(figure);
    }
  build.write(all, {"ci_sample.toml", {"A"}, {"B"}});
  writeFileAtomic(build.folder() + "/function.json", toJson(function).dump(2) + "\n");
  Outcome outcome = check(build);
  EXPECT_EQ(outcome.status, 0) << outcome.out << outcome.error;
  EXPECT_NE(outcome.out.find("2 series checked, 0 with Cp following the load, 0 cells not checked, 1 inputs outside "
                             "the CI sample"),
            std::string::npos)
      << outcome.out;

  // the same input in full is checked and has no smallest load
  build.write(all, {"", {"A", "B"}, {}});
  writeFileAtomic(build.folder() + "/function.json", toJson(function).dump(2) + "\n");
  outcome = check(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.error.find(" B to Y state A=1"), std::string::npos) << outcome.error;
}

TEST(LoadCheck, MissingSampleRecordFails) {
  Build build("norecord");
  build.write(figures(0.2));
  fs::remove(cellSampleFile(build.folder()));
  Outcome outcome = check(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.error.find("sample.json is missing"), std::string::npos) << outcome.error;
}
