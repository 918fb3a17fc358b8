#include "characterise/bench.h"
#include "common/error.h"
#include "common/text.h"
#include "corner_fixture.h"
#include "measure/edge.h"
#include "support.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <gtest/gtest.h>

using namespace unceff;

namespace {

// A made-up edge with a long tail: 20 to 80 % takes one unit, 80 % to the rail two more
EdgeShape tailShape() {
  EdgeShape shape;
  shape.source = "tail";
  shape.points = {{-0.9, 0},   {-0.8, 0.005}, {-0.5, 0.2},  {0, 0.5},  {0.5, 0.8},
                  {1.0, 0.95}, {1.6, 0.995},  {2.5, 1}};
  return shape;
}

InputEdge driver() {
  InputEdge edge;
  edge.kind = InputEdge::Kind::driver;
  edge.shape = tailShape();
  return edge;
}

// Time at which the PWL of a stretched edge reaches a share, read back the way a deck's crossing is measured
double crossing(const std::vector<EdgePoint> &points, double share) {
  for (size_t k = 1; k < points.size(); ++k)
    if (points[k - 1].share < share && points[k].share >= share)
      return points[k - 1].time +
             (points[k].time - points[k - 1].time) * (share - points[k - 1].share) /
                 (points[k].share - points[k - 1].share);
  return NAN;
}

std::string writeCase(const std::string &name, const std::string &text) {
  std::string path = testing::TempDir() + "/" + name;
  std::ofstream(path) << text;
  return path;
}

void expectRefused(const EdgeShape &shape, const std::string &says) {
  try {
    checkShape(shape, "case");
    FAIL() << "the shape was taken; expected: " << says;
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find(says), std::string::npos) << error.what();
  }
}

} // namespace

TEST(Edge, TailShapeIsTaken) { EXPECT_NO_THROW(checkShape(tailShape(), "tail")); }

TEST(Edge, StretchedSlewEqualsIndexSlewAtBothEnds) {
  Corner corner = plainCorner();
  for (double slew : {10e-12, 5e-9})
    for (bool rises : {true, false}) {
      auto points = edgeOf(driver(), corner, rises, slew);
      EXPECT_NEAR(crossing(points, 0.8) - crossing(points, 0.2), slew, 0.005 * slew);
      EXPECT_DOUBLE_EQ(points.front().time, 0);
      // 0.9 units before the rail at the start, 2.5 after the 50 % crossing at the end
      EXPECT_NEAR(points.back().time, 3.4 * slew, 1e-6 * slew);
    }
}

TEST(Edge, FallingInputUsesTheMirroredShares) {
  Corner corner = plainCorner();
  auto volts = edgeVolts(driver(), corner, false, 100e-12, 20e-12);
  ASSERT_EQ(volts.size(), tailShape().points.size());
  EXPECT_NEAR(volts.front().first, 20e-12, 1e-21);
  EXPECT_NEAR(volts.front().second, 1.28, 1e-12);
  EXPECT_NEAR(volts.back().second, 0, 1e-12);
  // share 0.2 is 80 % of the supply on a falling input, 0.4 units after the start
  EXPECT_NEAR(volts[2].first, 20e-12 + 40e-12, 1e-18);
  EXPECT_NEAR(volts[2].second, 0.8 * 1.28, 1e-12);
}

TEST(Edge, UnequalThresholdsFollowTheEdgeDirection) {
  Corner corner = plainCorner();
  corner.slewLowerRise = 0.1;
  corner.slewUpperRise = 0.9;
  corner.slewLowerFall = 0.3;
  corner.slewUpperFall = 0.7;
  // a falling input passes 70 % of the supply (share 0.3) first
  for (bool rises : {true, false}) {
    auto points = edgeOf(driver(), corner, rises, 100e-12);
    double lower = rises ? 0.1 : 0.3, upper = rises ? 0.9 : 0.7;
    EXPECT_NEAR(crossing(points, upper) - crossing(points, lower), 100e-12, 1e-18) << rises;
  }
}

TEST(Edge, RampIsTwoPoints) {
  InputEdge ramp;
  auto points = stretchEdge(ramp, 0.2, 0.8, 60e-12);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_NEAR(points.back().time, 100e-12, 1e-21);
  EXPECT_EQ(ramp.name(), "ramp");
  EXPECT_NE(driver().name(), "ramp");
}

TEST(Edge, RefusesBadShapes) {
  EdgeShape backwards = tailShape();
  backwards.points[4].time = -0.1;
  expectRefused(backwards, "times must increase");

  EdgeShape flat = tailShape();
  flat.points[5].share = 0.8;
  expectRefused(flat, "rise monotonically");

  EdgeShape above = tailShape();
  above.points.back().share = 1.01;
  expectRefused(above, "outside 0 to 1");

  EdgeShape below = tailShape();
  below.points.front().share = -0.01;
  expectRefused(below, "outside 0 to 1");

  EdgeShape noStart = tailShape();
  noStart.points.erase(noStart.points.begin() + 1);
  expectRefused(noStart, "share 0.005");

  EdgeShape noEnd = tailShape();
  noEnd.points.erase(noEnd.points.begin() + 6);
  expectRefused(noEnd, "share 0.995");

  EdgeShape noRail = tailShape();
  noRail.points.pop_back();
  expectRefused(noRail, "share 1 ");

  EdgeShape wide = tailShape();
  wide.points[4].time = 0.6;
  expectRefused(wide, "20 to 80 % time");

  EdgeShape shifted = tailShape();
  for (EdgePoint &point : shifted.points)
    point.time += 0.01;
  expectRefused(shifted, "50 % crossing");
}

TEST(Edge, FileRoundTrip) {
  std::string path = writeCase("edge_round_trip.toml", shapeText(tailShape(), {"made by a unit test", ""}));
  EdgeShape read = readShape(path);
  ASSERT_EQ(read.points.size(), tailShape().points.size());
  for (size_t k = 0; k < read.points.size(); ++k) {
    EXPECT_DOUBLE_EQ(read.points[k].time, tailShape().points[k].time);
    EXPECT_DOUBLE_EQ(read.points[k].share, tailShape().points[k].share);
  }
}

TEST(Edge, GarbledFilesFailNamingTheFile) {
  std::vector<std::pair<std::string, std::string>> cases = {
      {"edge_no_table.toml", "[other]\nwaveform = [[0, 0]]\n"},
      {"edge_not_pairs.toml", "[models]\nwaveform = [[0, 0, 1], [1, 1]]\n"},
      {"edge_text.toml", "[models]\nwaveform = [[0, \"low\"], [1, 1]]\n"},
      {"edge_cut.toml", "[models]\nwaveform = [[0, 0], [1,\n"},
      {"edge_missing_level.toml", "[models]\nwaveform = [[-0.9, 0], [0, 0.5], [2.5, 1]]\n"},
  };
  for (const auto &[name, text] : cases) {
    std::string path = writeCase(name, text);
    try {
      readShape(path);
      ADD_FAILURE() << name << " was read";
    } catch (const Error &error) {
      EXPECT_NE(std::string(error.what()).find(name), std::string::npos) << error.what();
    }
  }
  EXPECT_THROW(readShape(testing::TempDir() + "/edge_not_there.toml"), Error);
}

TEST(Edge, WaveformValueOfAnotherTypeFailsNamingTheEntry) {
  std::string path = writeCase("edge_share_text.toml", "[models]\nwaveform = [[0, 0], [1, \"low\"]]\n");
  std::string reason = test::errorOf([&] { readShape(path); });
  EXPECT_NE(reason.find(path + ": waveform entry 2 share must be a number, not the string \"low\""), std::string::npos)
      << reason;
  path = writeCase("edge_flag.toml", "[models]\nwaveform = [[false, 0], [1, 1]]\n");
  reason = test::errorOf([&] { readShape(path); });
  EXPECT_NE(reason.find(path + ": waveform entry 1 time must be a number, not the boolean false"), std::string::npos)
      << reason;
}
