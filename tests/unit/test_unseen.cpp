#include "check/unseen.h"
#include "characterise/sample.h"
#include "check_fixture.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "liberty/leave_out.h"
#include "measure/unseen.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <sstream>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string kCorner = "ss_n40C_1v28";
const SeriesKey kSeries = {kCell, "A1", "Y", kState, "rise"};

// The committed nand2_1 index at ss_n40C_1v28, refined, so its intervals are uneven
const std::vector<double> kSlews = {10e-12,        28.17269114e-12, 79.3700526e-12,  151.4884252e-12,
                                    223.6067977e-12, 426.7836613e-12, 629.9605249e-12, 1202.364427e-12,
                                    1774.76833e-12,  2581.076247e-12, 3387.384165e-12, 5000e-12};
const std::vector<double> kLoads = {0.5e-15,         1.146284559e-15, 2.627936579e-15, 4.32633141e-15,
                                    6.024726242e-15, 9.918413782e-15, 13.81210132e-15, 22.73864913e-15,
                                    31.66519693e-15, 52.12992476e-15, 72.59465258e-15};

// Distance of value from the nearest index value or interval midpoint, as a share of its interval
double lineDistance(const std::vector<double> &axis, double value) {
  for (size_t k = 0; k + 1 < axis.size(); ++k)
    if (value >= axis[k] && value <= axis[k + 1]) {
      double position = (value - axis[k]) / (axis[k + 1] - axis[k]);
      return std::min({position, std::fabs(position - 0.5), 1 - position});
    }
  return -1;
}

UnseenRow row(double cinDirect, double cinTable, double cpDirect, double cpTable, double floor) {
  UnseenRow result;
  result.at.series = kSeries;
  result.at.sense = "negative_unate";
  result.at.outputEdge = "fall";
  result.at.slew = 50e-12;
  result.at.load = 3e-15;
  result.direct.ran = true;
  result.direct.cl = 3e-15;
  result.direct.cin = cinDirect;
  result.direct.cp = cpDirect;
  result.cinTable = cinTable;
  result.cpTable = cpTable;
  result.cpFloor = floor;
  judge(result);
  return result;
}

// Figures that bilinear interpolation reproduces exactly, every corner of every grid cell different
double delayAt(double slew, double load) { return 20e-12 + 0.4 * slew + 3e3 * load + 1e14 * slew * load; }
double cinAt(double slew, double load) { return 1.5e-15 + 2e-7 * slew + 0.01 * load + 2e7 * slew * load; }
double cpAt(double slew, double load) { return 2e-15 + 1e-7 * slew + 0.02 * load; }

const std::vector<double> kSmallSlews = {10e-12, 100e-12, 1e-9};
const std::vector<double> kSmallLoads = {1e-15, 4e-15, 16e-15};

std::vector<Figures> seriesFigures(const std::string &input, const std::string &state, const std::string &edge) {
  std::vector<Figures> figures;
  for (double slew : kSmallSlews)
    for (double load : kSmallLoads) {
      Figures figure;
      PointRecord &point = figure.point;
      point.cell = kCell;
      point.input = input;
      point.output = "Y";
      point.state = state;
      point.inputEdge = edge;
      point.outputEdge = edge == "rise" ? "fall" : "rise";
      point.slew = slew;
      point.load = load;
      point.cl = load;
      figure.delay = delayAt(slew, load);
      figure.transition = 2 * delayAt(slew, load);
      figure.cin = cinAt(slew, load);
      figure.cp = cpAt(slew, load);
      figure.cpFloor = 0.1e-15;
      figure.ok = true;
      figures.push_back(figure);
    }
  return figures;
}

// a22oi_1 with two arcs into Y: A1 with A2=1 B1=0 B2=0, and A2 in two side states
CellFunction twoArcs() {
  CellFunction function;
  function.cell = kCell;
  function.inputs = {"A1", "A2"};
  function.outputs = {"Y"};
  function.function["Y"] = "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)";
  function.arcs = {Arc{"A1", "Y", "negative_unate", {SideState{{{"A2", 1}, {"B1", 0}, {"B2", 0}}}}},
                   Arc{"A2", "Y", "negative_unate",
                       {SideState{{{"A1", 1}, {"B1", 0}, {"B2", 0}}}, SideState{{{"A1", 1}, {"B1", 1}, {"B2", 0}}}}}};
  return function;
}

CellGrid smallGrid() {
  CellGrid grid;
  grid.cell = kCell;
  grid.corner = kCorner;
  grid.slews = kSmallSlews;
  grid.loads["Y"] = kSmallLoads;
  return grid;
}

std::vector<Figures> cellFigures(const CellFunction &function) {
  std::vector<Figures> figures;
  for (const Arc &arc : function.arcs)
    for (const SideState &state : arc.states)
      for (const char *edge : {"rise", "fall"}) {
        auto series = seriesFigures(arc.input, state.label(), edge);
        figures.insert(figures.end(), series.begin(), series.end());
      }
  return figures;
}

// Direct runs that agree with the tables, except that Cin of the points of one arc is scaled
std::vector<DirectRun> directRuns(const std::vector<UnseenPoint> &planned, const std::string &scaledInput = "",
                                  double scale = 1) {
  std::vector<DirectRun> runs;
  for (const UnseenPoint &point : planned) {
    DirectRun run;
    run.ran = true;
    run.cl = point.load;
    run.cin = cinAt(point.slew, point.load) * (point.series.input == scaledInput ? scale : 1);
    run.cp = cpAt(point.slew, point.load);
    runs.push_back(run);
  }
  return runs;
}

UnseenSettings settings(int points = 10, double clearance = 0.1) {
  UnseenSettings result;
  result.points = points;
  result.clearance = clearance;
  return result;
}

} // namespace

// the seeded draw

TEST(UnseenDraw, SameSeedSamePoints) {
  auto first = drawUnseen(20261219, kCorner, kSeries, kSlews, kLoads, settings());
  auto second = drawUnseen(20261219, kCorner, kSeries, kSlews, kLoads, settings());
  EXPECT_EQ(first.size(), 10u);
  EXPECT_EQ(first, second);
}

TEST(UnseenDraw, OtherSeedOtherPoints) {
  auto first = drawUnseen(20261219, kCorner, kSeries, kSlews, kLoads, settings());
  auto second = drawUnseen(20261220, kCorner, kSeries, kSlews, kLoads, settings());
  for (const auto &point : first)
    EXPECT_EQ(std::count(second.begin(), second.end(), point), 0);
}

TEST(UnseenDraw, OtherSeriesOrCornerOtherPoints) {
  SeriesKey falling = kSeries;
  falling.inputEdge = "fall";
  auto base = drawUnseen(7, kCorner, kSeries, kSlews, kLoads, settings());
  EXPECT_NE(base, drawUnseen(7, kCorner, falling, kSlews, kLoads, settings()));
  EXPECT_NE(base, drawUnseen(7, "tt_025C_1v80", kSeries, kSlews, kLoads, settings()));
}

TEST(UnseenDraw, OrderOfCallsMovesNoPoint) {
  SeriesKey other = kSeries;
  other.state = "A2=1 B1=1 B2=0";
  auto first = drawUnseen(7, kCorner, kSeries, kSlews, kLoads, settings());
  auto second = drawUnseen(7, kCorner, other, kSlews, kLoads, settings());
  EXPECT_EQ(drawUnseen(7, kCorner, other, kSlews, kLoads, settings()), second);
  EXPECT_EQ(drawUnseen(7, kCorner, kSeries, kSlews, kLoads, settings()), first);
}

TEST(UnseenDraw, NeverOnAnIndexOrCentreLineAndInsideTheAxes) {
  for (uint64_t seed = 1; seed <= 300; ++seed)
    for (const auto &[slew, load] : drawUnseen(seed, kCorner, kSeries, kSlews, kLoads, settings())) {
      EXPECT_GT(slew, kSlews.front());
      EXPECT_LT(slew, kSlews.back());
      EXPECT_GT(load, kLoads.front());
      EXPECT_LT(load, kLoads.back());
      EXPECT_GT(lineDistance(kSlews, slew), 0.1) << "seed " << seed << " slew " << slew;
      EXPECT_GT(lineDistance(kLoads, load), 0.1) << "seed " << seed << " load " << load;
    }
}

TEST(UnseenDraw, ClearanceIsHeld) {
  for (const auto &[slew, load] : drawUnseen(11, kCorner, kSeries, kSlews, kLoads, settings(200, 0.2))) {
    EXPECT_GT(lineDistance(kSlews, slew), 0.2);
    EXPECT_GT(lineDistance(kLoads, load), 0.2);
  }
}

TEST(UnseenDraw, ShortAxisOrBadSettingsFail) {
  EXPECT_NE(errorOf([&] { drawUnseen(7, kCorner, kSeries, {10e-12}, kLoads, settings()); }).find("slew axis"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { drawUnseen(7, kCorner, kSeries, kSlews, {2e-15, 1e-15}, settings()); }).find("load axis"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { drawUnseen(7, kCorner, kSeries, kSlews, kLoads, settings(10, 0.25)); }), "");
  EXPECT_NE(errorOf([&] { drawUnseen(7, kCorner, kSeries, kSlews, kLoads, settings(0)); }), "");
}

TEST(UnseenDraw, EverySeriesOfTheCellGetsItsPoints) {
  auto planned = unseenPoints(twoArcs(), smallGrid(), 7, settings(4));
  // three side states, two edges, four points each
  ASSERT_EQ(planned.size(), 24u);
  EXPECT_EQ(planned.front().series.input, "A1");
  EXPECT_EQ(planned.back().series.input, "A2");
  EXPECT_EQ(planned.back().series.inputEdge, "fall");
  EXPECT_EQ(planned.front().outputEdge, "fall");
  EXPECT_EQ(planned.front().sense, "negative_unate");
  EXPECT_EQ(unseenPoints(twoArcs(), smallGrid(), 7, settings(4)).back().slew, planned.back().slew);
}

// the gate

TEST(UnseenGate, CinJustInsideFivePercentPassesAndJustPastFails) {
  EXPECT_TRUE(row(1e-15, 1.0499e-15, 2e-15, 2e-15, 0.1e-15).pass);
  EXPECT_TRUE(row(1e-15, 0.9501e-15, 2e-15, 2e-15, 0.1e-15).pass);
  UnseenRow over = row(1e-15, 1.0501e-15, 2e-15, 2e-15, 0.1e-15);
  EXPECT_FALSE(over.pass);
  EXPECT_NE(over.reason.find("Cin error"), std::string::npos) << over.reason;
  EXPECT_FALSE(row(1e-15, 0.9499e-15, 2e-15, 2e-15, 0.1e-15).pass);
  EXPECT_NEAR(over.cinError, 0.0501, 1e-9);
}

TEST(UnseenGate, CpJustInsideFivePercentPassesAndJustPastFails) {
  // floor 0.01 fF, below 5 % of 2 fF
  EXPECT_TRUE(row(1e-15, 1e-15, 2e-15, 2.0999e-15, 0.01e-15).pass);
  EXPECT_TRUE(row(1e-15, 1e-15, 2e-15, 1.9001e-15, 0.01e-15).pass);
  UnseenRow over = row(1e-15, 1e-15, 2e-15, 2.1001e-15, 0.01e-15);
  EXPECT_FALSE(over.pass);
  EXPECT_NE(over.reason.find("Cp error"), std::string::npos) << over.reason;
  EXPECT_FALSE(row(1e-15, 1e-15, 2e-15, 1.8999e-15, 0.01e-15).pass);
  EXPECT_NEAR(over.cpBound, 0.1e-15, 1e-27);
}

TEST(UnseenGate, FloorTakesOverWhenLarger) {
  // 5 % of 2 fF is 0.1 fF, the floor 0.5 fF
  UnseenRow inside = row(1e-15, 1e-15, 2e-15, 2.4999e-15, 0.5e-15);
  EXPECT_TRUE(inside.pass);
  EXPECT_NEAR(inside.cpBound, 0.5e-15, 1e-27);
  EXPECT_FALSE(row(1e-15, 1e-15, 2e-15, 2.5001e-15, 0.5e-15).pass);
  EXPECT_TRUE(row(1e-15, 1e-15, 2e-15, 1.5001e-15, 0.5e-15).pass);
  EXPECT_FALSE(row(1e-15, 1e-15, 2e-15, 1.4999e-15, 0.5e-15).pass);
}

TEST(UnseenGate, FailedRunNegativeCpAndMissingFloorMiss) {
  UnseenRow failed = row(1e-15, 1e-15, 2e-15, 2e-15, 0.1e-15);
  failed.direct.ran = false;
  failed.direct.reason = "direct run failed: no crossing of a threshold";
  judge(failed);
  EXPECT_FALSE(failed.pass);
  EXPECT_EQ(failed.reason, failed.direct.reason);
  EXPECT_TRUE(std::isinf(cinExcess(failed)));

  // table and direct agree, but the direct Cp lies below minus the floor
  EXPECT_FALSE(row(1e-15, 1e-15, -0.3e-15, -0.3e-15, 0.2e-15).pass);
  EXPECT_FALSE(row(1e-15, 1e-15, 2e-15, 2e-15, std::nan("")).pass);
  EXPECT_FALSE(row(0, 0, 2e-15, 2e-15, 0.1e-15).pass);
}

TEST(UnseenGate, WorstIsPickedInBothOrders) {
  UnseenRow small = row(1e-15, 1.03e-15, 2e-15, 2.05e-15, 0.1e-15); // Cin 3 %, Cp 0.5 of its bound
  UnseenRow large = row(1e-15, 0.96e-15, 1e-15, 1.045e-15, 0.06e-15); // Cin -4 %, Cp 0.75 of its bound
  std::vector<UnseenRow> rows = {small, large};
  EXPECT_EQ(worstCinRow(rows), 1u);
  EXPECT_EQ(worstCpRow(rows), 1u);
  std::reverse(rows.begin(), rows.end());
  EXPECT_EQ(worstCinRow(rows), 0u);
  EXPECT_EQ(worstCpRow(rows), 0u);

  // the larger Cp error in farads can be the smaller share of its bound
  UnseenRow wide = row(1e-15, 1e-15, 2e-15, 2.08e-15, 0.5e-15); // 0.08 fF of 0.5 fF
  rows = {wide, large};
  EXPECT_EQ(worstCpRow(rows), 1u);
  rows = {large, wide};
  EXPECT_EQ(worstCpRow(rows), 0u);
  EXPECT_NE(errorOf([] { worstCinRow({}); }), "");
}

TEST(UnseenGate, ArcVerdictsKeepTheWorstOfEachArc) {
  CellFunction function = twoArcs();
  auto planned = unseenPoints(function, smallGrid(), 7, settings(4));
  auto rows = judgeCell(planned, directRuns(planned, "A2", 1.08), cellFigures(function));
  auto arcs = arcVerdicts(rows);
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].input, "A1");
  EXPECT_EQ(arcs[0].misses, 0u);
  EXPECT_EQ(arcs[0].points, 8u);
  EXPECT_EQ(arcs[1].input, "A2");
  EXPECT_EQ(arcs[1].misses, 16u);
  EXPECT_NEAR(arcs[1].worstCin.cinError, 1 / 1.08 - 1, 1e-9);
}

// tables at the unseen points

TEST(UnseenTables, BilinearFiguresAreMetExactly) {
  CellFunction function = twoArcs();
  auto planned = unseenPoints(function, smallGrid(), 7, settings(5));
  auto rows = judgeCell(planned, directRuns(planned), cellFigures(function));
  ASSERT_EQ(rows.size(), planned.size());
  for (const UnseenRow &each : rows) {
    EXPECT_TRUE(each.pass) << describeRow(each);
    EXPECT_NEAR(each.cinTable, cinAt(each.at.slew, each.at.load), 1e-9 * each.cinTable);
    EXPECT_NEAR(each.cpTable, cpAt(each.at.slew, each.at.load), 1e-9 * each.cpTable);
    double slope = 3e3 + 1e14 * each.at.slew;
    EXPECT_NEAR(each.cpFloor, 2e-12 / slope, 1e-9 * each.cpFloor);
  }
}

TEST(UnseenTables, SeriesWithoutFiguresOrWithAFailedPointFails) {
  CellFunction function = twoArcs();
  auto planned = unseenPoints(function, smallGrid(), 7, settings(2));
  std::vector<Figures> figures = cellFigures(function);
  std::vector<Figures> without(figures.begin() + 9, figures.end());
  EXPECT_NE(errorOf([&] { judgeCell(planned, directRuns(planned), without); }).find("no figures"), std::string::npos);
  figures[4].ok = false;
  figures[4].reason = "no crossing";
  EXPECT_NE(errorOf([&] { judgeCell(planned, directRuns(planned), figures); }).find("failed"), std::string::npos);
  EXPECT_NE(errorOf([&] { judgeCell(planned, {}, cellFigures(function)); }), "");
}

// unseen.csv

class UnseenFile : public ScratchBuild {
protected:
  void SetUp() override {
    ScratchBuild::SetUp();
    function = twoArcs();
    figures = cellFigures(function);
    planned = unseenPoints(function, smallGrid(), 7, settings(3));
    path = (folder / "unseen.csv").string();
  }

  void writeRows(const std::vector<DirectRun> &runs) { writeUnseen(path, judgeCell(planned, runs, figures)); }

  CellFunction function;
  std::vector<Figures> figures;
  std::vector<UnseenPoint> planned;
  std::string path;
};

TEST_F(UnseenFile, RoundTripVerifies) {
  writeRows(directRuns(planned, "A1", 1.2));
  auto rows = verifiedUnseen(path, planned, figures);
  ASSERT_EQ(rows.size(), planned.size());
  EXPECT_FALSE(rows.front().pass);
  EXPECT_TRUE(rows.back().pass);
}

TEST_F(UnseenFile, FailedRunRoundTrips) {
  auto runs = directRuns(planned);
  runs[2].ran = false;
  runs[2].cin = runs[2].cp = std::nan("");
  runs[2].reason = "direct run failed: output ends at 12 % of its swing, then again";
  writeRows(runs);
  auto rows = verifiedUnseen(path, planned, figures);
  EXPECT_FALSE(rows[2].pass);
  EXPECT_FALSE(rows[2].direct.ran);
  EXPECT_NE(rows[2].reason.find("output ends at 12 %"), std::string::npos) << rows[2].reason;
}

TEST_F(UnseenFile, MissingCutOrGarbledFileFails) {
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, planned, figures); }).find(path), std::string::npos);

  writeRows(directRuns(planned));
  std::string text = readFile(path);
  writeFileAtomic(path, text.substr(0, text.size() - 1));
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, planned, figures); }).find("cut"), std::string::npos);

  std::vector<std::string> lines = split(text, '\n');
  std::string shorter;
  for (size_t k = 0; k + 2 < lines.size(); ++k)
    shorter += lines[k] + "\n";
  writeFileAtomic(path, shorter);
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, planned, figures); }).find("rows for"), std::string::npos);

  std::string garbled = text;
  garbled.replace(garbled.find(",pass,"), 6, ",good,");
  writeFileAtomic(path, garbled);
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, planned, figures); }).find("verdict"), std::string::npos);

  writeFileAtomic(path, "cell,input\n");
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, planned, figures); }).find("header"), std::string::npos);
}

TEST_F(UnseenFile, StaleFileFails) {
  writeRows(directRuns(planned));
  for (Figures &figure : figures)
    figure.cin *= 1.01;
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, planned, figures); }).find("stale"), std::string::npos);
}

TEST_F(UnseenFile, OtherSeedFails) {
  writeRows(directRuns(planned));
  auto other = unseenPoints(function, smallGrid(), 8, settings(3));
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, other, figures); }).find("seeded draw"), std::string::npos);
}

TEST_F(UnseenFile, VerdictThatItsValuesDenyFails) {
  writeRows(directRuns(planned, "A1", 1.2));
  std::string text = readFile(path);
  size_t miss = text.find(",miss,");
  ASSERT_NE(miss, std::string::npos);
  text.replace(miss, 6, ",pass,");
  writeFileAtomic(path, text);
  EXPECT_NE(errorOf([&] { verifiedUnseen(path, planned, figures); }).find("marked pass"), std::string::npos);
}

// the own check

class UnseenCheck : public UnseenFile {
protected:
  void SetUp() override {
    UnseenFile::SetUp();
    run.corners = {kCorner};
    run.config.seed = 7;
    run.config.unseen = settings(3);
    std::string cell = cellFolder(kCorner);
    writeFileAtomic(cell + "/function.json", toJson(function).dump(2) + "\n");
    CellSample record;
    record.full = function.inputs;
    writeFileAtomic(cellSampleFile(cell), toJson(record).dump(2) + "\n");
    writeGrid(cell + "/grid.toml", smallGrid(), "the unseen test");
    writeFigures(cell + "/figures.csv", figures);
    path = cell + "/unseen.csv";
    // a project root of the test's own, for its signoff/pending
    run.config.root = folder.string() + "/project";
    writePending("");
  }

  void writePending(const std::string &rows) {
    writeFileAtomic(run.config.root + "/signoff/pending", "# Open items.\n" + rows);
  }

  int check(std::string &out, std::string &error) {
    std::ostringstream outStream, errorStream;
    int status = checkUnseen(run, false, outStream, errorStream);
    out = outStream.str();
    error = errorStream.str();
    return status;
  }
};

TEST_F(UnseenCheck, PassesWhenEveryPointPasses) {
  writeRows(directRuns(planned));
  std::string out, error;
  EXPECT_EQ(check(out, error), 0) << out << error;
  EXPECT_NE(out.find("18 points checked, 0 missed, 0 missed arcs not listed, 0 listed arcs that passed, 0 cells not checked"), std::string::npos) << out;
}

TEST_F(UnseenCheck, OneMissFailsNamingTheArc) {
  auto runs = directRuns(planned);
  runs[10].cp += 1e-15;
  writeRows(runs);
  std::string out, error;
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(out.find("MISS " + kCorner + " " + kCell + " A2 -> Y negative_unate: 1 of 12"), std::string::npos) << out;
}

TEST_F(UnseenCheck, MissingOrGarbledFileFails) {
  std::string out, error;
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(error.find("unseen.csv"), std::string::npos) << error;

  writeRows(directRuns(planned));
  std::string text = readFile(path);
  text.replace(text.find(",1,"), 3, ",yes,");
  writeFileAtomic(path, text);
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(error.find("neither 0 nor 1"), std::string::npos) << error;
}

// leaving out an arc that missed

TEST(UnseenLeaveOut, ExactlyTheArcThatMissedIsLeftOut) {
  CellFunction function = twoArcs();
  CellView view = a22oi();
  std::vector<Figures> figures = cellFigures(function);
  CellGroup cell = assembleCell(view, function, smallGrid(), figures);
  auto planned = unseenPoints(function, smallGrid(), 7, settings(3));

  CellGroup kept = cell;
  EXPECT_TRUE(leaveOutMissedArcs(kept, judgeCell(planned, directRuns(planned), figures)).empty());

  auto lines = leaveOutMissedArcs(cell, judgeCell(planned, directRuns(planned, "A2", 0.9), figures));
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_NE(lines[0].find(kCell + " A2 -> Y negative_unate: 12 of 12 unseen points missed, worst Cin error 11.1"),
            std::string::npos)
      << lines[0];

  const PinGroup &before = kept.pins.back(), &after = cell.pins.back();
  ASSERT_EQ(after.name, "Y");
  // A1 has one state and so one group, and A2 had its unconditional group and one for each of its two states
  EXPECT_EQ(before.timings.size(), 4u);
  ASSERT_EQ(after.timings.size(), 1u);
  EXPECT_EQ(after.timings[0].relatedPin, "A1");
  for (size_t k = 0; k + 1 < cell.pins.size(); ++k)
    EXPECT_EQ(cell.pins[k].riseCapacitance, kept.pins[k].riseCapacitance) << cell.pins[k].name;
}

TEST(UnseenLeaveOut, MissOfAnArcTheCellLacksFails) {
  CellFunction function = twoArcs();
  std::vector<Figures> figures = cellFigures(function);
  CellGroup cell = assembleCell(a22oi(), function, smallGrid(), figures);
  auto planned = unseenPoints(function, smallGrid(), 7, settings(3));
  auto rows = judgeCell(planned, directRuns(planned, "A1", 2), figures);
  for (UnseenRow &each : rows)
    each.at.sense = "positive_unate";
  EXPECT_NE(errorOf([&] { leaveOutMissedArcs(cell, rows); }).find("no timing group"), std::string::npos);
}

TEST(UnseenDraw, ThreeStateArcDrawsOnlyItsEdge) {
  CellFunction function;
  function.cell = kCell;
  function.inputs = {"A1", "TE_B"};
  function.outputs = {"Y"};
  SideState low{{{"A1", 0}}}, high{{{"A1", 1}}};
  low.driven = 0;
  high.driven = 1;
  function.arcs = {Arc{"TE_B", "Y", "negative_unate", {low, high}, "three_state_enable"},
                   Arc{"TE_B", "Y", "positive_unate", {low, high}, "three_state_disable"}};
  std::vector<UnseenPoint> planned = unseenPoints(function, smallGrid(), 7, settings(2));
  ASSERT_EQ(planned.size(), 8u);
  for (const UnseenPoint &point : planned) {
    bool enable = point.sense == "negative_unate";
    EXPECT_EQ(point.series.inputEdge, enable ? "fall" : "rise");
    bool drivenHigh = point.series.state == "A1=1";
    EXPECT_EQ(point.outputEdge, (enable == drivenHigh) ? "rise" : "fall") << point.series.state;
  }
}

namespace {
const std::string kA2Row = "own:unseen:" + kCell + "/A2/Y/negative_unate/" + kCorner;
} // namespace

TEST_F(UnseenCheck, ListedMissPassesAndNamesItsRow) {
  auto runs = directRuns(planned);
  runs[10].cp += 1e-15;
  writeRows(runs);
  writePending(kA2Row + "  Cp off by 1 fF in the test\n");
  std::string out, error;
  EXPECT_EQ(check(out, error), 0) << out << error;
  EXPECT_NE(out.find("LISTED " + kCorner + " " + kCell + " A2 -> Y negative_unate: 1 of 12"), std::string::npos) << out;
  EXPECT_NE(out.find("1 missed, 0 missed arcs not listed, 0 listed arcs that passed"), std::string::npos) << out;
}

TEST_F(UnseenCheck, ListedArcThatPassesFails) {
  writeRows(directRuns(planned));
  writePending(kA2Row + "  left from an earlier run\n");
  std::string out, error;
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(out.find("STALE " + kA2Row), std::string::npos) << out;
}

TEST_F(UnseenCheck, RowOfAnotherArcDoesNotListTheMiss) {
  auto runs = directRuns(planned);
  runs[10].cp += 1e-15;
  writeRows(runs);
  writePending("own:unseen:" + kCell + "/A1/Y/negative_unate/" + kCorner + "  the other arc\n");
  std::string out, error;
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(out.find("it is not listed as " + kA2Row), std::string::npos) << out;
  EXPECT_NE(out.find("STALE own:unseen:" + kCell + "/A1/Y/negative_unate/"), std::string::npos) << out;
}

TEST_F(UnseenCheck, MissingOrGarbledPendingFails) {
  writeRows(directRuns(planned));
  std::filesystem::remove(run.config.root + "/signoff/pending");
  std::string out, error;
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(error.find("signoff/pending"), std::string::npos) << error;

  writePending(kA2Row + "\n");
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(error.find("gives no reason"), std::string::npos) << error;

  writePending(kA2Row + "  once\n" + kA2Row + "  twice\n");
  EXPECT_EQ(check(out, error), 1);
  EXPECT_NE(error.find("stands twice"), std::string::npos) << error;
}
