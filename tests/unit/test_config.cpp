#include "common/config.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <filesystem>
#include <gtest/gtest.h>
#include <regex>
#include <unistd.h>

using namespace unceff;

namespace {
const std::string configPath = std::string(UNCEFF_SOURCE_DIR) + "/config/unceff.toml";
}

TEST(Config, ReadsTheKitEntry) {
  Config config = loadConfig(configPath);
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
  std::string reason = test::errorOf([&] { loadConfig(path); });
  std::filesystem::remove(path);
  EXPECT_NE(reason.find("grid.slew_max_ps is not a setting"), std::string::npos) << reason;
}

TEST(Config, UnknownKitFailsNamingIt) {
  try {
    loadConfig(configPath, "nokit");
    FAIL() << "nokit was accepted";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("kit 'nokit' has no entry"), std::string::npos) << error.what();
  }
}

TEST(Config, ProcessWithoutSectionFails) {
  Config config = loadConfig(configPath);
  EXPECT_THROW(config.kit.section("xx_025C_1v80"), Error);
}

TEST(Config, MissingFileFails) { EXPECT_THROW(loadConfig(configPath + ".missing"), Error); }

TEST(Config, UnseenSettingsAreReadAndHeldInRange) {
  Config config = loadConfig(configPath);
  EXPECT_EQ(config.unseen.points, 10);
  EXPECT_DOUBLE_EQ(config.unseen.clearance, 0.1);

  std::string path = std::filesystem::temp_directory_path() / ("unceff_config_" + std::to_string(getpid()) + ".toml");
  std::string text = readFile(configPath);
  auto reason = [&](const std::string &from, const std::string &to) {
    writeFileAtomic(path, std::regex_replace(text, std::regex(from), to));
    std::string found = test::errorOf([&] { loadConfig(path); });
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
    return loadConfig(path);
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
