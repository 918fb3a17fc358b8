#include "common/text.h"
#include "liberty/assemble.h"
#include "measure/arc_tables.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::vector<double> kSlews{10e-12, 1e-9};
const std::vector<double> kLoads{1e-15, 4e-15, 16e-15};
const std::string kCell = "made_nand2";

SideState stateOf(const std::string &pin, int level) {
  SideState state;
  state.levels[pin] = level;
  return state;
}

// A to Y in two side states and B to Y in one. Which state of A has the greater receiver capacitance changes
// with the slew, so a pick that takes one state whole shows.
CellFunction madeUpFunction() {
  CellFunction function;
  function.cell = kCell;
  function.inputs = {"A", "B"};
  function.outputs = {"Y"};
  function.function["Y"] = "!(A&B)";
  function.arcs = {{"A", "Y", "negative_unate", {stateOf("B", 0), stateOf("B", 1)}},
                   {"B", "Y", "negative_unate", {stateOf("A", 1)}}};
  return function;
}

CellGrid madeUpGrid() {
  CellGrid grid;
  grid.cell = kCell;
  grid.corner = "ss_n40C_1v28";
  grid.slews = kSlews;
  grid.loads["Y"] = kLoads;
  return grid;
}

CellView madeUpView() {
  CellView view;
  view.name = kCell;
  view.area = 3.75;
  for (const char *name : {"A", "B"})
    view.ports.push_back({name, "input", "signal"});
  view.ports.push_back({"VGND", "inout", "ground"});
  view.ports.push_back({"VPWR", "inout", "power"});
  view.ports.push_back({"Y", "output", "signal"});
  return view;
}

// Receiver capacitance 1 in fF: state B=0 rises with the slew and B=1 falls with it, so B=1 is greater at the
// first slew and B=0 at the second. Part 2 is part 1 plus 0.5 fF, and a falling input adds 0.25 fF.
double receiverValue(const std::string &state, bool rises, int part, size_t row, size_t column) {
  double value = state == "B=1" ? 1.05 - 0.1 * double(row) + 0.02 * double(column)
                                : 1.0 + 0.1 * double(row) + 0.01 * double(column);
  return (value + (part == 2 ? 0.5 : 0) + (rises ? 0 : 0.25)) * 1e-15;
}

// Liberty's receiver capacitances, between the slew thresholds, kept apart from the 10 % to 90 % ones
double libertyValue(const std::string &state, bool rises, int part, size_t row, size_t column) {
  return receiverValue(state, rises, part, row, column) + 0.3e-15;
}

std::vector<Figures> madeUpFigures() {
  std::vector<Figures> figures;
  for (const Arc &arc : madeUpFunction().arcs)
    for (const SideState &state : arc.states)
      for (bool rises : {true, false})
        for (size_t row = 0; row < kSlews.size(); ++row)
          for (size_t column = 0; column < kLoads.size(); ++column) {
            Figures figure;
            PointRecord &point = figure.point;
            point.cell = kCell;
            point.input = arc.input;
            point.output = arc.output;
            point.state = state.label();
            point.inputEdge = rises ? "rise" : "fall";
            point.outputEdge = rises ? "fall" : "rise";
            point.slew = kSlews[row];
            point.load = kLoads[column];
            point.cl = kLoads[column];
            figure.ok = true;
            figure.delay = 20e-12 + 0.4 * kSlews[row] + 3e3 * kLoads[column];
            figure.transition = 15e-12 + 0.2 * kSlews[row] + 5e3 * kLoads[column];
            figure.cin = 1.5e-15 + 0.01e-15 * double(row);
            figure.cp = 0.8e-15;
            figure.cpFloor = 0.5e-15;
            figure.receiverCapacitance1 = receiverValue(point.state, rises, 1, row, column);
            figure.receiverCapacitance2 = receiverValue(point.state, rises, 2, row, column);
            figure.libertyReceiver1 = libertyValue(point.state, rises, 1, row, column);
            figure.libertyReceiver2 = libertyValue(point.state, rises, 2, row, column);
            figures.push_back(figure);
          }
  return figures;
}

std::vector<std::string> linesOf(const std::string &text) {
  std::vector<std::string> lines = split(text, '\n');
  if (!lines.empty() && lines.back().empty())
    lines.pop_back();
  return lines;
}

size_t rowsOf(const std::string &rows, const std::string &prefix) {
  size_t found = 0;
  for (const std::string &line : linesOf(rows))
    found += line.rfind(prefix, 0) == 0;
  return found;
}

const PinGroup &pinNamed(const CellGroup &cell, const std::string &name) {
  auto found = std::find_if(cell.pins.begin(), cell.pins.end(), [&](const PinGroup &pin) { return pin.name == name; });
  if (found == cell.pins.end())
    throw Error("no pin " + name);
  return *found;
}

} // namespace

// the CSV

TEST(ArcTables, HeaderIsLongForm) {
  EXPECT_EQ(arcTablesHeader(), "cell,input,output,sense,state,input_edge,output_edge,slew,load,cin,cp,cp_floor,"
                               "receiver_capacitance1,receiver_capacitance2,liberty_receiver1,liberty_receiver2");
}

TEST(ArcTables, EverySeriesOnTheIndex) {
  ArcTableRows tables = arcTableRows(madeUpFunction(), madeUpGrid(), madeUpFigures());
  EXPECT_TRUE(tables.leftOut.empty());
  std::vector<std::string> lines = linesOf(tables.rows);
  // three states, two edges, six points each
  ASSERT_EQ(lines.size(), 36u);
  EXPECT_EQ(lines[0], "made_nand2,A,Y,negative_unate,B=0,rise,fall,1e-11,1e-15,1.5e-15,8e-16,5e-16,1e-15,1.5e-15,"
                      "1.3e-15,1.8e-15");
  EXPECT_EQ(lines[5], "made_nand2,A,Y,negative_unate,B=0,rise,fall,1e-09,1.6e-14,1.51e-15,8e-16,5e-16,1.12e-15,"
                      "1.62e-15,1.42e-15,1.92e-15");
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,A,Y,negative_unate,B=1,fall,rise,"), 6u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,B,Y,negative_unate,A=1,rise,fall,"), 6u);
  for (const std::string &line : lines)
    EXPECT_EQ(split(line, ',').size(), split(arcTablesHeader(), ',').size()) << line;
}

TEST(ArcTables, FailedPointLeavesItsSeriesOutWithALine) {
  std::vector<Figures> figures = madeUpFigures();
  auto failed = std::find_if(figures.begin(), figures.end(), [](const Figures &figure) {
    return figure.point.state == "B=1" && figure.point.inputEdge == "fall" && figure.point.slew == 1e-9 &&
           figure.point.load == 4e-15;
  });
  ASSERT_NE(failed, figures.end());
  failed->ok = false;
  failed->reason = "no crossing of a threshold";
  failed->receiverCapacitance1 = failed->receiverCapacitance2 = NAN;

  ArcTableRows tables = arcTableRows(madeUpFunction(), madeUpGrid(), figures);
  EXPECT_EQ(linesOf(tables.rows).size(), 30u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,A,Y,negative_unate,B=1,fall,"), 0u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,A,Y,negative_unate,B=1,rise,"), 6u);
  ASSERT_EQ(tables.leftOut.size(), 1u);
  const std::string &line = tables.leftOut[0];
  for (const char *part : {"made_nand2 A to Y negative_unate state B=1 input fall", "1000 ps", "4 fF",
                           "no crossing of a threshold"})
    EXPECT_NE(line.find(part), std::string::npos) << part << ": " << line;
}

TEST(ArcTables, MissingPointOrSeriesIsLeftOut) {
  std::vector<Figures> figures = madeUpFigures();
  figures.erase(std::remove_if(figures.begin(), figures.end(),
                               [](const Figures &figure) {
                                 return (figure.point.input == "B" && figure.point.inputEdge == "rise") ||
                                        (figure.point.state == "B=0" && figure.point.inputEdge == "fall" &&
                                         figure.point.slew == 10e-12 && figure.point.load == 16e-15);
                               }),
                figures.end());
  ArcTableRows tables = arcTableRows(madeUpFunction(), madeUpGrid(), figures);
  EXPECT_EQ(linesOf(tables.rows).size(), 24u);
  ASSERT_EQ(tables.leftOut.size(), 2u);
  EXPECT_NE(tables.leftOut[0].find("state B=0 input fall"), std::string::npos) << tables.leftOut[0];
  EXPECT_NE(tables.leftOut[0].find("no point at slew 10 ps load 16 fF"), std::string::npos) << tables.leftOut[0];
  EXPECT_NE(tables.leftOut[1].find("B to Y negative_unate state A=1 input rise"), std::string::npos)
      << tables.leftOut[1];
  EXPECT_NE(tables.leftOut[1].find("no points"), std::string::npos) << tables.leftOut[1];
}

TEST(ArcTables, FiguresOffTheIndexAreLeftOut) {
  CellGrid grid = madeUpGrid();
  grid.loads["Y"] = {1e-15, 4e-15, 20e-15};
  ArcTableRows tables = arcTableRows(madeUpFunction(), grid, madeUpFigures());
  EXPECT_TRUE(tables.rows.empty());
  ASSERT_EQ(tables.leftOut.size(), 6u);
  for (const std::string &line : tables.leftOut)
    EXPECT_NE(line.find("committed index"), std::string::npos) << line;

  grid = madeUpGrid();
  grid.loads.clear();
  tables = arcTableRows(madeUpFunction(), grid, madeUpFigures());
  EXPECT_TRUE(tables.rows.empty());
  EXPECT_EQ(tables.leftOut.size(), 6u);
}

// receiver capacitance in the cell group

TEST(ArcReceivers, ConditionalArcsKeepTheirOwnStates) {
  CellGroup cell = assembleCell(madeUpView(), madeUpFunction(), madeUpGrid(), madeUpFigures());
  const PinGroup &y = pinNamed(cell, "Y");
  // A's unconditional arc, its two states, then B's single arc
  ASSERT_EQ(y.timings.size(), 4u);
  const TimingGroup &stateOne = y.timings[2];
  ASSERT_EQ(stateOne.when, "B");
  for (int part : {1, 2})
    for (bool rises : {true, false}) {
      const std::optional<Table2> &table = stateOne.receivers[receiverSlot(part, rises)];
      ASSERT_TRUE(table);
      for (size_t row = 0; row < 2; ++row)
        for (size_t column = 0; column < 3; ++column)
          EXPECT_NEAR(table->at(row, column), libertyValue("B=1", rises, part, row, column), 1e-27);
    }
  for (const auto &table : y.timings[3].receivers)
    EXPECT_TRUE(table);
}

TEST(ArcReceivers, UnconditionalArcIsPointwiseLargestInEitherOrder) {
  for (bool swapped : {false, true}) {
    CellFunction function = madeUpFunction();
    if (swapped)
      std::swap(function.arcs[0].states[0], function.arcs[0].states[1]);
    CellGroup cell = assembleCell(madeUpView(), function, madeUpGrid(), madeUpFigures());
    const TimingGroup &unconditional = pinNamed(cell, "Y").timings[0];
    ASSERT_TRUE(unconditional.when.empty());
    const Table2 &first = *unconditional.receivers[receiverSlot(1, true)];
    // B=1 at the first slew, B=0 at the second
    EXPECT_NEAR(first.at(0, 0), 1.35e-15, 1e-27) << swapped;
    EXPECT_NEAR(first.at(0, 2), 1.39e-15, 1e-27) << swapped;
    EXPECT_NEAR(first.at(1, 0), 1.4e-15, 1e-27) << swapped;
    EXPECT_NEAR(first.at(1, 2), 1.42e-15, 1e-27) << swapped;
    const Table2 &second = *unconditional.receivers[receiverSlot(2, false)];
    EXPECT_NEAR(second.at(0, 1), (1.37 + 0.75) * 1e-15, 1e-27) << swapped;
    EXPECT_NEAR(second.at(1, 1), (1.41 + 0.75) * 1e-15, 1e-27) << swapped;
  }
}

TEST(ArcReceivers, PinTableIsLargestStateAtTheMiddleLoad) {
  for (bool swapped : {false, true}) {
    CellFunction function = madeUpFunction();
    if (swapped)
      std::swap(function.arcs[0].states[0], function.arcs[0].states[1]);
    CellGroup cell = assembleCell(madeUpView(), function, madeUpGrid(), madeUpFigures());
    const PinGroup &a = pinNamed(cell, "A");
    const std::optional<Table1> &rise = a.receivers[receiverSlot(1, true)];
    ASSERT_TRUE(rise);
    EXPECT_EQ(rise->index1, kSlews);
    // the middle load, 4 fF, is the second load of the axis
    ASSERT_EQ(rise->values.size(), 2u);
    EXPECT_NEAR(rise->values[0], 1.37e-15, 1e-24) << swapped;
    EXPECT_NEAR(rise->values[1], 1.41e-15, 1e-24) << swapped;
    const std::optional<Table1> &fall = a.receivers[receiverSlot(2, false)];
    ASSERT_TRUE(fall);
    EXPECT_NEAR(fall->values[0], (1.37 + 0.75) * 1e-15, 1e-24) << swapped;
    EXPECT_NEAR(fall->values[1], (1.41 + 0.75) * 1e-15, 1e-24) << swapped;
    for (const auto &table : pinNamed(cell, "B").receivers)
      EXPECT_TRUE(table);
    for (const auto &table : pinNamed(cell, "Y").receivers)
      EXPECT_FALSE(table);
  }
}

TEST(ArcReceivers, FailedPointLeavesTheCellOut) {
  std::vector<Figures> figures = madeUpFigures();
  figures[7].ok = false;
  figures[7].reason = "no crossing of a threshold";
  std::string message = errorOf([&] { assembleCell(madeUpView(), madeUpFunction(), madeUpGrid(), figures); });
  EXPECT_NE(message.find("no crossing of a threshold"), std::string::npos) << message;
}

TEST(ArcReceivers, SlotsFollowLibertyNames) {
  EXPECT_STREQ(receiverNames[receiverSlot(1, true)], "receiver_capacitance1_rise");
  EXPECT_STREQ(receiverNames[receiverSlot(1, false)], "receiver_capacitance1_fall");
  EXPECT_STREQ(receiverNames[receiverSlot(2, true)], "receiver_capacitance2_rise");
  EXPECT_STREQ(receiverNames[receiverSlot(2, false)], "receiver_capacitance2_fall");
  EXPECT_THROW(receiverSlot(0, true), Error);
  EXPECT_THROW(receiverSlot(3, false), Error);
}

namespace {

// TE_B to Z of a made-up three-state buffer: the enable runs on TE_B falling and the disable on TE_B rising
CellFunction threeStateFunction() {
  CellFunction function;
  function.cell = kCell;
  function.inputs = {"A", "TE_B"};
  function.outputs = {"Y"};
  SideState low = stateOf("A", 0), high = stateOf("A", 1);
  low.driven = 0;
  high.driven = 1;
  function.arcs = {{"TE_B", "Y", "negative_unate", {low, high}, "three_state_enable"},
                   {"TE_B", "Y", "positive_unate", {low, high}, "three_state_disable"}};
  return function;
}

} // namespace

TEST(ArcTables, ThreeStateArcKeepsItsOneEdge) {
  std::vector<Figures> figures;
  for (Figures figure : madeUpFigures())
    if (figure.point.input == "A" && figure.point.state == "B=0")
      for (const char *state : {"A=0", "A=1"}) {
        figure.point.input = "TE_B";
        figure.point.state = state;
        figures.push_back(figure);
      }
  ArcTableRows tables = arcTableRows(threeStateFunction(), madeUpGrid(), figures);
  EXPECT_TRUE(tables.leftOut.empty());
  EXPECT_EQ(linesOf(tables.rows).size(), 24u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,TE_B,Y,negative_unate,A=0,fall,fall,"), 6u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,TE_B,Y,negative_unate,A=1,fall,rise,"), 6u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,TE_B,Y,positive_unate,A=0,rise,rise,"), 6u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,TE_B,Y,positive_unate,A=1,rise,fall,"), 6u);
  EXPECT_EQ(rowsOf(tables.rows, "made_nand2,TE_B,Y,negative_unate,A=0,rise,"), 0u);
}
