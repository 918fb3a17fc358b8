#include "characterise/second.h"
#include "characterise/grid.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>

namespace unceff {

namespace fs = std::filesystem;

namespace {

// One arc of one cell that a check runs on, with the output edge its input edge must give
struct CheckArc {
  std::string cell, input, output;
  std::map<std::string, int> sideLevels;
  bool inputRises = true, outputRises = false;
};

// Every check uses a22oi_1, A1 rising and Y falling, with A2 high and both B inputs low
const CheckArc kA22oi = {"a22oi_1", "A1", "Y", {{"A2", 1}, {"B1", 0}, {"B2", 0}}, true, false};
// check ac also takes buf_8, whose inner stage runs on the quiet supplies
const CheckArc kBuf8 = {"buf_8", "A", "X", {}, true, true};
const std::vector<CheckArc> kAcArcs = {kA22oi, kBuf8};

// Small-signal runs use a 1 V source at 100 MHz and 1 GHz, where a22oi_1 and buf_8 at ss give a flat Cin and Cp
constexpr double kAcFrequency = 100e6;
constexpr double kAcAmplitude = 1;
constexpr double kFrequencyMatch = 1e-6;
constexpr double kPi = 3.14159265358979323846;

// Hookup point, and the first window after the ramp
constexpr double kHookupSlew = 0.5e-9;
constexpr double kHookupLoad = 5e-15;
constexpr double kHookupWindow = 2e-9;

constexpr double kIndexMatch = 1e-9;
constexpr int kDigits = 10;

bool sameIndex(double a, double b) { return std::fabs(a - b) <= kIndexMatch * std::max(std::fabs(a), std::fabs(b)); }

std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 4) + " fF"; }
std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }
std::string percent(double share) { return formatNumber(share * 100, 3) + " %"; }
std::string hertz(double frequency) {
  return frequency >= 1e9 ? formatNumber(frequency / 1e9) + " GHz" : formatNumber(frequency / 1e6) + " MHz";
}
std::string verdict(bool pass) { return pass ? "pass" : "FAIL"; }

std::string shellQuoted(const std::string &text) {
  std::string result = "'";
  for (char c : text)
    result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

std::string stateLabel(const CheckArc &arc) { return SideState{arc.sideLevels}.label(); }

SeriesKey arcKey(const std::string &cell, const CheckArc &arc, bool inputRises) {
  return {cell, arc.input, arc.output, stateLabel(arc), inputRises ? "rise" : "fall"};
}

// The lowest-supply corner among the run's, from the corner.json of each.
std::string lowestCorner(const Run &run) {
  std::string lowest;
  double voltage = 0;
  for (const std::string &corner : run.corners) {
    Corner read = cornerFromJson(nlohmann::json::parse(readFile(run.paths(corner).cornerJson())));
    if (lowest.empty() || read.voltage < voltage) {
      lowest = corner;
      voltage = read.voltage;
    }
  }
  if (lowest.empty())
    throw Error("the run has no corner");
  return lowest;
}

// The series of the arc's own input edge, which must give the arc's output edge.
Series arcSeries(const CellFunction &function, const CheckArc &wanted) {
  std::string label = stateLabel(wanted);
  for (const Arc &arc : function.arcs) {
    if (arc.input != wanted.input || arc.output != wanted.output)
      continue;
    for (const SideState &state : arc.states)
      if (state.label() == label) {
        Series series{function.cell, arc, state, wanted.inputRises};
        series.arc.states.clear();
        if (series.outputRises() != wanted.outputRises)
          throw Error(function.cell + ": " + series.label() + ", the check wants " + wanted.output + " " +
                      (wanted.outputRises ? "rising" : "falling"));
        return series;
      }
  }
  throw Error(function.cell + ": no arc " + wanted.input + " -> " + wanted.output + " in state " + label);
}

const Figures &figureAt(const std::vector<Figures> &figures, const SeriesKey &key, double slew, double load,
                        const std::string &path) {
  for (const Figures &figure : figures)
    if (seriesOf(figure.point) == key && sameIndex(figure.point.slew, slew) && sameIndex(figure.point.load, load)) {
      if (!figure.ok)
        throw Error(path + ": " + describeSeries(key) + " at slew " + picoseconds(slew) + " load " +
                    femtofarads(load) + " failed: " + figure.reason);
      return figure;
    }
  throw Error(path + ": no figures for " + describeSeries(key) + " at slew " + picoseconds(slew) + " load " +
              femtofarads(load));
}

const PointRecord &pointAt(const std::vector<PointRecord> &points, const SeriesKey &key, double slew, double load,
                           const std::string &path) {
  for (const PointRecord &point : points)
    if (seriesOf(point) == key && sameIndex(point.slew, slew) && sameIndex(point.load, load)) {
      if (!point.ok)
        throw Error(path + ": " + describeSeries(key) + " at slew " + picoseconds(slew) + " failed: " + point.reason);
      return point;
    }
  throw Error(path + ": no point of " + describeSeries(key) + " at slew " + picoseconds(slew) + " load " +
              femtofarads(load));
}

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

std::string checksFolder(const Run &run, const std::string &corner) {
  std::string folder = run.paths(corner).root + "/checks";
  fs::create_directories(folder);
  return folder;
}

} // namespace

std::vector<AcRow> parseAcTable(const std::string &log, const std::string &where) {
  const std::vector<std::string> wanted = {"frequency_hz", "current_real", "current_imag"};
  std::vector<std::string> lines = split(log, '\n');
  size_t at = 0;
  std::vector<std::string> header;
  for (; at < lines.size(); ++at) {
    std::vector<std::string> words = splitWords(lines[at]);
    if (!words.empty() && words[0] == "Index" &&
        std::all_of(wanted.begin(), wanted.end(),
                    [&](const std::string &name) { return std::find(words.begin(), words.end(), name) != words.end(); })) {
      header = words;
      break;
    }
  }
  if (header.empty())
    throw Error(where + ": no ac table with " + wanted[0] + ", " + wanted[1] + " and " + wanted[2]);
  std::vector<size_t> columns;
  for (const std::string &name : wanted)
    columns.push_back(size_t(std::find(header.begin(), header.end(), name) - header.begin()));

  std::vector<AcRow> rows;
  for (++at; at < lines.size(); ++at) {
    std::string line = trim(lines[at]);
    if (startsWith(line, "---"))
      continue;
    std::vector<std::string> words = splitWords(line);
    bool indexed = !words.empty() && std::all_of(words[0].begin(), words[0].end(), [](char c) { return c >= '0' && c <= '9'; });
    if (!indexed)
      break;
    std::string place = where + ": line " + std::to_string(at + 1);
    if (words.size() != header.size())
      throw Error(place + ": " + std::to_string(words.size()) + " fields, expected " + std::to_string(header.size()));
    if (words[0] != std::to_string(rows.size()))
      throw Error(place + ": row " + words[0] + " where row " + std::to_string(rows.size()) + " was expected");
    AcRow row;
    row.frequency = parseNumber(words[columns[0]], place + ", " + wanted[0]);
    row.real = parseNumber(words[columns[1]], place + ", " + wanted[1]);
    row.imag = parseNumber(words[columns[2]], place + ", " + wanted[2]);
    rows.push_back(row);
  }
  if (rows.empty())
    throw Error(where + ": the ac table has no rows");
  return rows;
}

double smallSignalCapacitance(const AcRow &row, double amplitude) {
  if (!(row.frequency > 0) || !(amplitude > 0))
    throw Error("small-signal capacitance needs a positive frequency and amplitude, got " +
                formatNumber(row.frequency) + " Hz and " + formatNumber(amplitude) + " V");
  return row.imag / (2 * kPi * row.frequency * amplitude);
}

std::map<std::string, double> parseMeasures(const std::string &log, const std::vector<std::string> &names,
                                            const std::string &where) {
  std::map<std::string, double> values;
  std::vector<std::string> lines = split(log, '\n');
  for (const std::string &name : names) {
    for (size_t at = 0; at < lines.size(); ++at) {
      std::vector<std::string> words = splitWords(lines[at]);
      if (words.size() >= 2 && words[0] == "meas" && std::find(words.begin(), words.end(), name) != words.end() &&
          lines[at].find("failed!") != std::string::npos)
        throw Error(where + ": measure " + name + " failed: " + trim(lines[at]));
      if (words.size() >= 3 && words[0] == name && words[1] == "=") {
        values[name] = parseNumber(words[2], where + ": line " + std::to_string(at + 1) + ", " + name);
        break;
      }
    }
    if (!values.count(name))
      throw Error(where + ": no result for measure " + name);
  }
  return values;
}

std::string failingLine(const std::string &log) {
  for (const std::string &line : split(log, '\n'))
    for (const char *mark : {"Error", "error:", "Timestep too small", "simulation(s) aborted", "no such command",
                             "failed!"})
      if (line.find(mark) != std::string::npos)
        return trim(line);
  return "";
}

bool agreeWithin(double first, double second, double share) {
  if (!std::isfinite(first) || !std::isfinite(second))
    return false;
  return std::fabs(first - second) <= share * 0.5 * std::fabs(first + second);
}

bool withinFactor(double ours, double theirs, double factor) {
  if (!std::isfinite(ours) || !std::isfinite(theirs) || !(ours > 0) || !(theirs > 0))
    return false;
  double ratio = ours / theirs;
  return ratio <= factor && ratio >= 1 / factor;
}

double EdgeGap::difference() const { return std::fabs(rise - fall); }

double EdgeGap::share() const { return difference() / (0.5 * (rise + fall)); }

EdgeGap widestEdgeGap(const std::vector<Figures> &figures, const SeriesKey &rise, const SeriesKey &fall) {
  EdgeGap widest;
  size_t searched = 0;
  for (const Figures &up : figures) {
    if (!(seriesOf(up.point) == rise) || !up.ok)
      continue;
    for (const Figures &down : figures) {
      if (!(seriesOf(down.point) == fall) || !down.ok || !sameIndex(up.point.slew, down.point.slew) ||
          !sameIndex(up.point.load, down.point.load))
        continue;
      if (!(up.cin > 0) || !(down.cin > 0))
        throw Error(describeSeries(rise) + " and its fall at slew " + picoseconds(up.point.slew) + " load " +
                    femtofarads(up.point.load) + ": Cin " + femtofarads(up.cin) + " and " + femtofarads(down.cin) +
                    " are not both positive");
      EdgeGap gap;
      gap.slew = up.point.slew;
      gap.load = up.point.load;
      gap.rise = up.cin;
      gap.fall = down.cin;
      if (searched == 0 || gap.share() > widest.share())
        widest = gap;
      ++searched;
      break;
    }
  }
  if (searched == 0)
    throw Error("no good point common to " + describeSeries(rise) + " and " + describeSeries(fall));
  widest.searched = searched;
  return widest;
}

bool edgesApart(const EdgeGap &gap) { return gap.share() >= kEdgeGapFloor; }

bool edgeAgrees(double ours, double theirs, const EdgeGap &gap) {
  return std::isfinite(theirs) && std::fabs(ours - theirs) < kEdgeShare * gap.difference();
}

std::string tieBodies(const std::string &deck, const CellView &cell, const Kit &kit) {
  std::vector<std::string> lines = split(deck, '\n');
  int tied = 0;
  for (const Port &port : cell.ports) {
    if ((port.use != "power" && port.use != "ground") || port.name == kit.power || port.name == kit.ground)
      continue;
    std::string source = "v" + nodeOf(port.name);
    std::string rail = nodeOf(port.use == "power" ? kit.power : kit.ground);
    auto found = std::find_if(lines.begin(), lines.end(),
                              [&](const std::string &line) { return startsWith(line, source + " "); });
    if (found == lines.end())
      throw Error(cell.name + ": the deck has no body source " + source + " to tie to " + rail);
    *found = source + " " + nodeOf(port.name) + " " + rail + " 0";
    ++tied;
  }
  if (tied == 0)
    throw Error(cell.name + " has no body pin apart from " + kit.power + " and " + kit.ground);
  std::string text;
  for (size_t k = 0; k < lines.size(); ++k)
    text += lines[k] + (k + 1 < lines.size() ? "\n" : "");
  return text;
}

bool hookupSplits(double tied, double apart) {
  return std::isfinite(tied) && std::isfinite(apart) && std::fabs(tied - apart) > kHookupSplit;
}

CornerMatch matchAcrossCorners(const std::vector<PointRecord> &first, const std::vector<PointRecord> &second) {
  for (const PointRecord &a : first) {
    if (!a.ok)
      continue;
    for (const PointRecord &b : second)
      if (b.ok && seriesOf(a) == seriesOf(b) && sameIndex(a.slew, b.slew) && sameIndex(a.load, b.load))
        return {a, b, true};
  }
  CornerMatch nearest;
  double best = 0;
  bool found = false;
  for (const PointRecord &a : first) {
    if (!a.ok)
      continue;
    for (const PointRecord &b : second) {
      if (!b.ok || !(seriesOf(a) == seriesOf(b)))
        continue;
      double distance = std::fabs(std::log(a.slew / b.slew)) + std::fabs(std::log(a.load / b.load));
      if (std::isfinite(distance) && (!found || distance < best)) {
        nearest = {a, b, false};
        best = distance;
        found = true;
      }
    }
  }
  if (!found)
    throw Error("the two corners have no good point of a common series");
  return nearest;
}

bool delaysDiffer(double first, double second) {
  if (!std::isfinite(first) || !std::isfinite(second))
    return false;
  return std::fabs(first - second) > kCornerSplit * 0.5 * std::fabs(first + second);
}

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
    sources += "v" + nodeOf(pin) + " " + nodeOf(pin) + " 0 " + formatNumber(level->second, kDigits) + "\n";
  }
  sources += "v" + nodeOf(probe) + " " + nodeOf(probe) + " 0 dc " + formatNumber(bias, kDigits) + " ac " +
             formatNumber(amplitude, kDigits) + "\n";
  std::string loadLines;
  for (const auto &[pin, cl] : loads) {
    if (pin == probe)
      throw Error(context.cell.name + ": the probed pin " + probe + " cannot carry a load");
    loadLines += "cl_" + nodeOf(pin) + " " + nodeOf(pin) + " 0 " + formatNumber(cl, kDigits) + "\n";
  }
  auto values = benchValues(context);
  values["purpose"] = purpose;
  values["sources"] = sources;
  values["loads"] = loadLines;
  values["probe"] = "v" + nodeOf(probe);
  values["low"] = formatNumber(low, kDigits);
  values["high"] = formatNumber(10 * low, kDigits);
  return fillTemplate(readTemplate(context.root, "ac"), values, "spice/ac.sp");
}

std::string edgeChargeDeck(const BenchContext &context, const std::string &input, bool inputRises,
                           const std::map<std::string, int> &sideLevels, const std::string &output, double slew,
                           double cl, double stop, double step) {
  double vdd = context.corner.voltage;
  double ramp = rampLength(context.corner, inputRises, slew);
  double start = rampStart(ramp);
  std::string inputs;
  bool driven = false;
  for (const std::string &pin : context.cell.inputs()) {
    std::string node = nodeOf(pin);
    if (pin == input) {
      double from = inputRises ? 0 : vdd, to = inputRises ? vdd : 0;
      inputs += "v" + node + " " + node + " 0 pwl(0 " + formatNumber(from, kDigits) + " " +
                formatNumber(start, 12) + " " + formatNumber(from, kDigits) + " " + formatNumber(start + ramp, 12) +
                " " + formatNumber(to, kDigits) + " " + formatNumber(10 * stop, 12) + " " +
                formatNumber(to, kDigits) + ")\n";
      driven = true;
      continue;
    }
    auto level = sideLevels.find(pin);
    if (level == sideLevels.end())
      throw Error(context.cell.name + ": the edge charge bench has no side level for " + pin);
    inputs += "v" + node + " " + node + " 0 " + formatNumber(level->second * vdd, kDigits) + "\n";
  }
  if (!driven)
    throw Error(context.cell.name + " has no input " + input);
  std::vector<std::string> outputs = context.cell.outputs();
  if (std::find(outputs.begin(), outputs.end(), output) == outputs.end())
    throw Error(context.cell.name + " has no output " + output);
  std::string loads;
  for (const std::string &pin : outputs)
    loads += "cl_" + nodeOf(pin) + " " + nodeOf(pin) + " 0 " + formatNumber(cl, kDigits) + "\n";

  auto values = benchValues(context);
  values["edge"] = input + (inputRises ? " rise" : " fall");
  values["inputs"] = inputs;
  values["loads"] = loads;
  values["step"] = formatNumber(step, 6);
  values["stop"] = formatNumber(stop, kDigits);
  values["input"] = nodeOf(input);
  values["source"] = "v" + nodeOf(input);
  values["level10"] = formatNumber((inputRises ? kChargeStart : kChargeStop) * vdd, kDigits);
  values["level90"] = formatNumber((inputRises ? kChargeStop : kChargeStart) * vdd, kDigits);
  values["direction"] = inputRises ? "rise" : "fall";
  return fillTemplate(readTemplate(context.root, "edge_charge"), values, "spice/edge_charge.sp");
}

std::string runBatch(const std::string &deckPath, const std::vector<std::string> &initCommands) {
  std::string defines;
  for (const std::string &command : initCommands) {
    std::vector<std::string> words = splitWords(command);
    if (words.size() != 2 || words[0] != "set")
      throw Error("init command '" + command + "' is not of the form 'set NAME=VALUE' that ngspice -b takes as -D");
    defines += " -D " + shellQuoted(words[1]);
  }
  fs::path deck = fs::absolute(deckPath);
  std::string logPath = (deck.parent_path() / (deck.stem().string() + ".log")).string();
  fs::remove(logPath);
  // -n keeps a user's .spiceinit out of the run; the kit's init commands come in as -D
  std::string command = "cd " + shellQuoted(deck.parent_path().string()) + " && ngspice -b -n" + defines + " " +
                        shellQuoted(deck.filename().string()) + " > " + shellQuoted(logPath) + " 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  std::string log = fs::exists(logPath) ? readFile(logPath) : "";
  if (status == -1 || !WIFEXITED(status))
    throw Error("ngspice -b " + deck.string() + " did not run to an exit (see " + logPath + ")");
  int code = WEXITSTATUS(status);
  if (code == 127)
    throw Error("ngspice is not on the PATH, needed for " + deck.string());
  if (code != 0)
    throw Error("ngspice -b " + deck.string() + " exited with " + std::to_string(code) + " (see " + logPath + ")");
  std::string failing = failingLine(log);
  if (!failing.empty())
    throw Error(logPath + ": " + failing);
  return log;
}

namespace {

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

  // Cin: the input biased at mid-supply, side inputs at their state, the point's load on the output
  std::map<std::string, double> levels;
  for (const auto &[pin, level] : arc.sideLevels)
    levels[pin] = level * vdd;
  std::string cinDeck = checks + "/ac_cin_" + arc.cell + ".sp";
  writeFileAtomic(cinDeck, acDeck(context, levels, arc.input, 0.5 * vdd, kAcAmplitude, kAcFrequency,
                                  {{arc.output, ours.point.cl}}, "Cin of " + arc.input));
  SmallSignal cin = smallSignalOf(parseAcTable(runBatch(cinDeck, context.kit.spiceInit), cinDeck), cinDeck);

  // Cp: the input at its level after the edge, the output on the AC source at mid-supply
  levels[arc.input] = arc.inputRises ? vdd : 0;
  std::string cpDeck = checks + "/ac_cp_" + arc.cell + ".sp";
  writeFileAtomic(cpDeck, acDeck(context, levels, arc.output, 0.5 * vdd, kAcAmplitude, kAcFrequency, {},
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

int checkAc(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  std::string corner;
  try {
    corner = lowestCorner(run);
  } catch (const std::exception &failure) {
    error << "check ac: " << failure.what() << "\n";
    return 1;
  }
  // every arc runs, so that one that cannot run still leaves the others' figures
  bool pass = true;
  for (const CheckArc &arc : kAcArcs) {
    try {
      pass = checkAcArc(run, corner, arc, verbose, out, error) && pass;
    } catch (const std::exception &failure) {
      std::string cell = run.config.kit.cellName(arc.cell), why = failure.what();
      error << "check ac: " << (startsWith(why, cell) ? why : cell + ": " + why) << "\n";
      pass = false;
    }
  }
  return pass ? 0 : 1;
}

int checkCinEdges(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kA22oi.cell);
    CellInputs inputs = cellInputs(run, corner, cell);
    const BenchContext &context = inputs.context;
    std::string folder = run.paths(corner).cell(cell);
    std::vector<Figures> figures = readFigures(folder + "/figures.csv");
    EdgeGap gap = widestEdgeGap(figures, arcKey(cell, kA22oi, true), arcKey(cell, kA22oi, false));
    out << "cin-edges " << corner << " " << cell << " " << kA22oi.input << " [" << stateLabel(kA22oi) << "] at slew "
        << picoseconds(gap.slew) << ", load " << femtofarads(gap.load) << " (widest of " << gap.searched
        << " points): rise " << femtofarads(gap.rise) << ", fall " << femtofarads(gap.fall) << ", difference "
        << femtofarads(gap.difference()) << " (" << percent(gap.share()) << " of the mean)\n";
    if (!edgesApart(gap)) {
      error << "check cin-edges: the edges differ by " << percent(gap.share()) << " of their mean, below "
            << percent(kEdgeGapFloor) << ", so the check cannot tell them apart\n";
      return 1;
    }

    std::vector<PointRecord> points = readPoints(folder + "/points.csv");
    std::string checks = checksFolder(run, corner);
    double bound = kEdgeShare * gap.difference();
    bool pass = true;
    for (bool rises : {true, false}) {
      const PointRecord &point = pointAt(points, arcKey(cell, kA22oi, rises), gap.slew, gap.load, folder + "/points.csv");
      // the arc bench's own window and step, so that both integrate the same waveform
      double step = point.stop / (context.engine.steps * std::max(1, point.attempts));
      std::string deck = checks + "/edge_charge_" + (rises ? "rise" : "fall") + ".sp";
      writeFileAtomic(deck, edgeChargeDeck(context, kA22oi.input, rises, kA22oi.sideLevels, kA22oi.output, point.slew, point.cl,
                                           point.stop, step));
      auto measures = parseMeasures(runBatch(deck, context.kit.spiceInit), {"input_10", "input_90", "input_charge"},
                                    deck);
      double theirs = chargeCapacitance(measures.at("input_charge"), context.corner.voltage);
      double ours = rises ? gap.rise : gap.fall;
      bool agrees = edgeAgrees(ours, theirs, gap);
      out << "  " << (rises ? "rise" : "fall") << ": ours " << femtofarads(ours) << ", ngspice " << femtofarads(theirs)
          << ", difference " << femtofarads(std::fabs(ours - theirs)) << ", bound " << femtofarads(bound) << ": "
          << verdict(agrees) << "\n";
      if (verbose)
        out << "    deck " << deck << ", input at 10 % " << picoseconds(measures.at("input_10")) << " (ours "
            << picoseconds(point.inputAt10) << "), at 90 % " << picoseconds(measures.at("input_90")) << " (ours "
            << picoseconds(point.inputAt90) << ")\n";
      if (!agrees)
        error << "check cin-edges: " << (rises ? "rise" : "fall") << " edge: ngspice's " << femtofarads(theirs)
              << " is not within " << femtofarads(bound) << " of ours " << femtofarads(ours) << "\n";
      pass = pass && agrees;
    }
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check cin-edges: " << failure.what() << "\n";
    return 1;
  }
}

int checkHookup(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kA22oi.cell);
    CellInputs inputs = cellInputs(run, corner, cell);
    const BenchContext &context = inputs.context;
    Series series = arcSeries(inputs.function, kA22oi);
    std::string checks = checksFolder(run, corner);
    std::string apartDeck = arcDeck(context);
    std::vector<std::string> names = {"hookup apart", "hookup tied"};
    std::vector<std::string> decks = {apartDeck, tieBodies(apartDeck, context.cell, context.kit)};
    std::vector<std::string> files = {checks + "/hookup_apart.csv", checks + "/hookup_tied.csv"};
    for (size_t k = 0; k < decks.size(); ++k) {
      fs::remove(files[k]);
      writeFileAtomic(checks + "/hookup_" + (k == 0 ? "apart" : "tied") + ".sp", decks[k]);
    }
    double cl = deckLoad(context.cell, kA22oi.output, kHookupLoad);
    auto failed = runForked(names, std::min(2, run.options.jobs), [&](size_t index) {
      Session session(context.kit.spiceInit);
      ArcBench bench(session, context, decks[index]);
      PointRecord point = bench.simulate(series, kHookupSlew, kHookupLoad, cl, kHookupWindow);
      writeFileAtomic(files[index], pointsHeader() + "\n" + toCsvRow(point) + "\n");
      return 0;
    });
    if (!failed.empty())
      throw Error("hookup run " + failed.front());

    std::vector<PointRecord> points;
    for (const std::string &file : files) {
      std::vector<PointRecord> read = readPoints(file);
      if (read.size() != 1)
        throw Error(file + ": " + std::to_string(read.size()) + " points, expected 1");
      if (!read.front().ok)
        throw Error(file + ": the point failed: " + read.front().reason);
      points.push_back(read.front());
    }
    double apart = cpOf(points[0]), tied = cpOf(points[1]);
    bool pass = hookupSplits(tied, apart);
    out << "hookup " << corner << " " << cell << " " << series.label() << " at slew " << picoseconds(kHookupSlew)
        << ", load " << femtofarads(kHookupLoad) << "\n";
    out << "  bodies apart: Cp " << femtofarads(apart) << ", delay " << picoseconds(delayOf(points[0])) << "\n";
    out << "  bodies tied: Cp " << femtofarads(tied) << ", delay " << picoseconds(delayOf(points[1])) << "\n";
    out << "  difference " << femtofarads(std::fabs(apart - tied)) << " (must exceed " << femtofarads(kHookupSplit)
        << "): " << verdict(pass) << "\n";
    if (verbose)
      out << "    decks in " << checks << "\n";
    if (!pass)
      error << "check hookup: Cp " << femtofarads(apart) << " apart and " << femtofarads(tied)
            << " tied differ by no more than " << femtofarads(kHookupSplit) << "\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check hookup: " << failure.what() << "\n";
    return 1;
  }
}

int checkCorners(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    if (run.corners.size() < 2)
      throw Error("the run holds " + std::to_string(run.corners.size()) + " corner, the check needs two");
    std::string cell = run.config.kit.cellName(kA22oi.cell);
    std::vector<std::string> corners(run.corners.begin(), run.corners.begin() + 2);
    std::vector<std::string> folders, files;
    for (const std::string &corner : corners) {
      folders.push_back(run.paths(corner).cell(cell));
      files.push_back(folders.back() + "/points.csv");
      if (!fs::exists(files.back()))
        throw Error("no points file " + files.back() + " for " + cell + " at " + corner);
    }
    bool apart = fs::absolute(folders[0]).lexically_normal() != fs::absolute(folders[1]).lexically_normal() &&
                 !fs::equivalent(folders[0], folders[1]);
    CornerMatch match = matchAcrossCorners(readPoints(files[0]), readPoints(files[1]));
    double first = delayOf(match.first), second = delayOf(match.second);
    bool differ = delaysDiffer(first, second);
    double share = std::fabs(first - second) / (0.5 * std::fabs(first + second));
    out << "corners " << describeSeries(seriesOf(match.first))
        << (match.exact ? ", the same point" : ", the nearest points") << "\n";
    for (size_t k = 0; k < 2; ++k) {
      const PointRecord &point = k == 0 ? match.first : match.second;
      out << "  " << corners[k] << ": slew " << picoseconds(point.slew) << ", load " << femtofarads(point.load)
          << ", delay " << picoseconds(delayOf(point)) << (verbose ? " in " + files[k] : "") << "\n";
    }
    out << "  delays differ by " << percent(share) << " (must exceed " << percent(kCornerSplit) << "), folders "
        << (apart ? "differ" : "are the same") << ": " << verdict(differ && apart) << "\n";
    if (!differ)
      error << "check corners: the delays at " << corners[0] << " and " << corners[1] << " differ by "
            << percent(share) << ", not more than " << percent(kCornerSplit) << "\n";
    if (!apart)
      error << "check corners: " << corners[0] << " and " << corners[1] << " share the folder " << folders[0] << "\n";
    return differ && apart ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check corners: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
