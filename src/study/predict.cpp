#include "study/predict.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"

#include <algorithm>
#include <cmath>

namespace unceff {

namespace {

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }
std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 4) + " fF"; }

} // namespace

void requireSlewAxis(const SeriesTables &tables, const std::string &where) {
  if (tables.delay.index1.empty())
    throw Error(where + ": no slew axis, because its delay table is empty");
}

std::string slewOutside(const SeriesTables &tables, double slew) {
  const std::vector<double> &axis = tables.delay.index1;
  if (!axis.empty() && slew >= axis.front() * (1 - 1e-9) && slew <= axis.back() * (1 + 1e-9))
    return "";
  std::string range = axis.empty() ? "none" : picoseconds(axis.front()) + " to " + picoseconds(axis.back());
  return picoseconds(slew) + " lies outside the slew axis of its table (" + range + ")";
}

SeriesTables seriesTables(const std::vector<Figures> &figures, const std::string &input, const std::string &output,
                          const std::string &state, const std::string &inputEdge, const std::string &what) {
  std::vector<Figures> series;
  for (const Figures &figure : figures)
    if (figure.point.input == input && figure.point.output == output && figure.point.state == state &&
        figure.point.inputEdge == inputEdge)
      series.push_back(figure);
  std::string name = what + " " + input + " " + inputEdge + " -> " + output + " [" + state + "]";
  if (series.empty())
    throw Error(name + ": no arc-level table, because the figures hold no point of this series (characterise and "
                       "measure the cell with this input in full)");
  SeriesTables tables;
  try {
    tables.delay = tableOf(series, &Figures::delay);
    tables.transition = tableOf(series, &Figures::transition);
    tables.cin = tableOf(series, &Figures::cin);
    tables.rc1 = tableOf(series, &Figures::receiverCapacitance1);
    tables.rc2 = tableOf(series, &Figures::receiverCapacitance2);
    tables.lr1 = tableOf(series, &Figures::libertyReceiver1);
    tables.lr2 = tableOf(series, &Figures::libertyReceiver2);
  } catch (const Error &error) {
    throw Error(name + ": no arc-level table, " + error.what());
  }
  if (tables.delay.index1.size() < 2 || tables.delay.index2.size() < 2)
    throw Error(name + ": no arc-level table, the figures hold " + std::to_string(tables.delay.index1.size()) +
                " slew and " + std::to_string(tables.delay.index2.size()) +
                " load points (pin capacitance only, as a CI sample gives an input outside it)");
  return tables;
}

double capacitanceOver(const std::vector<ReceiverPiece> &pieces, double from, double to) {
  if (pieces.empty())
    throw Error("a receiver of no pieces");
  if (pieces.front().from != 0 || pieces.back().to != 1)
    throw Error("receiver pieces from " + formatNumber(pieces.front().from) + " to " + formatNumber(pieces.back().to) +
                " of the swing, which must run from 0 to 1");
  for (size_t i = 0; i < pieces.size(); ++i) {
    if (!(pieces[i].to > pieces[i].from))
      throw Error("receiver piece " + std::to_string(i + 1) + " is empty or reversed (" +
                  formatNumber(pieces[i].from) + " to " + formatNumber(pieces[i].to) + ")");
    if (i > 0 && pieces[i].from != pieces[i - 1].to)
      throw Error("receiver piece " + std::to_string(i + 1) + " starts at " + formatNumber(pieces[i].from) +
                  " of the swing, where piece " + std::to_string(i) + " ends at " + formatNumber(pieces[i - 1].to));
  }
  if (!(from >= 0 && to <= 1 && to > from))
    throw Error("a receiver span from " + formatNumber(from) + " to " + formatNumber(to) + " of the swing");

  double charge = 0;
  for (const ReceiverPiece &piece : pieces) {
    double overlap = std::min(to, piece.to) - std::max(from, piece.from);
    if (overlap > 0)
      charge += piece.capacitance * overlap;
  }
  return charge / (to - from);
}

EdgeShares outputShares(const Corner &corner, bool rises) {
  // a falling edge passes the upper voltage first
  if (rises)
    return {corner.slewLowerRise, corner.outputThresholdRise, corner.slewUpperRise};
  return {1 - corner.slewUpperFall, 1 - corner.outputThresholdFall, 1 - corner.slewLowerFall};
}

double inputShare(const Corner &corner, bool rises) {
  return rises ? corner.inputThresholdRise : 1 - corner.inputThresholdFall;
}

StageTiming stageTiming(const SeriesTables &driver, double inputSlew,
                        const std::vector<std::vector<ReceiverPiece>> &receivers, double fixed,
                        const EdgeShares &shares, const std::string &where) {
  if (!(shares.lower >= 0 && shares.lower < shares.delay && shares.delay < shares.upper && shares.upper <= 1))
    throw Error(where + ": output thresholds at " + formatNumber(shares.lower) + ", " + formatNumber(shares.delay) +
                " and " + formatNumber(shares.upper) + " of the swing, which must rise in that order");
  if (!(fixed >= 0) || !std::isfinite(fixed))
    throw Error(where + ": a fixed load of " + femtofarads(fixed));
  requireSlewAxis(driver, where);
  std::string outside = slewOutside(driver, inputSlew);
  if (!outside.empty())
    throw Error(where + ": its input slew of " + outside);

  StageTiming timing;
  timing.inputSlew = inputSlew;
  timing.loadToDelay = timing.loadLower = timing.loadUpper = fixed;
  for (const std::vector<ReceiverPiece> &pieces : receivers) {
    timing.loadToDelay += capacitanceOver(pieces, 0, shares.delay);
    timing.loadLower += capacitanceOver(pieces, shares.lower, shares.delay);
    timing.loadUpper += capacitanceOver(pieces, shares.delay, shares.upper);
  }
  if (!(timing.loadToDelay > 0))
    throw Error(where + ": no load on its output");

  timing.lowerWeight = (shares.delay - shares.lower) / (shares.upper - shares.lower);
  timing.upperWeight = (shares.upper - shares.delay) / (shares.upper - shares.lower);
  timing.delay = driver.delay.lookup(inputSlew, timing.loadToDelay);
  timing.slew = timing.lowerWeight * driver.transition.lookup(inputSlew, timing.loadLower) +
                timing.upperWeight * driver.transition.lookup(inputSlew, timing.loadUpper);
  if (!std::isfinite(timing.delay) || !(timing.slew > 0) || !std::isfinite(timing.slew))
    throw Error(where + ": its tables give a delay of " + picoseconds(timing.delay) + " and a slew of " +
                picoseconds(timing.slew) + " at " + picoseconds(inputSlew));
  return timing;
}

D1Prediction predictD1(const SeriesTables &driver, const Table2 &receiverCin, double inputSlew, double receiverLoad,
                       double pinCapacitance, int roundLimit) {
  if (roundLimit < 1)
    throw Error("the d1 prediction needs a round limit of at least 1, not " + std::to_string(roundLimit));
  if (!(pinCapacitance > 0) || !(receiverLoad > 0) || !(inputSlew > 0))
    throw Error("the d1 prediction needs a positive pin capacitance, load and input slew");
  D1Prediction prediction;
  prediction.pinCapacitance = pinCapacitance;
  prediction.withPin = driver.delay.lookup(inputSlew, pinCapacitance);
  prediction.slewWithPin = driver.transition.lookup(inputSlew, pinCapacitance);

  double cin = pinCapacitance, change = 0;
  for (int round = 1; round <= roundLimit; ++round) {
    double slew = driver.transition.lookup(inputSlew, cin);
    double next = receiverCin.lookup(slew, receiverLoad);
    if (!(next > 0)) {
      prediction.reason = "the arc-level Cin is " + formatNumber(next * 1e15, 4) + " fF at " +
                          formatNumber(slew * 1e12, 4) + " ps";
      prediction.rounds = round;
      return prediction;
    }
    change = std::fabs(next - cin);
    cin = next;
    prediction.rounds = round;
    if (change <= kCinSettled * cin) {
      prediction.settled = true;
      break;
    }
  }
  if (!prediction.settled) {
    prediction.reason = "Cin had not settled after " + std::to_string(roundLimit) + " rounds (last change " +
                        formatNumber(change * 1e15, 4) + " fF)";
    return prediction;
  }
  prediction.cin = cin;
  prediction.slew = driver.transition.lookup(inputSlew, cin);
  prediction.withCin = driver.delay.lookup(inputSlew, cin);
  return prediction;
}

PiecewisePrediction predictD1Piecewise(const SeriesTables &driver, const SeriesTables &receiver, double inputSlew,
                                       double receiverLoad, double pinCapacitance, const EdgeShares &output,
                                       double split, int roundLimit, const std::string &where) {
  if (roundLimit < 1)
    throw Error(where + ": the d1 prediction needs a round limit of at least 1, not " + std::to_string(roundLimit));
  if (!(pinCapacitance > 0) || !(receiverLoad > 0) || !(inputSlew > 0))
    throw Error(where + ": the d1 prediction needs a positive pin capacitance, load and input slew");
  if (!(split > 0 && split < 1))
    throw Error(where + ": a delay threshold at " + formatNumber(split) + " of the swing cannot split the receiver");

  auto timed = [&](double c1, double c2) {
    std::vector<ReceiverPiece> pieces = {{0, split, c1}, {split, 1, c2}};
    return stageTiming(driver, inputSlew, {pieces}, 0, output, where);
  };
  PiecewisePrediction prediction;
  double c1 = pinCapacitance, c2 = pinCapacitance, change1 = 0, change2 = 0;
  for (int round = 1; round <= roundLimit; ++round) {
    double slew = timed(c1, c2).slew;
    double next1 = receiver.rc1.lookup(slew, receiverLoad), next2 = receiver.rc2.lookup(slew, receiverLoad);
    prediction.rounds = round;
    if (!(next1 > 0) || !(next2 > 0)) {
      prediction.reason = "receiver capacitances 1 and 2 are " + femtofarads(next1) + " and " + femtofarads(next2) +
                          " at " + picoseconds(slew);
      return prediction;
    }
    change1 = std::fabs(next1 - c1);
    change2 = std::fabs(next2 - c2);
    c1 = next1;
    c2 = next2;
    if (change1 <= kCinSettled * c1 && change2 <= kCinSettled * c2) {
      prediction.settled = true;
      break;
    }
  }
  if (!prediction.settled) {
    prediction.reason = "C1 and C2 had not settled after " + std::to_string(roundLimit) + " rounds (last changes " +
                        femtofarads(change1) + " and " + femtofarads(change2) + ")";
    return prediction;
  }

  StageTiming timing = timed(c1, c2);
  prediction.c1 = c1;
  prediction.c2 = c2;
  prediction.slew = timing.slew;
  prediction.delay = timing.delay;
  return prediction;
}

} // namespace unceff
