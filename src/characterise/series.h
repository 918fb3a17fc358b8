#pragma once

#include "cell/function.h"

#include <string>
#include <vector>

namespace unceff {

// One simulated series: an arc in one side state, driven by one input edge.
struct Series {
  std::string cell;
  Arc arc; // input, output, sense and type; its states are not used here
  SideState state;
  bool inputRises = true;

  bool outputRises() const { return arc.outputRises(state, inputRises); }
  std::string inputEdge() const { return inputRises ? "rise" : "fall"; }
  std::string outputEdge() const { return outputRises() ? "rise" : "fall"; }
  std::string label() const; // "A1 rise -> Y fall [A2=1 B1=0 B2=0]"
};

// Every series of a cell's arcs from one input (every output, sense, side state and input edge).
std::vector<Series> seriesOf(const CellFunction &function, const std::string &input);

} // namespace unceff
