#include "characterise/flow.h"
#include "characterise/shape.h"
#include "check/registry.h"
#include "common/error.h"
#include "path/compare.h"
#include "path/nets.h"
#include "study/study.h"

#include <CLI/CLI.hpp>
#include <iostream>
#include <map>
#include <thread>

using namespace unceff;

int main(int argc, char **argv) {
  CLI::App app{"unceff: cell characterisation with effective input and parasitic capacitance"};
  app.require_subcommand(1);
  app.footer(exitStatusHelp());
  RunOptions options;
  options.jobs = int(std::max(1u, std::thread::hardware_concurrency()));
  auto common = [&](CLI::App *command) {
    command->add_option("--root", options.root,
                        "project root, the folder that holds spice/, tcl/ and config/ (default: the current folder)");
    command->add_option("--config", options.config, "configuration file (default: ROOT/config/unceff.toml)");
    command->add_option("--kit", options.kit, "kit entry of the configuration");
    command->add_option("--corner", options.corners, "corner name, or lowest (repeatable)");
    command->add_option("--cell", options.cells, "cell name (repeatable)");
    command->add_option("--build", options.build, "build folder (default: ROOT/build)");
    command->add_option("--grids", options.grids, "folder of committed indices (default: ROOT/grids)");
    command->add_option("--jobs", options.jobs, "worker processes")->check(CLI::PositiveNumber);
    command->add_option("--edge", options.edge, "input edge instead of the configuration's: ramp or driver")
        ->check(CLI::IsMember({"ramp", "driver"}));
  };
  bool fresh = false;
  CLI::App *extract = app.add_subcommand("extract", "extract the cells from their layouts with Magic");
  CLI::App *characterise = app.add_subcommand("characterise", "read the corner, find each function, simulate the committed index");
  CLI::App *measure = app.add_subcommand("measure", "delay, slew, Cin and Cp from the recorded points, no simulator");
  CLI::App *unseen = app.add_subcommand("unseen", "direct runs at seeded unseen points against the Cin and Cp tables");
  CLI::App *liberty = app.add_subcommand("liberty", "write the Liberty of each corner, leaving out arcs that missed");
  CLI::App *run = app.add_subcommand("run", "extract, characterise, measure, unseen and liberty in order");
  CLI::App *refine = app.add_subcommand("refine", "main job: base index by bisection, then refinement of the committed index");
  CLI::App *edge = app.add_subcommand("edge", "measure the pre-driver input edge and write the configuration's shape file");
  CLI::App *study = app.add_subcommand("study", "the size-ratio study: chains of stages, Cin and Cp, d1 and d2 against the tables");
  std::string studyFile;
  study->add_option("--study", studyFile, "study settings (default: ROOT/config/study.toml)");
  refine->add_flag("--fresh", fresh, "start from the base index even where one is committed");
  std::string checkName;
  bool verbose = false;
  const std::map<std::string, OwnCheck> &checks = ownChecks();
  std::string checkNames, simulating, reading;
  for (const auto &[name, entry] : checks) {
    checkNames += (checkNames.empty() ? "" : ", ") + name;
    std::string &list = entry.simulates ? simulating : reading;
    list += (list.empty() ? "" : ", ") + name;
  }
  CLI::App *check = app.add_subcommand("check", "an own check on a finished build");
  check->add_option("name", checkName, "check to run. These run ngspice: " + simulating +
                                           ". These read the build only, no simulator: " + reading)
      ->required();
  check->add_flag("-v,--verbose", verbose, "a line for every item checked");
  std::string pathCase;
  CLI::App *path = app.add_subcommand("path", "time a path case in OpenSTA and ngspice, stage by stage");
  path->add_option("--case", pathCase, "path case file (tests/cases/paths/CASE.toml)")->required();
  std::string pathsFile;
  std::vector<std::string> pathNames;
  CLI::App *nets = app.add_subcommand("nets", "generate, place, route and extract the paths, read their nets, and run them in ngspice");
  nets->add_option("--paths", pathsFile, "path set (default: ROOT/config/paths.toml)");
  nets->add_option("--path", pathNames, "path name of the set (repeatable; default: every path)");
  bool estimateOnly = false;
  nets->add_flag("--estimate", estimateOnly, "estimate every stage from the tables and route nothing");
  for (CLI::App *command : {extract, characterise, measure, unseen, liberty, run, refine, check, edge, path, study, nets})
    common(command);
  for (CLI::App *command : {characterise, run, study})
    command->add_option("--sample", options.sample, "CI sample: the inputs characterised in full (config/ci_sample.toml)");
  CLI11_PARSE(app, argc, argv);

  try {
    if (check->parsed() && !checks.count(checkName))
      throw Error("no check named " + checkName + " (known: " + checkNames + ")");
    if (edge->parsed()) {
      // one deck in one process, so the index and the worker count have nothing to set either
      for (const char *option : {"--corner", "--cell", "--edge", "--grids", "--jobs"})
        if (edge->count(option) > 0)
          throw Error(std::string("edge takes no ") + option + ": the edge is always measured on the kit's " +
                      kShapeDriver + " at " + kShapeCorner + ", driven by a ramp, in one ngspice session");
      // the shape file is what `unceff edge` writes, so it must not be read first
      options.edge = "ramp";
    }
    Run prepared = prepareRun(options);
    if (check->parsed())
      return checks.at(checkName).function(prepared, verbose, std::cout, std::cerr);
    if (edge->parsed()) {
      shapeStage(prepared);
      return 0;
    }
    if (path->parsed()) {
      bool agrees = true;
      for (const std::string &corner : prepared.corners)
        agrees = runPathCase(prepared, pathCase, corner, std::cout).slewMisses().empty() && agrees;
      if (!agrees)
        std::cerr << "unceff: OpenSTA's slew differs from the held arc's at a stage, see above" << std::endl;
      return agrees ? 0 : 1;
    }
    if (nets->parsed())
      return netsStage(prepared, pathsFile.empty() ? prepared.config.root + "/config/paths.toml" : pathsFile, pathNames,
                       estimateOnly, std::cout);
    if (study->parsed()) {
      std::string file = studyFile.empty() ? prepared.config.root + "/config/study.toml" : studyFile;
      StudySettings settings = readStudySettings(file, prepared.config, options.sample);
      return summariseLeftOut(studyStage(prepared, settings), prepared.config.leaveOut, std::cout);
    }
    if (extract->parsed() || run->parsed())
      extractStage(prepared);
    if (characterise->parsed() || run->parsed() || refine->parsed()) {
      headerStage(prepared);
      functionStage(prepared);
    }
    if (refine->parsed())
      refineStage(prepared, fresh);

    // what the stages left out, and the exit status it sets
    std::vector<LeftOut> leftOut;
    auto keep = [&](const std::vector<LeftOut> &items) { leftOut.insert(leftOut.end(), items.begin(), items.end()); };
    if (characterise->parsed() || run->parsed())
      keep(characteriseStage(prepared));
    if (measure->parsed() || run->parsed())
      keep(measureStage(prepared));
    if (unseen->parsed() || run->parsed())
      keep(unseenStage(prepared));
    if (liberty->parsed() || run->parsed())
      keep(libertyStage(prepared));
    if (characterise->parsed() || measure->parsed() || unseen->parsed() || liberty->parsed() || run->parsed())
      return summariseLeftOut(leftOut, prepared.config.leaveOut, std::cout);
  } catch (const Error &error) {
    std::cerr << "unceff: " << error.what() << std::endl;
    return 1;
  } catch (const std::exception &error) {
    std::cerr << "unceff: " << error.what() << std::endl;
    return 2;
  }
  return 0;
}
