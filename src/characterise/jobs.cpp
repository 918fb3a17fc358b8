#include "characterise/jobs.h"
#include "characterise/tristate.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sys/wait.h>
#include <unistd.h>

namespace unceff {

namespace {

// Window after the input ramp for the first point of a series, and the margin on the previous point's figure.
constexpr double firstWindow = 2e-9;
constexpr double windowMargin = 2.0;
constexpr double shortestWindow = 20e-12;
// Progress lines a job prints, spread over its points
constexpr int progressLines = 10;

} // namespace

nlohmann::json toJson(const JobSpec &spec) {
  nlohmann::json points = nlohmann::json::object();
  for (const auto &[output, pairs] : spec.points) {
    nlohmann::json list = nlohmann::json::array();
    for (const auto &[slew, load] : pairs)
      list.push_back({formatNumber(slew, 12), formatNumber(load, 12)});
    points[output] = list;
  }
  nlohmann::json result = {{"name", spec.name}, {"cell", spec.cell}, {"inputs", spec.inputs}, {"points", points}};
  // only a job with points a series writes them, so the records of every other job stay valid
  if (!spec.seriesPoints.empty()) {
    nlohmann::json series = nlohmann::json::object();
    for (const auto &[label, pairs] : spec.seriesPoints) {
      nlohmann::json list = nlohmann::json::array();
      for (const auto &[slew, load] : pairs)
        list.push_back({formatNumber(slew, 12), formatNumber(load, 12)});
      series[label] = list;
    }
    result["series"] = series;
  }
  if (!spec.seriesSpans.empty()) {
    nlohmann::json spans = nlohmann::json::object();
    for (const auto &[label, values] : spec.seriesSpans) {
      nlohmann::json list = nlohmann::json::array();
      for (double span : values)
        list.push_back(formatNumber(span, 12));
      spans[label] = list;
    }
    result["spans"] = spans;
  }
  return result;
}

std::vector<Series> seriesOf(const CellFunction &function, const JobSpec &spec) {
  std::vector<Series> found;
  for (const std::string &input : spec.inputs)
    for (const Series &one : seriesOf(function, input))
      found.push_back(one);
  return found;
}

const std::vector<std::pair<double, double>> *pointsOf(const JobSpec &spec, const Series &series) {
  if (!spec.seriesPoints.empty()) {
    auto found = spec.seriesPoints.find(series.label());
    return found == spec.seriesPoints.end() ? nullptr : &found->second;
  }
  auto found = spec.points.find(series.arc.output);
  return found == spec.points.end() ? nullptr : &found->second;
}

std::string jobHash(const CellInputs &inputs, const JobSpec &spec) {
  const EngineSettings &engine = inputs.context.engine;
  std::string counts = std::to_string(engine.steps) + " " + std::to_string(engine.windowDoublings);
  // only a cell with an own capacitance hashes it, so the records of every other job stay valid
  for (const auto &[output, farads] : inputs.context.cell.ownCapacitance)
    counts += " own " + output + " " + formatNumber(farads, 12);
  bool threeState = false;
  for (const Series &one : seriesOf(inputs.function, spec))
    threeState = threeState || one.arc.threeState();
  std::string deck = threeState ? tristateDeck(inputs.context) : arcDeck(inputs.context);
  // the deck holds the pull open, and the disable points alter it to this value
  if (threeState)
    counts += " pull " + formatNumber(kDisablePull, 12);
  counts += " edge " + inputs.context.edge.identity() + inputs.context.edge.pointsText();
  return hashText(deck + "\n" + inputs.netlist + "\n" + inputs.cornerJson + "\n" + counts + "\n" +
                  toJson(spec).dump());
}

bool jobComplete(const std::string &folder, const std::string &hash, const std::string &edge) {
  std::string record = folder + "/done.json";
  if (!std::filesystem::exists(record) || !std::filesystem::exists(folder + "/points.csv"))
    return false;
  try {
    auto json = nlohmann::json::parse(readFile(record));
    if (json.at("hash").get<std::string>() != hash || json.at("bench_edge").get<std::string>() != edge)
      return false;
    for (const PointRecord &point : readPoints(folder + "/points.csv"))
      if (point.benchEdge != edge)
        return false;
    return true;
  } catch (const std::exception &) {
    return false;
  }
}

double jobWork(const CellInputs &inputs, const JobSpec &spec) {
  size_t transients = 0;
  for (const Series &one : seriesOf(inputs.function, spec))
    if (const auto *points = pointsOf(spec, one))
      transients += points->size();
  size_t devices = 0;
  for (const std::string &line : split(inputs.netlist, '\n'))
    if (!line.empty() && (line[0] == 'X' || line[0] == 'x' || line[0] == 'M' || line[0] == 'm'))
      ++devices;
  return double(transients) * double(std::max<size_t>(1, devices));
}

double deckLoad(const CellView &cell, const std::string &output, double load) {
  return load - cell.ownCapacitanceOf(output);
}

void checkJobLoads(const CellInputs &inputs, const JobSpec &spec) {
  const CellView &cell = inputs.context.cell;
  for (const Series &one : seriesOf(inputs.function, spec)) {
    const auto *points = pointsOf(spec, one);
    if (!points)
      continue;
    for (const auto &[slew, load] : *points)
      checkDeckLoad(cell, one, slew, load, deckLoad(cell, one.arc.output, load));
  }
}

std::string ownCapacitanceFile(const std::string &output) { return "own_capacitance_" + output + ".txt"; }

std::map<std::string, double> readOwnCapacitance(const std::string &cellFolder, const CellView &cell) {
  std::map<std::string, double> found;
  for (const std::string &output : cell.outputs()) {
    std::string path = cellFolder + "/" + ownCapacitanceFile(output);
    if (!std::filesystem::exists(path))
      continue;
    double farads = parseNumber(readFile(path), path);
    if (!(farads > 0))
      throw Error(path + ": own capacitance " + formatNumber(farads * 1e15, 4) + " fF of " + cell.name + " " + output +
                  " is not positive");
    found[output] = farads;
  }
  return found;
}

void requireOwnCapacitance(const CellFunction &function, const CellView &cell) {
  for (size_t column = 0; column < function.outputs.size(); ++column) {
    const std::string &output = function.outputs[column];
    bool floats = std::any_of(function.truth.begin(), function.truth.end(),
                              [&](const std::vector<int> &row) { return column < row.size() && row[column] < 0; });
    bool has = cell.ownCapacitance.count(output) > 0;
    if (floats && !has)
      throw Error(cell.name + ": " + output + " floats in some input state and has no own capacitance (" +
                  ownCapacitanceFile(output) + " in the cell's build folder, measured with the driver off)");
    if (!floats && has)
      throw Error(cell.name + ": " + output + " never floats but has an own capacitance of " +
                  formatNumber(cell.ownCapacitance.at(output) * 1e15, 4) + " fF");
  }
}

void enterRunFolder(const std::string &folder) {
  std::filesystem::create_directories(folder);
  if (chdir(folder.c_str()) != 0)
    throw Error("cannot enter the run folder " + folder);
}

int runJob(const CellInputs &inputs, const JobSpec &spec, const std::string &folder) {
  checkJobLoads(inputs, spec);
  enterRunFolder(folder);
  std::filesystem::remove(folder + "/done.json");
  std::string hash = jobHash(inputs, spec);

  // a worker loads one deck, so a job's series are either all three-state or none
  std::vector<Series> series = seriesOf(inputs.function, spec);
  size_t threeState = std::count_if(series.begin(), series.end(), [](const Series &one) { return one.arc.threeState(); });
  if (threeState > 0 && threeState < series.size())
    throw Error(spec.name + ": the job has three-state and other arcs, which need two decks in one worker");
  Session session(inputs.context.kit.spiceInit);
  std::unique_ptr<ArcBench> arcBench;
  std::unique_ptr<TristateBench> tristateBench;
  if (threeState > 0)
    tristateBench = std::make_unique<TristateBench>(session, inputs.context);
  else
    arcBench = std::make_unique<ArcBench>(session, inputs.context);
  size_t total = 0;
  for (const Series &one : series)
    if (const auto *points = pointsOf(spec, one))
      total += points->size();

  std::ofstream stream(folder + "/points.csv", std::ios::trunc);
  stream << pointsHeader() << "\n";
  int failed = 0;
  size_t done = 0, nextReport = 1;
  auto started = std::chrono::steady_clock::now();
  for (const Series &one : series) {
    const auto *points = pointsOf(spec, one);
    if (!points)
      continue;
    // The window follows the last good point of the series, scaled up by the load, or the span that the tables
    // give where the job holds one. Points drawn across the index jump in load, and a window scaled by the jump
    // (200 times on buf_8) leaves too few steps on the output's edge for Cp.
    auto spans = spec.seriesSpans.find(one.label());
    if (spans != spec.seriesSpans.end() && spans->second.size() != points->size())
      throw Error(spec.name + ": " + one.label() + " has " + std::to_string(spans->second.size()) + " spans for " +
                  std::to_string(points->size()) + " points");
    double lastSpan = 0, lastLoad = 0;
    for (size_t k = 0; k < points->size(); ++k) {
      auto [slew, load] = (*points)[k];
      double window = firstWindow;
      if (spans != spec.seriesSpans.end())
        window = std::max(shortestWindow, windowMargin * spans->second[k]);
      else if (lastSpan > 0)
        window = std::max(shortestWindow, windowMargin * lastSpan * std::max(1.0, load / lastLoad));
      double cl = deckLoad(inputs.context.cell, one.arc.output, load);
      PointRecord point = tristateBench ? tristateBench->simulate(one, slew, load, cl, window)
                                        : arcBench->simulate(one, slew, load, cl, window);
      if (point.ok) {
        lastSpan = std::max(point.outputAt90, point.inputAt90) - point.inputAtDelay;
        lastLoad = load;
      } else {
        ++failed;
        std::cerr << spec.name << ": failed point: " << point.reason << "\n";
      }
      stream << toCsvRow(point) << "\n";
      stream.flush();
      ++done;
      if (done * progressLines >= nextReport * total) {
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        std::cerr << spec.name << ": " << done << "/" << total << " points, " << formatNumber(seconds, 3) << " s\n";
        while (done * progressLines >= nextReport * total)
          ++nextReport;
      }
    }
  }
  stream.close();
  if (!stream)
    throw Error("cannot write " + folder + "/points.csv");
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  nlohmann::json record = {{"hash", hash}, {"bench_edge", inputs.context.edge.identity()}, {"points", done},
                           {"failed", failed}, {"seconds", seconds}};
  writeFileAtomic(folder + "/done.json", record.dump(2) + "\n");
  return failed;
}

std::vector<std::string> runForked(const std::vector<std::string> &names, int width,
                                   const std::function<int(size_t)> &task) {
  std::map<pid_t, size_t> running;
  std::map<size_t, std::chrono::steady_clock::time_point> started;
  std::vector<std::string> failed;
  size_t next = 0, finished = 0;
  width = std::max(1, width);
  std::cout.flush();
  std::cerr.flush();
  while (next < names.size() || !running.empty()) {
    while (next < names.size() && int(running.size()) < width) {
      pid_t child = fork();
      if (child < 0)
        throw Error("fork failed for " + names[next]);
      if (child == 0) {
        int status = 1;
        try {
          status = task(next) == 0 ? 0 : 3;
        } catch (const std::exception &error) {
          std::cerr << names[next] << ": " << error.what() << "\n";
          status = 2;
        }
        std::cout.flush();
        std::cerr.flush();
        _exit(status);
      }
      running[child] = next;
      started[next] = std::chrono::steady_clock::now();
      ++next;
    }
    int status = 0;
    pid_t child = waitpid(-1, &status, 0);
    if (child < 0)
      throw Error("waitpid failed");
    auto found = running.find(child);
    if (found == running.end())
      continue;
    size_t index = found->second;
    running.erase(found);
    ++finished;
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started[index]).count();
    std::string verdict = "done";
    if (WIFEXITED(status) && WEXITSTATUS(status) == 3)
      verdict = "done with failed points";
    else if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
      verdict = WIFSIGNALED(status) ? "killed by signal " + std::to_string(WTERMSIG(status))
                                    : "failed (exit " + std::to_string(WEXITSTATUS(status)) + ")";
    if (verdict != "done")
      failed.push_back(names[index] + ": " + verdict);
    std::cout << "[" << finished << "/" << names.size() << "] " << names[index] << ": " << verdict << ", "
              << formatNumber(seconds, 3) << " s" << std::endl;
  }
  return failed;
}

} // namespace unceff
