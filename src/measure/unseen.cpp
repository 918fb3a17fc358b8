#include "measure/unseen.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/table.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <random>
#include <tuple>

namespace unceff {

namespace {

// Draws for one coordinate before the generator gives up
constexpr int kDrawLimit = 1000;
constexpr int kNumberDigits = 10;
// Index values read back from ten digits match the planned ones within this share
constexpr double kStoredMatch = 1e-8;

const std::string kUnseenHeader = "cell,input,output,sense,state,input_edge,output_edge,bench_edge,slew,load,cl,ran,"
                                  "cin_direct,cin_table,cin_error,cp_direct,cp_table,cp_error,cp_floor,cp_bound,"
                                  "verdict,reason";
constexpr size_t kUnseenFields = 22;

double notANumber() { return std::numeric_limits<double>::quiet_NaN(); }
double infinity() { return std::numeric_limits<double>::infinity(); }

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }
std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 4) + " fF"; }
std::string percent(double share) { return formatNumber(share * 100, 3) + " %"; }

// mt19937_64 is the same sequence on every standard library, and the top 53 bits make a double in [0, 1) without
// the library's own distributions, which differ between implementations.
double uniform(std::mt19937_64 &engine) { return static_cast<double>(engine() >> 11) * 0x1.0p-53; }

// Position of value inside the axis interval that holds it, 0 at its lower index value and 1 at its upper one
double positionIn(const std::vector<double> &axis, double value) {
  size_t upper = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), value) - axis.begin());
  size_t lower = std::min(upper == 0 ? 0 : upper - 1, axis.size() - 2);
  return (value - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

bool clearOfLines(const std::vector<double> &axis, double value, double clearance) {
  double position = positionIn(axis, value);
  return (position > clearance && position < 0.5 - clearance) ||
         (position > 0.5 + clearance && position < 1 - clearance);
}

double drawCoordinate(std::mt19937_64 &engine, const std::vector<double> &axis, double clearance,
                      const std::string &what) {
  double span = std::log(axis.back() / axis.front());
  for (int draw = 0; draw < kDrawLimit; ++draw) {
    double value = axis.front() * std::exp(span * uniform(engine));
    if (value > axis.front() && value < axis.back() && clearOfLines(axis, value, clearance))
      return value;
  }
  throw Error(what + ": no clear value in " + std::to_string(kDrawLimit) + " draws");
}

void requireAxis(const std::vector<double> &axis, const std::string &what) {
  if (axis.size() < 2 || !(axis.front() > 0))
    throw Error(what + ": an unseen point needs an axis of at least two positive values");
  for (size_t k = 1; k < axis.size(); ++k)
    if (!(axis[k] > axis[k - 1]))
      throw Error(what + ": the axis does not rise at entry " + std::to_string(k));
}

bool storedMatch(double a, double b) { return std::fabs(a - b) <= kStoredMatch * std::max(std::fabs(a), std::fabs(b)); }

bool sameNumber(double a, double b) {
  if (std::isnan(a) || std::isnan(b))
    return std::isnan(a) && std::isnan(b);
  return storedMatch(a, b);
}

std::string pointName(const UnseenPoint &at) {
  return describeSeries(at.series) + " slew " + picoseconds(at.slew) + " load " + femtofarads(at.load);
}

struct SeriesTables {
  Table2 cin, cp, delay;
  std::string benchEdge;
};

std::string numberField(double value) { return std::isfinite(value) ? formatNumber(value, kNumberDigits) : "nan"; }

double numberFrom(const std::string &field, const std::string &where) {
  if (trim(field) == "nan")
    return notANumber();
  return parseNumber(field, where);
}

std::string cleanText(std::string text) {
  for (char &c : text) {
    if (c == ',')
      c = ';';
    else if (c == '\n' || c == '\r')
      c = ' ';
  }
  return text;
}

} // namespace

std::vector<std::pair<double, double>> drawUnseen(uint64_t seed, const std::string &corner, const SeriesKey &series,
                                                  const std::vector<double> &slews, const std::vector<double> &loads,
                                                  const UnseenSettings &settings) {
  std::string name = describeSeries(series) + " at " + corner;
  requireAxis(slews, name + ", slew axis");
  requireAxis(loads, name + ", load axis");
  if (!(settings.clearance > 0 && settings.clearance < 0.25) || settings.points < 1)
    throw Error(name + ": unseen points " + std::to_string(settings.points) + " with clearance " +
                formatNumber(settings.clearance) + " cannot be drawn");

  std::string identity = std::to_string(seed) + "\n" + series.cell + "\n" + corner + "\n" + series.input + "\n" +
                         series.output + "\n" + series.state + "\n" + series.inputEdge;
  std::mt19937_64 engine(std::stoull(hashText(identity), nullptr, 16));

  std::vector<std::pair<double, double>> points;
  for (int k = 0; k < settings.points; ++k) {
    double slew = drawCoordinate(engine, slews, settings.clearance, name + ", slew");
    double load = drawCoordinate(engine, loads, settings.clearance, name + ", load");
    points.push_back({slew, load});
  }
  std::sort(points.begin(), points.end());
  return points;
}

std::vector<UnseenPoint> unseenPoints(const CellFunction &function, const CellGrid &grid, uint64_t seed,
                                      const UnseenSettings &settings) {
  std::vector<UnseenPoint> planned;
  for (const Arc &arc : function.arcs)
    for (const SideState &state : arc.states)
      for (bool rises : arc.inputEdges()) {
        UnseenPoint point;
        point.series = {function.cell, arc.input, arc.output, state.label(), rises ? "rise" : "fall"};
        point.sense = arc.sense;
        point.outputEdge = arc.outputRises(state, rises) ? "rise" : "fall";
        for (const auto &[slew, load] :
             drawUnseen(seed, grid.corner, point.series, grid.slews, grid.loadsOf(arc.output), settings)) {
          point.slew = slew;
          point.load = load;
          planned.push_back(point);
        }
      }
  if (planned.empty())
    throw Error(function.cell + ": the function holds no arc for unseen points");
  return planned;
}

DirectRun directRunOf(const PointRecord &point) {
  DirectRun run;
  run.cl = point.cl;
  run.benchEdge = point.benchEdge;
  run.ran = point.ok;
  run.reason = point.ok ? "" : "direct run failed: " + (point.reason.empty() ? "no reason recorded" : point.reason);
  run.cin = point.ok ? cinOf(point) : notANumber();
  run.cp = point.ok ? cpOf(point) : notANumber();
  if (point.ok && (!std::isfinite(point.vdd) || !(point.vdd > 0) || !std::isfinite(run.cin) || !std::isfinite(run.cp))) {
    run.ran = false;
    run.reason = "direct run failed: it is marked ok but its charges, cl or vdd are not finite";
  }
  return run;
}

void judge(UnseenRow &row) {
  const DirectRun &direct = row.direct;
  row.cinError = direct.ran ? (row.cinTable - direct.cin) / direct.cin : notANumber();
  row.cpError = direct.ran ? row.cpTable - direct.cp : notANumber();
  row.cpBound = direct.ran ? std::max(kUnseenShare * std::fabs(direct.cp), row.cpFloor) : row.cpFloor;
  if (!direct.ran) {
    row.pass = false;
    row.reason = direct.reason.empty() ? "direct run failed" : direct.reason;
    return;
  }

  std::vector<std::string> misses;
  if (!std::isfinite(row.cpFloor) || !(row.cpFloor > 0))
    misses.push_back("no Cp floor, the delay table does not rise with load here");
  if (!(direct.cin > 0) || !(std::fabs(row.cinError) <= kUnseenShare))
    misses.push_back("Cin error " + percent(row.cinError) + " beyond " + percent(kUnseenShare));
  if (!(std::fabs(row.cpError) <= row.cpBound))
    misses.push_back("Cp error " + femtofarads(row.cpError) + " beyond " + femtofarads(row.cpBound));
  if (direct.cp < -row.cpFloor)
    misses.push_back("direct Cp " + femtofarads(direct.cp) + " below minus its floor");
  row.pass = misses.empty();
  row.reason.clear();
  for (const std::string &miss : misses)
    row.reason += (row.reason.empty() ? "" : ", ") + miss;
}

double cinExcess(const UnseenRow &row) {
  double excess = std::fabs(row.cinError) / kUnseenShare;
  return row.direct.ran && std::isfinite(excess) ? excess : infinity();
}

double cpExcess(const UnseenRow &row) {
  double excess = std::fabs(row.cpError) / row.cpBound;
  return row.direct.ran && std::isfinite(excess) ? excess : infinity();
}

namespace {

size_t worstRow(const std::vector<UnseenRow> &rows, double (*excess)(const UnseenRow &)) {
  if (rows.empty())
    throw Error("worst of an empty list of unseen points");
  size_t worst = 0;
  for (size_t k = 1; k < rows.size(); ++k)
    if (excess(rows[k]) > excess(rows[worst]))
      worst = k;
  return worst;
}

} // namespace

size_t worstCinRow(const std::vector<UnseenRow> &rows) { return worstRow(rows, cinExcess); }
size_t worstCpRow(const std::vector<UnseenRow> &rows) { return worstRow(rows, cpExcess); }

std::vector<UnseenRow> judgeCell(const std::vector<UnseenPoint> &planned, const std::vector<DirectRun> &direct,
                                 const std::vector<Figures> &figures) {
  if (planned.size() != direct.size())
    throw Error(std::to_string(direct.size()) + " direct runs for " + std::to_string(planned.size()) +
                " unseen points");
  std::map<SeriesKey, std::vector<Figures>> bySeries;
  for (const Figures &figure : figures)
    bySeries[seriesOf(figure.point)].push_back(figure);

  std::map<SeriesKey, SeriesTables> tables;
  std::vector<UnseenRow> rows;
  for (size_t k = 0; k < planned.size(); ++k) {
    const SeriesKey &key = planned[k].series;
    if (!tables.count(key)) {
      auto found = bySeries.find(key);
      if (found == bySeries.end())
        throw Error(describeSeries(key) + ": no figures for the series");
      std::string edge = found->second.front().point.benchEdge;
      std::string refusal = edgeRefusal(found->second, edge, describeSeries(key) + ", figures of two edges");
      if (!refusal.empty())
        throw Error(refusal);
      tables[key] = {tableOf(found->second, &Figures::cin), tableOf(found->second, &Figures::cp),
                     tableOf(found->second, &Figures::delay), edge};
    }
    const SeriesTables &series = tables.at(key);
    if (!direct[k].benchEdge.empty() && direct[k].benchEdge != series.benchEdge)
      throw Error(pointName(planned[k]) + ": the direct run was simulated with the edge " + direct[k].benchEdge +
                  ", but the tables with " + series.benchEdge);

    UnseenRow row;
    row.at = planned[k];
    row.benchEdge = series.benchEdge;
    row.direct = direct[k];
    row.cinTable = series.cin.lookup(row.at.slew, row.at.load);
    row.cpTable = series.cp.lookup(row.at.slew, row.at.load);
    double slope = series.delay.slope2(row.at.slew, row.at.load);
    row.cpFloor = slope > 0 ? kCpFloorDelay / slope : notANumber();
    judge(row);
    rows.push_back(row);
  }
  return rows;
}

void writeUnseen(const std::string &path, const std::vector<UnseenRow> &rows) {
  std::string text = kUnseenHeader + "\n";
  for (const UnseenRow &row : rows) {
    const SeriesKey &key = row.at.series;
    for (const std::string *field : {&key.cell, &key.input, &key.output, &row.at.sense, &key.state, &key.inputEdge,
                                     &row.at.outputEdge, &row.benchEdge})
      if (field->find_first_of(",\n\r") != std::string::npos)
        throw Error(path + ": '" + *field + "' of " + pointName(row.at) + " holds a comma or a line break");
    std::vector<std::string> fields = {key.cell,
                                       key.input,
                                       key.output,
                                       row.at.sense,
                                       key.state,
                                       key.inputEdge,
                                       row.at.outputEdge,
                                       row.benchEdge,
                                       numberField(row.at.slew),
                                       numberField(row.at.load),
                                       numberField(row.direct.cl),
                                       row.direct.ran ? "1" : "0",
                                       numberField(row.direct.cin),
                                       numberField(row.cinTable),
                                       numberField(row.cinError),
                                       numberField(row.direct.cp),
                                       numberField(row.cpTable),
                                       numberField(row.cpError),
                                       numberField(row.cpFloor),
                                       numberField(row.cpBound),
                                       row.pass ? "pass" : "miss",
                                       cleanText(row.reason)};
    for (size_t k = 0; k < fields.size(); ++k)
      text += (k ? "," : "") + fields[k];
    text += "\n";
  }
  writeFileAtomic(path, text);
}

std::vector<UnseenRow> readUnseen(const std::string &path) {
  std::string text = readFile(path);
  if (text.empty())
    throw Error(path + ": empty, expected the header " + kUnseenHeader);

  std::vector<UnseenRow> rows;
  size_t start = 0, number = 0;
  while (start < text.size()) {
    ++number;
    size_t end = text.find('\n', start);
    std::string where = path + ":" + std::to_string(number);
    if (end == std::string::npos)
      throw Error(where + ": last line was cut (no newline)");
    std::string line = text.substr(start, end - start);
    start = end + 1;
    if (number == 1) {
      if (line != kUnseenHeader)
        throw Error(where + ": header does not match, expected " + kUnseenHeader);
      continue;
    }

    std::vector<std::string> fields = split(line, ',');
    if (fields.size() != kUnseenFields)
      throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " + std::to_string(kUnseenFields));
    UnseenRow row;
    row.at.series = {fields[0], fields[1], fields[2], fields[4], fields[5]};
    row.at.sense = fields[3];
    row.at.outputEdge = fields[6];
    row.benchEdge = fields[7];
    row.at.slew = parseNumber(fields[8], where + ", slew");
    row.at.load = parseNumber(fields[9], where + ", load");
    row.direct.cl = parseNumber(fields[10], where + ", cl");
    if (fields[11] != "0" && fields[11] != "1")
      throw Error(where + ": ran '" + fields[11] + "' is neither 0 nor 1");
    row.direct.ran = fields[11] == "1";
    row.direct.cin = numberFrom(fields[12], where + ", cin_direct");
    row.cinTable = parseNumber(fields[13], where + ", cin_table");
    row.cinError = numberFrom(fields[14], where + ", cin_error");
    row.direct.cp = numberFrom(fields[15], where + ", cp_direct");
    row.cpTable = parseNumber(fields[16], where + ", cp_table");
    row.cpError = numberFrom(fields[17], where + ", cp_error");
    row.cpFloor = numberFrom(fields[18], where + ", cp_floor");
    row.cpBound = numberFrom(fields[19], where + ", cp_bound");
    if (fields[20] != "pass" && fields[20] != "miss")
      throw Error(where + ": verdict '" + fields[20] + "' is neither pass nor miss");
    row.pass = fields[20] == "pass";
    row.reason = fields[21];
    if (row.direct.ran && (std::isnan(row.direct.cin) || std::isnan(row.direct.cp)))
      throw Error(where + ": a direct run that ran has no Cin or Cp");
    if (!row.direct.ran)
      row.direct.reason = row.reason;
    row.direct.benchEdge = row.benchEdge;
    rows.push_back(row);
  }
  return rows;
}

std::vector<UnseenRow> verifiedUnseen(const std::string &path, const std::vector<UnseenPoint> &planned,
                                      const std::vector<Figures> &figures) {
  std::vector<UnseenRow> stored = readUnseen(path);
  if (stored.size() != planned.size())
    throw Error(path + ": " + std::to_string(stored.size()) + " rows for " + std::to_string(planned.size()) +
                " unseen points, so the file is cut or was drawn with other settings");

  std::vector<DirectRun> direct;
  for (size_t k = 0; k < stored.size(); ++k) {
    const UnseenPoint &want = planned[k], &have = stored[k].at;
    if (!(have.series == want.series) || have.sense != want.sense || have.outputEdge != want.outputEdge ||
        !storedMatch(have.slew, want.slew) || !storedMatch(have.load, want.load))
      throw Error(path + ": row " + std::to_string(k + 1) + " is " + pointName(have) + ", but the seeded draw gives " +
                  pointName(want));
    direct.push_back(stored[k].direct);
  }

  std::vector<UnseenRow> fresh = judgeCell(planned, direct, figures);
  for (size_t k = 0; k < fresh.size(); ++k) {
    const UnseenRow &now = fresh[k], &then = stored[k];
    if (now.benchEdge != then.benchEdge)
      throw Error(path + ": " + pointName(now.at) + " was judged with the edge " + then.benchEdge +
                  ", but figures.csv holds " + now.benchEdge + ", so the file is stale");
    if (!sameNumber(now.cinTable, then.cinTable) || !sameNumber(now.cpTable, then.cpTable) ||
        !sameNumber(now.cpFloor, then.cpFloor))
      throw Error(path + ": the table values of " + pointName(now.at) +
                  " differ from those of figures.csv, so the file is stale");
    if (now.pass != then.pass)
      throw Error(path + ": " + pointName(now.at) + " is marked " + (then.pass ? "pass" : "miss") +
                  ", but its own values give " + (now.pass ? "pass" : "miss"));
  }
  return fresh;
}

std::string edgeRefusal(const std::vector<UnseenRow> &rows, const std::string &edge, const std::string &what) {
  for (const UnseenRow &row : rows)
    if (row.benchEdge != edge)
      return what + ": " + row.at.series.cell + " was judged at unseen points with the edge " +
             (row.benchEdge.empty() ? "(none recorded)" : row.benchEdge) + ", but the edge asked for is " + edge;
  return "";
}

std::vector<ArcVerdict> arcVerdicts(const std::vector<UnseenRow> &rows) {
  std::vector<ArcVerdict> arcs;
  std::vector<std::vector<UnseenRow>> members;
  for (const UnseenRow &row : rows) {
    const SeriesKey &key = row.at.series;
    auto same = [&](const ArcVerdict &arc) {
      return std::tie(arc.cell, arc.input, arc.output, arc.sense) ==
             std::tie(key.cell, key.input, key.output, row.at.sense);
    };
    auto found = std::find_if(arcs.begin(), arcs.end(), same);
    if (found == arcs.end()) {
      arcs.push_back({key.cell, key.input, key.output, row.at.sense, 0, 0, {}, {}});
      members.emplace_back();
      found = arcs.end() - 1;
    }
    size_t index = static_cast<size_t>(found - arcs.begin());
    members[index].push_back(row);
    ++found->points;
    if (!row.pass)
      ++found->misses;
  }
  for (size_t k = 0; k < arcs.size(); ++k) {
    arcs[k].worstCin = members[k][worstCinRow(members[k])];
    arcs[k].worstCp = members[k][worstCpRow(members[k])];
  }
  return arcs;
}

std::string describeRow(const UnseenRow &row) {
  std::string text = pointName(row.at) + ": ";
  if (!row.direct.ran)
    return text + row.reason;
  return text + "Cin " + femtofarads(row.direct.cin) + " direct, " + femtofarads(row.cinTable) + " table, error " +
         percent(row.cinError) + ", Cp " + femtofarads(row.direct.cp) + " direct, " + femtofarads(row.cpTable) +
         " table, error " + femtofarads(row.cpError) + " against " + femtofarads(row.cpBound) +
         (row.pass ? "" : ": " + row.reason);
}

namespace {

std::string worstText(const UnseenRow &cin, const UnseenRow &cp) {
  std::string text = "worst Cin error ";
  text += cin.direct.ran ? percent(cin.cinError) : std::string("none, a direct run failed");
  text += " (limit " + percent(kUnseenShare) + ") at " + pointName(cin.at) + ", worst Cp error ";
  text += cp.direct.ran ? femtofarads(cp.cpError) + " against a bound of " + femtofarads(cp.cpBound)
                        : std::string("none, a direct run failed");
  return text + " at " + pointName(cp.at);
}

} // namespace

std::string arcMisses(const ArcVerdict &arc) {
  return std::to_string(arc.misses) + " of " + std::to_string(arc.points) + " unseen points missed, " +
         worstText(arc.worstCin, arc.worstCp);
}

std::string describeArc(const ArcVerdict &arc) {
  return arc.cell + " " + arc.input + " -> " + arc.output + " " + arc.sense + ": " + arcMisses(arc);
}

std::string unseenSummary(const std::string &corner, const std::string &cell, const std::vector<UnseenRow> &rows) {
  size_t misses = std::count_if(rows.begin(), rows.end(), [](const UnseenRow &row) { return !row.pass; });
  std::string text = "unseen " + corner + " " + cell + ": " + std::to_string(rows.size()) + " points, " +
                     std::to_string(misses) + " missed";
  if (rows.empty())
    return text;
  return text + ", " + worstText(rows[worstCinRow(rows)], rows[worstCpRow(rows)]);
}

} // namespace unceff
