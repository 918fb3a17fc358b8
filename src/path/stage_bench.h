#pragma once

#include "characterise/flow.h"
#include "extract/cellview.h"
#include "liberty/header.h"
#include "path/case.h"

#include <string>
#include <vector>

namespace unceff {

// The X line of a stage's extracted cell, with its timed input and output on those nodes, each held input on the
// node prefix plus the pin in lower case, each output off the path on that name plus "_open", and the supplies on
// vpwr and vgnd. A view of another cell, or a port that is none of these, is an Error led by where.
std::string stageCellLine(const std::string &instance, const PathStage &stage, const CellView &view,
                          const std::string &input, const std::string &output, const std::string &prefix,
                          const std::string &where);
// A DC source for each held input of the stage, on the nodes of stageCellLine
std::string stageSideSources(const PathStage &stage, const std::string &prefix, const Corner &corner);

// One stage of a path alone in ngspice: the driver's extracted cell on node in, driven by the run's input edge, into
// the next stage's extracted cell on node out, whose output carries cload. The last stage drives cload directly.
// Every held input is a DC source and every output off the path floats on a node of its own.
std::string stageDeck(const std::string &root, const PathCase &path, size_t stage, const Kit &kit, const Corner &corner,
                      const std::vector<CellView> &views);

struct StagePoint {
  bool pathRises = true;
  double inputSlew = 0; // seconds at the driver's input
  double load = 0;      // farads of cload
  double window = 0;    // the first window past the edge, doubled while out ends short
};

// The driver's delay from its input's delay threshold to its output's, and its output slew, in seconds.
struct BenchTiming {
  double delay = 0, slew = 0;
};

// Runs every point of one stage in one forked ngspice worker with its folder under folder, and returns the timings
// in the order of points. A point that does not settle within the engine's window doublings, or whose node misses
// a threshold, is an Error naming the stage and the point.
std::vector<BenchTiming> runStageBench(const Run &run, const PathCase &path, size_t stage, const std::string &corner,
                                       const std::vector<StagePoint> &points, const std::string &folder);

// The CSV that runStageBench writes for a stage under folder, and its reading. A garbled row or a row count other
// than count is an Error naming the file.
std::string stageBenchFile(const PathCase &path, size_t stage, const std::string &corner, const std::string &folder);
std::vector<BenchTiming> readStageBench(const std::string &file, size_t count);

} // namespace unceff
