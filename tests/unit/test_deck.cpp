#include "common/error.h"
#include "spice/deck.h"

#include <filesystem>
#include <fstream>
#include <gtest/gtest.h>
#include <unistd.h>

using namespace unceff;

namespace {

std::string failureOf(const std::string &text, const std::map<std::string, std::string> &values) {
  try {
    fillTemplate(text, values, "spice/test.sp");
  } catch (const Error &error) {
    return error.what();
  }
  return "";
}

} // namespace

TEST(FillTemplate, ReplacesEveryPlaceholder) {
  std::string text = "* bench {cell}\nvvpwr vpwr 0 {vdd}\nvvpb vpb 0 {vdd}\nxdut {pins} {cell}\n.end\n";
  std::string filled = fillTemplate(text, {{"cell", "sky130_fd_sc_hd__inv_1"}, {"vdd", "1.28"}, {"pins", "a vgnd vnb vpb vpwr y"}},
                                    "spice/test.sp");
  EXPECT_EQ(filled, "* bench sky130_fd_sc_hd__inv_1\nvvpwr vpwr 0 1.28\nvvpb vpb 0 1.28\n"
                    "xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1\n.end\n");
}

TEST(FillTemplate, ShortestAndLongestNames) {
  EXPECT_EQ(fillTemplate("{a}{_}{load_2}{x9_y}", {{"a", "1"}, {"_", "2"}, {"load_2", "3"}, {"x9_y", "4"}}, "t"), "1234");
}

TEST(FillTemplate, ValueIsNotScannedAgain) {
  EXPECT_EQ(fillTemplate("r1 a b {r}", {{"r", "{inner}"}}, "t"), "r1 a b {inner}");
}

TEST(FillTemplate, MissingValueIsNamed) {
  std::string reason = failureOf("vvpwr vpwr 0 {vdd}\ncl y 0 {load}\n", {{"vdd", "1.28"}});
  EXPECT_NE(reason.find("spice/test.sp"), std::string::npos) << reason;
  EXPECT_NE(reason.find("no value for {load}"), std::string::npos) << reason;
  EXPECT_EQ(reason.find("{vdd}"), std::string::npos) << reason;
}

TEST(FillTemplate, UnusedValueIsNamed) {
  std::string reason = failureOf("vvpwr vpwr 0 {vdd}\n", {{"vdd", "1.28"}, {"temperature", "-40"}});
  EXPECT_NE(reason.find("no placeholder for the value of {temperature}"), std::string::npos) << reason;
  EXPECT_EQ(reason.find("{vdd}"), std::string::npos) << reason;
}

TEST(FillTemplate, MissingAndUnusedTogether) {
  std::string reason = failureOf("{cell} {vdd}", {{"cell", "inv"}, {"vdd_typo", "1.28"}});
  EXPECT_NE(reason.find("no value for {vdd}"), std::string::npos) << reason;
  EXPECT_NE(reason.find("{vdd_typo}"), std::string::npos) << reason;
}

TEST(FillTemplate, BracesThatAreNotPlaceholdersStay) {
  std::string text = "vvpwr vpwr 0 {vdd*0.5} {Vdd} {1st} {} {vdd-x} {vdd\n";
  EXPECT_EQ(fillTemplate(text, {}, "t"), text);
}

TEST(FillTemplate, ValueForNameThatCannotBePlaceholder) {
  std::string reason = failureOf("v1 a 0 {vdd*0.5}", {{"vdd*0.5", "0.64"}});
  EXPECT_NE(reason.find("no placeholder for the value of {vdd*0.5}"), std::string::npos) << reason;
}

TEST(DeckLines, KeepsBlankLinesAndComments) {
  std::vector<std::string> lines = deckLines("* title\r\n\n* note\nr1 a 0 1k\n.end\n");
  std::vector<std::string> expected = {"* title", "", "* note", "r1 a 0 1k", ".end"};
  EXPECT_EQ(lines, expected);
}

TEST(DeckLines, LastLineWithoutNewline) {
  std::vector<std::string> expected = {"* title", ".end"};
  EXPECT_EQ(deckLines("* title\n.end"), expected);
  std::vector<std::string> blankAtEnd = {"* title", ".end", ""};
  EXPECT_EQ(deckLines("* title\n.end\n\n"), blankAtEnd);
  EXPECT_TRUE(deckLines("").empty());
}

TEST(ReadTemplate, ReadsFromSpiceFolder) {
  std::filesystem::path root = std::filesystem::temp_directory_path() / ("unceff_deck_" + std::to_string(getpid()));
  std::filesystem::create_directories(root / "spice");
  std::ofstream(root / "spice" / "bench.sp") << "* bench {cell}\n.end\n";
  EXPECT_EQ(readTemplate(root.string(), "bench"), "* bench {cell}\n.end\n");
  try {
    readTemplate(root.string(), "absent");
    ADD_FAILURE() << "a missing template was read";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("spice/absent.sp"), std::string::npos) << error.what();
  }
  std::filesystem::remove_all(root);
}
