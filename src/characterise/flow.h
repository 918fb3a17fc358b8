#pragma once

#include "characterise/grid.h"
#include "characterise/jobs.h"
#include "characterise/sample.h"
#include "common/config.h"
#include "liberty/header.h"
#include "measure/edge.h"
#include "measure/left_out.h"

#include <optional>
#include <string>
#include <vector>

namespace unceff {

// Options shared by the subcommands. An empty root is the current folder, and an empty config, build or grids is
// config/unceff.toml, build or grids under the root.
struct RunOptions {
  std::string root;
  std::string config;
  std::string kit;                  // overrides the configuration's kit
  std::vector<std::string> corners; // overrides the configuration's corners
  std::vector<std::string> cells;   // overrides the configuration's cells
  std::string build;
  std::string grids;
  std::string sample; // the CI sample; empty characterises every input in full
  std::string edge;   // overrides the configuration's input edge: ramp or driver
  int jobs = 1;
};

// The configuration with the options applied and every corner name resolved ("lowest" becomes the kit's
// lowest-supply corner).
struct Run {
  Config config;
  RunOptions options;
  std::vector<std::string> corners;
  std::vector<std::string> cells;
  std::optional<Sample> sample;
  InputEdge edge; // of every bench, and named in the Liberty
  BuildPaths paths(const std::string &corner) const;
  // The corner's header values, from the corner.json that the header stage wrote.
  Corner cornerValues(const std::string &corner) const;
};

// The edge of the configuration, or of kind when it is given; a driver edge reads and checks its shape file.
InputEdge inputEdgeOf(EdgeSettings settings, const std::string &kind);

Run prepareRun(const RunOptions &options);

void extractStage(const Run &run);
void headerStage(const Run &run);
void functionStage(const Run &run);
// The stages below return what they left out, for the summary at the end of a run.
// Simulates the committed index; returns the points that failed.
std::vector<LeftOut> characteriseStage(const Run &run);
// Figures of the recorded points, refusing points of another edge than the run's; returns the figures that failed.
std::vector<LeftOut> measureStage(const Run &run);
// Direct runs at the seeded unseen points of every series, judged against the interpolated Cin and Cp tables.
// Refuses figures of another edge than the run's; returns the arcs that missed and the cells not judged.
std::vector<LeftOut> unseenStage(const Run &run);
// Writes every configured cell whose figures exist, and any other cell of the run, whatever --cell says. Refuses
// before it writes anything when a figures or unseen row of such a cell holds another edge than the run's.
// Returns the cells and series left out.
std::vector<LeftOut> libertyStage(const Run &run);
// Measures the pre-driver edge of kShapeDriver at kShapeCorner and writes the configuration's shape file.
void shapeStage(const Run &run);
// Main job only: base index by bisection where none is committed, then centre checks and added points.
void refineStage(const Run &run, bool fresh);

CellInputs cellInputs(const Run &run, const std::string &corner, const std::string &cell);

struct PlannedJob {
  std::string corner, cell, folder;
  JobSpec spec;
};

// Runs the planned jobs whose folders hold no matching completion record, in forked workers. Every job's deck loads
// are checked first, so a bad index fails the stage before any worker starts or any folder changes.
void runJobs(const Run &run, const std::vector<PlannedJob> &planned);

} // namespace unceff
