#pragma once

#include <string>
#include <vector>

namespace unceff {

// One simulated point of one series (cell, arc, side state, input edge), as the workers write it to points.csv.
// Times are in seconds from the start of the run, charges in coulombs, capacitances in farads. Crossings are by
// share of the swing in the direction of the edge (0.1 is 10 % of the way from the starting rail).
struct PointRecord {
  std::string cell, input, output, state; // state as SideState::label()
  std::string inputEdge;                  // rise or fall
  std::string outputEdge;
  std::string benchEdge; // the edge that drove the input, as InputEdge::identity() gives it
  double slew = 0; // index slew: time between the slew thresholds of the input ramp
  double load = 0; // index load: total output net capacitance
  double cl = 0;   // capacitance placed on the output in the deck
  double vdd = 0;
  double inputDelayShare = 0; // the input's delay threshold as a share of its swing, where its charge is split
  // the input's slew thresholds as shares of its swing in its own direction (0.2 and 0.8 for 20 % and 80 %)
  double inputStartShare = 0, inputEndShare = 0;
  bool ok = false;
  std::string reason; // why a failed point failed
  // input crossings: 10 %, delay threshold, 90 %
  double inputAt10 = 0, inputAtDelay = 0, inputAt90 = 0;
  double inputAtStart = 0, inputAtEnd = 0; // at the slew thresholds
  // output crossings: 10 %, slew lower, delay threshold, slew upper, 90 %
  double outputAt10 = 0, outputAtLower = 0, outputAtDelay = 0, outputAtUpper = 0, outputAt90 = 0;
  double inputCharge = 0;  // into the input pin while the input moves from 10 % to 90 %
  double inputChargeToDelay = 0;   // the part of inputCharge up to the input's delay threshold
  double inputChargeFromDelay = 0; // the part from the delay threshold on
  // the input charge from the first slew threshold to the delay threshold, and from there to the second
  double inputChargeStartToDelay = 0, inputChargeDelayToEnd = 0;
  double supplyCharge = 0; // integral of Idd - Iss while the output moves from 10 % to 90 %
  double inputChargeTotal = 0; // into the input pin over the whole run, less its standing current
  double stop = 0;             // simulated window
  int steps = 0;               // time points kept
  int attempts = 0;            // 1, or 2 after a rerun with half the step
};

std::string pointsHeader();
std::string toCsvRow(const PointRecord &point);
// Parses one row; a short, long or garbled row is an error naming the line.
PointRecord pointFromCsv(const std::string &row, const std::string &where);
std::vector<PointRecord> readPoints(const std::string &path);

// The figures of one point, from measure.
struct Figures {
  PointRecord point;
  double delay = 0, transition = 0, cin = 0, cp = 0;
  double cpFloor = 0; // the capacitance that moves the driving cell's delay by 2 ps at this point
  double receiverCapacitance1 = 0, receiverCapacitance2 = 0; // 10 % to the delay threshold, and from it to 90 %
  // Liberty's receiver_capacitance1 and 2: from the first slew threshold to the delay threshold, and on to the second
  double libertyReceiver1 = 0, libertyReceiver2 = 0;
  bool ok = false;
  std::string reason;
};

} // namespace unceff
