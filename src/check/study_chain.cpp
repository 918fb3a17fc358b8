#include "check/study_chain.h"
#include "check/batch.h"
#include "check/study_drive.h"
#include "check/support.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <set>

namespace unceff {

namespace fs = std::filesystem;

namespace {

const std::string kThreeStateCell = "ebufn_2";
const std::string kDriver = "inv_1";

std::string studySettingsPath(const Run &run) { return run.config.root + "/config/study.toml"; }

// The study's plan at one corner only
std::vector<StudyJob> planAt(const Run &run, const std::string &corner, const StudySettings &settings) {
  Run one = run;
  one.corners = {corner};
  return planStudy(one, settings);
}

bool sameSeries(const PointRecord &record, const Series &series) {
  return record.input == series.arc.input && record.output == series.arc.output &&
         record.state == series.state.label() && record.inputEdge == series.inputEdge();
}

std::string lineOf(const std::string &name, const std::string &rest) { return name + " " + rest; }

} // namespace

TristateDeck mergeTristateJobs(const std::vector<StudyJob> &jobs) {
  if (jobs.empty())
    throw Error("study-tristate: the study planned no job");
  TristateDeck deck;
  deck.load = std::numeric_limits<double>::infinity();
  std::set<std::string> names;
  for (const StudyJob &job : jobs) {
    if (job.chains.size() != 1)
      throw Error("study-tristate: job " + job.name + " has " + std::to_string(job.chains.size()) +
                  " chains, expected the one of inv_1");
    if (job.transients.empty() || job.transients.size() != job.windows.size())
      throw Error("study-tristate: job " + job.name + " has no transient, or not one window for each");
    Chain chain = job.chains.front();
    chain.name = "into_" + lower(chain.receiverInput);
    if (!names.insert(chain.name).second)
      throw Error("study-tristate: two jobs drive " + chain.receiverInput);
    deck.chains.push_back(chain);
    for (const std::vector<ChainDrive> &drives : job.transients) {
      if (drives.size() != 1)
        throw Error("study-tristate: job " + job.name + " has a transient of " + std::to_string(drives.size()) +
                    " drives, expected 1");
      deck.load = std::min(deck.load, drives.front().load);
    }
  }

  // the transients of each job at the smallest load
  std::vector<std::vector<size_t>> kept(jobs.size());
  size_t count = 0;
  for (size_t j = 0; j < jobs.size(); ++j) {
    for (size_t k = 0; k < jobs[j].transients.size(); ++k)
      if (sameIndex(jobs[j].transients[k].front().load, deck.load))
        kept[j].push_back(k);
    if (kept[j].empty())
      throw Error("study-tristate: job " + jobs[j].name + " has no transient at " + femtofarads(deck.load) +
                  ", the smallest load of the others");
    count = std::max(count, kept[j].size());
  }
  for (size_t t = 0; t < count; ++t) {
    std::vector<ChainDrive> drives;
    double window = 0;
    for (size_t j = 0; j < jobs.size(); ++j) {
      size_t k = kept[j][t % kept[j].size()];
      drives.push_back(jobs[j].transients[k].front());
      window = std::max(window, jobs[j].windows[k]);
    }
    deck.transients.push_back(drives);
    deck.windows.push_back(window);
  }
  return deck;
}

std::vector<TristateItem> judgeTristate(const std::vector<Series> &series, const std::vector<ChainPoint> &points,
                                        double slewDerate) {
  std::vector<TristateItem> items;
  for (const Series &one : series) {
    TristateItem blank;
    blank.series = one.label();
    blank.threeState = one.arc.threeState();
    bool found = false;
    for (const ChainPoint &point : points) {
      if (!sameSeries(point.second, one))
        continue;
      found = true;
      TristateItem item = blank;
      item.measured = point.outputMeasured;
      if (!point.ok) {
        item.note = "failed: " + point.reason;
        items.push_back(item);
        continue;
      }
      ChainFigures figures;
      try {
        figures = chainFigures(point, slewDerate);
      } catch (const Error &reason) {
        item.note = reason.what();
        items.push_back(item);
        continue;
      }
      item.d1 = figures.d1;
      item.cin2 = figures.cin2;
      item.d2 = figures.d2;
      bool inputSide = std::isfinite(item.d1) && std::isfinite(item.cin2) && item.cin2 > 0;
      if (item.threeState) {
        item.pass = inputSide && !item.measured;
        item.note = item.measured ? "marked measured, but the chain cannot measure a three-state output"
                                  : kNotMeasuredNote;
      } else {
        item.pass = inputSide && item.measured && std::isfinite(item.d2);
        item.note = item.measured ? "d2 " + picoseconds(item.d2) : "marked not measured";
      }
      if (!inputSide)
        item.note += ", d1 or Cin2 not finite and positive";
      items.push_back(item);
    }
    if (!found) {
      blank.note = "no chain point";
      items.push_back(blank);
    }
  }
  return items;
}

std::string replaceElements(const std::string &deck, const std::map<std::string, std::string> &lines,
                            const std::string &what) {
  std::vector<std::string> rows = split(deck, '\n');
  for (const auto &[name, line] : lines) {
    auto found = std::find_if(rows.begin(), rows.end(),
                              [&](const std::string &row) { return startsWith(row, name + " "); });
    if (found == rows.end())
      throw Error(what + ": the deck has no element " + name);
    *found = line;
  }
  std::string text;
  for (size_t k = 0; k < rows.size(); ++k)
    text += rows[k] + (k + 1 < rows.size() ? "\n" : "");
  return text;
}

std::string batchControl(const BatchProbe &probe, double step, double stop) {
  auto level = [](double volts) { return formatNumber(volts, kDeckDigits); };
  auto edge = [](bool rises) { return std::string(rises ? "rise" : "fall") + "=last"; };
  // the 10 % and 90 % crossings of a node, in time order
  auto window = [&](const std::string &name, const std::string &node, bool rises) {
    double from = rises ? kChargeStart : kChargeStop, to = rises ? kChargeStop : kChargeStart;
    return "meas tran " + name + "_10 when v(" + node + ")=" + level(from * probe.vdd) + " " + edge(rises) + "\n" +
           "meas tran " + name + "_90 when v(" + node + ")=" + level(to * probe.vdd) + " " + edge(rises) + "\n";
  };
  auto integral = [](const std::string &name, const std::string &source, const std::string &over) {
    return "meas tran " + name + " integ i(" + source + ") from=$&" + over + "_10 to=$&" + over + "_90\n";
  };
  std::string text = "* d1, d2 and the charges of each stage, measured by ngspice\n.control\n";
  text += "tran " + formatNumber(step, 6) + " " + formatNumber(stop, kDeckDigits) + " 0 " + formatNumber(step, 6) + "\n";
  text += "meas tran d1 trig v(" + probe.input + ") val=" + level(probe.inputDelay) + " " + edge(probe.inputRises) +
          " targ v(" + probe.middle + ") val=" + level(probe.middleDelay) + " " + edge(probe.middleRises) + "\n";
  text += "meas tran d2 trig v(" + probe.middle + ") val=" + level(probe.middleDelay) + " " + edge(probe.middleRises) +
          " targ v(" + probe.output + ") val=" + level(probe.outputDelay) + " " + edge(probe.outputRises) + "\n";
  text += window("input", probe.input, probe.inputRises) + integral("input_charge", probe.source, "input");
  text += window("middle", probe.middle, probe.middleRises) + integral("stage2_charge", probe.meter, "middle") +
          integral("stage1_power", probe.driverPower, "middle") + integral("stage1_ground", probe.driverGround, "middle");
  text += window("output", probe.output, probe.outputRises) + integral("stage2_power", probe.receiverPower, "output") +
          integral("stage2_ground", probe.receiverGround, "output");
  return text + ".endc\n";
}

BatchFigures batchFigures(const std::map<std::string, double> &measures, const BatchProbe &probe) {
  for (const std::string &name : kBatchMeasures)
    if (!measures.count(name))
      throw Error("study-batch: no meas result " + name);
  if (!(probe.vdd > 0))
    throw Error("study-batch: the supply " + formatNumber(probe.vdd) + " V is not positive");
  auto sign = [](bool rises) { return rises ? 1.0 : -1.0; };
  double swing = (kChargeStop - kChargeStart) * probe.vdd;
  BatchFigures figures;
  figures.d1 = measures.at("d1");
  figures.d2 = measures.at("d2");
  // a source's current flows from its plus node through it, so the charge into the input pin is -input_charge and
  // a supply delivers -(power + ground)
  figures.cin1 = sign(probe.inputRises) * -measures.at("input_charge") / swing;
  double intoNext = measures.at("stage2_charge");
  figures.cin2 = sign(probe.middleRises) * intoNext / swing;
  double delivered = -(measures.at("stage1_power") + measures.at("stage1_ground"));
  figures.cp1 = sign(probe.middleRises) * (delivered - intoNext) / swing;
  figures.cp2 = sign(probe.outputRises) * -(measures.at("stage2_power") + measures.at("stage2_ground")) / swing -
                probe.cl;
  return figures;
}

bool batchAgrees(double ours, double theirs) { return agreeWithin(ours, theirs, kBatchShare); }

int checkStudyTristate(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kThreeStateCell);
    CellInputs inputs = cellInputs(run, corner, cell);
    const CellFunction &function = inputs.function;
    if (function.outputs.size() != 1)
      throw Error(cell + " must have one output for study-tristate");
    std::string output = function.outputs.front();

    // the study's own plan of E4 on this cell behind inv_1, at one slew
    StudySettings settings = readStudySettings(studySettingsPath(run), run.config, "");
    settings.experiments = {"E4"};
    settings.e4Slews = {kTristateSlew};
    settings.drivers = {run.config.kit.cellName(kDriver)};
    settings.e4Arcs.clear();
    std::vector<Series> series;
    for (const std::string &input : function.inputs) {
      settings.e4Arcs.push_back({cell, input, output});
      for (const Series &one : seriesOf(function, input))
        if (one.arc.output == output)
          series.push_back(one);
    }
    TristateDeck deck = mergeTristateJobs(planAt(run, corner, settings));
    const BenchContext &driver = deck.chains.front().driver.context;

    std::string checks = checksFolder(run, corner);
    std::string file = checks + "/study_tristate.csv";
    fs::remove(file);
    auto failed = runForked({"study-tristate " + cell}, 1, [&](size_t) {
      enterRunFolder(checks + "/study_tristate");
      Session session(driver.kit.spiceInit);
      ChainBench bench(session, driver.root, "study-tristate", deck.chains, driver.corner, run.config.engine);
      writeFileAtomic(checks + "/study_tristate.sp", bench.deck());
      std::string text = chainPointsHeader() + "\n";
      for (size_t k = 0; k < deck.transients.size(); ++k)
        for (const ChainPoint &point : bench.simulate("E4", deck.transients[k], deck.windows[k]))
          text += toCsvRow(point) + "\n";
      writeFileAtomic(file, text);
      return 0;
    });
    if (!failed.empty())
      throw Error("study-tristate run " + failed.front());

    std::vector<ChainPoint> points = readChainPoints(file);
    if (points.size() != deck.transients.size() * deck.chains.size())
      throw Error(file + ": " + std::to_string(points.size()) + " chain points, expected " +
                  std::to_string(deck.transients.size() * deck.chains.size()));
    std::vector<TristateItem> items = judgeTristate(series, points, driver.corner.slewDerate);
    size_t passed = 0, named = 0;
    for (const TristateItem &item : items) {
      passed += item.pass;
      named += item.pass && item.threeState;
      if (verbose || !item.pass)
        out << "  " << item.series << (item.threeState ? " (three-state)" : "") << ": d1 " << picoseconds(item.d1)
            << ", Cin2 " << femtofarads(item.cin2) << ", " << item.note << ": " << verdict(item.pass) << "\n";
    }
    bool pass = passed == items.size() && !items.empty();
    out << "study-tristate " << corner << " " << cell << " behind " << settings.drivers.front() << " at "
        << picoseconds(kTristateSlew) << " and " << femtofarads(deck.load) << ": " << series.size() << " series, "
        << items.size() << " chain points, " << passed << " with finite d1 and Cin2, " << named
        << " three-state points named \"" << kNotMeasuredNote << "\": " << verdict(pass) << "\n";
    if (verbose)
      out << "    deck " << checks << "/study_tristate.sp, points " << file << "\n";
    if (!pass)
      error << "check study-tristate: " << items.size() - passed << " of " << items.size()
            << " chain points of " << cell << " missed, see above\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check study-tristate: " << failure.what() << "\n";
    return 1;
  }
}

int checkStudyBatch(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kDriver);

    // the study's own E1 point: 5 copies of inv_1 as stage 2, a rising ramp into stage 1
    StudySettings settings = readStudySettings(studySettingsPath(run), run.config, "");
    settings.experiments = {"E1"};
    settings.cell = cell;
    settings.copies.assign(1, kBatchCopies);
    settings.e1Loads = {kBatchLoad};
    settings.slews = {kBatchSlew};
    std::vector<StudyJob> jobs = planAt(run, corner, settings);
    if (jobs.size() != 1 || jobs.front().experiment != "E1" || jobs.front().chains.size() != 1)
      throw Error("study-batch: the study planned " + std::to_string(jobs.size()) + " jobs, expected the one of E1 "
                  "with one chain");
    const StudyJob &job = jobs.front();
    const Chain &chain = job.chains.front();
    std::vector<size_t> rising;
    for (size_t k = 0; k < job.transients.size(); ++k)
      if (job.transients[k].front().inputRises)
        rising.push_back(k);
    if (rising.size() != 1 || !chain.receiver)
      throw Error("study-batch: E1 of " + chain.name + " has " + std::to_string(rising.size()) +
                  " rising transients, expected one into a receiver");
    const ChainDrive &drive = job.transients[rising.front()].front();
    double window = job.windows[rising.front()];
    const BenchContext &context = chain.driver.context;
    const Corner &values = context.corner;

    std::string checks = checksFolder(run, corner);
    std::string file = checks + "/study_batch_bench.csv";
    fs::remove(file);
    auto failed = runForked({"study-batch " + cell}, 1, [&](size_t) {
      enterRunFolder(checks + "/study_batch_bench");
      Session session(context.kit.spiceInit);
      ChainBench bench(session, context.root, "E1", job.chains, values, run.config.engine);
      writeFileAtomic(checks + "/study_batch_bench.sp", bench.deck());
      std::string text = chainPointsHeader() + "\n";
      for (const ChainPoint &point : bench.simulate("E1", {drive}, window))
        text += toCsvRow(point) + "\n";
      writeFileAtomic(file, text);
      return 0;
    });
    if (!failed.empty())
      throw Error("study-batch run " + failed.front());
    std::vector<ChainPoint> points = readChainPoints(file);
    if (points.size() != 1)
      throw Error(file + ": " + std::to_string(points.size()) + " chain points, expected 1");
    const ChainPoint &point = points.front();
    ChainFigures ours = chainFigures(point, values.slewDerate);
    if (!point.outputMeasured || !std::isfinite(ours.d2))
      throw Error(file + ": the E1 point has no measured output");

    // The batch deck: the same chain deck with the ramp, the load and the side levels written into its lines, and
    // the bench's own window and step, so that both runs integrate the same waveform.
    const CellView &receiver = chain.receiver->context.cell;
    if (receiver.outputs().size() != 1 || !chain.receiver->context.outputSupplies.empty())
      throw Error(receiver.name + " must have one output on the kit's metered pair for study-batch");
    std::string output = receiver.outputs().front(), suffix = "_" + chain.name;
    double vdd = values.voltage, slew = drive.slew, stop = point.first.stop;
    double step = stop / (run.config.engine.steps * std::max(1, point.attempts));
    double start = edgeStart(edgeLength(context.edge, values, drive.inputRises, slew));
    auto ramp = heldEdge(edgeVolts(context.edge, values, drive.inputRises, slew, start), stop);
    std::string outputNode = "r_" + nodeOf(output) + suffix;
    std::map<std::string, std::string> lines = {
        {"vin" + suffix, lineOf("vin" + suffix, "in" + suffix + " 0 pwl(" + pwl(ramp) + ")")},
        {"cl_" + outputNode, lineOf("cl_" + outputNode, outputNode + " 0 " + formatNumber(drive.cl, kDeckDigits))}};
    for (const std::string &pin : receiver.inputs()) {
      if (pin == chain.receiverInput)
        continue;
      auto level = drive.series.state.levels.find(pin);
      if (level == drive.series.state.levels.end())
        throw Error(drive.series.label() + ": side state has no level for " + pin);
      std::string side = "r_" + nodeOf(pin) + suffix;
      lines["v" + side] = lineOf("v" + side, side + " 0 " + formatNumber(level->second * vdd, kDeckDigits));
    }
    BatchProbe probe;
    probe.input = "in" + suffix;
    probe.middle = "mid" + suffix;
    probe.output = outputNode;
    probe.meter = "vmeter" + suffix;
    probe.source = "vin" + suffix;
    probe.driverPower = "vd_" + nodeOf(context.kit.power) + suffix;
    probe.driverGround = "vd_" + nodeOf(context.kit.ground) + suffix;
    probe.receiverPower = "vr_" + nodeOf(context.kit.power) + suffix;
    probe.receiverGround = "vr_" + nodeOf(context.kit.ground) + suffix;
    probe.cl = drive.cl;
    probe.inputRises = drive.inputRises;
    probe.middleRises = drive.inputRises != chain.driverInverts;
    probe.outputRises = drive.series.outputRises();
    probe.inputDelay = (probe.inputRises ? values.inputThresholdRise : values.inputThresholdFall) * vdd;
    probe.middleDelay = (probe.middleRises ? values.outputThresholdRise : values.outputThresholdFall) * vdd;
    probe.outputDelay = (probe.outputRises ? values.outputThresholdRise : values.outputThresholdFall) * vdd;
    probe.vdd = vdd;
    std::string deck = replaceElements(chainDeck(context.root, "E1", job.chains), lines, "study-batch");
    deck = insertBeforeEnd(deck, batchControl(probe, step, stop), "study-batch");
    std::string deckPath = checks + "/study_batch.sp";
    writeFileAtomic(deckPath, deck);
    BatchFigures theirs =
        batchFigures(parseMeasures(runBatch(deckPath, context.kit.spiceInit), kBatchMeasures, deckPath), probe);

    struct Pair {
      std::string name;
      double ours, theirs;
      bool time;
    };
    std::vector<Pair> pairs = {{"d1", ours.d1, theirs.d1, true},      {"d2", ours.d2, theirs.d2, true},
                               {"Cin1", ours.cin1, theirs.cin1, false}, {"Cp1", ours.cp1, theirs.cp1, false},
                               {"Cin2", ours.cin2, theirs.cin2, false}, {"Cp2", ours.cp2, theirs.cp2, false}};
    bool pass = true;
    std::string summary;
    for (const Pair &pair : pairs) {
      bool agrees = batchAgrees(pair.ours, pair.theirs);
      pass = pass && agrees;
      auto show = [&](double value) { return pair.time ? picoseconds(value) : femtofarads(value); };
      summary += ", " + pair.name + " " + show(pair.ours) + " against " + show(pair.theirs);
      if (verbose || !agrees)
        out << "  " << pair.name << ": chain bench " << show(pair.ours) << ", ngspice -b " << show(pair.theirs)
            << ", difference " << percent((pair.ours - pair.theirs) / (0.5 * (pair.ours + pair.theirs)))
            << " of the mean: " << verdict(agrees) << "\n";
    }
    out << "study-batch " << corner << " E1 " << chain.receiver->copies << " x " << receiver.name << " at "
        << picoseconds(slew) << " " << (drive.inputRises ? "rising" : "falling") << ", " << femtofarads(drive.cl)
        << summary << " (within " << percent(kBatchShare) << "): " << verdict(pass) << "\n";
    if (verbose)
      out << "    decks " << checks << "/study_batch_bench.sp and " << deckPath << ", log " << checks
          << "/study_batch.log\n";
    if (!pass)
      error << "check study-batch: the chain bench and ngspice -b differ by more than " << percent(kBatchShare)
            << ", see above\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check study-batch: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
