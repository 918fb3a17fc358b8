#include "path/stage_case.h"
#include "characterise/bench.h"
#include "characterise/jobs.h"
#include "common/config.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "path/dcalc_cells.h"
#include "path/simulate.h"
#include "spice/deck.h"
#include "spice/session.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <toml++/toml.hpp>

namespace unceff {

namespace {

namespace fs = std::filesystem;

// time steps over a window, as the stage bench takes them
constexpr int stageSteps = 20000;
// The first window past the edge is this multiple of the slowest table delay plus slew, never below the floor
constexpr double windowShare = 2.0;
constexpr double windowFloor = 2e-9;
// the meter capacitor of spice/receiver.sp
constexpr double meterFarads = 1e-15;

const std::vector<std::string> caseKeys = {"path",          "stage", "driver", "receiver", "receiver_load",
                                           "path_input_edges", "path_input_slews_ps"};

std::string listed(const std::vector<std::string> &names) {
  std::string text;
  for (const std::string &name : names)
    text += (text.empty() ? "" : ", ") + name;
  return text;
}

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 5) + " ps"; }

std::string nameOf(const toml::table &file, const std::string &key, const std::string &where) {
  const toml::node *node = file.get(key);
  if (!node)
    throw Error(where + ": " + key + " is missing");
  auto value = node->value_exact<std::string>();
  if (!value || value->empty() || value->find_first_of(" \t\"'") != std::string::npos)
    throw Error(where + ": " + key + " must be a name, not " + describeValue(*node));
  return *value;
}

const toml::array &listOf(const toml::table &file, const std::string &key, const std::string &where) {
  const toml::node *node = file.get(key);
  if (!node)
    throw Error(where + ": " + key + " is missing");
  const toml::array *list = node->as_array();
  if (!list || list->empty())
    throw Error(where + ": " + key + " must be a list of one entry or more, not " + describeValue(*node));
  return *list;
}

std::string pointName(const std::string &corner, bool pathRises, double pathSlew) {
  return corner + ", " + (pathRises ? "rising" : "falling") + " path input of " + picoseconds(pathSlew);
}

std::string switchedName(StageLoad load) { return load == StageLoad::piecewise ? "piecewise" : "liberty_pieces"; }

// The receiver's Liberty receiver_capacitance1 and 2 at its own slew and load, split at its delay threshold
std::vector<ReceiverPiece> libertyPieces(const DcalcCell &cell, const PathStage &stage, bool inputRises, double split,
                                         double slew, double load, const std::string &where) {
  std::string state = SideState{stage.side}.label(), edge = inputRises ? "rise" : "fall";
  std::vector<Figures> series;
  for (const Figures &figure : cell.figures)
    if (figure.point.input == stage.input && figure.point.output == stage.output && figure.point.state == state &&
        figure.point.inputEdge == edge)
      series.push_back(figure);
  std::string name = where + ": " + stage.input + " " + edge + " -> " + stage.output + " [" + state + "]";
  if (series.empty())
    throw Error(name + ": no figures of this series");
  std::vector<ReceiverPiece> pieces;
  try {
    pieces = {{0, split, tableOf(series, &Figures::libertyReceiver1).lookup(slew, load)},
              {split, 1, tableOf(series, &Figures::libertyReceiver2).lookup(slew, load)}};
  } catch (const Error &error) {
    throw Error(name + ": no Liberty receiver capacitance table, " + error.what());
  }
  for (const ReceiverPiece &piece : pieces)
    if (!(piece.capacitance > 0) || !std::isfinite(piece.capacitance))
      throw Error(name + ": a Liberty receiver capacitance of " + formatNumber(piece.capacitance * 1e15) + " fF");
  return pieces;
}

} // namespace

StageCase readStageCase(const std::string &path, const Kit &kit) {
  toml::table file = readTomlFile(path);
  for (const auto &[key, value] : file)
    if (std::find(caseKeys.begin(), caseKeys.end(), std::string(key.str())) == caseKeys.end())
      throw Error(path + ": " + std::string(key.str()) + " is not a key of a stage case (known: " + listed(caseKeys) +
                  ")");

  StageCase result;
  result.path = path;
  result.name = fs::path(path).stem().string();
  result.pathCase = (fs::path(path).parent_path() / nameOf(file, "path", path)).lexically_normal().string();
  const toml::node *stage = file.get("stage");
  if (!stage)
    throw Error(path + ": stage is missing");
  result.stage = size_t(countOf(*stage, path + ": stage", 1) - 1);
  result.driver = kit.cellName(nameOf(file, "driver", path));
  result.receiver = kit.cellName(nameOf(file, "receiver", path));
  result.receiverLoad = kit.cellName(nameOf(file, "receiver_load", path));

  std::vector<std::string> seen;
  for (const toml::node &entry : listOf(file, "path_input_edges", path)) {
    auto edge = entry.value_exact<std::string>();
    if (!edge || (*edge != "rise" && *edge != "fall"))
      throw Error(path + ": path_input_edges holds " + describeValue(entry) + ", where each entry is rise or fall");
    if (std::find(seen.begin(), seen.end(), *edge) != seen.end())
      throw Error(path + ": path_input_edges names " + *edge + " twice");
    seen.push_back(*edge);
    result.edges.push_back(*edge == "rise");
  }
  for (const toml::node &entry : listOf(file, "path_input_slews_ps", path)) {
    double slew = realOf(entry, path + ": an entry of path_input_slews_ps");
    if (!(slew > 0))
      throw Error(path + ": path_input_slews_ps holds " + describeValue(entry) + ", where each slew is above 0 ps");
    if (std::find(result.slews.begin(), result.slews.end(), slew * 1e-12) != result.slews.end())
      throw Error(path + ": path_input_slews_ps names " + formatNumber(slew) + " ps twice");
    result.slews.push_back(slew * 1e-12);
  }
  return result;
}

void matchStageCase(const StageCase &stageCase, const PathCase &path) {
  std::string where = stageCase.path + ": stage " + std::to_string(stageCase.stage + 1) + " of " + path.path;
  // The receiver's load is the path's last stage, so the real circuit ends in the path load as the path does.
  if (stageCase.stage + 3 != path.stages.size())
    throw Error(where + ", which has " + std::to_string(path.stages.size()) +
                " stages: the driver must be the third stage from the end, so that its receiver's load is the last "
                "stage and carries the path load");
  const std::vector<std::pair<std::string, std::string>> named = {
      {"driver", stageCase.driver}, {"receiver", stageCase.receiver}, {"receiver_load", stageCase.receiverLoad}};
  for (size_t k = 0; k < named.size(); ++k) {
    const std::string &cell = path.stages[stageCase.stage + k].cell;
    if (named[k].second != cell)
      throw Error(where + ": " + named[k].first + " is " + shortCellName(named[k].second) + ", where the path has " +
                  shortCellName(cell) + " as stage " + std::to_string(stageCase.stage + k + 1));
  }
}

const std::vector<StageLoad> &stageLoads() {
  static const std::vector<StageLoad> loads = {StageLoad::real, StageLoad::liberty, StageLoad::cin,
                                               StageLoad::piecewise, StageLoad::libertyPieces};
  return loads;
}

std::string stageLoadName(StageLoad load) {
  switch (load) {
  case StageLoad::real:
    return "(i) real receiver";
  case StageLoad::liberty:
    return "(a) Liberty";
  case StageLoad::cin:
    return "(b) charge Cin";
  case StageLoad::piecewise:
    return "(c) 10/50/90";
  case StageLoad::libertyPieces:
    return "(c) 20/50/80";
  }
  return "unknown";
}

std::string stageLoadNode(StageLoad load) {
  switch (load) {
  case StageLoad::real:
    return "out_real";
  case StageLoad::liberty:
    return "out_liberty";
  case StageLoad::cin:
    return "out_cin";
  case StageLoad::piecewise:
    return "out_piecewise";
  case StageLoad::libertyPieces:
    return "out_liberty_pieces";
  }
  return "unknown";
}

std::string controlledReceiver(const std::string &root, const std::string &name, const std::string &node) {
  std::map<std::string, std::string> values = {
      {"name", name},
      {"node", node},
      {"edge", "either"},
      {"pieces", "v(" + name + "_first) fF, then past v(split) v(" + name + "_second) fF"},
      {"scale",
       "(v(direction)*(v(" + node + ")-v(split)) < 0) ? v(" + name + "_first) : v(" + name + "_second)"},
  };
  return fillTemplate(readTemplate(root, "receiver"), values, "spice/receiver.sp");
}

std::string stageCaseDeck(const std::string &root, const StageCase &stageCase, const PathCase &path, const Kit &kit,
                          const Corner &corner, const std::vector<CellView> &views) {
  matchStageCase(stageCase, path);
  if (views.size() != 3)
    throw Error(stageCase.path + ": " + std::to_string(views.size()) +
                " cell views, where the deck needs the driver, the receiver and its load");
  const PathStage &driver = path.stages[stageCase.stage];
  const PathStage &receiver = path.stages[stageCase.stage + 1];
  const PathStage &receiverLoad = path.stages[stageCase.stage + 2];
  std::string where = stageCase.path + " at " + corner.name;

  std::string netlists;
  std::set<std::string> included;
  for (const CellView &view : views)
    if (included.insert(view.netlist).second)
      netlists += ".include \"" + view.netlist + "\"\n";

  std::string controls, circuits;
  for (StageLoad load : stageLoads()) {
    std::string node = stageLoadNode(load), copy = node.substr(4);
    circuits += "* " + stageLoadName(load) + "\n";
    circuits += stageSideSources(driver, "d_" + copy + "_", corner);
    circuits += stageCellLine("xdriver_" + copy, driver, views[0], "in", node, "d_" + copy + "_", where);
    switch (load) {
    case StageLoad::real:
      circuits += stageSideSources(receiver, "r_", corner) + stageSideSources(receiverLoad, "l_", corner);
      circuits += stageCellLine("xreceiver", receiver, views[1], node, "receiver_out", "r_", where);
      circuits += stageCellLine("xreceiver_load", receiverLoad, views[2], "receiver_out", "load_out", "l_", where);
      circuits += "cpath_load load_out 0 " + formatNumber(path.load, 10) + "\n";
      break;
    case StageLoad::liberty:
    case StageLoad::cin:
      circuits += "c" + copy + " " + node + " 0 1f\n";
      break;
    case StageLoad::piecewise:
    case StageLoad::libertyPieces: {
      std::string name = switchedName(load);
      controls += "v" + name + "_first " + name + "_first 0 1\n";
      controls += "v" + name + "_second " + name + "_second 0 1\n";
      circuits += controlledReceiver(root, name, node);
      break;
    }
    }
    circuits += "\n";
  }

  std::map<std::string, std::string> values = {
      {"name", stageCase.name + " (" + driver.label() + " into " + receiver.label() + ")"},
      {"corner", corner.name},
      {"models", kit.models},
      {"section", corner.section},
      {"netlists", netlists},
      {"temperature", formatNumber(corner.temperature)},
      {"vdd", formatNumber(corner.voltage, 10)},
      {"split", formatNumber(0.5 * corner.voltage, 10)},
      {"controls", controls},
      {"circuits", circuits},
  };
  return fillTemplate(readTemplate(root, "stage_case"), values, "spice/stage_case.sp");
}

std::vector<StageCasePoint> stageCasePoints(const Run &run, const StageCase &stageCase, const PathCase &path,
                                            const std::string &corner, int passLimit) {
  matchStageCase(stageCase, path);
  Corner values = run.cornerValues(corner);
  std::vector<std::string> cells;
  for (const PathStage &stage : path.stages)
    if (std::find(cells.begin(), cells.end(), stage.cell) == cells.end())
      cells.push_back(stage.cell);
  DcalcCells figures = readDcalcCells(run, corner, cells);
  size_t k = stageCase.stage;

  std::vector<StageCasePoint> points;
  for (bool rises : stageCase.edges)
    for (double slew : stageCase.slews) {
      StageCasePoint point;
      point.pathRises = rises;
      point.pathSlew = slew;
      point.inputRises = path.inputRises(k, rises);
      point.outputRises = path.outputRises(k, rises);
      try {
        DcalcPath timed = dcalcPath(path, rises, slew, figures, values, ReceiverModel::piecewise);
        PathTiming settled = settlePath(timed, passLimit);
        point.inputSlew = k == 0 ? slew : settled.stages[k - 1].timing.slew;
        point.receiverSlew = settled.stages[k].timing.slew;
        point.receiverLoad = settled.stages[k].receiverLoad;
        const DcalcStage &driver = timed.stages[k];
        const ReceiverPin &pin = timed.stages[k + 1].pin;
        point.split = pin.split;

        point.pieces[StageLoad::liberty] =
            receiverPieces(pin, ReceiverModel::liberty, point.receiverSlew, point.receiverLoad);
        point.pieces[StageLoad::cin] = receiverPieces(pin, ReceiverModel::cin, point.receiverSlew, point.receiverLoad);
        point.pieces[StageLoad::piecewise] =
            receiverPieces(pin, ReceiverModel::piecewise, point.receiverSlew, point.receiverLoad);
        point.pieces[StageLoad::libertyPieces] =
            libertyPieces(figures.at(stageCase.receiver), path.stages[k + 1], point.outputRises, pin.split,
                          point.receiverSlew, point.receiverLoad, pin.name);

        double slowest = 0;
        for (const auto &[load, pieces] : point.pieces) {
          StageTiming timing =
              stageTiming(driver.pin.tables, point.inputSlew, {pieces}, driver.fixed, driver.output, driver.where);
          point.table[load] = timing;
          slowest = std::max(slowest, timing.delay + timing.slew);
        }
        point.window = std::max(windowFloor, windowShare * slowest);
      } catch (const Error &error) {
        throw Error(stageCase.path + " at " + pointName(corner, rises, slew) + ": " + error.what());
      }
      points.push_back(point);
    }
  return points;
}

std::vector<std::string> stageCaseAlters(const StageCasePoint &point, const InputEdge &edge, const Corner &corner,
                                         double stop) {
  double length = edgeLength(edge, corner, point.inputRises, point.inputSlew);
  std::vector<std::string> commands = {
      "alter @vin[pwl] = [ " +
      pwl(heldEdge(edgeVolts(edge, corner, point.inputRises, point.inputSlew, edgeStart(length)), stop)) + " ]"};
  for (StageLoad load : {StageLoad::liberty, StageLoad::cin}) {
    const std::vector<ReceiverPiece> &pieces = point.pieces.at(load);
    if (pieces.size() != 1)
      throw Error(stageLoadName(load) + ": " + std::to_string(pieces.size()) + " pieces for a plain capacitor");
    commands.push_back("alter c" + stageLoadNode(load).substr(4) + " = " + formatNumber(pieces[0].capacitance, 10));
  }

  // the receiver's input moves with the driver's output
  bool rises = point.outputRises;
  double split = rises ? point.split : 1 - point.split;
  commands.push_back(std::string("alter @vdirection[dc] = ") + (rises ? "1" : "-1"));
  commands.push_back("alter @vsplit[dc] = " + formatNumber(split * corner.voltage, 10));
  for (StageLoad load : {StageLoad::piecewise, StageLoad::libertyPieces}) {
    const std::vector<ReceiverPiece> &pieces = point.pieces.at(load);
    if (pieces.size() != 2 || pieces[0].to != point.split)
      throw Error(stageLoadName(load) + ": the switched receiver takes two pieces split at the receiver's delay "
                                        "threshold");
    std::string name = switchedName(load);
    commands.push_back("alter @v" + name + "_first[dc] = " + formatNumber(pieces[0].capacitance / meterFarads, 10));
    commands.push_back("alter @v" + name + "_second[dc] = " + formatNumber(pieces[1].capacitance / meterFarads, 10));
  }
  return commands;
}

void runStageCase(const Run &run, const StageCase &stageCase, const PathCase &path, const std::string &corner,
                  std::vector<StageCasePoint> &points, const std::string &folder) {
  Corner values = run.cornerValues(corner);
  BuildPaths paths = run.paths(corner);
  std::vector<CellView> views;
  for (size_t k = stageCase.stage; k < stageCase.stage + 3 && k < path.stages.size(); ++k)
    views.push_back(readCellView(paths.extract() + "/" + path.stages[k].cell + ".json"));
  std::string deck = stageCaseDeck(run.config.root, stageCase, path, run.config.kit, values, views);
  std::string name = stageCase.name + "." + corner;
  fs::create_directories(folder);
  writeFileAtomic(folder + "/" + name + ".sp", deck);
  std::string results = folder + "/" + name + ".timings.csv", failure = folder + "/" + name + ".error";
  fs::remove(results);
  fs::remove(failure);

  std::vector<std::string> nodes = {"in"};
  for (StageLoad load : stageLoads())
    nodes.push_back(stageLoadNode(load));

  auto failed = runForked({"stage case " + name}, 1, [&](size_t) {
    try {
      enterRunFolder(folder + "/" + name + ".ngspice");
      Session session(run.config.kit.spiceInit);
      session.load(deckLines(deck));
      std::string save = "save time";
      for (const std::string &node : nodes)
        save += " " + node;
      session.command(save);

      std::string text;
      for (size_t n = 0; n < points.size(); ++n) {
        const StageCasePoint &point = points[n];
        std::string at = stageCase.path + " at " + pointName(corner, point.pathRises, point.pathSlew);
        double length = edgeLength(run.edge, values, point.inputRises, point.inputSlew);
        double window = point.window;
        std::string reason;
        std::map<StageLoad, BenchTiming> timings;
        for (int doubling = 0; doubling <= run.config.engine.windowDoublings; ++doubling, window *= 2) {
          double stop = edgeStart(length) + length + window;
          session.clearLog();
          for (const std::string &command : stageCaseAlters(point, run.edge, values, stop))
            session.command(command);
          double step = stop / stageSteps;
          session.command("tran " + formatNumber(step, 6) + " " + formatNumber(stop, 10) + " 0 " +
                          formatNumber(step, 6));
          Session::Vectors vectors = session.take(nodes);
          reason.clear();
          try {
            NetEdge input = measureNet(vectors.time, vectors.values.at("in"), values, point.inputRises, "in");
            for (StageLoad load : stageLoads()) {
              reason = stageLoadName(load) + ": ";
              NetEdge output = measureNet(vectors.time, vectors.values.at(stageLoadNode(load)), values,
                                          point.outputRises, stageLoadNode(load));
              timings[load] = {output.outputAt - input.inputAt, output.slew};
            }
            reason.clear();
            break;
          } catch (const Error &error) {
            reason += error.what();
            if (reason.find("ends at") == std::string::npos)
              break;
          }
        }
        if (!reason.empty())
          throw Error(at + ", " + reason);
        for (StageLoad load : stageLoads())
          text += std::to_string(n) + "," + stageLoadNode(load) + "," + formatNumber(timings[load].delay, 12) + "," +
                  formatNumber(timings[load].slew, 12) + "\n";
      }
      writeFileAtomic(results, text);
    } catch (const std::exception &error) {
      writeFileAtomic(failure, error.what());
      throw;
    }
    return 0;
  });
  if (!failed.empty())
    throw Error(fs::exists(failure) ? readFile(failure) : stageCase.path + " at " + corner + ": the ngspice worker failed");

  size_t rows = 0;
  for (const std::string &line : split(readFile(results), '\n')) {
    if (trim(line).empty())
      continue;
    std::vector<std::string> fields = split(line, ',');
    if (fields.size() != 4)
      throw Error(results + ": garbled row " + line);
    size_t n = size_t(parseNumber(fields[0], results));
    auto load = std::find_if(stageLoads().begin(), stageLoads().end(),
                             [&](StageLoad each) { return stageLoadNode(each) == fields[1]; });
    if (n >= points.size() || load == stageLoads().end())
      throw Error(results + ": row " + line + " names no point and load of the case");
    points[n].spice[*load] = {parseNumber(fields[2], results), parseNumber(fields[3], results)};
    ++rows;
  }
  if (rows != points.size() * stageLoads().size())
    throw Error(results + ": " + std::to_string(rows) + " rows for " + std::to_string(points.size()) + " points of " +
                std::to_string(stageLoads().size()) + " loads");
}

} // namespace unceff
