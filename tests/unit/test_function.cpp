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
  EXPECT_TRUE(findArcs({"A"}, {"Z"}, {{-1}, {-1}}).empty());
  for (const Arc &arc : findArcs({"A"}, {"Z"}, {{-1}, {1}}))
    EXPECT_TRUE(arc.threeState()) << arc.type;
}

namespace {

// ebufn_2: bit 0 is A, bit 1 is TE_B, and Z floats while TE_B is high
const std::vector<std::vector<int>> kEbufn = {{0}, {1}, {-1}, {-1}};

} // namespace

TEST(Function, ThreeStateArcsOfEbufn) {
  auto arcs = findArcs({"A", "TE_B"}, {"Z"}, kEbufn);
  ASSERT_EQ(arcs.size(), 3u);

  EXPECT_EQ(arcs[0].input, "A");
  EXPECT_EQ(arcs[0].type, "combinational");
  EXPECT_EQ(arcs[0].sense, "positive_unate");
  ASSERT_EQ(arcs[0].states.size(), 1u);
  EXPECT_EQ(arcs[0].states[0].label(), "TE_B=0");

  const Arc &enable = arcs[1], &disable = arcs[2];
  EXPECT_EQ(enable.type, "three_state_enable");
  EXPECT_EQ(enable.sense, "negative_unate");
  EXPECT_EQ(disable.type, "three_state_disable");
  EXPECT_EQ(disable.sense, "positive_unate");
  for (const Arc *arc : {&enable, &disable}) {
    EXPECT_EQ(arc->input, "TE_B");
    ASSERT_EQ(arc->states.size(), 2u);
    EXPECT_EQ(arc->states[0].when(), "!A");
    EXPECT_EQ(arc->states[0].driven, 0);
    EXPECT_EQ(arc->states[1].when(), "A");
    EXPECT_EQ(arc->states[1].driven, 1);
  }

  // TE_B falls to enable and rises to disable
  EXPECT_EQ(enable.inputEdges(), std::vector<bool>{false});
  EXPECT_EQ(disable.inputEdges(), std::vector<bool>{true});
  EXPECT_EQ(arcs[0].inputEdges(), (std::vector<bool>{true, false}));

  // an enabled output goes to A, a disabled one leaves A's level for the other rail
  EXPECT_TRUE(enable.outputRises(enable.states[1], false));
  EXPECT_FALSE(enable.outputRises(enable.states[0], false));
  EXPECT_TRUE(disable.outputRises(disable.states[0], true));
  EXPECT_FALSE(disable.outputRises(disable.states[1], true));
}

TEST(Function, ThreeStateWithPositiveEnable) {
  // Z = A while EN is high, as in an ebufp
  auto arcs = findArcs({"A", "EN"}, {"Z"}, {{-1}, {-1}, {0}, {1}});
  ASSERT_EQ(arcs.size(), 3u);
  EXPECT_EQ(arcs[1].type, "three_state_enable");
  EXPECT_EQ(arcs[1].sense, "positive_unate");
  EXPECT_EQ(arcs[2].type, "three_state_disable");
  EXPECT_EQ(arcs[2].sense, "negative_unate");
}

TEST(Function, DrivenFunctionAndThreeStateCondition) {
  std::vector<int> column = {0, 1, -1, -1};
  EXPECT_EQ(drivenFunctionString({"A", "TE_B"}, column), "A");
  EXPECT_EQ(floatingCondition({"A", "TE_B"}, column), "TE_B");
  EXPECT_EQ(floatingCondition({"A", "EN"}, {-1, -1, 0, 1}), "!EN");

  // a driven output has no condition, and one that always floats has no function
  EXPECT_THROW(floatingCondition({"A", "TE_B"}, {0, 1, 0, 1}), Error);
  EXPECT_THROW(drivenFunctionString({"A", "TE_B"}, {-1, -1, -1, -1}), Error);
  EXPECT_THROW(drivenFunctionString({"A", "TE_B"}, {0, 1, -1}), Error);
  EXPECT_THROW(functionString({"A", "TE_B"}, column), Error);
}

TEST(Function, ThreeStateJsonRoundTripAndGarbled) {
  CellFunction function;
  function.cell = "sky130_fd_sc_hd__ebufn_2";
  function.inputs = {"A", "TE_B"};
  function.outputs = {"Z"};
  function.truth = kEbufn;
  function.function["Z"] = "A";
  function.threeState["Z"] = "TE_B";
  function.arcs = findArcs(function.inputs, function.outputs, function.truth);
  CellFunction back = functionFromJson(toJson(function));
  EXPECT_EQ(back.threeState.at("Z"), "TE_B");
  ASSERT_EQ(back.arcs.size(), 3u);
  EXPECT_EQ(back.arcs[2].type, "three_state_disable");
  EXPECT_EQ(back.arcs[2].states[1].driven, 1);
  EXPECT_EQ(back.arcs[0].states[0].driven, -1);

  nlohmann::json unknown = toJson(function);
  unknown["arcs"][1]["type"] = "three_state";
  EXPECT_THROW(functionFromJson(unknown), Error);
  nlohmann::json shortened = toJson(function);
  shortened["arcs"][1]["driven"] = {0};
  EXPECT_THROW(functionFromJson(shortened), Error);
  nlohmann::json missing = toJson(function);
  missing["arcs"][2].erase("driven");
  EXPECT_THROW(functionFromJson(missing), Error);
  nlohmann::json level = toJson(function);
  level["arcs"][2]["driven"] = {0, 2};
  EXPECT_THROW(functionFromJson(level), Error);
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
