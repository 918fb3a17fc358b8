#include "characterise/bench.h"
#include "characterise/grid.h"
#include "characterise/sample.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <sys/wait.h>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/sample/";
const std::string nand2Name = "sky130_fd_sc_hd__nand2_1";
const std::string a22oiName = "sky130_fd_sc_hd__a22oi_1";

Config configOfTwo() {
  Config config;
  config.path = "config/unceff.toml";
  config.kit.library = "sky130_fd_sc_hd";
  config.cells = {nand2Name, a22oiName};
  return config;
}

Arc arcOf(const std::string &input, const std::string &output, const std::string &sense,
          std::vector<std::map<std::string, int>> states, const std::string &type = "combinational") {
  Arc arc;
  arc.input = input;
  arc.output = output;
  arc.sense = sense;
  arc.type = type;
  for (const auto &levels : states)
    arc.states.push_back({levels});
  return arc;
}

CellFunction nand2() {
  CellFunction function;
  function.cell = nand2Name;
  function.inputs = {"A", "B"};
  function.outputs = {"Y"};
  function.function["Y"] = "!A | !B";
  function.arcs = {arcOf("A", "Y", "negative_unate", {{{"B", 1}}}), arcOf("B", "Y", "negative_unate", {{{"A", 1}}})};
  return function;
}

// A made-up cell with every arc class: both unate senses, a binate input (S), a second output (CO) and a
// three-state output (Z) with its enable and disable arcs from TE_B. B brings only a class that A and S bring too.
CellFunction everyClass() {
  CellFunction function;
  function.cell = "made_up";
  function.inputs = {"A", "B", "S", "TE_B"};
  function.outputs = {"CO", "Y", "Z"};
  function.arcs = {
      arcOf("A", "Y", "negative_unate", {{{"S", 0}}}),
      arcOf("B", "Y", "positive_unate", {{{"S", 1}}}),
      arcOf("S", "Y", "negative_unate", {{{"A", 1}, {"B", 0}}}),
      arcOf("S", "Y", "positive_unate", {{{"A", 0}, {"B", 1}}}),
      arcOf("A", "CO", "positive_unate", {{{"B", 1}}}),
      arcOf("A", "Z", "positive_unate", {{{"TE_B", 0}}}),
      arcOf("TE_B", "Z", "negative_unate", {{{"A", 0}}, {{"A", 1}}}, "three_state_enable"),
      arcOf("TE_B", "Z", "positive_unate", {{{"A", 0}}, {{"A", 1}}}, "three_state_disable"),
  };
  // a three-state output is driven to A's level
  for (Arc &arc : function.arcs)
    if (arc.threeState())
      for (SideState &state : arc.states)
        state.driven = state.levels.at("A");
  return function;
}

Sample sampleOf(const std::string &cell, std::vector<std::string> inputs) {
  Sample sample;
  sample.path = "config/ci_sample.toml";
  sample.full[cell] = inputs;
  sample.transients["ss_n40C_1v28"] = 58;
  return sample;
}

// Slews of 10 ps to 1 ns and loads of 1 to 16 fF, whose middles (100 ps, 4 fF) are index points.
CellGrid twoOutputGrid() {
  CellGrid grid;
  grid.cell = "made_up";
  grid.corner = "ss_n40C_1v28";
  grid.slews = {10e-12, 100e-12, 1e-9};
  grid.loads["X"] = {1e-15, 4e-15, 16e-15};
  grid.loads["Y"] = {0.5e-15, 2e-15, 8e-15};
  return grid;
}

// A to X in two states and to Y in one, B to X in one
CellFunction twoOutputs() {
  CellFunction function;
  function.cell = "made_up";
  function.inputs = {"A", "B"};
  function.outputs = {"X", "Y"};
  function.arcs = {arcOf("A", "X", "positive_unate", {{{"B", 0}}, {{"B", 1}}}),
                   arcOf("A", "Y", "negative_unate", {{{"B", 1}}}), arcOf("B", "X", "positive_unate", {{{"A", 1}}})};
  return function;
}

const JobSpec &jobOf(const std::vector<JobSpec> &jobs, const std::string &input) {
  for (const JobSpec &job : jobs)
    if (std::find(job.inputs.begin(), job.inputs.end(), input) != job.inputs.end())
      return job;
  throw Error("no job for " + input);
}

} // namespace

// reading the sample

TEST(SampleFile, GoodFileReads) {
  Sample sample = readSample(cases + "good.toml", configOfTwo());
  EXPECT_EQ(sample.path, cases + "good.toml");
  ASSERT_EQ(sample.full.size(), 2u);
  EXPECT_EQ(sample.full.at(nand2Name), std::vector<std::string>({"A"}));
  EXPECT_EQ(sample.full.at(a22oiName), std::vector<std::string>({"A1", "B2"}));
  EXPECT_EQ(sample.transients.at("ss_n40C_1v28"), 812);
  EXPECT_EQ(sample.transients.at("tt_025C_1v80"), 904);
}

TEST(SampleFile, BadFilesNameTheFileAndTheEntry) {
  std::vector<std::pair<std::string, std::string>> bad = {
      {"unknown_cell.toml", "full.nor2_1"},
      {"garbled.toml", "line"},
      {"unknown_key.toml", "budget"},
      {"named_twice.toml", "named twice"},
      {"input_twice.toml", "names A twice"},
      {"no_input.toml", "full.nand2_1"},
      {"input_not_text.toml", "full.nand2_1"},
      {"fractional_count.toml", "transients.ss_n40C_1v28 must be an integer count, not the float 812.5"},
      {"zero_count.toml", "transients.ss_n40C_1v28 must be a count of at least 1, not 0"},
      {"no_counts.toml", "[transients]"},
      {"absent.toml", "absent.toml"},
  };
  for (const auto &[file, entry] : bad) {
    std::string reason = errorOf([&] { readSample(cases + file, configOfTwo()); });
    EXPECT_NE(reason.find(file), std::string::npos) << file << ": " << reason;
    EXPECT_NE(reason.find(entry), std::string::npos) << file << ": " << reason;
  }
}

TEST(SampleFile, UnknownInputFails) {
  Sample sample = readSample(cases + "unknown_input.toml", configOfTwo());
  std::string reason = errorOf([&] { fullInputs(&sample, nand2()); });
  EXPECT_NE(reason.find("unknown_input.toml"), std::string::npos) << reason;
  EXPECT_NE(reason.find("full." + nand2Name + " names C"), std::string::npos) << reason;
}

TEST(SampleFile, CommittedSampleReads) {
  Config config = configOfTwo();
  config.cells.clear();
  for (const char *cell : {"inv_1", "nand2_1", "a22oi_1", "nand3_4", "buf_8", "mux2i_2", "fa_1", "ebufn_2", "inv_2",
                           "inv_4", "inv_8"})
    config.cells.push_back(config.kit.cellName(cell));
  Sample sample = readSample(std::string(UNCEFF_SOURCE_DIR) + "/config/ci_sample.toml", config);
  EXPECT_EQ(sample.full.size(), config.cells.size());
  EXPECT_EQ(sample.transients.size(), 2u);
}

TEST(SampleFile, WithoutSampleEveryInputIsFull) {
  EXPECT_EQ(fullInputs(nullptr, nand2()), std::set<std::string>({"A", "B"}));
  Sample sample = sampleOf(a22oiName, {"A1"});
  EXPECT_TRUE(fullInputs(&sample, nand2()).empty());
}

// the class rule

TEST(SampleCoverage, ClassesComeFromTheFunction) {
  CellFunction function = everyClass();
  std::set<std::string> all = arcClasses(function, {"A", "B", "S", "TE_B"});
  EXPECT_EQ(all, std::set<std::string>({"combinational negative_unate to Y", "combinational positive_unate to Y",
                                        "combinational both senses of one input to Y", "combinational positive_unate to CO",
                                        "combinational positive_unate to Z", "three_state_enable negative_unate to Z",
                                        "three_state_disable positive_unate to Z"}));
  EXPECT_TRUE(missingClasses(function, {"A", "S", "TE_B"}).empty());
  EXPECT_NO_THROW(requireCoverage(sampleOf("made_up", {"A", "S", "TE_B"}), function, {"A", "S", "TE_B"}));
}

TEST(SampleCoverage, OneMissingClassFailsNamingIt) {
  // B and A bring both senses into Y, but no input of theirs brings both
  CellFunction function = everyClass();
  std::set<std::string> full = {"A", "B", "TE_B"};
  EXPECT_EQ(missingClasses(function, full), std::vector<std::string>({"combinational both senses of one input to Y"}));
  std::string reason = errorOf([&] { requireCoverage(sampleOf("made_up", {"A", "B", "TE_B"}), function, full); });
  EXPECT_NE(reason.find("config/ci_sample.toml"), std::string::npos) << reason;
  EXPECT_NE(reason.find("'combinational both senses of one input to Y' of made_up"), std::string::npos) << reason;
}

TEST(SampleCoverage, ThreeStateArcsNeedTheirInput) {
  CellFunction function = everyClass();
  EXPECT_EQ(missingClasses(function, {"A", "S"}),
            std::vector<std::string>({"three_state_disable positive_unate to Z", "three_state_enable negative_unate to Z"}));
  std::string reason = errorOf([&] { requireCoverage(sampleOf("made_up", {"A", "S"}), function, {"A", "S"}); });
  EXPECT_NE(reason.find("'three_state_disable positive_unate to Z'"), std::string::npos) << reason;
}

TEST(SampleCoverage, EachOutputIsAClass) {
  // without A, neither CO nor the combinational arc into Z is reached
  CellFunction function = everyClass();
  EXPECT_EQ(missingClasses(function, {"B", "S", "TE_B"}),
            std::vector<std::string>({"combinational positive_unate to CO", "combinational positive_unate to Z"}));
}

TEST(SampleCoverage, CellOutsideTheSampleFails) {
  Sample sample = sampleOf(a22oiName, {"A1"});
  std::set<std::string> full = fullInputs(&sample, nand2());
  std::string reason = errorOf([&] { requireCoverage(sample, nand2(), full); });
  EXPECT_NE(reason.find("'combinational negative_unate to Y' of " + nand2Name), std::string::npos) << reason;
  EXPECT_NE(reason.find("in full: no input"), std::string::npos) << reason;
}

TEST(SampleCoverage, TimingTypeSurvivesFunctionJson) {
  CellFunction back = functionFromJson(toJson(everyClass()));
  EXPECT_EQ(arcClasses(back, {"TE_B"}), arcClasses(everyClass(), {"TE_B"}));
  nlohmann::json old = toJson(nand2());
  for (auto &arc : old.at("arcs"))
    arc.erase("type");
  EXPECT_EQ(functionFromJson(old).arcs.front().type, "combinational");
  old["arcs"][0]["type"] = 3;
  EXPECT_NE(errorOf([&] { functionFromJson(old); }), "");
}

// the plan

TEST(SamplePlan, FullInputGetsTheWholeIndex) {
  std::vector<JobSpec> jobs = planCell(twoOutputs(), twoOutputGrid(), {"A"});
  ASSERT_EQ(jobs.size(), 2u);
  const JobSpec &full = jobOf(jobs, "A");
  EXPECT_EQ(full.name, "made_up.A");
  ASSERT_EQ(full.points.size(), 2u);
  EXPECT_EQ(full.points.at("X").size(), 9u);
  EXPECT_EQ(full.points.at("Y").size(), 9u);
  EXPECT_EQ(full.points.at("Y").back(), std::make_pair(1e-9, 8e-15));
}

TEST(SamplePlan, OtherInputGetsExactlyItsPinPoints) {
  std::vector<JobSpec> jobs = planCell(twoOutputs(), twoOutputGrid(), {"A"});
  const JobSpec &pin = jobOf(jobs, "B");
  ASSERT_EQ(pin.points.size(), 1u);
  std::vector<std::pair<double, double>> expected = {{100e-12, 4e-15}, {100e-12, 16e-15}};
  EXPECT_EQ(pin.points.at("X"), expected);

  // every series of A is 9 points, every series of B 2: A to X 2 states, A to Y 1, B to X 1, each both edges
  EXPECT_EQ(transientsOf(twoOutputs(), jobs), 4 * 9 + 2 * 9 + 2 * 2);
  EXPECT_EQ(transientsOf(twoOutputs(), planCell(twoOutputs(), twoOutputGrid(), {"A", "B"})), 4 * 9 + 2 * 9 + 2 * 9);
}

TEST(SamplePlan, InputsAtTheirPinPointsShareOneJobAndAThreeStateInputKeepsItsOwn) {
  CellGrid grid = twoOutputGrid();
  grid.loads.erase("X");
  grid.loads["CO"] = {1e-15, 4e-15, 16e-15};
  grid.loads["Z"] = {4e-15, 8e-15, 16e-15};
  std::vector<JobSpec> jobs = planCell(everyClass(), grid, {"A"});
  ASSERT_EQ(jobs.size(), 3u);
  EXPECT_EQ(jobs[0].name, "made_up.A");
  EXPECT_EQ(jobs[0].inputs, std::vector<std::string>({"A"}));
  EXPECT_EQ(jobs[1].name, "made_up.TE_B");
  EXPECT_EQ(jobs[1].inputs, std::vector<std::string>({"TE_B"}));
  EXPECT_EQ(jobs[2].name, "made_up.pin");
  EXPECT_EQ(jobs[2].inputs, std::vector<std::string>({"B", "S"}));
  std::vector<std::pair<double, double>> expected = {{100e-12, 2e-15}, {100e-12, 8e-15}};
  ASSERT_EQ(jobs[2].points.size(), 1u);
  EXPECT_EQ(jobs[2].points.at("Y"), expected);

  // B to Y one state, S to Y two senses of one state each, all at two points on both edges
  std::vector<Series> series = seriesOf(everyClass(), jobs[2]);
  EXPECT_EQ(series.size(), 6u);
  EXPECT_EQ(transientsOf(everyClass(), {jobs[2]}), 6 * 2);

  // with every input in full there is no shared job
  for (const JobSpec &job : planCell(everyClass(), grid, {"A", "B", "S", "TE_B"}))
    EXPECT_EQ(job.inputs.size(), 1u) << job.name;
}

TEST(SamplePlan, MiddleOffTheIndexFails) {
  CellGrid grid = twoOutputGrid();
  grid.slews = {10e-12, 200e-12, 1e-9};
  EXPECT_NE(errorOf([&] { pinPoints(grid, "X"); }).find("middle slew"), std::string::npos);
  grid = twoOutputGrid();
  grid.loads["X"] = {1e-15, 16e-15};
  EXPECT_NE(errorOf([&] { pinPoints(grid, "X"); }).find("middle load of X"), std::string::npos);
}

TEST(SamplePlan, StatedTransientsAreCompared) {
  Sample sample = sampleOf("made_up", {"A"});
  EXPECT_EQ(transientsLine(nullptr, "ss_n40C_1v28", 58, true), "58 transients, every input in full");
  EXPECT_EQ(transientsLine(&sample, "ss_n40C_1v28", 58, true), "58 transients, as config/ci_sample.toml states");
  for (long planned : {57L, 59L}) {
    std::string reason = errorOf([&] { transientsLine(&sample, "ss_n40C_1v28", planned, true); });
    EXPECT_NE(reason.find("config/ci_sample.toml: transients.ss_n40C_1v28 states 58"), std::string::npos) << reason;
    EXPECT_NE(reason.find("gives " + std::to_string(planned)), std::string::npos) << reason;
  }
  std::string missing = errorOf([&] { transientsLine(&sample, "tt_025C_1v80", 58, true); });
  EXPECT_NE(missing.find("transients.tt_025C_1v80 is missing"), std::string::npos) << missing;
  EXPECT_NE(transientsLine(&sample, "ss_n40C_1v28", 20, false).find("not compared"), std::string::npos);
}

// the record in the build

TEST(SampleRecord, ReadsBackAndRefusesOtherInputs) {
  fs::path folder = fs::temp_directory_path() / ("unceff_sample_record_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::string missing = errorOf([&] { readCellSample(folder.string(), nand2()); });
  EXPECT_NE(missing.find("sample.json is missing"), std::string::npos) << missing;

  writeFileAtomic(cellSampleFile(folder.string()), toJson(CellSample{"config/ci_sample.toml", {"A"}, {"B"}}).dump());
  CellSample back = readCellSample(folder.string(), nand2());
  EXPECT_EQ(back.sample, "config/ci_sample.toml");
  EXPECT_EQ(back.pin, std::vector<std::string>({"B"}));

  writeFileAtomic(cellSampleFile(folder.string()), toJson(CellSample{"", {"A"}, {}}).dump());
  EXPECT_NE(errorOf([&] { readCellSample(folder.string(), nand2()); }).find("not the inputs"), std::string::npos);
  writeFileAtomic(cellSampleFile(folder.string()), "{\"sample\": ");
  EXPECT_NE(errorOf([&] { readCellSample(folder.string(), nand2()); }).find("sample.json"), std::string::npos);
  fs::remove_all(folder);
}

// Liberty of a partly sampled cell

namespace {

const std::vector<double> libertySlews = {10e-12, 100e-12, 1e-9};
const std::vector<double> libertyLoads = {1e-15, 4e-15, 16e-15};

Figures figureOf(const std::string &input, const std::string &state, bool rises, double slew, double load,
                 double cin) {
  Figures figure;
  PointRecord &point = figure.point;
  point.cell = nand2Name;
  point.input = input;
  point.output = "Y";
  point.state = state;
  point.inputEdge = rises ? "rise" : "fall";
  point.outputEdge = rises ? "fall" : "rise";
  point.slew = slew;
  point.load = load;
  point.cl = load;
  figure.ok = true;
  figure.delay = 20e-12 + slew / 4 + load * 5e3;
  figure.transition = 10e-12 + slew / 3 + load * 8e3;
  figure.cin = cin;
  figure.cp = 1e-15;
  figure.cpFloor = 0.1e-15;
  return figure;
}

// nand2_1 with B in two made-up side states, so that its pin capacitance is the greater of two
CellFunction sampledNand2() {
  CellFunction function = nand2();
  function.arcs[1].states = {{{{"A", 1}}}, {{{"A", 0}}}};
  return function;
}

// A on the whole index, B at its pin points. B's rising Cin is first and second in the two states in turn.
std::vector<Figures> sampledFigures(double firstRise, double secondRise) {
  std::vector<Figures> figures;
  for (bool rises : {true, false})
    for (double slew : libertySlews)
      for (double load : libertyLoads)
        figures.push_back(figureOf("A", "B=1", rises, slew, load, 2e-15));
  for (bool rises : {true, false})
    for (double load : {4e-15, 16e-15}) {
      figures.push_back(figureOf("B", "A=1", rises, 100e-12, load, rises ? firstRise : 2.6e-15));
      figures.push_back(figureOf("B", "A=0", rises, 100e-12, load, rises ? secondRise : 2.2e-15));
    }
  return figures;
}

CellGrid libertyGrid() {
  CellGrid grid;
  grid.cell = nand2Name;
  grid.corner = "ss_n40C_1v28";
  grid.slews = libertySlews;
  grid.loads["Y"] = libertyLoads;
  return grid;
}

CellView nand2View() {
  CellView view;
  view.name = nand2Name;
  view.area = 3.7536;
  view.ports = {{"A", "input", "signal"},  {"B", "input", "signal"},  {"VGND", "inout", "ground"},
                {"VNB", "inout", "ground"}, {"VPB", "inout", "power"}, {"VPWR", "inout", "power"},
                {"Y", "output", "signal"}};
  return view;
}

const PinGroup &pinOf(const CellGroup &cell, const std::string &name) {
  for (const PinGroup &pin : cell.pins)
    if (pin.name == name)
      return pin;
  throw Error("no pin " + name);
}

} // namespace

TEST(SampledLiberty, PinCapacitanceWithoutTimingGroups) {
  for (auto [first, second] : {std::pair{3.1e-15, 2.9e-15}, std::pair{2.9e-15, 3.1e-15}}) {
    CellGroup cell = assembleCell(nand2View(), sampledNand2(), libertyGrid(), sampledFigures(first, second), {"B"});
    const PinGroup &b = pinOf(cell, "B");
    EXPECT_DOUBLE_EQ(b.riseCapacitance, 3.1e-15);
    EXPECT_DOUBLE_EQ(b.fallCapacitance, 2.6e-15);
    EXPECT_DOUBLE_EQ(b.capacitance, 0.5 * (3.1e-15 + 2.6e-15));
    EXPECT_DOUBLE_EQ(pinOf(cell, "A").riseCapacitance, 2e-15);
    const PinGroup &y = pinOf(cell, "Y");
    ASSERT_EQ(y.timings.size(), 1u);
    EXPECT_EQ(y.timings.front().relatedPin, "A");
  }
}

TEST(SampledLiberty, ToolsReadTheSampledCell) {
  CellGroup cell = assembleCell(nand2View(), sampledNand2(), libertyGrid(), sampledFigures(3.1e-15, 2.9e-15), {"B"});
  cell.comment = "CI sample config/ci_sample.toml: A in full, and B with pin capacitance only and no timing groups";
  Library library;
  library.name = "unceff_ss_n40C_1v28";
  library.corner = readHeader(expandVariables("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"));
  setDriverWaveforms(library, InputEdge(), baseSlewAxis(GridSettings(), library.corner));
  library.cells = {cell};
  std::string text = writeLiberty(library);
  EXPECT_NE(text.find("  cell (" + nand2Name + ") {\n    /* CI sample config/ci_sample.toml: A in full"),
            std::string::npos);
  EXPECT_EQ(count(text, "related_pin : \"A\""), 1u);
  EXPECT_EQ(count(text, "related_pin : \"B\""), 0u);
  EXPECT_NE(text.find("pin (B) {\n      direction : input;\n      capacitance : 0.00285;"), std::string::npos) << text;

  fs::path folder = fs::temp_directory_path() / ("unceff_sampled_liberty_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::string path = (folder / "unceff_ss_n40C_1v28.lib").string();
  writeFileAtomic(path, text);
  ToolRun sta = run("READ_CHECK_LIBERTY='" + path + "' sta -no_init -no_splash -exit '" +
                     std::string(UNCEFF_SOURCE_DIR) + "/tcl/read_check.tcl'");
  ToolRun yosys = run("yosys -p 'read_liberty -lib " + path + "'");
  fs::remove_all(folder);
  EXPECT_EQ(sta.status, 0) << sta.output;
  EXPECT_NE(sta.output.find("read without warnings"), std::string::npos) << sta.output;
  EXPECT_EQ(yosys.status, 0) << yosys.output;
  EXPECT_NE(yosys.output.find("Imported 1 cell types"), std::string::npos) << yosys.output;

  cell.comment = "ends the comment */ early";
  library.cells = {cell};
  EXPECT_NE(errorOf([&] { writeLiberty(library); }).find("comment"), std::string::npos);
}

TEST(SampledLiberty, PinOnlyInputMustHoldExactlyItsPinPoints) {
  // B on the whole index
  std::vector<Figures> whole = sampledFigures(3.1e-15, 2.9e-15);
  for (bool rises : {true, false})
    for (double slew : libertySlews)
      for (double load : libertyLoads)
        if (!(slew == 100e-12 && (load == 4e-15 || load == 16e-15)))
          for (const char *state : {"A=1", "A=0"})
            whole.push_back(figureOf("B", state, rises, slew, load, 2.5e-15));
  std::string reason = errorOf([&] { assembleCell(nand2View(), sampledNand2(), libertyGrid(), whole, {"B"}); });
  EXPECT_NE(reason.find("pin capacitance only"), std::string::npos) << reason;

  // a pin point missing
  std::vector<Figures> cut = sampledFigures(3.1e-15, 2.9e-15);
  cut.pop_back();
  reason = errorOf([&] { assembleCell(nand2View(), sampledNand2(), libertyGrid(), cut, {"B"}); });
  EXPECT_NE(reason.find("pin capacitance only"), std::string::npos) << reason;

  // a failed pin point
  std::vector<Figures> failed = sampledFigures(3.1e-15, 2.9e-15);
  failed.back().ok = false;
  failed.back().reason = "no output crossing";
  reason = errorOf([&] { assembleCell(nand2View(), sampledNand2(), libertyGrid(), failed, {"B"}); });
  EXPECT_NE(reason.find("no output crossing"), std::string::npos) << reason;

  // and without the sample, B's pin points are not a table
  reason = errorOf([&] { assembleCell(nand2View(), sampledNand2(), libertyGrid(), sampledFigures(3.1e-15, 2.9e-15)); });
  EXPECT_NE(reason.find("do not lie on the committed index"), std::string::npos) << reason;
}
