#include "check/path_case.h"
#include "common/error.h"
#include "common/text.h"
#include "path/case.h"
#include "path/compare.h"
#include "path/simulate.h"
#include "path/timing.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <sstream>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;
namespace fs = std::filesystem;

namespace {

const std::string root = UNCEFF_SOURCE_DIR;
const std::string cases = root + "/tests/cases/paths/";

// A cell's function from its truth table, with the arcs that the function stage finds.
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
  return kit;
}

PathCase fiveStage() { return readPathCase(cases + "five_stage.toml", kit(), fiveCells()); }

Corner libraryCorner() {
  Corner corner;
  corner.name = "ss_n40C_1v28";
  corner.voltage = 1.28;
  return corner;
}

struct ScratchFolder {
  fs::path path;
  explicit ScratchFolder(const std::string &name) {
    path = fs::temp_directory_path() / ("unceff_path_" + name + "_" + std::to_string(getpid()));
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~ScratchFolder() { fs::remove_all(path); }
  std::string file(const std::string &name) const { return (path / name).string(); }
};

} // namespace

// the case reader

TEST(PathCase, ReadsTheFiveStageCase) {
  PathCase path = fiveStage();
  EXPECT_EQ(path.name, "five_stage");
  ASSERT_EQ(path.stages.size(), 5u);
  EXPECT_DOUBLE_EQ(path.load, 5e-15);
  EXPECT_EQ(path.slews, (std::vector<double>{50e-12, 500e-12}));
  EXPECT_EQ(path.edges, (std::vector<bool>{true, false}));
  EXPECT_EQ(path.stages[2].cell, "sky130_fd_sc_hd__a22oi_1");
  EXPECT_EQ(path.stages[2].side, (std::map<std::string, int>{{"A2", 1}, {"B1", 0}, {"B2", 0}}));
  std::vector<bool> inverting;
  for (const PathStage &stage : path.stages)
    inverting.push_back(stage.inverting);
  EXPECT_EQ(inverting, (std::vector<bool>{true, true, true, true, false}));
  // a rising path input gives Y falling, rising, falling, rising and X rising
  EXPECT_FALSE(path.outputRises(0, true));
  EXPECT_TRUE(path.outputRises(3, true));
  EXPECT_TRUE(path.outputRises(4, true));
  EXPECT_TRUE(path.inputRises(4, true));
  EXPECT_FALSE(path.outputRises(4, false));
}

TEST(PathCase, RefusesEachBadCaseNamingTheFileAndStage) {
  const std::vector<std::pair<std::string, std::string>> refused = {
      {"unknown_cell", "stage 2: unknown cell nand9_1"},
      {"unknown_input", "stage 1: inv_1 has no input B"},
      {"unknown_output", "stage 1: inv_1 has no output X"},
      {"unknown_side", "stage 2: side input C is not an input of nand2_1"},
      {"side_without_level", "stage 2: side input B2 of a22oi_1 has no level"},
      {"timed_held", "stage 2: timed input B is also held"},
      {"level_two", "stage 2: side input A has a level other than 0 or 1"},
      {"held_still", "stage 2: A1 does not move Y of a22oi_1 with A2=0 B1=0 B2=0"},
      {"unknown_key", "wire_um is not a key of a path case"},
      {"no_stage", "no [[stage]] entries"},
      {"bad_edge", "input_edges holds an entry that is not rise or fall"},
      {"no_load", "load_ff must be above 0, not the integer 0"},
      {"garbled", "(line 3)"},
  };
  for (const auto &[name, expected] : refused) {
    std::string file = cases + name + ".toml";
    std::string error = errorOf([&] { readPathCase(file, kit(), fiveCells()); });
    EXPECT_NE(error.find(file), std::string::npos) << name << ": " << error;
    EXPECT_NE(error.find(expected), std::string::npos) << name << ": " << error;
  }
}

TEST(PathCase, MissingFileFails) {
  EXPECT_NE(errorOf([] { readPathCase(cases + "absent.toml", kit(), fiveCells()); }), "");
}

// the Verilog and the OpenSTA script

TEST(PathTiming, VerilogOfTheFiveStageCase) {
  EXPECT_EQ(pathVerilog(fiveStage()),
            "module five_stage (p0, u2_a, u3_a2, u3_b1, u3_b2, u4_b, u4_c, p5);\n"
            "  input p0, u2_a, u3_a2, u3_b1, u3_b2, u4_b, u4_c;\n"
            "  output p5;\n"
            "  wire p1, p2, p3, p4;\n"
            "  sky130_fd_sc_hd__inv_1 u1 (.A(p0), .Y(p1));\n"
            "  sky130_fd_sc_hd__nand2_1 u2 (.B(p1), .A(u2_a), .Y(p2));\n"
            "  sky130_fd_sc_hd__a22oi_1 u3 (.A1(p2), .A2(u3_a2), .B1(u3_b1), .B2(u3_b2), .Y(p3));\n"
            "  sky130_fd_sc_hd__nand3_4 u4 (.A(p3), .B(u4_b), .C(u4_c), .Y(p4));\n"
            "  sky130_fd_sc_hd__buf_8 u5 (.A(p4), .X(p5));\n"
            "endmodule\n");
}

TEST(PathTiming, ScriptHoldsEveryPortAndDisablesOnlyWhenAsked) {
  PathCase path = fiveStage();
  std::string plain = pathScript(root, path, libraryCorner(), "five.lib", "five.v", {});
  for (const std::string &line :
       {"read_liberty five.lib\n", "read_verilog five.v\n", "link_design five_stage\n",
        "set_load 0.005 [get_ports p5]\n", "set_case_analysis 1 [get_ports u2_a]\n",
        "set_case_analysis 0 [get_ports u3_b2]\n", "set_case_analysis 1 [get_ports u4_c]\n",
        "path_edges 2 u3/A1 u3/Y\n", "set_input_transition 0.05 [get_ports p0]\n",
        "set_input_transition 0.5 [get_ports p0]\n", "path_pin 1 u5/X\n", "path_dcalc 0 3 u4/A u4/Y\n",
        "puts \"path_case done\"\n"})
    EXPECT_NE(plain.find(line), std::string::npos) << line;
  EXPECT_EQ(count(plain, "set_case_analysis "), 6u);
  EXPECT_EQ(count(plain, "set_disable_timing [get_pins"), 0u);
  EXPECT_EQ(count(plain, "\ndisable_edges "), 0u);

  std::map<size_t, std::vector<std::string>> disables = {
      {0, {}}, {1, {}}, {2, {"(A2*B1)*!B2", ""}}, {3, {}}, {4, {}}};
  std::string held = pathScript(root, path, libraryCorner(), "five.lib", "five.v", disables);
  for (const std::string &pin : {"u2/A", "u3/A2", "u3/B1", "u3/B2", "u4/B", "u4/C"})
    EXPECT_NE(held.find("set_disable_timing [get_pins " + pin + "]\n"), std::string::npos) << pin;
  EXPECT_EQ(count(held, "set_disable_timing [get_pins"), 6u);
  EXPECT_NE(held.find("\ndisable_edges u3/A1 u3/Y {(A2*B1)*!B2} {}\n"), std::string::npos) << held;
  EXPECT_EQ(count(held, "\ndisable_edges "), 1u);
}

// the disable-edge selection

TEST(PathEdges, ConditionsInLibertyAndOpenStaSyntax) {
  std::map<std::string, int> held = {{"A2", 1}, {"B1", 0}, {"B2", 0}};
  EXPECT_TRUE(conditionHolds("(A2*!B1)*!B2", held, "here"));
  EXPECT_TRUE(conditionHolds("A2&!B1&!B2", held, "here"));
  EXPECT_TRUE(conditionHolds("A2 B1' B2'", held, "here"));
  EXPECT_FALSE(conditionHolds("(A2*B1)*!B2", held, "here"));
  EXPECT_TRUE(conditionHolds("B1 + A2", held, "here"));
  EXPECT_TRUE(conditionHolds("B1 | A2", held, "here"));
  EXPECT_FALSE(conditionHolds("A2 ^ 1", held, "here"));
  EXPECT_TRUE(conditionHolds("!(B1 + B2)", held, "here"));
  EXPECT_NE(errorOf([&] { conditionHolds("(A2*!B1", held, "here"); }).find("here: cond \"(A2*!B1\" does not parse"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { conditionHolds("A2*C", held, "here"); }).find("pin C is not held"), std::string::npos);
  EXPECT_NE(errorOf([&] { conditionHolds("A2**B1", held, "here"); }), "");
  EXPECT_NE(errorOf([&] { conditionHolds("A2)", held, "here"); }), "");
}

TEST(PathEdges, TheHeldStateKeepsItsOwnEdgeInEitherOrder) {
  std::map<std::string, int> held = {{"A2", 1}, {"B1", 0}, {"B2", 0}};
  EXPECT_EQ(disabledEdges({"(A2*!B1)*B2", "(A2*B1)*!B2", "(A2*!B1)*!B2", ""}, held, "here"),
            (std::vector<bool>{true, true, false, true}));
  EXPECT_EQ(disabledEdges({"", "(A2*!B1)*!B2", "(A2*B1)*!B2", "(A2*!B1)*B2"}, held, "here"),
            (std::vector<bool>{true, false, true, true}));
  // two states of unequal conds, each held in turn
  EXPECT_EQ(disabledEdges({"A2*!B1*!B2", "A2*B1*!B2"}, held, "here"), (std::vector<bool>{false, true}));
  EXPECT_EQ(disabledEdges({"A2*B1*!B2", "A2*!B1*!B2"}, held, "here"), (std::vector<bool>{true, false}));
  std::map<std::string, int> other = {{"A2", 1}, {"B1", 1}, {"B2", 0}};
  EXPECT_EQ(disabledEdges({"A2*!B1*!B2", "A2*B1*!B2"}, other, "here"), (std::vector<bool>{true, false}));
}

TEST(PathEdges, AnUnconditionalEdgeAloneIsKept) {
  EXPECT_EQ(disabledEdges({""}, {{"A", 1}}, "here"), (std::vector<bool>{false}));
  EXPECT_EQ(disabledEdges({""}, {}, "here"), (std::vector<bool>{false}));
}

TEST(PathEdges, NoEdgeOfTheHeldStateFails) {
  std::map<std::string, int> held = {{"A2", 1}, {"B1", 1}, {"B2", 1}};
  std::string error = errorOf([&] { disabledEdges({"A2*!B1*!B2", "A2*B1*!B2", ""}, held, "stage 3"); });
  EXPECT_NE(error.find("stage 3: no timing edge belongs to the held state A2=1 B1=1 B2=1"), std::string::npos)
      << error;
  EXPECT_NE(errorOf([] { disabledEdges({}, {}, "stage 1"); }), "");
}

// the OpenSTA report

TEST(PathReport, ParsesEdgesPinsAndDcalc) {
  std::string text = "edge 0 0 \n"
                     "edge 2 1 (A2*B1)*!B2\n"
                     "pin 0 u1/A 0.000000 0.000000 0.050000 0.050000\n"
                     "dcalc 0 2 (A2*!B1)*!B2\n"
                     "Library: x\n"
                     "A1 ^ -> Y v\n"
                     "| 0.1 0.2\n"
                     "Delay = 0.299839\n"
                     "Slew = 0.170580\n"
                     "Driver waveform slew = 0.170580\n"
                     "A1 v -> Y ^\n"
                     "Delay = 1.208847\n"
                     "Slew = 1.196172\n"
                     "path_case done\n";
  StaReport report = parseStaReport(text, "log");
  ASSERT_EQ(report.edges[0].size(), 1u);
  EXPECT_EQ(report.edges[0][0], (std::pair<bool, std::string>{false, ""}));
  EXPECT_EQ(report.edges[2][0], (std::pair<bool, std::string>{true, "(A2*B1)*!B2"}));
  EXPECT_DOUBLE_EQ(report.pins.at({0, "u1/A"}).slewFall, 0.05);
  const std::vector<DcalcArc> &arcs = report.dcalc.at({0, 2});
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[1].cond, "(A2*!B1)*!B2");
  EXPECT_FALSE(arcs[1].inputRises);
  EXPECT_TRUE(arcs[1].outputRises);
  EXPECT_DOUBLE_EQ(arcs[1].slew, 1.196172);
  EXPECT_DOUBLE_EQ(arcs[0].delay, 0.299839);
}

TEST(PathReport, GarbledOrCutReportsFail) {
  const std::string done = "path_case done\n";
  EXPECT_NE(errorOf([] { parseStaReport("pin 0 u1/A 0 0 0\n", "log"); }).find("log:1: garbled pin line"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parseStaReport("Warning: something\n" + done, "log"); }).find("log:1: Warning"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parseStaReport("Error: x.tcl, 3 no such pin\n" + done, "log"); }), "");
  EXPECT_NE(errorOf([] { parseStaReport("edge 0 0 \n", "log"); }).find("closing line"), std::string::npos);
  EXPECT_NE(errorOf([&] { parseStaReport("something else\n" + done, "log"); }).find("unparsed line"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parseStaReport("dcalc 0 0 \nA ^ -> Y v\nDelay = 0.1\n" + done, "log"); })
                .find("no Slew"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parseStaReport("pin 0 u1/A INF 0 0 0\n" + done, "log"); }).find("no value"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { parseStaReport(done + "edge 0 0 \n", "log"); }).find("after the closing line"),
            std::string::npos);
}

// the slew test

TEST(PathSlew, HeldArcLimitsJustPastEachBound) {
  auto stage = [](double outputSlew, double heldSlew) {
    StaStage timed;
    timed.outputSlew = outputSlew;
    timed.heldSlew = heldSlew;
    return timed;
  };
  // 0.5 % of 200 ps is 1 ps, above the 0.1 ps floor
  EXPECT_TRUE(slewMatchesHeldArc(stage(200.99e-12, 200e-12)));
  EXPECT_FALSE(slewMatchesHeldArc(stage(201.01e-12, 200e-12)));
  EXPECT_FALSE(slewMatchesHeldArc(stage(198.99e-12, 200e-12)));
  // at 10 ps the floor holds
  EXPECT_TRUE(slewMatchesHeldArc(stage(10.099e-12, 10e-12)));
  EXPECT_FALSE(slewMatchesHeldArc(stage(10.101e-12, 10e-12)));
  EXPECT_FALSE(slewMatchesHeldArc(stage(NAN, 10e-12)));
}

// OpenSTA 3.1.0 on the five cells of a full ramp library (finding 21 of the design review): at 50 ps falling,
// case analysis alone gives a22oi_1 the slew of arcs it made false, and nand3_4 inherits it as its input slew.
TEST(PathSlew, FiveStagePathAtFiftyPicosecondsFallingNeedsTheDisables) {
  ASSERT_EQ(std::system("command -v sta > /dev/null"), 0) << "OpenSTA (sta) is not on PATH";
  ScratchFolder folder("sta");
  PathCase path = fiveStage();
  Corner corner = libraryCorner();
  std::string liberty = cases + "five_cells_ss_n40C_1v28.lib", verilog = folder.file("five_stage.v");
  writeFileAtomic(verilog, pathVerilog(path));

  StaReport plain = runSta(folder.file("plain.tcl"), pathScript(root, path, corner, liberty, verilog, {}));
  EdgePlan plan = planEdges(plain, path, "plain");
  EXPECT_EQ(plan.keep.at(2), "(A2*!B1)*!B2");
  EXPECT_EQ(plan.disables.at(2).size(), 3u);
  StaReport held = runSta(folder.file("held.tcl"), pathScript(root, path, corner, liberty, verilog, plan.disables));
  checkDisabled(held, plan, "held");

  std::vector<StaStage> alone = staStages(plain, path, corner, 0, false, plan.keep, "plain");
  std::vector<StaStage> disabled = staStages(held, path, corner, 0, false, plan.keep, "held");
  std::vector<bool> agreeAlone, agreeDisabled;
  for (size_t k = 0; k < path.stages.size(); ++k) {
    agreeAlone.push_back(slewMatchesHeldArc(alone[k]));
    agreeDisabled.push_back(slewMatchesHeldArc(disabled[k]));
  }
  EXPECT_EQ(agreeAlone, (std::vector<bool>{true, true, false, true, true}));
  EXPECT_EQ(agreeDisabled, (std::vector<bool>(5, true)));
  // a22oi_1's Y rising, merged and from its held state 00; nand3_4 then inherits the wrong input slew
  EXPECT_NEAR(alone[2].outputSlew, 1678.7e-12, 0.1e-12);
  EXPECT_NEAR(disabled[2].outputSlew, 1196.2e-12, 0.1e-12);
  EXPECT_NEAR(alone[3].outputSlew, 273.6e-12, 0.1e-12);
  EXPECT_NEAR(disabled[3].outputSlew, 215.8e-12, 0.1e-12);
}

// crossings and slews of a path deck

TEST(PathMeasure, HandWorkedTwoStagePathOnBothEdges) {
  Corner corner;
  corner.voltage = 1;
  corner.slewLowerFall = 0.3;
  corner.slewUpperFall = 0.7;
  PathCase path;
  path.stages = {PathStage{"inv", "A", "Y", {}, true}, PathStage{"inv", "A", "Y", {}, true}};
  std::vector<double> time;
  for (double at : {0, 10, 20, 30, 40, 50})
    time.push_back(at * 1e-12);
  // rising input, falling middle net, rising output
  std::vector<double> p0 = {0, 0, 1, 1, 1, 1}, p1 = {1, 1, 1, 0.6, 0, 0}, p2 = {0, 0, 0, 0, 0.5, 1};
  std::vector<SpiceStage> rising = measurePath(time, {p0, p1, p2}, path, corner, true);
  ASSERT_EQ(rising.size(), 2u);
  EXPECT_NEAR(rising[0].inputAt, 15e-12, 1e-18);
  EXPECT_NEAR(rising[0].outputAt, (30 + 10.0 / 6) * 1e-12, 1e-18);
  EXPECT_NEAR(rising[0].delay(), (15 + 10.0 / 6) * 1e-12, 1e-18);
  EXPECT_NEAR(rising[0].inputSlew, 6e-12, 1e-18);
  EXPECT_NEAR(rising[0].outputSlew, 7.5e-12, 1e-18); // 0.7 V at 27.5 ps, 0.3 V at 35 ps
  EXPECT_NEAR(rising[1].delay(), (10 - 10.0 / 6) * 1e-12, 1e-18);
  EXPECT_NEAR(rising[1].outputSlew, 12e-12, 1e-18);

  // the mirror: falling input, rising middle net, falling output, each on its own thresholds
  for (std::vector<double> *net : {&p0, &p1, &p2})
    for (double &volts : *net)
      volts = 1 - volts;
  std::vector<SpiceStage> falling = measurePath(time, {p0, p1, p2}, path, corner, false);
  EXPECT_NEAR(falling[0].inputSlew, 4e-12, 1e-18);
  EXPECT_NEAR(falling[0].delay(), (15 + 10.0 / 6) * 1e-12, 1e-18);
  EXPECT_NEAR(falling[0].outputSlew, (11 + 2.0 / 3) * 1e-12, 1e-18);
  EXPECT_NEAR(falling[1].delay(), (10 - 10.0 / 6) * 1e-12, 1e-18);
  EXPECT_NEAR(falling[1].outputSlew, 8e-12, 1e-18);
}

TEST(PathMeasure, UnsettledOrMissingNetsFail) {
  Corner corner;
  corner.voltage = 1;
  PathCase path;
  path.stages = {PathStage{"inv", "A", "Y", {}, true}};
  std::vector<double> time = {0, 1e-11, 2e-11, 3e-11};
  std::string short_ = errorOf([&] { measurePath(time, {{0, 0, 1, 1}, {1, 1, 0.5, 0.1}}, path, corner, true); });
  EXPECT_NE(short_.find("net p1 ends at 90 %"), std::string::npos) << short_;
  EXPECT_NE(errorOf([&] { measurePath(time, {{0, 0, 1, 1}, {1, 1, 0}}, path, corner, true); }), "");
  EXPECT_NE(errorOf([&] { measurePath(time, {{0, 0, 1, 1}}, path, corner, true); }), "");
  // a net that falls the wrong way misses every threshold of its edge
  EXPECT_NE(errorOf([&] { measurePath(time, {{0, 0, 1, 1}, {0, 0, 0, 0}}, path, corner, true); }), "");
}

// the check's judgement

TEST(PathCheck, StagesJustPastTheBoundMissInBothDirections) {
  PathResult result;
  result.corner = "ss_n40C_1v28";
  result.path.stages = {PathStage{"sky130_fd_sc_hd__inv_1", "A", "Y", {}, true}};
  auto row = [](size_t stage, double sta, double spice) {
    PathRow made;
    made.slew = 50e-12;
    made.stage = stage;
    made.staDelay = sta;
    made.spiceDelay = spice;
    return made;
  };
  result.rows = {row(0, 109.99e-12, 100e-12), row(1, 90.01e-12, 100e-12)};
  EXPECT_TRUE(pathMisses(result).empty());
  result.rows = {row(0, 110.01e-12, 100e-12), row(1, 89.99e-12, 100e-12), row(0, 100e-12, 0)};
  std::vector<std::string> misses = pathMisses(result);
  ASSERT_EQ(misses.size(), 3u);
  EXPECT_NE(misses[0].find("1 inv_1 A -> Y: error 10.01 %"), std::string::npos) << misses[0];
  EXPECT_NE(misses[1].find("path: error -10.01 %"), std::string::npos) << misses[1];
  EXPECT_NE(misses[2].find("not finite"), std::string::npos) << misses[2];

  result.rows.clear();
  StaStage off;
  off.outputSlew = 1604e-12;
  off.heldSlew = 1196e-12;
  off.heldCond = "(A2*!B1)*!B2";
  result.slews = {{false, 50e-12, 0, off}};
  misses = pathMisses(result);
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_NE(misses[0].find("OpenSTA slew of stage 1 inv_1 A -> Y"), std::string::npos) << misses[0];
}

// the build's files that a case asks for

namespace {

// A build of one corner in which only the five cells of five_stage.toml have a function, while the run holds every
// configured cell
struct FiveCellBuild {
  ScratchFolder folder{"build"};
  Run run;
  FiveCellBuild() {
    run.config.root = root;
    run.config.kit = kit();
    run.options.build = folder.path.string();
    run.corners = {"ss_n40C_1v28"};
    for (const char *cell : {"inv_1", "nand2_1", "a22oi_1", "nand3_4", "buf_8", "mux2i_2", "fa_1", "ebufn_2", "inv_2",
                             "inv_4", "inv_8"})
      run.cells.push_back(run.config.kit.cellName(cell));
    BuildPaths paths = run.paths("ss_n40C_1v28");
    writeFileAtomic(paths.cornerJson(), toJson(libraryCorner()).dump(2) + "\n");
    writeFileAtomic(paths.liberty("ss_n40C_1v28"), "library (unceff_ss_n40C_1v28) { }\n");
    for (const auto &[name, function] : fiveCells())
      writeFileAtomic(paths.cell(name) + "/function.json", toJson(function).dump(2) + "\n");
  }
  std::string reason(const std::string &file) {
    std::ostringstream out;
    return errorOf([&] { runPathCase(run, cases + file, "ss_n40C_1v28", out); });
  }
};

} // namespace

TEST(PathRun, ReadsTheFunctionsOfTheCasesCellsAlone) {
  FiveCellBuild build;
  std::string reason = build.reason("unknown_input.toml");
  EXPECT_NE(reason.find("unknown_input.toml: stage 1: inv_1 has no input B"), std::string::npos) << reason;
  EXPECT_EQ(reason.find("function.json"), std::string::npos) << reason;
}

TEST(PathRun, CellOutsideTheRunOrWithoutItsFunctionFails) {
  FiveCellBuild build;
  std::string reason = build.reason("unknown_cell.toml");
  EXPECT_NE(reason.find("unknown_cell.toml: nand9_1 is not a cell of the run (cells: inv_1, nand2_1, a22oi_1"),
            std::string::npos)
      << reason;

  std::string missing = build.run.paths("ss_n40C_1v28").cell("sky130_fd_sc_hd__a22oi_1") + "/function.json";
  fs::remove(missing);
  reason = build.reason("five_stage.toml");
  EXPECT_NE(reason.find(missing), std::string::npos) << reason;
}
