#include "check/unseen.h"
#include "characterise/sample.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/unseen.h"

#include <algorithm>
#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <set>

namespace unceff {

std::string unseenPendingKey(const std::string &corner, const ArcVerdict &arc) {
  return "own:unseen:" + arc.cell + "/" + arc.input + "/" + arc.output + "/" + arc.sense + "/" + corner;
}

std::set<std::string> unseenPendingRows(const std::string &path) {
  if (!std::filesystem::exists(path))
    throw Error("no " + path);
  std::set<std::string> keys;
  size_t number = 0;
  for (const std::string &line : split(readFile(path), '\n')) {
    ++number;
    std::string row = trim(line);
    if (row.empty() || row[0] == '#' || !startsWith(row, "own:unseen:"))
      continue;
    std::string key = row.substr(0, row.find_first_of(" \t"));
    if (key == row)
      throw Error(path + ":" + std::to_string(number) + ": the row " + key + " gives no reason");
    if (!keys.insert(key).second)
      throw Error(path + ":" + std::to_string(number) + ": the row " + key + " stands twice");
  }
  return keys;
}

int checkUnseen(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  std::string pendingPath = run.config.root + "/signoff/pending";
  std::set<std::string> listed;
  try {
    listed = unseenPendingRows(pendingPath);
  } catch (const Error &reason) {
    error << "unseen: " << reason.what() << std::endl;
    return 1;
  }

  size_t points = 0, misses = 0, unchecked = 0, unlisted = 0, stale = 0;
  std::set<std::string> checkedArcs;
  for (const std::string &corner : run.corners)
    for (const std::string &cell : run.cells) {
      std::string folder = run.paths(corner).cell(cell);
      std::vector<UnseenRow> rows;
      try {
        CellFunction function = readFunction(folder + "/function.json");
        CellGrid grid = readGrid(folder + "/grid.toml");
        CellFunction full = fullArcsOf(function, readCellSample(folder, function));
        std::vector<UnseenPoint> planned = unseenPoints(full, grid, run.config.seed, run.config.unseen);
        rows = verifiedUnseen(folder + "/unseen.csv", planned, readFigures(folder + "/figures.csv"));
      } catch (const Error &reason) {
        error << "unseen: cannot check " << cell << " at " << corner << ": " << reason.what() << std::endl;
        ++unchecked;
        continue;
      }

      for (const UnseenRow &row : rows)
        if (!row.pass)
          out << "miss " << corner << " " << describeRow(row) << std::endl;
      // An arc that missed is left out of the written library by the liberty stage, and it must stand on
      // signoff/pending by name with its error. A listed arc that no longer misses must leave the list.
      for (const ArcVerdict &arc : arcVerdicts(rows)) {
        std::string key = unseenPendingKey(corner, arc);
        checkedArcs.insert(key);
        bool isListed = listed.count(key) > 0;
        if (arc.misses > 0 && !isListed) {
          ++unlisted;
          out << "MISS " << corner << " " << describeArc(arc) << "; it is not listed as " << key << std::endl;
        } else if (arc.misses > 0) {
          out << "LISTED " << corner << " " << describeArc(arc) << ", left out of the library and listed as " << key
              << std::endl;
        } else if (isListed) {
          ++stale;
          out << "STALE " << key << ": the arc missed no unseen point in this run, so its row must go" << std::endl;
        } else if (verbose) {
          out << "ok " << corner << " " << describeArc(arc) << std::endl;
        }
      }
      out << unseenSummary(corner, cell, rows) << std::endl;
      points += rows.size();
      misses += static_cast<size_t>(std::count_if(rows.begin(), rows.end(), [](const UnseenRow &row) { return !row.pass; }));
    }

  for (const std::string &key : listed)
    if (!checkedArcs.count(key))
      out << "unseen: " << key << " stands on signoff/pending, and this run checked no such arc" << std::endl;
  out << "unseen: " << points << " points checked, " << misses << " missed, " << unlisted
      << " missed arcs not listed, " << stale << " listed arcs that passed, " << unchecked << " cells not checked"
      << std::endl;
  return unlisted > 0 || stale > 0 || unchecked > 0 || points == 0 ? 1 : 0;
}

} // namespace unceff
