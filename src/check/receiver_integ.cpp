#include "check/receiver_integ.h"
#include "check/batch.h"
#include "check/cin_edges.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "measure/index.h"
#include "measure/measure.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>

namespace unceff {

namespace {

const std::vector<std::string> kMeasures = {"input_10",        "input_start",        "input_delay",
                                            "input_end",       "input_90",           "charge_10_delay",
                                            "charge_delay_90", "charge_start_delay", "charge_delay_end"};

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

// charge over the voltage step between two levels
double capacitanceOf(double charge, double from, double to, const std::string &name, const std::string &where) {
  double step = std::fabs(to - from);
  if (!(step > 0))
    throw Error(where + ": " + name + " spans no voltage, from " + formatNumber(from) + " V to " + formatNumber(to) +
                " V");
  return std::fabs(charge) / step;
}

// One edge, read from the build before anything runs
struct EdgeJob {
  bool rises = true;
  Figures ours;
  PointRecord point;
  std::string deck;
};

} // namespace

ChargeLevels chargeLevels(const Corner &corner, bool inputRises) {
  double vdd = corner.voltage;
  if (inputRises)
    return {kChargeStart * vdd, corner.slewLowerRise * vdd, corner.inputThresholdRise * vdd,
            corner.slewUpperRise * vdd, kChargeStop * vdd};
  // a falling input passes the upper slew threshold first
  return {(1 - kChargeStart) * vdd, corner.slewUpperFall * vdd, corner.inputThresholdFall * vdd,
          corner.slewLowerFall * vdd, (1 - kChargeStop) * vdd};
}

ReceiverSplit splitOf(const Figures &figures) {
  return {figures.receiverCapacitance1, figures.receiverCapacitance2, figures.libertyReceiver1,
          figures.libertyReceiver2};
}

std::vector<std::string> splitLabels(const Corner &corner, bool inputRises) {
  ChargeLevels levels = chargeLevels(corner, inputRises);
  auto swing = [&](double volts) {
    double share = volts / corner.voltage;
    return formatNumber(100 * (inputRises ? share : 1 - share), 3);
  };
  auto span = [&](const char *name, double from, double to) {
    return std::string(name) + " " + swing(from) + "-" + swing(to) + " %";
  };
  return {span("C1", levels.at10, levels.delay), span("C2", levels.delay, levels.at90),
          span("Liberty C1", levels.start, levels.delay), span("Liberty C2", levels.delay, levels.end)};
}

bool receiverAgrees(double ours, double spice) {
  if (!std::isfinite(ours) || !std::isfinite(spice) || !(spice > 0))
    return false;
  return std::fabs(ours - spice) <= kReceiverIntegShare * spice;
}

std::string receiverChargeDeck(const BenchContext &context, const CheckArc &arc, bool inputRises, double slew,
                               double cl, double stop, double step) {
  auto values = edgeBenchValues(context, arc.input, inputRises, arc.sideLevels, arc.output, slew, cl, stop, step);
  ChargeLevels levels = chargeLevels(context.corner, inputRises);
  values["level10"] = formatNumber(levels.at10, kDeckDigits);
  values["level_start"] = formatNumber(levels.start, kDeckDigits);
  values["level_delay"] = formatNumber(levels.delay, kDeckDigits);
  values["level_end"] = formatNumber(levels.end, kDeckDigits);
  values["level90"] = formatNumber(levels.at90, kDeckDigits);
  return fillTemplate(readTemplate(context.root, "receiver_charge"), values, "spice/receiver_charge.sp");
}

ReceiverSplit spiceSplit(const std::string &log, const ChargeLevels &levels, const std::string &where) {
  auto measures = parseMeasures(log, kMeasures, where);
  return {capacitanceOf(measures.at("charge_10_delay"), levels.at10, levels.delay, "charge_10_delay", where),
          capacitanceOf(measures.at("charge_delay_90"), levels.delay, levels.at90, "charge_delay_90", where),
          capacitanceOf(measures.at("charge_start_delay"), levels.start, levels.delay, "charge_start_delay", where),
          capacitanceOf(measures.at("charge_delay_end"), levels.delay, levels.end, "charge_delay_end", where)};
}

int checkReceiverInteg(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  std::vector<EdgeJob> jobs;
  std::string corner, cell;
  BenchContext context;
  try {
    corner = lowestCorner(run);
    cell = run.config.kit.cellName(kA22oi.cell);
    context = cellInputs(run, corner, cell).context;
    std::string folder = run.paths(corner).cell(cell);
    CellGrid grid = readGrid(folder + "/grid.toml");
    double slew = middleOf(grid.slews), load = middleOf(grid.loadsOf(kA22oi.output));
    std::string figuresPath = folder + "/figures.csv", pointsPath = folder + "/points.csv";
    std::vector<Figures> figures = readFigures(figuresPath);
    std::vector<PointRecord> points = readPoints(pointsPath);

    // both edges are found in the build before ngspice starts
    for (bool rises : {true, false}) {
      EdgeJob job;
      job.rises = rises;
      SeriesKey key = arcKey(cell, kA22oi, rises);
      job.ours = figureAt(figures, key, slew, load, figuresPath);
      job.point = pointAt(points, key, slew, load, pointsPath);
      if (job.ours.point.benchEdge != context.edge.identity())
        throw Error(figuresPath + ": " + describeSeries(key) + " was driven by " + job.ours.point.benchEdge +
                    ", but the configuration's edge is " + context.edge.identity());
      jobs.push_back(job);
    }
    out << "receiver-integ " << corner << " " << cell << " " << kA22oi.input << " to " << kA22oi.output << " ["
        << stateLabel(kA22oi) << "] at slew " << picoseconds(slew) << ", load " << femtofarads(load) << "\n";
  } catch (const std::exception &failure) {
    error << "check receiver-integ: " << failure.what() << "\n";
    return 1;
  }

  // each edge runs, so that one that cannot run still leaves the other's figures
  std::string checks;
  bool pass = true;
  for (EdgeJob &job : jobs) {
    std::string edge = edgeName(job.rises);
    try {
      if (checks.empty())
        checks = checksFolder(run, corner);
      // the arc bench's own window and step, so that both integrate the same waveform
      const PointRecord &point = job.point;
      double step = point.stop / (context.engine.steps * std::max(1, point.attempts));
      job.deck = checks + "/receiver_integ_" + edge + ".sp";
      writeFileAtomic(job.deck,
                      receiverChargeDeck(context, kA22oi, job.rises, point.slew, point.cl, point.stop, step));
      ChargeLevels levels = chargeLevels(context.corner, job.rises);
      std::string log = runBatch(job.deck, context.kit.spiceInit);
      ReceiverSplit spice = spiceSplit(log, levels, job.deck);
      ReceiverSplit ours = splitOf(job.ours);
      std::vector<std::string> labels = splitLabels(context.corner, job.rises);
      const double ReceiverSplit::*parts[] = {&ReceiverSplit::first, &ReceiverSplit::second,
                                              &ReceiverSplit::libertyFirst, &ReceiverSplit::libertySecond};
      for (size_t k = 0; k < 4; ++k) {
        double mine = ours.*parts[k], theirs = spice.*parts[k];
        bool agrees = receiverAgrees(mine, theirs);
        out << "  " << edge << " " << labels[k] << ": ours " << femtofarads(mine) << ", ngspice "
            << femtofarads(theirs) << ", difference " << percent((mine - theirs) / theirs) << " (bound "
            << percent(kReceiverIntegShare) << "): " << verdict(agrees) << "\n";
        if (!agrees)
          error << "check receiver-integ: " << edge << " " << labels[k] << ": ours " << femtofarads(mine)
                << " is not within " << percent(kReceiverIntegShare) << " of ngspice's " << femtofarads(theirs)
                << "\n";
        pass = pass && agrees;
      }
      if (verbose) {
        auto crossings = parseMeasures(log, {"input_10", "input_delay", "input_90"}, job.deck);
        out << "    deck " << job.deck << ", input at 10 % " << picoseconds(crossings.at("input_10")) << " (ours "
            << picoseconds(point.inputAt10) << "), at the delay threshold " << picoseconds(crossings.at("input_delay"))
            << " (ours " << picoseconds(point.inputAtDelay) << "), at 90 % " << picoseconds(crossings.at("input_90"))
            << " (ours " << picoseconds(point.inputAt90) << ")\n";
      }
    } catch (const std::exception &failure) {
      error << "check receiver-integ: " << edge << " edge: " << failure.what() << "\n";
      pass = false;
    }
  }
  return pass ? 0 : 1;
}

} // namespace unceff
