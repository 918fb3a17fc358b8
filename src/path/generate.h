#pragma once

#include "characterise/flow.h"
#include "extract/cellview.h"
#include "measure/index.h"
#include "measure/point.h"
#include "path/case.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// What the generator reads of one cell at one corner of a build.
struct CellData {
  CellGrid grid;
  std::vector<Figures> figures;
  CellView view; // with the own capacitance of a three-state output filled in
};
using CornerCells = std::map<std::string, CellData>; // by full cell name

// The cells' index, figures and views from the corner's build folder. A cell without them is an Error naming the
// file that is missing.
CornerCells readCornerCells(const Run &run, const std::string &corner, const std::vector<std::string> &cells);

// One stage at one path edge and input slew, as the tables give it before routing.
struct StageEstimate {
  size_t stage = 0;
  bool inputRises = true, outputRises = true;
  double inputSlew = 0;           // seconds, at the stage's timed input
  double load = 0;                // farads the driver's tables are looked up at
  double topLoad = 0;             // the driver output's top load index
  double slewLow = 0, slewHigh = 0; // the driver's slew axis
  double delay = 0, outputSlew = 0;
  std::string refusal; // why the stage lies outside its tables, empty when inside
};

// The estimated capacitance of a routed wire: its length at the set's figure per metre, times the margin.
double wireEstimate(const PathSet &set, double wire);

// The largest Cin that the figures of one input hold, over every series and point.
double largestCin(const CellData &cell, const std::string &input, const std::string &where);

// The load of a stage: its wire's estimate, the receiver's largest Cin (or the path load for the last stage),
// and for a three-state output the output's own capacitance, because its tables are indexed by the whole net.
double stageLoad(const PathSet &set, const PathCase &path, size_t stage, const CornerCells &cells);

// Empty when the load lies at or below the top load index and the input slew inside the slew axis; otherwise
// the bound that was passed.
std::string stageRefusal(double load, double topLoad, double slew, double slewLow, double slewHigh);

// Every stage of one path edge and input slew, each input slew from the stage before at its estimated load.
// A stage outside its tables is an Error naming the path, corner, edge, input slew, stage and bound.
std::vector<StageEstimate> estimatePath(const PathSet &set, const PathCase &path, const CornerCells &cells,
                                        const std::string &corner, bool pathRises, double slew);

// The placement file of tcl/route.tcl: the stages in one row, each stage's wire as the gap to the next cell.
std::string pathPlacement(const PathSet &set, const PathCase &path, const CornerCells &cells);

// Site and row of the platform's unithd site, metres
constexpr double kSiteWidth = 0.46e-6;
constexpr double kRowHeight = 2.72e-6;

} // namespace unceff
