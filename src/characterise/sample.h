#pragma once

#include "cell/function.h"
#include "characterise/jobs.h"
#include "common/config.h"
#include "measure/index.h"

#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <string>
#include <vector>

namespace unceff {

// The CI sample (config/ci_sample.toml): the inputs that are characterised in full, by cell, and the transients
// that the sample costs at each corner on the committed index. Every other input of a configured cell gets only
// the points of its pin capacitance.
struct Sample {
  std::string path;
  std::map<std::string, std::vector<std::string>> full; // full cell name -> inputs
  std::map<std::string, long> transients;               // corner -> count
};

// A garbled file, an unknown key, a cell that the configuration does not hold, or an empty or repeated input is an
// Error naming the file and the entry. Its [study] table is the size-ratio study's own, read by src/study.
Sample readSample(const std::string &path, const Config &config);

// The inputs characterised in full: all of them without a sample. An input that the cell does not have is an
// Error naming the sample and the entry.
std::set<std::string> fullInputs(const Sample *sample, const CellFunction &function);

// Arc classes that the given inputs of a cell reach, as "TYPE SENSE to OUTPUT" for every arc and "TYPE both senses
// of one input to OUTPUT" where one input has arcs of both senses and one timing type into that output.
std::set<std::string> arcClasses(const CellFunction &function, const std::set<std::string> &inputs);

// Classes of the whole cell that the inputs in full miss, in name order.
std::vector<std::string> missingClasses(const CellFunction &function, const std::set<std::string> &full);

// An Error naming the sample, the cell and the first missed class, when any is missed.
void requireCoverage(const Sample &sample, const CellFunction &function, const std::set<std::string> &full);

// The pin capacitance points of an output: the middle slew and the middle load of the committed index, and the
// middle slew at the next load up, which the measure step needs for the delay slope of its Cp floor. Both must
// be index points.
std::vector<std::pair<double, double>> pinPoints(const CellGrid &grid, const std::string &output);

// The jobs of a cell: one for each input in full, with every index point of each output it reaches, and one for
// the other inputs together (CELL.pin), with the pin capacitance points of each output they reach. A three-state
// input that is not in full keeps a job of its own, because its deck differs.
std::vector<JobSpec> planCell(const CellFunction &function, const CellGrid &grid, const std::set<std::string> &full);

// Transients of the planned jobs: each job's points of an output times its series into that output.
long transientsOf(const CellFunction &function, const std::vector<JobSpec> &jobs);

// What the run prints about a corner's planned transients. A sample's count is compared on a run of every
// configured cell, and a missing or different count is an Error naming the sample and the corner.
std::string transientsLine(const Sample *sample, const std::string &corner, long planned, bool everyCell);

// CELL/sample.json in the build: which inputs this build characterised in full, read by the Liberty stage and the
// own checks so that they follow what was simulated.
struct CellSample {
  std::string sample; // the sample file, empty for a run of every input in full
  std::vector<std::string> full, pin;
};

std::string cellSampleFile(const std::string &cellFolder);
nlohmann::json toJson(const CellSample &record);
// A missing or garbled record, or one whose inputs are not exactly the cell's, is an Error naming the file.
CellSample readCellSample(const std::string &cellFolder, const CellFunction &function);

// The function with only the arcs of the inputs characterised in full, for the arc tables and the unseen points.
CellFunction fullArcsOf(const CellFunction &function, const CellSample &record);

} // namespace unceff
