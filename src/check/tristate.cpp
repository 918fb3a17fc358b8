#include "check/tristate.h"
#include "check/batch.h"
#include "check/support.h"
#include "characterise/sample.h"
#include "characterise/tristate.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"

#include <cmath>
#include <filesystem>
#include <sys/wait.h>

namespace unceff {

namespace fs = std::filesystem;

namespace {

const std::string kEbufn = "ebufn_2";
// the disable's first window after the ramp, doubled as the bench needs
constexpr double kDisableWindow = 2e-9;

// The series of one three-state arc of ebufn_2 in the state A=level.
Series threeStateSeries(const CellFunction &function, const std::string &type, int level) {
  for (const Arc &arc : function.arcs) {
    if (arc.type != type || arc.input != "TE_B" || arc.output != "Z")
      continue;
    for (const SideState &state : arc.states)
      if (state.levels.count("A") && state.levels.at("A") == level) {
        Series series{function.cell, arc, state, arc.inputEdges().front()};
        series.arc.states.clear();
        return series;
      }
  }
  throw Error(function.cell + ": no " + type + " arc TE_B -> Z in state A=" + std::to_string(level));
}

std::vector<PointRecord> readOne(const std::string &file, size_t count) {
  std::vector<PointRecord> points = readPoints(file);
  if (points.size() != count)
    throw Error(file + ": " + std::to_string(points.size()) + " points, expected " + std::to_string(count));
  return points;
}

double libraryNumber(const std::string &text, const std::string &where) {
  std::vector<std::string> words = splitWords(text);
  if (words.empty())
    throw Error(where + ": no value");
  return parseNumber(words.front(), where);
}

} // namespace

double handDisableDelay(double pull, double capacitance, double share) {
  return pull * capacitance * std::log(1 / (1 - share));
}

bool failedWithoutCrossing(const PointRecord &point) {
  return !point.ok && point.reason.find("no crossing") != std::string::npos;
}

bool dcalcAgrees(double sta, double spice) {
  if (!std::isfinite(sta) || !std::isfinite(spice))
    return false;
  return std::fabs(sta - spice) <= std::max(kDcalcShare * std::fabs(spice), kDcalcFloor);
}

DcalcEdge parseDcalc(const std::string &report, const std::string &arc, const std::string &where) {
  std::vector<std::string> lines = split(report, '\n');
  size_t start = 0;
  while (start < lines.size() && trim(lines[start]) != arc)
    ++start;
  if (start == lines.size())
    throw Error(where + ": report_dcalc has no arc '" + arc + "'");
  DcalcEdge edge;
  bool delay = false, load = false;
  for (size_t k = start + 1; k < lines.size() && !(delay && load); ++k) {
    std::string line = trim(lines[k]);
    if (line.find(" -> ") != std::string::npos)
      break;
    const std::string loadKey = "|       total_output_net_capacitance = ";
    if (!load && startsWith(lines[k], loadKey)) {
      edge.load = libraryNumber(lines[k].substr(loadKey.size()), where + ", " + arc + " load");
      load = true;
    } else if (!delay && startsWith(line, "Delay = ")) {
      edge.delay = libraryNumber(line.substr(8), where + ", " + arc + " delay");
      delay = true;
    }
  }
  if (!delay || !load)
    throw Error(where + ": arc '" + arc + "' has no " + (delay ? "load" : "Delay") + " line");
  return edge;
}

int checkDisable(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kEbufn);
    CellInputs inputs = cellInputs(run, corner, cell);
    const BenchContext &context = inputs.context;
    CellGrid grid = readGrid(run.paths(corner).cell(cell) + "/grid.toml");
    const std::vector<double> &loads = grid.loadsOf("Z");
    double slew = middleOf(grid.slews), fastest = grid.slews.front();
    double smallest = loads.front(), largest = loads.back();
    std::vector<Series> series = {threeStateSeries(inputs.function, "three_state_disable", 0),
                                  threeStateSeries(inputs.function, "three_state_disable", 1)};
    std::string checks = checksFolder(run, corner);
    std::string file = checks + "/disable.csv";
    fs::remove(file);

    // one worker: both loads with the pull, the smallest without it, the largest at the fastest slew
    auto failed = runForked({"disable " + cell}, 1, [&](size_t) {
      enterRunFolder(checks + "/disable");
      Session session(context.kit.spiceInit);
      TristateBench bench(session, context);
      writeFileAtomic(checks + "/disable.sp", bench.deck());
      std::string text = pointsHeader() + "\n";
      auto add = [&](const Series &one, double atSlew, double load) {
        text += toCsvRow(bench.simulate(one, atSlew, load, deckLoad(context.cell, "Z", load), kDisableWindow)) + "\n";
      };
      for (const Series &one : series)
        for (double load : {smallest, largest})
          add(one, slew, load);
      for (const Series &one : series)
        add(one, fastest, largest);
      bench.setPull(kOpen);
      for (const Series &one : series)
        add(one, slew, smallest);
      writeFileAtomic(file, text);
      return 0;
    });
    if (!failed.empty())
      throw Error("disable run " + failed.front());
    std::vector<PointRecord> points = readOne(file, 8);

    bool pass = true;
    out << "disable " << corner << " " << cell << ", pull " << formatNumber(kDisablePull / 1e3) << " kohm\n";
    for (size_t k = 0; k < 4; ++k) {
      const PointRecord &point = points[k];
      bool finite = point.ok && std::isfinite(delayOf(point));
      out << "  " << series[k / 2].label() << " at slew " << picoseconds(point.slew) << ", load "
          << femtofarads(point.load) << ": "
          << (point.ok ? "delay " + picoseconds(delayOf(point)) : "failed, " + point.reason) << ": " << verdict(finite)
          << "\n";
      pass = pass && finite;
    }
    for (size_t k = 4; k < 6; ++k) {
      const PointRecord &point = points[k];
      double hand = handDisableDelay(kDisablePull, point.load, kChargeStart);
      bool agrees = point.ok && withinFactor(delayOf(point), hand, kDisableFactor);
      out << "  " << series[k - 4].label() << " at slew " << picoseconds(point.slew) << ", load "
          << femtofarads(point.load) << ": "
          << (point.ok ? "delay " + picoseconds(delayOf(point)) : "failed, " + point.reason) << ", hand RC "
          << picoseconds(hand) << " (within a factor of " << formatNumber(kDisableFactor) << "): " << verdict(agrees)
          << "\n";
      pass = pass && agrees;
    }
    for (size_t k = 6; k < 8; ++k) {
      const PointRecord &point = points[k];
      bool refused = failedWithoutCrossing(point);
      out << "  " << series[k - 6].label() << " with the pull open, load " << femtofarads(point.load) << ": "
          << (point.ok ? "delay " + picoseconds(delayOf(point)) : point.reason) << " (must fail with no crossing): "
          << verdict(refused) << "\n";
      pass = pass && refused;
    }
    if (verbose)
      out << "    deck " << checks << "/disable.sp, points " << file << "\n";
    if (!pass)
      error << "check disable: a disable point missed, see above\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check disable: " << failure.what() << "\n";
    return 1;
  }
}

int checkDcalc(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kEbufn);
    CellInputs inputs = cellInputs(run, corner, cell);
    const BenchContext &context = inputs.context;
    const Corner &values = context.corner;
    CellGrid grid = readGrid(run.paths(corner).cell(cell) + "/grid.toml");
    double slew = middleOf(grid.slews);
    std::string checks = checksFolder(run, corner);

    // The cell's library is assembled here from the build's figures, as the liberty stage does, because the
    // configuration can leave the cell out of the written library.
    std::string liberty = checks + "/dcalc.lib";
    {
      BuildPaths paths = run.paths(corner);
      CellView view = readCellView(paths.extract() + "/" + cell + ".json");
      view.ownCapacitance = readOwnCapacitance(paths.cell(cell), view);
      Library library;
      library.name = "unceff_dcalc_" + corner;
      library.corner = values;
      setDriverWaveforms(library, context.edge, baseSlewAxis(run.config.grid, values));
      CellSample record = readCellSample(paths.cell(cell), inputs.function);
      library.cells.push_back(assembleCell(view, inputs.function, grid, readFigures(paths.cell(cell) + "/figures.csv"),
                                           {record.pin.begin(), record.pin.end()}));
      writeFileAtomic(liberty, writeLiberty(library));
    }

    // Loads on Z outside the cell, as set_load gives them: the first index point, and the middle of the first
    // interval, where the delay bends most and OpenSTA interpolates.
    double own = context.cell.ownCapacitanceOf("Z");
    const std::vector<double> &axis = grid.loadsOf("Z");
    if (axis.size() < 2)
      throw Error(cell + ": Z's load axis has fewer than two points");
    std::vector<double> setLoads = {kDcalcLoad, 0.5 * (axis[0] + axis[1]) - own};

    // OpenSTA, one run a load
    std::string verilog = checks + "/dcalc.v";
    writeFileAtomic(verilog, "module dcalc (a, te_b, z);\n  input a, te_b;\n  output z;\n  " + cell +
                                 " dut (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n");
    std::vector<std::string> reports, logs;
    for (size_t n = 0; n < setLoads.size(); ++n) {
      std::string script = checks + "/dcalc_" + std::to_string(n) + ".tcl";
      std::string log = checks + "/dcalc_" + std::to_string(n) + ".log";
      writeFileAtomic(script, "read_liberty " + liberty + "\nread_verilog " + verilog +
                                  "\nlink_design dcalc\nset_input_transition " +
                                  formatNumber(slew / values.timeScale, 10) + " [get_ports a]\nset_load " +
                                  formatNumber(setLoads[n] / values.capacitanceScale, 10) +
                                  " [get_ports z]\nset_case_analysis 0 [get_ports te_b]\n"
                                  "report_dcalc -from [get_pins dut/A] -to [get_pins dut/Z] -digits 8\n");
      runStaScript(script, log);
      std::string report = readFile(log);
      for (const std::string &line : split(report, '\n'))
        if (startsWith(line, "Warning") || startsWith(line, "Error"))
          throw Error(log + ": " + line);
      reports.push_back(report);
      logs.push_back(log);
    }

    // ngspice with the set load in the deck, at the index load OpenSTA should look up
    SideState driven{{{"TE_B", 0}}};
    std::vector<Series> series;
    for (const Arc &arc : inputs.function.arcs)
      if (arc.input == "A" && arc.output == "Z" && arc.type == "combinational" && arc.states.size() == 1 &&
          arc.states.front().label() == driven.label())
        for (bool rises : {true, false}) {
          Series one{cell, arc, arc.states.front(), rises};
          one.arc.states.clear();
          series.push_back(one);
        }
    if (series.size() != 2)
      throw Error(cell + ": no single combinational arc A -> Z in state TE_B=0");
    std::string file = checks + "/dcalc.csv";
    fs::remove(file);
    auto failed = runForked({"dcalc " + cell}, 1, [&](size_t) {
      enterRunFolder(checks + "/dcalc");
      Session session(context.kit.spiceInit);
      ArcBench bench(session, context);
      std::string text = pointsHeader() + "\n";
      for (double load : setLoads)
        for (const Series &one : series)
          text += toCsvRow(bench.simulate(one, slew, load + own, load, 2e-9)) + "\n";
      writeFileAtomic(file, text);
      return 0;
    });
    if (!failed.empty())
      throw Error("dcalc run " + failed.front());
    std::vector<PointRecord> points = readOne(file, 2 * setLoads.size());

    bool pass = true;
    out << "dcalc " << corner << " " << cell << " A -> Z at slew " << picoseconds(slew) << ", own capacitance "
        << femtofarads(own) << "\n";
    for (size_t n = 0; n < setLoads.size(); ++n)
      for (size_t k = 0; k < 2; ++k) {
        const PointRecord &point = points[2 * n + k];
        std::string arc = std::string("A ") + (k == 0 ? "^" : "v") + " -> Z " + (k == 0 ? "^" : "v");
        DcalcEdge edge = parseDcalc(reports[n], arc, logs[n]);
        double sta = edge.delay * values.timeScale, looked = edge.load * values.capacitanceScale;
        if (!point.ok)
          throw Error("ngspice point " + series[k].label() + " failed: " + point.reason);
        double spice = delayOf(point);
        bool agrees = dcalcAgrees(sta, spice);
        out << "  " << arc << ", set_load " << femtofarads(setLoads[n]) << ": OpenSTA " << picoseconds(sta) << " at "
            << femtofarads(looked) << ", ngspice " << picoseconds(spice) << " with CL " << femtofarads(point.cl)
            << ": " << verdict(agrees) << "\n";
        pass = pass && agrees;
      }
    if (verbose)
      out << "    scripts and reports " << checks << "/dcalc_N.tcl and .log, points " << file << "\n";
    if (!pass)
      error << "check dcalc: OpenSTA and ngspice differ by more than " << percent(kDcalcShare) << " or "
            << picoseconds(kDcalcFloor) << "\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check dcalc: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
