#include "common/config.h"
#include "common/error.h"

#include <gtest/gtest.h>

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
  EXPECT_NEAR(config.grid.slewMax, 5e-9, 1e-18);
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
