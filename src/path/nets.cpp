#include "path/nets.h"
#include "characterise/bench.h"
#include "characterise/grid.h"
#include "characterise/jobs.h"
#include "characterise/sample.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "measure/measure.h"
#include "net/route.h"
#include "path/routed.h"
#include "path/timing.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <set>

namespace unceff {

namespace fs = std::filesystem;

namespace {

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

std::string number(double value) { return formatNumber(value, 10); }

// A library of the path's cells that the written library leaves out, assembled from the same figures as the
// liberty stage does, so that OpenSTA can link every path. It is read by the read check only.
std::string leftOutLibrary(const Run &run, const std::string &corner, const std::vector<std::string> &cells,
                           const std::string &path) {
  BuildPaths paths = run.paths(corner);
  Corner values = run.cornerValues(corner);
  Library library;
  library.name = "unceff_left_out_" + corner;
  library.corner = values;
  setDriverWaveforms(library, run.edge, baseSlewAxis(run.config.grid, values));
  for (const std::string &cell : cells) {
    std::string folder = paths.cell(cell);
    CellView view = readCellView(paths.extract() + "/" + cell + ".json");
    view.ownCapacitance = readOwnCapacitance(folder, view);
    CellFunction function = readFunction(folder + "/function.json");
    CellSample record = readCellSample(folder, function);
    library.cells.push_back(assembleCell(view, function, readGrid(folder + "/grid.toml"),
                                         readFigures(folder + "/figures.csv"), {record.pin.begin(), record.pin.end()}));
  }
  writeFileAtomic(path, writeLiberty(library));
  return path;
}

// The read check of one path: its Verilog, the libraries and the SPEF in OpenSTA, from tcl/read_spef.tcl.
void readInSta(const Run &run, const std::vector<std::string> &libraries, const PathCase &path, const PathFiles &files) {
  std::string joined;
  for (const std::string &liberty : libraries)
    joined += (joined.empty() ? "" : " ") + liberty;
  // the worker is a process of its own, so the environment is its own too
  setenv("READ_SPEF_LIBERTY", joined.c_str(), 1);
  setenv("READ_SPEF_VERILOG", files.verilog.c_str(), 1);
  setenv("READ_SPEF_DESIGN", path.name.c_str(), 1);
  setenv("READ_SPEF_FILE", files.spef.c_str(), 1);
  runStaScript(run.config.root + "/tcl/read_spef.tcl", files.staLog);
}

} // namespace

PathFiles pathFiles(const Run &run, const std::string &corner, const std::string &path) {
  PathFiles files;
  files.folder = run.paths(corner).root + "/paths/" + path;
  std::string base = files.folder + "/" + path;
  files.verilog = base + ".v";
  files.placement = base + ".place";
  files.spef = base + ".spef";
  files.def = base + ".def";
  files.routeLog = base + ".route.log";
  files.stages = files.folder + "/stages.csv";
  files.nets = files.folder + "/nets.csv";
  files.staLog = files.folder + "/read_spef.log";
  files.crossings = files.folder + "/crossings.csv";
  return files;
}

std::string stagesCsv(const std::string &corner, const PathCase &path,
                      const std::vector<std::vector<StageEstimate>> &estimates, const std::vector<bool> &edges,
                      const std::vector<double> &slews) {
  std::string text = "corner,path,path_edge,path_slew,stage,cell,input,output,input_edge,output_edge,wire_um,"
                     "input_slew,load,top_load,slew_low,slew_high,delay,output_slew\n";
  size_t run = 0;
  for (bool rises : edges)
    for (double slew : slews) {
      for (const StageEstimate &stage : estimates.at(run)) {
        const PathStage &cell = path.stages[stage.stage];
        text += corner + "," + path.name + "," + edgeName(rises) + "," + number(slew) + "," +
                std::to_string(stage.stage + 1) + "," + shortCellName(cell.cell) + "," + cell.input + "," +
                cell.output + "," + edgeName(stage.inputRises) + "," + edgeName(stage.outputRises) + "," +
                formatNumber(cell.wire * 1e6) + "," + number(stage.inputSlew) + "," + number(stage.load) + "," +
                number(stage.topLoad) + "," + number(stage.slewLow) + "," + number(stage.slewHigh) + "," +
                number(stage.delay) + "," + number(stage.outputSlew) + "\n";
      }
      ++run;
    }
  return text;
}

std::string netsCsv(const std::map<std::string, RcNetwork> &networks) {
  std::string text = "net,driver,receivers,nodes,resistors,capacitors,coupling,spef_total,capacitance,resistance\n";
  for (const auto &[name, network] : networks) {
    std::string receivers;
    size_t coupling = 0;
    for (size_t n = 0; n < network.pins.size(); ++n)
      if (n != network.driver)
        receivers += (receivers.empty() ? "" : " ") + network.pins[n].name();
    for (const RcCapacitor &capacitor : network.capacitors)
      coupling += capacitor.other.empty() ? 0 : 1;
    text += name + "," + network.pins.at(network.driver).name() + "," + receivers + "," +
            std::to_string(network.nodes.size()) + "," + std::to_string(network.resistors.size()) + "," +
            std::to_string(network.capacitors.size()) + "," + std::to_string(coupling) + "," +
            formatNumber(network.total, 12) + "," + formatNumber(network.capacitance(), 12) + "," +
            formatNumber(network.resistance(), 12) + "\n";
  }
  return text;
}

std::vector<double> routedLoads(const PathSet &set, const PathCase &path, const CornerCells &cells,
                                const std::map<std::string, RcNetwork> &networks, const std::string &where) {
  std::vector<double> loads;
  for (size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage &stage = path.stages[k];
    std::string net = pathNet(k + 1);
    auto found = networks.find(net);
    if (found == networks.end())
      throw Error(where + ": stage " + std::to_string(k + 1) + " drives " + net + ", which the SPEF does not hold");
    const CellData &driver = cells.at(stage.cell);
    double load = found->second.capacitance() + driver.view.ownCapacitanceOf(stage.output);
    if (k + 1 < path.stages.size())
      load += largestCin(cells.at(path.stages[k + 1].cell), path.stages[k + 1].input, where);
    else
      load += set.load;
    double top = driver.grid.loadsOf(stage.output).back();
    if (!(load <= top))
      throw Error(where + ": stage " + std::to_string(k + 1) + " (" + stage.label() + ") sees " +
                  formatNumber(load * 1e15, 4) + " fF after routing (" + net + " " +
                  formatNumber(found->second.capacitance() * 1e15, 4) + " fF), above its top load index " +
                  formatNumber(top * 1e15, 4) + " fF");
    loads.push_back(load);
  }
  return loads;
}

std::vector<std::string> libraryCells(const std::string &liberty) {
  std::string text = readFile(liberty);
  static const std::regex cell(R"re(^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\))re");
  std::vector<std::string> cells;
  for (const std::string &line : split(text, '\n')) {
    std::smatch match;
    if (std::regex_search(line, match, cell))
      cells.push_back(match[1]);
  }
  if (cells.empty())
    throw Error(liberty + " holds no cell group");
  return cells;
}

int netsStage(const Run &run, const std::string &file, const std::vector<std::string> &only, bool estimateOnly,
              std::ostream &out) {
  std::vector<std::string> used = pathSetCells(file, run.config.kit);
  for (const std::string &cell : used)
    if (std::find(run.cells.begin(), run.cells.end(), cell) == run.cells.end()) {
      std::vector<std::string> known;
      for (const std::string &each : run.cells)
        known.push_back(shortCellName(each));
      throw Error(file + ": " + shortCellName(cell) + " is not a cell of the run (cells: " + listOf(known) + ")");
    }

  // every path at every corner, each a job of its own
  struct Job {
    std::string corner;
    PathSet set;
    size_t path;
    CornerCells cells;
    std::vector<std::vector<StageEstimate>> estimates;
  };
  std::vector<Job> jobs;
  std::vector<std::string> labels, refusals;
  for (const std::string &corner : run.corners) {
    BuildPaths paths = run.paths(corner);
    std::map<std::string, CellFunction> functions;
    for (const std::string &cell : used) {
      std::string function = paths.cell(cell) + "/function.json";
      if (!fs::exists(function))
        throw Error(corner + ": no " + function + " (characterise the cell first)");
      functions[cell] = readFunction(function);
    }
    PathSet set = readPathSet(file, run.config.kit, functions);
    CornerCells cells = readCornerCells(run, corner, used);
    std::vector<std::string> names = only;
    if (names.empty())
      for (const PathCase &path : set.paths)
        names.push_back(path.name);
    for (const std::string &name : names) {
      const PathCase &path = set.named(name);
      Job job{corner, set, size_t(&path - set.paths.data()), cells, {}};
      // the stages from the tables, every path edge and input slew, before anything is routed
      try {
        for (bool rises : path.edges)
          for (double slew : path.slews)
            job.estimates.push_back(estimatePath(set, path, cells, corner, rises, slew));
      } catch (const Error &error) {
        refusals.push_back(error.what());
        continue;
      }
      jobs.push_back(job);
      labels.push_back("nets " + corner + " " + name);
    }
  }
  if (!refusals.empty()) {
    std::string text = "the path set is refused, and nothing was routed:";
    for (const std::string &refusal : refusals)
      text += "\n  " + refusal;
    throw Error(text);
  }

  if (estimateOnly) {
    for (const Job &job : jobs) {
      const PathCase &path = job.set.paths[job.path];
      // beside the routed paths, which the estimates alone must not touch
      std::string folder = run.paths(job.corner).root + "/paths_estimated";
      fs::create_directories(folder);
      std::string stages = folder + "/" + path.name + ".csv";
      writeFileAtomic(stages, stagesCsv(job.corner, path, job.estimates, path.edges, path.slews));
      // the stage nearest a bound of its tables
      double load = 0, slew = 0;
      for (const std::vector<StageEstimate> &run : job.estimates)
        for (const StageEstimate &stage : run) {
          load = std::max(load, stage.load / stage.topLoad);
          slew = std::max(slew, stage.inputSlew / stage.slewHigh);
        }
      out << "nets " << job.corner << " " << path.name << ": every stage inside its tables at "
          << path.edges.size() * path.slews.size() << " edges and slews; the fullest load "
          << formatNumber(100 * load, 3) << " % of its top index, the longest input slew " << formatNumber(100 * slew, 3)
          << " % of its axis; " << stages << std::endl;
    }
    return 0;
  }

  out << "nets: " << jobs.size() << " paths and corners on " << run.options.jobs << " workers" << std::endl;
  std::vector<std::string> failed = runForked(labels, run.options.jobs, [&](size_t index) {
    const Job &job = jobs[index];
    const PathCase &path = job.set.paths[job.path];
    std::string where = job.set.path + ": path " + path.name + " at " + job.corner;
    PathFiles files = pathFiles(run, job.corner, path.name);
    fs::create_directories(files.folder);
    writeFileAtomic(files.stages, stagesCsv(job.corner, path, job.estimates, path.edges, path.slews));
    std::vector<std::string> cells;
    for (const PathStage &stage : path.stages)
      if (std::find(cells.begin(), cells.end(), stage.cell) == cells.end())
        cells.push_back(stage.cell);

    // generate, route and extract
    writeFileAtomic(files.verilog, pathVerilog(path, true));
    writeFileAtomic(files.placement, pathPlacement(job.set, path, job.cells));
    RouteFiles route{files.verilog, files.placement, files.spef, files.def, files.routeLog,
                     files.folder + "/route_prelude.tcl"};
    routePath(run.config.root, job.set.platform, job.set.routeIterations, route);

    // the networks and the loads they give
    Netlist netlist = readNetlist(files.verilog);
    std::map<std::string, RcNetwork> networks = readSpef(files.spef, netlist);
    writeFileAtomic(files.nets, netsCsv(networks));
    routedLoads(job.set, path, job.cells, networks, where);

    // OpenSTA reads the path; a cell that the written library leaves out comes from a library of its own
    std::string liberty = run.paths(job.corner).liberty(job.corner);
    std::vector<std::string> written = libraryCells(liberty), missing;
    for (const std::string &cell : cells)
      if (std::find(written.begin(), written.end(), cell) == written.end())
        missing.push_back(cell);
    std::vector<std::string> libraries = {liberty};
    if (!missing.empty())
      libraries.push_back(leftOutLibrary(run, job.corner, missing, files.folder + "/left_out.lib"));
    readInSta(run, libraries, path, files);

    // the path deck in ngspice, its first window from the estimated path delay
    PathEstimates delays;
    size_t next = 0;
    for (bool rises : path.edges)
      for (size_t n = 0; n < path.slews.size(); ++n) {
        double delay = 0;
        for (const StageEstimate &stage : job.estimates.at(next))
          delay += stage.delay;
        delays[{rises, n}] = delay;
        ++next;
      }
    RoutedResult simulated = runRoutedPath(run, path, job.corner, netlist, networks, delays);
    out << "nets " << job.corner << " " << path.name << ": " << simulated.rows.size() << " crossings in "
              << simulated.csv << std::endl;
    return 0;
  });

  for (const std::string &label : failed)
    out << "nets: failed " << label << std::endl;
  out << "nets: " << jobs.size() - failed.size() << " of " << jobs.size() << " paths and corners passed" << std::endl;
  return failed.empty() ? 0 : 1;
}

} // namespace unceff
