#include "check/unseen.h"
#include "characterise/sample.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/unseen.h"

#include <algorithm>
#include <nlohmann/json.hpp>

namespace unceff {

int checkUnseen(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  size_t points = 0, misses = 0, unchecked = 0;
  for (const std::string &corner : run.corners)
    for (const std::string &cell : run.cells) {
      std::string folder = run.paths(corner).cell(cell);
      std::vector<UnseenRow> rows;
      try {
        std::string functionPath = folder + "/function.json";
        CellFunction function;
        try {
          function = functionFromJson(nlohmann::json::parse(readFile(functionPath)));
        } catch (const nlohmann::json::exception &garbled) {
          throw Error(functionPath + ": " + garbled.what());
        }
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
      for (const ArcVerdict &arc : arcVerdicts(rows))
        if (verbose || arc.misses > 0)
          out << (arc.misses > 0 ? "MISS " : "ok ") << corner << " " << describeArc(arc) << std::endl;
      out << unseenSummary(corner, cell, rows) << std::endl;
      points += rows.size();
      misses += static_cast<size_t>(std::count_if(rows.begin(), rows.end(), [](const UnseenRow &row) { return !row.pass; }));
    }

  out << "unseen: " << points << " points checked, " << misses << " missed, " << unchecked << " cells not checked"
      << std::endl;
  return misses > 0 || unchecked > 0 || points == 0 ? 1 : 0;
}

} // namespace unceff
