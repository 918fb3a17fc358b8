#include "study/predict.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"

#include <cmath>

namespace unceff {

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

D1Prediction predictD1(const SeriesTables &driver, const Table2 &receiverCin, double inputSlew, double receiverLoad,
                       double pinCapacitance, int roundLimit) {
  if (roundLimit < 1)
    throw Error("the d1 prediction needs a round limit of at least 1, not " + std::to_string(roundLimit));
  if (!(pinCapacitance > 0) || !(receiverLoad > 0) || !(inputSlew > 0))
    throw Error("the d1 prediction needs a positive pin capacitance, load and input slew");
  D1Prediction prediction;
  prediction.pinCapacitance = pinCapacitance;
  prediction.withPin = driver.delay.lookup(inputSlew, pinCapacitance);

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

} // namespace unceff
