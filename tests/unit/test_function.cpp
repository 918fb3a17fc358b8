#include "cell/function.h"
#include "common/error.h"

#include <gtest/gtest.h>

using namespace unceff;

namespace {

// Truth table of a function given on the row index (bit k is input k).
std::vector<std::vector<int>> table(size_t inputs, int (*function)(unsigned)) {
  std::vector<std::vector<int>> rows;
  for (unsigned row = 0; row < (1u << inputs); ++row)
    rows.push_back({function(row)});
  return rows;
}

int a22oi(unsigned row) {
  bool a1 = row & 1, a2 = row & 2, b1 = row & 4, b2 = row & 8;
  return !((a1 && a2) || (b1 && b2));
}

} // namespace

TEST(Function, A22oiSideStates) {
  auto arcs = findArcs({"A1", "A2", "B1", "B2"}, {"Y"}, table(4, a22oi));
  ASSERT_EQ(arcs.size(), 4u);
  for (const Arc &arc : arcs) {
    EXPECT_EQ(arc.sense, "negative_unate");
    EXPECT_EQ(arc.states.size(), 3u) << arc.input;
  }
  const Arc &a1 = arcs[0];
  EXPECT_EQ(a1.input, "A1");
  std::vector<std::string> whens;
  for (const SideState &state : a1.states)
    whens.push_back(state.when());
  EXPECT_EQ(whens, (std::vector<std::string>{"A2&!B1&!B2", "A2&B1&!B2", "A2&!B1&B2"}));
  EXPECT_EQ(a1.states[0].sdfCond(), "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0");
  EXPECT_EQ(a1.states[0].label(), "A2=1 B1=0 B2=0");
}

TEST(Function, BinateInputGetsBothSenses) {
  // exclusive or: each input toggles the output in both directions
  auto arcs = findArcs({"A", "B"}, {"X"}, {{0}, {1}, {1}, {0}});
  ASSERT_EQ(arcs.size(), 4u);
  EXPECT_EQ(arcs[0].input, "A");
  EXPECT_EQ(arcs[0].sense, "negative_unate");
  EXPECT_EQ(arcs[0].states[0].levels.at("B"), 1);
  EXPECT_EQ(arcs[1].sense, "positive_unate");
  EXPECT_EQ(arcs[1].states[0].levels.at("B"), 0);
}

TEST(Function, FloatingRowsGiveNoArc) {
  auto arcs = findArcs({"A"}, {"Z"}, {{-1}, {1}});
  EXPECT_TRUE(arcs.empty());
}

TEST(Function, StringOfA22oi) {
  std::vector<int> column;
  for (unsigned row = 0; row < 16; ++row)
    column.push_back(a22oi(row));
  EXPECT_EQ(functionString({"A1", "A2", "B1", "B2"}, column), "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)");
}

TEST(Function, StringOfInverterAndNand) {
  EXPECT_EQ(functionString({"A"}, {1, 0}), "!A");
  EXPECT_EQ(functionString({"A", "B"}, {1, 1, 1, 0}), "!A | !B");
  EXPECT_EQ(functionString({"A", "B"}, {0, 0, 0, 0}), "0");
}

TEST(Function, WrongSizesFail) {
  EXPECT_THROW(findArcs({"A", "B"}, {"Y"}, {{1}, {0}}), Error);
  EXPECT_THROW(functionString({"A"}, {1}), Error);
  EXPECT_THROW(functionString({"A"}, {1, -1}), Error);
}

TEST(Function, JsonRoundTripAndGarbled) {
  CellFunction function;
  function.cell = "cell";
  function.inputs = {"A1", "A2", "B1", "B2"};
  function.outputs = {"Y"};
  function.truth = table(4, a22oi);
  function.function["Y"] = "x";
  function.arcs = findArcs(function.inputs, function.outputs, function.truth);
  CellFunction back = functionFromJson(toJson(function));
  EXPECT_EQ(back.arcs.size(), 4u);
  EXPECT_EQ(back.arcs[2].states[1].when(), function.arcs[2].states[1].when());
  nlohmann::json broken = toJson(function);
  broken.erase("arcs");
  EXPECT_THROW(functionFromJson(broken), Error);
}
