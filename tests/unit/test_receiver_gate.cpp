#include "check/receivers.h"
#include "check_fixture.h"
#include "path/case.h"
#include "path/dcalc_cells.h"
#include "support.h"

#include <gtest/gtest.h>

using namespace unceff;

namespace {

PathCase threeStages() {
  PathCase path;
  path.name = "three";
  for (const char *cell : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__buf_8"}) {
    PathStage stage;
    stage.cell = cell;
    stage.input = "A";
    stage.output = std::string(cell).find("buf") != std::string::npos ? "X" : "Y";
    path.stages.push_back(stage);
  }
  return path;
}

GateRow row(size_t stage, double delay, double spiceDelay, double slew, double spiceSlew,
            ReceiverModel model = ReceiverModel::piecewise) {
  return {"ss_n40C_1v28", true, 50e-12, stage, model, delay, slew, spiceDelay, spiceSlew};
}

} // namespace

TEST(ReceiverGate, StageBoundIsFivePercentOrTwoPicoseconds) {
  // 5 % of 100 ps, just inside and just past, above and below
  EXPECT_TRUE(stageAgrees(105e-12 - 1e-16, 100e-12));
  EXPECT_FALSE(stageAgrees(105e-12 + 1e-16, 100e-12));
  EXPECT_TRUE(stageAgrees(95e-12 + 1e-16, 100e-12));
  EXPECT_FALSE(stageAgrees(95e-12 - 1e-16, 100e-12));
  // the 2 ps floor at 20 ps, where 5 % is 1 ps
  EXPECT_TRUE(stageAgrees(22e-12 - 1e-16, 20e-12));
  EXPECT_FALSE(stageAgrees(22e-12 + 1e-16, 20e-12));
  EXPECT_FALSE(stageAgrees(std::nan(""), 20e-12));
  EXPECT_FALSE(stageAgrees(20e-12, std::numeric_limits<double>::infinity()));
}

TEST(ReceiverGate, RowPassesOnlyWhenDelayAndSlewBothAgree) {
  EXPECT_TRUE(row(0, 100e-12, 100e-12, 200e-12, 200e-12).pass());
  EXPECT_FALSE(row(0, 110e-12, 100e-12, 200e-12, 200e-12).pass());
  EXPECT_FALSE(row(0, 100e-12, 100e-12, 220e-12, 200e-12).pass());
}

TEST(ReceiverGate, MissesGoToTheReceiverWithTheWorstErrorInEitherOrder) {
  PathCase path = threeStages();
  // stage 1 drives nand3_4's A: +8 % slew, then -12 % delay; model (a) misses are not gathered
  std::vector<GateRow> rows = {row(0, 100e-12, 100e-12, 216e-12, 200e-12), row(0, 88e-12, 100e-12, 200e-12, 200e-12),
                               row(0, 300e-12, 100e-12, 200e-12, 200e-12, ReceiverModel::liberty)};
  for (bool reversed : {false, true}) {
    std::vector<GateRow> ordered = rows;
    if (reversed)
      std::swap(ordered[0], ordered[1]);
    std::vector<std::string> failures;
    std::vector<ReceiverMiss> misses = receiverMisses(ordered, path, failures);
    ASSERT_EQ(misses.size(), 1u) << reversed;
    EXPECT_EQ(misses[0].key, "own:receivers:nand3_4/A/ss_n40C_1v28");
    EXPECT_NEAR(misses[0].worst, -0.12, 1e-12) << reversed;
    EXPECT_TRUE(failures.empty());
  }
}

TEST(ReceiverGate, MissOnTheLastStageIsAFailureNotAReceiver) {
  PathCase path = threeStages();
  std::vector<std::string> failures;
  std::vector<ReceiverMiss> misses = receiverMisses({row(2, 120e-12, 100e-12, 200e-12, 200e-12)}, path, failures);
  EXPECT_TRUE(misses.empty());
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("into the path load"), std::string::npos) << failures[0];
}

TEST(ReceiverGate, PendingRowsOfReceiversAreReadByKey) {
  std::map<std::string, std::string> rows = pendingReceivers(
      "# open items\nown:checks:ac-fa_1   a reason\nown:receivers:buf_8/A/ss_n40C_1v28  +8.0 % slew\n\n"
      "  own:receivers:nand3_4/A/tt_025C_1v80 -6 % delay\n");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows.at("own:receivers:buf_8/A/ss_n40C_1v28"), "+8.0 % slew");
  EXPECT_EQ(rows.at("own:receivers:nand3_4/A/tt_025C_1v80"), "-6 % delay");
  EXPECT_TRUE(pendingReceivers("").empty());
}

namespace {

class WrittenLibrary : public unceff::test::ScratchBuild {};

} // namespace

TEST_F(WrittenLibrary, CellsTheLibraryLeavesOutAreNotTimed) {
  std::string liberty = run.paths("ss_n40C_1v28").liberty("ss_n40C_1v28");
  std::filesystem::create_directories(std::filesystem::path(liberty).parent_path());
  writeFileAtomic(liberty, "library (x) {\n  cell (sky130_fd_sc_hd__inv_1) {\n  }\n  cell (sky130_fd_sc_hd__buf_8) {\n  }\n}\n");
  std::vector<std::string> kept = writtenCells(run, "ss_n40C_1v28",
                                               {"sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__ebufn_2",
                                                "sky130_fd_sc_hd__inv_1"});
  EXPECT_EQ(kept, (std::vector<std::string>{"sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1"}));
  // no library at the other corner is a clear failure
  std::string reason = unceff::test::errorOf([&] { writtenCells(run, "tt_025C_1v80", {"sky130_fd_sc_hd__inv_1"}); });
  EXPECT_NE(reason.find("unceff_tt_025C_1v80.lib"), std::string::npos) << reason;
}
