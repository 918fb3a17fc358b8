#include "check/corners.h"
#include "check/support.h"
#include "common/error.h"

#include <cmath>
#include <filesystem>

namespace unceff {

namespace fs = std::filesystem;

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
