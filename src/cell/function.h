#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace unceff {

// Levels of the side inputs while one input toggles.
struct SideState {
  std::map<std::string, int> levels;
  std::string when() const;     // Liberty: "A2&!B1&!B2"
  std::string sdfCond() const;  // "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"
  std::string label() const;    // "A2=1 B1=0 B2=0"
};

struct Arc {
  std::string input, output;
  std::string sense; // positive_unate or negative_unate
  std::vector<SideState> states;
  std::string type = "combinational"; // Liberty timing_type
  // Output edge for an input edge: a positive-unate arc follows the input.
  bool outputRises(bool inputRises) const { return (sense == "positive_unate") == inputRises; }
};

struct CellFunction {
  std::string cell;
  std::vector<std::string> inputs, outputs;
  // rows in input order, bit k of the row index is inputs[k]; outputs: 0, 1 or -1 (floating or mid-rail)
  std::vector<std::vector<int>> truth;
  std::map<std::string, std::string> function; // output -> Liberty function
  std::vector<Arc> arcs;
};

// Arcs and side states from a truth table: every side state in which the input toggles the output,
// split by sense where the input is binate.
std::vector<Arc> findArcs(const std::vector<std::string> &inputs, const std::vector<std::string> &outputs,
                          const std::vector<std::vector<int>> &truth);
// Sum of prime implicants of the rows where the output is 1, in Liberty syntax.
std::string functionString(const std::vector<std::string> &inputs, const std::vector<int> &column);

nlohmann::json toJson(const CellFunction &function);
CellFunction functionFromJson(const nlohmann::json &json);

} // namespace unceff
