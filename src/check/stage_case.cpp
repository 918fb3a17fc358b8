#include "check/stage_case.h"
#include "cell/function.h"
#include "check/support.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>

namespace unceff {

namespace {

namespace fs = std::filesystem;

std::string number(double value, int digits = 5) { return std::isfinite(value) ? formatNumber(value, digits) : "nan"; }

double errorOf(double value, double real) { return (value - real) / real; }

std::string withError(double value, double real) {
  return number(value * 1e12) + " (" + number(100 * errorOf(value, real), 3) + " %)";
}

std::string pointLabel(const std::string &corner, const StageCasePoint &point) {
  return corner + " " + (point.pathRises ? "rise" : "fall") + " at " + picoseconds(point.pathSlew);
}

std::string pad(const std::string &text, size_t width) {
  return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

} // namespace

std::string stageCaseCsv(const std::string &corner, const std::vector<StageCasePoint> &points) {
  std::string text = "corner,path_edge,path_slew_ps,driver_slew_ps,receiver_slew_ps,receiver_load_ff,load,"
                     "capacitance1_ff,capacitance2_ff,spice_delay_ps,spice_slew_ps,spice_delay_error,"
                     "spice_slew_error,table_delay_ps,table_slew_ps,table_delay_error,table_slew_error\n";
  for (const StageCasePoint &point : points) {
    const BenchTiming &real = point.spice.at(StageLoad::real);
    for (StageLoad load : stageLoads()) {
      const BenchTiming &spice = point.spice.at(load);
      text += corner + "," + (point.pathRises ? "rise" : "fall") + "," + number(point.pathSlew * 1e12, 10) + "," +
              number(point.inputSlew * 1e12, 10) + "," + number(point.receiverSlew * 1e12, 10) + "," +
              number(point.receiverLoad * 1e15, 10) + "," + stageLoadName(load) + ",";
      auto pieces = point.pieces.find(load);
      if (pieces == point.pieces.end())
        text += ",,";
      else
        text += number(pieces->second.front().capacitance * 1e15, 10) + "," +
                number(pieces->second.back().capacitance * 1e15, 10) + ",";
      text += number(spice.delay * 1e12, 10) + "," + number(spice.slew * 1e12, 10) + ",";
      text += (load == StageLoad::real ? std::string(",")
                                       : number(errorOf(spice.delay, real.delay), 8) + "," +
                                             number(errorOf(spice.slew, real.slew), 8)) +
              ",";
      auto table = point.table.find(load);
      if (table == point.table.end())
        text += ",,,\n";
      else
        text += number(table->second.delay * 1e12, 10) + "," + number(table->second.slew * 1e12, 10) + "," +
                number(errorOf(table->second.delay, real.delay), 8) + "," +
                number(errorOf(table->second.slew, real.slew), 8) + "\n";
    }
  }
  return text;
}

std::vector<std::string> stageCaseGaps(const std::string &corner, const std::vector<StageCasePoint> &points) {
  std::vector<std::string> gaps;
  for (const StageCasePoint &point : points) {
    std::string at = pointLabel(corner, point);
    for (auto [name, value] : {std::pair{"driver slew", point.inputSlew},
                               {"receiver slew", point.receiverSlew},
                               {"receiver load", point.receiverLoad}})
      if (!std::isfinite(value) || !(value > 0))
        gaps.push_back(at + ": " + name + " " + number(value, 10));
    auto real = point.spice.find(StageLoad::real);
    for (StageLoad load : stageLoads()) {
      std::string where = at + ", " + stageLoadName(load);
      auto spice = point.spice.find(load);
      if (spice == point.spice.end() || real == point.spice.end()) {
        gaps.push_back(where + ": no ngspice timing");
        continue;
      }
      std::vector<std::pair<std::string, double>> figures = {{"ngspice delay", spice->second.delay},
                                                             {"ngspice slew", spice->second.slew}};
      if (load != StageLoad::real) {
        auto table = point.table.find(load);
        auto pieces = point.pieces.find(load);
        if (table == point.table.end() || pieces == point.pieces.end()) {
          gaps.push_back(where + ": no table timing");
          continue;
        }
        figures.push_back({"table delay", table->second.delay});
        figures.push_back({"table slew", table->second.slew});
        figures.push_back({"ngspice delay error", errorOf(spice->second.delay, real->second.delay)});
        figures.push_back({"ngspice slew error", errorOf(spice->second.slew, real->second.slew)});
        figures.push_back({"table delay error", errorOf(table->second.delay, real->second.delay)});
        figures.push_back({"table slew error", errorOf(table->second.slew, real->second.slew)});
        for (const ReceiverPiece &piece : pieces->second)
          figures.push_back({"capacitance", piece.capacitance});
      }
      for (const auto &[name, value] : figures)
        if (!std::isfinite(value))
          gaps.push_back(where + ": " + name + " " + number(value));
    }
  }
  return gaps;
}

int checkStageCase(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string file = run.config.root + "/" + kStageCaseFile;
    StageCase stageCase = readStageCase(file, run.config.kit);
    std::vector<std::string> gaps;
    for (const std::string &corner : run.corners) {
      BuildPaths paths = run.paths(corner);
      run.cornerValues(corner);

      // the functions of the path's own cells only
      std::map<std::string, CellFunction> functions;
      for (const std::string &cell : pathCaseCells(stageCase.pathCase, run.config.kit)) {
        if (std::find(run.cells.begin(), run.cells.end(), cell) == run.cells.end())
          throw Error(stageCase.pathCase + ": " + shortCellName(cell) + " is not a cell of the run");
        std::string function = paths.cell(cell) + "/function.json";
        if (!fs::exists(function))
          throw Error(corner + " " + shortCellName(cell) + ": no " + function + " (run the function stage first)");
        functions[cell] = readFunction(function);
      }
      PathCase path = readPathCase(stageCase.pathCase, run.config.kit, functions);
      matchStageCase(stageCase, path);

      std::vector<StageCasePoint> points = stageCasePoints(run, stageCase, path, corner, kStageCasePasses);
      std::string folder = paths.root + "/stage_case";
      runStageCase(run, stageCase, path, corner, points, folder);
      std::string csv = folder + "/" + stageCase.name + "." + corner + ".csv";
      writeFileAtomic(csv, stageCaseCsv(corner, points));

      const PathStage &driver = path.stages[stageCase.stage], &receiver = path.stages[stageCase.stage + 1];
      out << "stage-case " << stageCase.name << " at " << corner << ": " << driver.label() << " into "
          << receiver.label() << ", whose output drives " << path.stages[stageCase.stage + 2].label() << " and "
          << femtofarads(path.load) << "\n";
      for (const StageCasePoint &point : points) {
        out << "  " << (point.pathRises ? "rising" : "falling") << " path input of " << picoseconds(point.pathSlew)
            << ": " << picoseconds(point.inputSlew) << " " << (point.inputRises ? "rising" : "falling")
            << " at the driver, receiver looked up at " << picoseconds(point.receiverSlew) << " and "
            << femtofarads(point.receiverLoad) << "\n";
        out << "    " << pad("load", 20) << pad("C1 fF", 8) << pad("C2 fF", 8) << pad("ngspice delay ps", 20)
            << pad("slew ps", 20) << pad("unceff delay ps", 20) << "slew ps\n";
        const BenchTiming &real = point.spice.at(StageLoad::real);
        for (StageLoad load : stageLoads()) {
          const BenchTiming &spice = point.spice.at(load);
          out << "    " << pad(stageLoadName(load), 20);
          if (load == StageLoad::real) {
            out << pad("", 16) << pad(number(spice.delay * 1e12), 20) << number(spice.slew * 1e12) << "\n";
            continue;
          }
          const std::vector<ReceiverPiece> &pieces = point.pieces.at(load);
          const StageTiming &table = point.table.at(load);
          out << pad(number(pieces.front().capacitance * 1e15, 3), 8) << pad(number(pieces.back().capacitance * 1e15, 3), 8)
              << pad(withError(spice.delay, real.delay), 20) << pad(withError(spice.slew, real.slew), 20)
              << pad(withError(table.delay, real.delay), 20) << withError(table.slew, real.slew) << "\n";
        }
      }

      std::vector<std::string> found = stageCaseGaps(corner, points);
      gaps.insert(gaps.end(), found.begin(), found.end());
      if (verbose)
        out << "    deck and logs beside " << csv << "\n";
    }
    for (const std::string &gap : gaps)
      out << "  not finite: " << gap << "\n";
    out << "stage-case: every run completed, " << (gaps.empty() ? "every figure finite" : "some figures not finite")
        << " (a report, not a gate)\n";
    if (!gaps.empty()) {
      error << "check stage-case: " << gaps.size() << " figures are not finite:\n";
      for (const std::string &gap : gaps)
        error << "  " << gap << "\n";
    }
    return gaps.empty() ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check stage-case: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
