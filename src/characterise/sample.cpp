#include "characterise/sample.h"
#include "characterise/series.h"
#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <tuple>
#include <toml++/toml.hpp>

namespace unceff {

namespace {

// figures and indices keep ten digits, so an index value is matched to this share of itself
constexpr double indexMatch = 1e-6;

std::string listed(const std::vector<std::string> &names) {
  std::string text;
  for (const std::string &name : names)
    text += (text.empty() ? "" : ", ") + name;
  return text;
}

std::string listed(const std::set<std::string> &names) { return listed(std::vector<std::string>(names.begin(), names.end())); }

// The index value within indexMatch of wanted, or an Error.
double indexPoint(const std::vector<double> &axis, double wanted, const std::string &what) {
  for (double value : axis)
    if (std::fabs(value - wanted) <= indexMatch * wanted)
      return value;
  throw Error(what + " " + formatNumber(wanted, 10) + " is not an index point");
}

} // namespace

Sample readSample(const std::string &path, const Config &config) {
  toml::table file = readTomlFile(path);
  Sample sample;
  sample.path = path;
  for (const auto &[key, value] : file)
    if (key.str() != "full" && key.str() != "transients" && key.str() != "study")
      throw Error(path + ": " + std::string(key.str()) +
                  " is not an entry of a sample (known: full, transients, study)");

  const toml::table *full = file["full"].as_table();
  if (!full || full->empty())
    throw Error(path + ": no [full] table of cells and their inputs");
  for (const auto &[key, value] : *full) {
    std::string entry = "full." + std::string(key.str());
    std::string cell = config.kit.cellName(std::string(key.str()));
    if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end())
      throw Error(path + ": " + entry + ": " + cell + " is not a cell of " + config.path);
    if (sample.full.count(cell))
      throw Error(path + ": " + entry + ": " + cell + " is named twice");
    const toml::array *inputs = value.as_array();
    if (!inputs || inputs->empty())
      throw Error(path + ": " + entry + " is not a list of inputs");
    std::vector<std::string> &names = sample.full[cell];
    for (const auto &item : *inputs) {
      auto name = item.value<std::string>();
      if (!name || name->empty())
        throw Error(path + ": " + entry + " holds an entry that is not an input name");
      if (std::find(names.begin(), names.end(), *name) != names.end())
        throw Error(path + ": " + entry + " names " + *name + " twice");
      names.push_back(*name);
    }
  }

  const toml::table *transients = file["transients"].as_table();
  if (!transients || transients->empty())
    throw Error(path + ": no [transients] table of counts by corner");
  for (const auto &[key, value] : *transients) {
    std::string corner(key.str());
    sample.transients[corner] = static_cast<long>(countOf(value, path + ": transients." + corner, 1));
  }
  return sample;
}

std::set<std::string> fullInputs(const Sample *sample, const CellFunction &function) {
  if (!sample)
    return {function.inputs.begin(), function.inputs.end()};
  auto found = sample->full.find(function.cell);
  if (found == sample->full.end())
    return {};
  std::set<std::string> full;
  for (const std::string &input : found->second) {
    if (std::find(function.inputs.begin(), function.inputs.end(), input) == function.inputs.end())
      throw Error(sample->path + ": full." + function.cell + " names " + input + ", which is not an input of the cell (" +
                  listed(function.inputs) + ")");
    full.insert(input);
  }
  return full;
}

std::set<std::string> arcClasses(const CellFunction &function, const std::set<std::string> &inputs) {
  std::set<std::string> classes;
  // a three-state enable and disable differ in sense too, so the senses of one input count within one type
  std::map<std::tuple<std::string, std::string, std::string>, std::set<std::string>> senses;
  for (const Arc &arc : function.arcs) {
    if (!inputs.count(arc.input))
      continue;
    classes.insert(arc.type + " " + arc.sense + " to " + arc.output);
    senses[{arc.input, arc.output, arc.type}].insert(arc.sense);
  }
  for (const auto &[key, found] : senses)
    if (found.count("positive_unate") && found.count("negative_unate"))
      classes.insert(std::get<2>(key) + " both senses of one input to " + std::get<1>(key));
  return classes;
}

std::vector<std::string> missingClasses(const CellFunction &function, const std::set<std::string> &full) {
  std::set<std::string> all = arcClasses(function, {function.inputs.begin(), function.inputs.end()});
  std::set<std::string> covered = arcClasses(function, full);
  std::vector<std::string> missing;
  for (const std::string &name : all)
    if (!covered.count(name))
      missing.push_back(name);
  return missing;
}

void requireCoverage(const Sample &sample, const CellFunction &function, const std::set<std::string> &full) {
  std::vector<std::string> missing = missingClasses(function, full);
  if (missing.empty())
    return;
  std::string named = full.empty() ? "no input" : listed(full);
  throw Error(sample.path + ": the sample misses the arc class '" + missing.front() + "' of " + function.cell +
              " (in full: " + named + "; missed: " + listed(missing) + ")");
}

std::vector<std::pair<double, double>> pinPoints(const CellGrid &grid, const std::string &output) {
  const std::vector<double> &loads = grid.loadsOf(output);
  if (grid.slews.empty() || loads.size() < 2)
    throw Error("index of " + grid.cell + " at " + grid.corner + " has too few points for the pin capacitance of " +
                output);
  std::string where = "index of " + grid.cell + " at " + grid.corner + ":";
  double slew = indexPoint(grid.slews, std::sqrt(grid.slews.front() * grid.slews.back()), where + " the middle slew");
  double load = indexPoint(loads, std::sqrt(loads.front() * loads.back()), where + " the middle load of " + output);
  auto above = std::upper_bound(loads.begin(), loads.end(), load);
  if (above == loads.end())
    throw Error(where + " no load of " + output + " above the middle");
  return {{slew, load}, {slew, *above}};
}

std::vector<JobSpec> planCell(const CellFunction &function, const CellGrid &grid, const std::set<std::string> &full) {
  std::vector<JobSpec> jobs;
  JobSpec pin;
  pin.cell = function.cell;
  pin.name = function.cell + ".pin";
  for (const std::string &input : function.inputs) {
    JobSpec spec;
    spec.cell = function.cell;
    spec.inputs = {input};
    spec.name = function.cell + "." + input;
    bool threeState = false;
    for (const Arc &arc : function.arcs) {
      if (arc.input != input || !grid.loads.count(arc.output) || spec.points.count(arc.output))
        continue;
      threeState = threeState || arc.threeState();
      std::vector<std::pair<double, double>> &points = spec.points[arc.output];
      if (!full.count(input)) {
        points = pinPoints(grid, arc.output);
        continue;
      }
      for (double slew : grid.slews)
        for (double load : grid.loads.at(arc.output))
          points.push_back({slew, load});
    }
    if (spec.points.empty())
      continue;
    // A three-state input needs a deck of its own, so it keeps its job.
    if (full.count(input) || threeState) {
      jobs.push_back(spec);
      continue;
    }
    pin.inputs.push_back(input);
    pin.points.insert(spec.points.begin(), spec.points.end());
  }
  if (!pin.inputs.empty())
    jobs.push_back(pin);
  return jobs;
}

long transientsOf(const CellFunction &function, const std::vector<JobSpec> &jobs) {
  long count = 0;
  for (const JobSpec &job : jobs)
    for (const Series &series : seriesOf(function, job)) {
      auto found = job.points.find(series.arc.output);
      if (found != job.points.end())
        count += static_cast<long>(found->second.size());
    }
  return count;
}

std::string transientsLine(const Sample *sample, const std::string &corner, long planned, bool everyCell) {
  std::string count = std::to_string(planned) + " transients";
  if (!sample)
    return count + ", every input in full";
  auto stated = sample->transients.find(corner);
  if (stated == sample->transients.end())
    throw Error(sample->path + ": transients." + corner + " is missing (the sample on the committed index gives " +
                std::to_string(planned) + ")");
  if (!everyCell)
    return count + " for part of the configured cells, so the sample's " + std::to_string(stated->second) +
           " is not compared";
  if (stated->second != planned)
    throw Error(sample->path + ": transients." + corner + " states " + std::to_string(stated->second) +
                ", the sample on the committed index gives " + std::to_string(planned));
  return count + ", as " + sample->path + " states";
}

std::string cellSampleFile(const std::string &cellFolder) { return cellFolder + "/sample.json"; }

nlohmann::json toJson(const CellSample &record) {
  return {{"sample", record.sample}, {"full", record.full}, {"pin", record.pin}};
}

CellSample readCellSample(const std::string &cellFolder, const CellFunction &function) {
  std::string path = cellSampleFile(cellFolder);
  if (!std::filesystem::exists(path))
    throw Error(path + " is missing (`unceff characterise` writes it)");
  CellSample record;
  try {
    nlohmann::json json = nlohmann::json::parse(readFile(path));
    record.sample = json.at("sample").get<std::string>();
    record.full = json.at("full").get<std::vector<std::string>>();
    record.pin = json.at("pin").get<std::vector<std::string>>();
  } catch (const nlohmann::json::exception &error) {
    throw Error(path + ": " + error.what());
  }
  std::vector<std::string> named = record.full;
  named.insert(named.end(), record.pin.begin(), record.pin.end());
  std::sort(named.begin(), named.end());
  std::vector<std::string> inputs = function.inputs;
  std::sort(inputs.begin(), inputs.end());
  if (named != inputs)
    throw Error(path + ": full and pin inputs (" + listed(named) + ") are not the inputs of " + function.cell + " (" +
                listed(inputs) + ")");
  return record;
}

CellFunction fullArcsOf(const CellFunction &function, const CellSample &record) {
  CellFunction full = function;
  full.arcs.clear();
  for (const Arc &arc : function.arcs)
    if (std::find(record.full.begin(), record.full.end(), arc.input) != record.full.end())
      full.arcs.push_back(arc);
  return full;
}

} // namespace unceff
