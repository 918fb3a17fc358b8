#include "characterise/shape.h"
#include "common/error.h"

#include <cmath>
#include <gtest/gtest.h>

using namespace unceff;

namespace {

// share rising linearly from 100 ps to 200 ps, then flat at 1: 20 to 80 % takes 60 ps
std::pair<std::vector<double>, std::vector<double>> linearEdge(double from = 100e-12, double span = 100e-12) {
  std::vector<double> time, share;
  for (int k = 0; k <= 4000; ++k) {
    double at = k * 0.1e-12;
    time.push_back(at);
    share.push_back(std::clamp((at - from) / span, 0.0, 1.0));
  }
  return {time, share};
}

} // namespace

TEST(Shape, LinearEdgeByHand) {
  auto [time, share] = linearEdge();
  EdgeShape shape = shapeOf(time, share);
  EXPECT_NO_THROW(checkShape(shape, "linear"));
  // a ramp reaches 0 % at -0.5 / 0.6 units and 100 % at +0.5 / 0.6
  EXPECT_NEAR(shape.points.front().time, -0.5 / 0.6, 1e-6);
  EXPECT_NEAR(shape.points.back().time, 0.5 / 0.6, 1e-6);
  EXPECT_NEAR(timeAtShare(shape, 0.9), 0.4 / 0.6, 1e-6);
  EXPECT_EQ(shape.points.size(), shapeLevels().size() + 2);
}

TEST(Shape, BumpBeforeTheEdgeIsPassed) {
  // a Miller bump that dips below 0 and back before the edge: the last upward crossing counts
  auto [time, share] = linearEdge();
  for (size_t k = 0; k < time.size(); ++k)
    if (time[k] > 20e-12 && time[k] < 60e-12)
      share[k] = time[k] < 40e-12 ? 0.03 : -0.02;
  EdgeShape shape = shapeOf(time, share);
  EXPECT_NEAR(timeAtShare(shape, 0.005), (-0.5 + 0.005) / 0.6, 1e-6);
}

TEST(Shape, EdgeThatNeverSettlesIsRefused) {
  auto [time, share] = linearEdge();
  for (double &value : share)
    value = std::min(value, 0.99);
  try {
    shapeOf(time, share);
    FAIL() << "an edge ending at 99 % was taken";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("99.5 %"), std::string::npos) << error.what();
  }
  EXPECT_THROW(shapeOf({}, {}), Error);
  EXPECT_THROW(shapeOf({0, 1e-12}, {0}), Error);
}

TEST(Shape, SpreadPicksTheLargestDifferenceInBothOrders) {
  auto [time, share] = linearEdge();
  EdgeShape reference = shapeOf(time, share);
  EdgeShape other = reference;
  // move 99.5 % by 0.05 units and 0.5 % by 0.08 units
  for (EdgePoint &point : other.points) {
    if (point.share == 0.995)
      point.time += 0.05;
    if (point.share == 0.005)
      point.time -= 0.08;
  }
  for (const auto &[first, second] : {std::make_pair(reference, other), std::make_pair(other, reference)}) {
    ShapeSpread spread = shapeSpread(first, second);
    EXPECT_NEAR(spread.units, 0.08, 1e-9);
    EXPECT_EQ(spread.share, 0.005);
  }
  EXPECT_LT(0.08, kShapeSpreadLimit);
  EdgeShape past = reference;
  for (EdgePoint &point : past.points)
    if (point.share == 0.99)
      point.time += kShapeSpreadLimit * 1.01;
  EXPECT_GT(shapeSpread(reference, past).units, kShapeSpreadLimit);
}
