#include "measure/table.h"
#include "common/error.h"
#include "common/text.h"

#include <cmath>

namespace unceff {

namespace {

// Lower index of the interval used for x. Below the axis this is the first interval and above it the last, so
// that values outside are extended from the edge interval, as OpenSTA's findValueIndex does.
size_t intervalOf(const std::vector<double> &axis, double x) {
  size_t size = axis.size();
  if (size <= 1 || x <= axis[0])
    return 0;
  if (x >= axis[size - 1])
    return size - 2;
  size_t lower = 0, upper = size - 1;
  while (upper - lower > 1) {
    size_t middle = (lower + upper) / 2;
    if (x >= axis[middle])
      lower = middle;
    else
      upper = middle;
  }
  return lower;
}

double fraction(const std::vector<double> &axis, size_t lower, double x) {
  return (x - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

void requireShape(const Table2 &table, const char *operation) {
  if (table.index1.empty() || table.index2.empty() || table.values.size() != table.index1.size() * table.index2.size())
    throw Error(std::string(operation) + " on a table of " + std::to_string(table.index1.size()) + " x " +
                std::to_string(table.index2.size()) + " indices and " + std::to_string(table.values.size()) +
                " values");
}

void checkAxis(const std::vector<double> &axis, const std::string &what, const char *name) {
  if (axis.empty())
    throw Error(what + ": " + name + " is empty");
  for (size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]))
      throw Error(what + ": " + name + " entry " + std::to_string(i) + " is not finite");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw Error(what + ": " + name + " does not rise at entry " + std::to_string(i) + " (" +
                  formatNumber(axis[i - 1], 10) + " then " + formatNumber(axis[i], 10) + ")");
  }
}

} // namespace

double Table2::lookup(double x1, double x2) const {
  requireShape(*this, "lookup");
  size_t size1 = index1.size(), size2 = index2.size();

  if (size1 == 1 && size2 == 1)
    return at(0, 0);

  if (size1 == 1) {
    size_t i2 = intervalOf(index2, x2);
    double dx2 = fraction(index2, i2, x2);
    return (1 - dx2) * at(0, i2) + dx2 * at(0, i2 + 1);
  }

  if (size2 == 1) {
    size_t i1 = intervalOf(index1, x1);
    double dx1 = fraction(index1, i1, x1);
    return (1 - dx1) * at(i1, 0) + dx1 * at(i1 + 1, 0);
  }

  size_t i1 = intervalOf(index1, x1), i2 = intervalOf(index2, x2);
  double dx1 = fraction(index1, i1, x1), dx2 = fraction(index2, i2, x2);
  return (1 - dx1) * (1 - dx2) * at(i1, i2) + dx1 * (1 - dx2) * at(i1 + 1, i2) + dx1 * dx2 * at(i1 + 1, i2 + 1) +
         (1 - dx1) * dx2 * at(i1, i2 + 1);
}

double Table2::slope2(double x1, double x2) const {
  requireShape(*this, "slope2");
  size_t size1 = index1.size(), size2 = index2.size();
  if (size2 == 1)
    return 0;

  size_t i2 = intervalOf(index2, x2);
  double width = index2[i2 + 1] - index2[i2];
  auto rowSlope = [&](size_t i1) { return (at(i1, i2 + 1) - at(i1, i2)) / width; };
  if (size1 == 1)
    return rowSlope(0);

  size_t i1 = intervalOf(index1, x1);
  double dx1 = fraction(index1, i1, x1);
  return (1 - dx1) * rowSlope(i1) + dx1 * rowSlope(i1 + 1);
}

void Table2::check(const std::string &what) const {
  checkAxis(index1, what, "index_1");
  checkAxis(index2, what, "index_2");
  if (values.size() != index1.size() * index2.size())
    throw Error(what + ": " + std::to_string(values.size()) + " values for " + std::to_string(index1.size()) +
                " x " + std::to_string(index2.size()) + " indices");
  for (size_t i1 = 0; i1 < index1.size(); ++i1)
    for (size_t i2 = 0; i2 < index2.size(); ++i2)
      if (!std::isfinite(at(i1, i2)))
        throw Error(what + ": value at index_1 " + formatNumber(index1[i1], 10) + ", index_2 " +
                    formatNumber(index2[i2], 10) + " is not finite");
}

void Table1::check(const std::string &what) const {
  checkAxis(index1, what, "index_1");
  if (values.size() != index1.size())
    throw Error(what + ": " + std::to_string(values.size()) + " values for " + std::to_string(index1.size()) +
                " indices");
  for (size_t i1 = 0; i1 < index1.size(); ++i1)
    if (!std::isfinite(values[i1]))
      throw Error(what + ": value at index_1 " + formatNumber(index1[i1], 10) + " is not finite");
}

double interpolate1(const std::vector<double> &index, const std::vector<double> &values, double x) {
  if (index.empty() || values.size() != index.size())
    throw Error("interpolate1 on " + std::to_string(index.size()) + " index points and " +
                std::to_string(values.size()) + " values");
  if (index.size() == 1)
    return values[0];
  size_t lower = intervalOf(index, x);
  double dx = fraction(index, lower, x);
  return (1 - dx) * values[lower] + dx * values[lower + 1];
}

std::vector<double> geometricAxis(double low, double high, int count) {
  if (count < 2)
    throw Error("geometric axis needs at least 2 points, not " + std::to_string(count));
  if (!std::isfinite(low) || !std::isfinite(high) || !(low > 0) || !(high > low))
    throw Error("geometric axis from " + formatNumber(low, 10) + " to " + formatNumber(high, 10) +
                " needs 0 < low < high");

  std::vector<double> axis(static_cast<size_t>(count));
  double ratio = high / low;
  for (int i = 0; i < count; ++i)
    axis[static_cast<size_t>(i)] = low * std::pow(ratio, static_cast<double>(i) / (count - 1));
  axis.front() = low;
  axis.back() = high;

  // A ratio close to 1 with many points can round two neighbours onto one value.
  for (size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1]))
      throw Error("geometric axis from " + formatNumber(low, 10) + " to " + formatNumber(high, 10) + " in " +
                  std::to_string(count) + " points does not rise at point " + std::to_string(i));
  return axis;
}

} // namespace unceff
