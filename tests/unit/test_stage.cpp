#include "characterise/stage.h"
#include "common/error.h"
#include "common/text.h"

#include <filesystem>
#include <map>
#include <set>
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
  std::filesystem::remove(scratch("one.spice"));
  MeteredNetlist metered =
      meterOutputStage(cases + "one_stage.spice", "inverter", {"Y"}, "VPWR", "VGND", scratch("one.spice"));
  EXPECT_FALSE(metered.split);
  EXPECT_TRUE(metered.addedPorts.empty());
  EXPECT_FALSE(std::filesystem::exists(scratch("one.spice")));
}

namespace {
// The transistors of the copy by the supply nets on their drain or source.
std::map<std::string, std::set<std::string>> transistorsBySupply(const std::string &path) {
  std::map<std::string, std::set<std::string>> found;
  for (const std::string &line : split(readFile(path), '\n')) {
    std::vector<std::string> words = splitWords(line);
    if (words.size() < 6 || words[0][0] != 'X')
      continue;
    for (size_t terminal : {size_t(1), size_t(3)})
      if (startsWith(words[terminal], "VPWR") || startsWith(words[terminal], "VGND"))
        found[words[terminal]].insert(words[0]);
  }
  return found;
}
} // namespace

TEST(Stage, EachOutputStageOnItsOwnPair) {
  MeteredNetlist metered =
      meterOutputStage(cases + "two_outputs.spice", "pair", {"Y", "Z"}, "VPWR", "VGND", scratch("pair.spice"));
  ASSERT_TRUE(metered.split);
  std::string text = readFile(metered.path);
  std::string header = ".subckt pair__metered A VGND VNB VPB VPWR Y Z VPWR_Y VGND_Y VPWR_Z VGND_Z"
                       " VPWR_QUIET VGND_QUIET";
  EXPECT_NE(text.find(header + "\n"), std::string::npos) << text;
  ASSERT_EQ(metered.outputSupplies.size(), 2u);
  EXPECT_EQ(metered.outputSupplies.at("Y").power, "VPWR_Y");
  EXPECT_EQ(metered.outputSupplies.at("Z").ground, "VGND_Z");
  EXPECT_EQ(metered.quietSupplies, (std::vector<std::string>{"VPWR_QUIET", "VGND_QUIET"}));
  ASSERT_EQ(metered.addedPorts.size(), 6u);
  EXPECT_EQ(metered.addedPorts[1].name, "VGND_Y");
  EXPECT_EQ(metered.addedPorts[1].use, "ground");

  // Y's stack reaches VGND through X3, which joins Y's pair; X2 touches no rail and keeps its line
  std::map<std::string, std::set<std::string>> bySupply = transistorsBySupply(metered.path);
  EXPECT_EQ(bySupply["VPWR_Y"], (std::set<std::string>{"X4"}));
  EXPECT_EQ(bySupply["VGND_Y"], (std::set<std::string>{"X3"}));
  EXPECT_EQ(bySupply["VPWR_Z"], (std::set<std::string>{"X6"}));
  EXPECT_EQ(bySupply["VGND_Z"], (std::set<std::string>{"X5"}));
  EXPECT_EQ(bySupply["VPWR_QUIET"], (std::set<std::string>{"X1"}));
  EXPECT_EQ(bySupply["VGND_QUIET"], (std::set<std::string>{"X0"}));
  EXPECT_EQ(bySupply.count("VPWR"), 0u);
  EXPECT_EQ(bySupply.count("VGND"), 0u);
  EXPECT_NE(text.find("X2 Y n1 stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"), std::string::npos) << text;

  // rail capacitance of a stage goes with it; the rest keeps its nets
  EXPECT_NE(text.find("C0 Y VPWR_Y 0.2f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C1 VGND_Z Z 0.1f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C2 n1 VPWR 0.1f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C3 stack VGND_Y 0.05f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C4 Y Z 0.03f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C5 A VGND 0.02f\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C6 Y VPB 0.01f\n"), std::string::npos) << text;
}

TEST(Stage, OutputsInTheOtherOrderKeepTheirOwnStages) {
  MeteredNetlist metered =
      meterOutputStage(cases + "two_outputs.spice", "pair", {"Z", "Y"}, "VPWR", "VGND", scratch("pair_zy.spice"));
  std::string text = readFile(metered.path);
  std::string header = ".subckt pair__metered A VGND VNB VPB VPWR Y Z VPWR_Z VGND_Z VPWR_Y VGND_Y"
                       " VPWR_QUIET VGND_QUIET";
  EXPECT_NE(text.find(header + "\n"), std::string::npos) << text;
  std::map<std::string, std::set<std::string>> bySupply = transistorsBySupply(metered.path);
  EXPECT_EQ(bySupply["VPWR_Y"], (std::set<std::string>{"X4"}));
  EXPECT_EQ(bySupply["VGND_Z"], (std::set<std::string>{"X5"}));
}

TEST(Stage, TwoOutputsWithoutInnerStageGetPairsAndNoQuietSupply) {
  MeteredNetlist metered =
      meterOutputStage(cases + "two_stage.spice", "buffer", {"X", "n1"}, "VPWR", "VGND", scratch("two_pairs.spice"));
  ASSERT_TRUE(metered.split);
  EXPECT_TRUE(metered.quietSupplies.empty());
  std::string text = readFile(metered.path);
  EXPECT_NE(text.find(".subckt buffer__metered A VGND VNB VPB VPWR X VPWR_X VGND_X VPWR_n1 VGND_n1\n"),
            std::string::npos)
      << text;
  std::map<std::string, std::set<std::string>> bySupply = transistorsBySupply(metered.path);
  EXPECT_EQ(bySupply["VGND_X"], (std::set<std::string>{"X2", "X4"}));
  EXPECT_EQ(bySupply["VPWR_X"], (std::set<std::string>{"X3"}));
  EXPECT_EQ(bySupply["VGND_n1"], (std::set<std::string>{"X0"}));
  EXPECT_EQ(bySupply["VPWR_n1"], (std::set<std::string>{"X1"}));
}

TEST(Stage, SharedTransistorFailsNamingTheCell) {
  std::string message;
  try {
    meterOutputStage(cases + "shared_stage.spice", "joined", {"Y", "Z"}, "VPWR", "VGND", scratch("joined.spice"));
  } catch (const Error &error) {
    message = error.what();
  }
  EXPECT_NE(message.find("joined: transistor X0 lies in the output stages of both Y and Z"), std::string::npos)
      << message;
}

TEST(Stage, AddedSupplyNameAlreadyTakenFails) {
  std::string message;
  try {
    meterOutputStage(cases + "taken_name.spice", "taken", {"Y", "Z"}, "VPWR", "VGND", scratch("taken.spice"));
  } catch (const Error &error) {
    message = error.what();
  }
  EXPECT_NE(message.find("taken already has a net VGND_Z"), std::string::npos) << message;
}

TEST(Stage, MissingCellFails) {
  EXPECT_THROW(meterOutputStage(cases + "two_stage.spice", "other", {"X"}, "VPWR", "VGND", scratch("x.spice")), Error);
  EXPECT_THROW(meterOutputStage(cases + "absent.spice", "buffer", {"X"}, "VPWR", "VGND", scratch("x.spice")), Error);
}
