#include "characterise/flow.h"
#include "characterise/sample.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "measure/unseen.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>

namespace unceff {

namespace {

namespace fs = std::filesystem;

// Points read back from ten digits are matched to the planned ones within this share
constexpr double kRecordMatch = 1e-8;

bool close(double a, double b) { return std::fabs(a - b) <= kRecordMatch * std::max(std::fabs(a), std::fabs(b)); }

struct CellPlan {
  std::string corner, cell;
  std::vector<UnseenPoint> points;
  std::vector<std::string> jobFolders;
};

SeriesKey keyOf(const Series &series) {
  return {series.cell, series.arc.input, series.arc.output, series.state.label(), series.inputEdge()};
}

// The span of a series' characterised points (input delay crossing to the later 90 % crossing) as a table on the
// index.
Table2 spanTable(const std::vector<PointRecord> &points, const SeriesKey &key, const std::string &job) {
  std::vector<Figures> series;
  for (const PointRecord &point : points)
    if (seriesOf(point) == key) {
      if (!point.ok)
        throw Error(job + ": no span for the windows, a point of the series failed: " + point.reason);
      Figures spanned;
      spanned.point = point;
      spanned.ok = true;
      spanned.delay = std::max(point.outputAt90, point.inputAt90) - point.inputAtDelay;
      series.push_back(spanned);
    }
  if (series.empty())
    throw Error(job + ": no figures of the series for the windows of its unseen points");
  return tableOf(series, &Figures::delay);
}

CellPlan planCell(const Run &run, const std::string &corner, const std::string &cell, std::vector<PlannedJob> &jobs) {
  std::string folder = run.paths(corner).cell(cell);
  CellFunction function = readFunction(folder + "/function.json");
  function = fullArcsOf(function, readCellSample(folder, function));
  CellGrid grid = readGrid(folder + "/grid.toml");
  CellPlan plan{corner, cell, unseenPoints(function, grid, run.config.seed, run.config.unseen), {}};
  std::vector<PointRecord> characterised = readPoints(folder + "/points.csv");
  // A cell without figures is not judged below; figures of another edge refuse the stage before anything runs.
  if (fs::exists(folder + "/figures.csv")) {
    std::string refusal = edgeRefusal(readFigures(folder + "/figures.csv"), run.edge.identity(),
                                      "unseen " + corner + " " + cell + " figures.csv");
    if (!refusal.empty())
      throw Error(refusal + ", so " + cell + " must be characterised and measured again with that edge");
  }

  for (const std::string &input : function.inputs) {
    JobSpec spec;
    spec.cell = cell;
    spec.inputs = {input};
    spec.name = cell + "." + input;
    for (const Series &series : seriesOf(function, input)) {
      std::vector<std::pair<double, double>> points;
      for (const UnseenPoint &point : plan.points)
        if (point.series == keyOf(series))
          points.push_back({point.slew, point.load});
      if (points.empty())
        continue;
      spec.seriesPoints[series.label()] = points;

      // A series without whole tables has its cell left out anyway; its windows then follow the last point.
      try {
        Table2 span = spanTable(characterised, keyOf(series), spec.name);
        for (const auto &[slew, load] : points)
          spec.seriesSpans[series.label()].push_back(span.lookup(slew, load));
      } catch (const Error &error) {
        std::cerr << "unseen " << corner << " " << error.what() << "; the windows follow the last point" << std::endl;
      }
    }
    if (spec.seriesPoints.empty())
      continue;
    std::string jobFolder = run.paths(corner).root + "/unseen/" + spec.name;
    plan.jobFolders.push_back(jobFolder);
    jobs.push_back({corner, cell, jobFolder, spec});
  }
  return plan;
}

// The direct run of each planned point, in plan order. A point with no record counts as a failed run, and a
// record that was not planned is an Error, because the job folder then belongs to another plan.
std::vector<DirectRun> directRuns(const CellPlan &plan) {
  std::vector<PointRecord> records;
  for (const std::string &folder : plan.jobFolders)
    for (const PointRecord &point : readPoints(folder + "/points.csv"))
      records.push_back(point);

  std::vector<DirectRun> runs;
  std::vector<bool> used(records.size(), false);
  for (const UnseenPoint &point : plan.points) {
    DirectRun run;
    run.reason = "direct run failed: no record of the run";
    for (size_t k = 0; k < records.size(); ++k)
      if (!used[k] && seriesOf(records[k]) == point.series && close(records[k].slew, point.slew) &&
          close(records[k].load, point.load)) {
        used[k] = true;
        run = directRunOf(records[k]);
        break;
      }
    runs.push_back(run);
  }
  size_t extra = static_cast<size_t>(std::count(used.begin(), used.end(), false));
  if (extra > 0)
    throw Error(plan.cell + " at " + plan.corner + ": " + std::to_string(extra) +
                " direct runs in the job folders were not planned");
  return runs;
}

double jobSeconds(const std::string &folder) {
  auto record = nlohmann::json::parse(readFile(folder + "/done.json"));
  return record.at("seconds").get<double>();
}

} // namespace

std::vector<LeftOut> unseenStage(const Run &run) {
  std::vector<PlannedJob> jobs;
  std::vector<CellPlan> plans;
  size_t points = 0;
  for (const std::string &corner : run.corners)
    for (const std::string &cell : run.cells) {
      plans.push_back(planCell(run, corner, cell, jobs));
      points += plans.back().points.size();
    }
  std::cout << "unseen: " << points << " points in " << jobs.size() << " jobs on " << run.options.jobs << " workers"
            << std::endl;
  runJobs(run, jobs);

  double seconds = 0;
  for (const PlannedJob &job : jobs)
    seconds += jobSeconds(job.folder);
  // a reused job's record holds the seconds of the run that made it
  std::cout << "unseen: " << points << " direct runs, " << formatNumber(seconds, 4)
            << " s in the workers as their completion records state" << std::endl;

  // A cell that cannot be judged gets no unseen.csv, so the liberty stage leaves it out and the check fails.
  std::vector<LeftOut> leftOut;
  for (const CellPlan &plan : plans) {
    std::string path = run.paths(plan.corner).cell(plan.cell) + "/unseen.csv";
    try {
      std::vector<Figures> figures = readFigures(run.paths(plan.corner).cell(plan.cell) + "/figures.csv");
      std::vector<UnseenRow> rows = judgeCell(plan.points, directRuns(plan), figures);
      writeUnseen(path, rows);
      for (const UnseenRow &row : rows)
        if (!row.pass)
          std::cout << "unseen miss " << plan.corner << " " << describeRow(row) << std::endl;
      std::cout << unseenSummary(plan.corner, plan.cell, rows) << std::endl;
      for (const ArcVerdict &arc : arcVerdicts(rows))
        if (arc.misses > 0)
          leftOut.push_back(
              {"unseen", plan.corner, plan.cell, arc.input, arc.output, arc.sense, "", "", arcMisses(arc)});
    } catch (const Error &error) {
      fs::remove(path);
      std::cerr << "unseen " << plan.corner << " " << plan.cell << ": not judged: " << error.what() << std::endl;
      leftOut.push_back(
          {"unseen", plan.corner, plan.cell, "", "", "", "", "", std::string("not judged: ") + error.what()});
    }
  }
  return leftOut;
}

} // namespace unceff
