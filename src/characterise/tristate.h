#pragma once

#include "characterise/bench.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// The disable bench's pull resistor to the rail opposite the held level. Against it the hvt pull-up of ebufn_2
// at ss_n40C_1v28 holds Z 1.4 % below the supply, and its RC is most of every disable delay.
constexpr double kDisablePull = 1e6; // ohm
// A pull resistor or release switch that is open
constexpr double kOpen = 1e15; // ohm

// A loaded three-state bench (spice/tristate.sp): enable and disable points of three-state arcs, and the charge
// into an output pin with its driver off. One deck in one session, points changed by alter.
class TristateBench {
public:
  TristateBench(Session &session, const BenchContext &context);
  TristateBench(Session &session, const BenchContext &context, const std::string &deckText);

  // As ArcBench::simulate, for a series of a three-state arc. An enable starts with the output forced to the rail
  // opposite its driven level and released before the input moves. A disable has the pull resistor to the
  // opposite rail beside cl, and its delay crossing is the output's 10 % crossing.
  PointRecord simulate(const Series &series, double slew, double load, double cl, double window);

  // The output pin driven by the input ramp of slew with every input held at levels, no load and no pull. The
  // record's input and output are the pin, and its inputCharge is the charge into the pin between its own 10 %
  // and 90 % crossings.
  PointRecord drivePin(const std::string &output, const std::map<std::string, int> &levels, bool rises, double slew,
                       double window);

  // The disable pull in ohms; a check opens it to show that a disable then never crosses.
  void setPull(double ohms) { pull_ = ohms; }
  std::string deck() const { return deckText_; }

private:
  PointRecord attempt(const Series &series, double slew, double load, double cl, double window, int steps);
  PointRecord attemptPin(const std::string &output, const std::map<std::string, int> &levels, bool rises,
                         double slew, double window, int steps);
  Session &session_;
  BenchContext context_;
  std::string deckText_;
  double pull_ = kDisablePull;
};

std::string tristateDeck(const BenchContext &context);

// Own capacitance of a three-state output: Cin at the pin with the driver off, in every input state in which the
// output floats, at one slew. rise and fall are the largest over those states, and value is their mean, which is
// the Z pin's Liberty capacitance and what deckLoad takes off the index.
struct OwnCapacitance {
  double rise = 0, fall = 0;
  std::vector<PointRecord> points;
  double value() const { return 0.5 * (rise + fall); }
};

// Every output of the function that floats in some row. A point that fails is an Error naming it.
std::map<std::string, OwnCapacitance> measureOwnCapacitance(Session &session, const BenchContext &context,
                                                            const CellFunction &function, double slew);

// The middle of the base slew axis, the geometric mean of its ends, where own capacitance is measured.
double ownCapacitanceSlew(const GridSettings &settings, const Corner &corner);

} // namespace unceff
