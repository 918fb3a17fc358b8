#include "measure/left_out.h"
#include "common/text.h"

namespace unceff {

LeftOut leftOutPoint(const std::string &stage, const std::string &corner, const PointRecord &point,
                     const std::string &reason) {
  LeftOut item;
  item.stage = stage;
  item.corner = corner;
  item.cell = point.cell;
  item.input = point.input;
  item.output = point.output;
  item.state = point.state;
  item.edge = point.inputEdge;
  item.reason = "slew " + formatNumber(point.slew * 1e12, 4) + " ps load " + formatNumber(point.load * 1e15, 4) +
                " fF: " + reason;
  return item;
}

std::string exitStatusHelp() {
  return "Exit status: 0 when done, 1 on an error and 2 on any other failure. characterise, measure, unseen, "
         "liberty and run end with a summary of every point, arc and cell left out, and exit with " +
         std::to_string(kLeftOutStatus) +
         " when one of them lies in a cell that the configuration's [leave_out] does not name. A check exits with 1 "
         "when it fails.";
}

std::string describeLeftOut(const LeftOut &item, bool byConfiguration) {
  std::string text = item.stage + " " + item.corner + " " + item.cell;
  if (!item.input.empty())
    text += " " + item.input + " to " + item.output;
  if (!item.sense.empty())
    text += " " + item.sense;
  if (!item.state.empty())
    text += " state " + item.state;
  if (!item.edge.empty())
    text += " input " + item.edge;
  text += ": " + item.reason;
  if (byConfiguration)
    text += " (the configuration leaves the cell out)";
  return text;
}

int summariseLeftOut(const std::vector<LeftOut> &items, const std::map<std::string, std::string> &leaveOut,
                     std::ostream &out) {
  size_t configured = 0;
  for (const LeftOut &item : items) {
    bool byConfiguration = leaveOut.count(item.cell) > 0;
    configured += byConfiguration ? 1 : 0;
    out << "left out: " << describeLeftOut(item, byConfiguration) << "\n";
  }
  size_t others = items.size() - configured;
  if (items.empty()) {
    out << "unceff: nothing left out" << std::endl;
    return 0;
  }
  out << "unceff: " << items.size() << " left out, " << configured
      << " of them in cells that the configuration leaves out";
  if (others > 0)
    out << ", so the run exits with status " << kLeftOutStatus;
  out << std::endl;
  return others > 0 ? kLeftOutStatus : 0;
}

} // namespace unceff
