#include "path/dcalc_cells.h"
#include "characterise/jobs.h"
#include "characterise/sample.h"
#include "common/error.h"
#include "liberty/assemble.h"
#include "measure/index.h"
#include "measure/measure.h"
#include "path/nets.h"

#include <algorithm>
#include <filesystem>

namespace unceff {

DcalcCells readDcalcCells(const Run &run, const std::string &corner, const std::vector<std::string> &cells) {
  BuildPaths paths = run.paths(corner);
  DcalcCells result;
  for (const std::string &cell : cells) {
    std::string folder = paths.cell(cell);
    std::string view = paths.extract() + "/" + cell + ".json";
    for (const std::string &file : {folder + "/figures.csv", folder + "/grid.toml", folder + "/function.json", view})
      if (!std::filesystem::exists(file))
        throw Error(corner + " " + cell + ": no " + file + " (characterise and measure the cell first)");
    CellView cellView = readCellView(view);
    cellView.ownCapacitance = readOwnCapacitance(folder, cellView);
    CellFunction function = readFunction(folder + "/function.json");
    CellSample record = readCellSample(folder, function);
    DcalcCell data;
    data.figures = readFigures(folder + "/figures.csv");
    CellGroup group = assembleCell(cellView, function, readGrid(folder + "/grid.toml"), data.figures,
                                   {record.pin.begin(), record.pin.end()});
    for (const PinGroup &pin : group.pins)
      if (pin.direction == "input") {
        data.riseCapacitance[pin.name] = pin.riseCapacitance;
        data.fallCapacitance[pin.name] = pin.fallCapacitance;
      }
    result[cell] = data;
  }
  return result;
}

std::vector<std::string> writtenCells(const Run &run, const std::string &corner, const std::vector<std::string> &cells) {
  std::vector<std::string> written = libraryCells(run.paths(corner).liberty(corner)), kept;
  for (const std::string &cell : cells)
    if (std::find(written.begin(), written.end(), cell) != written.end())
      kept.push_back(cell);
  return kept;
}

} // namespace unceff
