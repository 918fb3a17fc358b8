#pragma once

#include <string>
#include <vector>

namespace unceff {

// A two-axis table on index_1 (input slew) and index_2 (load), looked up by bilinear interpolation as OpenSTA
// does: inside the grid between the four surrounding entries, and outside it by extending the edge intervals.
struct Table2 {
  std::vector<double> index1, index2;
  std::vector<double> values; // row-major: values[i1 * index2.size() + i2]

  double &at(size_t i1, size_t i2) { return values[i1 * index2.size() + i2]; }
  double at(size_t i1, size_t i2) const { return values[i1 * index2.size() + i2]; }
  double lookup(double x1, double x2) const;
  // Slope along index_2 at (x1, x2), from the interval that holds x2.
  double slope2(double x1, double x2) const;
  void check(const std::string &what) const; // sizes agree, indices strictly rising, values finite
};

// A one-axis table on index_1 (input slew).
struct Table1 {
  std::vector<double> index1, values;
  void check(const std::string &what) const; // sizes agree, index strictly rising, values finite
};

// 1-D linear interpolation with the same edge rule.
double interpolate1(const std::vector<double> &index, const std::vector<double> &values, double x);

// Geometric axis of count points from low to high, both included.
std::vector<double> geometricAxis(double low, double high, int count);

} // namespace unceff
