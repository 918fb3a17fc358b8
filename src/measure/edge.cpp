#include "measure/edge.h"
#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <sstream>

namespace unceff {

namespace {

constexpr double kShareTolerance = 1e-9;
constexpr double kUnitTolerance = 1e-6;
// Hex digits of the shape's hash in an edge identity
constexpr size_t kIdentityDigits = 8;

std::string pointText(const EdgePoint &point) {
  return "(" + formatNumber(point.time, 8) + ", " + formatNumber(point.share, 8) + ")";
}

bool holdsShare(const EdgeShape &shape, double share) {
  return std::any_of(shape.points.begin(), shape.points.end(),
                     [share](const EdgePoint &point) { return std::fabs(point.share - share) <= kShareTolerance; });
}

} // namespace

const std::vector<double> &requiredShares() {
  static const std::vector<double> shares = {0, 0.005, 0.2, 0.5, 0.8, 0.995, 1};
  return shares;
}

void checkShape(const EdgeShape &shape, const std::string &where) {
  const auto &points = shape.points;
  if (points.size() < 2)
    throw Error(where + ": the edge has " + std::to_string(points.size()) + " points, at least 2 are needed");
  for (size_t k = 0; k < points.size(); ++k) {
    const EdgePoint &point = points[k];
    if (!std::isfinite(point.time) || !std::isfinite(point.share))
      throw Error(where + ": point " + std::to_string(k + 1) + " is not a number");
    if (point.share < 0 || point.share > 1)
      throw Error(where + ": point " + std::to_string(k + 1) + " " + pointText(point) +
                  " has a share of the swing outside 0 to 1");
    if (k == 0)
      continue;
    if (point.time <= points[k - 1].time)
      throw Error(where + ": point " + std::to_string(k + 1) + " " + pointText(point) + " does not come after " +
                  pointText(points[k - 1]) + "; the times must increase");
    if (point.share <= points[k - 1].share)
      throw Error(where + ": point " + std::to_string(k + 1) + " " + pointText(point) + " does not rise above " +
                  pointText(points[k - 1]) + "; the edge must rise monotonically");
  }
  for (double share : requiredShares())
    if (!holdsShare(shape, share))
      throw Error(where + ": the edge has no point at share " + formatNumber(share, 6) + " of the swing");
  double unit = timeAtShare(shape, 0.8) - timeAtShare(shape, 0.2);
  if (std::fabs(unit - 1) > kUnitTolerance)
    throw Error(where + ": the 20 to 80 % time is " + formatNumber(unit, 8) + ", not 1");
  double middle = timeAtShare(shape, 0.5);
  if (std::fabs(middle) > kUnitTolerance)
    throw Error(where + ": the 50 % crossing is at " + formatNumber(middle, 8) + ", not 0");
}

EdgeShape readShape(const std::string &path) {
  toml::table file = readTomlFile(path);
  const toml::array *list = file["models"]["waveform"].as_array();
  if (!list)
    throw Error(path + ": no [models] waveform list");
  EdgeShape shape;
  shape.source = path;
  size_t number = 0;
  for (const toml::node &node : *list) {
    ++number;
    const toml::array *pair = node.as_array();
    auto value = [&](size_t k) -> double {
      if (!pair || pair->size() != 2)
        throw Error(path + ": waveform entry " + std::to_string(number) + " is not a pair of time and share");
      return realOf((*pair)[k], path + ": waveform entry " + std::to_string(number) + (k == 0 ? " time" : " share"));
    };
    shape.points.push_back({value(0), value(1)});
  }
  checkShape(shape, path);
  return shape;
}

std::string shapeText(const EdgeShape &shape, const std::vector<std::string> &header) {
  std::ostringstream out;
  for (const std::string &line : header)
    out << (line.empty() ? "#" : "# " + line) << "\n";
  out << "[models]\nwaveform = [\n";
  for (const EdgePoint &point : shape.points)
    out << "  [" << formatNumber(point.time, 8) << ", " << formatNumber(point.share, 8) << "],\n";
  out << "]\n";
  return out.str();
}

double timeAtShare(const EdgeShape &shape, double share) {
  const auto &points = shape.points;
  if (points.size() < 2 || share < points.front().share || share > points.back().share)
    throw Error(shape.source + ": the edge does not reach share " + formatNumber(share, 6) + " of the swing");
  for (size_t k = 1; k < points.size(); ++k)
    if (share <= points[k].share) {
      const EdgePoint &low = points[k - 1], &high = points[k];
      return low.time + (high.time - low.time) * (share - low.share) / (high.share - low.share);
    }
  return points.back().time;
}

std::string InputEdge::name() const { return kind == Kind::ramp ? "ramp" : "unceff_inv_1_edge"; }

std::string InputEdge::pointsText() const {
  std::string text;
  if (kind == Kind::ramp)
    return text;
  for (const EdgePoint &point : shape.points)
    text += " " + formatNumber(point.time, 10) + " " + formatNumber(point.share, 10);
  return text;
}

std::string InputEdge::identity() const {
  if (kind == Kind::ramp)
    return "ramp";
  return "driver:" + hashText(pointsText()).substr(0, kIdentityDigits);
}

std::vector<EdgePoint> stretchEdge(const InputEdge &edge, double first, double second, double length) {
  if (!(length > 0) || !(second > first))
    throw Error("an input edge needs a positive length between rising shares, got " + formatNumber(length, 6) +
                " from " + formatNumber(first, 4) + " to " + formatNumber(second, 4));
  if (edge.kind == InputEdge::Kind::ramp)
    return {{0, 0}, {length / (second - first), 1}};
  double scale = length / (timeAtShare(edge.shape, second) - timeAtShare(edge.shape, first));
  double origin = edge.shape.points.front().time;
  std::vector<EdgePoint> points;
  for (const EdgePoint &point : edge.shape.points)
    points.push_back({(point.time - origin) * scale, point.share});
  return points;
}

} // namespace unceff
