#pragma once

#include "characterise/bench.h"
#include "characterise/flow.h"
#include "measure/measure.h"

#include <cstddef>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// Each edge of ngspice's own integral must lie within this share of |Cin rise - Cin fall| of ours, and that
// difference must be at least kEdgeGapFloor of the edges' mean, or the check could not tell them apart.
constexpr double kEdgeShare = 0.5;
constexpr double kEdgeGapFloor = 0.02;

// The grid point of a rise and fall series pair whose Cin differs most relative to the pair's mean.
struct EdgeGap {
  double slew = 0, load = 0;
  double rise = 0, fall = 0; // Cin of ours, F
  size_t searched = 0;       // points present and good in both series
  double difference() const;
  double share() const; // difference over the mean
};

// Searches every slew and load where both series of the pair have a good figure; the first of equal shares wins.
// A pair with no such point is an Error naming both series.
EdgeGap widestEdgeGap(const std::vector<Figures> &figures, const SeriesKey &rise, const SeriesKey &fall);
// The gap is wide enough to tell the edges apart.
bool edgesApart(const EdgeGap &gap);
// One edge of ngspice's against ours lies within kEdgeShare of the gap.
bool edgeAgrees(double ours, double theirs, const EdgeGap &gap);

// Values of a template that drives the input as ArcBench does, at one slew, with the side inputs held, cl on every
// output, and a transient of the given stop and maximum step: edge, inputs, loads, step, stop, input (its node),
// source (its source) and direction (rise or fall), with benchValues.
std::map<std::string, std::string> edgeBenchValues(const BenchContext &context, const std::string &input,
                                                   bool inputRises, const std::map<std::string, int> &sideLevels,
                                                   const std::string &output, double slew, double cl, double stop,
                                                   double step);

// The edge charge bench: the input ramp of one slew as ArcBench builds it, the side inputs held, cl on the output,
// and a transient of the given stop and maximum step.
std::string edgeChargeDeck(const BenchContext &context, const std::string &input, bool inputRises,
                           const std::map<std::string, int> &sideLevels, const std::string &output, double slew,
                           double cl, double stop, double step);

// `unceff check cin-edges`: the input charge of both edges of a22oi_1's A1 arc, integrated by ngspice at the point
// where our two edges differ most. Returns 0 on a pass and 1 on a miss or a check that cannot run.
int checkCinEdges(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
