#include "check/edge.h"
#include "characterise/grid.h"
#include "characterise/jobs.h"
#include "check/batch.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "measure/index.h"
#include "measure/table.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

namespace unceff {

namespace fs = std::filesystem;

namespace {

const std::string kDriverCell = "inv_1";

// Time left after the last source point for the receiver to settle, and the maximum time step of the decks that
// time the receiver. The slews deck needs no fine step, because its crossings lie on its own PWL corners.
constexpr double kSettle = 10e-9;
constexpr double kTimedStep = kDriverSlew / 100;
constexpr double kSlewsSteps = 2000;

std::string number(double value) { return formatNumber(value, kDeckDigits); }

// Share of the supply at the first and second slew threshold an edge passes
std::pair<double, double> slewLevels(const Corner &corner, bool rises) {
  if (rises)
    return {corner.slewLowerRise, corner.slewUpperRise};
  return {corner.slewUpperFall, corner.slewLowerFall};
}

std::string measureLine(const std::string &name, const std::string &node, double level, bool rises) {
  return "meas tran " + name + " when v(" + node + ")=" + number(level) + " " + (rises ? "rise" : "fall") + "=1\n";
}

std::vector<std::string> measureNames(const EdgeCopy &copy) {
  std::vector<std::string> names = {copy.name + "_first", copy.name + "_second"};
  if (copy.timed) {
    names.push_back(copy.name + "_input");
    names.push_back(copy.name + "_output");
  }
  return names;
}

double lastTime(const std::vector<EdgeCopy> &copies) {
  double last = 0;
  for (const EdgeCopy &copy : copies)
    last = std::max(last, copy.source.back().first);
  return last;
}

} // namespace

bool withinShare(double figure, double reference, double share) {
  if (!std::isfinite(figure) || !std::isfinite(reference) || !(reference > 0))
    return false;
  return std::fabs(figure - reference) <= share * reference;
}

bool edgeMatchesDriver(double edgeDelay, double driverDelay) {
  return withinShare(edgeDelay, driverDelay, kDriverShare);
}

bool rampApart(double rampDelay, double driverDelay) {
  return std::isfinite(rampDelay) && driverDelay > 0 && !withinShare(rampDelay, driverDelay, kDriverShare);
}

bool slewHeld(double measured, double slew) { return withinShare(measured, slew, kEdgeSlewShare); }

LoadTrial nearestTrial(const std::vector<LoadTrial> &trials, double target) {
  if (trials.empty())
    throw Error("no pre-driver load was tried");
  const LoadTrial *nearest = &trials.front();
  for (const LoadTrial &trial : trials)
    if (std::fabs(trial.slew - target) < std::fabs(nearest->slew - target))
      nearest = &trial;
  return *nearest;
}

std::pair<double, double> bracketOf(const std::vector<LoadTrial> &trials, double target, const std::string &where) {
  for (size_t k = 1; k < trials.size(); ++k)
    if (!(trials[k].load > trials[k - 1].load) || !(trials[k].slew > trials[k - 1].slew))
      throw Error(where + ": the pre-driver gives " + picoseconds(trials[k - 1].slew) + " at " +
                  femtofarads(trials[k - 1].load) + " and " + picoseconds(trials[k].slew) + " at " +
                  femtofarads(trials[k].load) + "; the slew must rise with the load");
  if (trials.size() < 2 || !(target >= trials.front().slew) || !(target <= trials.back().slew))
    throw Error(where + ": the pre-driver cannot give a slew of " + picoseconds(target) +
                (trials.empty() ? std::string(", no load was tried")
                                : ", its loads from " + femtofarads(trials.front().load) + " to " +
                                      femtofarads(trials.back().load) + " give " + picoseconds(trials.front().slew) +
                                      " to " + picoseconds(trials.back().slew)));
  for (size_t k = 1; k < trials.size(); ++k)
    if (target <= trials[k].slew)
      return {trials[k - 1].load, trials[k].load};
  return {trials[trials.size() - 2].load, trials.back().load};
}

std::string edgeDriverDeck(const DriverBench &bench, const std::vector<EdgeCopy> &copies, double stop, double step,
                           const std::string &purpose) {
  const BenchContext &context = bench.receiver;
  const CellView &receiver = context.cell, &driver = bench.driver;
  const Corner &corner = context.corner;
  double vdd = corner.voltage;
  if (copies.empty())
    throw Error("the edge bench of " + receiver.name + " has no copy");
  std::vector<std::string> inputs = receiver.inputs(), outputs = receiver.outputs();
  if (std::find(inputs.begin(), inputs.end(), bench.arc.input) == inputs.end())
    throw Error(receiver.name + " has no input " + bench.arc.input);
  if (std::find(outputs.begin(), outputs.end(), bench.arc.output) == outputs.end())
    throw Error(receiver.name + " has no output " + bench.arc.output);
  if (driver.inputs().size() != 1 || driver.outputs().size() != 1)
    throw Error("the pre-driver " + driver.name + " must have one input and one output");

  // side inputs
  std::string sides;
  for (const std::string &pin : inputs) {
    if (pin == bench.arc.input)
      continue;
    auto level = bench.arc.sideLevels.find(pin);
    if (level == bench.arc.sideLevels.end())
      throw Error(receiver.name + ": the edge bench has no side level for " + pin);
    sides += "v" + nodeOf(pin) + " " + nodeOf(pin) + " 0 " + number(level->second * vdd) + "\n";
  }

  // the pre-driver shares the receiver's supply nodes
  for (const Port &port : driver.ports) {
    if (port.use != "power" && port.use != "ground")
      continue;
    bool shared = std::any_of(receiver.ports.begin(), receiver.ports.end(),
                              [&](const Port &other) { return other.name == port.name && other.use == port.use; });
    if (!shared)
      throw Error("the pre-driver " + driver.name + " has supply " + port.name + ", which " + receiver.name +
                  " does not");
  }

  std::string lines, measures;
  for (const EdgeCopy &copy : copies) {
    if (copy.source.size() < 2)
      throw Error("copy " + copy.name + " of the edge bench has no source edge");
    std::string in = nodeOf(bench.arc.input) + "_" + copy.name;
    lines += "* " + copy.name + "\n";
    if (copy.preDriverLoad > 0) {
      std::string ramp = "ramp_" + copy.name;
      lines += "vramp_" + copy.name + " " + ramp + " 0 pwl(" + pwl(heldEdge(copy.source, stop)) + ")\n";
      std::string pins;
      for (const Port &port : driver.ports) {
        std::string node = port.use == "power" || port.use == "ground" ? nodeOf(port.name)
                           : port.direction == "input"                 ? ramp
                                                                       : in;
        pins += " " + node;
      }
      lines += "xdriver_" + copy.name + pins + " " + driver.name + "\n";
      lines += "cdriver_" + copy.name + " " + in + " 0 " + number(copy.preDriverLoad) + "\n";
    } else {
      lines += "v" + in + " " + in + " 0 pwl(" + pwl(heldEdge(copy.source, stop)) + ")\n";
    }
    std::string pins;
    for (const Port &port : receiver.ports) {
      std::string node = nodeOf(port.name);
      if (port.name == bench.arc.input)
        node = in;
      else if (port.use == "signal" && port.direction != "input")
        node += "_" + copy.name;
      pins += " " + node;
    }
    lines += "x" + copy.name + pins + " " + (context.subckt.empty() ? receiver.name : context.subckt) + "\n";
    for (const std::string &pin : outputs)
      lines += "cl_" + nodeOf(pin) + "_" + copy.name + " " + nodeOf(pin) + "_" + copy.name + " 0 " +
               number(bench.cl) + "\n";
    lines += "\n";

    auto [first, second] = slewLevels(corner, copy.inputRises);
    measures += measureLine(copy.name + "_first", in, first * vdd, copy.inputRises);
    measures += measureLine(copy.name + "_second", in, second * vdd, copy.inputRises);
    if (copy.timed) {
      double input = copy.inputRises ? corner.inputThresholdRise : corner.inputThresholdFall;
      double output = copy.outputRises ? corner.outputThresholdRise : corner.outputThresholdFall;
      measures += measureLine(copy.name + "_input", in, input * vdd, copy.inputRises);
      measures += measureLine(copy.name + "_output", nodeOf(bench.arc.output) + "_" + copy.name, output * vdd,
                              copy.outputRises);
    }
  }

  auto values = benchValues(context);
  values.erase("pins");
  values["driver"] = driver.name;
  values["driver_netlist"] = driver.netlist;
  values["purpose"] = purpose;
  values["sides"] = sides;
  values["copies"] = lines;
  values["measures"] = measures;
  values["step"] = formatNumber(step, 6);
  values["stop"] = number(stop);
  return fillTemplate(readTemplate(context.root, "edge_driver"), values, "spice/edge_driver.sp");
}

std::map<std::string, CopyFigures> copyFigures(const std::string &log, const std::vector<EdgeCopy> &copies,
                                               const Corner &corner, const std::string &where) {
  std::vector<std::string> names;
  for (const EdgeCopy &copy : copies)
    for (const std::string &name : measureNames(copy))
      names.push_back(name);
  auto measures = parseMeasures(log, names, where);
  std::map<std::string, CopyFigures> figures;
  for (const EdgeCopy &copy : copies) {
    CopyFigures figure;
    figure.slew = (measures.at(copy.name + "_second") - measures.at(copy.name + "_first")) / corner.slewDerate;
    if (copy.timed)
      figure.delay = measures.at(copy.name + "_output") - measures.at(copy.name + "_input");
    if (!(figure.slew > 0) || (copy.timed && !(figure.delay > 0)))
      throw Error(where + ": copy " + copy.name + " has slew " + picoseconds(figure.slew) +
                  (copy.timed ? " and delay " + picoseconds(figure.delay) : std::string()) +
                  ", which must be positive");
    figures[copy.name] = figure;
  }
  return figures;
}

namespace {

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

// A copy behind inv_1: the pre-driver's input moves the other way, by the ramp the shape was measured with
EdgeCopy driverCopy(const DriverBench &bench, const std::string &name, bool inputRises, bool outputRises,
                    double load) {
  InputEdge ramp;
  const Corner &corner = bench.receiver.corner;
  double start = edgeStart(edgeLength(ramp, corner, !inputRises, kPreDriverRamp));
  return {name, inputRises, outputRises, load, edgeVolts(ramp, corner, !inputRises, kPreDriverRamp, start), true};
}

EdgeCopy directCopy(const DriverBench &bench, const InputEdge &edge, const std::string &name, bool inputRises,
                    bool outputRises, double slew, bool timed) {
  const Corner &corner = bench.receiver.corner;
  double start = edgeStart(edgeLength(edge, corner, inputRises, slew));
  return {name, inputRises, outputRises, 0, edgeVolts(edge, corner, inputRises, slew, start), timed};
}

// Writes and runs one deck of the edge bench and returns the figures of its copies
std::map<std::string, CopyFigures> runCopies(const DriverBench &bench, const std::vector<EdgeCopy> &copies,
                                             const std::string &deck, const std::string &purpose, double stop,
                                             double step) {
  writeFileAtomic(deck, edgeDriverDeck(bench, copies, stop, step, purpose));
  return copyFigures(runBatch(deck, bench.receiver.kit.spiceInit), copies, bench.receiver.corner, deck);
}

// The pre-driver load that gives the target slew at the receiver's input, for each input edge. Both edges search
// in the same decks, each narrowing its own bracket by the loads of its last deck.
std::map<bool, LoadTrial> searchLoads(const DriverBench &bench, const std::map<bool, bool> &outputRises,
                                      double target, const std::string &folder, bool verbose, std::ostream &out) {
  std::map<bool, std::pair<double, double>> brackets = {{true, {kSearchLowest, kSearchHighest}},
                                                        {false, {kSearchLowest, kSearchHighest}}};
  std::map<bool, LoadTrial> found;
  for (int round = 1; round <= kSearchRounds && found.size() < 2; ++round) {
    std::vector<EdgeCopy> copies;
    for (const auto &[rises, bracket] : brackets) {
      if (found.count(rises))
        continue;
      std::vector<double> loads = geometricAxis(bracket.first, bracket.second, kSearchCopies);
      for (size_t k = 0; k < loads.size(); ++k)
        copies.push_back(driverCopy(bench, edgeName(rises) + "_" + std::to_string(k), rises, outputRises.at(rises),
                                    loads[k]));
    }
    for (EdgeCopy &copy : copies)
      copy.timed = false;
    std::string deck = folder + "/edge_search_" + std::to_string(round) + ".sp";
    auto figures = runCopies(bench, copies, deck, "pre-driver load search, round " + std::to_string(round),
                             lastTime(copies) + kSettle, kTimedStep);

    for (auto &[rises, bracket] : brackets) {
      if (found.count(rises))
        continue;
      std::vector<LoadTrial> trials;
      for (const EdgeCopy &copy : copies)
        if (copy.inputRises == rises)
          trials.push_back({copy.preDriverLoad, figures.at(copy.name).slew});
      LoadTrial nearest = nearestTrial(trials, target);
      if (verbose)
        out << "    search " << round << " " << edgeName(rises) << ": " << femtofarads(trials.front().load) << " to "
            << femtofarads(trials.back().load) << " give " << picoseconds(trials.front().slew) << " to "
            << picoseconds(trials.back().slew) << ", nearest " << picoseconds(nearest.slew) << " at "
            << femtofarads(nearest.load) << " (" << deck << ")\n";
      if (withinShare(nearest.slew, target, kSearchShare)) {
        found[rises] = nearest;
        continue;
      }
      bracket = bracketOf(trials, target, deck + ", " + edgeName(rises) + " input");
    }
  }
  for (bool rises : {true, false})
    if (!found.count(rises))
      throw Error("no pre-driver load within " + femtofarads(brackets.at(rises).first) + " to " +
                  femtofarads(brackets.at(rises).second) + " gives a " + edgeName(rises) + " slew within " +
                  percent(kSearchShare) + " of " + picoseconds(target) + " in " + std::to_string(kSearchRounds) +
                  " decks");
  return found;
}

DriverBench driverBench(const Run &run, const std::string &corner, const CellInputs &inputs) {
  DriverBench bench;
  std::string cell = inputs.context.cell.name;
  bench.receiver = inputs.context;
  bench.arc = kA22oi;
  CellGrid grid = readGrid(run.paths(corner).cell(cell) + "/grid.toml");
  bench.cl = deckLoad(bench.receiver.cell, kA22oi.output, middleOf(grid.loadsOf(kA22oi.output)));
  std::string driver = run.config.kit.cellName(kDriverCell), extract = run.paths(corner).extract();
  bench.driver = readCellView(extract + "/" + driver + ".json");
  bench.driver.netlist = fs::absolute(extract + "/" + driver + ".spice").lexically_normal().string();
  if (!fs::exists(bench.driver.netlist))
    throw Error("no extracted netlist of the pre-driver at " + bench.driver.netlist);
  return bench;
}

} // namespace

int checkEdge(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run);
    if (run.edge.kind == InputEdge::Kind::ramp) {
      error << "check edge: the run's input edge is a straight ramp, so there is no stored pre-driver edge to hold "
               "against inv_1; run it with --edge driver or an [edge] table of kind \"driver\"\n";
      return 1;
    }
    CellInputs inputs = cellInputs(run, corner, run.config.kit.cellName(kA22oi.cell));
    DriverBench bench = driverBench(run, corner, inputs);
    const Corner &values = bench.receiver.corner;
    std::vector<double> axis = baseSlewAxis(run.config.grid, values);
    if (!(kDriverSlew > axis.front() && kDriverSlew < axis.back()))
      throw Error("the check's slew " + picoseconds(kDriverSlew) + " lies outside the base slew axis, " +
                  picoseconds(axis.front()) + " to " + picoseconds(axis.back()));
    std::string folder = checksFolder(run, corner), cell = bench.receiver.cell.name;
    std::map<bool, bool> outputRises;
    for (bool rises : {true, false}) {
      CheckArc arc = kA22oi;
      arc.inputRises = rises;
      arc.outputRises = rises ? kA22oi.outputRises : !kA22oi.outputRises;
      outputRises[rises] = arcSeries(inputs.function, arc).outputRises();
    }
    out << "edge " << corner << " " << cell << " " << kA22oi.input << " [" << stateLabel(kA22oi) << "] into "
        << femtofarads(bench.cl) << ", edge " << run.edge.shape.source << "\n";

    // second simulation: inv_1 as pre-driver, loaded to the check's slew
    std::map<bool, LoadTrial> loads = searchLoads(bench, outputRises, kDriverSlew, folder, verbose, out);
    std::vector<EdgeCopy> copies;
    InputEdge ramp;
    for (bool rises : {true, false}) {
      const LoadTrial &trial = loads.at(rises);
      std::string name = edgeName(rises);
      copies.push_back(driverCopy(bench, name + "_driver", rises, outputRises[rises], trial.load));
      copies.push_back(directCopy(bench, run.edge, name + "_edge", rises, outputRises[rises], trial.slew, true));
      copies.push_back(directCopy(bench, ramp, name + "_ramp", rises, outputRises[rises], trial.slew, true));
    }
    std::string deck = folder + "/edge_driver.sp";
    auto figures = runCopies(bench, copies, deck, "the stored edge and a ramp against inv_1",
                             lastTime(copies) + kSettle, kTimedStep);
    bool pass = true;
    for (bool rises : {true, false}) {
      std::string name = edgeName(rises);
      const CopyFigures &driver = figures.at(name + "_driver"), &edge = figures.at(name + "_edge"),
                        &straight = figures.at(name + "_ramp");
      const LoadTrial &trial = loads.at(rises);
      bool steady = slewHeld(driver.slew, trial.slew), matches = edgeMatchesDriver(edge.delay, driver.delay),
           apart = rampApart(straight.delay, driver.delay);
      auto difference = [&](double delay) {
        return picoseconds(delay - driver.delay) + " (" + percent((delay - driver.delay) / driver.delay);
      };
      out << "  " << name << " input: inv_1 into " << femtofarads(trial.load) << " gives slew "
          << picoseconds(driver.slew) << " (" << picoseconds(trial.slew) << " in the search, bound "
          << percent(kEdgeSlewShare) << "): " << verdict(steady) << ", delay " << picoseconds(driver.delay) << "\n"
          << "    stored edge at " << picoseconds(edge.slew) << ": delay " << picoseconds(edge.delay) << ", "
          << difference(edge.delay) << ", bound " << percent(kDriverShare) << "): " << verdict(matches) << "\n"
          << "    ramp at " << picoseconds(straight.slew) << ": delay " << picoseconds(straight.delay) << ", "
          << difference(straight.delay) << ", must miss " << percent(kDriverShare) << "): " << verdict(apart)
          << "\n";
      if (!steady)
        error << "check edge: " << name << " input: inv_1 gave " << picoseconds(driver.slew) << " on " << deck
              << " but " << picoseconds(trial.slew) << " in the load search, more than " << percent(kEdgeSlewShare)
              << " apart\n";
      if (!matches)
        error << "check edge: " << name << " input: the delay behind the stored edge, " << picoseconds(edge.delay)
              << ", is not within " << percent(kDriverShare) << " of the delay behind inv_1, "
              << picoseconds(driver.delay) << "\n";
      if (!apart)
        error << "check edge: " << name << " input: a ramp gives " << picoseconds(straight.delay)
              << ", also within " << percent(kDriverShare) << " of inv_1's " << picoseconds(driver.delay)
              << ", so the check cannot tell the stored edge from a ramp\n";
      pass = pass && steady && matches && apart;
    }

    // the stretched edge's slew on a deck, at both ends of the base axis
    copies.clear();
    std::vector<double> slews;
    for (bool rises : {true, false})
      for (const auto &[end, slew] : {std::make_pair("least", axis.front()), std::make_pair("most", axis.back())}) {
        copies.push_back(directCopy(bench, run.edge, edgeName(rises) + "_" + end, rises, outputRises[rises], slew,
                                    false));
        slews.push_back(slew);
      }
    deck = folder + "/edge_slews.sp";
    double stop = 1.2 * lastTime(copies);
    figures = runCopies(bench, copies, deck, "the stored edge stretched to the ends of the slew axis", stop,
                        stop / kSlewsSteps);
    for (size_t k = 0; k < copies.size(); ++k) {
      const EdgeCopy &copy = copies[k];
      double slew = slews[k];
      double measured = figures.at(copy.name).slew;
      bool held = slewHeld(measured, slew);
      out << "  " << edgeName(copy.inputRises) << " input stretched to " << picoseconds(slew) << ": slew on the deck "
          << picoseconds(measured) << " (" << percent((measured - slew) / slew) << ", bound " << percent(kEdgeSlewShare)
          << "): " << verdict(held) << "\n";
      if (!held)
        error << "check edge: " << copy.name << " on " << deck << ": the slew " << picoseconds(measured)
              << " is not within " << percent(kEdgeSlewShare) << " of " << picoseconds(slew) << "\n";
      pass = pass && held;
    }
    if (verbose)
      out << "    decks " << folder << "/edge_driver.sp and " << deck << "\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check edge: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
