#include "liberty/assemble.h"
#include "common/error.h"
#include "measure/measure.h"

#include <algorithm>
#include <cmath>
#include <map>

namespace unceff {

double middleOf(const std::vector<double> &axis) {
  if (axis.empty())
    throw Error("empty axis has no middle");
  return std::sqrt(axis.front() * axis.back());
}

namespace {

std::vector<Figures> seriesFigures(const std::vector<Figures> &figures, const Arc &arc, const SideState &state,
                                   bool inputRises) {
  std::vector<Figures> found;
  std::string label = state.label(), edge = inputRises ? "rise" : "fall";
  for (const Figures &one : figures)
    if (one.point.input == arc.input && one.point.output == arc.output && one.point.state == label &&
        one.point.inputEdge == edge)
      found.push_back(one);
  if (found.empty())
    throw Error("no figures for " + arc.input + " " + edge + " -> " + arc.output + " [" + label + "]");
  return found;
}

void checkIndex(const Table2 &table, const CellGrid &grid, const std::string &output, const std::string &what) {
  const std::vector<double> &loads = grid.loadsOf(output);
  auto same = [](const std::vector<double> &a, const std::vector<double> &b) {
    if (a.size() != b.size())
      return false;
    for (size_t k = 0; k < a.size(); ++k)
      if (std::fabs(a[k] - b[k]) > 1e-9 * std::fabs(b[k]))
        return false;
    return true;
  };
  if (!same(table.index1, grid.slews) || !same(table.index2, loads))
    throw Error(what + ": the figures do not lie on the committed index");
}

// The series of an input outside the sample holds the middle slew at the middle load and the next load up.
void checkPinIndex(const Table2 &table, const CellGrid &grid, const std::string &output, double middleSlew,
                   double middleLoad, const std::string &what) {
  const std::vector<double> &loads = grid.loadsOf(output);
  auto close = [](double a, double b) { return std::fabs(a - b) <= 1e-6 * std::fabs(b); };
  auto above = std::upper_bound(loads.begin(), loads.end(), middleLoad * (1 + 1e-6));
  bool pinPoints = table.index1.size() == 1 && close(table.index1[0], middleSlew) && table.index2.size() == 2 &&
                   close(table.index2[0], middleLoad) && above != loads.end() && close(table.index2[1], *above);
  if (!pinPoints)
    throw Error(what + ": an input with pin capacitance only must hold the middle slew at the middle load and the "
                       "next load up, and nothing else");
}

} // namespace

CellGroup assembleCell(const CellView &cell, const CellFunction &function, const CellGrid &grid,
                       const std::vector<Figures> &figures, const std::set<std::string> &pinOnly) {
  CellGroup group;
  group.name = cell.name;
  group.area = cell.area;
  for (const Port &port : cell.ports) {
    if (port.use == "power")
      group.pgPins.push_back({port.name, port.name == "VPWR" ? "primary_power" : "nwell", port.name});
    else if (port.use == "ground")
      group.pgPins.push_back({port.name, port.name == "VGND" ? "primary_ground" : "pwell", port.name});
  }

  std::map<std::string, PinGroup> inputs;
  for (const std::string &pin : function.inputs)
    {
      PinGroup group;
      group.name = pin;
      group.direction = "input";
      inputs[pin] = group;
    }
  std::map<std::string, double> riseCap, fallCap;
  std::map<std::string, ReceiverTables<Table1>> pinReceivers;

  for (const std::string &output : function.outputs) {
    PinGroup pin;
    pin.name = output;
    pin.direction = "output";
    pin.function = function.function.at(output);
    pin.maxCapacitance = grid.loadsOf(output).back();
    auto floating = function.threeState.find(output);
    if (floating != function.threeState.end()) {
      pin.threeState = floating->second;
      pin.capacitance = cell.ownCapacitanceOf(output);
      if (!(pin.capacitance > 0))
        throw Error(cell.name + ": three-state output " + output + " has no own capacitance");
    }
    double middleSlew = middleOf(grid.slews), middleLoad = middleOf(grid.loadsOf(output));

    for (const Arc &arc : function.arcs) {
      if (arc.output != output)
        continue;

      // pin capacitance only
      if (pinOnly.count(arc.input)) {
        for (const SideState &state : arc.states)
          for (bool rises : arc.inputEdges()) {
            std::string what = cell.name + " " + arc.input + (rises ? " rise" : " fall") + " -> " + output + " [" +
                               state.label() + "]";
            Table2 cin = tableOf(seriesFigures(figures, arc, state, rises), &Figures::cin);
            checkPinIndex(cin, grid, output, middleSlew, middleLoad, what);
            double &pinCap = rises ? riseCap[arc.input] : fallCap[arc.input];
            pinCap = std::max(pinCap, cin.lookup(middleSlew, middleLoad));
          }
        continue;
      }

      std::vector<TimingGroup> conditional;
      for (const SideState &state : arc.states) {
        TimingGroup timing;
        timing.relatedPin = arc.input;
        timing.sense = arc.sense;
        timing.type = arc.type;
        timing.when = state.when();
        timing.sdfCond = state.sdfCond();
        for (bool rises : arc.inputEdges()) {
          std::vector<Figures> series = seriesFigures(figures, arc, state, rises);
          std::string what = cell.name + " " + arc.input + (rises ? " rise" : " fall") + " -> " + output + " [" +
                             state.label() + "]";
          Table2 delay = tableOf(series, &Figures::delay), transition = tableOf(series, &Figures::transition);
          checkIndex(delay, grid, output, what);
          bool outputRises = arc.outputRises(state, rises);
          (outputRises ? timing.cellRise : timing.cellFall) = delay;
          if (arc.type == "three_state_disable")
            (outputRises ? timing.riseTransitionScalar : timing.fallTransitionScalar) =
                transition.lookup(middleSlew, middleLoad);
          else
            (outputRises ? timing.riseTransition : timing.fallTransition) = transition;
          double cin = tableOf(series, &Figures::cin).lookup(middleSlew, middleLoad);
          double &pinCap = rises ? riseCap[arc.input] : fallCap[arc.input];
          pinCap = std::max(pinCap, cin);

          // receiver capacitance as Liberty defines it, between the header's slew thresholds and split at its delay
          // threshold, per arc and at the pin's middle load
          for (int part : {1, 2}) {
            size_t slot = receiverSlot(part, rises);
            double Figures::*field = part == 1 ? &Figures::libertyReceiver1 : &Figures::libertyReceiver2;
            Table2 receiver = tableOf(series, field);
            timing.receivers[slot] = receiver;
            Table1 atMiddle;
            atMiddle.index1 = grid.slews;
            for (double slew : grid.slews)
              atMiddle.values.push_back(receiver.lookup(slew, middleLoad));
            std::optional<Table1> &pinTable = pinReceivers[arc.input][slot];
            if (!pinTable) {
              pinTable = atMiddle;
              continue;
            }
            for (size_t k = 0; k < atMiddle.values.size(); ++k)
              pinTable->values[k] = std::max(pinTable->values[k], atMiddle.values[k]);
          }
        }
        conditional.push_back(timing);
      }

      TimingGroup slowestArc;
      slowestArc.relatedPin = arc.input;
      slowestArc.sense = arc.sense;
      slowestArc.type = arc.type;
      for (auto member : {&TimingGroup::riseTransitionScalar, &TimingGroup::fallTransitionScalar})
        for (const TimingGroup &timing : conditional)
          if (timing.*member)
            slowestArc.*member = std::max(*(timing.*member), (slowestArc.*member).value_or(*(timing.*member)));
      using Member = std::optional<Table2> TimingGroup::*;
      for (Member member :
           {&TimingGroup::cellRise, &TimingGroup::riseTransition, &TimingGroup::cellFall, &TimingGroup::fallTransition}) {
        std::vector<Table2> tables;
        for (const TimingGroup &timing : conditional)
          if (timing.*member)
            tables.push_back(*(timing.*member));
        if (!tables.empty())
          slowestArc.*member = slowest(tables);
      }
      for (size_t slot = 0; slot < slowestArc.receivers.size(); ++slot) {
        std::vector<Table2> tables;
        for (const TimingGroup &timing : conditional)
          if (timing.receivers[slot])
            tables.push_back(*timing.receivers[slot]);
        if (!tables.empty())
          slowestArc.receivers[slot] = slowest(tables);
      }
      pin.timings.push_back(slowestArc);
      if (conditional.size() > 1)
        for (const TimingGroup &timing : conditional)
          pin.timings.push_back(timing);
    }
    group.pins.push_back(pin);
  }

  std::vector<PinGroup> ordered;
  for (const std::string &name : function.inputs) {
    PinGroup pin = inputs[name];
    if (!riseCap.count(name) || !fallCap.count(name))
      throw Error(cell.name + ": no input capacitance for " + name);
    pin.riseCapacitance = riseCap[name];
    pin.fallCapacitance = fallCap[name];
    pin.capacitance = 0.5 * (pin.riseCapacitance + pin.fallCapacitance);
    pin.receivers = pinReceivers[name];
    ordered.push_back(pin);
  }
  ordered.insert(ordered.end(), group.pins.begin(), group.pins.end());
  group.pins = ordered;
  return group;
}

} // namespace unceff
