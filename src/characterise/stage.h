#pragma once

#include <string>
#include <vector>

namespace unceff {

// A copy of a cell's netlist in which every transistor outside the channel-connected stage that drives the
// outputs takes its supply from a quiet net of its own. Only the output stage then draws from the metered
// supplies, so an inner stage that switches while the output moves stays out of Idd - Iss.
struct MeteredNetlist {
  bool split = false;  // false when the cell has one stage and the netlist is used as it is
  std::string path;    // the copy, when split
  std::string subckt;  // CELL__metered, when split
  std::vector<std::string> quietPower, quietGround; // added ports, appended after the cell's own
};

// Transistors whose channel reaches an output without crossing a supply net form the output stage.
MeteredNetlist meterOutputStage(const std::string &netlistPath, const std::string &cell,
                                const std::vector<std::string> &outputs, const std::string &power,
                                const std::string &ground, const std::string &targetPath);

} // namespace unceff
