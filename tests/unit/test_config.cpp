#include "common/config.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <filesystem>
#include <gtest/gtest.h>
#include <regex>
#include <tuple>
#include <unistd.h>

using namespace unceff;

namespace fs = std::filesystem;

namespace {
const std::string root = UNCEFF_SOURCE_DIR;
const std::string configPath = root + "/config/unceff.toml";

Config load(const std::string &path, const std::string &kit = "") { return loadConfig(path, root, kit); }

// The committed configuration with one text replaced, in a file of the test's own
struct Edited {
  std::string path = fs::temp_directory_path() / ("unceff_config_edited_" + std::to_string(getpid()) + ".toml");
  ~Edited() { fs::remove(path); }
  // the reason the edited file is refused, or empty
  std::string reason(const std::string &from, const std::string &to) const {
    std::string text = readFile(configPath);
    EXPECT_TRUE(std::regex_search(text, std::regex(from))) << from;
    writeFileAtomic(path, std::regex_replace(text, std::regex(from), to));
    return test::errorOf([&] { load(path); });
  }
  Config config(const std::string &from, const std::string &to) const {
    reason(from, to);
    return load(path);
  }
};
}

TEST(Config, ReadsTheKitEntry) {
  Config config = load(configPath);
  EXPECT_EQ(config.kit.name, "sky130");
  EXPECT_EQ(config.kit.library, "sky130_fd_sc_hd");
  EXPECT_EQ(config.kit.section("ss_n40C_1v28"), "ss");
  EXPECT_EQ(config.kit.section("tt_025C_1v80"), "tt");
  EXPECT_EQ(config.kit.cellName("a22oi_1"), "sky130_fd_sc_hd__a22oi_1");
  EXPECT_EQ(config.grid.maxPoints, 13);
  EXPECT_NEAR(config.grid.slewMin, 10e-12, 1e-24);
}

TEST(Config, UnknownGridSettingFailsNamingIt) {
  std::string path = std::filesystem::temp_directory_path() / ("unceff_config_" + std::to_string(getpid()) + ".toml");
  std::string text = readFile(configPath);
  writeFileAtomic(path, std::regex_replace(text, std::regex("slew_min_ps = 10\n"), "slew_min_ps = 10\nslew_max_ps = 5000\n"));
  std::string reason = test::errorOf([&] { load(path); });
  std::filesystem::remove(path);
  EXPECT_NE(reason.find("grid.slew_max_ps is not a setting"), std::string::npos) << reason;
}

TEST(Config, UnknownKitFailsNamingIt) {
  try {
    load(configPath, "nokit");
    FAIL() << "nokit was accepted";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("kit 'nokit' has no entry"), std::string::npos) << error.what();
  }
}

TEST(Config, ProcessWithoutSectionFails) {
  Config config = load(configPath);
  EXPECT_THROW(config.kit.section("xx_025C_1v80"), Error);
}

TEST(Config, MissingFileFails) { EXPECT_THROW(load(configPath + ".missing"), Error); }

TEST(Config, UnseenSettingsAreReadAndHeldInRange) {
  Config config = load(configPath);
  EXPECT_EQ(config.unseen.points, 10);
  EXPECT_DOUBLE_EQ(config.unseen.clearance, 0.1);

  std::string path = std::filesystem::temp_directory_path() / ("unceff_config_" + std::to_string(getpid()) + ".toml");
  std::string text = readFile(configPath);
  auto reason = [&](const std::string &from, const std::string &to) {
    writeFileAtomic(path, std::regex_replace(text, std::regex(from), to));
    std::string found = test::errorOf([&] { load(path); });
    std::filesystem::remove(path);
    return found;
  };
  EXPECT_NE(reason("clearance = 0.1\n", "clearance = 0.25\n").find("unseen.clearance"), std::string::npos);
  EXPECT_NE(reason("clearance = 0.1\n", "clearance = 0\n").find("unseen.clearance"), std::string::npos);
  EXPECT_EQ(reason("clearance = 0.1\n", "clearance = 0.249\n"), "");
  EXPECT_NE(reason("points = 10\n", "points = 0\n").find("unseen.points"), std::string::npos);
  EXPECT_NE(reason("points = 10\n", "points = 10\nseed = 3\n").find("unseen.seed is not a setting"), std::string::npos);
}

TEST(Config, LeaveOutNamesConfiguredCellsWithReasons) {
  std::string path = std::filesystem::temp_directory_path() / ("unceff_config_" + std::to_string(getpid()) + ".toml");
  std::string text = std::regex_replace(readFile(configPath), std::regex("\\[leave_out\\][^\\[]*"), "");
  auto load = [&](const std::string &table) {
    writeFileAtomic(path, text + "\n[leave_out]\n" + table);
    return loadConfig(path, root);
  };

  Config config = load("nand2_1 = \"held back for a test\"\n");
  ASSERT_EQ(config.leaveOut.size(), 1u);
  EXPECT_EQ(config.leaveOut.at("sky130_fd_sc_hd__nand2_1"), "held back for a test");

  std::string reason = test::errorOf([&] { load("xor2_1 = \"not configured\"\n"); });
  EXPECT_NE(reason.find("leave_out.xor2_1: not a configured cell"), std::string::npos) << reason;
  reason = test::errorOf([&] { load("nand2_1 = \" \"\n"); });
  EXPECT_NE(reason.find("leave_out.nand2_1: the reason must be a text"), std::string::npos) << reason;
  reason = test::errorOf([&] { load("nand2_1 = 3\n"); });
  EXPECT_NE(reason.find("leave_out.nand2_1: the reason must be a text"), std::string::npos) << reason;
  std::filesystem::remove(path);
}

// numbers are read strictly

TEST(ConfigNumbers, CountOfAnotherTypeFailsNamingFileAndKey) {
  Edited file;
  const std::vector<std::tuple<std::string, std::string, std::string>> refused = {
      {"steps = 2000\n", "steps = \"500\"\n", "engine.steps must be an integer count, not the string \"500\""},
      {"slews = 7\n", "slews = 7.9\n", "grid.slews must be an integer count, not the float 7.9"},
      {"slews = 7\n", "slews = 7.0\n", "grid.slews must be an integer count, not the float 7.0"},
      {"loads = 7\n", "loads = [7]\n", "grid.loads must be an integer count, not an array"},
      {"max_points = 13\n", "max_points = true\n", "grid.max_points must be an integer count, not the boolean true"},
      {"bisection_steps = 12\n", "bisection_steps = 12.5\n", "grid.bisection_steps must be an integer count"},
      {"window_doublings = 5\n", "window_doublings = \"5\"\n", "engine.window_doublings must be an integer count"},
      {"points = 10\n", "points = 2.5\n", "unseen.points must be an integer count, not the float 2.5"},
      {"seed = 20261219\n", "seed = \"20261219\"\n", "seed must be an integer count, not the string"},
      {"slew_min_ps = 10\n", "slew_min_ps = \"10\"\n", "grid.slew_min_ps must be a number, not the string \"10\""},
      {"load_min_ff = 0.5\n", "load_min_ff = nan\n", "grid.load_min_ff must be a finite number"},
      {"clearance = 0.1\n", "clearance = \"0.1\"\n", "unseen.clearance must be a number, not the string"},
      {"ss = \"ss\"", "ss = 5", "kits.sky130.sections.ss must be a model section name, not the integer 5"},
  };
  for (const auto &[from, to, expected] : refused) {
    std::string reason = file.reason(from, to);
    EXPECT_NE(reason.find(file.path), std::string::npos) << to << ": " << reason;
    EXPECT_NE(reason.find(expected), std::string::npos) << to << ": " << reason;
  }
}

TEST(ConfigNumbers, CountsJustPastEachLimitFail) {
  Edited file;
  const std::vector<std::tuple<std::string, std::string, std::string>> refused = {
      {"slews = 7\n", "slews = 1\n", "grid.slews must be a count of at least 2, not 1"},
      {"loads = 7\n", "loads = 1\n", "grid.loads must be a count of at least 2, not 1"},
      {"max_points = 13\n", "max_points = 1\n", "grid.max_points must be a count of at least 2, not 1"},
      {"bisection_steps = 12\n", "bisection_steps = 0\n", "grid.bisection_steps must be a count of at least 1, not 0"},
      {"steps = 2000\n", "steps = 0\n", "engine.steps must be a count of at least 1, not 0"},
      {"steps = 2000\n", "steps = 2147483648\n", "engine.steps must be a count of at most 2147483647"},
      {"window_doublings = 5\n", "window_doublings = -1\n", "engine.window_doublings must be a count of at least 0"},
      {"points = 10\n", "points = 0\n", "unseen.points must be a count of at least 1, not 0"},
      {"seed = 20261219\n", "seed = -1\n", "seed must be a count of at least 0, not -1"},
      {"slew_min_ps = 10\n", "slew_min_ps = 0\n", "grid.slew_min_ps must be above 0, not the integer 0"},
      {"load_min_ff = 0.5\n", "load_min_ff = -0.5\n", "grid.load_min_ff must be above 0, not the float -0.5"},
  };
  for (const auto &[from, to, expected] : refused) {
    std::string reason = file.reason(from, to);
    EXPECT_NE(reason.find(file.path), std::string::npos) << to << ": " << reason;
    EXPECT_NE(reason.find(expected), std::string::npos) << to << ": " << reason;
  }
}

TEST(ConfigNumbers, CountsAtEachLimitAndRealsOfEitherTypeRead) {
  Edited file;
  EXPECT_EQ(file.config("slews = 7\n", "slews = 2\n").grid.slews, 2);
  EXPECT_EQ(file.config("loads = 7\n", "loads = 2\n").grid.loads, 2);
  EXPECT_EQ(file.config("bisection_steps = 12\n", "bisection_steps = 1\n").grid.bisectionSteps, 1);
  EXPECT_EQ(file.config("steps = 2000\n", "steps = 2147483647\n").engine.steps, 2147483647);
  EXPECT_EQ(file.config("steps = 2000\n", "steps = 500\n").engine.steps, 500);
  EXPECT_EQ(file.config("window_doublings = 5\n", "window_doublings = 0\n").engine.windowDoublings, 0);
  EXPECT_EQ(file.config("points = 10\n", "points = 1\n").unseen.points, 1);
  EXPECT_EQ(file.config("seed = 20261219\n", "seed = 0\n").seed, 0u);
  EXPECT_DOUBLE_EQ(file.config("slew_min_ps = 10\n", "slew_min_ps = 12.5\n").grid.slewMin, 12.5e-12);
  EXPECT_DOUBLE_EQ(file.config("load_min_ff = 0.5\n", "load_min_ff = 1\n").grid.loadMin, 1e-15);
  EXPECT_DOUBLE_EQ(file.config("clearance = 0.1\n", "clearance = 0.2\n").unseen.clearance, 0.2);
}

TEST(ConfigNumbers, SettingsTableOfAnotherTypeOrNameFails) {
  Edited file;
  std::string text = std::regex_replace(readFile(configPath), std::regex("\\[engine\\][^\\[]*"), "");
  writeFileAtomic(file.path, std::regex_replace(text, std::regex("kit = \"sky130\"\n"), "kit = \"sky130\"\nengine = 3\n"));
  std::string reason = test::errorOf([&] { load(file.path); });
  EXPECT_NE(reason.find(file.path + ": engine must be a table, not the integer 3"), std::string::npos) << reason;
  reason = file.reason("\\[engine\\]\n", "[engines]\n");
  EXPECT_NE(reason.find(file.path + ": engines is not a setting"), std::string::npos) << reason;
}

// the project root is the one given, never the configuration's folder

TEST(ConfigRoot, CopyInAnotherFolderUsesTheGivenRoot) {
  fs::path other = fs::temp_directory_path() / ("unceff_other_checkout_" + std::to_string(getpid()));
  fs::remove_all(other);
  writeFileAtomic((other / "config/unceff.toml").string(), readFile(configPath));
  writeFileAtomic((other / "config/edge.toml").string(), "[models]\nwaveform = []\n");
  Config config = load((other / "config/unceff.toml").string());
  fs::remove_all(other);
  EXPECT_EQ(config.root, root);
  EXPECT_EQ(config.edge.shape, root + "/config/edge.toml");
}

TEST(ConfigRoot, FolderWithoutProjectFoldersFailsNamingWhatItLacks) {
  fs::path scratch = fs::temp_directory_path() / ("unceff_root_" + std::to_string(getpid()));
  fs::remove_all(scratch);
  fs::create_directories(scratch / "tcl");
  std::string reason = test::errorOf([&] { projectRoot(scratch.string()); });
  EXPECT_NE(reason.find("the project root " + scratch.string() + " has no spice/ and config/"), std::string::npos)
      << reason;
  fs::create_directories(scratch / "spice");
  reason = test::errorOf([&] { projectRoot(scratch.string()); });
  EXPECT_NE(reason.find(scratch.string() + " has no config/ "), std::string::npos) << reason;
  fs::create_directories(scratch / "config");
  EXPECT_EQ(projectRoot(scratch.string() + "/"), scratch.string());
  reason = test::errorOf([&] { projectRoot((scratch / "absent").string()); });
  EXPECT_NE(reason.find((scratch / "absent").string() + " has no spice/, tcl/ and config/"), std::string::npos)
      << reason;
  fs::remove_all(scratch);
  EXPECT_EQ(projectRoot(root), root);
}

TEST(ConfigRoot, WithoutARootTheCurrentFolderIsTried) {
  fs::path scratch = fs::temp_directory_path() / ("unceff_cwd_" + std::to_string(getpid()));
  fs::create_directories(scratch);
  fs::path was = fs::current_path();
  std::string tried = fs::canonical(scratch).string();
  fs::current_path(scratch);
  std::string reason = test::errorOf([&] { projectRoot(""); });
  fs::current_path(root);
  std::string found = projectRoot("");
  fs::current_path(was);
  fs::remove_all(scratch);
  EXPECT_NE(reason.find("the project root " + tried + " has no spice/, tcl/ and config/"), std::string::npos) << reason;
  EXPECT_EQ(found, root);
}
