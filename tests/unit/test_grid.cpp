#include "characterise/grid.h"
#include "common/error.h"
#include "common/text.h"
#include "grid_fixture.h"

#include <cmath>
#include <gtest/gtest.h>

using namespace unceff;
using namespace unceff::test;

TEST(Grid, RefinementAddsMidpoints) {
  CellGrid grid = sampleGrid();
  int added = refineGrid(grid, {{"Y", 1, 2, 3.0}}, 13);
  EXPECT_EQ(added, 2);
  EXPECT_EQ(grid.slews.size(), 4u);
  EXPECT_NEAR(grid.slews[2], 550e-12, 1e-20);
  EXPECT_NEAR(grid.loadsOf("Y")[3], 6e-15, 1e-24);
}

TEST(Grid, RefinementStopsAtTheCount) {
  CellGrid grid = sampleGrid();
  // room for one more slew and one more load: the worst miss is served first, in either order of the list
  std::vector<CentreMiss> misses = {{"Y", 0, 0, 1.5}, {"Y", 1, 2, 4.0}};
  CellGrid other = grid;
  EXPECT_EQ(refineGrid(grid, misses, 4), 1);
  EXPECT_EQ(grid.slews.size(), 4u);
  EXPECT_NEAR(grid.slews[2], 550e-12, 1e-20);
  EXPECT_EQ(grid.loadsOf("Y").size(), 4u);
  std::swap(misses[0], misses[1]);
  EXPECT_EQ(refineGrid(other, misses, 4), 1);
  EXPECT_NEAR(other.slews[2], 550e-12, 1e-20);
  // a full axis takes no more points
  EXPECT_EQ(refineGrid(grid, {{"Y", 0, 0, 9}}, 4), 0);
}

TEST(Grid, MissOutsideTheIndexFails) {
  CellGrid grid = sampleGrid();
  EXPECT_THROW(refineGrid(grid, {{"Y", 2, 0, 2}}, 13), Error);
  EXPECT_THROW(refineGrid(grid, {{"Y", 0, 3, 2}}, 13), Error);
  EXPECT_THROW(refineGrid(grid, {{"Z", 0, 0, 2}}, 13), Error);
}

TEST(Grid, MidpointErrorFromCurvature) {
  std::vector<double> axis = {0, 1, 3, 4};
  std::vector<double> line = {1, 2, 4, 5};
  EXPECT_NEAR(midpointError(axis, line, 1), 0, 1e-12);
  // y = x^2: second derivative 2, so h^2 / 4 in an interval of width h
  std::vector<double> square = {0, 1, 9, 16};
  EXPECT_NEAR(midpointError(axis, square, 1), 1.0, 1e-12);
  EXPECT_NEAR(midpointError(axis, square, 0), 0.25, 1e-12);
  EXPECT_THROW(midpointError(axis, square, 3), Error);
  EXPECT_TRUE(std::isinf(midpointError({0, 1}, {0, 1}, 0)));
}

TEST(Grid, RefinementSplitsOnlyTheAskedAxis) {
  CellGrid grid = sampleGrid();
  CentreMiss miss{"Y", 1, 2, 3.0};
  miss.splitSlew = false;
  EXPECT_EQ(refineGrid(grid, {miss}, 13), 1);
  EXPECT_EQ(grid.slews.size(), 3u);
  EXPECT_EQ(grid.loadsOf("Y").size(), 5u);
}

TEST(Grid, CentreBoundIsHalfOfEachGate) {
  // delay and transition: 2.5 % or 1 ps, whichever is larger
  EXPECT_NEAR(centreBound(CentreFigure::delay, 200e-12, 0), 5e-12, 1e-24);
  EXPECT_NEAR(centreBound(CentreFigure::transition, 20e-12, 0), 1e-12, 1e-24);
  EXPECT_NEAR(centreBound(CentreFigure::delay, -200e-12, 0), 5e-12, 1e-24);
  // Cin: 2.5 %
  EXPECT_NEAR(centreBound(CentreFigure::cin, 2e-15, 0), 0.05e-15, 1e-27);
  // Cp: half the larger of 5 % and the floor, in either order
  EXPECT_NEAR(centreBound(CentreFigure::cp, 8e-15, 0.1e-15), 0.2e-15, 1e-27);
  EXPECT_NEAR(centreBound(CentreFigure::cp, 8e-15, 1.2e-15), 0.6e-15, 1e-27);
  EXPECT_NEAR(centreBound(CentreFigure::cp, 0.5e-15, 0.0322e-15), 0.0161e-15, 1e-27);
}

TEST(Grid, CentreJustPastItsCpBoundMisses) {
  double cp = 0.5e-15, floor = 0.04e-15;
  double cpBound = centreBound(CentreFigure::cp, cp, floor);
  EXPECT_NEAR(cpBound, 0.02e-15, 1e-30);
  EXPECT_GT(0.0201e-15 / cpBound, 1.0);
  EXPECT_LT(0.0199e-15 / cpBound, 1.0);
}
