#include "check/path_case.h"
#include "check/receivers.h"
#include "check/support.h"
#include "common/text.h"
#include "path/dcalc_cells.h"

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
    std::map<std::string, std::string> listed = pendingReceivers(readFile(run.config.root + "/signoff/pending"));
    for (const std::string &corner : run.corners) {
      std::string casePath = run.config.root + "/" + kPathCaseFile;
      PathResult result = runPathCase(run, casePath, corner, out);
      std::vector<std::string> found = pathMisses(result);
      misses.insert(misses.end(), found.begin(), found.end());
      figures += result.rows.size() + result.slews.size();

      // unceff's own path delay under the gated receiver model, unless a receiver on the path is left out
      const PathCase &path = result.path;
      std::vector<std::string> leftOut;
      for (const std::string &key : pathReceiverKeys(path, corner))
        if (listed.count(key))
          leftOut.push_back(key);
      if (!leftOut.empty()) {
        out << "path-case " << corner << ": not timed by unceff, because " << listOf(leftOut)
            << (leftOut.size() == 1 ? " is" : " are") << " left out (signoff/pending)\n";
        continue;
      }
      DcalcCells cells = readDcalcCells(run, corner, writtenCells(run, corner, pathCaseCells(casePath, run.config.kit)));
      Corner values = run.cornerValues(corner);
      for (const PathRow &row : result.rows) {
        if (row.stage != path.stages.size())
          continue;
        PathTiming timing = settlePath(dcalcPath(path, row.pathRises, row.slew, cells, values, kGatedModel), kPassLimit);
        double error = (timing.delay - row.spiceDelay) / row.spiceDelay;
        std::string line = corner + " " + (row.pathRises ? "rise" : "fall") + " at " + picoseconds(row.slew) +
                           ", path under unceff's " + modelName(kGatedModel) + ": " + picoseconds(timing.delay) +
                           " against ngspice " + picoseconds(row.spiceDelay) + ", error " +
                           formatNumber(100 * error, 4) + " %";
        ++figures;
        if (std::isfinite(error) && std::fabs(error) <= kReceiverPathShare)
          out << "  " << line << "\n";
        else
          misses.push_back(line);
      }
      if (verbose)
        out << "    inputs and logs beside " << result.csv << "\n";
    }
    for (const std::string &miss : misses)
      out << "  miss: " << miss << "\n";
    out << "path-case: " << figures - misses.size() << " of " << figures << " figures pass (delays within "
        << percent(kPathBound) << " of ngspice, OpenSTA slews on their held arcs, and unceff's own path delay)\n";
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
