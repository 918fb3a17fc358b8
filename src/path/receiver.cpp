#include "path/receiver.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"

#include <cmath>
#include <map>

namespace unceff {

namespace {

// The meter's capacitor in spice/receiver.sp
constexpr double meterFarads = 1e-15;

bool plainName(const std::string &text) {
  if (text.empty())
    return false;
  for (char c : text)
    if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_'))
      return false;
  return true;
}

std::string femtofarads(double farads) { return formatNumber(farads / meterFarads, 6) + " fF"; }

} // namespace

std::string switchedReceiver(const std::string &root, const std::string &name, const std::string &node,
                             const std::vector<double> &pieces, const std::vector<double> &splits, bool rises,
                             const Corner &corner) {
  std::string where = "switched receiver " + name + " on " + node;
  if (!plainName(name))
    throw Error("switched receiver '" + name + "': the name must be letters a-z, digits and '_'");
  if (!plainName(node) || node == "0")
    throw Error(where + ": the node must be letters a-z, digits and '_', and not ground");
  if (!std::isfinite(corner.voltage) || corner.voltage <= 0)
    throw Error(where + ": the supply of " + corner.name + " is " + formatNumber(corner.voltage) + " V");
  if (pieces.empty() || pieces.size() != splits.size() + 1)
    throw Error(where + ": " + std::to_string(pieces.size()) + " pieces for " + std::to_string(splits.size()) +
                " splits, and N pieces need N-1 splits");
  for (size_t i = 0; i < pieces.size(); ++i)
    if (!std::isfinite(pieces[i]) || pieces[i] <= 0)
      throw Error(where + ": piece " + std::to_string(i + 1) + " is " + formatNumber(pieces[i]) +
                  " F, not a positive finite capacitance");
  for (size_t i = 0; i < splits.size(); ++i) {
    if (!std::isfinite(splits[i]) || splits[i] <= 0 || splits[i] >= 1)
      throw Error(where + ": split " + std::to_string(i + 1) + " is " + formatNumber(splits[i]) +
                  ", not a share of the supply strictly inside (0, 1)");
    if (i > 0 && splits[i] <= splits[i - 1])
      throw Error(where + ": split " + std::to_string(i + 1) + " (" + formatNumber(splits[i]) +
                  ") is not above split " + std::to_string(i) + " (" + formatNumber(splits[i - 1]) + ")");
  }

  // The last piece is the innermost choice. A rising edge meets the lowest split first and compares with '<', a
  // falling one meets the highest first and compares with '>'.
  std::string scale = formatNumber(pieces.back() / meterFarads, 10), summary;
  for (size_t i = pieces.size() - 1; i-- > 0;) {
    double share = rises ? splits[i] : splits[splits.size() - 1 - i];
    scale = "v(" + node + ")" + (rises ? " < " : " > ") + formatNumber(share * corner.voltage, 10) + " ? " +
            formatNumber(pieces[i] / meterFarads, 10) + " : (" + scale + ")";
  }
  for (size_t i = 0; i < pieces.size(); ++i) {
    if (i > 0) {
      double share = rises ? splits[i - 1] : splits[splits.size() - i];
      summary += ", then at " + formatNumber(share * corner.voltage, 6) + " V ";
    }
    summary += femtofarads(pieces[i]);
  }

  std::map<std::string, std::string> values = {
      {"name", name},
      {"node", node},
      {"edge", rises ? "rising" : "falling"},
      {"pieces", summary},
      {"scale", scale},
  };
  return fillTemplate(readTemplate(root, "receiver"), values, "spice/receiver.sp");
}

} // namespace unceff
