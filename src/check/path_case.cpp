#include "check/path_case.h"
#include "check/support.h"
#include "common/text.h"

#include <cmath>

namespace unceff {

std::vector<std::string> pathMisses(const PathResult &result, double bound) {
  std::vector<std::string> misses;
  for (const PathRow &row : result.rows) {
    double error = row.error();
    if (std::isfinite(error) && std::fabs(error) <= bound)
      continue;
    misses.push_back(result.corner + " " + (row.pathRises ? "rise" : "fall") + " at " + picoseconds(row.slew) +
                     ", " + rowStage(result.path, row.stage) + ": error " +
                     (std::isfinite(error) ? formatNumber(100 * error, 4) + " %" : std::string("not finite")) + " (OpenSTA " +
                     picoseconds(row.staDelay) + ", ngspice " + picoseconds(row.spiceDelay) + ")");
  }
  for (const std::string &miss : result.slewMisses())
    misses.push_back(result.corner + " OpenSTA slew of " + miss);
  return misses;
}

int checkPathCase(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::vector<std::string> misses;
    size_t figures = 0;
    for (const std::string &corner : run.corners) {
      PathResult result = runPathCase(run, run.config.root + "/" + kPathCaseFile, corner, out);
      std::vector<std::string> found = pathMisses(result);
      misses.insert(misses.end(), found.begin(), found.end());
      figures += result.rows.size() + result.slews.size();
      if (verbose)
        out << "    inputs and logs beside " << result.csv << "\n";
    }
    for (const std::string &miss : misses)
      out << "  miss: " << miss << "\n";
    out << "path-case: " << figures - misses.size() << " of " << figures << " figures pass (delays within "
        << percent(kPathBound) << " of ngspice, OpenSTA slews on their held arcs)\n";
    if (!misses.empty()) {
      error << "check path-case: " << misses.size() << " of " << figures << " figures miss:\n";
      for (const std::string &miss : misses)
        error << "  " << miss << "\n";
    }
    return misses.empty() ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check path-case: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
