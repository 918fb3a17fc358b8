#include "common/error.h"
#include "measure/table.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <utility>
#include <vector>

using namespace unceff;
using namespace unceff::test;

namespace {

// Bilinear interpolation is exact on a + b x + c y + d x y, so every lookup can be checked against it.
struct Bilinear {
  double a, b, c, d;
  double operator()(double x, double y) const { return a + b * x + c * y + d * x * y; }
  double slopeY(double x) const { return c + d * x; }
};

Table2 bilinearTable(const std::vector<double> &index1, const std::vector<double> &index2, const Bilinear &f) {
  Table2 table;
  table.index1 = index1;
  table.index2 = index2;
  table.values.resize(index1.size() * index2.size());
  for (size_t i = 0; i < index1.size(); ++i)
    for (size_t j = 0; j < index2.size(); ++j)
      table.at(i, j) = f(index1[i], index2[j]);
  return table;
}

void expectRelative(double got, double want, const std::string &where) {
  EXPECT_LE(std::fabs(got - want), 1e-9 * std::fabs(want)) << where << ": got " << got << ", want " << want;
}

const Bilinear kSmall{10.0, -0.7, 2.3, 0.45};
const std::vector<double> kIndex1{1, 2, 4, 7};
const std::vector<double> kIndex2{0.5, 1.5, 3, 6, 10};

} // namespace

TEST(MeasureTable, CornersDiffer) {
  Table2 table = bilinearTable(kIndex1, kIndex2, kSmall);
  table.check("bilinear");
  EXPECT_NE(table.at(0, 0), table.at(0, 4));
  EXPECT_NE(table.at(3, 0), table.at(3, 4));
  EXPECT_NE(table.at(0, 0), table.at(3, 0));
  EXPECT_NE(table.at(0, 4), table.at(3, 4));
}

TEST(MeasureTable, LookupOnGrid) {
  Table2 table = bilinearTable(kIndex1, kIndex2, kSmall);
  for (size_t i = 0; i < kIndex1.size(); ++i)
    for (size_t j = 0; j < kIndex2.size(); ++j)
      expectRelative(table.lookup(kIndex1[i], kIndex2[j]), table.at(i, j), "grid point");
}

TEST(MeasureTable, LookupOffGridBothAxes) {
  Table2 table = bilinearTable(kIndex1, kIndex2, kSmall);
  std::vector<std::pair<double, double>> inside = {{1.3, 0.9}, {3.1, 2.2}, {2.5, 4.4}, {1.01, 9.9}};
  for (auto [x, y] : inside)
    expectRelative(table.lookup(x, y), kSmall(x, y), "inside at " + std::to_string(x) + ", " + std::to_string(y));
}

TEST(MeasureTable, LookupLastInterval) {
  Table2 table = bilinearTable(kIndex1, kIndex2, kSmall);
  expectRelative(table.lookup(5.5, 8.0), kSmall(5.5, 8.0), "last interval of both");
  expectRelative(table.lookup(6.9, 1.0), kSmall(6.9, 1.0), "last interval of index_1");
  expectRelative(table.lookup(1.5, 9.5), kSmall(1.5, 9.5), "last interval of index_2");
}

TEST(MeasureTable, LookupOutsideGrid) {
  Table2 table = bilinearTable(kIndex1, kIndex2, kSmall);
  std::vector<std::pair<double, double>> outside = {{0.2, 0.1}, {9.0, 15.0}, {0.5, 12.0}, {8.5, 0.2}, {3.0, 20.0}, {12.0, 2.0}};
  for (auto [x, y] : outside)
    expectRelative(table.lookup(x, y), kSmall(x, y), "outside at " + std::to_string(x) + ", " + std::to_string(y));
}

TEST(MeasureTable, GeometricSevenBySeven) {
  std::vector<double> slews = geometricAxis(10e-12, 5e-9, 7);
  std::vector<double> loads = geometricAxis(0.5e-15, 40e-15, 7);
  ASSERT_EQ(slews.size(), 7u);
  ASSERT_EQ(loads.size(), 7u);

  // seconds of delay from seconds of slew and farads of load
  Bilinear delay{20e-12, 0.6, 4e3, 2.5e11};
  Table2 table = bilinearTable(slews, loads, delay);
  table.check("7x7 delay");

  std::vector<std::pair<double, double>> probes = {
      {17e-12, 0.9e-15}, {130e-12, 3.3e-15},  {800e-12, 12e-15}, {4e-9, 37e-15},
      {4.9e-9, 1.1e-15}, {12e-12, 39.9e-15}, {2e-12, 0.2e-15}, {8e-9, 60e-15},
      {1e-9, 80e-15},    {20e-9, 5e-15}};
  for (auto [x, y] : probes)
    expectRelative(table.lookup(x, y), delay(x, y), "7x7 at " + std::to_string(x) + ", " + std::to_string(y));
}

TEST(MeasureTable, GeometricAxisEnds) {
  std::vector<double> axis = geometricAxis(10e-12, 5e-9, 7);
  EXPECT_EQ(axis.front(), 10e-12);
  EXPECT_EQ(axis.back(), 5e-9);
  double ratio = axis[1] / axis[0];
  for (size_t i = 1; i < axis.size(); ++i)
    EXPECT_NEAR(axis[i] / axis[i - 1], ratio, 1e-12 * ratio);

  std::vector<double> two = geometricAxis(0.5e-15, 40e-15, 2);
  EXPECT_EQ(two, (std::vector<double>{0.5e-15, 40e-15}));
}

TEST(MeasureTable, GeometricAxisRefusesBadArguments) {
  EXPECT_THROW(geometricAxis(1, 2, 1), Error);
  EXPECT_THROW(geometricAxis(0, 2, 7), Error);
  EXPECT_THROW(geometricAxis(-1, 2, 7), Error);
  EXPECT_THROW(geometricAxis(2, 2, 7), Error);
  EXPECT_THROW(geometricAxis(3, 2, 7), Error);
  EXPECT_THROW(geometricAxis(1, NAN, 7), Error);
}

TEST(MeasureTable, Slope2) {
  Table2 table = bilinearTable(kIndex1, kIndex2, kSmall);
  std::vector<std::pair<double, double>> probes = {{1.3, 0.9}, {3.1, 2.2}, {5.5, 8.0}, {7.0, 10.0},
                                                    {2.0, 3.0}, {0.2, 0.1}, {9.0, 15.0}};
  for (auto [x, y] : probes)
    expectRelative(table.slope2(x, y), kSmall.slopeY(x), "slope at " + std::to_string(x) + ", " + std::to_string(y));
}

TEST(MeasureTable, Slope2UsesTheIntervalHoldingTheLoad) {
  // values bend at index_2 = 2, so each side has its own slope
  Table2 table;
  table.index1 = {1, 3};
  table.index2 = {1, 2, 4};
  table.values = {10, 12, 20, 30, 34, 50};
  EXPECT_DOUBLE_EQ(table.slope2(1, 1.5), 2);
  EXPECT_DOUBLE_EQ(table.slope2(1, 3), 4);
  EXPECT_DOUBLE_EQ(table.slope2(3, 1.5), 4);
  EXPECT_DOUBLE_EQ(table.slope2(3, 3), 8);
  EXPECT_DOUBLE_EQ(table.slope2(2, 1.5), 3);
  // an index point takes the interval above it, and the last one the interval below
  EXPECT_DOUBLE_EQ(table.slope2(1, 2), 4);
  EXPECT_DOUBLE_EQ(table.slope2(1, 4), 4);
  EXPECT_DOUBLE_EQ(table.slope2(1, 1), 2);
}

TEST(MeasureTable, OnePointAxisIsConstant) {
  Table2 row;
  row.index1 = {2};
  row.index2 = {1, 3};
  row.values = {5, 9};
  EXPECT_DOUBLE_EQ(row.lookup(2, 2), 7);
  EXPECT_DOUBLE_EQ(row.lookup(100, 2), 7);
  EXPECT_DOUBLE_EQ(row.lookup(-5, 5), 13);
  EXPECT_DOUBLE_EQ(row.slope2(40, 2), 2);

  Table2 column;
  column.index1 = {1, 5};
  column.index2 = {3};
  column.values = {4, 12};
  EXPECT_DOUBLE_EQ(column.lookup(2, 3), 6);
  EXPECT_DOUBLE_EQ(column.lookup(2, -70), 6);
  EXPECT_DOUBLE_EQ(column.slope2(2, 3), 0);

  Table2 single;
  single.index1 = {1};
  single.index2 = {1};
  single.values = {8};
  EXPECT_DOUBLE_EQ(single.lookup(-3, 30), 8);
}

TEST(MeasureTable, Interpolate1) {
  std::vector<double> index{1, 2, 4}, values{10, 14, 10};
  EXPECT_DOUBLE_EQ(interpolate1(index, values, 1.5), 12);
  EXPECT_DOUBLE_EQ(interpolate1(index, values, 3), 12);
  EXPECT_DOUBLE_EQ(interpolate1(index, values, 0), 6);
  EXPECT_DOUBLE_EQ(interpolate1(index, values, 6), 6);
  EXPECT_DOUBLE_EQ(interpolate1({3}, {7}, 100), 7);
  EXPECT_THROW(interpolate1({}, {}, 1), Error);
  EXPECT_THROW(interpolate1({1, 2}, {1}, 1), Error);
}

TEST(MeasureTable, CheckNamesTheTable) {
  Table2 good = bilinearTable(kIndex1, kIndex2, kSmall);
  EXPECT_NO_THROW(good.check("good"));

  Table2 falling = good;
  falling.index1[2] = falling.index1[1];
  EXPECT_NE(errorOf([&] { falling.check("flat slews"); }).find("flat slews"), std::string::npos);

  Table2 backwards = good;
  std::swap(backwards.index2[0], backwards.index2[1]);
  EXPECT_NE(errorOf([&] { backwards.check("backwards loads"); }).find("backwards loads"), std::string::npos);

  Table2 infinite = good;
  infinite.index2.back() = INFINITY;
  EXPECT_NE(errorOf([&] { infinite.check("infinite load"); }).find("infinite load"), std::string::npos);

  Table2 missing = good;
  missing.at(1, 2) = NAN;
  EXPECT_NE(errorOf([&] { missing.check("nan value"); }).find("nan value"), std::string::npos);

  Table2 truncated = good;
  truncated.values.pop_back();
  EXPECT_NE(errorOf([&] { truncated.check("short values"); }).find("short values"), std::string::npos);

  Table2 empty;
  EXPECT_NE(errorOf([&] { empty.check("empty table"); }).find("empty table"), std::string::npos);
}

TEST(MeasureTable, LookupRefusesMalformedTable) {
  Table2 table = bilinearTable(kIndex1, kIndex2, kSmall);
  table.values.pop_back();
  EXPECT_THROW(table.lookup(1, 1), Error);
  EXPECT_THROW(table.slope2(1, 1), Error);
  EXPECT_THROW(Table2().lookup(1, 1), Error);
}
