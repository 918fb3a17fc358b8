#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace unceff {

struct Port {
  std::string name;
  std::string direction; // input, output, inout
  std::string use;       // signal, power, ground
};

// What extraction tells of one cell: its ports in subcircuit order, area and the output-to-rail capacitances.
struct CellView {
  std::string name;
  std::vector<Port> ports; // in the order of the .subckt line
  double area = 0;         // um2, from the layout's boundary
  std::string netlist;     // path of CELL.spice
  // extracted capacitance from each output net to each rail net (farads), keyed "Y:VPWR"
  std::map<std::string, double> railCapacitance;
  std::string substrate; // the substrate node of the extraction, when it is a port (VNB) or empty
  // Pin capacitance that OpenSTA adds to the net of a three-state output (farads, by output). It is measured, not
  // extracted, so the flow fills it from the cell's build folder and it is never written to CELL.json.
  std::map<std::string, double> ownCapacitance;

  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
  const Port &port(const std::string &name) const;
  double ownCapacitanceOf(const std::string &output) const; // 0 for an output that is not three-state
};

nlohmann::json toJson(const CellView &cell);
CellView cellViewFromJson(const nlohmann::json &json);
CellView readCellView(const std::string &jsonPath);

} // namespace unceff
