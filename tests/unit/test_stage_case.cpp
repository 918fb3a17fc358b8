#include "check/stage_case.h"
#include "common/error.h"
#include "common/text.h"
#include "corner_fixture.h"
#include "path/stage_case.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string root = UNCEFF_SOURCE_DIR;
const std::string cases = root + "/tests/cases/stage_case/";
const std::string paths = root + "/tests/cases/paths/";

CellFunction cellOf(const std::string &name, const std::vector<std::string> &inputs, const std::string &output,
                    int (*logic)(unsigned)) {
  CellFunction function;
  function.cell = "sky130_fd_sc_hd__" + name;
  function.inputs = inputs;
  function.outputs = {output};
  for (unsigned row = 0; row < (1u << inputs.size()); ++row)
    function.truth.push_back({logic(row)});
  function.arcs = findArcs(function.inputs, function.outputs, function.truth);
  return function;
}

std::map<std::string, CellFunction> fiveCells() {
  std::map<std::string, CellFunction> cells;
  for (CellFunction function : {
           cellOf("inv_1", {"A"}, "Y", [](unsigned row) { return int(!(row & 1)); }),
           cellOf("nand2_1", {"A", "B"}, "Y", [](unsigned row) { return int(row != 3); }),
           cellOf("a22oi_1", {"A1", "A2", "B1", "B2"}, "Y",
                  [](unsigned row) { return int(!((row & 3) == 3 || (row & 12) == 12)); }),
           cellOf("nand3_4", {"A", "B", "C"}, "Y", [](unsigned row) { return int(row != 7); }),
           cellOf("buf_8", {"A"}, "X", [](unsigned row) { return int(row & 1); }),
       })
    cells[function.cell] = function;
  return cells;
}

Kit kit() {
  Kit kit;
  kit.library = "sky130_fd_sc_hd";
  kit.models = "/kit/models.lib";
  return kit;
}

PathCase fiveStage() { return readPathCase(paths + "five_stage.toml", kit(), fiveCells()); }

// A view in the port order of the extracted cells
CellView viewOf(const std::string &name, const std::vector<std::string> &inputs, const std::string &output) {
  CellView view;
  view.name = "sky130_fd_sc_hd__" + name;
  view.netlist = "/build/extract/" + view.name + ".spice";
  for (const std::string &input : inputs)
    view.ports.push_back({input, "input", "signal"});
  view.ports.push_back({"VGND", "inout", "ground"});
  view.ports.push_back({"VNB", "inout", "ground"});
  view.ports.push_back({"VPB", "inout", "power"});
  view.ports.push_back({"VPWR", "inout", "power"});
  view.ports.push_back({output, "output", "signal"});
  return view;
}

std::vector<CellView> stageViews() {
  return {viewOf("a22oi_1", {"A1", "A2", "B1", "B2"}, "Y"), viewOf("nand3_4", {"A", "B", "C"}, "Y"),
          viewOf("buf_8", {"A"}, "X")};
}

std::string deck() {
  return stageCaseDeck(root, readStageCase(cases + "a22oi_1.toml", kit()), fiveStage(), kit(), plainCorner(),
                       stageViews());
}

bool has(const std::string &text, const std::string &line) { return text.find(line) != std::string::npos; }

// A point with a falling driver output, so the receiver's input falls, and every figure set
StageCasePoint fallingPoint() {
  StageCasePoint point;
  point.pathRises = false;
  point.pathSlew = 50e-12;
  point.inputRises = true;
  point.outputRises = false;
  point.inputSlew = 120e-12;
  point.receiverSlew = 1400e-12;
  point.receiverLoad = 8e-15;
  point.split = 0.5;
  point.pieces[StageLoad::liberty] = {{0, 1, 6.62e-15}};
  point.pieces[StageLoad::cin] = {{0, 1, 8.37e-15}};
  point.pieces[StageLoad::piecewise] = {{0, 0.5, 6.5e-15}, {0.5, 1, 10.2e-15}};
  point.pieces[StageLoad::libertyPieces] = {{0, 0.5, 6.1e-15}, {0.5, 1, 8.4e-15}};
  double delay = 1000e-12;
  for (StageLoad load : stageLoads()) {
    point.spice[load] = {delay, 2 * delay};
    if (load != StageLoad::real) {
      StageTiming timing;
      timing.delay = delay;
      timing.slew = 2 * delay;
      point.table[load] = timing;
    }
    delay += 100e-12;
  }
  return point;
}

} // namespace

// the case reader

TEST(StageCase, ReadsTheA22oiCase) {
  StageCase stageCase = readStageCase(cases + "a22oi_1.toml", kit());
  EXPECT_EQ(stageCase.name, "a22oi_1");
  EXPECT_EQ(stageCase.pathCase, paths + "five_stage.toml");
  EXPECT_EQ(stageCase.stage, 2u);
  EXPECT_EQ(stageCase.driver, "sky130_fd_sc_hd__a22oi_1");
  EXPECT_EQ(stageCase.receiver, "sky130_fd_sc_hd__nand3_4");
  EXPECT_EQ(stageCase.receiverLoad, "sky130_fd_sc_hd__buf_8");
  EXPECT_EQ(stageCase.edges, (std::vector<bool>{true, false}));
  EXPECT_EQ(stageCase.slews, (std::vector<double>{50e-12, 500e-12}));
  EXPECT_NO_THROW(matchStageCase(stageCase, fiveStage()));
}

TEST(StageCase, RefusesEachBadCaseNamingTheFile) {
  const std::vector<std::pair<std::string, std::string>> refused = {
      {"stage_zero", "stage"},
      {"stage_float", "stage"},
      {"unknown_key", "load_ff is not a key of a stage case"},
      {"no_receiver", "receiver is missing"},
      {"cell_not_name", "driver must be a name, not the integer 3"},
      {"bad_edge", "path_input_edges holds the string \"down\""},
      {"edge_twice", "path_input_edges names fall twice"},
      {"no_edges", "path_input_edges must be a list of one entry or more"},
      {"zero_slew", "path_input_slews_ps holds the integer 0"},
      {"slew_twice", "path_input_slews_ps names 50 ps twice"},
      {"slew_text", "an entry of path_input_slews_ps"},
      {"garbled", "(line 3)"},
  };
  for (const auto &[name, expected] : refused) {
    std::string file = cases + name + ".toml";
    std::string error = errorOf([&] { readStageCase(file, kit()); });
    EXPECT_NE(error.find(file), std::string::npos) << name << ": " << error;
    EXPECT_NE(error.find(expected), std::string::npos) << name << ": " << error;
  }
}

TEST(StageCase, MissingFileFails) { EXPECT_NE(errorOf([] { readStageCase(cases + "absent.toml", kit()); }), ""); }

TEST(StageCase, StageLimitsAgainstThePath) {
  // stage 3 of five leaves a receiver and its load; 2 and 4 do not match, and 4 has no load after its receiver
  PathCase path = fiveStage();
  for (const auto &[name, expected] : std::vector<std::pair<std::string, std::string>>{
           {"stage_two", "the driver must be the third stage from the end"},
           {"stage_four", "the driver must be the third stage from the end"},
           {"wrong_receiver", "receiver is nand2_1, where the path has nand3_4 as stage 4"},
           {"wrong_receiver_load", "receiver_load is inv_1, where the path has buf_8 as stage 5"},
       }) {
    StageCase stageCase = readStageCase(cases + name + ".toml", kit());
    std::string error = errorOf([&] { matchStageCase(stageCase, path); });
    EXPECT_NE(error.find(cases + name + ".toml"), std::string::npos) << name << ": " << error;
    EXPECT_NE(error.find(expected), std::string::npos) << name << ": " << error;
  }
}

// the deck

TEST(StageCase, DeckHoldsFiveCopiesOfTheDriverOnOneInput) {
  std::string text = deck();
  EXPECT_TRUE(startsWith(text, "* unceff stage case a22oi_1 (a22oi_1 A1 -> Y into nand3_4 A -> Y) at ss_n40C_1v28\n"))
      << text;
  EXPECT_TRUE(has(text, ".lib \"/kit/models.lib\" "));
  EXPECT_TRUE(has(text, "\n.end"));
  for (std::string cell : {"a22oi_1", "nand3_4", "buf_8"}) {
    std::string include = ".include \"/build/extract/sky130_fd_sc_hd__" + cell + ".spice\"\n";
    size_t first = text.find(include);
    ASSERT_NE(first, std::string::npos) << cell;
    EXPECT_EQ(text.find(include, first + 1), std::string::npos) << cell << " included twice";
  }
  EXPECT_TRUE(has(text, "vin in 0 pwl(0 0 1 0)\n"));
  for (std::string copy : {"real", "liberty", "cin", "piecewise", "liberty_pieces"}) {
    EXPECT_TRUE(has(text, "xdriver_" + copy + " in d_" + copy + "_a2 d_" + copy + "_b1 d_" + copy +
                              "_b2 vgnd vgnd vpwr vpwr out_" + copy + " sky130_fd_sc_hd__a22oi_1\n"))
        << copy << "\n"
        << text;
    EXPECT_TRUE(has(text, "vd_" + copy + "_a2 d_" + copy + "_a2 0 1.28\n")) << copy;
    EXPECT_TRUE(has(text, "vd_" + copy + "_b1 d_" + copy + "_b1 0 0\n")) << copy;
  }
}

TEST(StageCase, RealReceiverDrivesBufferIntoThePathLoad) {
  std::string text = deck();
  EXPECT_TRUE(has(text, "xreceiver out_real r_b r_c vgnd vgnd vpwr vpwr receiver_out sky130_fd_sc_hd__nand3_4\n"))
      << text;
  EXPECT_TRUE(has(text, "vr_b r_b 0 1.28\nvr_c r_c 0 1.28\n"));
  EXPECT_TRUE(has(text, "xreceiver_load receiver_out vgnd vgnd vpwr vpwr load_out sky130_fd_sc_hd__buf_8\n"));
  EXPECT_TRUE(has(text, "cpath_load load_out 0 5e-15\n"));
}

TEST(StageCase, ModelsAsPlainAndSwitchedCapacitors) {
  std::string text = deck();
  EXPECT_TRUE(has(text, "cliberty out_liberty 0 1f\n"));
  EXPECT_TRUE(has(text, "ccin out_cin 0 1f\n"));
  EXPECT_TRUE(has(text, "vdirection direction 0 1\nvsplit split 0 0.64\n"));
  for (std::string name : {"piecewise", "liberty_pieces"}) {
    EXPECT_TRUE(has(text, "v" + name + "_first " + name + "_first 0 1\n")) << name;
    EXPECT_TRUE(has(text, "v" + name + "_second " + name + "_second 0 1\n")) << name;
    EXPECT_TRUE(has(text, "e" + name + " " + name + "_copy 0 out_" + name + " 0 1\n")) << name;
    EXPECT_TRUE(has(text, "b" + name + " out_" + name + " 0 i=i(v" + name + ")*((v(direction)*(v(out_" + name +
                              ")-v(split)) < 0) ? v(" + name + "_first) : v(" + name + "_second))\n"))
        << name << "\n"
        << text;
  }
}

TEST(StageCase, DeckRefusesViewsThatDoNotFit) {
  StageCase stageCase = readStageCase(cases + "a22oi_1.toml", kit());
  std::vector<CellView> views = stageViews();
  views.pop_back();
  EXPECT_NE(errorOf([&] { stageCaseDeck(root, stageCase, fiveStage(), kit(), plainCorner(), views); })
                .find("2 cell views"),
            std::string::npos);
  views = stageViews();
  std::swap(views[1], views[2]);
  EXPECT_NE(errorOf([&] { stageCaseDeck(root, stageCase, fiveStage(), kit(), plainCorner(), views); })
                .find("the view is of sky130_fd_sc_hd__buf_8, the stage of sky130_fd_sc_hd__nand3_4"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { stageCaseDeck(root + "/absent", stageCase, fiveStage(), kit(), plainCorner(), stageViews()); }),
            "");
}

// the alters of one point

TEST(StageCase, AltersFollowTheReceiversEdge) {
  InputEdge ramp;
  StageCasePoint point = fallingPoint();
  std::vector<std::string> commands = stageCaseAlters(point, ramp, plainCorner(), 5e-9);
  ASSERT_EQ(commands.size(), 9u);
  EXPECT_TRUE(startsWith(commands[0], "alter @vin[pwl] = [ ")) << commands[0];
  EXPECT_EQ(commands[1], "alter cliberty = 6.62e-15");
  EXPECT_EQ(commands[2], "alter ccin = 8.37e-15");
  EXPECT_EQ(commands[3], "alter @vdirection[dc] = -1");
  EXPECT_EQ(commands[4], "alter @vsplit[dc] = 0.64");
  EXPECT_EQ(commands[5], "alter @vpiecewise_first[dc] = 6.5");
  EXPECT_EQ(commands[6], "alter @vpiecewise_second[dc] = 10.2");
  EXPECT_EQ(commands[7], "alter @vliberty_pieces_first[dc] = 6.1");
  EXPECT_EQ(commands[8], "alter @vliberty_pieces_second[dc] = 8.4");

  // a rising receiver input with its threshold at 40 % of the supply
  point.outputRises = true;
  point.split = 0.4;
  point.pieces[StageLoad::piecewise] = {{0, 0.4, 6.5e-15}, {0.4, 1, 10.2e-15}};
  point.pieces[StageLoad::libertyPieces] = {{0, 0.4, 6.1e-15}, {0.4, 1, 8.4e-15}};
  commands = stageCaseAlters(point, ramp, plainCorner(), 5e-9);
  EXPECT_EQ(commands[3], "alter @vdirection[dc] = 1");
  EXPECT_EQ(commands[4], "alter @vsplit[dc] = 0.512");
  // falling at 40 % of its edge is 60 % of the supply
  point.outputRises = false;
  commands = stageCaseAlters(point, ramp, plainCorner(), 5e-9);
  EXPECT_EQ(commands[4], "alter @vsplit[dc] = 0.768");
}

TEST(StageCase, AltersRefusePiecesThatDoNotFitTheElements) {
  InputEdge ramp;
  StageCasePoint point = fallingPoint();
  point.pieces[StageLoad::cin] = {{0, 0.5, 6e-15}, {0.5, 1, 9e-15}};
  EXPECT_NE(errorOf([&] { stageCaseAlters(point, ramp, plainCorner(), 5e-9); }).find("2 pieces for a plain capacitor"),
            std::string::npos);
  point = fallingPoint();
  point.pieces[StageLoad::piecewise] = {{0, 0.4, 6e-15}, {0.4, 1, 9e-15}};
  EXPECT_NE(errorOf([&] { stageCaseAlters(point, ramp, plainCorner(), 5e-9); }).find("split at the receiver's delay"),
            std::string::npos);
}

// the report

TEST(StageCase, CsvGivesEachModelsErrorAgainstTheRealReceiver) {
  std::string text = stageCaseCsv("ss_n40C_1v28", {fallingPoint()});
  std::vector<std::string> lines = split(text, '\n');
  ASSERT_EQ(lines.size(), 7u); // header, five loads and the final newline
  EXPECT_TRUE(startsWith(lines[0], "corner,path_edge,path_slew_ps,"));
  EXPECT_EQ(lines[1], "ss_n40C_1v28,fall,50,120,1400,8,(i) real receiver,,,1000,2000,,,,,,");
  // (a) at 1100 ps against the real 1000 ps, and (c) 20/50/80 at 1400 ps
  EXPECT_EQ(lines[2], "ss_n40C_1v28,fall,50,120,1400,8,(a) Liberty,6.62,6.62,1100,2200,0.1,0.1,1100,2200,0.1,0.1");
  EXPECT_EQ(lines[5], "ss_n40C_1v28,fall,50,120,1400,8,(c) 20/50/80,6.1,8.4,1400,2800,0.4,0.4,1400,2800,0.4,0.4");
}

TEST(StageCase, GapsNameEveryFigureThatIsNotFinite) {
  EXPECT_TRUE(stageCaseGaps("ss_n40C_1v28", {fallingPoint()}).empty());

  StageCasePoint point = fallingPoint();
  point.spice[StageLoad::cin].slew = std::numeric_limits<double>::quiet_NaN();
  std::vector<std::string> gaps = stageCaseGaps("ss_n40C_1v28", {point});
  ASSERT_EQ(gaps.size(), 2u); // the slew and its error
  EXPECT_EQ(gaps[0], "ss_n40C_1v28 fall at 50 ps, (b) charge Cin: ngspice slew nan");

  // a real receiver that did not run leaves every model without its error
  point = fallingPoint();
  point.spice.erase(StageLoad::real);
  EXPECT_EQ(stageCaseGaps("ss_n40C_1v28", {point}).size(), 5u);

  point = fallingPoint();
  point.table.erase(StageLoad::piecewise);
  gaps = stageCaseGaps("ss_n40C_1v28", {point});
  ASSERT_EQ(gaps.size(), 1u);
  EXPECT_EQ(gaps[0], "ss_n40C_1v28 fall at 50 ps, (c) 10/50/90: no table timing");

  point = fallingPoint();
  point.table[StageLoad::liberty].delay = std::numeric_limits<double>::infinity();
  EXPECT_EQ(stageCaseGaps("ss_n40C_1v28", {point}).size(), 2u);
}
