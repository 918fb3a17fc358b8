#pragma once

#include "characterise/bench.h"

#include <functional>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace unceff {

// One worker job: the points of every series from some inputs of one cell, in a run folder of its own. A job of one
// input is named CELL.INPUT; the inputs of a CI sample that get their pin capacitance only share one job, CELL.pin,
// so that the cell's model loads once for them.
struct JobSpec {
  std::string name;
  std::string cell;
  std::vector<std::string> inputs;
  // (slew, load) pairs by output; every series of that output runs at each
  std::map<std::string, std::vector<std::pair<double, double>>> points;
  // (slew, load) pairs of one series by Series::label(), in place of the output's list when a job has any
  std::map<std::string, std::vector<std::pair<double, double>>> seriesPoints;
  // the span that the series' tables give at each of its seriesPoints (input delay crossing to the later 90 %
  // crossing), which sets the point's window in place of the last point's span
  std::map<std::string, std::vector<double>> seriesSpans;
};

// Every series of the job's inputs, input by input in the job's order.
std::vector<Series> seriesOf(const CellFunction &function, const JobSpec &spec);

// The points a series runs at in a job, or nullptr when it runs at none.
const std::vector<std::pair<double, double>> *pointsOf(const JobSpec &spec, const Series &series);

nlohmann::json toJson(const JobSpec &spec);

// Everything a worker needs, read once by the parent before it forks.
struct CellInputs {
  BenchContext context;
  CellFunction function;
  std::string cornerJson; // text, for the completion record
  std::string netlist;    // text, for the completion record
};

// Hash of the deck, netlist, corner, input edge and the job's points: a job folder is reused only when its record
// holds it.
std::string jobHash(const CellInputs &inputs, const JobSpec &spec);
// A job folder whose done.json holds the hash and the edge identity, and whose points.csv reads back whole with
// every row of that edge.
bool jobComplete(const std::string &folder, const std::string &hash, const std::string &edge);
// A job's expected cost for ordering the work, longest first: its transients times the transistors of the netlist
// that the benches simulate.
double jobWork(const CellInputs &inputs, const JobSpec &spec);

// Creates a run folder and makes it the working directory, because ngspice writes side files (bsim4v5.out) there.
void enterRunFolder(const std::string &folder);

// Runs a job in the calling process, which it moves into the job's folder, so it belongs in a forked worker. Loads
// the deck once, simulates every point, writes folder/points.csv row by row and then folder/done.json. Returns the
// count of failed points.
int runJob(const CellInputs &inputs, const JobSpec &spec, const std::string &folder);

// Runs each task in a forked child, at most width at a time, and prints one line as each ends.
// A child that exits non-zero or dies is reported by name; returns the names of those that failed.
std::vector<std::string> runForked(const std::vector<std::string> &names, int width,
                                   const std::function<int(size_t)> &task);

// The output capacitance placed in the deck for an index load: the index is the whole net as OpenSTA looks it up,
// so the output's own capacitance comes off it.
double deckLoad(const CellView &cell, const std::string &output, double load);

// Refuses a job with any point whose deck load is not positive, before its folder is touched.
void checkJobLoads(const CellInputs &inputs, const JobSpec &spec);

// Own capacitance of three-state outputs, from own_capacitance_OUTPUT.txt (farads) in the cell's build folder.
// An output without that file gets none; a file that is not a positive number is an Error.
std::string ownCapacitanceFile(const std::string &output);
std::map<std::string, double> readOwnCapacitance(const std::string &cellFolder, const CellView &cell);

// An output that floats in some row of the truth table must have an own capacitance, and no other output may.
void requireOwnCapacitance(const CellFunction &function, const CellView &cell);

} // namespace unceff
