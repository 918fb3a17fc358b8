#include "study/chain.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

namespace unceff {

namespace {

constexpr int kNumberDigits = 10;
const char *const kNotMeasured = "output not measured by the chain";

std::string volts(double value) { return formatNumber(value, 10); }

bool isSupply(const Port &port) { return port.use == "power" || port.use == "ground"; }

bool hasSignal(const CellView &cell, const std::string &pin, bool output) {
  std::vector<std::string> pins = output ? cell.outputs() : cell.inputs();
  return std::find(pins.begin(), pins.end(), pin) != pins.end();
}

std::string node(const std::string &prefix, const std::string &port, const std::string &chain) {
  return prefix + nodeOf(port) + "_" + chain;
}

bool metered(const BenchContext &context, const std::string &port) {
  if (port == context.kit.power || port == context.kit.ground)
    return true;
  for (const auto &[output, pair] : context.outputSupplies)
    if (port == pair.power || port == pair.ground)
      return true;
  return false;
}

// Supply sources and X lines of one stage; signal ports take their nodes from signals.
std::string stageLines(const ChainStage &stage, const std::string &tag, const std::string &chain,
                       const std::map<std::string, std::string> &signals) {
  const BenchContext &context = stage.context;
  std::string lines, pins;
  for (const Port &port : context.cell.ports) {
    if (isSupply(port)) {
      std::string name = node(tag + "_", port.name, chain);
      double level = port.use == "power" ? context.corner.voltage : 0;
      lines += "v" + name + " " + name + " 0 " + volts(level) + (metered(context, port.name) ? "" : " $ not metered") +
               "\n";
      pins += " " + name;
      continue;
    }
    auto found = signals.find(port.name);
    if (found == signals.end())
      throw Error("chain " + chain + ": no node for pin " + port.name + " of " + context.cell.name);
    pins += " " + found->second;
  }
  std::string subckt = context.subckt.empty() ? context.cell.name : context.subckt;
  for (int copy = 1; copy <= stage.copies; ++copy)
    lines += "x" + tag + "_" + chain + "_" + std::to_string(copy) + pins + " " + subckt + "\n";
  return lines;
}

// Branches whose currents make up Idd - Iss of a stage's output
MeteredSources stageMeters(const BenchContext &context, const std::string &tag, const std::string &chain,
                           const std::string &output) {
  MeteredSources sources;
  sources.power.push_back("v" + node(tag + "_", context.kit.power, chain));
  sources.ground.push_back("v" + node(tag + "_", context.kit.ground, chain));
  if (context.outputSupplies.empty())
    return sources;
  auto pair = context.outputSupplies.find(output);
  if (pair == context.outputSupplies.end())
    throw Error(context.cell.name + ": output " + output + " has no metered supply pair of its own");
  sources.power.push_back("v" + node(tag + "_", pair->second.power, chain));
  sources.ground.push_back("v" + node(tag + "_", pair->second.ground, chain));
  return sources;
}

std::string inputNode(const Chain &chain) { return "in_" + chain.name; }
std::string middleNode(const Chain &chain) { return "mid_" + chain.name; }
std::string receiverNode(const Chain &chain) { return "rx_" + chain.name; }
std::string outputNode(const Chain &chain, const std::string &output) { return node("r_", output, chain.name); }
std::string sideNode(const Chain &chain, const std::string &pin) { return node("r_", pin, chain.name); }

std::string chainLines(const Chain &chain) {
  std::string lines = "* chain " + chain.name + ": " + std::to_string(chain.driver.copies) + " x " +
                      chain.driver.context.cell.name;
  lines += chain.receiver ? " into " + std::to_string(chain.receiver->copies) + " x " +
                                chain.receiver->context.cell.name + " pin " + chain.receiverInput
                          : std::string(" into a capacitor");
  lines += "\nvin_" + chain.name + " " + inputNode(chain) + " 0 pwl(0 0 1 0)\n";
  lines += stageLines(chain.driver, "d", chain.name,
                      {{chain.driverInput, inputNode(chain)}, {chain.driverOutput, middleNode(chain)}});
  lines += "vmeter_" + chain.name + " " + middleNode(chain) + " " + receiverNode(chain) + " 0\n";
  if (!chain.receiver)
    return lines + "cl_" + chain.name + " " + receiverNode(chain) + " 0 1f\n";

  const CellView &cell = chain.receiver->context.cell;
  std::map<std::string, std::string> signals;
  for (const std::string &pin : cell.inputs()) {
    if (pin == chain.receiverInput) {
      signals[pin] = receiverNode(chain);
      continue;
    }
    signals[pin] = sideNode(chain, pin);
    lines += "v" + sideNode(chain, pin) + " " + sideNode(chain, pin) + " 0 0\n";
  }
  for (const std::string &pin : cell.outputs()) {
    signals[pin] = outputNode(chain, pin);
    lines += "cl_" + outputNode(chain, pin) + " " + outputNode(chain, pin) + " 0 1f\n";
  }
  return lines + stageLines(*chain.receiver, "r", chain.name, signals);
}

std::vector<std::string> savedNames(const Chain &chain) {
  std::vector<std::string> names = {inputNode(chain), middleNode(chain), "vin_" + chain.name + "#branch",
                                    "vmeter_" + chain.name + "#branch"};
  for (const std::string &branch :
       meteredBranches(stageMeters(chain.driver.context, "d", chain.name, chain.driverOutput)))
    names.push_back(branch);
  if (!chain.receiver)
    return names;
  for (const std::string &output : chain.receiver->context.cell.outputs()) {
    names.push_back(outputNode(chain, output));
    for (const std::string &branch : meteredBranches(stageMeters(chain.receiver->context, "r", chain.name, output)))
      if (std::find(names.begin(), names.end(), branch) == names.end())
        names.push_back(branch);
  }
  return names;
}

std::string describe(const ChainPoint &point) {
  std::string text = point.experiment + " chain " + point.chain + " " + point.first.inputEdge + " input at " +
                     formatNumber(point.first.slew * 1e12, 4) + " ps";
  if (!point.second.cell.empty())
    text += ", " + point.second.cell + " " + point.second.input + " to " + point.second.output + " [" +
            point.second.state + "] at " + formatNumber(point.second.load * 1e15, 4) + " fF";
  return text;
}

const std::vector<std::string> &prefixColumns() {
  static const std::vector<std::string> list = {"experiment", "chain", "driver_copies", "receiver_copies",
                                                "output_measured", "ok", "reason", "attempts"};
  return list;
}

int countField(const std::string &text, const std::string &where) {
  std::string word = trim(text);
  if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos || word.size() > 6)
    throw Error(where + ": '" + word + "' is not a count");
  return std::stoi(word);
}

bool flagField(const std::string &text, const std::string &where) {
  std::string word = trim(text);
  if (word != "0" && word != "1")
    throw Error(where + ": '" + word + "' is neither 0 nor 1");
  return word == "1";
}

// The identity and setup of a chain point, before anything is measured.
ChainPoint identityOf(const Chain &chain, const ChainDrive &drive, const std::string &experiment, double vdd) {
  ChainPoint point;
  point.experiment = experiment;
  point.chain = chain.name;
  point.driverCopies = chain.driver.copies;
  point.receiverCopies = chain.receiver ? chain.receiver->copies : 0;
  point.outputMeasured = chain.receiver && drive.outputMeasured;
  bool middleRises = drive.inputRises != chain.driverInverts;

  PointRecord &first = point.first;
  first.cell = chain.driver.context.cell.name;
  first.input = chain.driverInput;
  first.output = chain.driverOutput;
  first.inputEdge = drive.inputRises ? "rise" : "fall";
  first.outputEdge = middleRises ? "rise" : "fall";
  first.benchEdge = chain.driver.context.edge.identity();
  first.slew = drive.slew;
  first.vdd = vdd;

  PointRecord &second = point.second;
  if (chain.receiver) {
    if (drive.series.inputRises != middleRises)
      throw Error(experiment + " chain " + chain.name + ": " + drive.series.label() +
                  " has the wrong input edge for this drive");
    second = pointOf(drive.series, 0, drive.load, drive.cl, vdd);
    second.cell = chain.receiver->context.cell.name;
  } else {
    second.cell = "capacitor";
    second.input = "C";
    second.output = "C";
    second.inputEdge = second.outputEdge = first.outputEdge;
    second.load = second.cl = drive.cl;
    second.vdd = vdd;
  }
  second.benchEdge = "chain";
  return point;
}

} // namespace

void checkChain(const Chain &chain) {
  std::string what = "chain " + chain.name;
  if (chain.name.empty() || chain.name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
    throw Error("chain name '" + chain.name + "' must be lower-case letters, digits and underscores");
  const CellView &driver = chain.driver.context.cell;
  if (chain.driver.copies < 1)
    throw Error(what + ": " + std::to_string(chain.driver.copies) + " copies of " + driver.name +
                ", a stage needs at least one");
  if (!hasSignal(driver, chain.driverInput, false) || !hasSignal(driver, chain.driverOutput, true) ||
      driver.inputs().size() != 1 || driver.outputs().size() != 1)
    throw Error(what + ": the driver " + driver.name + " must have the one input " + chain.driverInput +
                " and the one output " + chain.driverOutput);
  if (!chain.receiver)
    return;
  const CellView &receiver = chain.receiver->context.cell;
  if (chain.receiver->copies < 1)
    throw Error(what + ": " + std::to_string(chain.receiver->copies) + " copies of " + receiver.name +
                ", a stage needs at least one");
  if (!hasSignal(receiver, chain.receiverInput, false))
    throw Error(what + ": " + chain.receiverInput + " is not an input of " + receiver.name + " (inputs: " +
                listOf(receiver.inputs()) + ")");
}

std::string chainDeck(const std::string &root, const std::string &title, const std::vector<Chain> &chains) {
  if (chains.empty())
    throw Error(title + ": a chain deck needs at least one chain");
  std::set<std::string> names;
  std::vector<std::string> netlists;
  std::string lines;
  for (const Chain &chain : chains) {
    checkChain(chain);
    if (!names.insert(chain.name).second)
      throw Error(title + ": two chains named " + chain.name);
    for (const ChainStage *stage : {&chain.driver, chain.receiver ? &*chain.receiver : nullptr})
      if (stage && std::find(netlists.begin(), netlists.end(), stage->context.cell.netlist) == netlists.end())
        netlists.push_back(stage->context.cell.netlist);
    lines += chainLines(chain) + "\n";
  }
  const BenchContext &first = chains.front().driver.context;
  std::string includes;
  for (const std::string &netlist : netlists)
    includes += ".include \"" + netlist + "\"\n";
  std::map<std::string, std::string> values = {{"title", title},
                                               {"corner", first.corner.name},
                                               {"models", first.kit.models},
                                               {"section", first.corner.section},
                                               {"temperature", formatNumber(first.corner.temperature)},
                                               {"includes", includes},
                                               {"chains", lines}};
  return fillTemplate(readTemplate(root, "chain"), values, "spice/chain.sp");
}

std::string chainPointsHeader() {
  std::string header;
  for (const std::string &column : prefixColumns())
    header += (header.empty() ? "" : ",") + column;
  for (const char *stage : {"s1_", "s2_"})
    for (const std::string &column : split(pointsHeader(), ','))
      header += "," + std::string(stage) + column;
  return header;
}

std::string toCsvRow(const ChainPoint &point) {
  for (const std::string *text : {&point.experiment, &point.chain})
    if (text->empty() || text->find_first_of(",\n\r") != std::string::npos)
      throw Error("chain point " + describe(point) + ": '" + *text + "' is empty or holds a comma or line break");
  std::string reason = point.reason;
  std::replace(reason.begin(), reason.end(), ',', ';');
  std::replace(reason.begin(), reason.end(), '\n', ' ');
  return point.experiment + "," + point.chain + "," + std::to_string(point.driverCopies) + "," +
         std::to_string(point.receiverCopies) + "," + (point.outputMeasured ? "1" : "0") + "," +
         (point.ok ? "1" : "0") + "," + reason + "," + std::to_string(point.attempts) + "," +
         toCsvRow(point.first) + "," + toCsvRow(point.second);
}

ChainPoint chainPointFromCsv(const std::string &row, const std::string &where) {
  std::vector<std::string> fields = split(row, ',');
  size_t prefix = prefixColumns().size(), stage = split(pointsHeader(), ',').size();
  if (fields.size() != prefix + 2 * stage)
    throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                std::to_string(prefix + 2 * stage));
  ChainPoint point;
  point.experiment = fields[0];
  point.chain = fields[1];
  if (point.experiment.empty() || point.chain.empty())
    throw Error(where + ": the experiment and the chain must be named");
  point.driverCopies = countField(fields[2], where + ", driver_copies");
  point.receiverCopies = countField(fields[3], where + ", receiver_copies");
  point.outputMeasured = flagField(fields[4], where + ", output_measured");
  point.ok = flagField(fields[5], where + ", ok");
  point.reason = fields[6];
  point.attempts = countField(fields[7], where + ", attempts");
  auto join = [&](size_t from) {
    std::string text;
    for (size_t k = from; k < from + stage; ++k)
      text += (k == from ? "" : ",") + fields[k];
    return text;
  };
  point.first = pointFromCsv(join(prefix), where + ", stage 1");
  point.second = pointFromCsv(join(prefix + stage), where + ", stage 2");
  if (point.ok && !point.first.ok)
    throw Error(where + ": marked ok while stage 1 failed");
  if (point.ok && point.outputMeasured && !point.second.ok)
    throw Error(where + ": marked ok while stage 2 failed");
  return point;
}

std::vector<ChainPoint> readChainPoints(const std::string &path) {
  std::string text = readFile(path);
  std::vector<ChainPoint> points;
  size_t start = 0, number = 0;
  while (start < text.size()) {
    ++number;
    size_t end = text.find('\n', start);
    std::string where = path + ":" + std::to_string(number);
    if (end == std::string::npos)
      throw Error(where + ": last line was cut (no newline), so the job must be run again");
    std::string line = text.substr(start, end - start);
    start = end + 1;
    if (number == 1) {
      if (line != chainPointsHeader())
        throw Error(where + ": header does not match, expected " + chainPointsHeader());
      continue;
    }
    points.push_back(chainPointFromCsv(line, where));
  }
  if (number == 0)
    throw Error(path + ": empty, expected the header of chain points");
  return points;
}

ChainFigures chainFigures(const ChainPoint &point, double slewDerate) {
  if (!point.ok)
    throw Error(describe(point) + ": failed, " + point.reason);
  const PointRecord &first = point.first, &second = point.second;
  double vdd = first.vdd;
  bool rises = first.outputEdge == "rise";
  ChainFigures figures;
  figures.d1 = delayOf(first);
  figures.slew1 = std::fabs(first.outputAtUpper - first.outputAtLower) / slewDerate;
  figures.cin1 = cinOf(first);
  figures.cin2 = cinOf(second);
  // both charges keep their sign, so that a charge into stage 2 larger than stage 1's supply gives a negative Cp1
  double delivered = rises ? first.supplyCharge : -first.supplyCharge;
  double intoNext = rises ? second.inputCharge : -second.inputCharge;
  figures.cpFirst = delivered / ((kChargeStop - kChargeStart) * vdd);
  figures.cp1 = (delivered - intoNext) / ((kChargeStop - kChargeStart) * vdd);
  double notMeasured = std::numeric_limits<double>::quiet_NaN();
  figures.cp2 = figures.d2 = figures.total = figures.slew2 = notMeasured;
  if (point.outputMeasured && !second.cell.empty()) {
    figures.cp2 = cpOf(second);
    figures.d2 = second.outputAtDelay - first.outputAtDelay;
    figures.total = second.outputAtDelay - first.inputAtDelay;
    figures.slew2 = std::fabs(second.outputAtUpper - second.outputAtLower) / slewDerate;
  }
  for (double value : {figures.d1, figures.slew1, figures.cin1, figures.cin2, figures.cp1})
    if (!std::isfinite(value))
      throw Error(describe(point) + ": marked ok but a crossing or charge is not finite");
  return figures;
}

ChainBench::ChainBench(Session &session, const std::string &root, const std::string &title,
                       const std::vector<Chain> &chains, const Corner &corner, const EngineSettings &engine)
    : session_(session), chains_(chains), corner_(corner), engine_(engine) {
  deck_ = chainDeck(root, title, chains);
  session_.load(deckLines(deck_));
  for (const std::string &line : saveCommands(chains_))
    session_.command(line);
}

std::vector<std::string> saveCommands(const std::vector<Chain> &chains) {
  std::vector<std::string> lines;
  std::string save = "save time";
  for (const Chain &chain : chains)
    for (const std::string &name : savedNames(chain)) {
      if (save.size() + name.size() + 1 > kSaveLine) {
        lines.push_back(save);
        save = "save";
      }
      save += " " + name;
    }
  lines.push_back(save);
  return lines;
}

std::vector<ChainPoint> ChainBench::simulate(const std::string &experiment, const std::vector<ChainDrive> &drives,
                                             double window) {
  if (drives.size() != chains_.size())
    throw Error(experiment + ": " + std::to_string(drives.size()) + " drives for " + std::to_string(chains_.size()) +
                " chains");
  for (size_t k = 0; k < drives.size(); ++k) {
    const ChainDrive &drive = drives[k];
    if (!(std::isfinite(drive.cl) && drive.cl > 0))
      throw Error(experiment + " chain " + chains_[k].name + ": CL " + formatNumber(drive.cl * 1e15, 4) +
                  " fF is not a positive capacitance, so the deck is refused");
    if (!(std::isfinite(drive.slew) && drive.slew > 0))
      throw Error(experiment + " chain " + chains_[k].name + ": input slew " + formatNumber(drive.slew * 1e12, 4) +
                  " ps is not positive");
  }
  std::string what = experiment + " " + (drives.front().inputRises ? "rise" : "fall") + " at " +
                     formatNumber(drives.front().slew * 1e12, 4) + " ps";
  Transient result = withRetries(engine_, window, what, [&](double span, int steps) {
    return attempt(experiment, drives, span, steps);
  });
  // A transient that ended in an error gives no measured chain; each chain is then a failed point with the
  // reason, so that no point goes missing from the job's records.
  if (result.chains.size() != chains_.size()) {
    result.chains.clear();
    for (size_t k = 0; k < chains_.size(); ++k) {
      ChainPoint point = identityOf(chains_[k], drives[k], experiment, corner_.voltage);
      point.first.reason = point.second.reason = point.reason =
          result.reason.empty() ? "the transient gave no chain points" : result.reason;
      result.chains.push_back(point);
    }
  }
  for (ChainPoint &point : result.chains) {
    point.attempts = result.attempts;
    if (!point.ok && !result.ok && point.reason.empty())
      point.reason = result.reason;
  }
  return result.chains;
}

ChainBench::Transient ChainBench::attempt(const std::string &experiment, const std::vector<ChainDrive> &drives,
                                          double window, int steps) {
  double vdd = corner_.voltage;
  session_.clearLog();
  double stop = 0;
  std::vector<double> starts;
  for (size_t k = 0; k < chains_.size(); ++k) {
    double length = edgeLength(chains_[k].driver.context.edge, corner_, drives[k].inputRises, drives[k].slew);
    starts.push_back(edgeStart(length));
    stop = std::max(stop, starts.back() + length + window);
  }

  // sources and loads of each chain
  for (size_t k = 0; k < chains_.size(); ++k) {
    const Chain &chain = chains_[k];
    const ChainDrive &drive = drives[k];
    auto edge = heldEdge(edgeVolts(chain.driver.context.edge, corner_, drive.inputRises, drive.slew, starts[k]), stop);
    session_.command("alter @vin_" + chain.name + "[pwl] = [ " + pwl(edge) + " ]");
    if (!chain.receiver) {
      session_.command("alter cl_" + chain.name + " = " + formatNumber(drive.cl, 10));
      continue;
    }
    for (const std::string &pin : chain.receiver->context.cell.inputs()) {
      if (pin == chain.receiverInput)
        continue;
      auto level = drive.series.state.levels.find(pin);
      if (level == drive.series.state.levels.end())
        throw Error(drive.series.label() + ": side state has no level for " + pin);
      session_.command("alter v" + sideNode(chain, pin) + " = " + volts(level->second * vdd));
    }
    for (const std::string &pin : chain.receiver->context.cell.outputs())
      session_.command("alter cl_" + outputNode(chain, pin) + " = " + formatNumber(drive.cl, 10));
  }

  double step = stop / steps;
  session_.command("tran " + formatNumber(step, 6) + " " + formatNumber(stop, 10) + " 0 " + formatNumber(step, 6));
  std::vector<std::string> names;
  for (const Chain &chain : chains_)
    for (const std::string &name : savedNames(chain))
      names.push_back(name);
  Session::Vectors vectors = session_.take(names);

  Transient result;
  result.ok = true;
  for (size_t k = 0; k < chains_.size(); ++k) {
    const Chain &chain = chains_[k];
    const ChainDrive &drive = drives[k];
    ChainPoint point = identityOf(chain, drive, experiment, vdd);
    bool middleRises = point.first.outputEdge == "rise";
    PointRecord &first = point.first, &second = point.second;

    // stage 1: its input source and supplies
    Waveforms waves;
    waves.time = vectors.time;
    waves.input = vectors.values.at(inputNode(chain));
    waves.output = vectors.values.at(middleNode(chain));
    waves.inputCurrent = vectors.values.at("vin_" + chain.name + "#branch");
    for (double &current : waves.inputCurrent)
      current = -current;
    waves.supplyCurrent =
        meteredCurrent(vectors, stageMeters(chain.driver.context, "d", chain.name, chain.driverOutput));
    std::string problem = measureWaveforms(waves, corner_, drive.inputRises, middleRises, first);
    first.ok = problem.empty();
    first.reason = problem.empty() ? "" : "stage 1: " + problem;

    // stage 2: the meter's charge, and the receiver's supplies for the measured output
    waves.input = waves.output;
    waves.inputCurrent = vectors.values.at("vmeter_" + chain.name + "#branch");
    std::string secondProblem;
    if (point.outputMeasured) {
      waves.output = vectors.values.at(outputNode(chain, drive.series.arc.output));
      waves.supplyCurrent =
          meteredCurrent(vectors, stageMeters(chain.receiver->context, "r", chain.name, drive.series.arc.output));
      secondProblem = measureWaveforms(waves, corner_, middleRises, drive.series.outputRises(), second);
      second.ok = secondProblem.empty();
      second.reason = secondProblem.empty() ? "" : "stage 2: " + secondProblem;
    } else {
      secondProblem = measureInput(waves, corner_, middleRises, second);
      second.ok = false;
      second.reason = secondProblem.empty() ? kNotMeasured : "stage 2 input: " + secondProblem;
    }

    point.ok = first.ok && (point.outputMeasured ? second.ok : secondProblem.empty());
    if (!point.ok) {
      point.reason = !first.ok ? first.reason : second.reason;
      if (result.ok) {
        result.ok = false;
        result.reason = chain.name + ": " + point.reason;
      } else if (point.reason.find("output ends at") != std::string::npos &&
                 result.reason.find("output ends at") == std::string::npos) {
        result.reason = chain.name + ": " + point.reason;
      }
    }
    result.chains.push_back(point);
  }
  return result;
}

} // namespace unceff
