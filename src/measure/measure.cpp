// Cin and Cp follow the charge method of the FinFET inverter-chain study of effective input and parasitic
// capacitance, section II: Cin is the charge into the input over the input's change in voltage, and Cp is the
// charge |Idd - Iss| over the output's change in voltage, less CL, with both swings taken from 0.1 Vdd to 0.9 Vdd.
// We integrate the input charge only between the input's own 10 % and 90 % crossings and the supply charge only
// between the output's, and divide each by 0.8 Vdd. Our planar cells also have body pins, and these sit on
// unmetered sources so that charge into them is not cancelled out of Idd - Iss.

#include "measure/measure.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <tuple>

namespace unceff {

namespace {

// Index values this close (as a share of the value) are one grid point
constexpr double kIndexMatch = 1e-9;
constexpr int kNumberDigits = 10;
constexpr size_t kNone = std::numeric_limits<size_t>::max();

const std::string kFiguresHeader =
    "cell,input,output,state,input_edge,output_edge,bench_edge,slew,load,cl,delay,transition,cin,cp,cp_floor,"
    "receiver_capacitance1,receiver_capacitance2,liberty_receiver1,liberty_receiver2,ok,reason";
constexpr size_t kFiguresFields = 21;

double notANumber() { return std::numeric_limits<double>::quiet_NaN(); }

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }
std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 4) + " fF"; }

std::string describePoint(const PointRecord &point) {
  return describeSeries(seriesOf(point)) + " slew " + picoseconds(point.slew) + " load " + femtofarads(point.load);
}

bool sameIndex(double a, double b) { return std::fabs(a - b) <= kIndexMatch * std::max(std::fabs(a), std::fabs(b)); }

bool sameAxis(const std::vector<double> &a, const std::vector<double> &b) {
  if (a.size() != b.size())
    return false;
  for (size_t i = 0; i < a.size(); ++i)
    if (!sameIndex(a[i], b[i]))
      return false;
  return true;
}

std::vector<double> axisOf(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  std::vector<double> axis;
  for (double value : values)
    if (axis.empty() || !sameIndex(axis.back(), value))
      axis.push_back(value);
  return axis;
}

size_t positionOf(const std::vector<double> &axis, double value) {
  size_t upper = static_cast<size_t>(std::lower_bound(axis.begin(), axis.end(), value) - axis.begin());
  if (upper < axis.size() && sameIndex(axis[upper], value))
    return upper;
  if (upper > 0 && sameIndex(axis[upper - 1], value))
    return upper - 1;
  throw Error("index value " + formatNumber(value, kNumberDigits) + " is not on its own axis");
}

// Points of one series placed on the grid of their own slews and loads
struct Layout {
  std::vector<double> slews, loads;
  std::vector<std::pair<size_t, size_t>> place; // per point: slew position, load position
  std::vector<size_t> slot;                     // per grid entry: point, or kNone
};

Layout layOut(const std::vector<const PointRecord *> &records, const std::string &series) {
  Layout layout;
  std::vector<double> slews, loads;
  for (const PointRecord *record : records) {
    if (!std::isfinite(record->slew) || !std::isfinite(record->load))
      throw Error(series + ": a point has slew " + formatNumber(record->slew, kNumberDigits) + " and load " +
                  formatNumber(record->load, kNumberDigits));
    slews.push_back(record->slew);
    loads.push_back(record->load);
  }
  layout.slews = axisOf(slews);
  layout.loads = axisOf(loads);
  layout.slot.assign(layout.slews.size() * layout.loads.size(), kNone);

  for (size_t m = 0; m < records.size(); ++m) {
    size_t row = positionOf(layout.slews, records[m]->slew);
    size_t column = positionOf(layout.loads, records[m]->load);
    size_t &slot = layout.slot[row * layout.loads.size() + column];
    if (slot != kNone)
      throw Error(series + ": two points at slew " + picoseconds(layout.slews[row]) + " load " +
                  femtofarads(layout.loads[column]));
    slot = m;
    layout.place.emplace_back(row, column);
  }
  return layout;
}

void fail(Figures &figure, const std::string &reason) {
  figure.ok = false;
  figure.reason = reason;
}

// Floor of every good point of one series. The slope comes from the series' delay table when every entry of it
// is good. Otherwise each point takes the nearest good load of its own slew row, the higher one on a tie, which
// is the interval the full table would have used.
void applyFloors(const SeriesKey &key, const std::vector<size_t> &members, std::vector<Figures> &figures) {
  std::vector<const PointRecord *> records;
  for (size_t i : members)
    records.push_back(&figures[i].point);
  Layout layout = layOut(records, describeSeries(key));
  size_t loadCount = layout.loads.size();

  Table2 delays;
  delays.index1 = layout.slews;
  delays.index2 = layout.loads;
  delays.values.assign(layout.slot.size(), notANumber());
  for (size_t m = 0; m < members.size(); ++m)
    if (figures[members[m]].ok)
      delays.at(layout.place[m].first, layout.place[m].second) = figures[members[m]].delay;
  bool complete = loadCount >= 2 && std::all_of(delays.values.begin(), delays.values.end(),
                                                [](double value) { return std::isfinite(value); });
  auto good = [&](size_t row, size_t column) { return std::isfinite(delays.at(row, column)); };

  for (size_t m = 0; m < members.size(); ++m) {
    Figures &figure = figures[members[m]];
    if (!figure.ok)
      continue;
    auto [row, column] = layout.place[m];
    double slew = layout.slews[row], load = layout.loads[column];

    double slope;
    if (complete) {
      slope = delays.slope2(slew, load);
    } else {
      size_t partner = kNone;
      for (size_t distance = 1; distance < loadCount && partner == kNone; ++distance) {
        if (column + distance < loadCount && good(row, column + distance))
          partner = column + distance;
        else if (distance <= column && good(row, column - distance))
          partner = column - distance;
      }
      if (partner == kNone) {
        fail(figure, "no delay slope for the Cp floor: fewer than two good loads at " + describePoint(figure.point));
        continue;
      }
      size_t low = std::min(column, partner), high = std::max(column, partner);
      Table2 pair;
      pair.index1 = {slew};
      pair.index2 = {layout.loads[low], layout.loads[high]};
      pair.values = {delays.at(row, low), delays.at(row, high)};
      slope = pair.slope2(slew, load);
    }

    if (!std::isfinite(slope) || !(slope > 0)) {
      fail(figure, "no delay slope for the Cp floor: delay does not rise with load (" +
                       formatNumber(slope * 1e-3, 4) + " ps/fF) at " + describePoint(figure.point));
      continue;
    }
    figure.cpFloor = kCpFloorDelay / slope;
    if (figure.cp < -figure.cpFloor)
      fail(figure, "Cp " + femtofarads(figure.cp) + " is below minus its floor " + femtofarads(figure.cpFloor) +
                       " at " + describePoint(figure.point));
  }
}

std::string textField(const std::string &text, const char *name, const PointRecord &point) {
  if (text.find_first_of(",\n\r") != std::string::npos)
    throw Error("figures of " + describePoint(point) + ": " + name + " '" + text + "' holds a comma or a line break");
  return text;
}

std::string numberField(double value, bool mayBeMissing, const char *name, const PointRecord &point) {
  if (std::isfinite(value))
    return formatNumber(value, kNumberDigits);
  if (mayBeMissing)
    return "nan";
  throw Error("figures of " + describePoint(point) + ": " + name + " is not finite");
}

std::string cleanReason(std::string reason) {
  for (char &c : reason) {
    if (c == ',')
      c = ';';
    else if (c == '\n' || c == '\r')
      c = ' ';
  }
  return reason;
}

} // namespace

bool SeriesKey::operator<(const SeriesKey &other) const {
  return std::tie(cell, input, output, state, inputEdge) <
         std::tie(other.cell, other.input, other.output, other.state, other.inputEdge);
}

bool SeriesKey::operator==(const SeriesKey &other) const {
  return std::tie(cell, input, output, state, inputEdge) ==
         std::tie(other.cell, other.input, other.output, other.state, other.inputEdge);
}

SeriesKey seriesOf(const PointRecord &point) {
  return {point.cell, point.input, point.output, point.state, point.inputEdge};
}

std::string describeSeries(const SeriesKey &key) {
  return key.cell + " " + key.input + " to " + key.output + " state " + key.state + " input " + key.inputEdge;
}

double delayOf(const PointRecord &point) { return point.outputAtDelay - point.inputAtDelay; }

double chargeCapacitance(double charge, double vdd) { return std::fabs(charge) / ((kChargeStop - kChargeStart) * vdd); }

double receiverCapacitance1Of(const PointRecord &point) {
  return std::fabs(point.inputChargeToDelay) / ((point.inputDelayShare - kChargeStart) * point.vdd);
}

double receiverCapacitance2Of(const PointRecord &point) {
  return std::fabs(point.inputChargeFromDelay) / ((kChargeStop - point.inputDelayShare) * point.vdd);
}

double libertyReceiver1Of(const PointRecord &point) {
  return std::fabs(point.inputChargeStartToDelay) / ((point.inputDelayShare - point.inputStartShare) * point.vdd);
}

double libertyReceiver2Of(const PointRecord &point) {
  return std::fabs(point.inputChargeDelayToEnd) / ((point.inputEndShare - point.inputDelayShare) * point.vdd);
}

double cinOf(const PointRecord &point) { return chargeCapacitance(point.inputCharge, point.vdd); }

double cpOf(const PointRecord &point) { return chargeCapacitance(point.supplyCharge, point.vdd) - point.cl; }

std::vector<Figures> measurePoints(const std::vector<PointRecord> &points, double slewDerate) {
  if (!std::isfinite(slewDerate) || !(slewDerate > 0))
    throw Error("slew derate " + formatNumber(slewDerate) + " is not a positive number");

  std::vector<Figures> figures(points.size());
  std::map<SeriesKey, std::vector<size_t>> series;
  for (size_t i = 0; i < points.size(); ++i) {
    const PointRecord &point = points[i];
    Figures &figure = figures[i];
    figure.point = point;
    series[seriesOf(point)].push_back(i);

    if (!point.ok) {
      figure.delay = figure.transition = figure.cin = figure.cp = figure.cpFloor = notANumber();
      figure.receiverCapacitance1 = figure.receiverCapacitance2 = notANumber();
      figure.libertyReceiver1 = figure.libertyReceiver2 = notANumber();
      fail(figure, point.reason.empty() ? "failed in simulation with no reason recorded" : point.reason);
      continue;
    }

    if (!std::isfinite(point.vdd) || !(point.vdd > 0))
      throw Error("point " + describePoint(point) + " has vdd " + formatNumber(point.vdd));
    if (!(point.inputDelayShare > kChargeStart && point.inputDelayShare < kChargeStop))
      throw Error("point " + describePoint(point) + " splits its input charge at " +
                  formatNumber(point.inputDelayShare) + " of the swing, outside the 10 % to 90 % window");
    figure.delay = delayOf(point);
    figure.transition = std::fabs(point.outputAtUpper - point.outputAtLower) / slewDerate;
    figure.cin = cinOf(point);
    figure.cp = cpOf(point);
    figure.cpFloor = notANumber();
    figure.receiverCapacitance1 = receiverCapacitance1Of(point);
    figure.receiverCapacitance2 = receiverCapacitance2Of(point);
    if (!(point.inputStartShare < point.inputDelayShare && point.inputDelayShare < point.inputEndShare))
      throw Error("point " + describePoint(point) + " has its slew thresholds at " +
                  formatNumber(point.inputStartShare) + " and " + formatNumber(point.inputEndShare) +
                  " of the swing, which do not hold the delay threshold at " + formatNumber(point.inputDelayShare));
    figure.libertyReceiver1 = libertyReceiver1Of(point);
    figure.libertyReceiver2 = libertyReceiver2Of(point);
    if (!std::isfinite(figure.delay) || !std::isfinite(figure.transition) || !std::isfinite(figure.cin) ||
        !std::isfinite(figure.cp) || !std::isfinite(point.cl) || !std::isfinite(figure.receiverCapacitance1) ||
        !std::isfinite(figure.receiverCapacitance2) || !std::isfinite(figure.libertyReceiver1) ||
        !std::isfinite(figure.libertyReceiver2))
      throw Error("point " + describePoint(point) + " is marked ok but a crossing, charge or cl is not finite");
    figure.ok = true;
  }

  for (const auto &[key, members] : series)
    applyFloors(key, members, figures);
  return figures;
}

Table2 tableOf(const std::vector<Figures> &series, double Figures::*field) {
  if (series.empty())
    throw Error("no figures to lay out as a table");
  SeriesKey key = seriesOf(series.front().point);
  std::string name = describeSeries(key);

  std::vector<const PointRecord *> records;
  for (const Figures &figure : series) {
    if (!(seriesOf(figure.point) == key))
      throw Error(name + ": figures of " + describeSeries(seriesOf(figure.point)) + " mixed into the series");
    records.push_back(&figure.point);
  }
  Layout layout = layOut(records, name);

  Table2 table;
  table.index1 = layout.slews;
  table.index2 = layout.loads;
  table.values.assign(layout.slot.size(), notANumber());
  for (size_t m = 0; m < series.size(); ++m) {
    const Figures &figure = series[m];
    if (!figure.ok)
      throw Error(name + ": point at slew " + picoseconds(figure.point.slew) + " load " +
                  femtofarads(figure.point.load) + " failed: " + figure.reason);
    table.at(layout.place[m].first, layout.place[m].second) = figure.*field;
  }
  for (size_t row = 0; row < layout.slews.size(); ++row)
    for (size_t column = 0; column < layout.loads.size(); ++column)
      if (layout.slot[row * layout.loads.size() + column] == kNone)
        throw Error(name + ": no point at slew " + picoseconds(layout.slews[row]) + " load " +
                    femtofarads(layout.loads[column]));

  table.check(name);
  return table;
}

Table2 slowest(const std::vector<Table2> &tables) {
  if (tables.empty())
    throw Error("slowest of an empty list of tables");
  tables.front().check("table 0 of the slowest pick");

  Table2 result = tables.front();
  for (size_t t = 1; t < tables.size(); ++t) {
    const Table2 &table = tables[t];
    table.check("table " + std::to_string(t) + " of the slowest pick");
    if (!sameAxis(table.index1, result.index1) || !sameAxis(table.index2, result.index2))
      throw Error("table " + std::to_string(t) + " of the slowest pick has other indices than table 0");
    for (size_t v = 0; v < result.values.size(); ++v)
      result.values[v] = std::max(result.values[v], table.values[v]);
  }
  return result;
}

size_t slowestIndex(const std::vector<double> &values) {
  if (values.empty())
    throw Error("slowest of an empty list of values");
  size_t best = 0;
  for (size_t i = 0; i < values.size(); ++i) {
    if (std::isnan(values[i]))
      throw Error("value " + std::to_string(i) + " of the slowest pick is not a number");
    if (values[i] > values[best])
      best = i;
  }
  return best;
}

std::string edgeRefusal(const std::vector<PointRecord> &points, const std::string &edge, const std::string &what) {
  for (const PointRecord &point : points)
    if (point.benchEdge != edge)
      return what + ": input " + point.cell + "." + point.input + " was simulated with the edge " +
             (point.benchEdge.empty() ? "(none recorded)" : point.benchEdge) + ", but the edge asked for is " + edge;
  return "";
}

std::string edgeRefusal(const std::vector<Figures> &figures, const std::string &edge, const std::string &what) {
  for (const Figures &figure : figures)
    if (figure.point.benchEdge != edge)
      return edgeRefusal(std::vector<PointRecord>{figure.point}, edge, what);
  return "";
}

void writeFigures(const std::string &path, const std::vector<Figures> &figures) {
  std::string text = kFiguresHeader + "\n";
  for (const Figures &figure : figures) {
    const PointRecord &point = figure.point;
    bool missing = !figure.ok;
    std::vector<std::string> fields = {
        textField(point.cell, "cell", point),
        textField(point.input, "input", point),
        textField(point.output, "output", point),
        textField(point.state, "state", point),
        textField(point.inputEdge, "input_edge", point),
        textField(point.outputEdge, "output_edge", point),
        textField(point.benchEdge, "bench_edge", point),
        numberField(point.slew, false, "slew", point),
        numberField(point.load, false, "load", point),
        numberField(point.cl, false, "cl", point),
        numberField(figure.delay, missing, "delay", point),
        numberField(figure.transition, missing, "transition", point),
        numberField(figure.cin, missing, "cin", point),
        numberField(figure.cp, missing, "cp", point),
        numberField(figure.cpFloor, missing, "cp_floor", point),
        numberField(figure.receiverCapacitance1, missing, "receiver_capacitance1", point),
        numberField(figure.receiverCapacitance2, missing, "receiver_capacitance2", point),
        numberField(figure.libertyReceiver1, missing, "liberty_receiver1", point),
        numberField(figure.libertyReceiver2, missing, "liberty_receiver2", point),
        figure.ok ? "1" : "0",
        cleanReason(figure.reason),
    };
    for (size_t i = 0; i < fields.size(); ++i)
      text += (i ? "," : "") + fields[i];
    text += "\n";
  }
  writeFileAtomic(path, text);
}

std::vector<Figures> readFigures(const std::string &path) {
  std::string text = readFile(path);
  if (text.empty())
    throw Error(path + ": empty, expected the header " + kFiguresHeader);

  std::vector<Figures> figures;
  size_t start = 0, number = 0;
  while (start < text.size()) {
    ++number;
    size_t end = text.find('\n', start);
    std::string where = path + ":" + std::to_string(number);
    if (end == std::string::npos)
      throw Error(where + ": last line was cut (no newline, " +
                  std::to_string(split(text.substr(start), ',').size()) + " of " + std::to_string(kFiguresFields) +
                  " fields)");
    std::string line = text.substr(start, end - start);
    start = end + 1;

    if (number == 1) {
      if (line != kFiguresHeader)
        throw Error(where + ": header does not match, expected " + kFiguresHeader);
      continue;
    }

    std::vector<std::string> fields = split(line, ',');
    if (fields.size() != kFiguresFields)
      throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                  std::to_string(kFiguresFields));

    Figures figure;
    std::string flag = trim(fields[19]);
    if (flag != "0" && flag != "1")
      throw Error(where + ": ok '" + flag + "' is neither 0 nor 1");
    figure.ok = flag == "1";
    figure.reason = fields[20];

    PointRecord &point = figure.point;
    point.cell = fields[0];
    point.input = fields[1];
    point.output = fields[2];
    point.state = fields[3];
    point.inputEdge = fields[4];
    point.outputEdge = fields[5];
    point.benchEdge = fields[6];
    point.slew = parseNumber(fields[7], where + ", slew");
    point.load = parseNumber(fields[8], where + ", load");
    point.cl = parseNumber(fields[9], where + ", cl");

    auto measured = [&](size_t column, const char *name) {
      if (!figure.ok && trim(fields[column]) == "nan")
        return notANumber();
      return parseNumber(fields[column], where + ", " + name);
    };
    figure.delay = measured(10, "delay");
    figure.transition = measured(11, "transition");
    figure.cin = measured(12, "cin");
    figure.cp = measured(13, "cp");
    figure.cpFloor = measured(14, "cp_floor");
    figure.receiverCapacitance1 = measured(15, "receiver_capacitance1");
    figure.receiverCapacitance2 = measured(16, "receiver_capacitance2");
    figure.libertyReceiver1 = measured(17, "liberty_receiver1");
    figure.libertyReceiver2 = measured(18, "liberty_receiver2");
    figures.push_back(figure);
  }
  return figures;
}

} // namespace unceff
