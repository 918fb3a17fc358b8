#include "path/dcalc.h"
#include "cell/function.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>

namespace unceff {

namespace {

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }
std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 4) + " fF"; }

} // namespace

std::string modelName(ReceiverModel model) {
  switch (model) {
  case ReceiverModel::liberty:
    return "(a) Liberty";
  case ReceiverModel::cin:
    return "(b) charge Cin";
  case ReceiverModel::piecewise:
    return "(c) piecewise 10/50/90";
  case ReceiverModel::piecewiseSlew:
    return "(c') piecewise 20/50/80";
  }
  return "unknown";
}

std::vector<ReceiverPiece> receiverPieces(const ReceiverPin &pin, ReceiverModel model, double slew, double load) {
  requireSlewAxis(pin.tables, pin.name);
  std::string outside = slewOutside(pin.tables, slew);
  if (!outside.empty())
    throw Error(pin.name + ": as a receiver its input slew of " + outside);

  std::vector<ReceiverPiece> pieces;
  switch (model) {
  case ReceiverModel::liberty:
    pieces = {{0, 1, pin.pinCapacitance}};
    break;
  case ReceiverModel::cin:
    pieces = {{0, 1, pin.tables.cin.lookup(slew, load)}};
    break;
  case ReceiverModel::piecewise:
  case ReceiverModel::piecewiseSlew: {
    if (!(pin.split > 0 && pin.split < 1))
      throw Error(pin.name + ": a delay threshold at " + formatNumber(pin.split) + " of the swing cannot split it");
    bool slewEnds = model == ReceiverModel::piecewiseSlew;
    const Table2 &first = slewEnds ? pin.tables.lr1 : pin.tables.rc1;
    const Table2 &second = slewEnds ? pin.tables.lr2 : pin.tables.rc2;
    pieces = {{0, pin.split, first.lookup(slew, load)}, {pin.split, 1, second.lookup(slew, load)}};
    break;
  }
  }
  for (size_t i = 0; i < pieces.size(); ++i)
    if (!(pieces[i].capacitance > 0) || !std::isfinite(pieces[i].capacitance))
      throw Error(pin.name + ": " + modelName(model) + " gives piece " + std::to_string(i + 1) + " a capacitance of " +
                  femtofarads(pieces[i].capacitance) + " at " + picoseconds(slew) + " and " + femtofarads(load) +
                  ", which is not a positive capacitance");
  return pieces;
}

DcalcPath dcalcPath(const PathCase &path, bool pathRises, double inputSlew, const DcalcCells &cells,
                    const Corner &corner, ReceiverModel model, const std::vector<double> &fixed) {
  DcalcPath result;
  result.name = path.name + " at " + corner.name + ", " + (pathRises ? "rising" : "falling") + " input of " +
                picoseconds(inputSlew);
  if (path.stages.empty())
    throw Error(result.name + ": the path has no stages");
  if (!fixed.empty() && fixed.size() != path.stages.size())
    throw Error(result.name + ": " + std::to_string(fixed.size()) + " fixed loads for " +
                std::to_string(path.stages.size()) + " stages");
  if (!(inputSlew > 0) || !std::isfinite(inputSlew))
    throw Error(result.name + ": the input slew must be positive");
  if (!(path.load >= 0) || !std::isfinite(path.load))
    throw Error(result.name + ": a path load of " + femtofarads(path.load));
  result.model = model;
  result.inputSlew = inputSlew;
  result.load = path.load;

  for (size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage &stage = path.stages[k];
    DcalcStage timed;
    timed.where = result.name + ", stage " + std::to_string(k + 1) + " (" + stage.label() + ")";
    timed.inputRises = path.inputRises(k, pathRises);
    timed.outputRises = path.outputRises(k, pathRises);
    timed.output = outputShares(corner, timed.outputRises);
    timed.fixed = fixed.empty() ? 0 : fixed[k];

    auto found = cells.find(stage.cell);
    if (found == cells.end()) {
      std::string names;
      for (const auto &[name, cell] : cells)
        names += (names.empty() ? "" : ", ") + shortCellName(name);
      throw Error(timed.where + ": " + shortCellName(stage.cell) + " is not among the cells given (" +
                  (names.empty() ? "none" : names) + "), so it has no tables to be timed from");
    }
    ReceiverPin &pin = timed.pin;
    pin.name = timed.where;
    pin.tables = seriesTables(found->second.figures, stage.input, stage.output, SideState{stage.side}.label(),
                              timed.inputRises ? "rise" : "fall", timed.where);
    pin.split = inputShare(corner, timed.inputRises);
    const std::map<std::string, double> &capacitances =
        timed.inputRises ? found->second.riseCapacitance : found->second.fallCapacitance;
    auto capacitance = capacitances.find(stage.input);
    if (capacitance != capacitances.end())
      pin.pinCapacitance = capacitance->second;
    if (model == ReceiverModel::liberty && k > 0 && !(pin.pinCapacitance > 0))
      throw Error(timed.where + ": no Liberty " + (timed.inputRises ? "rise" : "fall") + "_capacitance of pin " +
                  stage.input + " was given, which receiver model (a) needs");
    result.stages.push_back(timed);
  }
  return result;
}

std::vector<PassStage> dcalcPass(const DcalcPath &path, const std::vector<double> &lastSlews) {
  size_t count = path.stages.size();
  if (lastSlews.size() != count)
    throw Error(path.name + ": " + std::to_string(lastSlews.size()) + " slews of the last pass for " +
                std::to_string(count) + " stages");
  std::vector<PassStage> stages(count);

  // receivers from the path output back
  double load = path.stages.back().fixed + path.load;
  for (size_t k = count - 1; k-- > 0;) {
    const DcalcStage &receiver = path.stages[k + 1];
    stages[k].receiverLoad = load;
    stages[k].receiver = receiverPieces(receiver.pin, path.model, lastSlews[k + 1], load);
    load = path.stages[k].fixed + capacitanceOver(stages[k].receiver, 0, 1);
  }

  // stages in order
  double slew = path.inputSlew;
  for (size_t k = 0; k < count; ++k) {
    const DcalcStage &stage = path.stages[k];
    std::vector<std::vector<ReceiverPiece>> receivers;
    if (k + 1 < count)
      receivers.push_back(stages[k].receiver);
    double fixed = stage.fixed + (k + 1 < count ? 0 : path.load);
    stages[k].timing = stageTiming(stage.pin.tables, slew, receivers, fixed, stage.output, stage.where);
    slew = stages[k].timing.slew;
  }
  return stages;
}

SlewMove largestMove(const std::vector<double> &last, const std::vector<double> &next) {
  if (last.size() != next.size() || last.empty())
    throw Error("slews of " + std::to_string(last.size()) + " and " + std::to_string(next.size()) +
                " stages cannot be compared");
  SlewMove move;
  for (size_t k = 0; k < last.size(); ++k) {
    double change = std::fabs(next[k] - last[k]) / std::fabs(last[k]);
    if (k == 0 || change > move.change)
      move = {k, change};
  }
  return move;
}

PathTiming settlePath(const DcalcPath &path, int passLimit) {
  if (passLimit < 2)
    throw Error(path.name + ": a pass limit of " + std::to_string(passLimit) +
                ", where a path settles only against a pass before it, so the limit must be at least 2");
  size_t count = path.stages.size();

  // The first pass takes each receiver at the path's input slew held inside its own slew axis. This is only a
  // starting point, and the settled slews do not depend on it.
  std::vector<double> lastSlews(count);
  for (size_t k = 0; k < count; ++k) {
    const std::vector<double> &axis = path.stages[k].pin.tables.delay.index1;
    requireSlewAxis(path.stages[k].pin.tables, path.stages[k].where);
    lastSlews[k] = std::clamp(path.inputSlew, axis.front(), axis.back());
  }

  PathTiming timing;
  std::vector<double> last;
  SlewMove move;
  for (int pass = 1; pass <= passLimit; ++pass) {
    timing.stages = dcalcPass(path, lastSlews);
    timing.passes = pass;
    std::vector<double> slews;
    for (const PassStage &stage : timing.stages)
      slews.push_back(stage.timing.slew);
    if (pass > 1) {
      move = largestMove(last, slews);
      if (move.change < kSlewSettled) {
        for (const PassStage &stage : timing.stages)
          timing.delay += stage.timing.delay;
        return timing;
      }
    }
    last = slews;
    for (size_t k = 1; k < count; ++k)
      lastSlews[k] = slews[k - 1];
  }
  const PassStage &moved = timing.stages[move.stage];
  throw Error(path.stages[move.stage].where + ": the path's slews had not settled after " +
              std::to_string(passLimit) + " passes, and this stage's output slew moved most in the last pass, by " +
              formatNumber(move.change * 100, 4) + " % (to " + picoseconds(moved.timing.slew) + ")");
}

} // namespace unceff
