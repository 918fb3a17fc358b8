#include "characterise/series.h"

namespace unceff {

std::string Series::label() const {
  return arc.input + " " + inputEdge() + " -> " + arc.output + " " + outputEdge() + " [" + state.label() + "]";
}

std::vector<Series> seriesOf(const CellFunction &function, const std::string &input) {
  std::vector<Series> found;
  for (const Arc &arc : function.arcs) {
    if (arc.input != input)
      continue;
    for (const SideState &state : arc.states)
      for (bool rises : arc.inputEdges()) {
        Series series{function.cell, arc, state, rises};
        series.arc.states.clear();
        found.push_back(series);
      }
  }
  return found;
}

} // namespace unceff
