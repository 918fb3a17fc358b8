#pragma once

#include "liberty/header.h"
#include "measure/point.h"
#include "measure/table.h"

#include <string>
#include <vector>

namespace unceff {

// Delay, output transition, Cin and receiver capacitances 1 and 2 of one series (an arc in one side state with one
// input edge) on the committed index, from a cell's figures.
struct SeriesTables {
  Table2 delay, transition, cin;
  Table2 rc1, rc2; // receiver capacitances 1 and 2 over 10 % to the delay threshold and on to 90 %
  Table2 lr1, lr2; // the same between the header's slew thresholds, as Liberty defines them
};

// An Error naming where when the tables have no slew axis.
void requireSlewAxis(const SeriesTables &tables, const std::string &where);
// Empty when slew lies on the tables' slew axis (to 1e-9 of its ends), otherwise "X ps lies outside the slew axis
// of its table (A ps to B ps)".
std::string slewOutside(const SeriesTables &tables, double slew);

// Picks the series from figures. A series without figures, with a failed point or with one slew or load only (the
// pin capacitance points of a CI sample) is an Error naming what and the series, because the study needs its
// whole arc-level tables.
SeriesTables seriesTables(const std::vector<Figures> &figures, const std::string &input, const std::string &output,
                          const std::string &state, const std::string &inputEdge, const std::string &what);

// A span of a receiver's input swing and the capacitance it draws there. Shares count the swing done in the
// direction of the receiver's own edge, so a falling input at 30 % of the supply has done 0.7 of its swing.
struct ReceiverPiece {
  double from = 0, to = 1;
  double capacitance = 0; // farads
};

// The charge drawn while the input moves between two shares, over that span, as a capacitance. The pieces must
// cover 0 to 1 in order without gaps.
double capacitanceOver(const std::vector<ReceiverPiece> &pieces, double from, double to);

// A driver output's thresholds as shares of its edge, from the header's voltages.
struct EdgeShares {
  double lower = 0.2, delay = 0.5, upper = 0.8;
};
EdgeShares outputShares(const Corner &corner, bool rises);
double inputShare(const Corner &corner, bool rises);

// One stage timed from its driver's own tables. The delay is looked up at the load seen up to the delay threshold.
// The slew is the table's slew at the load seen from the lower slew threshold to the delay threshold, and at the
// load seen from there to the upper one, weighted by the shares of the slew span on either side of the delay
// threshold.
struct StageTiming {
  double inputSlew = 0;
  double delay = 0, slew = 0;
  double loadToDelay = 0; // farads, 0 to the delay threshold
  double loadLower = 0;   // lower slew threshold to the delay threshold
  double loadUpper = 0;   // delay threshold to the upper slew threshold
  double lowerWeight = 0, upperWeight = 0;
};
StageTiming stageTiming(const SeriesTables &driver, double inputSlew,
                        const std::vector<std::vector<ReceiverPiece>> &receivers, double fixed,
                        const EdgeShares &shares, const std::string &where);

// Stage 1's delay from the driver's own tables, with stage 2 taken (a) as its Liberty pin capacitance and (b) as
// the Cin of its arc-level table at the slew and load it sees. The slew in (b) depends on the load, so it is found
// by repeated lookups from the pin capacitance: each round takes the driver's transition at the last Cin and then
// the receiver's Cin at that transition and the receiver's load, and it settles when Cin moves by at most
// kCinSettled of itself. A prediction that has not settled within the round limit is not given.
struct D1Prediction {
  double pinCapacitance = 0;
  double withPin = 0;     // (a)
  double slewWithPin = 0; // (a), the driver's transition at the pin capacitance
  double cin = 0;         // (b), the settled Cin
  double slew = 0;        // the driver's transition at that Cin
  double withCin = 0;     // (b)
  int rounds = 0;
  bool settled = false;
  std::string reason; // why (b) is not given
};
constexpr double kCinSettled = 1e-4;

D1Prediction predictD1(const SeriesTables &driver, const Table2 &receiverCin, double inputSlew, double receiverLoad,
                       double pinCapacitance, int roundLimit);

// Stage 1 under (c): stage 2 as two pieces split at its input's delay threshold, receiver capacitances 1 and 2 of
// its arc-level tables, with the delay and slew of stageTiming. The pieces depend on the slew they see, so they are
// found by repeated lookups as in (b), starting from the pin capacitance on both pieces, and they settle when C1 and
// C2 each move by at most kCinSettled of themselves. A piece that is not a positive capacitance, or pieces that
// have not settled within the round limit, leave (c) not given, with the reason.
struct PiecewisePrediction {
  double c1 = 0, c2 = 0;
  double slew = 0;  // stage 2's input slew
  double delay = 0; // d1
  int rounds = 0;
  bool settled = false;
  std::string reason;
};

PiecewisePrediction predictD1Piecewise(const SeriesTables &driver, const SeriesTables &receiver, double inputSlew,
                                       double receiverLoad, double pinCapacitance, const EdgeShares &output,
                                       double split, int roundLimit, const std::string &where);

} // namespace unceff
