#pragma once

#include "characterise/flow.h"
#include "measure/point.h"

#include <ostream>
#include <string>

namespace unceff {

// The hand figure of a disable must lie within this factor of the simulated delay.
constexpr double kDisableFactor = 1.5;
// OpenSTA's delay must lie within this share or this time of ngspice's, whichever is larger.
constexpr double kDcalcShare = 0.05;
constexpr double kDcalcFloor = 2e-12; // s
// The load set on Z in OpenSTA and placed in the ngspice deck
constexpr double kDcalcLoad = 0.5e-15; // F

// Time for a pull resistor to move a capacitance from one rail by share of the swing: R C ln(1 / (1 - share)).
double handDisableDelay(double pull, double capacitance, double share);
// A disable point that failed because its output never left the held rail.
bool failedWithoutCrossing(const PointRecord &point);
// |ours - theirs| within kDcalcShare of theirs or kDcalcFloor, whichever is larger; false for anything not finite.
bool dcalcAgrees(double sta, double spice);

// One timed edge of OpenSTA's report_dcalc, in the library's units.
struct DcalcEdge {
  double delay = 0, load = 0;
};
// The Delay and total_output_net_capacitance that report_dcalc prints for the arc "FROM EDGE -> TO EDGE" (EDGE is
// ^ or v). A report without that arc, or with a value missing or garbled, is an Error naming where.
DcalcEdge parseDcalc(const std::string &report, const std::string &arc, const std::string &where);

// `unceff check disable`: ebufn_2's disable at the smallest and largest load, the same bench with the pull open,
// and the disable against the hand RC figure at the largest load.
int checkDisable(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

// `unceff check dcalc`: OpenSTA's report_dcalc of ebufn_2, A to Z on both edges, with 0.5 fF set on Z, against
// ngspice with 0.5 fF on Z in the deck.
int checkDcalc(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
