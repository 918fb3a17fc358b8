#pragma once

#include "characterise/bench.h"
#include "characterise/flow.h"
#include "common/text.h"
#include "measure/index.h"
#include "measure/measure.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <unistd.h>
#include <vector>

namespace unceff::test {

namespace fs = std::filesystem;

inline const std::string kCases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/second/";
inline const std::string kCell = "sky130_fd_sc_hd__a22oi_1";
inline const std::string kState = "A2=1 B1=0 B2=0";
constexpr double kVdd = 1.28;
constexpr double kPi = 3.14159265358979323846;

inline std::string caseText(const std::string &name) { return readFile(kCases + name); }

inline SeriesKey key(const std::string &edge) { return {kCell, "A1", "Y", kState, edge}; }

inline Figures cinFigure(const std::string &edge, double slew, double load, double cin, bool ok = true) {
  Figures figure;
  figure.point.cell = kCell;
  figure.point.input = "A1";
  figure.point.output = "Y";
  figure.point.state = kState;
  figure.point.inputEdge = edge;
  figure.point.outputEdge = edge == "rise" ? "fall" : "rise";
  figure.point.slew = slew;
  figure.point.load = load;
  figure.point.cl = load;
  figure.cin = cin;
  figure.ok = ok;
  return figure;
}

inline PointRecord timedPoint(const std::string &state, double slew, double load, double delay, bool ok = true) {
  PointRecord point;
  point.cell = kCell;
  point.input = "A1";
  point.output = "Y";
  point.state = state;
  point.inputEdge = "rise";
  point.outputEdge = "fall";
  point.slew = slew;
  point.load = load;
  point.cl = load;
  point.vdd = kVdd;
  point.ok = ok;
  point.inputAtDelay = 1e-10;
  point.outputAtDelay = 1e-10 + delay;
  return point;
}

inline CellView a22oi() {
  CellView cell;
  cell.name = kCell;
  cell.netlist = "extract/" + kCell + ".spice";
  cell.area = 7.5072;
  for (const char *name : {"A1", "A2", "B1", "B2"})
    cell.ports.push_back({name, "input", "signal"});
  cell.ports.push_back({"VGND", "inout", "ground"});
  cell.ports.push_back({"VNB", "inout", "ground"});
  cell.ports.push_back({"VPB", "inout", "power"});
  cell.ports.push_back({"VPWR", "inout", "power"});
  cell.ports.push_back({"Y", "output", "signal"});
  return cell;
}

inline BenchContext context() {
  BenchContext result;
  result.root = UNCEFF_SOURCE_DIR;
  result.kit.name = "sky130";
  result.kit.library = "sky130_fd_sc_hd";
  result.kit.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
  result.corner.name = "ss_n40C_1v28";
  result.corner.section = "ss";
  result.corner.voltage = kVdd;
  result.corner.temperature = -40;
  result.cell = a22oi();
  return result;
}

inline bool hasLine(const std::string &text, const std::string &line) {
  for (const std::string &each : split(text, '\n'))
    if (each == line)
      return true;
  return false;
}

// A scratch build folder under the system's temporary folder, removed at the end of the test.
class ScratchBuild : public ::testing::Test {
protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("unceff_check_" + std::to_string(getpid()) + "_" +
                                          ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::remove_all(folder);
    fs::create_directories(folder);
    run.config.root = UNCEFF_SOURCE_DIR;
    run.config.kit = context().kit;
    run.config.kit.spiceInit = {"set ngbehavior=hsa"};
    run.options.build = folder.string();
    run.options.jobs = 1;
    run.corners = {"ss_n40C_1v28", "tt_025C_1v80"};
    run.cells = {kCell};
  }
  void TearDown() override { fs::remove_all(folder); }

  std::string cellFolder(const std::string &corner) { return run.paths(corner).cell(kCell); }
  std::string cellFolderOf(const std::string &corner, const std::string &cell) { return run.paths(corner).cell(cell); }

  void writePoints(const std::string &corner, const std::vector<PointRecord> &points) {
    std::string text = pointsHeader() + "\n";
    for (const PointRecord &point : points)
      text += toCsvRow(point) + "\n";
    writeFileAtomic(cellFolder(corner) + "/points.csv", text);
  }

  // corner.json, the extracted view and netlist and the function of a22oi_1 at one corner
  void writeCell(const std::string &corner, double voltage) {
    BuildPaths paths = run.paths(corner);
    Corner read = context().corner;
    read.name = corner;
    read.voltage = voltage;
    writeFileAtomic(paths.cornerJson(), toJson(read).dump(2) + "\n");
    CellView view = a22oi();
    view.netlist = kCell + ".spice";
    writeFileAtomic(paths.extract() + "/" + kCell + ".json", toJson(view).dump(2) + "\n");
    writeFileAtomic(paths.extract() + "/" + kCell + ".spice",
                    "* netlist not simulated here\n.subckt " + kCell + " A1 A2 B1 B2 VGND VNB VPB VPWR Y\n.ends\n");
    CellFunction function;
    function.cell = kCell;
    function.inputs = {"A1", "A2", "B1", "B2"};
    function.outputs = {"Y"};
    Arc arc{"A1", "Y", "negative_unate", {SideState{{{"A2", 1}, {"B1", 0}, {"B2", 0}}}}};
    function.arcs = {arc};
    writeFileAtomic(paths.cell(kCell) + "/function.json", toJson(function).dump(2) + "\n");
  }

  // buf_8 as far as check ac reads it before the middle point, its arc of the given sense
  void writeBuffer(const std::string &corner, const std::string &sense) {
    const std::string cell = "sky130_fd_sc_hd__buf_8";
    BuildPaths paths = run.paths(corner);
    CellView view;
    view.name = cell;
    view.netlist = cell + ".spice";
    view.area = 15.0144;
    view.ports = {{"A", "input", "signal"},  {"VGND", "inout", "ground"}, {"VNB", "inout", "ground"},
                  {"VPB", "inout", "power"}, {"VPWR", "inout", "power"},  {"X", "output", "signal"}};
    writeFileAtomic(paths.extract() + "/" + cell + ".json", toJson(view).dump(2) + "\n");
    writeFileAtomic(paths.extract() + "/" + cell + ".spice",
                    "* netlist not simulated here\n.subckt " + cell + " A VGND VNB VPB VPWR X\n.ends\n");
    CellFunction function;
    function.cell = cell;
    function.inputs = {"A"};
    function.outputs = {"X"};
    function.arcs = {Arc{"A", "X", sense, {SideState{}}}};
    writeFileAtomic(paths.cell(cell) + "/function.json", toJson(function).dump(2) + "\n");
  }

  fs::path folder;
  unceff::Run run;
};

} // namespace unceff::test
