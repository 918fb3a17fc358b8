#include "check/study_results.h"
#include "common/error.h"
#include "common/text.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

// rows of E1.csv and E4.csv of a study run at ss_n40C_1v28
const std::string results = std::string(UNCEFF_SOURCE_DIR) + "/tests/cases/study/results/";
const std::string kCorner = "ss_n40C_1v28";
const std::string kBuffer = "sky130_fd_sc_hd__buf_8";
const std::vector<std::string> kDrivers = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"};
// the E1 row of one copy into one copy, rising input, 500 ps
const std::string kOneIntoOne = "E1,ss_n40C_1v28,c1,sky130_fd_sc_hd__inv_1,1,sky130_fd_sc_hd__inv_1,1,A,Y,-,rise,fall,"
                                "rise,ramp,500,5,5,1,,2.0933,1.44705,1.69551,";

std::string text(const std::string &name) { return readFile(results + name); }

// The text with one part replaced, which the test requires to be there.
std::string replaced(const std::string &text, const std::string &from, const std::string &to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return at == std::string::npos ? text : text.substr(0, at) + to + text.substr(at + from.size());
}

StudyTable table(const std::string &body) { return parseStudyTable(body, "E.csv"); }

} // namespace

// the files

TEST(StudyTable, ReadsByHeader) {
  StudyTable e1 = readStudyTable(results + "E1.csv");
  ASSERT_EQ(e1.rows.size(), 6u);
  EXPECT_EQ(e1.text(0, "chain"), "c5");
  EXPECT_DOUBLE_EQ(e1.number(1, "cin2_ff"), 1.69551);
  EXPECT_EQ(e1.where(1), results + "E1.csv:3");
}

TEST(StudyTable, MissingOrGarbledFilesFail) {
  std::string good = text("E1.csv");
  EXPECT_NE(errorOf([] { readStudyTable(results + "none.csv"); }).find("none.csv"), std::string::npos);
  EXPECT_NE(errorOf([] { table(""); }).find("E.csv: empty"), std::string::npos);
  EXPECT_NE(errorOf([&] { table(good.substr(0, good.size() - 1)); }).find("no newline"), std::string::npos);
  EXPECT_NE(errorOf([&] { table(replaced(good, ",1.44705,1.69551,", ",1.44705,")); }).find("E.csv:3: 27 fields"),
            std::string::npos);
  StudyTable noCin = table(replaced(good, ",cin2_ff,", ",cin_2_ff,"));
  EXPECT_NE(errorOf([&] { noCin.number(0, "cin2_ff"); }).find("E.csv: no column cin2_ff"), std::string::npos);
  StudyTable blank = table(replaced(good, ",1.44705,1.69551,", ",1.44705,,"));
  EXPECT_NE(errorOf([&] { blank.number(1, "cin2_ff"); }).find("E.csv:3, cin2_ff: empty number"), std::string::npos);
  StudyTable nan = table(replaced(good, ",1.44705,1.69551,", ",1.44705,nan,"));
  EXPECT_NE(errorOf([&] { nan.number(1, "cin2_ff"); }).find("'nan' is not a number"), std::string::npos);
}

// E1: Cin2 of five copies over one copy

TEST(StudyCopiesRatio, RatiosOfTheRun) {
  StudyTable e1 = readStudyTable(results + "E1.csv");
  CopiesRatio rise = copiesRatio(e1, kCorner, "rise");
  EXPECT_DOUBLE_EQ(rise.one, 1.69551);
  EXPECT_DOUBLE_EQ(rise.many, 8.39452);
  EXPECT_NEAR(rise.ratio(), 4.951, 1e-3);
  EXPECT_TRUE(rise.within());
  // the falling input of the same run lies above the range
  CopiesRatio fall = copiesRatio(e1, kCorner, "fall");
  EXPECT_NEAR(fall.ratio(), 5.608, 1e-3);
  EXPECT_FALSE(fall.within());
}

TEST(StudyCopiesRatio, JustPastEachEnd) {
  auto ratio = [](double many) {
    CopiesRatio made;
    made.one = 1;
    made.many = many;
    return made.within();
  };
  EXPECT_FALSE(ratio(4.49));
  EXPECT_TRUE(ratio(4.51));
  EXPECT_TRUE(ratio(5.49));
  EXPECT_FALSE(ratio(5.51));
  CopiesRatio none;
  EXPECT_FALSE(none.within());
}

TEST(StudyCopiesRatio, MissingRepeatedOrFailedRowsFail) {
  std::string good = text("E1.csv");
  EXPECT_NE(errorOf([&] { copiesRatio(table(good), "tt_025C_1v80", "rise"); }).find("0 rows of tt_025C_1v80 E1 rise"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { copiesRatio(table(replaced(good, kOneIntoOne, "E9" + kOneIntoOne.substr(2))), kCorner,
                                      "rise"); })
                .find("into 1 copies, expected 1"),
            std::string::npos);
  std::string line = good.substr(good.find(kOneIntoOne));
  line = line.substr(0, line.find('\n') + 1);
  EXPECT_NE(errorOf([&] { copiesRatio(table(good + line), kCorner, "rise"); }).find("2 rows"), std::string::npos);
  std::string failed = replaced(good, "ramp,500,5,5,1,,2.0933", "ramp,500,5,5,0,stage 2: no crossing,2.0933");
  EXPECT_NE(errorOf([&] { copiesRatio(table(failed), kCorner, "rise"); }).find("failed: stage 2: no crossing"),
            std::string::npos);
  std::string negative = replaced(good, ",1.44705,1.69551,", ",1.44705,-1.69551,");
  EXPECT_NE(errorOf([&] { copiesRatio(table(negative), kCorner, "rise"); }).find("is not positive"),
            std::string::npos);
  StudyTable e4 = readStudyTable(results + "E4.csv");
  EXPECT_NE(errorOf([&] { copiesRatio(e4, kCorner, "rise"); }).find("0 rows"), std::string::npos);
}

// E4: buf_8's Cp2 at its load nearest 36.5 fF

TEST(StudyCp2, NearestLoadInEitherOrder) {
  // buf_8's base loads at ss_n40C_1v28 straddle 36.5 fF, 19.32 fF below and 19.35 fF above
  EXPECT_DOUBLE_EQ(nearestLoad({17.1795, 55.85}, 36.5), 17.1795);
  EXPECT_DOUBLE_EQ(nearestLoad({55.85, 17.1795}, 36.5), 17.1795);
  EXPECT_DOUBLE_EQ(nearestLoad({17.1795, 55.8}, 36.5), 55.8);
  EXPECT_DOUBLE_EQ(nearestLoad({55.8, 17.1795}, 36.5), 55.8);
  EXPECT_DOUBLE_EQ(nearestLoad({30, 40}, 35), 40);
  EXPECT_DOUBLE_EQ(nearestLoad({40, 30}, 35), 40);
  EXPECT_NE(errorOf([] { nearestLoad({}, 36.5); }).find("no load"), std::string::npos);
}

TEST(StudyCp2, RowsOfEachEdgeAndDriverAtTheNearestLoad) {
  std::vector<Cp2Row> rows = cp2Rows(readStudyTable(results + "E4.csv"), kCorner, kBuffer, kDrivers);
  ASSERT_EQ(rows.size(), 4u);
  for (const Cp2Row &row : rows)
    EXPECT_DOUBLE_EQ(row.load, 17.1795);
  EXPECT_EQ(rows[0].edge, "rise");
  EXPECT_EQ(rows[0].driver, kDrivers[0]);
  EXPECT_EQ(rows[0].state, "-");
  EXPECT_DOUBLE_EQ(rows[0].cp2, 7.23572);
  EXPECT_DOUBLE_EQ(rows[0].slewMiddle, 499.206);
  EXPECT_EQ(rows[3].edge, "fall");
  EXPECT_EQ(rows[3].driver, kDrivers[1]);
}

TEST(StudyCp2, MissingDriverEdgeCellOrFailedRowFails) {
  std::string good = text("E4.csv");
  StudyTable e4 = table(good);
  EXPECT_NE(errorOf([&] { cp2Rows(e4, kCorner, kBuffer, {kDrivers[0], "sky130_fd_sc_hd__inv_4"}); })
                .find("with rise into stage 2 behind sky130_fd_sc_hd__inv_4"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { cp2Rows(e4, kCorner, "sky130_fd_sc_hd__inv_8", kDrivers); }).find("no E4 row"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { cp2Rows(e4, "tt_025C_1v80", kBuffer, kDrivers); }).find("no E4 row"), std::string::npos);

  // without its falling rows at 17.2 fF; a falling row at 55.85 fF does not stand in for them
  std::string rising;
  for (const std::string &line : split(good, '\n'))
    if (!line.empty() && !(line.find(",rise,fall,") != std::string::npos && line.find(",17.1795,") != std::string::npos))
      rising += line + "\n";
  EXPECT_NE(errorOf([&] { cp2Rows(table(rising), kCorner, kBuffer, kDrivers); }).find("with fall into stage 2"),
            std::string::npos);

  std::string failed = replaced(good, ",500,17.1795,17.1795,1,,", ",500,17.1795,17.1795,0,stage 2: no crossing,");
  EXPECT_NE(errorOf([&] { cp2Rows(table(failed), kCorner, kBuffer, kDrivers); }).find("failed: stage 2: no crossing"),
            std::string::npos);
  std::string blank = replaced(good, ",7.23572,", ",,");
  EXPECT_NE(errorOf([&] { cp2Rows(table(blank), kCorner, kBuffer, kDrivers); }).find("cp2_ff: empty number"),
            std::string::npos);
}

TEST(StudyCp2, WithinAFactorOfOneAndAHalfEitherWay) {
  EXPECT_TRUE(cp2Agrees(7.23572, 7.19564));
  EXPECT_TRUE(cp2Agrees(1.49, 1.0));
  EXPECT_FALSE(cp2Agrees(1.51, 1.0));
  EXPECT_TRUE(cp2Agrees(1.0, 1.49));
  EXPECT_FALSE(cp2Agrees(1.0, 1.51));
  // the whole-cell meter of finding 18 against the arc bench
  EXPECT_FALSE(cp2Agrees(3.43, 7.17));
  EXPECT_FALSE(cp2Agrees(-1.0, 7.17));
  EXPECT_FALSE(cp2Agrees(NAN, 7.17));
}
