#include "check/ac.h"
#include "check/batch.h"
#include "check/support.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>

namespace unceff {

std::string acDeck(const BenchContext &context, const std::map<std::string, double> &levels,
                   const std::string &probe, double bias, double amplitude, double low,
                   const std::map<std::string, double> &loads, const std::string &purpose) {
  bool known = std::any_of(context.cell.ports.begin(), context.cell.ports.end(),
                           [&](const Port &port) { return port.name == probe && port.use == "signal"; });
  if (!known)
    throw Error(context.cell.name + " has no signal pin " + probe + " to probe");
  std::string sources;
  for (const std::string &pin : context.cell.inputs()) {
    if (pin == probe)
      continue;
    auto level = levels.find(pin);
    if (level == levels.end())
      throw Error(context.cell.name + ": the small-signal bench has no level for input " + pin);
    sources += "v" + nodeOf(pin) + " " + nodeOf(pin) + " 0 " + formatNumber(level->second, kDeckDigits) + "\n";
  }
  sources += "v" + nodeOf(probe) + " " + nodeOf(probe) + " 0 dc " + formatNumber(bias, kDeckDigits) + " ac " +
             formatNumber(amplitude, kDeckDigits) + "\n";
  std::string loadLines;
  for (const auto &[pin, cl] : loads) {
    if (pin == probe)
      throw Error(context.cell.name + ": the probed pin " + probe + " cannot carry a load");
    loadLines += "cl_" + nodeOf(pin) + " " + nodeOf(pin) + " 0 " + formatNumber(cl, kDeckDigits) + "\n";
  }
  auto values = benchValues(context);
  values["purpose"] = purpose;
  values["sources"] = sources;
  values["loads"] = loadLines;
  values["probe"] = "v" + nodeOf(probe);
  values["low"] = formatNumber(low, kDeckDigits);
  values["high"] = formatNumber(10 * low, kDeckDigits);
  return fillTemplate(readTemplate(context.root, "ac"), values, "spice/ac.sp");
}

namespace {

// check ac also takes buf_8, whose inner stage runs on the quiet supplies. fa_1's SUM, whose stage has a metered
// pair of its own, is check ac-fa_1, so that its result stands apart from the other two.
const CheckArc kBuf8 = {"buf_8", "A", "X", {}, true, true};
const CheckArc kFullAdder = {"fa_1", "A", "SUM", {{"B", 1}, {"CIN", 0}}, true, false};

// Small-signal runs use a 1 V source at 100 MHz and 1 GHz, where a22oi_1 and buf_8 at ss give a flat Cin and Cp
constexpr double kAcFrequency = 100e6;
constexpr double kAcAmplitude = 1;
constexpr double kFrequencyMatch = 1e-6;

// Capacitances at the two frequencies of an ac run.
struct SmallSignal {
  double low = 0, high = 0;
};

SmallSignal smallSignalOf(const std::vector<AcRow> &rows, const std::string &where) {
  if (rows.size() != 2)
    throw Error(where + ": " + std::to_string(rows.size()) + " ac rows, expected 2");
  for (size_t k = 0; k < 2; ++k) {
    double expected = kAcFrequency * (k == 0 ? 1 : 10);
    if (std::fabs(rows[k].frequency - expected) > kFrequencyMatch * expected)
      throw Error(where + ": ac row " + std::to_string(k) + " is at " + formatNumber(rows[k].frequency) +
                  " Hz, expected " + formatNumber(expected) + " Hz");
  }
  return {smallSignalCapacitance(rows[0], kAcAmplitude), smallSignalCapacitance(rows[1], kAcAmplitude)};
}

// One arc of check ac. Prints its figures and returns whether both Cin and Cp agree; an arc that cannot run
// throws.
bool checkAcArc(const Run &run, const std::string &corner, const CheckArc &arc, bool verbose, std::ostream &out,
                std::ostream &error) {
  std::string cell = run.config.kit.cellName(arc.cell);
  CellInputs inputs = cellInputs(run, corner, cell);
  const BenchContext &context = inputs.context;
  Series series = arcSeries(inputs.function, arc);
  std::string folder = run.paths(corner).cell(cell);
  CellGrid grid = readGrid(folder + "/grid.toml");
  double slew = middleOf(grid.slews), load = middleOf(grid.loadsOf(arc.output));
  std::vector<Figures> figures = readFigures(folder + "/figures.csv");
  const Figures &ours = figureAt(figures, arcKey(cell, arc, arc.inputRises), slew, load, folder + "/figures.csv");
  double vdd = context.corner.voltage;
  std::string checks = checksFolder(run, corner);

  // Cin: the input biased at mid-supply, side inputs at their state, the point's load on every output
  std::map<std::string, double> levels, loads;
  for (const auto &[pin, level] : arc.sideLevels)
    levels[pin] = level * vdd;
  for (const std::string &pin : context.cell.outputs())
    loads[pin] = ours.point.cl;
  std::string cinDeck = checks + "/ac_cin_" + arc.cell + ".sp";
  writeFileAtomic(cinDeck, acDeck(context, levels, arc.input, 0.5 * vdd, kAcAmplitude, kAcFrequency, loads,
                                  "Cin of " + arc.input));
  SmallSignal cin = smallSignalOf(parseAcTable(runBatch(cinDeck, context.kit.spiceInit), cinDeck), cinDeck);

  // Cp: the input at its level after the edge, the output on the AC source at mid-supply
  levels[arc.input] = arc.inputRises ? vdd : 0;
  loads.erase(arc.output);
  std::string cpDeck = checks + "/ac_cp_" + arc.cell + ".sp";
  writeFileAtomic(cpDeck, acDeck(context, levels, arc.output, 0.5 * vdd, kAcAmplitude, kAcFrequency, loads,
                                 "Cp of " + arc.output));
  SmallSignal cp = smallSignalOf(parseAcTable(runBatch(cpDeck, context.kit.spiceInit), cpDeck), cpDeck);

  out << "ac " << corner << " " << cell << " " << series.label() << " at slew " << picoseconds(slew) << ", load "
      << femtofarads(load) << "\n";
  bool pass = true;
  auto report = [&](const char *name, double figure, const SmallSignal &small, const std::string &deck) {
    bool flat = agreeWithin(small.low, small.high, kFlatShare);
    bool close = withinFactor(figure, small.low, kSecondFactor);
    out << "  " << cell << " " << name << ": ours " << femtofarads(figure) << ", small-signal "
        << femtofarads(small.low) << " at " << hertz(kAcFrequency) << " and " << femtofarads(small.high) << " at "
        << hertz(10 * kAcFrequency) << ", ratio " << formatNumber(figure / small.low, 4) << " (bound "
        << formatNumber(kSecondFactor) << "): " << verdict(flat && close) << "\n";
    if (verbose)
      out << "    deck " << deck << "\n";
    if (!flat)
      error << "check ac: " << cell << " " << name << " is not flat: " << femtofarads(small.low) << " and "
            << femtofarads(small.high) << " differ by more than " << percent(kFlatShare) << "\n";
    if (!close)
      error << "check ac: " << cell << " " << name << " of ours " << femtofarads(figure)
            << " is outside a factor of " << formatNumber(kSecondFactor) << " of the small-signal "
            << femtofarads(small.low) << "\n";
    pass = pass && flat && close;
  };
  report("Cin", ours.cin, cin, cinDeck);
  report("Cp", ours.cp, cp, cpDeck);
  return pass;
}

} // namespace

namespace {

int checkAcArcs(const Run &run, const std::string &name, const std::vector<CheckArc> &arcs, bool verbose,
                std::ostream &out, std::ostream &error) {
  std::string corner;
  try {
    corner = lowestCorner(run);
  } catch (const std::exception &failure) {
    error << "check " << name << ": " << failure.what() << "\n";
    return 1;
  }
  // every arc runs, so that one that cannot run still leaves the others' figures
  bool pass = true;
  for (const CheckArc &arc : arcs) {
    try {
      pass = checkAcArc(run, corner, arc, verbose, out, error) && pass;
    } catch (const std::exception &failure) {
      std::string cell = run.config.kit.cellName(arc.cell), why = failure.what();
      error << "check " << name << ": " << (startsWith(why, cell) ? why : cell + ": " + why) << "\n";
      pass = false;
    }
  }
  return pass ? 0 : 1;
}

} // namespace

int checkAc(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  return checkAcArcs(run, "ac", {kA22oi, kBuf8}, verbose, out, error);
}

int checkAcFullAdder(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  return checkAcArcs(run, "ac-fa_1", {kFullAdder}, verbose, out, error);
}

} // namespace unceff
