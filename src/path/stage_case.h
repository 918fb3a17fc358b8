#pragma once

#include "characterise/flow.h"
#include "extract/cellview.h"
#include "path/case.h"
#include "path/dcalc.h"
#include "path/stage_bench.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// One stage of a path case, run alone into its real receiver and into the receiver's models (tests/cases/stage_case/).
struct StageCase {
  std::string path, name;                     // the file and its stem
  std::string pathCase;                       // the path case file, resolved against the case file's folder
  size_t stage = 0;                           // the driver's index among the path's stages
  std::string driver, receiver, receiverLoad; // full cell names of that stage and the two after it
  std::vector<bool> edges;                    // the path input rises
  std::vector<double> slews;                  // seconds at the path input
};

// Reads a stage case on its own. A garbled file, an unknown or missing key, a stage number below 1, a cell that is
// not a name, an edge other than rise or fall, a slew that is not positive, and an edge or slew named twice are
// Errors naming the file.
StageCase readStageCase(const std::string &path, const Kit &kit);

// The case against its path: the driver stage must have a receiver and a stage after that, and the three cells must
// be the path's own there. Anything else is an Error naming both files.
void matchStageCase(const StageCase &stageCase, const PathCase &path);

// The driver's five loads, each on its own copy of the driver: the real receiver cell with its own real load, (a)
// and (b) as plain capacitors, and (c) as switched capacitors with the pieces of the 10/50/90 tables and of the
// Liberty 20/50/80 definition.
enum class StageLoad { real, liberty, cin, piecewise, libertyPieces };
const std::vector<StageLoad> &stageLoads();
std::string stageLoadName(StageLoad load); // "(i) real receiver", "(a) Liberty" ...
std::string stageLoadNode(StageLoad load); // "out_real" ...

// The two-piece switched receiver of spice/receiver.sp on node, with its edge and pieces read from nodes, so that one
// loaded deck takes every point by alter: direction (1 for a rising edge, -1 for a falling one), split (the delay
// threshold in volts), and NAME_first and NAME_second (each piece in fF). The first piece applies until the node has
// crossed the threshold in the edge's direction.
std::string controlledReceiver(const std::string &root, const std::string &name, const std::string &node);

// spice/stage_case.sp filled for one corner. views holds the cells of the driver, its receiver and the receiver's
// load, in that order. Every held input of each copy has a source of its own, and every output off the path floats
// on a node of its own copy.
std::string stageCaseDeck(const std::string &root, const StageCase &stageCase, const PathCase &path, const Kit &kit,
                          const Corner &corner, const std::vector<CellView> &views);

// One point of the case at one corner: where unceff's path calculation under (c) puts the stage, the receiver's
// capacitances at its own slew and load, unceff's own delay and slew for each model, and ngspice's for each load.
struct StageCasePoint {
  bool pathRises = true;
  double pathSlew = 0;
  bool inputRises = true, outputRises = true; // at the driver
  double inputSlew = 0;                       // at the driver, from the settled path under (c)
  double receiverSlew = 0, receiverLoad = 0;  // where the receiver's pieces are looked up
  double split = 0.5;                         // the receiver's delay threshold as a share of its edge
  std::map<StageLoad, std::vector<ReceiverPiece>> pieces; // every load but the real one
  std::map<StageLoad, StageTiming> table;                 // unceff's own, every load but the real one
  std::map<StageLoad, BenchTiming> spice;                 // every load
  double window = 0;                                      // the first window past the edge
};

// The points of the case at one corner from unceff's own delay calculation on the build's figures, without
// ngspice. A path that does not settle within passLimit passes, a receiver outside its tables or a cell without
// figures is an Error naming the case, the corner and the point.
std::vector<StageCasePoint> stageCasePoints(const Run &run, const StageCase &stageCase, const PathCase &path,
                                            const std::string &corner, int passLimit);

// The alter commands that set the deck's input edge, capacitors and switched pieces for one point, ahead of its
// transient that stops at stop.
std::vector<std::string> stageCaseAlters(const StageCasePoint &point, const InputEdge &edge, const Corner &corner,
                                         double stop);

// Runs every point of one corner in one forked ngspice worker, writing the deck and its results under folder, and
// fills the ngspice timings of points. A point that does not settle within the engine's window doublings, or whose
// node misses a threshold, is an Error naming the case, corner, point and load.
void runStageCase(const Run &run, const StageCase &stageCase, const PathCase &path, const std::string &corner,
                  std::vector<StageCasePoint> &points, const std::string &folder);

} // namespace unceff
