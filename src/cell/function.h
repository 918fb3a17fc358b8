#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace unceff {

// Levels of the side inputs while one input toggles.
struct SideState {
  std::map<std::string, int> levels;
  // the level a three-state output is driven to in this state, -1 on any other arc
  int driven = -1;
  std::string when() const;     // Liberty: "A2&!B1&!B2"
  std::string sdfCond() const;  // "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"
  std::string label() const;    // "A2=1 B1=0 B2=0"
};

struct Arc {
  std::string input, output;
  std::string sense; // positive_unate or negative_unate
  std::vector<SideState> states;
  // Liberty's timing_type: combinational, three_state_enable or three_state_disable
  std::string type = "combinational";

  bool threeState() const { return type != "combinational"; }
  // Output edge for an input edge: a positive-unate arc follows the input.
  bool outputRises(bool inputRises) const { return (sense == "positive_unate") == inputRises; }
  // An enabled output goes to its driven level, and a disabled one leaves it for the other rail.
  bool outputRises(const SideState &state, bool inputRises) const;
  // Both edges, or for a three-state arc the one edge that enables or disables (rising when positive_unate)
  std::vector<bool> inputEdges() const;
};

struct CellFunction {
  std::string cell;
  std::vector<std::string> inputs, outputs;
  // rows in input order, bit k of the row index is inputs[k]; outputs: 0, 1 or -1 (floating or mid-rail)
  std::vector<std::vector<int>> truth;
  std::map<std::string, std::string> function; // output -> Liberty function, where driven for a three-state output
  std::map<std::string, std::string> threeState; // output -> Liberty condition under which it floats
  std::vector<Arc> arcs;
};

// Arcs and side states from a truth table: every side state in which the input toggles the output,
// split by sense where the input is binate. An input that moves an output between a level and floating gets a
// three_state_enable and a three_state_disable arc, with the driven level in each state.
std::vector<Arc> findArcs(const std::vector<std::string> &inputs, const std::vector<std::string> &outputs,
                          const std::vector<std::vector<int>> &truth);
// Sum of prime implicants of the rows where the output is 1, in Liberty syntax.
std::string functionString(const std::vector<std::string> &inputs, const std::vector<int> &column);
// The same over the rows where the output is driven, with the floating rows free; a column that floats in every
// row is an Error.
std::string drivenFunctionString(const std::vector<std::string> &inputs, const std::vector<int> &column);
// The rows where the output floats, as a Liberty condition ("TE_B"); a column that never floats is an Error.
std::string floatingCondition(const std::vector<std::string> &inputs, const std::vector<int> &column);

nlohmann::json toJson(const CellFunction &function);
CellFunction functionFromJson(const nlohmann::json &json);
// CELL/function.json of a build; a garbled file is an Error naming it.
CellFunction readFunction(const std::string &path);

} // namespace unceff
