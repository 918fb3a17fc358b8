#include "characterise/shape.h"
#include "common/error.h"
#include "common/text.h"

#include <cmath>

namespace unceff {

namespace {

// time step and window of the shape runs; the slowest, at the largest spread load, settles in about 1.5 ns
constexpr double kShapeStep = 0.1e-12;
constexpr double kShapeStop = 4e-9;

} // namespace

const std::vector<double> &shapeSpreadLoads() {
  static const std::vector<double> loads = {5e-15, 45e-15};
  return loads;
}

const std::vector<double> &shapeLevels() {
  static const std::vector<double> levels = {0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1,  0.15, 0.2,   0.25,
                                             0.3,   0.35, 0.4,  0.45, 0.5,  0.55,  0.6,  0.65, 0.7,   0.75,
                                             0.8,   0.85, 0.9,  0.925, 0.95, 0.97, 0.98, 0.99, 0.995};
  return levels;
}

EdgeShape shapeOf(const std::vector<double> &time, const std::vector<double> &share) {
  if (time.size() != share.size() || time.size() < 2)
    throw Error("the edge's time and share vectors are empty or of unequal length");
  std::vector<double> at;
  for (double level : shapeLevels()) {
    double crossing = lastCrossing(time, share, level);
    if (std::isnan(crossing))
      throw Error("the edge never reaches " + formatNumber(100 * level, 4) + " % of its swing");
    at.push_back(crossing);
  }
  auto timeOf = [&](double level) {
    for (size_t k = 0; k < shapeLevels().size(); ++k)
      if (shapeLevels()[k] == level)
        return at[k];
    throw Error("no measured level " + formatNumber(level, 4));
  };
  double middle = timeOf(0.5), unit = timeOf(0.8) - timeOf(0.2);
  if (!(unit > 0))
    throw Error("the edge's 20 to 80 % time is not positive");

  EdgeShape shape;
  for (size_t k = 0; k < at.size(); ++k)
    shape.points.push_back({(at[k] - middle) / unit, shapeLevels()[k]});
  for (size_t k = 1; k < shape.points.size(); ++k)
    if (shape.points[k].time <= shape.points[k - 1].time)
      throw Error("the edge reaches " + formatNumber(100 * shape.points[k].share, 4) + " % no later than " +
                  formatNumber(100 * shape.points[k - 1].share, 4) + " %");

  // rails by extending the end segments
  const EdgePoint &first = shape.points[0], &second = shape.points[1];
  const EdgePoint &last = shape.points.back(), &before = shape.points[shape.points.size() - 2];
  EdgePoint low{first.time - first.share * (second.time - first.time) / (second.share - first.share), 0};
  EdgePoint high{last.time + (1 - last.share) * (last.time - before.time) / (last.share - before.share), 1};
  shape.points.insert(shape.points.begin(), low);
  shape.points.push_back(high);
  return shape;
}

ShapeSpread shapeSpread(const EdgeShape &reference, const EdgeShape &other) {
  ShapeSpread worst;
  for (double level : shapeLevels()) {
    double difference = std::fabs(timeAtShare(other, level) - timeAtShare(reference, level));
    if (difference > worst.units) {
      worst.units = difference;
      worst.share = level;
    }
  }
  return worst;
}

OutputEdge driverEdge(Session &session, const BenchContext &context, double load) {
  const std::vector<std::string> inputs = context.cell.inputs(), outputs = context.cell.outputs();
  if (inputs.size() != 1 || outputs.size() != 1)
    throw Error(context.cell.name + " is not an inverter with one input and one output");
  std::string input = nodeOf(inputs.front()), output = nodeOf(outputs.front());
  InputEdge ramp;
  auto edge = edgeVolts(ramp, context.corner, true, kShapeSlew, edgeStart(edgeLength(ramp, context.corner, true, kShapeSlew)));
  edge.insert(edge.begin(), {0, 0});
  edge.push_back({kShapeStop * 10, context.corner.voltage});

  session.clearLog();
  session.command("alter @v" + input + "[pwl] = [ " + pwl(edge) + " ]");
  session.command("alter cl_" + output + " = " + formatNumber(load, 10));
  session.command("tran " + formatNumber(kShapeStep, 6) + " " + formatNumber(kShapeStop, 10) + " 0 " +
                  formatNumber(kShapeStep, 6));
  Session::Vectors vectors = session.take({output});
  OutputEdge result;
  result.time = vectors.time;
  result.share = shareOf(vectors.values.at(output), context.corner.voltage, false);
  return result;
}

} // namespace unceff
