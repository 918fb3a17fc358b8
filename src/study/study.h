#pragma once

#include "characterise/flow.h"
#include "measure/left_out.h"
#include "study/chain.h"

#include <set>
#include <string>
#include <vector>

namespace unceff {

// One arc of E4, as a CI sample names it.
struct StudyArc {
  std::string cell, input, output;
};

// config/study.toml, restricted by the [study] table of a CI sample when there is one.
struct StudySettings {
  std::string path;
  std::vector<double> slews;     // into stage 1, seconds
  std::vector<double> e4Slews;   // the same, unless a CI sample takes fewer for E4
  std::string cell;              // the cell of E1 to E3
  std::vector<int> copies;       // of the repeated stage in E1 to E3
  std::vector<double> e1Loads;   // farads
  double e2LoadPerCopy = 0;      // farads a copy of stage 2
  double e3Load = 0;             // farads
  std::vector<std::string> drivers; // E4
  long transientLimit = 0;       // every experiment at one corner
  int roundLimit = 0;            // of the d1 prediction
  std::vector<std::string> experiments; // E1 to E4, those that run
  std::vector<StudyArc> e4Arcs;  // the arcs of E4 ([E4] arcs, or the sample's); empty for every arc of every cell
  std::string sample;            // the sample that restricted the study, or empty
};

// Reads the settings and applies the sample's [study] table. A missing or garbled file, an unknown key, zero
// copies, a load or slew that is not positive, or a cell or driver that the configuration does not hold is an
// Error naming the file and the entry.
StudySettings readStudySettings(const std::string &path, const Config &config, const std::string &samplePath);

// One worker job of the study: one deck of chains, and the drives of each transient.
struct StudyJob {
  std::string corner, experiment, name, folder;
  std::vector<Chain> chains;
  std::vector<std::vector<ChainDrive>> transients;
  std::vector<double> windows; // the first window of each transient
  std::string hash;
};

// Every job of the run's corners, checked against the count limit and for positive deck loads before anything
// runs. E4 needs the figures of its drivers and cells.
std::vector<StudyJob> planStudy(const Run &run, const StudySettings &settings);

// An Error naming the count, the corner and the limit when count is above the settings' limit.
void requireTransientLimit(long count, const StudySettings &settings, const std::string &corner);

// Transients of the jobs at one corner.
long studyTransients(const std::vector<StudyJob> &jobs, const std::string &corner);

// Runs one job in the calling process: one deck, every transient, folder/chains.csv row by row and then
// folder/done.json. Returns the count of failed chain points.
int runStudyJob(const StudyJob &job, const EngineSettings &engine);
bool studyJobComplete(const StudyJob &job);

// Plans, runs the jobs without a matching record, and writes study/EXPERIMENT.csv and the E4 prediction summary
// of each corner. Returns the chain points that failed.
std::vector<LeftOut> studyStage(const Run &run, const StudySettings &settings);

} // namespace unceff
