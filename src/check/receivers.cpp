#include "check/receivers.h"
#include "check/path_case.h"
#include "check/support.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"
#include "path/dcalc_cells.h"
#include "path/stage_bench.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <sstream>

namespace unceff {

namespace {

const std::vector<ReceiverModel> kModels = {ReceiverModel::liberty, ReceiverModel::cin, ReceiverModel::piecewise,
                                            ReceiverModel::piecewiseSlew};

// the stage's window past its edge, before any doubling
constexpr double windowFloor = 2e-9;
constexpr double windowShare = 4.0;

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

std::string fixed(double value, int decimals) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(decimals) << value;
  return text.str();
}

std::string pointName(const GateRow &row) {
  return row.corner + " " + edgeName(row.pathRises) + " at " + picoseconds(row.pathSlew);
}

// the error of a row farthest from zero, delay or slew
double worstOf(const GateRow &row) {
  return std::fabs(row.delayError()) >= std::fabs(row.slewError()) ? row.delayError() : row.slewError();
}

} // namespace

bool stageAgrees(double ours, double spice) {
  if (!std::isfinite(ours) || !std::isfinite(spice))
    return false;
  return std::fabs(ours - spice) <= std::max(kStageShare * std::fabs(spice), kStageFloor);
}

std::vector<ReceiverMiss> receiverMisses(const std::vector<GateRow> &rows, const PathCase &path,
                                         std::vector<std::string> &failures) {
  std::vector<ReceiverMiss> misses;
  for (const GateRow &row : rows) {
    if (row.model != kGatedModel || row.pass())
      continue;
    std::string where = pointName(row) + ", stage " + std::to_string(row.stage + 1) + " (" +
                        path.stages.at(row.stage).label() + "): delay " + picoseconds(row.delay) + " against " +
                        picoseconds(row.spiceDelay) + ", slew " + picoseconds(row.slew) + " against " +
                        picoseconds(row.spiceSlew);
    if (row.stage + 1 >= path.stages.size()) {
      failures.push_back(where + ", into the path load, which no receiver model sets");
      continue;
    }
    std::string key = pathReceiverKeys(path, row.corner).at(row.stage);
    double worst = worstOf(row);
    auto found = std::find_if(misses.begin(), misses.end(), [&](const ReceiverMiss &miss) { return miss.key == key; });
    if (found == misses.end())
      misses.push_back({key, worst, where});
    else if (std::fabs(worst) > std::fabs(found->worst)) {
      found->worst = worst;
      found->where = where;
    }
  }
  return misses;
}

std::vector<std::string> pathReceiverKeys(const PathCase &path, const std::string &corner) {
  std::vector<std::string> keys;
  for (size_t k = 1; k < path.stages.size(); ++k)
    keys.push_back("own:receivers:" + shortCellName(path.stages[k].cell) + "/" + path.stages[k].input + "/" + corner);
  return keys;
}

std::map<std::string, std::string> pendingReceivers(const std::string &pendingText) {
  std::map<std::string, std::string> rows;
  for (const std::string &line : split(pendingText, '\n')) {
    std::string text = trim(line);
    if (text.empty() || text[0] == '#' || !startsWith(text, "own:receivers:"))
      continue;
    std::vector<std::string> words = splitWords(text);
    rows[words.front()] = trim(text.substr(words.front().size()));
  }
  return rows;
}

int checkReceivers(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string casePath = run.config.root + "/" + kPathCaseFile;
    std::vector<std::string> caseCells = pathCaseCells(casePath, run.config.kit);
    std::vector<GateRow> rows;
    std::vector<std::string> failures;
    std::map<std::string, std::string> listed = pendingReceivers(readFile(run.config.root + "/signoff/pending"));
    std::vector<ReceiverMiss> misses;

    for (const std::string &corner : run.corners) {
      BuildPaths build = run.paths(corner);
      Corner values = run.cornerValues(corner);
      std::map<std::string, CellFunction> functions;
      for (const std::string &cell : caseCells)
        functions[cell] = readFunction(build.cell(cell) + "/function.json");
      PathCase path = readPathCase(casePath, run.config.kit, functions);
      DcalcCells cells = readDcalcCells(run, corner, writtenCells(run, corner, caseCells));
      size_t count = path.stages.size();

      // unceff under each model, every path edge and input slew
      std::map<ReceiverModel, std::vector<PathTiming>> timed;
      std::vector<std::pair<bool, double>> points;
      for (bool rises : path.edges)
        for (double slew : path.slews) {
          points.push_back({rises, slew});
          for (ReceiverModel model : kModels)
            timed[model].push_back(settlePath(dcalcPath(path, rises, slew, cells, values, model), kPassLimit));
        }

      // each stage alone in ngspice at model (c)'s input slew and receiver load, a worker a stage
      std::string folder = checksFolder(run, corner) + "/receivers";
      std::filesystem::create_directories(folder);
      std::vector<std::vector<StagePoint>> benches(count);
      for (size_t k = 0; k < count; ++k)
        for (const PathTiming &timing : timed[kGatedModel]) {
          size_t n = &timing - timed[kGatedModel].data();
          const PassStage &stage = timing.stages[k];
          double load = k + 1 < count ? stage.receiverLoad : path.load;
          double window = std::max(windowFloor, windowShare * (stage.timing.delay + stage.timing.slew));
          benches[k].push_back({points[n].first, stage.timing.inputSlew, load, window});
        }
      std::vector<std::string> labels;
      for (size_t k = 0; k < count; ++k)
        labels.push_back("receivers " + corner + " stage " + std::to_string(k + 1));
      std::vector<std::string> failed = runForked(labels, run.options.jobs, [&](size_t k) {
        runStageBench(run, path, k, corner, benches[k], folder);
        return 0;
      });
      if (!failed.empty())
        throw Error(corner + ": the stage runs " + listOf(failed) + " failed, see " + folder);

      for (size_t k = 0; k < count; ++k) {
        std::vector<BenchTiming> spice = readStageBench(stageBenchFile(path, k, corner, folder), points.size());
        for (size_t n = 0; n < points.size(); ++n)
          for (ReceiverModel model : kModels) {
            const StageTiming &ours = timed[model][n].stages[k].timing;
            rows.push_back({corner, points[n].first, points[n].second, k, model, ours.delay, ours.slew,
                            spice[n].delay, spice[n].slew});
          }
      }
      std::vector<GateRow> corners;
      for (const GateRow &row : rows)
        if (row.corner == corner)
          corners.push_back(row);
      std::vector<ReceiverMiss> found = receiverMisses(corners, path, failures);
      misses.insert(misses.end(), found.begin(), found.end());

      // the table and its CSV
      std::string csv = "corner,path_edge,path_slew,stage,cell,model,delay,slew,spice_delay,spice_slew,"
                        "delay_error_percent,slew_error_percent,pass\n";
      for (const GateRow &row : corners)
        csv += corner + "," + edgeName(row.pathRises) + "," + formatNumber(row.pathSlew, 10) + "," +
               std::to_string(row.stage + 1) + "," + shortCellName(path.stages[row.stage].cell) + "," +
               modelName(row.model) + "," + formatNumber(row.delay, 10) + "," + formatNumber(row.slew, 10) + "," +
               formatNumber(row.spiceDelay, 10) + "," + formatNumber(row.spiceSlew, 10) + "," +
               formatNumber(100 * row.delayError(), 6) + "," + formatNumber(100 * row.slewError(), 6) + "," +
               (row.pass() ? "1" : "0") + "\n";
      writeFileAtomic(folder + "/receivers.csv", csv);
      out << "receivers at " << corner << ": delay and slew errors of unceff's stages against each stage alone in "
          << "ngspice, in %, (a) (b) (c) (c'), gated " << modelName(kGatedModel) << "\n";
      for (size_t n = 0; n < points.size(); ++n)
        for (size_t k = 0; k < count; ++k) {
          std::string line = "  " + edgeName(points[n].first) + " " + picoseconds(points[n].second) + " stage " +
                             std::to_string(k + 1) + " " + path.stages[k].label() + ":";
          for (size_t m = 0; m < kModels.size(); ++m) {
            const GateRow &row = rows[rows.size() - corners.size() + (k * points.size() + n) * kModels.size() + m];
            line += "  " + fixed(100 * row.delayError(), 1) + "/" + fixed(100 * row.slewError(), 1);
          }
          out << line << "\n";
        }
      if (verbose)
        out << "  written " << folder << "/receivers.csv\n";
    }

    // misses of model (c) must stand on signoff/pending by receiver, and a listed receiver must still miss
    size_t listedMisses = 0;
    for (const ReceiverMiss &miss : misses) {
      std::string line = miss.key + ": worst error " + fixed(100 * miss.worst, 2) + " % (" + miss.where + ")";
      if (listed.count(miss.key)) {
        ++listedMisses;
        out << "  left out, listed on signoff/pending: " << line << "\n";
      } else {
        failures.push_back(line + ", and signoff/pending does not list it");
      }
    }
    for (const auto &[key, reason] : listed) {
      bool ran = std::any_of(run.corners.begin(), run.corners.end(),
                             [&](const std::string &corner) { return key.size() > corner.size() &&
                                                                     key.compare(key.size() - corner.size(), corner.size(), corner) == 0; });
      bool missed = std::any_of(misses.begin(), misses.end(), [&](const ReceiverMiss &miss) { return miss.key == key; });
      if (ran && !missed)
        failures.push_back(key + " stands on signoff/pending, but its receiver now agrees at every stage; remove the row");
    }

    size_t stages = 0, agree = 0;
    for (const GateRow &row : rows)
      if (row.model == kGatedModel) {
        ++stages;
        agree += row.pass() ? 1 : 0;
      }
    out << "receivers: " << agree << " of " << stages << " stage points agree under " << modelName(kGatedModel) << " within "
        << percent(kStageShare) << " or 2 ps, " << misses.size() << " receivers missed (" << listedMisses
        << " listed on signoff/pending)\n";
    if (!failures.empty()) {
      error << "check receivers: " << failures.size() << " failures:\n";
      for (const std::string &failure : failures)
        error << "  " << failure << "\n";
      return 1;
    }
    return 0;
  } catch (const std::exception &failure) {
    error << "check receivers: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
