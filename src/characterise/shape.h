#pragma once

#include "characterise/bench.h"
#include "measure/edge.h"

#include <string>
#include <vector>

namespace unceff {

// How the pre-driver edge is taken: inv_1's falling output at ss_n40C_1v28, a 50 ps ramp on A, 15 fF on Y. The
// shape is also taken at the spread loads, and the step fails when any measured share moves by more than
// kShapeSpreadLimit slew units between them.
constexpr const char *kShapeDriver = "inv_1";
constexpr const char *kShapeCorner = "ss_n40C_1v28";
constexpr double kShapeSlew = 50e-12;
constexpr double kShapeLoad = 15e-15;
const std::vector<double> &shapeSpreadLoads();
constexpr double kShapeSpreadLimit = 0.1;

// Shares at which the shape is measured, 0.005 to 0.995
const std::vector<double> &shapeLevels();

// The shape of a rising share (0 before, 1 after) sampled in time: the last upward crossing of each level, in 20 to
// 80 % units from the 50 % crossing, with the rails added by extending the end segments. A share that never
// reaches a level is an Error naming it.
EdgeShape shapeOf(const std::vector<double> &time, const std::vector<double> &share);

struct ShapeSpread {
  double units = 0; // largest time difference at a measured share
  double share = 0; // where it is
};
// Largest difference in time between two shapes at the measured shares
ShapeSpread shapeSpread(const EdgeShape &reference, const EdgeShape &other);

// Simulates the driver's falling output in a loaded arc bench of it, with a straight ramp of kShapeSlew on its
// input and load on its output, and returns the output's share of the swing against time.
struct OutputEdge {
  std::vector<double> time, share;
};
OutputEdge driverEdge(Session &session, const BenchContext &context, double load);

} // namespace unceff
