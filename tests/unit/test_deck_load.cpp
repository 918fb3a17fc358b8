#include "characterise/bench.h"
#include "characterise/grid.h"
#include "characterise/jobs.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <sys/wait.h>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;

namespace fs = std::filesystem;

namespace {

const std::string kCell = "sky130_fd_sc_hd__ebufn_2";
// Z's Liberty pin capacitance in the kit, as the design review gives it
constexpr double kOwn = 2.43e-15;
// a thousandth of a femtofarad either side of it
constexpr double kStep = 1e-18;

CellView ebufn() {
  CellView cell;
  cell.name = kCell;
  cell.ports = {{"A", "input", "signal"},   {"TE_B", "input", "signal"}, {"VGND", "inout", "ground"},
                {"VNB", "inout", "ground"}, {"VPB", "inout", "power"},   {"VPWR", "inout", "power"},
                {"Z", "output", "signal"}};
  cell.ownCapacitance["Z"] = kOwn;
  return cell;
}

Series zSeries() {
  Series series;
  series.cell = kCell;
  series.arc.input = "A";
  series.arc.output = "Z";
  series.arc.sense = "positive_unate";
  series.state.levels = {{"TE_B", 0}};
  series.inputRises = true;
  return series;
}

CellFunction ebufnFunction() {
  CellFunction function;
  function.cell = kCell;
  function.inputs = {"A", "TE_B"};
  function.outputs = {"Z"};
  // rows: bit 0 is A, bit 1 is TE_B; Z floats while TE_B is high
  function.truth = {{0}, {1}, {-1}, {-1}};
  Arc arc;
  arc.input = "A";
  arc.output = "Z";
  arc.sense = "positive_unate";
  arc.states.push_back(SideState{{{"TE_B", 0}}});
  function.arcs = {arc};
  return function;
}

CellInputs ebufnInputs() {
  CellInputs inputs;
  inputs.context.cell = ebufn();
  inputs.context.kit.power = "VPWR";
  inputs.context.kit.ground = "VGND";
  inputs.context.corner.voltage = 1.28;
  inputs.function = ebufnFunction();
  return inputs;
}

std::string refusal(double index) {
  CellView cell = ebufn();
  return errorOf([&] { checkDeckLoad(cell, zSeries(), 50e-12, index, deckLoad(cell, "Z", index)); });
}

// One job of ebufn_2's A input at the given (slew, index load) points of Z.
JobSpec ebufnJob(const std::vector<std::pair<double, double>> &points) {
  JobSpec spec;
  spec.name = kCell + ".A";
  spec.cell = kCell;
  spec.inputs = {"A"};
  spec.points["Z"] = points;
  return spec;
}

} // namespace

TEST(DeckLoad, IndexLessOwnCapacitance) {
  CellView cell = ebufn();
  EXPECT_NEAR(deckLoad(cell, "Z", 5e-15), 5e-15 - kOwn, 1e-24);
  cell.ownCapacitance.clear();
  EXPECT_EQ(deckLoad(cell, "Z", 5e-15), 5e-15);
}

TEST(DeckLoad, IndexAtOwnCapacitanceIsRefused) {
  EXPECT_NE(refusal(kOwn).find("is not a positive capacitance"), std::string::npos);
}

TEST(DeckLoad, IndexJustBelowOwnCapacitanceIsRefused) {
  EXPECT_NE(refusal(kOwn - kStep).find("is not a positive capacitance"), std::string::npos);
}

TEST(DeckLoad, IndexJustAboveOwnCapacitancePasses) {
  EXPECT_EQ(refusal(kOwn + kStep), "");
  EXPECT_GT(deckLoad(ebufn(), "Z", kOwn + kStep), 0);
}

TEST(DeckLoad, PlainOutputKeepsItsIndex) {
  CellView cell = ebufn();
  cell.ownCapacitance.clear();
  EXPECT_EQ(errorOf([&] { checkDeckLoad(cell, zSeries(), 50e-12, 0.5e-15, deckLoad(cell, "Z", 0.5e-15)); }), "");
}

TEST(DeckLoad, RefusalNamesCellArcAndPoint) {
  // the design review's case: 0.5 fF on ebufn_2 would be simulated at -1.93 fF
  std::string reason = refusal(0.5e-15);
  for (const std::string &part : {kCell, std::string("A rise -> Z rise [TE_B=0]"), std::string("slew 50 ps"),
                                  std::string("index load 0.5 fF"), std::string("own capacitance 2.43 fF"),
                                  std::string("CL -1.93 fF")})
    EXPECT_NE(reason.find(part), std::string::npos) << part << " not in: " << reason;
}

TEST(DeckLoad, NonFiniteLoadIsRefused) {
  CellView cell = ebufn();
  double nan = std::numeric_limits<double>::quiet_NaN(), infinity = std::numeric_limits<double>::infinity();
  for (double cl : {nan, infinity, -infinity})
    EXPECT_NE(errorOf([&] { checkDeckLoad(cell, zSeries(), 50e-12, 5e-15, cl); }), "") << cl;
  EXPECT_NE(errorOf([&] { checkDeckLoad(cell, zSeries(), 50e-12, nan, deckLoad(cell, "Z", nan)); }), "");
}

TEST(DeckLoad, AxisStartsAboveOwnCapacitance) {
  GridSettings settings;
  settings.loadMin = 0.5e-15;
  CellView cell = ebufn();
  EXPECT_NEAR(loadAxisStart(settings, cell, "Z"), 2.93e-15, 1e-24);
  EXPECT_NEAR(deckLoad(cell, "Z", loadAxisStart(settings, cell, "Z")), 0.5e-15, 1e-24);
  cell.ownCapacitance.clear();
  EXPECT_EQ(loadAxisStart(settings, cell, "Z"), 0.5e-15);
}

TEST(DeckLoad, JobWithABadPointIsRefusedWhole) {
  CellInputs inputs = ebufnInputs();
  JobSpec spec = ebufnJob({{50e-12, 5e-15}, {50e-12, 0.5e-15}});
  EXPECT_NE(errorOf([&] { checkJobLoads(inputs, spec); }).find("CL -1.93 fF"), std::string::npos);
  spec.points["Z"] = {{50e-12, 5e-15}, {500e-12, 2.93e-15}};
  EXPECT_EQ(errorOf([&] { checkJobLoads(inputs, spec); }), "");
}

TEST(DeckLoad, RefusedJobLeavesItsFolderAlone) {
  std::string folder = fs::temp_directory_path() / ("unceff_refused_job_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  const std::string done = "{\"hash\": \"earlier\"}\n", points = pointsHeader() + "\n";
  writeFileAtomic(folder + "/done.json", done);
  writeFileAtomic(folder + "/points.csv", points);
  auto doneTime = fs::last_write_time(folder + "/done.json"), pointsTime = fs::last_write_time(folder + "/points.csv");

  // the good point comes first, so a check made point by point would already have opened the folder
  CellInputs inputs = ebufnInputs();
  JobSpec spec = ebufnJob({{50e-12, 5e-15}, {50e-12, 0.5e-15}});
  std::string reason = errorOf([&] { runJob(inputs, spec, folder); });
  EXPECT_NE(reason.find("CL -1.93 fF"), std::string::npos) << reason;

  EXPECT_EQ(readFile(folder + "/done.json"), done);
  EXPECT_EQ(readFile(folder + "/points.csv"), points);
  EXPECT_EQ(fs::last_write_time(folder + "/done.json"), doneTime);
  EXPECT_EQ(fs::last_write_time(folder + "/points.csv"), pointsTime);
  EXPECT_EQ(std::distance(fs::directory_iterator(folder), fs::directory_iterator()), 2);
  fs::remove_all(folder);
}

TEST(DeckLoad, OwnCapacitanceIsHashed) {
  CellInputs inputs = ebufnInputs();
  inputs.context.root = UNCEFF_SOURCE_DIR;
  JobSpec spec;
  spec.name = kCell + ".A";
  spec.cell = kCell;
  spec.inputs = {"A"};
  spec.points["Z"] = {{50e-12, 5e-15}};
  std::string measured = jobHash(inputs, spec);
  inputs.context.cell.ownCapacitance["Z"] = 2.5e-15;
  EXPECT_NE(jobHash(inputs, spec), measured);
}

TEST(DeckLoad, InputEdgeIsHashed) {
  CellInputs inputs = ebufnInputs();
  inputs.context.root = UNCEFF_SOURCE_DIR;
  JobSpec spec = ebufnJob({{50e-12, 5e-15}});
  std::string ramp = jobHash(inputs, spec);
  inputs.context.edge.kind = InputEdge::Kind::driver;
  inputs.context.edge.shape = readShape(std::string(UNCEFF_SOURCE_DIR) + "/config/edge.toml");
  std::string driver = jobHash(inputs, spec);
  inputs.context.edge.shape.points[1].time += 0.01;
  std::string changed = jobHash(inputs, spec);
  EXPECT_NE(ramp, driver);
  EXPECT_NE(driver, changed);
  EXPECT_NE(ramp, changed);
}

TEST(DeckLoad, OwnCapacitanceFiles) {
  std::string folder = fs::temp_directory_path() / ("unceff_own_capacitance_" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  CellView cell = ebufn();
  cell.ownCapacitance.clear();
  EXPECT_TRUE(readOwnCapacitance(folder, cell).empty());

  std::string file = folder + "/" + ownCapacitanceFile("Z");
  writeFileAtomic(file, "2.43e-15\n");
  EXPECT_EQ(readOwnCapacitance(folder, cell).at("Z"), 2.43e-15);
  for (const char *garbled : {"", "2.43 fF", "nan", "0", "-2.43e-15"}) {
    writeFileAtomic(file, std::string(garbled) + "\n");
    std::string reason = errorOf([&] { readOwnCapacitance(folder, cell); });
    EXPECT_NE(reason.find(file), std::string::npos) << "'" << garbled << "': " << reason;
  }
  fs::remove_all(folder);
}

TEST(DeckLoad, FloatingOutputNeedsOwnCapacitance) {
  CellFunction function = ebufnFunction();
  CellView cell = ebufn();
  EXPECT_EQ(errorOf([&] { requireOwnCapacitance(function, cell); }), "");
  cell.ownCapacitance.clear();
  std::string reason = errorOf([&] { requireOwnCapacitance(function, cell); });
  EXPECT_NE(reason.find("Z floats"), std::string::npos) << reason;

  // a driven output with an own capacitance would lose it from every load
  function.truth = {{0}, {1}, {0}, {1}};
  EXPECT_EQ(errorOf([&] { requireOwnCapacitance(function, cell); }), "");
  cell.ownCapacitance["Z"] = kOwn;
  EXPECT_NE(errorOf([&] { requireOwnCapacitance(function, cell); }).find("never floats"), std::string::npos);
}

// The one test here that opens an ngspice session, in a child process, because a process holds one session.
TEST(DeckLoad, SimulateRefusesBeforeAnyTransient) {
  const std::string deck = "* deck load refusal\n"
                           "va a 0 pwl(0 0 1 0)\n"
                           "vte_b te_b 0 pwl(0 0 1 0)\n"
                           "vvpwr vpwr 0 1.28\n"
                           "vvgnd vgnd 0 0\n"
                           "ra a z 1k\n"
                           "rte te_b 0 1k\n"
                           "rsupply vpwr vgnd 1meg\n"
                           "cl_z z 0 1f\n"
                           ".end\n";
  pid_t child = fork();
  ASSERT_GE(child, 0);
  if (child == 0) {
    int status = 1;
    try {
      BenchContext context = ebufnInputs().context;
      Session session({});
      ArcBench bench(session, context, deck);
      size_t before = session.log().size();
      double cl = deckLoad(context.cell, "Z", 0.5e-15);
      std::string reason = errorOf([&] { bench.simulate(zSeries(), 50e-12, 0.5e-15, cl, 1e-9); });
      bool refused = reason.find("CL -1.93 fF") != std::string::npos;
      bool quiet = session.log().size() == before;
      // the same bench with a positive load does run a transient, which the log shows
      bench.simulate(zSeries(), 50e-12, 5e-15, deckLoad(context.cell, "Z", 5e-15), 1e-9);
      bool ran = false;
      for (const std::string &line : session.log())
        ran = ran || line.find("Transient") != std::string::npos;
      status = !refused ? 2 : !quiet ? 3 : !ran ? 4 : 0;
    } catch (const std::exception &) {
      status = 5;
    }
    _exit(status);
  }
  int status = 0;
  ASSERT_EQ(waitpid(child, &status, 0), child);
  ASSERT_TRUE(WIFEXITED(status));
  // 2: not refused, 3: ngspice was sent something, 4: no transient for the good load, 5: the bench failed
  EXPECT_EQ(WEXITSTATUS(status), 0);
}

TEST(JobWork, TransientsTimesTransistors) {
  CellInputs inputs = ebufnInputs();
  inputs.netlist = ".subckt made A Z\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1\nX1 a b c d sky130_fd_pr__pfet_01v8 w=1\n"
                   "C0 a b 1f\n.ends\n";
  JobSpec small = ebufnJob({{50e-12, 5e-15}, {50e-12, 10e-15}});
  JobSpec large = ebufnJob({{50e-12, 5e-15}, {50e-12, 10e-15}, {100e-12, 5e-15}});
  // one series a point (A rising and falling into Z), two transistors
  EXPECT_DOUBLE_EQ(jobWork(inputs, small), 2 * 2 * 2.0);
  EXPECT_DOUBLE_EQ(jobWork(inputs, large), 3 * 2 * 2.0);
  EXPECT_GT(jobWork(inputs, large), jobWork(inputs, small));
}
