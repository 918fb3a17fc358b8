#include "path/compare.h"
#include "characterise/bench.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/session.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <sstream>

namespace unceff {

namespace fs = std::filesystem;

namespace {

// Time steps over a path transient: 0.5 ps at a 10 ns window
constexpr int pathSteps = 20000;
// The first window is this multiple of OpenSTA's path delay, and never shorter than the floor
constexpr double windowShare = 2.0;
constexpr double windowFloor = 2e-9;

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }

std::string padded(const std::string &text, size_t width) {
  return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

std::string fixed(double value, int decimals) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(decimals) << value;
  return text.str();
}

// One row of the worker's file: edge, slew index, stage, then the four crossings and slews.
std::string spiceRow(bool rises, size_t slew, size_t stage, const SpiceStage &timed) {
  return edgeName(rises) + "," + std::to_string(slew) + "," + std::to_string(stage) + "," +
         formatNumber(timed.inputAt, 12) + "," + formatNumber(timed.outputAt, 12) + "," +
         formatNumber(timed.inputSlew, 12) + "," + formatNumber(timed.outputSlew, 12);
}

} // namespace

std::vector<std::string> PathResult::slewMisses() const {
  std::vector<std::string> misses;
  for (const SlewTest &test : slews)
    if (!test.pass())
      misses.push_back("stage " + rowStage(path, test.stage) + ", path input " + edgeName(test.pathRises) + " at " +
                       picoseconds(test.slew) + ": OpenSTA's output slew " + picoseconds(test.timed.outputSlew) +
                       ", the held arc's (cond \"" + test.timed.heldCond + "\") " + picoseconds(test.timed.heldSlew));
  return misses;
}

std::string rowStage(const PathCase &path, size_t stage) {
  return stage < path.stages.size() ? std::to_string(stage + 1) + " " + path.stages[stage].label() : "path";
}

std::string pathCsv(const PathResult &result) {
  std::string text = "corner,stage,cell,input,output,path_edge,input_slew,input_edge,output_edge,sta_delay,"
                     "spice_delay,error_percent,sta_output_slew,spice_output_slew\n";
  const PathCase &path = result.path;
  for (const PathRow &row : result.rows) {
    bool whole = row.stage == path.stages.size();
    std::string stage = whole ? "path" : std::to_string(row.stage + 1);
    std::string cell = whole ? "-" : shortCellName(path.stages[row.stage].cell);
    std::string input = whole ? "-" : path.stages[row.stage].input;
    std::string output = whole ? "-" : path.stages[row.stage].output;
    bool inRises = whole ? row.pathRises : path.inputRises(row.stage, row.pathRises);
    bool outRises = path.outputRises(whole ? path.stages.size() - 1 : row.stage, row.pathRises);
    text += result.corner + "," + stage + "," + cell + "," + input + "," + output + "," + edgeName(row.pathRises) +
            "," + formatNumber(row.slew, 10) + "," + edgeName(inRises) + "," + edgeName(outRises) + "," +
            formatNumber(row.staDelay, 10) + "," + formatNumber(row.spiceDelay, 10) + "," +
            formatNumber(100 * row.error(), 6) + "," + formatNumber(row.staSlew, 10) + "," +
            formatNumber(row.spiceSlew, 10) + "\n";
  }
  return text;
}

PathResult runPathCase(const Run &run, const std::string &casePath, const std::string &corner, std::ostream &out) {
  BuildPaths paths = run.paths(corner);
  Corner values = run.cornerValues(corner);
  std::string liberty = paths.liberty(corner);
  if (!fs::exists(liberty))
    throw Error("no library " + liberty);
  // the functions of the case's own cells only
  std::map<std::string, CellFunction> functions;
  for (const std::string &cell : pathCaseCells(casePath, run.config.kit)) {
    if (std::find(run.cells.begin(), run.cells.end(), cell) == run.cells.end()) {
      std::string known;
      for (const std::string &each : run.cells)
        known += (known.empty() ? "" : ", ") + shortCellName(each);
      throw Error(casePath + ": " + shortCellName(cell) + " is not a cell of the run (cells: " + known + ")");
    }
    functions[cell] = readFunction(paths.cell(cell) + "/function.json");
  }

  PathResult result;
  result.corner = corner;
  result.path = readPathCase(casePath, run.config.kit, functions);
  const PathCase &path = result.path;
  size_t count = path.stages.size();
  std::string folder = paths.root + "/path";
  fs::create_directories(folder);
  std::string base = folder + "/" + path.name + "." + corner;
  std::string verilog = base + ".v";
  writeFileAtomic(verilog, pathVerilog(path));

  // OpenSTA with case analysis alone, which lists every timing edge of the timed pins
  StaReport plain = runSta(base + ".plain.tcl", pathScript(run.config.root, path, values, liberty, verilog, {}));
  EdgePlan plan = planEdges(plain, path, base + ".plain.log");
  const auto &disables = plan.disables;
  const auto &keep = plan.keep;
  StaReport report = runSta(base + ".tcl", pathScript(run.config.root, path, values, liberty, verilog, disables));
  checkDisabled(report, plan, base + ".log");

  std::map<std::pair<bool, size_t>, std::vector<StaStage>> timed;
  for (size_t n = 0; n < path.slews.size(); ++n)
    for (bool rises : path.edges) {
      timed[{rises, n}] = staStages(report, path, values, n, rises, keep, base + ".log");
      std::vector<StaStage> alone = staStages(plain, path, values, n, rises, keep, base + ".plain.log");
      for (size_t k = 0; k < count; ++k) {
        result.slews.push_back({rises, path.slews[n], k, timed[{rises, n}][k]});
        result.plainSlews.push_back({rises, path.slews[n], k, alone[k]});
      }
    }

  // ngspice in one worker, because a process holds one session
  std::vector<CellView> views;
  for (const PathStage &stage : path.stages)
    views.push_back(readCellView(paths.extract() + "/" + stage.cell + ".json"));
  std::string deck = pathDeck(run.config.root, path, run.config.kit, values, views);
  writeFileAtomic(base + ".sp", deck);
  std::string spiceFile = base + ".spice.csv";
  fs::remove(spiceFile);
  const EngineSettings &engine = run.config.engine;
  auto failed = runForked({"path " + path.name + " " + corner}, 1, [&](size_t) {
    enterRunFolder(base + ".ngspice");
    Session session(run.config.kit.spiceInit);
    session.load(deckLines(deck));
    std::vector<std::string> nets;
    std::string save = "save time";
    for (size_t k = 0; k <= count; ++k) {
      nets.push_back(pathNet(k));
      save += " " + pathNet(k);
    }
    session.command(save);
    std::string text;
    for (size_t n = 0; n < path.slews.size(); ++n)
      for (bool rises : path.edges) {
        double length = edgeLength(run.edge, values, rises, path.slews[n]);
        double start = edgeStart(length);
        double window = std::max(windowFloor, windowShare * timed[{rises, n}].back().outputArrival);
        std::string reason;
        for (int doubling = 0; doubling <= engine.windowDoublings; ++doubling, window *= 2) {
          double stop = start + length + window;
          auto edge = heldEdge(edgeVolts(run.edge, values, rises, path.slews[n], start), stop);
          session.clearLog();
          session.command("alter @vp0[pwl] = [ " + pwl(edge) + " ]");
          double step = stop / pathSteps;
          session.command("tran " + formatNumber(step, 6) + " " + formatNumber(stop, 10) + " 0 " +
                          formatNumber(step, 6));
          Session::Vectors vectors = session.take(nets);
          std::vector<std::vector<double>> volts;
          for (const std::string &net : nets)
            volts.push_back(vectors.values.at(net));
          try {
            std::vector<SpiceStage> stages = measurePath(vectors.time, volts, path, values, rises);
            for (size_t k = 0; k < count; ++k)
              text += spiceRow(rises, n, k, stages[k]) + "\n";
            reason.clear();
            break;
          } catch (const Error &error) {
            reason = error.what();
            if (reason.find("ends at") == std::string::npos)
              break;
          }
        }
        if (!reason.empty())
          throw Error(edgeName(rises) + " at " + picoseconds(path.slews[n]) + ": " + reason);
      }
    writeFileAtomic(spiceFile, text);
    return 0;
  });
  if (!failed.empty())
    throw Error("ngspice run " + failed.front() + ", see " + base + ".ngspice");

  std::map<std::tuple<bool, size_t, size_t>, SpiceStage> simulated;
  std::vector<std::string> lines = split(readFile(spiceFile), '\n');
  for (const std::string &line : lines) {
    if (trim(line).empty())
      continue;
    std::vector<std::string> fields = split(line, ',');
    if (fields.size() != 7 || (fields[0] != "rise" && fields[0] != "fall"))
      throw Error(spiceFile + ": garbled row " + line);
    SpiceStage stage{parseNumber(fields[3], spiceFile), parseNumber(fields[4], spiceFile),
                     parseNumber(fields[5], spiceFile), parseNumber(fields[6], spiceFile)};
    simulated[{fields[0] == "rise", size_t(parseNumber(fields[1], spiceFile)), size_t(parseNumber(fields[2], spiceFile))}] =
        stage;
  }

  for (bool rises : path.edges)
    for (size_t n = 0; n < path.slews.size(); ++n) {
      const std::vector<StaStage> &sta = timed[{rises, n}];
      for (size_t k = 0; k < count; ++k) {
        auto found = simulated.find({rises, n, k});
        if (found == simulated.end())
          throw Error(spiceFile + ": no row for " + edgeName(rises) + ", slew " + std::to_string(n) + ", stage " +
                      std::to_string(k + 1));
        result.rows.push_back({rises, path.slews[n], k, sta[k].delay(), found->second.delay(), sta[k].outputSlew,
                               found->second.outputSlew});
      }
      const SpiceStage &first = simulated[{rises, n, 0}], &last = simulated[{rises, n, count - 1}];
      result.rows.push_back({rises, path.slews[n], count, sta.back().outputArrival - sta.front().inputArrival,
                             last.outputAt - first.inputAt, sta.back().outputSlew, last.outputSlew});
    }
  result.csv = base + ".csv";
  writeFileAtomic(result.csv, pathCsv(result));

  // the table
  out << "path " << path.name << " at " << corner << ", " << formatNumber(path.load * 1e15) << " fF on "
      << pathNet(count) << ", library " << liberty << "\n";
  out << padded("edge", 6) << padded("slew", 9) << padded("stage", 24) << padded("OpenSTA ps", 12)
      << padded("ngspice ps", 12) << padded("error", 9) << padded("slew OpenSTA", 14) << "slew ngspice\n";
  for (const PathRow &row : result.rows)
    out << padded(edgeName(row.pathRises), 6) << padded(formatNumber(row.slew * 1e12) + " ps", 9)
        << padded(rowStage(path, row.stage), 24) << padded(fixed(row.staDelay * 1e12, 1), 12)
        << padded(fixed(row.spiceDelay * 1e12, 1), 12) << padded(fixed(100 * row.error(), 1) + " %", 9)
        << padded(fixed(row.staSlew * 1e12, 1), 14) << fixed(row.spiceSlew * 1e12, 1) << "\n";
  size_t plainMisses = 0;
  for (const SlewTest &test : result.plainSlews)
    plainMisses += test.pass() ? 0 : 1;
  out << "OpenSTA slew against the held arc: " << result.slews.size() - result.slewMisses().size() << " of "
      << result.slews.size() << " stages agree with the false arcs disabled, "
      << result.plainSlews.size() - plainMisses << " of " << result.plainSlews.size()
      << " with case analysis alone\n";
  for (const std::string &miss : result.slewMisses())
    out << "  slew miss: " << miss << "\n";
  out << "written " << result.csv << "\n";
  return result;
}

} // namespace unceff
