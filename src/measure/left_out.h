#pragma once

#include "measure/point.h"

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// Exit status of a run that left out a cell, arc or point for a reason other than the configuration's [leave_out]
constexpr int kLeftOutStatus = 3;

// One thing a stage left out: a failed point, a failed figure, an arc that missed at unseen points, a cell not
// judged or not written, or a series left out of the arc tables
struct LeftOut {
  std::string stage; // characterise, measure, unseen or liberty
  std::string corner, cell;
  // the arc as far as it is known, each empty where it is not
  std::string input, output, sense, state, edge;
  std::string reason;
};

// A failed point or figure of a stage, with its series and reason
LeftOut leftOutPoint(const std::string &stage, const std::string &corner, const PointRecord &point,
                     const std::string &reason);

// The exit statuses, for --help
std::string exitStatusHelp();

// The line of an item, marked when the configuration leaves its cell out
std::string describeLeftOut(const LeftOut &item, bool byConfiguration);

// Prints a line for every item and a closing count, and returns kLeftOutStatus when any item lies in a cell that
// leaveOut does not name, else 0.
int summariseLeftOut(const std::vector<LeftOut> &items, const std::map<std::string, std::string> &leaveOut,
                     std::ostream &out);

} // namespace unceff
