#pragma once

#include "extract/cellview.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

struct SupplyPair {
  std::string power, ground;
};

// A copy of a cell's netlist in which every transistor outside the channel-connected stage that drives the
// outputs takes its supply from a quiet net of its own. Only the output stage then draws from the metered
// supplies, so an inner stage that switches while the output moves stays out of Idd - Iss.
struct MeteredNetlist {
  bool split = false;  // false when the cell has one stage and the netlist is used as it is
  std::string path;    // the copy, when split
  std::string subckt;  // CELL__metered, when split
  std::vector<Port> addedPorts; // after the cell's own, in the order of the copy's .subckt line
  // In a cell of more than one output, each output's stage sits on a metered pair of its own (VPWR_SUM and
  // VGND_SUM), so that a series integrates only the stage of the output it measures.
  std::map<std::string, SupplyPair> outputSupplies;
  std::vector<std::string> quietSupplies;
};

// Transistors whose channel reaches an output without crossing a supply net form that output's stage. Stages of
// two outputs that share a transistor are an Error naming the cell.
MeteredNetlist meterOutputStage(const std::string &netlistPath, const std::string &cell,
                                const std::vector<std::string> &outputs, const std::string &power,
                                const std::string &ground, const std::string &targetPath);

} // namespace unceff
