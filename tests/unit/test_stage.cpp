#include "characterise/stage.h"
#include "common/error.h"
#include "common/text.h"

#include <filesystem>
#include <gtest/gtest.h>

using namespace unceff;

namespace {
const std::string cases = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/stage/";
std::string scratch(const std::string &name) { return std::filesystem::temp_directory_path() / ("unceff_stage_" + name); }
} // namespace

TEST(Stage, InnerStageMovesToQuietSupplies) {
  MeteredNetlist metered =
      meterOutputStage(cases + "two_stage.spice", "buffer", {"X"}, "VPWR", "VGND", scratch("two.spice"));
  ASSERT_TRUE(metered.split);
  EXPECT_EQ(metered.subckt, "buffer__metered");
  std::string text = readFile(metered.path);
  EXPECT_NE(text.find(".subckt buffer__metered A VGND VNB VPB VPWR X VPWR_QUIET VGND_QUIET"), std::string::npos);
  EXPECT_NE(text.find("X0 n1 A VGND_QUIET VNB"), std::string::npos);
  EXPECT_NE(text.find("X1 VPWR_QUIET A n1 VPB"), std::string::npos);
  // the output stage keeps the metered supplies, through the stack too; capacitors stay where they were
  EXPECT_NE(text.find("X2 X n1 VGND VNB"), std::string::npos);
  EXPECT_NE(text.find("X3 X n1 VPWR VPB"), std::string::npos);
  EXPECT_NE(text.find("X4 stack n1 VGND VNB"), std::string::npos);
  EXPECT_NE(text.find("C0 n1 VPWR 0.1f"), std::string::npos);
}

TEST(Stage, SingleStageCellIsLeftAlone) {
  MeteredNetlist metered =
      meterOutputStage(cases + "two_stage.spice", "buffer", {"X", "n1"}, "VPWR", "VGND", scratch("one.spice"));
  EXPECT_FALSE(metered.split);
  EXPECT_FALSE(std::filesystem::exists(scratch("one.spice")));
}

TEST(Stage, MissingCellFails) {
  EXPECT_THROW(meterOutputStage(cases + "two_stage.spice", "other", {"X"}, "VPWR", "VGND", scratch("x.spice")), Error);
  EXPECT_THROW(meterOutputStage(cases + "absent.spice", "buffer", {"X"}, "VPWR", "VGND", scratch("x.spice")), Error);
}
