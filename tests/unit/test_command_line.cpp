#include "common/text.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>
#include <unistd.h>

using namespace unceff;
namespace fs = std::filesystem;

namespace {

const std::string source = UNCEFF_SOURCE_DIR;

struct Outcome {
  int status = -1;
  std::string output; // stdout and stderr
};

// A scratch folder of the test's own, removed at the end
struct Scratch {
  fs::path path;
  Scratch() {
    path = fs::temp_directory_path() / ("unceff_command_" + std::to_string(getpid()) + "_" +
                                        ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::remove_all(path);
    fs::create_directories(path);
    path = fs::canonical(path);
  }
  ~Scratch() { fs::remove_all(path); }
  std::string operator/(const std::string &name) const { return (path / name).string(); }
};

// Runs the binary that ctest names in UNCEFF_BINARY, in folder.
Outcome runUnceff(const std::string &folder, const std::string &arguments) {
  const char *binary = std::getenv("UNCEFF_BINARY");
  if (!binary || !*binary)
    return {-1, "UNCEFF_BINARY is not set; run the test under ctest"};
  std::string log = (fs::temp_directory_path() / ("unceff_command_" + std::to_string(getpid()) + ".log")).string();
  std::string command = "cd " + shellQuoted(folder) + " && " + shellQuoted(binary) + " " + arguments + " > " +
                        shellQuoted(log) + " 2>&1 < /dev/null";
  int raw = std::system(command.c_str());
  Outcome outcome{WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, readFile(log)};
  fs::remove(log);
  return outcome;
}

bool holds(const Outcome &outcome, const std::string &part) { return outcome.output.find(part) != std::string::npos; }

} // namespace

// help

TEST(CommandLine, CheckHelpNamesTheChecksThatRunNgspice) {
  Outcome help = runUnceff(source, "check --help");
  EXPECT_EQ(help.status, 0) << help.output;
  EXPECT_TRUE(holds(help, "These run ngspice: ac, ac-fa_1, cin-edges, dcalc, disable, edge, hookup, path-case, "
                          "receiver-integ, receivers, stage-case, study-batch, study-copies, study-fixed-load, "
                          "study-tristate."))
      << help.output;
  EXPECT_TRUE(holds(help, "These read the build only, no simulator: corners, cp-load, study-cin-ratio, study-cp2, unseen")) << help.output;
  EXPECT_FALSE(holds(help, "on the build, no simulator")) << help.output;
}

// unceff edge measures one cell at one corner

TEST(CommandLine, EdgeRefusesCornerCellAndEdge) {
  Scratch scratch;
  for (std::string option : {"--corner tt_025C_1v80", "--cell nand2_1", "--edge driver", "--grids grids", "--jobs 2"}) {
    Outcome edge = runUnceff(scratch.path.string(), "edge " + option);
    EXPECT_EQ(edge.status, 1) << option << ": " << edge.output;
    std::string name = option.substr(0, option.find(' '));
    EXPECT_TRUE(holds(edge, "unceff: edge takes no " + name + ": the edge is always measured on the kit's inv_1 at "
                            "ss_n40C_1v28, driven by a ramp"))
        << option << ": " << edge.output;
    EXPECT_FALSE(fs::exists(scratch / "build")) << option;
  }
}

// the project root

TEST(CommandLine, RootWithoutProjectFoldersFailsNamingIt) {
  Scratch scratch;
  fs::create_directories(scratch / "tcl");
  Outcome run = runUnceff(source, "measure --root " + shellQuoted(scratch.path.string()));
  EXPECT_EQ(run.status, 1) << run.output;
  EXPECT_TRUE(holds(run, "unceff: the project root " + scratch.path.string() + " has no spice/ and config/"))
      << run.output;
  EXPECT_FALSE(fs::exists(scratch / "build"));
}

TEST(CommandLine, WithoutRootTheCurrentFolderIsTheRoot) {
  Scratch scratch;
  Outcome run = runUnceff(scratch.path.string(), "measure --config " + shellQuoted(source + "/config/unceff.toml") +
                                                 " --build " + shellQuoted(scratch / "build"));
  EXPECT_EQ(run.status, 1) << run.output;
  EXPECT_TRUE(holds(run, "unceff: the project root " + scratch.path.string() + " has no spice/, tcl/ and config/"))
      << run.output;
  EXPECT_FALSE(fs::exists(scratch / "build"));
}

// A copy of the configuration in another checkout, whose shape file is missing: the run takes config/edge.toml
// and the decks of the root, and fails only on the empty build.
TEST(CommandLine, ConfigurationElsewhereTakesTheRootsFiles) {
  Scratch scratch;
  std::string other = scratch / "other/config/unceff.toml";
  writeFileAtomic(other, readFile(source + "/config/unceff.toml"));
  std::string options = " --config " + shellQuoted(other) + " --corner ss_n40C_1v28";

  Outcome fromRoot = runUnceff(source, "check cp-load" + options + " --build " + shellQuoted(scratch / "build"));
  Outcome named = runUnceff(scratch.path.string(), "check cp-load --root " + shellQuoted(source) + options + " --build build");
  for (const Outcome &run : {fromRoot, named}) {
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_FALSE(holds(run, "other/config")) << run.output;
    EXPECT_TRUE(holds(run, "cp-load: cannot check sky130_fd_sc_hd__inv_1 at ss_n40C_1v28")) << run.output;
    // an explicit relative build folder is taken from the current folder
    EXPECT_TRUE(holds(run, scratch / "build")) << run.output;
  }
}
