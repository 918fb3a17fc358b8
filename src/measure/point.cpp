#include "measure/point.h"
#include "common/error.h"
#include "common/text.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <limits>

namespace unceff {

namespace {

// Ten significant digits hold a 2,000-step crossing time to well under a step.
constexpr int kNumberDigits = 10;

enum class Kind { text, reason, flag, setup, measured, count };

struct Column {
  const char *name;
  Kind kind;
  std::string PointRecord::*text = nullptr;
  bool PointRecord::*flag = nullptr;
  double PointRecord::*number = nullptr;
  int PointRecord::*count = nullptr;
};

Column textColumn(const char *name, std::string PointRecord::*field) { return {name, Kind::text, field}; }
Column numberColumn(const char *name, Kind kind, double PointRecord::*field) {
  return {name, kind, nullptr, nullptr, field};
}
Column countColumn(const char *name, int PointRecord::*field) {
  return {name, Kind::count, nullptr, nullptr, nullptr, field};
}

// Setup numbers are known before the run and so are finite in every row. A measured number that a failed point
// lacks is written as nan and never as a stand-in value.
const std::vector<Column> &columns() {
  static const std::vector<Column> list = {
      textColumn("cell", &PointRecord::cell),
      textColumn("input", &PointRecord::input),
      textColumn("output", &PointRecord::output),
      textColumn("state", &PointRecord::state),
      textColumn("input_edge", &PointRecord::inputEdge),
      textColumn("output_edge", &PointRecord::outputEdge),
      textColumn("bench_edge", &PointRecord::benchEdge),
      numberColumn("slew", Kind::setup, &PointRecord::slew),
      numberColumn("load", Kind::setup, &PointRecord::load),
      numberColumn("cl", Kind::setup, &PointRecord::cl),
      numberColumn("vdd", Kind::setup, &PointRecord::vdd),
      numberColumn("input_delay_share", Kind::setup, &PointRecord::inputDelayShare),
      numberColumn("input_start_share", Kind::setup, &PointRecord::inputStartShare),
      numberColumn("input_end_share", Kind::setup, &PointRecord::inputEndShare),
      {"ok", Kind::flag, nullptr, &PointRecord::ok},
      {"reason", Kind::reason, &PointRecord::reason},
      numberColumn("input_at_10", Kind::measured, &PointRecord::inputAt10),
      numberColumn("input_at_delay", Kind::measured, &PointRecord::inputAtDelay),
      numberColumn("input_at_90", Kind::measured, &PointRecord::inputAt90),
      numberColumn("input_at_start", Kind::measured, &PointRecord::inputAtStart),
      numberColumn("input_at_end", Kind::measured, &PointRecord::inputAtEnd),
      numberColumn("output_at_10", Kind::measured, &PointRecord::outputAt10),
      numberColumn("output_at_lower", Kind::measured, &PointRecord::outputAtLower),
      numberColumn("output_at_delay", Kind::measured, &PointRecord::outputAtDelay),
      numberColumn("output_at_upper", Kind::measured, &PointRecord::outputAtUpper),
      numberColumn("output_at_90", Kind::measured, &PointRecord::outputAt90),
      numberColumn("input_charge", Kind::measured, &PointRecord::inputCharge),
      numberColumn("input_charge_to_delay", Kind::measured, &PointRecord::inputChargeToDelay),
      numberColumn("input_charge_from_delay", Kind::measured, &PointRecord::inputChargeFromDelay),
      numberColumn("input_charge_start_to_delay", Kind::measured, &PointRecord::inputChargeStartToDelay),
      numberColumn("input_charge_delay_to_end", Kind::measured, &PointRecord::inputChargeDelayToEnd),
      numberColumn("supply_charge", Kind::measured, &PointRecord::supplyCharge),
      numberColumn("input_charge_total", Kind::measured, &PointRecord::inputChargeTotal),
      numberColumn("stop", Kind::measured, &PointRecord::stop),
      countColumn("steps", &PointRecord::steps),
      countColumn("attempts", &PointRecord::attempts),
  };
  return list;
}

std::string describe(const PointRecord &point) {
  return point.cell + " " + point.input + " to " + point.output + " state " + point.state + " input " +
         point.inputEdge + " slew " + formatNumber(point.slew, kNumberDigits) + " load " +
         formatNumber(point.load, kNumberDigits);
}

std::string cleanReason(const std::string &reason) {
  std::string clean = reason;
  for (char &c : clean) {
    if (c == ',')
      c = ';';
    else if (c == '\n' || c == '\r')
      c = ' ';
  }
  return clean;
}

int parseCount(const std::string &text, const std::string &where) {
  std::string word = trim(text);
  bool digits = !word.empty() && word.find_first_not_of("0123456789") == std::string::npos;
  errno = 0;
  long value = digits ? std::strtol(word.c_str(), nullptr, 10) : -1;
  if (!digits || errno != 0 || value > std::numeric_limits<int>::max())
    throw Error(where + ": '" + word + "' is not a count");
  return static_cast<int>(value);
}

} // namespace

std::string pointsHeader() {
  std::string header;
  for (const Column &column : columns()) {
    if (!header.empty())
      header += ',';
    header += column.name;
  }
  return header;
}

std::string toCsvRow(const PointRecord &point) {
  std::string row;
  bool first = true;
  for (const Column &column : columns()) {
    if (!first)
      row += ',';
    first = false;

    switch (column.kind) {
    case Kind::text: {
      const std::string &text = point.*column.text;
      if (text.find_first_of(",\n\r") != std::string::npos)
        throw Error("point " + describe(point) + ": " + column.name + " '" + text +
                    "' holds a comma or a line break");
      row += text;
      break;
    }
    case Kind::reason:
      row += cleanReason(point.*column.text);
      break;
    case Kind::flag:
      row += point.*column.flag ? "1" : "0";
      break;
    case Kind::setup:
    case Kind::measured: {
      double value = point.*column.number;
      if (std::isfinite(value))
        row += formatNumber(value, kNumberDigits);
      else if (column.kind == Kind::measured && !point.ok)
        row += "nan";
      else
        throw Error("point " + describe(point) + ": " + column.name + " is not finite");
      break;
    }
    case Kind::count:
      row += std::to_string(point.*column.count);
      break;
    }
  }
  return row;
}

PointRecord pointFromCsv(const std::string &row, const std::string &where) {
  const std::vector<Column> &list = columns();
  std::vector<std::string> fields = split(row, ',');
  if (fields.size() != list.size())
    throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " + std::to_string(list.size()));

  // The flag comes first, because it decides whether a measured field may be nan.
  PointRecord point;
  for (size_t i = 0; i < list.size(); ++i) {
    if (list[i].kind != Kind::flag)
      continue;
    std::string word = trim(fields[i]);
    if (word != "0" && word != "1")
      throw Error(where + ": " + list[i].name + " '" + word + "' is neither 0 nor 1");
    point.*list[i].flag = word == "1";
  }

  for (size_t i = 0; i < list.size(); ++i) {
    const Column &column = list[i];
    std::string field = where + ", " + column.name;
    switch (column.kind) {
    case Kind::text:
    case Kind::reason:
      point.*column.text = fields[i];
      break;
    case Kind::flag:
      break;
    case Kind::setup:
    case Kind::measured:
      if (column.kind == Kind::measured && !point.ok && trim(fields[i]) == "nan")
        point.*column.number = std::numeric_limits<double>::quiet_NaN();
      else
        point.*column.number = parseNumber(fields[i], field);
      break;
    case Kind::count:
      point.*column.count = parseCount(fields[i], field);
      break;
    }
  }
  return point;
}

std::vector<PointRecord> readPoints(const std::string &path) {
  std::string text = readFile(path);
  if (text.empty())
    throw Error(path + ": empty, expected the header " + pointsHeader());

  // A worker that stops mid-write leaves a last line with no newline. We take any such line as cut, even one
  // with the full count of fields, because its last number may be short.
  std::vector<PointRecord> points;
  size_t start = 0, number = 0;
  while (start < text.size()) {
    ++number;
    size_t end = text.find('\n', start);
    std::string where = path + ":" + std::to_string(number);
    if (end == std::string::npos) {
      size_t found = split(text.substr(start), ',').size();
      throw Error(where + ": last line was cut (no newline, " + std::to_string(found) + " of " +
                  std::to_string(columns().size()) + " fields), so the job must be run again");
    }
    std::string line = text.substr(start, end - start);
    start = end + 1;

    if (number == 1) {
      if (line != pointsHeader())
        throw Error(where + ": header does not match, expected " + pointsHeader());
      continue;
    }
    points.push_back(pointFromCsv(line, where));
  }
  return points;
}

} // namespace unceff
