#include "path/stage_bench.h"
#include "characterise/bench.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"
#include "path/simulate.h"
#include "spice/deck.h"
#include "spice/session.h"

#include <cmath>
#include <filesystem>
#include <set>

namespace unceff {

namespace {

// time steps over a window, as the path case takes them
constexpr int stageSteps = 20000;

std::string stageName(const PathCase &path, size_t stage) {
  return path.name + " stage " + std::to_string(stage + 1) + " (" + path.stages[stage].label() + ")";
}

} // namespace

std::string stageCellLine(const std::string &instance, const PathStage &stage, const CellView &view,
                          const std::string &input, const std::string &output, const std::string &prefix,
                          const std::string &where) {
  if (view.name != stage.cell)
    throw Error(where + ": the view is of " + view.name + ", the stage of " + stage.cell);
  std::string line = instance;
  for (const Port &port : view.ports) {
    if (port.use == "power")
      line += " vpwr";
    else if (port.use == "ground")
      line += " vgnd";
    else if (port.name == stage.input)
      line += " " + input;
    else if (port.name == stage.output)
      line += " " + output;
    else if (stage.side.count(port.name))
      line += " " + prefix + lower(port.name);
    else if (port.direction == "output")
      line += " " + prefix + lower(port.name) + "_open";
    else
      throw Error(where + ": port " + port.name + " of " + view.name + " is neither timed, held, an output nor a supply");
  }
  return line + " " + view.name + "\n";
}

std::string stageSideSources(const PathStage &stage, const std::string &prefix, const Corner &corner) {
  std::string text;
  for (const auto &[pin, level] : stage.side)
    text += "v" + prefix + lower(pin) + " " + prefix + lower(pin) + " 0 " + formatNumber(level * corner.voltage, 10) +
            "\n";
  return text;
}

std::string stageDeck(const std::string &root, const PathCase &path, size_t stage, const Kit &kit, const Corner &corner,
                      const std::vector<CellView> &views) {
  if (stage >= path.stages.size())
    throw Error(path.name + ": no stage " + std::to_string(stage + 1));
  if (views.size() != path.stages.size())
    throw Error(path.name + ": " + std::to_string(views.size()) + " cell views for " +
                std::to_string(path.stages.size()) + " stages");
  std::string where = stageName(path, stage);
  bool last = stage + 1 == path.stages.size();
  std::string netlists, cells, sides;
  std::set<std::string> included;
  for (size_t k = stage; k <= std::min(stage + 1, path.stages.size() - 1); ++k)
    if (included.insert(views[k].netlist).second)
      netlists += ".include \"" + views[k].netlist + "\"\n";

  cells += "* the driver\n" + stageCellLine("xdriver", path.stages[stage], views[stage], "in", "out", "d_", where);
  sides += stageSideSources(path.stages[stage], "d_", corner);
  if (!last) {
    cells += "* the receiver\n" + stageCellLine("xreceiver", path.stages[stage + 1], views[stage + 1], "out", "rout", "r_", where);
    sides += stageSideSources(path.stages[stage + 1], "r_", corner);
  }
  std::map<std::string, std::string> values = pathDeckValues(path.name, kit, corner, netlists);
  values.insert({
      {"stage", std::to_string(stage + 1)},
      {"sides", sides},
      {"cells", cells},
      {"loaded", last ? "out" : "rout"},
  });
  return fillTemplate(readTemplate(root, "stage"), values, "spice/stage.sp");
}

std::vector<BenchTiming> runStageBench(const Run &run, const PathCase &path, size_t stage, const std::string &corner,
                                       const std::vector<StagePoint> &points, const std::string &folder) {
  Corner values = run.cornerValues(corner);
  BuildPaths paths = run.paths(corner);
  std::vector<CellView> views;
  for (const PathStage &each : path.stages)
    views.push_back(readCellView(paths.extract() + "/" + each.cell + ".json"));
  std::string deck = stageDeck(run.config.root, path, stage, run.config.kit, values, views);
  std::string name = path.name + ".stage" + std::to_string(stage + 1) + "." + corner;
  std::filesystem::create_directories(folder);
  writeFileAtomic(folder + "/" + name + ".sp", deck);
  std::string results = folder + "/" + name + ".csv", failure = folder + "/" + name + ".error";
  std::filesystem::remove(results);
  std::filesystem::remove(failure);
  std::string where = stageName(path, stage) + " at " + corner;

  auto failed = runForked({"stage " + name}, 1, [&](size_t) {
    try {
      enterRunFolder(folder + "/" + name + ".ngspice");
      Session session(run.config.kit.spiceInit);
      session.load(deckLines(deck));
      session.command("save time in out");
      std::string text;
      for (const StagePoint &point : points) {
        bool inputRises = path.inputRises(stage, point.pathRises);
        bool outputRises = path.outputRises(stage, point.pathRises);
        std::string at = (point.pathRises ? "rising" : "falling") + std::string(" path input, ") +
                         formatNumber(point.inputSlew * 1e12, 4) + " ps at the stage, " +
                         formatNumber(point.load * 1e15, 4) + " fF";
        double length = edgeLength(run.edge, values, inputRises, point.inputSlew);
        double start = edgeStart(length);
        double window = point.window;
        std::string reason;
        BenchTiming timing;
        for (int doubling = 0; doubling <= run.config.engine.windowDoublings; ++doubling, window *= 2) {
          double stop = start + length + window;
          session.clearLog();
          session.command("alter cload = " + formatNumber(point.load, 10));
          session.command("alter @vin[pwl] = [ " + pwl(heldEdge(edgeVolts(run.edge, values, inputRises,
                                                                           point.inputSlew, start), stop)) + " ]");
          double step = stop / stageSteps;
          session.command("tran " + formatNumber(step, 6) + " " + formatNumber(stop, 10) + " 0 " +
                          formatNumber(step, 6));
          Session::Vectors vectors = session.take({"in", "out"});
          try {
            NetEdge input = measureNet(vectors.time, vectors.values.at("in"), values, inputRises, "in");
            NetEdge output = measureNet(vectors.time, vectors.values.at("out"), values, outputRises, "out");
            timing = {output.outputAt - input.inputAt, output.slew};
            reason.clear();
            break;
          } catch (const Error &error) {
            reason = error.what();
            if (reason.find("ends at") == std::string::npos)
              break;
          }
        }
        if (!reason.empty())
          throw Error(where + ", " + at + ": " + reason);
        text += formatNumber(timing.delay, 12) + "," + formatNumber(timing.slew, 12) + "\n";
      }
      writeFileAtomic(results, text);
    } catch (const std::exception &error) {
      writeFileAtomic(failure, error.what());
      throw;
    }
    return 0;
  });
  if (!failed.empty())
    throw Error(std::filesystem::exists(failure) ? readFile(failure) : where + ": the ngspice worker failed");

  return readStageBench(results, points.size());
}

std::string stageBenchFile(const PathCase &path, size_t stage, const std::string &corner, const std::string &folder) {
  return folder + "/" + path.name + ".stage" + std::to_string(stage + 1) + "." + corner + ".csv";
}

std::vector<BenchTiming> readStageBench(const std::string &file, size_t count) {
  if (!std::filesystem::exists(file))
    throw Error("no " + file);
  std::vector<BenchTiming> timings;
  for (const std::string &line : split(readFile(file), '\n')) {
    if (trim(line).empty())
      continue;
    std::vector<std::string> fields = split(line, ',');
    if (fields.size() != 2)
      throw Error(file + ": garbled row " + line);
    timings.push_back({parseNumber(fields[0], file), parseNumber(fields[1], file)});
  }
  if (timings.size() != count)
    throw Error(file + ": " + std::to_string(timings.size()) + " rows for " + std::to_string(count) + " points");
  return timings;
}

} // namespace unceff
