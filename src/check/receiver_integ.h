#pragma once

#include "characterise/bench.h"
#include "characterise/flow.h"
#include "check/support.h"
#include "liberty/header.h"
#include "measure/point.h"

#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// ngspice's receiver capacitances and ours may differ by this share of ngspice's
constexpr double kReceiverIntegShare = 0.05;

// Input levels in volts where the charge is split, in the order the input passes them: 10 % of the swing, the first
// slew threshold, the delay threshold, the second slew threshold and 90 %.
struct ChargeLevels {
  double at10 = 0, start = 0, delay = 0, end = 0, at90 = 0;
};
ChargeLevels chargeLevels(const Corner &corner, bool inputRises);

// Receiver capacitances of one point: 10 % to the delay threshold and on to 90 %, then Liberty's, from the first
// slew threshold to the delay threshold and on to the second.
struct ReceiverSplit {
  double first = 0, second = 0, libertyFirst = 0, libertySecond = 0;
};
ReceiverSplit splitOf(const Figures &figures);

// The names of the four parts, with the spans they cover ("C1 10-50 %")
std::vector<std::string> splitLabels(const Corner &corner, bool inputRises);

// Ours within kReceiverIntegShare of ngspice's; false when either is not finite or ngspice's is not positive.
bool receiverAgrees(double ours, double spice);

// The receiver charge bench: the arc's input edge at one slew as the arc bench builds it, the side inputs held, cl
// on every output, and ngspice's own crossings and integrals of the input current at the levels.
std::string receiverChargeDeck(const BenchContext &context, const CheckArc &arc, bool inputRises, double slew,
                               double cl, double stop, double step);

// ngspice's four capacitances from the log of that deck: each charge over the step in volts between its levels. A
// measure that is missing or failed is an Error naming where.
ReceiverSplit spiceSplit(const std::string &log, const ChargeLevels &levels, const std::string &where);

// `unceff check receiver-integ`: receiver capacitances 1 and 2 of a22oi_1's A1 arc, both input edges, at the middle
// slew and load of the lowest corner, against ngspice's own integral of the input charge. Returns 0 on a pass and 1
// on a miss or a check that cannot run.
int checkReceiverInteg(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
