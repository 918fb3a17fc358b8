#include "characterise/bench.h"
#include "characterise/jobs.h"
#include "common/text.h"
#include "corner_fixture.h"

#include <filesystem>
#include <gtest/gtest.h>

using namespace unceff;

namespace {

// An input rising from 10 ps to 110 ps with 1 uA into the pin, and an output falling from 60 ps to 260 ps
// while the supplies give 2 uA more to ground than they draw.
Waveforms straightEdges() {
  Waveforms waves;
  for (int k = 0; k <= 400; ++k) {
    double time = k * 1e-12;
    double in = std::clamp((time - 10e-12) / 100e-12, 0.0, 1.0);
    double out = 1 - std::clamp((time - 60e-12) / 200e-12, 0.0, 1.0);
    waves.time.push_back(time);
    waves.input.push_back(1.28 * in);
    waves.output.push_back(1.28 * out);
    waves.inputCurrent.push_back(in > 0 && in < 1 ? 1e-6 : 0);
    waves.supplyCurrent.push_back(out > 0 && out < 1 ? -2e-6 : 0);
  }
  return waves;
}

} // namespace

TEST(Bench, RampLengthFromSlewThresholds) {
  Corner corner = plainCorner();
  InputEdge ramp;
  EXPECT_NEAR(edgeLength(ramp, corner, true, 100e-12), 100e-12 / 0.6, 1e-21);
  corner.slewDerate = 0.5;
  EXPECT_NEAR(edgeLength(ramp, corner, false, 100e-12), 50e-12 / 0.6, 1e-21);
}

TEST(Bench, CrossingsAndChargesByHand) {
  PointRecord point;
  std::string problem = measureWaveforms(straightEdges(), plainCorner(), true, false, point);
  ASSERT_EQ(problem, "");
  EXPECT_NEAR(point.inputAtDelay, 60e-12, 1e-15);
  EXPECT_NEAR(point.inputAt10, 20e-12, 1e-15);
  EXPECT_NEAR(point.inputAt90, 100e-12, 1e-15);
  EXPECT_NEAR(point.outputAtDelay, 160e-12, 1e-15);
  // falling output: 80 % of the supply is passed first
  EXPECT_NEAR(point.outputAtUpper, 100e-12, 1e-15);
  EXPECT_NEAR(point.outputAtLower, 220e-12, 1e-15);
  EXPECT_NEAR(point.outputAt10, 80e-12, 1e-15);
  EXPECT_NEAR(point.outputAt90, 240e-12, 1e-15);
  // 1 uA for 80 ps, and -2 uA for 160 ps
  EXPECT_NEAR(point.inputCharge, 80e-18, 1e-21);
  EXPECT_NEAR(point.supplyCharge, -320e-18, 1e-21);
}

// The input current grows in step with time from 10 ps (1 uA at 60 ps), so the trapezoids are exact and the
// charge up to a crossing at t is (t - 10 ps)^2 / 100 ps in uA ps.
Waveforms growingInputCurrent(bool inputRises) {
  Waveforms waves = straightEdges();
  for (size_t k = 0; k < waves.time.size(); ++k) {
    waves.inputCurrent[k] = std::max(0.0, (waves.time[k] - 10e-12) / 50e-12) * 1e-6;
    if (!inputRises)
      waves.input[k] = 1.28 - waves.input[k];
  }
  return waves;
}

TEST(Bench, InputChargeSplitsAtTheDelayThreshold) {
  PointRecord point;
  ASSERT_EQ(measureWaveforms(growingInputCurrent(true), plainCorner(), true, false, point), "");
  EXPECT_DOUBLE_EQ(point.inputDelayShare, 0.5);
  // 10 % at 20 ps, 50 % at 60 ps, 90 % at 100 ps
  EXPECT_NEAR(point.inputChargeToDelay, 24e-18, 1e-24);
  EXPECT_NEAR(point.inputChargeFromDelay, 56e-18, 1e-24);
  EXPECT_NEAR(point.inputCharge, 80e-18, 1e-24);
}

TEST(Bench, FallingInputSplitsAtItsOwnThreshold) {
  // a falling input passes 30 % of the supply 70 % of the way along its swing, at 80 ps
  Corner corner = plainCorner();
  corner.inputThresholdFall = 0.3;
  PointRecord point;
  ASSERT_EQ(measureWaveforms(growingInputCurrent(false), corner, false, false, point), "");
  EXPECT_NEAR(point.inputDelayShare, 0.7, 1e-15);
  EXPECT_NEAR(point.inputAtDelay, 80e-12, 1e-18);
  EXPECT_NEAR(point.inputChargeToDelay, 48e-18, 1e-24);
  EXPECT_NEAR(point.inputChargeFromDelay, 32e-18, 1e-24);
}

TEST(Bench, UnsettledOutputIsRefused) {
  Waveforms waves = straightEdges();
  waves.time.resize(200);
  waves.input.resize(200);
  waves.output.resize(200);
  waves.inputCurrent.resize(200);
  waves.supplyCurrent.resize(200);
  PointRecord point;
  EXPECT_NE(measureWaveforms(waves, plainCorner(), true, false, point).find("output ends at"), std::string::npos);
}

TEST(Bench, WrongEdgeIsRefused) {
  PointRecord point;
  // told the output rises: it ends at the low rail, so it never settles high
  EXPECT_NE(measureWaveforms(straightEdges(), plainCorner(), true, true, point), "");
}

TEST(Jobs, CutPointsFileIsNotComplete) {
  std::string folder = std::filesystem::temp_directory_path() / "unceff_job_cut";
  std::filesystem::create_directories(folder);
  writeFileAtomic(folder + "/done.json", "{\"hash\": \"abc\", \"bench_edge\": \"ramp\"}\n");
  PointRecord point;
  point.cell = "cell";
  point.input = "A";
  point.output = "Y";
  point.state = "-";
  point.inputEdge = "rise";
  point.outputEdge = "fall";
  point.benchEdge = "ramp";
  point.ok = true;
  std::string row = toCsvRow(point);
  writeFileAtomic(folder + "/points.csv", pointsHeader() + "\n" + row + "\n");
  EXPECT_TRUE(jobComplete(folder, "abc", "ramp"));
  EXPECT_FALSE(jobComplete(folder, "abd", "ramp"));
  writeFileAtomic(folder + "/points.csv", pointsHeader() + "\n" + row.substr(0, row.size() / 2));
  EXPECT_FALSE(jobComplete(folder, "abc", "ramp"));
  std::filesystem::remove(folder + "/done.json");
  writeFileAtomic(folder + "/points.csv", pointsHeader() + "\n" + row + "\n");
  EXPECT_FALSE(jobComplete(folder, "abc", "ramp"));
}
