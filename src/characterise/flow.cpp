#include "characterise/flow.h"
#include "characterise/record.h"
#include "characterise/shape.h"
#include "characterise/stage.h"
#include "characterise/tristate.h"
#include "common/error.h"
#include "common/text.h"
#include "extract/extract.h"
#include "liberty/assemble.h"
#include "liberty/header.h"
#include "liberty/leave_out.h"
#include "measure/arc_tables.h"
#include "measure/measure.h"
#include "measure/table.h"
#include "measure/unseen.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>

namespace unceff {

namespace fs = std::filesystem;

namespace {

// Refinement passes stop after this many.
constexpr int refinePasses = 8;
// An axis is split for a miss when its estimated midpoint error is at least this share of the other axis's.
constexpr double axisShare = 0.5;
// Bisection for the top load starts here and doubles until the transition passes the limit.
constexpr double firstTopLoad = 10e-15;
constexpr int topLoadDoublings = 12;

std::string absolute(const std::string &path) { return fs::absolute(path).lexically_normal().string(); }

std::string key(double slew, double load) { return formatNumber(slew, 9) + "/" + formatNumber(load, 9); }

std::string seriesKey(const PointRecord &point) {
  return point.input + "|" + point.output + "|" + point.state + "|" + point.inputEdge;
}

// Every grid point of a cell at one output, slews outer.
std::vector<std::pair<double, double>> gridPoints(const std::vector<double> &slews, const std::vector<double> &loads) {
  std::vector<std::pair<double, double>> points;
  for (double slew : slews)
    for (double load : loads)
      points.push_back({slew, load});
  return points;
}

std::vector<PointRecord> mergePoints(const std::vector<std::string> &files, const std::string &target) {
  std::vector<PointRecord> points;
  std::string text = pointsHeader() + "\n";
  for (const std::string &file : files)
    for (const PointRecord &point : readPoints(file)) {
      text += toCsvRow(point) + "\n";
      points.push_back(point);
    }
  writeFileAtomic(target, text);
  return points;
}

} // namespace

BuildPaths Run::paths(const std::string &corner) const {
  return buildPaths(options.build, config.kit.library, corner);
}

Corner Run::cornerValues(const std::string &corner) const {
  return cornerFromJson(nlohmann::json::parse(readFile(paths(corner).cornerJson())));
}

InputEdge inputEdgeOf(EdgeSettings settings, const std::string &kind) {
  if (!kind.empty())
    settings.kind = kind;
  InputEdge edge;
  if (settings.kind == "ramp")
    return edge;
  if (settings.kind != "driver")
    throw Error("input edge '" + settings.kind + "' is not ramp or driver");
  if (settings.shape.empty())
    throw Error("the driver edge needs a shape file, and the configuration's [edge] names none");
  edge.kind = InputEdge::Kind::driver;
  edge.shape = readShape(settings.shape);
  return edge;
}

Run prepareRun(const RunOptions &options) {
  Run run;
  run.options = options;
  std::string root = projectRoot(options.root);
  // as the root was given, so that messages name the files as typed
  auto underRoot = [&](const std::string &given, const std::string &name) {
    if (!given.empty())
      return given;
    return options.root.empty() ? name : (fs::path(options.root) / name).string();
  };
  // workers run in folders of their own, so every path they are handed must be absolute
  run.options.root = root;
  run.options.config = underRoot(options.config, "config/unceff.toml");
  run.options.build = absolute(underRoot(options.build, "build"));
  run.options.grids = absolute(underRoot(options.grids, "grids"));
  run.config = loadConfig(run.options.config, root, options.kit);
  std::vector<std::string> corners = options.corners.empty() ? run.config.corners : options.corners;
  for (const std::string &corner : corners) {
    std::string name = corner == "lowest" ? lowestSupplyCorner(run.config.kit.libertyFolder, run.config.kit.library) : corner;
    if (!fs::exists(run.config.kit.libertyPath(name)))
      throw Error("corner " + name + " has no Liberty file " + run.config.kit.libertyPath(name));
    if (std::find(run.corners.begin(), run.corners.end(), name) == run.corners.end())
      run.corners.push_back(name);
  }
  for (const std::string &cell : options.cells.empty() ? run.config.cells : options.cells)
    run.cells.push_back(run.config.kit.cellName(cell));
  if (run.corners.empty() || run.cells.empty())
    throw Error("no corner or no cell to run");
  if (!options.sample.empty())
    run.sample = readSample(options.sample, run.config);
  run.edge = inputEdgeOf(run.config.edge, options.edge);
  return run;
}

void extractStage(const Run &run) {
  for (const std::string &corner : run.corners) {
    BuildPaths paths = run.paths(corner);
    for (const std::string &cell : run.cells) {
      CellView view = extractCell(run.config.kit, cell, paths.extract(), paths.extract() + "/work/" + cell, run.config.root);
      std::cout << "extract " << corner << " " << cell << ": " << view.ports.size() << " ports, area "
                << formatNumber(view.area) << " um2" << std::endl;
    }
  }
}

void headerStage(const Run &run) {
  for (const std::string &corner : run.corners) {
    Corner read = readHeader(run.config.kit.libertyPath(corner));
    read.section = run.config.kit.section(corner);
    writeFileAtomic(run.paths(corner).cornerJson(), toJson(read).dump(2) + "\n");
    std::cout << "header " << corner << ": " << formatNumber(read.voltage) << " V, " << formatNumber(read.temperature)
              << " C, models " << read.section << std::endl;
  }
}

// The extracted view of a cell with the own capacitance of its three-state outputs.
static CellView benchView(const Run &run, const std::string &corner, const std::string &cell) {
  BuildPaths paths = run.paths(corner);
  CellView view = readCellView(paths.extract() + "/" + cell + ".json");
  view.ownCapacitance = readOwnCapacitance(paths.cell(cell), view);
  return view;
}

static BenchContext contextOf(const Run &run, const std::string &corner, const std::string &cell) {
  BuildPaths paths = run.paths(corner);
  BenchContext context;
  context.root = run.config.root;
  context.kit = run.config.kit;
  context.engine = run.config.engine;
  context.edge = run.edge;
  context.corner = run.cornerValues(corner);
  context.cell = benchView(run, corner, cell);
  context.cell.netlist = absolute(paths.extract() + "/" + cell + ".spice");
  MeteredNetlist metered = meterOutputStage(context.cell.netlist, cell, context.cell.outputs(), context.kit.power,
                                            context.kit.ground, absolute(paths.cell(cell) + "/metered.spice"));
  if (metered.split) {
    context.cell.netlist = metered.path;
    context.subckt = metered.subckt;
    context.cell.ports.insert(context.cell.ports.end(), metered.addedPorts.begin(), metered.addedPorts.end());
    context.outputSupplies = metered.outputSupplies;
    context.quietSupplies = metered.quietSupplies;
  }
  return context;
}

namespace {

std::string functionRecord(const std::string &folder) { return folder + "/function.done.json"; }
std::string ownCapacitanceRecord(const std::string &folder) { return folder + "/own_capacitance.done.json"; }

std::string functionHash(const BenchContext &context, const std::string &cornerJson) {
  return hashText(functionDeck(context) + "\n" + readFile(context.cell.netlist) + "\n" + cornerJson);
}

// The pin is driven by the input edge through the retries of the engine, at one slew in every floating row.
std::string ownCapacitanceHash(const BenchContext &context, const std::string &cornerJson,
                               const CellFunction &function, double slew) {
  std::string text = tristateDeck(context) + "\n" + readFile(context.cell.netlist) + "\n" + cornerJson + "\n" +
                     toJson(function).dump() + "\nslew " + formatNumber(slew, 12) + " steps " +
                     std::to_string(context.engine.steps) + " " + std::to_string(context.engine.windowDoublings) +
                     " edge " + context.edge.name();
  for (const EdgePoint &point : context.edge.shape.points)
    text += " " + formatNumber(point.time, 10) + " " + formatNumber(point.share, 10);
  return hashText(text);
}

bool functionComplete(const std::string &folder, const std::string &hash) {
  if (!recordMatches(functionRecord(folder), hash))
    return false;
  try {
    readFunction(folder + "/function.json");
    return true;
  } catch (const Error &) {
    return false;
  }
}

// The own capacitance of every floating output, when the record matches and each file reads.
std::optional<std::map<std::string, double>> ownCapacitanceReused(const std::string &folder, const std::string &hash,
                                                                  const CellView &view, const CellFunction &function) {
  if (!recordMatches(ownCapacitanceRecord(folder), hash))
    return std::nullopt;
  try {
    std::map<std::string, double> found = readOwnCapacitance(folder, view);
    for (const auto &[output, condition] : function.threeState)
      if (!found.count(output))
        return std::nullopt;
    return found;
  } catch (const Error &) {
    return std::nullopt;
  }
}

} // namespace

void functionStage(const Run &run) {
  // truth tables, each simulated unless its record matches
  struct Task {
    std::string corner, cell, hash;
    BenchContext context;
  };
  std::vector<Task> tasks, pending;
  std::vector<std::string> names;
  for (const std::string &corner : run.corners) {
    std::string cornerJson = readFile(run.paths(corner).cornerJson());
    for (const std::string &cell : run.cells) {
      Task task{corner, cell, "", contextOf(run, corner, cell)};
      task.hash = functionHash(task.context, cornerJson);
      tasks.push_back(task);
      if (functionComplete(run.paths(corner).cell(cell), task.hash)) {
        std::cout << "function " << corner << " " << cell << ": complete record, reused" << std::endl;
        continue;
      }
      pending.push_back(task);
      names.push_back("function " + corner + " " + cell);
    }
  }
  auto failed = runForked(names, run.options.jobs, [&](size_t index) {
    const Task &task = pending[index];
    std::string folder = run.paths(task.corner).cell(task.cell);
    std::filesystem::remove(functionRecord(folder));
    enterRunFolder(folder);
    Session session(task.context.kit.spiceInit);
    CellFunction function = truthTable(session, task.context);
    writeFileAtomic(folder + "/function.json", toJson(function).dump(2) + "\n");
    writeRecord(functionRecord(folder), task.hash);
    return 0;
  });
  if (!failed.empty())
    throw Error("function stage failed: " + failed.front());

  // own capacitance of three-state outputs, in a worker of its own because it loads another deck
  struct Floating {
    Task task;
    CellFunction function;
    std::string hash;
  };
  std::vector<Floating> floating;
  names.clear();
  for (const Task &task : tasks) {
    std::string folder = run.paths(task.corner).cell(task.cell);
    CellFunction function = readFunction(folder + "/function.json");
    if (function.threeState.empty())
      continue;
    double slew = ownCapacitanceSlew(run.config.grid, task.context.corner);
    std::string hash = ownCapacitanceHash(task.context, readFile(run.paths(task.corner).cornerJson()), function, slew);
    if (auto reused = ownCapacitanceReused(folder, hash, task.context.cell, function)) {
      for (const auto &[output, farads] : *reused)
        std::cout << "own capacitance " << task.corner << " " << task.cell << " " << output << ": "
                  << formatNumber(farads * 1e15, 4) << " fF, complete record, reused" << std::endl;
      continue;
    }
    floating.push_back({task, function, hash});
    names.push_back("own capacitance " + task.corner + " " + task.cell);
  }
  failed = runForked(names, run.options.jobs, [&](size_t index) {
    const auto &[task, function, hash] = floating[index];
    std::string folder = run.paths(task.corner).cell(task.cell);
    std::filesystem::remove(ownCapacitanceRecord(folder));
    enterRunFolder(folder);
    Session session(task.context.kit.spiceInit);
    double slew = ownCapacitanceSlew(run.config.grid, task.context.corner);
    for (const auto &[output, own] : measureOwnCapacitance(session, task.context, function, slew)) {
      writeFileAtomic(folder + "/" + ownCapacitanceFile(output), formatNumber(own.value(), 10) + "\n");
      std::cout << "own capacitance " << task.corner << " " << task.cell << " " << output << ": "
                << formatNumber(own.value() * 1e15, 4) << " fF (rise " << formatNumber(own.rise * 1e15, 4)
                << " fF, fall " << formatNumber(own.fall * 1e15, 4) << " fF at slew "
                << formatNumber(slew * 1e12, 4) << " ps)" << std::endl;
    }
    writeRecord(ownCapacitanceRecord(folder), hash);
    return 0;
  });
  if (!failed.empty())
    throw Error("own capacitance failed: " + failed.front());
}

CellInputs cellInputs(const Run &run, const std::string &corner, const std::string &cell) {
  CellInputs inputs;
  inputs.context = contextOf(run, corner, cell);
  BuildPaths paths = run.paths(corner);
  inputs.function = readFunction(paths.cell(cell) + "/function.json");
  requireOwnCapacitance(inputs.function, inputs.context.cell);
  inputs.cornerJson = readFile(paths.cornerJson());
  inputs.netlist = readFile(inputs.context.cell.netlist);
  return inputs;
}

void runJobs(const Run &run, const std::vector<PlannedJob> &planned) {
  std::map<std::string, CellInputs> inputs;
  std::vector<size_t> pending;
  std::vector<std::string> names;
  for (size_t k = 0; k < planned.size(); ++k) {
    const PlannedJob &job = planned[k];
    std::string id = job.corner + "/" + job.cell;
    if (!inputs.count(id))
      inputs[id] = cellInputs(run, job.corner, job.cell);
    checkJobLoads(inputs[id], job.spec);
    if (jobComplete(job.folder, jobHash(inputs[id], job.spec), run.edge.identity())) {
      std::cout << "job " << job.corner << " " << job.spec.name << ": complete record, reused" << std::endl;
      continue;
    }
    pending.push_back(k);
  }
  // longest first, so that the last jobs to end are short ones
  std::map<size_t, double> work;
  for (size_t k : pending)
    work[k] = jobWork(inputs.at(planned[k].corner + "/" + planned[k].cell), planned[k].spec);
  std::stable_sort(pending.begin(), pending.end(), [&](size_t a, size_t b) { return work[a] > work[b]; });
  for (size_t k : pending)
    names.push_back(planned[k].corner + " " + planned[k].spec.name);
  auto failed = runForked(names, run.options.jobs, [&](size_t index) {
    const PlannedJob &job = planned[pending[index]];
    return runJob(inputs.at(job.corner + "/" + job.cell), job.spec, job.folder);
  });
  for (const std::string &line : failed)
    std::cerr << "job " << line << std::endl;
  for (const std::string &line : failed)
    if (line.find("failed points") == std::string::npos)
      throw Error("job " + line);
}

namespace {

std::vector<PlannedJob> planJobs(const Run &run, const std::string &corner, const std::string &cell,
                                 const std::string &folder, const std::map<std::string, std::vector<std::pair<double, double>>> &points) {
  CellFunction function = readFunction(run.paths(corner).cell(cell) + "/function.json");
  std::vector<PlannedJob> jobs;
  for (const std::string &input : function.inputs) {
    JobSpec spec;
    spec.cell = cell;
    spec.inputs = {input};
    spec.name = cell + "." + input;
    for (const Arc &arc : function.arcs)
      if (arc.input == input && points.count(arc.output) && !points.at(arc.output).empty())
        spec.points[arc.output] = points.at(arc.output);
    if (!spec.points.empty())
      jobs.push_back({corner, cell, folder + "/" + spec.name, spec});
  }
  return jobs;
}

} // namespace

std::vector<LeftOut> characteriseStage(const Run &run) {
  const Sample *sample = run.sample ? &*run.sample : nullptr;
  std::vector<PlannedJob> planned;
  std::map<std::string, CellSample> records;
  for (const std::string &corner : run.corners) {
    long transients = 0;
    for (const std::string &cell : run.cells) {
      std::string path = gridPath(run.options.grids, run.config.kit.library, corner, cell);
      if (!fs::exists(path))
        throw Error("no committed index " + path + " for " + cell + " at " + corner + " (the main job's `unceff refine` writes it)");
      CellGrid grid = readGrid(path);
      requireSlewAxisEnd(grid, run.cornerValues(corner), path);
      std::string folder = run.paths(corner).cell(cell);
      CellFunction function = readFunction(folder + "/function.json");

      // inputs in full, and the class rule of the sample
      std::set<std::string> full = fullInputs(sample, function);
      if (sample)
        requireCoverage(*sample, function, full);
      CellSample &record = records[folder];
      record.sample = sample ? sample->path : "";
      for (const std::string &input : function.inputs)
        (full.count(input) ? record.full : record.pin).push_back(input);

      std::vector<JobSpec> specs = planCell(function, grid, full);
      transients += transientsOf(function, specs);
      for (const JobSpec &spec : specs)
        planned.push_back({corner, cell, run.paths(corner).jobs() + "/" + spec.name, spec});
      writeFileAtomic(folder + "/grid.toml", readFile(path));
    }
    std::set<std::string> configured(run.config.cells.begin(), run.config.cells.end());
    bool everyCell = std::set<std::string>(run.cells.begin(), run.cells.end()) == configured;
    std::cout << "characterise " << corner << ": " << transientsLine(sample, corner, transients, everyCell)
              << std::endl;
  }
  std::cout << "characterise: " << planned.size() << " jobs on " << run.options.jobs << " workers" << std::endl;
  runJobs(run, planned);
  std::vector<LeftOut> leftOut;
  for (const std::string &corner : run.corners)
    for (const std::string &cell : run.cells) {
      std::vector<std::string> files;
      for (const PlannedJob &job : planned)
        if (job.corner == corner && job.cell == cell)
          files.push_back(job.folder + "/points.csv");
      std::string folder = run.paths(corner).cell(cell);
      for (const PointRecord &point : mergePoints(files, folder + "/points.csv"))
        if (!point.ok)
          leftOut.push_back(leftOutPoint("characterise", corner, point, point.reason));
      writeFileAtomic(cellSampleFile(folder), toJson(records.at(folder)).dump(2) + "\n");
    }
  return leftOut;
}

std::vector<LeftOut> measureStage(const Run &run) {
  std::string edge = run.edge.identity();
  std::vector<LeftOut> leftOut;
  for (const std::string &corner : run.corners) {
    Corner read = run.cornerValues(corner);
    for (const std::string &cell : run.cells) {
      std::string folder = run.paths(corner).cell(cell);
      std::vector<PointRecord> points = readPoints(folder + "/points.csv");
      std::string refusal = edgeRefusal(points, edge, "measure " + corner + " " + cell);
      if (!refusal.empty())
        throw Error(refusal + ", so " + cell + " must be characterised again with that edge");
      std::vector<Figures> figures = measurePoints(points, read.slewDerate);
      writeFigures(folder + "/figures.csv", figures);
      size_t failed = 0;
      for (const Figures &figure : figures)
        if (!figure.ok) {
          ++failed;
          leftOut.push_back(leftOutPoint("measure", corner, figure.point, figure.reason));
        }
      std::cout << "measure " << corner << " " << cell << ": " << figures.size() << " points, " << failed << " failed"
                << std::endl;
    }
  }
  return leftOut;
}

void shapeStage(const Run &run) {
  if (run.config.edge.shape.empty())
    throw Error("the configuration's [edge] names no shape file to write");
  std::string corner = kShapeCorner, cell = run.config.kit.cellName(kShapeDriver);
  BuildPaths paths = run.paths(corner);
  extractCell(run.config.kit, cell, paths.extract(), paths.extract() + "/work/" + cell, run.config.root);
  Corner read = readHeader(run.config.kit.libertyPath(corner));
  read.section = run.config.kit.section(corner);
  writeFileAtomic(paths.cornerJson(), toJson(read).dump(2) + "\n");

  BenchContext context = contextOf(run, corner, cell);
  enterRunFolder(paths.cell(cell) + "/shape");
  Session session(context.kit.spiceInit);
  session.load(deckLines(arcDeck(context)));
  session.command("save time " + nodeOf(context.cell.outputs().front()));
  auto measured = [&](double load) {
    OutputEdge edge = driverEdge(session, context, load);
    EdgeShape shape = shapeOf(edge.time, edge.share);
    double unit = 0;
    for (double level : {0.2, 0.8})
      unit += (level == 0.8 ? 1 : -1) * lastCrossing(edge.time, edge.share, level);
    std::cout << "edge " << cell << " " << corner << " into " << formatNumber(load * 1e15, 4) << " fF: 20 to 80 % in "
              << formatNumber(unit * 1e12, 5) << " ps, 0.5 % at " << formatNumber(timeAtShare(shape, 0.005), 4)
              << " and 99.5 % at " << formatNumber(timeAtShare(shape, 0.995), 4) << " units" << std::endl;
    return std::make_pair(shape, unit);
  };
  auto [shape, unit] = measured(kShapeLoad);
  std::vector<std::string> spreads;
  for (double load : shapeSpreadLoads()) {
    ShapeSpread spread = shapeSpread(shape, measured(load).first);
    std::string text = formatNumber(spread.units, 3) + " units at " + formatNumber(100 * spread.share, 4) + " % with " +
                       formatNumber(load * 1e15, 4) + " fF";
    std::cout << "edge spread against " << formatNumber(kShapeLoad * 1e15, 4) << " fF: " << text << std::endl;
    if (spread.units > kShapeSpreadLimit)
      throw Error("the edge moves by " + text + ", beyond " + formatNumber(kShapeSpreadLimit, 3) +
                  " units, so it is not one shape across loads");
    spreads.push_back(text);
  }

  shape.source = run.config.edge.shape;
  checkShape(shape, "the measured edge");
  std::vector<std::string> header = {
      "Generated by `unceff edge` (src/characterise/shape.cpp); do not edit.",
      "The input edge of every bench: the falling output of " + cell + " at " + corner + ",",
      "driven by a " + formatNumber(kShapeSlew * 1e12, 3) + " ps ramp into " + formatNumber(kShapeLoad * 1e15, 3) +
          " fF, as share of the swing against time after its 50 % crossing",
      "in units of its own 20 to 80 % time (" + formatNumber(unit * 1e12, 5) + " ps), measured from 0.5 % to 99.5 %.",
      "The rails extend the end segments. A rising input follows the shares, a falling input their",
      "mirror, at every corner. Largest move at the other loads (limit " + formatNumber(kShapeSpreadLimit, 3) +
          " units):",
      spreads.front() + "; " + spreads.back() + ".",
      "Read by the benches through config/unceff.toml [edge], and by the sign-off through signoff/unceff.toml."};
  writeFileAtomic(run.config.edge.shape, shapeText(shape, header));
  std::cout << "edge written to " << run.config.edge.shape << " (" << shape.points.size() << " points)" << std::endl;
}

std::vector<LeftOut> libertyStage(const Run &run) {
  std::string edge = run.edge.identity();
  // every configured cell, then any cell of the run that the configuration lacks
  std::vector<std::string> cells = run.config.cells;
  for (const std::string &cell : run.cells)
    if (std::find(cells.begin(), cells.end(), cell) == cells.end())
      cells.push_back(cell);
  std::set<std::string> scope(run.cells.begin(), run.cells.end());

  // Every corner is assembled before any file is written, so that a refusal leaves the libraries alone.
  struct Assembled {
    std::string corner;
    Library library;
    std::string leftOut, arcTables;
    std::vector<std::string> absent;
    std::string messages; // printed on stderr once the stage writes
  };
  std::vector<Assembled> assembled;
  std::vector<LeftOut> items;
  std::vector<std::string> refusals;
  for (const std::string &corner : run.corners) {
    BuildPaths paths = run.paths(corner);
    Assembled result;
    result.corner = corner;
    Library &library = result.library;
    library.name = "unceff_" + corner;
    library.corner = run.cornerValues(corner);
    setDriverWaveforms(library, run.edge, baseSlewAxis(run.config.grid, library.corner));
    result.arcTables = arcTablesHeader() + "\n";
    auto leaveOut = [&](const std::string &cell, const std::string &reason) {
      result.leftOut += cell + ": " + reason + "\n";
      items.push_back({"liberty", corner, cell, "", "", "", "", "", reason});
      result.messages += "liberty " + corner + ": " + cell + ": " + reason + "\n";
    };
    for (const std::string &cell : cells) {
      std::string folder = paths.cell(cell);
      if (!fs::exists(folder + "/figures.csv")) {
        if (scope.count(cell)) {
          leaveOut(cell, "left out, no figures.csv, so the cell was not measured in this build");
        } else {
          result.leftOut += cell + ": not characterised in this build\n";
          result.absent.push_back(cell);
        }
        continue;
      }
      try {
        std::vector<Figures> figures = readFigures(folder + "/figures.csv");
        std::string refusal = edgeRefusal(figures, edge, corner + " " + cell + " figures.csv");
        if (!refusal.empty()) {
          refusals.push_back(refusal);
          continue;
        }
        CellView view = readCellView(paths.extract() + "/" + cell + ".json");
        view.ownCapacitance = readOwnCapacitance(folder, view);
        CellFunction function = readFunction(folder + "/function.json");
        CellGrid grid = readGrid(folder + "/grid.toml");
        CellSample record = readCellSample(folder, function);
        CellFunction full = fullArcsOf(function, record);

        // arc tables keep every whole series, even of a cell that the library leaves out
        ArcTableRows rows = arcTableRows(full, grid, figures);
        result.arcTables += rows.rows;
        for (const std::string &line : rows.leftOut) {
          result.leftOut += line + "\n";
          result.messages += "liberty " + corner + ": " + line + "\n";
        }
        for (LeftOut series : rows.series) {
          series.stage = "liberty";
          series.corner = corner;
          items.push_back(series);
        }

        CellGroup group = assembleCell(view, function, grid, figures, {record.pin.begin(), record.pin.end()});
        if (!record.pin.empty())
          group.comment = "CI sample " + record.sample + ": " + listOf(record.full) + " in full, and " +
                          listOf(record.pin) + " with pin capacitance only and no timing groups";
        std::string unseenPath = folder + "/unseen.csv";
        refusal = edgeRefusal(readUnseen(unseenPath), edge, corner + " " + cell + " unseen.csv");
        if (!refusal.empty()) {
          refusals.push_back(refusal);
          continue;
        }
        std::vector<UnseenPoint> planned = unseenPoints(full, grid, run.config.seed, run.config.unseen);
        std::vector<UnseenRow> unseen = verifiedUnseen(unseenPath, planned, figures);
        std::vector<std::string> missed = leaveOutMissedArcs(group, unseen);
        for (const std::string &line : missed) {
          result.leftOut += line + "\n";
          result.messages += "liberty " + corner + ": " + line + "\n";
        }
        for (const ArcVerdict &arc : arcVerdicts(unseen))
          if (arc.misses > 0)
            items.push_back({"liberty", corner, cell, arc.input, arc.output, arc.sense, "", "", arcMisses(arc)});
        // A cell without one of its arcs would link and run that path untimed, so the whole cell goes.
        if (!missed.empty()) {
          leaveOut(cell, "left out, because " + std::to_string(missed.size()) +
                             " of its arcs missed at unseen points and a design must not link to it without them");
          continue;
        }
        auto reason = run.config.leaveOut.find(cell);
        if (reason != run.config.leaveOut.end()) {
          leaveOut(cell, "left out by the configuration: " + reason->second);
          continue;
        }
        library.cells.push_back(group);
      } catch (const Error &error) {
        leaveOut(cell, std::string("left out: ") + error.what());
      }
    }
    assembled.push_back(result);
  }

  if (!refusals.empty()) {
    std::string text = "liberty refuses the build, because its records were simulated with another input edge than " +
                       edge + " (--edge or the configuration's [edge]); characterise, measure and unseen must run "
                       "again with it:";
    for (const std::string &refusal : refusals)
      text += "\n  " + refusal;
    throw Error(text);
  }

  for (const Assembled &result : assembled) {
    const std::string &corner = result.corner;
    BuildPaths paths = run.paths(corner);
    std::cerr << result.messages << std::flush;
    writeFileAtomic(paths.root + "/lib/left_out.txt", result.leftOut);
    writeFileAtomic(paths.arcTables(corner), result.arcTables);
    if (result.library.cells.empty())
      throw Error("no cell of " + corner + " could be written");
    writeFileAtomic(paths.liberty(corner), writeLiberty(result.library));
    std::vector<std::string> names;
    for (const CellGroup &cell : result.library.cells)
      names.push_back(cell.name);
    std::cout << "liberty " << corner << ": " << names.size() << (names.size() == 1 ? " cell in " : " cells in ")
              << paths.liberty(corner) << ": " << listOf(names) << std::endl;
    if (!result.absent.empty())
      std::cout << "liberty " << corner << ": not characterised in this build, so not in the library: "
                << listOf(result.absent) << std::endl;
  }
  return items;
}

namespace {

// The load at which the slowest output transition at the fastest slew reaches default_max_transition.
double topLoad(const CellInputs &inputs, const std::string &output, double slew, int steps) {
  Session session(inputs.context.kit.spiceInit);
  ArcBench bench(session, inputs.context);
  double limit = inputs.context.corner.defaultMaxTransition;
  // A disable's transition is set by the pull resistor and not by the cell, so driven arcs alone set the top.
  std::vector<Series> all;
  for (const std::string &input : inputs.function.inputs)
    for (const Series &series : seriesOf(inputs.function, input))
      if (series.arc.output == output && !series.arc.threeState())
        all.push_back(series);
  auto slowestTransition = [&](double load) {
    double worst = 0;
    for (const Series &series : all) {
      PointRecord point = bench.simulate(series, slew, load, deckLoad(inputs.context.cell, output, load), 4 * limit);
      if (!point.ok)
        throw Error("bisection for the top load: " + point.reason);
      worst = std::max(worst, std::fabs(point.outputAtUpper - point.outputAtLower) / inputs.context.corner.slewDerate);
    }
    return worst;
  };
  // a three-state output's search starts at its own capacitance, where the deck load is zero
  double own = inputs.context.cell.ownCapacitanceOf(output);
  double low = own, high = own + firstTopLoad;
  int doublings = 0;
  while (slowestTransition(high) < limit) {
    low = high;
    high *= 2;
    if (++doublings > topLoadDoublings)
      throw Error(inputs.function.cell + ": output transition stays under the limit up to " + formatNumber(high * 1e15) + " fF");
  }
  for (int step = 0; step < steps; ++step) {
    double middle = low > 0 ? std::sqrt(low * high) : 0.5 * high;
    (slowestTransition(middle) < limit ? low : high) = middle;
  }
  return low;
}

// Points read back from CSV carry ten digits; put them back on the exact values the job asked for.
void snapToSpec(PointRecord &point, const JobSpec &spec) {
  auto close = [](double a, double b) { return std::fabs(a - b) <= 1e-8 * std::fabs(b); };
  for (const auto &[slew, load] : spec.points.at(point.output))
    if (close(point.slew, slew) && close(point.load, load)) {
      point.slew = slew;
      point.load = load;
      return;
    }
  throw Error("point at " + key(point.slew, point.load) + " of " + spec.name + " was not asked for");
}

struct CentreCheck {
  std::vector<CentreMiss> misses;
  std::vector<std::string> lines;
};

CentreCheck checkCentres(const CellGrid &grid, const std::map<std::string, PointRecord> &cache, double derate) {
  CentreCheck result;
  std::map<std::string, std::vector<const PointRecord *>> bySeries;
  for (const auto &[name, point] : cache)
    bySeries[seriesKey(point)].push_back(&point);
  for (const auto &[series, points] : bySeries) {
    std::string output = points.front()->output;
    const std::vector<double> &loads = grid.loadsOf(output);
    std::map<std::string, const PointRecord *> at;
    for (const PointRecord *point : points)
      at[key(point->slew, point->load)] = point;
    auto figure = [&](double slew, double load, CentreFigure which) -> double {
      auto found = at.find(key(slew, load));
      if (found == at.end() || !found->second->ok)
        throw Error("refine: no good point for " + series + " at " + key(slew, load) + (found == at.end() ? "" : ": " + found->second->reason));
      const PointRecord &point = *found->second;
      switch (which) {
      case CentreFigure::delay:
        return delayOf(point);
      case CentreFigure::transition:
        return std::fabs(point.outputAtUpper - point.outputAtLower) / derate;
      case CentreFigure::cin:
        return cinOf(point);
      case CentreFigure::cp:
        return cpOf(point);
      }
      return 0.0;
    };
    const CentreFigure every[] = {CentreFigure::delay, CentreFigure::transition, CentreFigure::cin, CentreFigure::cp};
    for (size_t i = 0; i + 1 < grid.slews.size(); ++i)
      for (size_t j = 0; j + 1 < loads.size(); ++j) {
        double slew = 0.5 * (grid.slews[i] + grid.slews[i + 1]), load = 0.5 * (loads[j] + loads[j + 1]);
        // the Cp floor at the centre, from the delay's slope along the load in this interval
        const CentreFigure delay = CentreFigure::delay;
        double slope = 0.5 *
                       (figure(grid.slews[i], loads[j + 1], delay) - figure(grid.slews[i], loads[j], delay) +
                        figure(grid.slews[i + 1], loads[j + 1], delay) - figure(grid.slews[i + 1], loads[j], delay)) /
                       (loads[j + 1] - loads[j]);
        double floor = slope > 0 ? kCpFloorDelay / slope : 0;
        double worst = 0;
        std::map<CentreFigure, double> bounds;
        for (CentreFigure which : every) {
          double corners = 0.25 * (figure(grid.slews[i], loads[j], which) + figure(grid.slews[i + 1], loads[j], which) +
                                   figure(grid.slews[i], loads[j + 1], which) + figure(grid.slews[i + 1], loads[j + 1], which));
          double centre = figure(slew, load, which);
          double bound = centreBound(which, centre, floor);
          if (!(bound > 0))
            throw Error("refine: no bound for " + series + " at the centre " + key(slew, load));
          bounds[which] = bound;
          worst = std::max(worst, std::fabs(corners - centre) / bound);
        }
        if (worst > 1) {
          // split the axis whose curvature explains the miss, or both where they are alike; each figure's estimate
          // is taken in units of its own bound, so that times and capacitances compare
          double alongSlew = 0, alongLoad = 0;
          for (CentreFigure which : every) {
            for (size_t line : {j, j + 1}) {
              std::vector<double> values;
              for (double each : grid.slews)
                values.push_back(figure(each, loads[line], which));
              alongSlew = std::max(alongSlew, midpointError(grid.slews, values, i) / bounds[which]);
            }
            for (size_t line : {i, i + 1}) {
              std::vector<double> values;
              for (double each : loads)
                values.push_back(figure(grid.slews[line], each, which));
              alongLoad = std::max(alongLoad, midpointError(loads, values, j) / bounds[which]);
            }
          }
          CentreMiss miss{output, i, j, worst};
          miss.splitSlew = alongSlew >= axisShare * alongLoad;
          miss.splitLoad = alongLoad >= axisShare * alongSlew;
          result.misses.push_back(miss);
          result.lines.push_back(series + " slew " + formatNumber(slew * 1e12, 4) + " ps load " +
                                 formatNumber(load * 1e15, 4) + " fF: " + formatNumber(worst, 3) + " of the bound");
        }
      }
  }
  return result;
}

} // namespace

void refineStage(const Run &run, bool fresh) {
  const GridSettings &settings = run.config.grid;
  std::string generator = "`unceff refine` (src/characterise/flow.cpp)";

  // base index: slews from the configuration, top load by bisection on the cell
  std::vector<std::tuple<std::string, std::string, std::string>> bisections;
  for (const std::string &corner : run.corners)
    for (const std::string &cell : run.cells) {
      std::string path = gridPath(run.options.grids, run.config.kit.library, corner, cell);
      if (fresh || !fs::exists(path))
        for (const std::string &output : readCellView(run.paths(corner).extract() + "/" + cell + ".json").outputs())
          bisections.push_back({corner, cell, output});
    }
  std::vector<std::string> names;
  for (const auto &[corner, cell, output] : bisections)
    names.push_back("top load " + corner + " " + cell + " " + output);
  auto failed = runForked(names, run.options.jobs, [&](size_t index) {
    const auto &[corner, cell, output] = bisections[index];
    CellInputs inputs = cellInputs(run, corner, cell);
    enterRunFolder(run.paths(corner).cell(cell));
    double top = topLoad(inputs, output, settings.slewMin, settings.bisectionSteps);
    writeFileAtomic(run.paths(corner).cell(cell) + "/top_" + output + ".txt", formatNumber(top, 10) + "\n");
    return 0;
  });
  if (!failed.empty())
    throw Error("bisection failed: " + failed.front());
  std::map<std::string, CellGrid> grids;
  for (const std::string &corner : run.corners)
    for (const std::string &cell : run.cells) {
      std::string path = gridPath(run.options.grids, run.config.kit.library, corner, cell);
      CellGrid grid;
      if (fresh || !fs::exists(path)) {
        grid.cell = cell;
        grid.corner = corner;
        Corner limits = run.cornerValues(corner);
        grid.slews = baseSlewAxis(settings, limits);
        CellView view = benchView(run, corner, cell);
        for (const std::string &output : view.outputs()) {
          double top = parseNumber(readFile(run.paths(corner).cell(cell) + "/top_" + output + ".txt"), "top load");
          grid.loads[output] = geometricAxis(loadAxisStart(settings, view, output), top, settings.loads);
        }
      } else {
        grid = readGrid(path);
        requireSlewAxisEnd(grid, run.cornerValues(corner), path);
      }
      grids[corner + "/" + cell] = grid;
    }

  // passes: simulate what is missing, check every centre, add points where a centre misses
  std::map<std::string, std::map<std::string, PointRecord>> caches;
  std::set<std::string> settled;
  for (int pass = 1; pass <= refinePasses; ++pass) {
    std::vector<PlannedJob> planned;
    for (auto &[id, grid] : grids) {
      if (settled.count(id))
        continue;
      std::map<std::string, std::vector<std::pair<double, double>>> points;
      for (const auto &[output, loads] : grid.loads) {
        std::vector<double> slews = grid.slews, middle = midpoints(grid.slews), loadAxis = loads, loadMiddle = midpoints(loads);
        auto all = gridPoints(slews, loadAxis);
        auto centres = gridPoints(middle, loadMiddle);
        all.insert(all.end(), centres.begin(), centres.end());
        std::set<std::string> have;
        for (const auto &[name, point] : caches[id])
          if (point.output == output)
            have.insert(key(point.slew, point.load));
        for (const auto &[slew, load] : all)
          if (!have.count(key(slew, load)))
            points[output].push_back({slew, load});
      }
      std::string folder = run.paths(grid.corner).root + "/refine/pass" + std::to_string(pass);
      auto jobs = planJobs(run, grid.corner, grid.cell, folder, points);
      planned.insert(planned.end(), jobs.begin(), jobs.end());
    }
    if (planned.empty())
      break;
    std::cout << "refine pass " << pass << ": " << planned.size() << " jobs" << std::endl;
    runJobs(run, planned);
    for (const PlannedJob &job : planned)
      for (PointRecord point : readPoints(job.folder + "/points.csv")) {
        snapToSpec(point, job.spec);
        caches[job.corner + "/" + job.cell][seriesKey(point) + "@" + key(point.slew, point.load)] = point;
      }

    for (auto &[id, grid] : grids) {
      if (settled.count(id))
        continue;
      Corner corner = run.cornerValues(grid.corner);
      CentreCheck check = checkCentres(grid, caches[id], corner.slewDerate);
      int added = refineGrid(grid, check.misses, settings.maxPoints);
      std::string report = run.paths(grid.corner).cell(grid.cell) + "/refine.txt";
      std::string text = "pass " + std::to_string(pass) + ": " + std::to_string(check.misses.size()) +
                         " centres miss, " + std::to_string(added) + " index points added\n";
      for (const std::string &line : check.lines)
        text += "  " + line + "\n";
      std::ofstream(report, std::ios::app) << text;
      std::cout << "refine " << id << " pass " << pass << ": " << check.misses.size() << " centres miss, " << added
                << " points added (" << grid.slews.size() << " slews)" << std::endl;
      if (added == 0)
        settled.insert(id);
      writeGrid(gridPath(run.options.grids, run.config.kit.library, grid.corner, grid.cell), grid, generator);
    }
  }
}

} // namespace unceff
