#pragma once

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

// Picks the series from figures. A series without figures, with a failed point or with one slew or load only (the
// pin capacitance points of a CI sample) is an Error naming what and the series, because the study needs its
// whole arc-level tables.
SeriesTables seriesTables(const std::vector<Figures> &figures, const std::string &input, const std::string &output,
                          const std::string &state, const std::string &inputEdge, const std::string &what);

// Stage 1's delay from the driver's own tables, with stage 2 taken (a) as its Liberty pin capacitance and (b) as
// the Cin of its arc-level table at the slew and load it sees. The slew in (b) depends on the load, so it is found
// by repeated lookups from the pin capacitance: each round takes the driver's transition at the last Cin and then
// the receiver's Cin at that transition and the receiver's load, and it settles when Cin moves by at most
// kCinSettled of itself. A prediction that has not settled within the round limit is not given.
struct D1Prediction {
  double pinCapacitance = 0;
  double withPin = 0; // (a)
  double cin = 0;     // (b), the settled Cin
  double slew = 0;    // the driver's transition at that Cin
  double withCin = 0; // (b)
  int rounds = 0;
  bool settled = false;
  std::string reason; // why (b) is not given
};
constexpr double kCinSettled = 1e-4;

D1Prediction predictD1(const SeriesTables &driver, const Table2 &receiverCin, double inputSlew, double receiverLoad,
                       double pinCapacitance, int roundLimit);

} // namespace unceff
