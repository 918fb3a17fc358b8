#pragma once

#include "characterise/bench.h"
#include "characterise/flow.h"
#include "check/support.h"

#include <map>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace unceff {

// The receiver's delay behind the stored edge must lie within this share of its delay behind inv_1 itself, and a
// ramp of the same slew must not, or the check could not tell the two apart.
constexpr double kDriverShare = 0.02;
// The stretched edge's time between the slew thresholds on a deck, as a share of the slew it was stretched to
constexpr double kEdgeSlewShare = 0.005;
// Where the stored edge is held against inv_1: a slew inside the base axis at which its tail differs from a ramp
constexpr double kDriverSlew = 300e-12;
// The ramp into the pre-driver, the one the stored shape was measured with
constexpr double kPreDriverRamp = 50e-12;
// The pre-driver's load is searched between these bounds, kSearchCopies loads a deck and at most kSearchRounds
// decks, until the slew it gives lies within kSearchShare of kDriverSlew.
constexpr double kSearchLowest = 0.2e-15, kSearchHighest = 80e-15;
constexpr int kSearchCopies = 9, kSearchRounds = 4;
constexpr double kSearchShare = 0.02;

// |figure - reference| within share of the reference; false for anything not finite or a reference not positive.
bool withinShare(double figure, double reference, double share);
// The receiver's delay behind the stored edge against its delay behind inv_1
bool edgeMatchesDriver(double edgeDelay, double driverDelay);
// A ramp of the same slew lies outside the bound, so the check can tell a ramp from the driver edge
bool rampApart(double rampDelay, double driverDelay);
// A measured 20 to 80 % time against the slew the edge was stretched to
bool slewHeld(double measured, double slew);

// One pre-driver load tried and the slew it gave at the receiver's input
struct LoadTrial {
  double load = 0, slew = 0;
};
// The trial whose slew lies nearest the target, relative to it; the first of equal distances wins. No trials is an
// Error.
LoadTrial nearestTrial(const std::vector<LoadTrial> &trials, double target);
// The loads of neighbouring trials whose slews bracket the target. The trials must come in rising load with rising
// slew, and the target must lie within their slews, or it is an Error naming where.
std::pair<double, double> bracketOf(const std::vector<LoadTrial> &trials, double target, const std::string &where);

// The receiving cell and the pre-driver, as every copy of the edge bench places them
struct DriverBench {
  BenchContext receiver; // a22oi_1 at the corner, with the run's edge
  CheckArc arc;          // input, output and side levels of the receiver
  CellView driver;       // inv_1, its netlist path absolute
  double cl = 0;         // on every receiver output
};

// One copy of the receiver in the edge bench. With a pre-driver load, source drives inv_1, whose output drives the
// receiver's input under that load; without one, source drives the receiver's input directly.
struct EdgeCopy {
  std::string name;
  bool inputRises = true, outputRises = false; // at the receiver
  double preDriverLoad = 0;
  std::vector<std::pair<double, double>> source; // PWL, seconds and volts
  bool timed = true;                             // the receiver's delay is measured, not only its input slew
};

// The edge bench: every copy in one deck sharing the supplies and side inputs, one transient of the given stop
// and maximum step, and `meas` of each copy's input crossings (and output crossing when timed).
std::string edgeDriverDeck(const DriverBench &bench, const std::vector<EdgeCopy> &copies, double stop, double step,
                           const std::string &purpose);

// The figures of one copy, read from its `meas` results
struct CopyFigures {
  double slew = 0;  // receiver input, between the slew thresholds over the derate
  double delay = 0; // receiver input to output at the delay thresholds; timed copies only
};
// The figures of every copy from an ngspice log. A missing, failed or garbled result is an Error naming where.
std::map<std::string, CopyFigures> copyFigures(const std::string &log, const std::vector<EdgeCopy> &copies,
                                               const Corner &corner, const std::string &where);

// `unceff check edge`: at the lowest-supply corner, a22oi_1 A1 behind the kit's inv_1 against the stored edge
// stretched to the same slew (and against a ramp of that slew), both edges, and the stretched edge's slew on a
// deck at the ends of the base slew axis. Returns 0 on a pass and 1 on a miss, a ramp run or a check that cannot
// run.
int checkEdge(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
