#include "check/cin_edges.h"
#include "check/batch.h"
#include "check/support.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>

namespace unceff {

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

std::map<std::string, std::string> edgeBenchValues(const BenchContext &context, const std::string &input,
                                                   bool inputRises, const std::map<std::string, int> &sideLevels,
                                                   const std::string &output, double slew, double cl, double stop,
                                                   double step) {
  double vdd = context.corner.voltage;
  double start = edgeStart(edgeLength(context.edge, context.corner, inputRises, slew));
  std::string inputs;
  bool driven = false;
  for (const std::string &pin : context.cell.inputs()) {
    std::string node = nodeOf(pin);
    if (pin == input) {
      auto edge = heldEdge(edgeVolts(context.edge, context.corner, inputRises, slew, start), stop);
      inputs += "v" + node + " " + node + " 0 pwl(" + pwl(edge) + ")\n";
      driven = true;
      continue;
    }
    auto level = sideLevels.find(pin);
    if (level == sideLevels.end())
      throw Error(context.cell.name + ": the edge charge bench has no side level for " + pin);
    inputs += "v" + node + " " + node + " 0 " + formatNumber(level->second * vdd, kDeckDigits) + "\n";
  }
  if (!driven)
    throw Error(context.cell.name + " has no input " + input);
  std::vector<std::string> outputs = context.cell.outputs();
  if (std::find(outputs.begin(), outputs.end(), output) == outputs.end())
    throw Error(context.cell.name + " has no output " + output);
  std::string loads;
  for (const std::string &pin : outputs)
    loads += "cl_" + nodeOf(pin) + " " + nodeOf(pin) + " 0 " + formatNumber(cl, kDeckDigits) + "\n";

  auto values = benchValues(context);
  values["edge"] = input + (inputRises ? " rise" : " fall");
  values["inputs"] = inputs;
  values["loads"] = loads;
  values["step"] = formatNumber(step, 6);
  values["stop"] = formatNumber(stop, kDeckDigits);
  values["input"] = nodeOf(input);
  values["source"] = "v" + nodeOf(input);
  values["direction"] = inputRises ? "rise" : "fall";
  return values;
}

std::string edgeChargeDeck(const BenchContext &context, const std::string &input, bool inputRises,
                           const std::map<std::string, int> &sideLevels, const std::string &output, double slew,
                           double cl, double stop, double step) {
  double vdd = context.corner.voltage;
  auto values = edgeBenchValues(context, input, inputRises, sideLevels, output, slew, cl, stop, step);
  values["level10"] = formatNumber((inputRises ? kChargeStart : kChargeStop) * vdd, kDeckDigits);
  values["level90"] = formatNumber((inputRises ? kChargeStop : kChargeStart) * vdd, kDeckDigits);
  return fillTemplate(readTemplate(context.root, "edge_charge"), values, "spice/edge_charge.sp");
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

} // namespace unceff
