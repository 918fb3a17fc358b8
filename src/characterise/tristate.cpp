#include "characterise/tristate.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>

namespace unceff {

namespace {

// The forcing switch opens within the lead before the input ramp, between these shares of the lead.
constexpr double releaseFrom = 0.25;
constexpr double releaseTo = 0.5;
// A disable window spans at least this many time constants of the pull on the whole net, because the output must
// settle to 95 % of its swing (three of them) wherever in the series the point comes.
constexpr double pullTimeConstants = 4;

std::string volts(double value) { return formatNumber(value, 10); }

std::vector<std::pair<double, double>> flat(double level, double stop) { return {{0, level}, {stop * 10, level}}; }

} // namespace

std::string tristateDeck(const BenchContext &context) {
  auto values = benchValues(context);
  std::string inputs, outputs;
  for (const std::string &pin : context.cell.inputs())
    inputs += "v" + nodeOf(pin) + " " + nodeOf(pin) + " 0 pwl(0 0 1 0)\n";
  for (const std::string &pin : context.cell.outputs()) {
    std::string node = nodeOf(pin);
    outputs += "cl_" + node + " " + node + " 0 1f\n";
    outputs += "rpull_" + node + " " + node + " pull_" + node + " " + formatNumber(kOpen) + "\n";
    outputs += "vpull_" + node + " pull_" + node + " 0 0\n";
    outputs += "sforce_" + node + " " + node + " force_" + node + " control_" + node + " 0 release\n";
    outputs += "vforce_" + node + " force_" + node + " 0 pwl(0 0 1 0)\n";
    outputs += "vcontrol_" + node + " control_" + node + " 0 pwl(0 0 1 0)\n";
  }
  values["inputs"] = inputs;
  values["outputs"] = outputs;
  values["abstol"] = "1e-12";
  values["open"] = formatNumber(kOpen);
  return fillTemplate(readTemplate(context.root, "tristate"), values, "spice/tristate.sp");
}

TristateBench::TristateBench(Session &session, const BenchContext &context)
    : TristateBench(session, context, tristateDeck(context)) {}

TristateBench::TristateBench(Session &session, const BenchContext &context, const std::string &deckText)
    : session_(session), context_(context), deckText_(deckText) {
  session_.load(deckLines(deckText_));
  std::string save = "save time";
  for (const std::string &pin : context_.cell.inputs())
    save += " " + nodeOf(pin) + " v" + nodeOf(pin) + "#branch";
  for (const std::string &pin : context_.cell.outputs())
    save += " " + nodeOf(pin) + " vpull_" + nodeOf(pin) + "#branch vforce_" + nodeOf(pin) + "#branch";
  save += meteredSaves(context_);
  session_.command(save);
}

PointRecord TristateBench::attempt(const Series &series, double slew, double load, double cl, double window,
                                   int steps) {
  const Corner &corner = context_.corner;
  double vdd = corner.voltage;
  PointRecord point = pointOf(series, slew, load, cl, vdd);
  point.benchEdge = context_.edge.identity();
  bool enable = series.arc.type == "three_state_enable";
  if (!series.arc.threeState() || (series.state.driven != 0 && series.state.driven != 1))
    throw Error(series.label() + " is not a series of a three-state arc with a driven level");
  double opposite = series.state.driven ? 0 : vdd;

  session_.clearLog();
  double length = edgeLength(context_.edge, corner, series.inputRises, slew);
  double start = edgeStart(length);
  double stop = start + length + window;
  driveInputs(session_, context_, series, start, slew, stop);

  for (const std::string &pin : context_.cell.outputs()) {
    std::string node = nodeOf(pin);
    bool measured = pin == series.arc.output;
    session_.command("alter cl_" + node + " = " + formatNumber(cl, 10));
    session_.command("alter rpull_" + node + " = " + formatNumber(measured && !enable ? pull_ : kOpen, 10));
    session_.command("alter vpull_" + node + " = " + volts(opposite));
    session_.command("alter @vforce_" + node + "[pwl] = [ " + pwl(flat(opposite, stop)) + " ]");
    std::vector<std::pair<double, double>> control = flat(0, stop);
    if (measured && enable)
      control = {{0, 1}, {releaseFrom * start, 1}, {releaseTo * start, 0}, {stop * 10, 0}};
    session_.command("alter @vcontrol_" + node + "[pwl] = [ " + pwl(control) + " ]");
  }

  double step = stop / steps;
  session_.command("tran " + formatNumber(step, 6) + " " + formatNumber(stop, 10) + " 0 " + formatNumber(step, 6));
  std::string input = nodeOf(series.arc.input), output = nodeOf(series.arc.output);
  std::string inputSource = "v" + input + "#branch", pullSource = "vpull_" + output + "#branch";
  MeteredSources metered = meteredSources(context_, series.arc.output);
  std::vector<std::string> names = {input, output, inputSource, pullSource};
  for (const std::string &branch : meteredBranches(metered))
    names.push_back(branch);
  Session::Vectors vectors = session_.take(names);

  // A disabled driver no longer moves the output, the pull does, so a disable point integrates the pull's current
  // where any other point integrates Idd - Iss.
  Waveforms waves;
  waves.time = vectors.time;
  waves.input = vectors.values.at(input);
  waves.output = vectors.values.at(output);
  waves.inputCurrent.resize(waves.time.size());
  for (size_t k = 0; k < waves.time.size(); ++k)
    waves.inputCurrent[k] = -vectors.values.at(inputSource)[k];
  if (enable) {
    waves.supplyCurrent = meteredCurrent(vectors, metered);
  } else {
    waves.supplyCurrent.resize(waves.time.size());
    for (size_t k = 0; k < waves.time.size(); ++k)
      waves.supplyCurrent[k] = -vectors.values.at(pullSource)[k];
  }
  // an output that never leaves its held rail has no disable delay, however long it settles
  if (!enable) {
    double reached = 0;
    for (double level : waves.output)
      reached = std::max(reached, series.outputRises() ? level / vdd : 1 - level / vdd);
    if (reached < kChargeStart) {
      point.ok = false;
      point.reason = "no crossing of 10 % of the swing away from the held rail (output ends at " +
                     formatNumber(100 * (series.outputRises() ? waves.output.back() / vdd : 1 - waves.output.back() / vdd), 3) +
                     " % of its swing)";
      return point;
    }
  }
  std::string problem = measureWaveforms(waves, corner, series.inputRises, series.outputRises(), point);
  if (problem.empty() && !enable)
    point.outputAtDelay = point.outputAt10;
  point.ok = problem.empty();
  point.reason = problem;
  return point;
}

PointRecord TristateBench::simulate(const Series &series, double slew, double load, double cl, double window) {
  checkDeckLoad(context_.cell, series, slew, load, cl);
  std::string what = series.label() + " at slew " + formatNumber(slew * 1e12, 4) + " ps, load " +
                     formatNumber(load * 1e15, 4) + " fF";
  if (series.arc.type == "three_state_disable" && pull_ < kOpen)
    window = std::max(window, pullTimeConstants * pull_ * load);
  return withRetries(context_.engine, window, what, [&](double span, int steps) {
    return attempt(series, slew, load, cl, span, steps);
  });
}

PointRecord TristateBench::attemptPin(const std::string &output, const std::map<std::string, int> &levels,
                                      bool rises, double slew, double window, int steps) {
  const Corner &corner = context_.corner;
  double vdd = corner.voltage;
  PointRecord point;
  point.cell = context_.cell.name;
  point.input = output;
  point.output = output;
  point.state = SideState{levels}.label();
  point.inputEdge = point.outputEdge = rises ? "rise" : "fall";
  point.benchEdge = context_.edge.identity();
  point.slew = slew;
  point.vdd = vdd;

  session_.clearLog();
  double length = edgeLength(context_.edge, corner, rises, slew);
  double start = edgeStart(length);
  double stop = start + length + window;
  for (const std::string &pin : context_.cell.inputs()) {
    auto level = levels.find(pin);
    if (level == levels.end())
      throw Error(context_.cell.name + " " + output + ": no level for " + pin + " with the driver off");
    session_.command("alter @v" + nodeOf(pin) + "[pwl] = [ " + pwl(flat(level->second * vdd, stop)) + " ]");
  }
  for (const std::string &pin : context_.cell.outputs()) {
    std::string node = nodeOf(pin);
    bool measured = pin == output;
    session_.command("alter cl_" + node + " = 0");
    session_.command("alter rpull_" + node + " = " + formatNumber(kOpen, 10));
    session_.command("alter vpull_" + node + " = 0");
    auto force = heldEdge(edgeVolts(context_.edge, corner, rises, slew, start), stop);
    session_.command("alter @vforce_" + node + "[pwl] = [ " + pwl(measured ? force : flat(0, stop)) + " ]");
    session_.command("alter @vcontrol_" + node + "[pwl] = [ " + pwl(flat(measured ? 1 : 0, stop)) + " ]");
  }

  double step = stop / steps;
  session_.command("tran " + formatNumber(step, 6) + " " + formatNumber(stop, 10) + " 0 " + formatNumber(step, 6));
  std::string node = nodeOf(output), source = "vforce_" + node + "#branch";
  Session::Vectors vectors = session_.take({node, source});

  // the pin is driven and measured as an input is
  Waveforms waves;
  waves.time = vectors.time;
  waves.input = vectors.values.at(node);
  waves.output = waves.input;
  waves.inputCurrent.resize(waves.time.size());
  for (size_t k = 0; k < waves.time.size(); ++k)
    waves.inputCurrent[k] = -vectors.values.at(source)[k];
  waves.supplyCurrent.assign(waves.time.size(), 0);
  std::string problem = measureWaveforms(waves, corner, rises, rises, point);
  point.ok = problem.empty();
  point.reason = problem;
  return point;
}

PointRecord TristateBench::drivePin(const std::string &output, const std::map<std::string, int> &levels, bool rises,
                                    double slew, double window) {
  std::string what = context_.cell.name + " " + output + (rises ? " rise" : " fall") + " with the driver off [" +
                     SideState{levels}.label() + "] at slew " + formatNumber(slew * 1e12, 4) + " ps";
  return withRetries(context_.engine, window, what, [&](double span, int steps) {
    return attemptPin(output, levels, rises, slew, span, steps);
  });
}

double ownCapacitanceSlew(const GridSettings &settings, const Corner &corner) {
  return std::sqrt(settings.slewMin * corner.defaultMaxTransition);
}

std::map<std::string, OwnCapacitance> measureOwnCapacitance(Session &session, const BenchContext &context,
                                                            const CellFunction &function, double slew) {
  // the pin's own RC is tiny, so a window of a few edges settles it
  double window = 2 * edgeLength(context.edge, context.corner, true, slew) + 100e-12;
  std::map<std::string, OwnCapacitance> found;
  TristateBench bench(session, context);
  for (size_t out = 0; out < function.outputs.size(); ++out) {
    const std::string &output = function.outputs[out];
    OwnCapacitance own;
    for (size_t row = 0; row < function.truth.size(); ++row) {
      if (function.truth[row].at(out) >= 0)
        continue;
      std::map<std::string, int> levels;
      for (size_t k = 0; k < function.inputs.size(); ++k)
        levels[function.inputs[k]] = (row >> k) & 1;
      for (bool rises : {true, false}) {
        PointRecord point = bench.drivePin(output, levels, rises, slew, window);
        if (!point.ok)
          throw Error("own capacitance: " + point.reason);
        double cin = cinOf(point);
        double &edge = rises ? own.rise : own.fall;
        edge = std::max(edge, cin);
        own.points.push_back(point);
      }
    }
    if (!own.points.empty())
      found[output] = own;
  }
  return found;
}

} // namespace unceff
