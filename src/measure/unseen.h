#pragma once

#include "cell/function.h"
#include "common/config.h"
#include "measure/index.h"
#include "measure/measure.h"

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace unceff {

// Worst error of a table against a direct run at an unseen point: Cin as a share of the direct Cin, Cp as a
// capacitance against this share of the direct Cp or the Cp floor, whichever is larger
constexpr double kUnseenShare = 0.05;

// Points drawn uniform in log slew and log load inside both axes. A coordinate that lies within the clearance (a
// share of its interval) of an index value or of the interval's arithmetic midpoint is drawn again, so a point is
// never an index point or a centre that refinement checked. The stream depends only on the seed, the corner and
// the series, so neither the order of the calls nor the commit moves a point.
std::vector<std::pair<double, double>> drawUnseen(uint64_t seed, const std::string &corner, const SeriesKey &series,
                                                  const std::vector<double> &slews, const std::vector<double> &loads,
                                                  const UnseenSettings &settings);

struct UnseenPoint {
  SeriesKey series;
  std::string sense, outputEdge;
  double slew = 0, load = 0;
};

// Every unseen point of a cell: arcs, side states and input edges in the order of the function, and the points of
// each series by rising slew.
std::vector<UnseenPoint> unseenPoints(const CellFunction &function, const CellGrid &grid, uint64_t seed,
                                      const UnseenSettings &settings);

// What a direct run at an unseen point gave
struct DirectRun {
  bool ran = false; // false when the run failed or never happened
  std::string reason;
  std::string benchEdge; // the edge it was simulated with, empty when it never happened
  double cl = 0, cin = 0, cp = 0;
};

DirectRun directRunOf(const PointRecord &point);

struct UnseenRow {
  UnseenPoint at;
  std::string benchEdge; // the edge of the series' figures, which every direct run must share
  DirectRun direct;
  double cinTable = 0, cpTable = 0;
  double cpFloor = 0;  // from the series' delay slope along the load at the point
  double cinError = 0; // (table - direct) / direct
  double cpError = 0;  // table - direct, farads
  double cpBound = 0;  // the larger of kUnseenShare of |direct Cp| and the floor
  bool pass = false;
  std::string reason; // why a row missed
};

// Errors, bound and verdict of a row from its direct run, table values and floor. A failed run, a direct Cp below
// minus its floor and a floor that is not a positive number all miss.
void judge(UnseenRow &row);

// A row's errors over their bounds. A failed run or an error that is not finite counts as infinite.
double cinExcess(const UnseenRow &row);
double cpExcess(const UnseenRow &row);

// The row with the greatest excess, the first of equals. An empty list is an Error.
size_t worstCinRow(const std::vector<UnseenRow> &rows);
size_t worstCpRow(const std::vector<UnseenRow> &rows);

// Rows of a cell: each planned point's direct run (direct[k] for planned[k]) against the interpolated Cin and Cp
// tables of its series. A series without good figures on a full grid, figures of a series of two edges and a
// direct run of another edge than its figures are Errors naming them.
std::vector<UnseenRow> judgeCell(const std::vector<UnseenPoint> &planned, const std::vector<DirectRun> &direct,
                                 const std::vector<Figures> &figures);

void writeUnseen(const std::string &path, const std::vector<UnseenRow> &rows);
// Every row as written, with no judgement. A missing, cut or garbled file is an Error naming the file and line.
std::vector<UnseenRow> readUnseen(const std::string &path);

// unseen.csv of a cell held against the plan and the figures. It must hold exactly the planned points in their
// order, with the table values and floor that the figures give and the verdict that its own direct values give.
// Returns the rows judged afresh.
std::vector<UnseenRow> verifiedUnseen(const std::string &path, const std::vector<UnseenPoint> &planned,
                                      const std::vector<Figures> &figures);

// The rows of one arc (cell, input, output and sense) over its side states and edges
struct ArcVerdict {
  std::string cell, input, output, sense;
  size_t points = 0, misses = 0;
  UnseenRow worstCin, worstCp;
};

// The first row of another input edge than edge, as a refusal naming its cell and both edges, or empty.
std::string edgeRefusal(const std::vector<UnseenRow> &rows, const std::string &edge, const std::string &what);

std::vector<ArcVerdict> arcVerdicts(const std::vector<UnseenRow> &rows);
std::string describeArc(const ArcVerdict &arc);
// The misses of an arc and its worst errors, describeArc without the arc's name
std::string arcMisses(const ArcVerdict &arc);
// One line for a cell: points, misses and the worst Cin and Cp errors with where they lie
std::string unseenSummary(const std::string &corner, const std::string &cell, const std::vector<UnseenRow> &rows);
std::string describeRow(const UnseenRow &row);

} // namespace unceff
