#include "characterise/bench.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace unceff {

namespace {

// The output must end this far along its swing, or the window was too short.
constexpr double settledShare = 0.95;
// Time before the ramp starts, as a share of the ramp, on top of a fixed lead in seconds
constexpr double leadShare = 0.02;
constexpr double leadTime = 5e-12;
// Where a truth-table output reads as a level, as a share of the supply
constexpr double lowLevel = 0.1;
constexpr double highLevel = 0.9;
// The weak pull that shows a floating output
constexpr const char *pullResistance = "1e8";

const double notFound = std::numeric_limits<double>::quiet_NaN();

std::string volts(double value) { return formatNumber(value, 10); }


double valueAt(const std::vector<double> &time, const std::vector<double> &values, double at) {
  auto upper = std::lower_bound(time.begin(), time.end(), at);
  if (upper == time.begin())
    return values.front();
  if (upper == time.end())
    return values.back();
  size_t k = size_t(upper - time.begin());
  double span = time[k] - time[k - 1];
  return span > 0 ? values[k - 1] + (values[k] - values[k - 1]) * (at - time[k - 1]) / span : values[k];
}

// Trapezoidal integral of values from start to stop.
double integral(const std::vector<double> &time, const std::vector<double> &values, double start, double stop) {
  double total = 0, previousTime = start, previousValue = valueAt(time, values, start);
  for (size_t k = 0; k < time.size(); ++k) {
    if (time[k] <= start)
      continue;
    if (time[k] >= stop)
      break;
    total += 0.5 * (values[k] + previousValue) * (time[k] - previousTime);
    previousTime = time[k];
    previousValue = values[k];
  }
  total += 0.5 * (valueAt(time, values, stop) + previousValue) * (stop - previousTime);
  return total;
}


std::string pinList(const CellView &cell) {
  std::string text;
  for (const Port &port : cell.ports)
    text += (text.empty() ? "" : " ") + nodeOf(port.name);
  return text;
}

} // namespace

double lastCrossing(const std::vector<double> &time, const std::vector<double> &share, double level) {
  for (size_t k = share.size() - 1; k > 0; --k)
    if (share[k - 1] < level && share[k] >= level)
      return time[k - 1] + (time[k] - time[k - 1]) * (level - share[k - 1]) / (share[k] - share[k - 1]);
  return notFound;
}

std::vector<double> shareOf(const std::vector<double> &volts, double vdd, bool rises) {
  std::vector<double> share(volts.size());
  for (size_t k = 0; k < volts.size(); ++k)
    share[k] = rises ? volts[k] / vdd : 1 - volts[k] / vdd;
  return share;
}

std::vector<std::pair<double, double>> heldEdge(std::vector<std::pair<double, double>> points, double stop) {
  if (points.empty())
    throw Error("a PWL source needs at least one point");
  double first = points.front().second, last = points.back().second;
  points.insert(points.begin(), {0, first});
  points.push_back({stop * 10, last});
  return points;
}

std::string pwl(const std::vector<std::pair<double, double>> &points) {
  std::string text;
  for (const auto &[time, value] : points)
    text += (text.empty() ? "" : " ") + formatNumber(time, 12) + " " + volts(value);
  return text;
}

std::map<std::string, std::string> benchValues(const BenchContext &context) {
  return {{"cell", context.subckt.empty() ? context.cell.name : context.subckt},
          {"corner", context.corner.name},
          {"models", context.kit.models},
          {"section", context.corner.section},
          {"netlist", context.cell.netlist},
          {"temperature", formatNumber(context.corner.temperature)},
          {"supplies", supplyLines(context)},
          {"pins", pinList(context.cell)}};
}

std::string nodeOf(const std::string &port) { return lower(port); }

std::string supplyLines(const BenchContext &context) {
  std::string lines;
  const Kit &kit = context.kit;
  for (const Port &port : context.cell.ports) {
    if (port.use != "power" && port.use != "ground")
      continue;
    double level = port.use == "power" ? context.corner.voltage : 0;
    bool metered = port.name == kit.power || port.name == kit.ground;
    for (const auto &[output, pair] : context.outputSupplies)
      metered = metered || port.name == pair.power || port.name == pair.ground;
    lines += "v" + nodeOf(port.name) + " " + nodeOf(port.name) + " 0 " + volts(level) +
             (metered ? "" : " $ not metered") + "\n";
  }
  for (const std::string &name : {kit.power, kit.ground}) {
    bool found = std::any_of(context.cell.ports.begin(), context.cell.ports.end(),
                             [&](const Port &port) { return port.name == name; });
    if (!found)
      throw Error(context.cell.name + " has no port " + name + ", the kit's metered supply");
  }
  return lines;
}

MeteredSources meteredSources(const BenchContext &context, const std::string &output) {
  MeteredSources sources;
  sources.power.push_back("v" + nodeOf(context.kit.power));
  sources.ground.push_back("v" + nodeOf(context.kit.ground));
  if (context.outputSupplies.empty())
    return sources;
  auto pair = context.outputSupplies.find(output);
  if (pair == context.outputSupplies.end())
    throw Error(context.cell.name + ": output " + output + " has no metered supply pair of its own");
  sources.power.push_back("v" + nodeOf(pair->second.power));
  sources.ground.push_back("v" + nodeOf(pair->second.ground));
  return sources;
}

std::string meteredSaves(const BenchContext &context) {
  std::string save = " v" + nodeOf(context.kit.power) + "#branch v" + nodeOf(context.kit.ground) + "#branch";
  for (const auto &[output, pair] : context.outputSupplies)
    save += " v" + nodeOf(pair.power) + "#branch v" + nodeOf(pair.ground) + "#branch";
  return save;
}

std::vector<std::string> meteredBranches(const MeteredSources &metered) {
  std::vector<std::string> names;
  for (const auto *sources : {&metered.power, &metered.ground})
    for (const std::string &source : *sources)
      names.push_back(source + "#branch");
  return names;
}

std::vector<double> meteredCurrent(const Session::Vectors &vectors, const MeteredSources &metered) {
  std::vector<double> current(vectors.time.size(), 0.0);
  for (const std::string &branch : meteredBranches(metered)) {
    const std::vector<double> &values = vectors.values.at(branch);
    for (size_t k = 0; k < current.size(); ++k)
      current[k] -= values[k];
  }
  return current;
}

bool isBody(const BenchContext &context, const Port &port) {
  if (port.use != "power" && port.use != "ground")
    return false;
  if (port.name == context.kit.power || port.name == context.kit.ground)
    return false;
  for (const auto &[output, pair] : context.outputSupplies)
    if (port.name == pair.power || port.name == pair.ground)
      return false;
  return std::find(context.quietSupplies.begin(), context.quietSupplies.end(), port.name) ==
         context.quietSupplies.end();
}

std::vector<EdgePoint> edgeOf(const InputEdge &edge, const Corner &corner, bool rises, double slew) {
  // thresholds are voltages as a share of the supply, and the edge's shares count the swing done
  double first = rises ? corner.slewLowerRise : 1 - corner.slewUpperFall;
  double second = rises ? corner.slewUpperRise : 1 - corner.slewLowerFall;
  return stretchEdge(edge, first, second, slew * corner.slewDerate);
}

double edgeLength(const InputEdge &edge, const Corner &corner, bool rises, double slew) {
  return edgeOf(edge, corner, rises, slew).back().time;
}

double edgeStart(double length) { return leadShare * length + leadTime; }

std::vector<std::pair<double, double>> edgeVolts(const InputEdge &edge, const Corner &corner, bool rises, double slew,
                                                 double start) {
  double vdd = corner.voltage;
  std::vector<std::pair<double, double>> points;
  for (const EdgePoint &point : edgeOf(edge, corner, rises, slew))
    points.push_back({start + point.time, (rises ? point.share : 1 - point.share) * vdd});
  return points;
}

DriverWaveform driverWaveform(const InputEdge &edge, const Corner &corner, bool rises,
                              const std::vector<double> &slews) {
  DriverWaveform waveform;
  waveform.name = edge.name();
  waveform.slews = slews;
  for (double slew : slews) {
    std::vector<EdgePoint> points = edgeOf(edge, corner, rises, slew);
    if (edge.kind == InputEdge::Kind::ramp)
      points.insert(points.begin() + 1, {points.back().time / 2, 0.5});
    std::vector<double> times, shares;
    for (const EdgePoint &point : points) {
      times.push_back(point.time);
      shares.push_back(point.share);
    }
    waveform.shares = shares;
    waveform.times.push_back(times);
  }
  return waveform;
}

void setDriverWaveforms(Library &library, const InputEdge &edge, const std::vector<double> &slews) {
  DriverWaveform rise = driverWaveform(edge, library.corner, true, slews);
  DriverWaveform fall = driverWaveform(edge, library.corner, false, slews);
  bool same = true;
  for (size_t row = 0; row < rise.times.size(); ++row)
    for (size_t k = 0; k < rise.times[row].size(); ++k)
      same = same && std::fabs(rise.times[row][k] - fall.times[row][k]) <= 1e-9 * rise.times[row].back();
  library.waveforms.clear();
  if (same) {
    library.waveforms.push_back(rise);
    library.waveformRise = library.waveformFall = rise.name;
    return;
  }
  rise.name += "_rise";
  fall.name += "_fall";
  library.waveforms = {rise, fall};
  library.waveformRise = rise.name;
  library.waveformFall = fall.name;
}

void setInputShares(const Corner &corner, bool inputRises, PointRecord &point) {
  // a falling input passes the upper slew threshold first
  point.inputStartShare = inputRises ? corner.slewLowerRise : 1 - corner.slewUpperFall;
  point.inputEndShare = inputRises ? corner.slewUpperRise : 1 - corner.slewLowerFall;
}

namespace {

std::string checkLengths(const Waveforms &waves) {
  if (waves.time.size() < 3)
    return "no time points";
  for (const auto *vector : {&waves.input, &waves.output, &waves.inputCurrent, &waves.supplyCurrent})
    if (vector->size() != waves.time.size())
      return "vectors of unequal length";
  return "";
}

// input crossings and charges, once the lengths are known to agree
std::string inputSide(const Waveforms &waves, const Corner &corner, bool inputRises, PointRecord &point) {
  double inputDelay = inputRises ? corner.inputThresholdRise : corner.inputThresholdFall;
  double inputShare = inputRises ? inputDelay : 1 - inputDelay;
  point.inputDelayShare = inputShare;
  setInputShares(corner, inputRises, point);
  std::vector<double> in = shareOf(waves.input, corner.voltage, inputRises);
  point.inputAt10 = lastCrossing(waves.time, in, kChargeStart);
  point.inputAtDelay = lastCrossing(waves.time, in, inputShare);
  point.inputAt90 = lastCrossing(waves.time, in, kChargeStop);
  point.inputAtStart = lastCrossing(waves.time, in, point.inputStartShare);
  point.inputAtEnd = lastCrossing(waves.time, in, point.inputEndShare);
  for (double at : {point.inputAt10, point.inputAtDelay, point.inputAt90, point.inputAtStart, point.inputAtEnd})
    if (std::isnan(at))
      return "no crossing of a threshold";

  point.inputCharge = integral(waves.time, waves.inputCurrent, point.inputAt10, point.inputAt90);
  point.inputChargeToDelay = integral(waves.time, waves.inputCurrent, point.inputAt10, point.inputAtDelay);
  point.inputChargeFromDelay = integral(waves.time, waves.inputCurrent, point.inputAtDelay, point.inputAt90);
  point.inputChargeStartToDelay = integral(waves.time, waves.inputCurrent, point.inputAtStart, point.inputAtDelay);
  point.inputChargeDelayToEnd = integral(waves.time, waves.inputCurrent, point.inputAtDelay, point.inputAtEnd);
  std::vector<double> standing(waves.inputCurrent.size());
  for (size_t k = 0; k < standing.size(); ++k)
    standing[k] = waves.inputCurrent[k] - waves.inputCurrent.back();
  point.inputChargeTotal = integral(waves.time, standing, waves.time.front(), waves.time.back());
  point.stop = waves.time.back();
  point.steps = int(waves.time.size());
  return "";
}

} // namespace

std::string measureInput(const Waveforms &waves, const Corner &corner, bool inputRises, PointRecord &point) {
  std::string problem = checkLengths(waves);
  return problem.empty() ? inputSide(waves, corner, inputRises, point) : problem;
}

std::string measureWaveforms(const Waveforms &waves, const Corner &corner, bool inputRises, bool outputRises,
                             PointRecord &point) {
  double inputDelay = inputRises ? corner.inputThresholdRise : corner.inputThresholdFall;
  point.inputDelayShare = inputRises ? inputDelay : 1 - inputDelay;
  setInputShares(corner, inputRises, point);
  std::string problem = checkLengths(waves);
  if (!problem.empty())
    return problem;
  std::vector<double> out = shareOf(waves.output, corner.voltage, outputRises);
  if (out.back() < settledShare)
    return "output ends at " + formatNumber(100 * out.back(), 3) + " % of its swing";
  problem = inputSide(waves, corner, inputRises, point);
  if (!problem.empty())
    return problem;

  double outputDelay = outputRises ? corner.outputThresholdRise : corner.outputThresholdFall;
  double lower = outputRises ? corner.slewLowerRise : corner.slewLowerFall;
  double upper = outputRises ? corner.slewUpperRise : corner.slewUpperFall;
  // slew thresholds are voltages as a share of the supply; on a falling edge the upper one is passed first
  double firstSlew = outputRises ? lower : 1 - upper, secondSlew = outputRises ? upper : 1 - lower;
  double outputShare = outputRises ? outputDelay : 1 - outputDelay;

  point.outputAt10 = lastCrossing(waves.time, out, kChargeStart);
  double first = lastCrossing(waves.time, out, firstSlew);
  point.outputAtDelay = lastCrossing(waves.time, out, outputShare);
  double second = lastCrossing(waves.time, out, secondSlew);
  point.outputAtLower = outputRises ? first : second;
  point.outputAtUpper = outputRises ? second : first;
  point.outputAt90 = lastCrossing(waves.time, out, kChargeStop);
  for (double at : {point.outputAt10, point.outputAtLower, point.outputAtDelay, point.outputAtUpper, point.outputAt90})
    if (std::isnan(at))
      return "no crossing of a threshold";
  point.supplyCharge = integral(waves.time, waves.supplyCurrent, point.outputAt10, point.outputAt90);
  return "";
}

std::string arcDeck(const BenchContext &context) {
  auto values = benchValues(context);
  std::string inputs, loads;
  for (const std::string &pin : context.cell.inputs())
    inputs += "v" + nodeOf(pin) + " " + nodeOf(pin) + " 0 pwl(0 0 1 0)\n";
  for (const std::string &pin : context.cell.outputs())
    loads += "cl_" + nodeOf(pin) + " " + nodeOf(pin) + " 0 1f\n";
  values["inputs"] = inputs;
  values["loads"] = loads;
  values["abstol"] = "1e-12";
  return fillTemplate(readTemplate(context.root, "arc"), values, "spice/arc.sp");
}

ArcBench::ArcBench(Session &session, const BenchContext &context) : ArcBench(session, context, arcDeck(context)) {}

ArcBench::ArcBench(Session &session, const BenchContext &context, const std::string &deckText)
    : session_(session), context_(context), deckText_(deckText) {
  session_.load(deckLines(deckText_));
  std::string save = "save time";
  for (const std::string &pin : context_.cell.inputs())
    save += " " + nodeOf(pin) + " v" + nodeOf(pin) + "#branch";
  for (const std::string &pin : context_.cell.outputs())
    save += " " + nodeOf(pin);
  save += meteredSaves(context_);
  session_.command(save);
}

PointRecord pointOf(const Series &series, double slew, double load, double cl, double vdd) {
  PointRecord point;
  point.cell = series.cell;
  point.input = series.arc.input;
  point.output = series.arc.output;
  point.state = series.state.label();
  point.inputEdge = series.inputEdge();
  point.outputEdge = series.outputEdge();
  point.slew = slew;
  point.load = load;
  point.cl = cl;
  point.vdd = vdd;
  return point;
}

void driveInputs(Session &session, const BenchContext &context, const Series &series, double start, double slew,
                 double stop) {
  double vdd = context.corner.voltage;
  for (const std::string &pin : context.cell.inputs()) {
    std::vector<std::pair<double, double>> points;
    if (pin == series.arc.input) {
      points = heldEdge(edgeVolts(context.edge, context.corner, series.inputRises, slew, start), stop);
    } else {
      auto level = series.state.levels.find(pin);
      if (level == series.state.levels.end())
        throw Error(series.label() + ": side state has no level for " + pin);
      points = {{0, level->second * vdd}, {stop * 10, level->second * vdd}};
    }
    session.command("alter @v" + nodeOf(pin) + "[pwl] = [ " + pwl(points) + " ]");
  }
}

PointRecord ArcBench::attempt(const Series &series, double slew, double load, double cl, double window, int steps) {
  const Corner &corner = context_.corner;
  double vdd = corner.voltage;
  PointRecord point = pointOf(series, slew, load, cl, vdd);
  point.benchEdge = context_.edge.identity();

  session_.clearLog();
  double length = edgeLength(context_.edge, corner, series.inputRises, slew);
  double start = edgeStart(length);
  double stop = start + length + window;
  driveInputs(session_, context_, series, start, slew, stop);
  for (const std::string &pin : context_.cell.outputs())
    session_.command("alter cl_" + nodeOf(pin) + " = " + formatNumber(cl, 10));

  double step = stop / steps;
  session_.command("tran " + formatNumber(step, 6) + " " + formatNumber(stop, 10) + " 0 " + formatNumber(step, 6));
  std::string input = nodeOf(series.arc.input), output = nodeOf(series.arc.output);
  std::string inputSource = "v" + input + "#branch";
  MeteredSources metered = meteredSources(context_, series.arc.output);
  std::vector<std::string> names = {input, output, inputSource};
  for (const std::string &branch : meteredBranches(metered))
    names.push_back(branch);
  Session::Vectors vectors = session_.take(names);

  Waveforms waves;
  waves.time = vectors.time;
  waves.input = vectors.values.at(input);
  waves.output = vectors.values.at(output);
  waves.inputCurrent.resize(waves.time.size());
  for (size_t k = 0; k < waves.time.size(); ++k)
    waves.inputCurrent[k] = -vectors.values.at(inputSource)[k];
  waves.supplyCurrent = meteredCurrent(vectors, metered);
  std::string problem = measureWaveforms(waves, corner, series.inputRises, series.outputRises(), point);
  point.ok = problem.empty();
  point.reason = problem;
  return point;
}

void checkDeckLoad(const CellView &cell, const Series &series, double slew, double load, double cl) {
  if (std::isfinite(cl) && cl > 0)
    return;
  throw Error(cell.name + " " + series.label() + " at slew " + formatNumber(slew * 1e12, 4) + " ps, index load " +
              formatNumber(load * 1e15, 4) + " fF, own capacitance " +
              formatNumber(cell.ownCapacitanceOf(series.arc.output) * 1e15, 4) + " fF: CL " +
              formatNumber(cl * 1e15, 4) + " fF is not a positive capacitance, so the deck is refused");
}

PointRecord ArcBench::simulate(const Series &series, double slew, double load, double cl, double window) {
  checkDeckLoad(context_.cell, series, slew, load, cl);
  std::string what = series.label() + " at slew " + formatNumber(slew * 1e12, 4) + " ps, load " +
                     formatNumber(load * 1e15, 4) + " fF";
  return withRetries(context_.engine, window, what,
                     [&](double span, int steps) { return attempt(series, slew, load, cl, span, steps); });
}

std::string functionDeck(const BenchContext &context) {
  auto values = benchValues(context);
  std::string inputs, pulls;
  for (const std::string &pin : context.cell.inputs())
    inputs += "v" + nodeOf(pin) + " " + nodeOf(pin) + " 0 0\n";
  for (const std::string &pin : context.cell.outputs())
    pulls += "rpull_" + nodeOf(pin) + " " + nodeOf(pin) + " pull " + pullResistance + "\n";
  values["inputs"] = inputs;
  values["pulls"] = pulls;
  return fillTemplate(readTemplate(context.root, "function"), values, "spice/function.sp");
}

CellFunction truthTable(Session &session, const BenchContext &context) {
  CellFunction function;
  function.cell = context.cell.name;
  function.inputs = context.cell.inputs();
  function.outputs = context.cell.outputs();
  if (function.inputs.empty() || function.outputs.empty())
    throw Error(function.cell + " has no signal input or no output");
  session.load(deckLines(functionDeck(context)));
  double vdd = context.corner.voltage;
  size_t rows = size_t(1) << function.inputs.size();
  std::vector<std::string> names;
  for (const std::string &pin : function.outputs)
    names.push_back(nodeOf(pin));

  for (size_t row = 0; row < rows; ++row) {
    for (size_t k = 0; k < function.inputs.size(); ++k)
      session.command("alter v" + nodeOf(function.inputs[k]) + " = " + volts(((row >> k) & 1) * vdd));
    std::vector<std::vector<double>> levels;
    for (double pull : {0.0, vdd}) {
      session.command("alter vpull = " + volts(pull));
      session.command("op");
      Session::Vectors vectors = session.take(names);
      std::vector<double> found;
      for (const std::string &name : names)
        found.push_back(vectors.values.at(name).at(0));
      levels.push_back(found);
    }
    std::vector<int> outputs;
    for (size_t out = 0; out < names.size(); ++out) {
      auto level = [&](double value) { return value <= lowLevel * vdd ? 0 : value >= highLevel * vdd ? 1 : -1; };
      int low = level(levels[0][out]), high = level(levels[1][out]);
      outputs.push_back(low == high ? low : -1);
    }
    function.truth.push_back(outputs);
  }
  for (size_t out = 0; out < function.outputs.size(); ++out) {
    std::vector<int> column;
    for (const auto &row : function.truth)
      column.push_back(row[out]);
    const std::string &output = function.outputs[out];
    if (std::find(column.begin(), column.end(), -1) == column.end()) {
      function.function[output] = functionString(function.inputs, column);
      continue;
    }
    function.function[output] = drivenFunctionString(function.inputs, column);
    function.threeState[output] = floatingCondition(function.inputs, column);
  }
  function.arcs = findArcs(function.inputs, function.outputs, function.truth);
  if (function.arcs.empty())
    throw Error(function.cell + ": no input toggles an output in the truth table");
  return function;
}

} // namespace unceff
