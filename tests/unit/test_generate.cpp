#include "common/config.h"
#include "common/error.h"
#include "measure/index.h"
#include "path/case.h"
#include "path/generate.h"
#include "path/nets.h"
#include "path/timing.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <set>
#include <sstream>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string root = UNCEFF_SOURCE_DIR;
const std::string cases = root + "/tests/cases/nets/";

// A cell's function from its truth table, one column an output (-1 where it floats).
CellFunction cellOf(const std::string &name, const std::vector<std::string> &inputs,
                    const std::vector<std::string> &outputs, std::vector<int> (*logic)(unsigned)) {
  CellFunction function;
  function.cell = "sky130_fd_sc_hd__" + name;
  function.inputs = inputs;
  function.outputs = outputs;
  for (unsigned row = 0; row < (1u << inputs.size()); ++row)
    function.truth.push_back(logic(row));
  function.arcs = findArcs(function.inputs, function.outputs, function.truth);
  return function;
}

std::map<std::string, CellFunction> pathCells() {
  std::map<std::string, CellFunction> cells;
  for (CellFunction function : {
           cellOf("inv_1", {"A"}, {"Y"}, [](unsigned row) { return std::vector<int>{int(!(row & 1))}; }),
           cellOf("nand2_1", {"A", "B"}, {"Y"}, [](unsigned row) { return std::vector<int>{int(row != 3)}; }),
           cellOf("a22oi_1", {"A1", "A2", "B1", "B2"}, {"Y"},
                  [](unsigned row) { return std::vector<int>{int(!((row & 3) == 3 || (row & 12) == 12))}; }),
           cellOf("nand3_4", {"A", "B", "C"}, {"Y"}, [](unsigned row) { return std::vector<int>{int(row != 7)}; }),
           cellOf("buf_8", {"A"}, {"X"}, [](unsigned row) { return std::vector<int>{int(row & 1)}; }),
           cellOf("mux2i_2", {"A0", "A1", "S"}, {"Y"},
                  [](unsigned row) {
                    bool select = row & 4;
                    return std::vector<int>{int(!(select ? (row & 2) : (row & 1)))};
                  }),
           cellOf("fa_1", {"A", "B", "CIN"}, {"COUT", "SUM"},
                  [](unsigned row) {
                    int a = row & 1, b = (row >> 1) & 1, c = (row >> 2) & 1;
                    return std::vector<int>{int(a + b + c >= 2), (a + b + c) & 1};
                  }),
           cellOf("ebufn_2", {"A", "TE_B"}, {"Z"},
                  [](unsigned row) { return std::vector<int>{(row & 2) ? -1 : int(row & 1)}; }),
       })
    cells[function.cell] = function;
  return cells;
}

Kit kit() {
  Kit kit;
  kit.name = "sky130";
  kit.library = "sky130_fd_sc_hd";
  return kit;
}

void expectErrorContaining(const std::function<void()> &action, const std::string &part) {
  std::string reason = errorOf(action);
  EXPECT_NE(reason.find(part), std::string::npos) << "reason: " << (reason.empty() ? "none" : reason);
}

PathSet committed() { return readPathSet(root + "/config/paths.toml", kit(), pathCells()); }

} // namespace

TEST(PathSet, CommittedPathsCoverTheCellsAndArcClasses) {
  PathSet set = committed();
  ASSERT_EQ(set.paths.size(), 6u);
  EXPECT_EQ(set.slews, (std::vector<double>{50e-12, 500e-12, 1200e-12}));
  std::map<std::string, int> uses;
  std::set<std::string> classes;
  for (const PathCase &path : set.paths) {
    EXPECT_GE(path.stages.size(), 3u) << path.name;
    EXPECT_LE(path.stages.size(), 5u) << path.name;
    for (const PathStage &stage : path.stages) {
      ++uses[shortCellName(stage.cell)];
      EXPECT_GT(stage.wire, 0) << path.name;
      std::string cell = shortCellName(stage.cell);
      if (stage.enable)
        classes.insert("enable to " + std::to_string(stage.driven));
      else
        classes.insert(stage.inverting ? "negative" : "positive");
      if (cell == "mux2i_2" || (cell == "fa_1" && stage.output == "SUM"))
        classes.insert(cell + " " + stage.input + (stage.inverting ? " negative" : " positive"));
      if (cell == "fa_1")
        classes.insert("fa_1 " + stage.output);
      // long wires hang behind the strong drivers only
      if (stage.wire > 100e-6)
        EXPECT_TRUE(cell == "buf_8" || cell == "nand3_4") << path.name << " " << stage.label();
    }
  }
  for (const char *cell : {"a22oi_1", "mux2i_2", "fa_1", "nand3_4", "ebufn_2", "buf_8"})
    EXPECT_GE(uses[cell], 2) << cell;
  for (const char *name : {"negative", "positive", "enable to 0", "enable to 1", "mux2i_2 S negative",
                           "mux2i_2 S positive", "fa_1 CIN negative", "fa_1 CIN positive", "fa_1 COUT", "fa_1 SUM"})
    EXPECT_TRUE(classes.count(name)) << name;
}

TEST(PathSet, EnableStagesDriveTheHeldLevel) {
  PathSet set = committed();
  const PathCase &high = set.named("enable_high"), &low = set.named("enable_low");
  EXPECT_EQ(high.edges, std::vector<bool>{true});
  EXPECT_TRUE(high.stages[1].enable);
  EXPECT_FALSE(high.inputRises(1, true)); // TE_B falls to enable
  EXPECT_TRUE(high.outputRises(1, true));
  EXPECT_TRUE(high.inputRises(2, true));
  EXPECT_FALSE(low.outputRises(1, false));
  EXPECT_FALSE(low.inputRises(2, false));
}

TEST(PathSet, BadSetsAreRefused) {
  std::map<std::string, std::string> expected = {
      {"nokit.toml", "the paths are of the kit nokit, and this run is of sky130"},
      {"unknown_cell.toml", "stage 2: unknown cell nand9_1"},
      {"disabling_edge.toml", "stage 2 (ebufn_2 TE_B -> Z) is a three-state enable, and a falling path input would "
                              "disable it"},
      {"wire_too_long.toml", "stage 1: wire_um 1200 lies outside 1 to 1000 um"},
      {"no_wire.toml", "stage 1: wire_um is missing"},
      {"same_name.toml", "path short is named twice"},
  };
  for (const auto &[file, reason] : expected)
    expectErrorContaining([&] { readPathSet(cases + file, kit(), pathCells()); }, reason);
  expectErrorContaining([&] { committed().named("nopath"); }, "no path nopath (paths: long_nand, ");
}

TEST(PathSet, StageRefusalAtEachBound) {
  // load at and just past the top index
  EXPECT_EQ(stageRefusal(30e-15, 30e-15, 100e-12, 10e-12, 5e-9), "");
  EXPECT_NE(stageRefusal(30.001e-15, 30e-15, 100e-12, 10e-12, 5e-9).find("lies above the top load index"),
            std::string::npos);
  // slew at and just past each end of the axis
  EXPECT_EQ(stageRefusal(1e-15, 30e-15, 10e-12, 10e-12, 5e-9), "");
  EXPECT_EQ(stageRefusal(1e-15, 30e-15, 5e-9, 10e-12, 5e-9), "");
  EXPECT_NE(stageRefusal(1e-15, 30e-15, 9.99e-12, 10e-12, 5e-9).find("below the slew axis"), std::string::npos);
  EXPECT_NE(stageRefusal(1e-15, 30e-15, 5.001e-9, 10e-12, 5e-9).find("above the slew axis"), std::string::npos);
  EXPECT_NE(stageRefusal(std::nan(""), 30e-15, 1e-10, 10e-12, 5e-9), "");
}

TEST(PathSet, LongWireOnA22oiIsRefusedAndAShorterOneAccepted) {
  // design review finding 12, on the committed index of ss_n40C_1v28
  PathSet set = committed();
  CellGrid grid = readGrid(root + "/grids/sky130_fd_sc_hd/ss_n40C_1v28/sky130_fd_sc_hd__a22oi_1.toml");
  double top = grid.loadsOf("Y").back();
  double receiver = 2e-15; // well below any receiver's Cin here, so the wire alone decides
  EXPECT_NE(stageRefusal(wireEstimate(set, 500e-6) + receiver, top, 500e-12, grid.slews.front(), grid.slews.back()),
            "");
  // the longest wire that fits, and one just inside it
  double longest = (top - receiver) / (set.wirePerMetre * set.margin);
  EXPECT_EQ(stageRefusal(wireEstimate(set, 0.99 * longest) + receiver, top, 500e-12, grid.slews.front(),
                         grid.slews.back()),
            "");
  EXPECT_NE(stageRefusal(wireEstimate(set, 1.01 * longest) + receiver, top, 500e-12, grid.slews.front(),
                         grid.slews.back()),
            "");
}

TEST(PathSet, PlacementPutsEachWireBetweenItsCells) {
  PathSet set = committed();
  const PathCase &path = set.named("long_nand");
  CornerCells cells;
  for (const PathStage &stage : path.stages) {
    CellData data;
    data.view.name = stage.cell;
    data.view.area = 2.72 * 0.46 * 4; // four sites
    cells[stage.cell] = data;
  }
  std::string text = pathPlacement(set, path, cells);
  std::istringstream lines(text);
  std::string line;
  std::vector<int> sites;
  int rows = 0, width = 0;
  std::set<std::string> pins;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string key;
    words >> key;
    if (key == "core")
      words >> rows >> width;
    if (key == "place") {
      std::string instance;
      int row = 0, site = 0;
      words >> instance >> row >> site;
      EXPECT_EQ(instance, pathInstance(sites.size()));
      EXPECT_EQ(row, 1);
      sites.push_back(site);
    }
    if (key == "pin") {
      std::string name;
      words >> name;
      pins.insert(name);
    }
  }
  EXPECT_EQ(rows, 3);
  ASSERT_EQ(sites.size(), 4u);
  EXPECT_EQ(sites[0], 4); // 2 um of input wire
  // 10 um, 500 um and 20 um between the cells, 400 um after the last
  EXPECT_EQ(sites[1] - sites[0] - 4, 22);
  EXPECT_EQ(sites[2] - sites[1] - 4, 1087);
  EXPECT_EQ(sites[3] - sites[2] - 4, 43);
  EXPECT_EQ(width - sites[3] - 4, 870);
  EXPECT_EQ(pins, (std::set<std::string>{"p0", "p4", "u2_b", "u2_c", "u3_a2", "u3_b1", "u3_b2"}));
}

TEST(PathSet, LibraryCellsAreReadFromTheCellGroups) {
  std::vector<std::string> cells = libraryCells(root + "/tests/cases/paths/five_cells_ss_n40C_1v28.lib");
  EXPECT_EQ(cells.size(), 5u);
  EXPECT_EQ(cells.front(), "sky130_fd_sc_hd__inv_1");
  expectErrorContaining([&] { libraryCells(root + "/tests/cases/nets/nokit.toml"); }, "holds no cell group");
}
