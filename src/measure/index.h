#pragma once

#include <map>
#include <string>
#include <vector>

namespace unceff {

// The committed index of one cell at one corner: a slew axis, and a load axis for each output.
struct CellGrid {
  std::string cell, corner;
  std::vector<double> slews;                         // seconds
  std::map<std::string, std::vector<double>> loads; // farads, by output pin

  const std::vector<double> &loadsOf(const std::string &output) const;
};

// Reads grids/LIBRARY/CORNER/CELL.toml, or the build's copy CORNER/CELL/grid.toml. A file whose own cell or corner
// is not that of its path is an Error naming both.
CellGrid readGrid(const std::string &path);
void writeGrid(const std::string &path, const CellGrid &grid, const std::string &generator);
std::string gridPath(const std::string &gridsFolder, const std::string &library, const std::string &corner,
                     const std::string &cell);

} // namespace unceff
