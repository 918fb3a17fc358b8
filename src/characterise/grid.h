#pragma once

#include "common/config.h"
#include "extract/cellview.h"
#include "liberty/header.h"
#include "measure/index.h"

#include <string>
#include <vector>

namespace unceff {

// The base slew axis of a corner: geometric from the configured first slew to the corner's
// default_max_transition, which is its last point exactly.
std::vector<double> baseSlewAxis(const GridSettings &settings, const Corner &corner);

// First point of an output's base load axis: the configured first load, above the output's own capacitance for a
// three-state output, so that its smallest deck load equals the first load of any other output.
double loadAxisStart(const GridSettings &settings, const CellView &cell, const std::string &output);

// A committed index must end its slew axis at the corner's default_max_transition; an index made for another
// limit is an Error naming the file.
void requireSlewAxisEnd(const CellGrid &grid, const Corner &corner, const std::string &path);

// A grid cell whose centre missed bilinear interpolation, and by how much (1 is the bound).
struct CentreMiss {
  std::string output;
  size_t slewInterval = 0, loadInterval = 0;
  double excess = 0;
  // which axes the miss asks to split, from the curvature along each
  bool splitSlew = true, splitLoad = true;
};

// The figures that refinement holds at the centre of every grid cell, each to half its own gate: delay and
// transition to half the sign-off's arc bound (5 % or 2 ps), Cin and Cp to half the unseen-points gate (5 %, and
// for Cp the larger of that and the Cp floor).
enum class CentreFigure { delay, transition, cin, cp };
// How far a centre's figure may lie from bilinear interpolation. cpFloor is the capacitance that moves the cell's
// delay by 2 ps at the centre, 0 where the delay does not rise with the load.
double centreBound(CentreFigure figure, double centre, double cpFloor);

// Interpolation error at the middle of interval k of a line of values, estimated from the second divided
// differences over the neighbouring index points (h^2 / 8 times the second derivative).
double midpointError(const std::vector<double> &axis, const std::vector<double> &values, size_t k);

// Adds the midpoint of each interval that holds a missing centre, worst first, while the axis holds fewer than
// maxPoints. Returns how many points were added.
int refineGrid(CellGrid &grid, const std::vector<CentreMiss> &misses, int maxPoints);

// Arithmetic midpoints of neighbouring index values, where the check between grid points looks.
std::vector<double> midpoints(const std::vector<double> &axis);

} // namespace unceff
