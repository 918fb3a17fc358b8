#pragma once

#include "cell/function.h"
#include "common/config.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// One cell of a path, timed from one input to one output while its other inputs are held.
struct PathStage {
  std::string cell; // full name
  std::string input, output;
  std::map<std::string, int> side; // held inputs and their levels
  bool inverting = true;           // the output moves against the input in the held state
  double wire = 0;                 // metres of wire from the output to the next stage, or to the path output
  // A three-state enable stage: the one input edge that enables the output, and the level it drives
  bool enable = false;
  bool enablingEdge = false;
  int driven = -1;
  std::string label() const; // "3 a22oi_1 A1 -> Y"
};

// A path case of tests/cases/paths/: each stage's output drives the next stage's timed input directly.
struct PathCase {
  std::string path, name; // name is the file's stem and the design's name
  std::vector<PathStage> stages;
  double load = 0;            // farads at the path output
  std::vector<double> slews;  // seconds at the path input
  std::vector<bool> edges;    // the path input rises
  // The edge at a stage's output for an edge at the path input.
  bool outputRises(size_t stage, bool inputRises) const;
  bool inputRises(size_t stage, bool pathRises) const;
};

// The path set of a routed run (config/paths.toml): the paths share their input slews and output load, and each
// stage states its wire.
struct PathSet {
  std::string path;
  std::vector<double> slews; // seconds at the path input
  double load = 0;           // farads at every path output
  std::string platform;      // the flow's platform folder, variables unexpanded
  int routeIterations = 0;   // the detailed router's iteration count
  double wirePerMetre = 0;   // F/m of routed wire, for the generator's estimate
  double margin = 0;         // the estimate's factor over that figure
  double inputWire = 0;      // metres from the path input port to the first stage
  std::vector<PathCase> paths;
  const PathCase &named(const std::string &name) const; // an Error naming the known paths for another name
};

// Reads a path set of the run's kit. Besides the refusals of readPathCase: another kit, a path name that is not a Verilog name or is used twice,
// a stage without wire_um, a wire outside 1 to 1000 um, and a three-state enable stage that some path edge would
// disable instead of enable are Errors naming the file, path and stage. A stage may time a three_state_enable arc.
PathSet readPathSet(const std::string &path, const Kit &kit, const std::map<std::string, CellFunction> &functions);
std::vector<std::string> pathSetCells(const std::string &path, const Kit &kit);

// Reads a case against the functions of the build's cells, keyed by full name. A garbled file, an unknown key, an
// unknown cell, a pin the cell does not have, a side input without a level, a timed input that is also held, or a
// held state in which the timed input does not move the output is an Error naming the file and the stage.
PathCase readPathCase(const std::string &path, const Kit &kit, const std::map<std::string, CellFunction> &functions);

// The cells that a case's stages name, by full name, each once in the order of the stages. Only the stage list is
// read here, and readPathCase checks the rest.
std::vector<std::string> pathCaseCells(const std::string &path, const Kit &kit);

// Short cell name, without the library prefix.
std::string shortCellName(const std::string &cell);

} // namespace unceff
