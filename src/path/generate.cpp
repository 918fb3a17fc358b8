#include "path/generate.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "path/timing.h"
#include "study/predict.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

namespace unceff {

namespace {

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }
std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 4) + " fF"; }

// rows of the core; the stages sit on the middle one, so that wires can pass above and below
constexpr int kRows = 3;
constexpr int kStageRow = 1;

int sitesOf(double length) { return int(std::lround(length / kSiteWidth)); }

int cellSites(const CellView &view) {
  if (view.area <= 0)
    throw Error(view.name + " has no area in its extracted view");
  double width = view.area * 1e-12 / kRowHeight;
  return int(std::ceil(width / kSiteWidth - 1e-6));
}

} // namespace

CornerCells readCornerCells(const Run &run, const std::string &corner, const std::vector<std::string> &cells) {
  BuildPaths paths = run.paths(corner);
  CornerCells result;
  for (const std::string &cell : cells) {
    std::string folder = paths.cell(cell);
    for (const std::string &file : {folder + "/grid.toml", folder + "/figures.csv", paths.extract() + "/" + cell + ".json"})
      if (!std::filesystem::exists(file))
        throw Error(corner + " " + shortCellName(cell) + ": no " + file + " (characterise and measure the cell first)");
    CellData data;
    data.grid = readGrid(folder + "/grid.toml");
    data.figures = readFigures(folder + "/figures.csv");
    data.view = readCellView(paths.extract() + "/" + cell + ".json");
    data.view.ownCapacitance = readOwnCapacitance(folder, data.view);
    result[cell] = data;
  }
  return result;
}

double wireEstimate(const PathSet &set, double wire) { return wire * set.wirePerMetre * set.margin; }

double largestCin(const CellData &cell, const std::string &input, const std::string &where) {
  double largest = 0;
  bool found = false;
  for (const Figures &figures : cell.figures)
    if (figures.ok && figures.point.input == input && std::isfinite(figures.cin)) {
      largest = found ? std::max(largest, figures.cin) : figures.cin;
      found = true;
    }
  if (!found || largest <= 0)
    throw Error(where + ": no Cin of " + shortCellName(cell.view.name) + " " + input + " in its figures");
  return largest;
}

double stageLoad(const PathSet &set, const PathCase &path, size_t stage, const CornerCells &cells) {
  const PathStage &driver = path.stages.at(stage);
  std::string where = path.name + " stage " + std::to_string(stage + 1);
  double load = wireEstimate(set, driver.wire) + cells.at(driver.cell).view.ownCapacitanceOf(driver.output);
  if (stage + 1 < path.stages.size()) {
    const PathStage &receiver = path.stages[stage + 1];
    load += largestCin(cells.at(receiver.cell), receiver.input, where);
  } else {
    load += path.load;
  }
  return load;
}

std::string stageRefusal(double load, double topLoad, double slew, double slewLow, double slewHigh) {
  if (!(load <= topLoad))
    return "load " + femtofarads(load) + " lies above the top load index " + femtofarads(topLoad);
  if (!(slew >= slewLow))
    return "input slew " + picoseconds(slew) + " lies below the slew axis, which starts at " + picoseconds(slewLow);
  if (!(slew <= slewHigh))
    return "input slew " + picoseconds(slew) + " lies above the slew axis, which ends at " + picoseconds(slewHigh);
  return "";
}

std::vector<StageEstimate> estimatePath(const PathSet &set, const PathCase &path, const CornerCells &cells,
                                        const std::string &corner, bool pathRises, double slew) {
  std::vector<StageEstimate> stages;
  double inputSlew = slew;
  for (size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage &stage = path.stages[k];
    auto found = cells.find(stage.cell);
    if (found == cells.end())
      throw Error(path.name + " at " + corner + ": no tables of " + shortCellName(stage.cell));
    const CellData &data = found->second;
    std::string where = set.path + ": path " + path.name + " at " + corner + ", " + (pathRises ? "rising" : "falling") +
                        " input of " + picoseconds(slew) + ", stage " + std::to_string(k + 1) + " (" + stage.label() + ")";

    StageEstimate estimate;
    estimate.stage = k;
    estimate.inputRises = path.inputRises(k, pathRises);
    estimate.outputRises = path.outputRises(k, pathRises);
    estimate.inputSlew = inputSlew;
    estimate.load = stageLoad(set, path, k, cells);
    const std::vector<double> &loads = data.grid.loadsOf(stage.output);
    estimate.topLoad = loads.back();
    estimate.slewLow = data.grid.slews.front();
    estimate.slewHigh = data.grid.slews.back();
    estimate.refusal = stageRefusal(estimate.load, estimate.topLoad, inputSlew, estimate.slewLow, estimate.slewHigh);
    if (!estimate.refusal.empty())
      throw Error(where + ": " + estimate.refusal + ", so the stage lies outside its tables");

    SeriesTables tables = seriesTables(data.figures, stage.input, stage.output, SideState{stage.side}.label(),
                                       estimate.inputRises ? "rise" : "fall", where);
    estimate.delay = tables.delay.lookup(inputSlew, estimate.load);
    estimate.outputSlew = tables.transition.lookup(inputSlew, estimate.load);
    if (!(estimate.delay > 0) || !(estimate.outputSlew > 0))
      throw Error(where + ": the tables give a delay of " + picoseconds(estimate.delay) + " and a slew of " +
                  picoseconds(estimate.outputSlew));
    inputSlew = estimate.outputSlew;
    stages.push_back(estimate);
  }
  return stages;
}

std::string pathPlacement(const PathSet &set, const PathCase &path, const CornerCells &cells) {
  std::string text = "# placement of " + path.name + ", written by unceff (src/path/generate.cpp)\n";
  text += "design " + path.name + "\n";
  std::string places, pins;
  int site = sitesOf(set.inputWire);
  pins += "pin " + pathNet(0) + " left " + std::to_string(kStageRow) + "\n";
  for (size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage &stage = path.stages[k];
    places += "place " + pathInstance(k) + " " + std::to_string(kStageRow) + " " + std::to_string(site) + "\n";
    // held ports below their cell, two sites apart
    int port = site;
    for (const auto &[pin, level] : stage.side) {
      pins += "pin " + sidePort(k, pin) + " bottom " + std::to_string(port) + "\n";
      port += 2;
    }
    site += cellSites(cells.at(stage.cell).view) + std::max(1, sitesOf(stage.wire));
  }
  pins += "pin " + pathNet(path.stages.size()) + " right " + std::to_string(kStageRow) + "\n";
  text += "core " + std::to_string(kRows) + " " + std::to_string(site) + "\n";
  return text + places + pins;
}

} // namespace unceff
