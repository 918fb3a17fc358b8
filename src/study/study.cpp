#include "study/study.h"
#include "characterise/record.h"
#include "characterise/sample.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/assemble.h"
#include "measure/measure.h"
#include "study/predict.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>

namespace fs = std::filesystem;

namespace unceff {

namespace {

const std::vector<std::string> kExperiments = {"E1", "E2", "E3", "E4"};
// first window of E1 to E3, which have no tables to size it; the engine doubles it while an output is still moving
constexpr double kFirstWindow = 1e-9;
constexpr double kWindowMargin = 2.0;
constexpr int kProgressLines = 10;

std::vector<double> positiveList(const toml::node *node, const std::string &where, double scale) {
  const toml::array *array = node ? node->as_array() : nullptr;
  if (!array || array->empty())
    throw Error(where + " must be a list of numbers that is not empty");
  std::vector<double> values;
  for (size_t k = 0; k < array->size(); ++k) {
    double value = realOf(*array->get(k), where + "[" + std::to_string(k) + "]");
    if (!(value > 0))
      throw Error(where + "[" + std::to_string(k) + "] is " + formatNumber(value) + ", not a positive number");
    values.push_back(value * scale);
  }
  return values;
}

double positiveValue(const toml::table &table, const std::string &key, const std::string &where, double scale) {
  const toml::node *node = table.get(key);
  if (!node)
    throw Error(where + "." + key + " is missing");
  double value = realOf(*node, where + "." + key);
  if (!(value > 0))
    throw Error(where + "." + key + " is " + formatNumber(value) + ", not a positive number");
  return value * scale;
}

std::string text(const toml::table &table, const std::string &key, const std::string &where) {
  auto value = table[key].value_exact<std::string>();
  if (!value || value->empty())
    throw Error(where + "." + key + " must be a text that is not empty");
  return *value;
}

std::vector<std::string> texts(const toml::node *node, const std::string &where) {
  const toml::array *array = node ? node->as_array() : nullptr;
  if (!array || array->empty())
    throw Error(where + " must be a list of names that is not empty");
  std::vector<std::string> values;
  for (size_t k = 0; k < array->size(); ++k) {
    auto value = array->get(k)->value_exact<std::string>();
    if (!value || value->empty())
      throw Error(where + "[" + std::to_string(k) + "] must be a name, not " + describeValue(*array->get(k)));
    values.push_back(*value);
  }
  return values;
}

void knownKeys(const toml::table &table, const std::vector<std::string> &known, const std::string &where) {
  for (const auto &[key, value] : table)
    if (std::find(known.begin(), known.end(), std::string(key.str())) == known.end())
      throw Error(where + std::string(key.str()) + " is not a setting (known: " + listOf(known) + ")");
}

const toml::table &subtable(const toml::table &file, const std::string &key, const std::string &path) {
  const toml::table *table = file[key].as_table();
  if (!table)
    throw Error(path + ": no [" + key + "] table");
  return *table;
}

std::string configuredCell(const Config &config, const std::string &name, const std::string &where) {
  std::string cell = config.kit.cellName(name);
  if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end())
    throw Error(where + ": " + cell + " is not a cell of " + config.path + ", so the library has no tables for it");
  return cell;
}

std::vector<StudyArc> arcsOf(const toml::node &node, const Config &config, const std::string &where) {
  const toml::array *arcs = node.as_array();
  if (!arcs || arcs->empty())
    throw Error(where + " must be a list of tables of cell, input and output that is not empty");
  std::vector<StudyArc> found;
  for (size_t k = 0; k < arcs->size(); ++k) {
    std::string at = where + "[" + std::to_string(k) + "]";
    const toml::table *arc = arcs->get(k)->as_table();
    if (!arc)
      throw Error(at + " must be a table of cell, input and output");
    knownKeys(*arc, {"cell", "input", "output"}, at + ".");
    found.push_back({configuredCell(config, text(*arc, "cell", at), at), text(*arc, "input", at),
                     text(*arc, "output", at)});
  }
  return found;
}

std::string shortName(const Config &config, const std::string &cell) {
  std::string prefix = config.kit.library + "__";
  return startsWith(cell, prefix) ? cell.substr(prefix.size()) : cell;
}

std::string femtofarads(double farads) { return formatNumber(farads * 1e15, 6); }

// The series of a cell's input whose input edge is the given one, into output.
std::vector<Series> seriesInto(const CellFunction &function, const std::string &input, const std::string &output) {
  std::vector<Series> found;
  for (const Series &series : seriesOf(function, input))
    if (output.empty() || series.arc.output == output)
      found.push_back(series);
  return found;
}

Series onlySeries(const CellFunction &function, bool inputRises) {
  for (const Series &series : seriesOf(function, function.inputs.front()))
    if (series.inputRises == inputRises)
      return series;
  throw Error(function.cell + ": no series with a " + (inputRises ? "rising" : "falling") + " input");
}

// The loads of the base index: the configured count, geometric between the ends of the committed axis, each of
// which must be a committed index point.
std::vector<double> baseLoads(const std::vector<double> &committed, int count, const std::string &what) {
  std::vector<double> base = geometricAxis(committed.front(), committed.back(), count);
  for (double &load : base) {
    auto near = std::min_element(committed.begin(), committed.end(),
                                 [&](double a, double b) { return std::fabs(a - load) < std::fabs(b - load); });
    if (std::fabs(*near - load) > 1e-6 * load)
      throw Error(what + ": the base load " + femtofarads(load) + " fF is not a point of the committed index");
    load = *near;
  }
  return base;
}

struct CellData {
  CellInputs inputs;
  std::vector<Figures> figures;
  CellGrid grid;
};

// A cell's bench inputs, and its figures and index when the study needs its tables.
CellData cellData(const Run &run, const std::string &corner, const std::string &cell, bool tables) {
  CellData data;
  data.inputs = cellInputs(run, corner, cell);
  if (!tables)
    return data;
  std::string folder = run.paths(corner).cell(cell);
  if (!fs::exists(folder + "/figures.csv"))
    throw Error(corner + " " + cell + ": no figures.csv, so the study has no tables for it (run characterise and "
                "measure first)");
  data.figures = readFigures(folder + "/figures.csv");
  std::string refusal = edgeRefusal(data.figures, run.edge.identity(), corner + " " + cell + " figures.csv");
  if (!refusal.empty())
    throw Error("the study refuses " + refusal);
  data.grid = readGrid(folder + "/grid.toml");
  return data;
}

std::string describeDrive(const ChainDrive &drive) {
  return std::string(drive.inputRises ? "rise" : "fall") + " " + formatNumber(drive.slew, 10) + " " +
         formatNumber(drive.load, 10) + " " + formatNumber(drive.cl, 10) + " " + drive.series.label() +
         (drive.outputMeasured ? "" : " unmeasured");
}

std::string jobHash(const StudyJob &job, const std::string &cornerJson, const EngineSettings &engine) {
  std::string text = chainDeck(job.chains.front().driver.context.root, job.experiment, job.chains) + "\n" + cornerJson;
  std::vector<std::string> netlists;
  for (const Chain &chain : job.chains) {
    text += "\nedge " + chain.driver.context.edge.identity() + chain.driver.context.edge.pointsText();
    for (const ChainStage *stage : {&chain.driver, chain.receiver ? &*chain.receiver : nullptr})
      if (stage && std::find(netlists.begin(), netlists.end(), stage->context.cell.netlist) == netlists.end())
        netlists.push_back(stage->context.cell.netlist);
  }
  for (const std::string &netlist : netlists)
    text += "\n" + readFile(netlist);
  text += "\nsteps " + std::to_string(engine.steps) + " " + std::to_string(engine.windowDoublings);
  for (size_t k = 0; k < job.transients.size(); ++k) {
    text += "\n" + formatNumber(job.windows[k], 10);
    for (const ChainDrive &drive : job.transients[k])
      text += " | " + describeDrive(drive);
  }
  return hashText(text);
}

std::string recordPath(const StudyJob &job) { return job.folder + "/done.json"; }
std::string pointsPath(const StudyJob &job) { return job.folder + "/chains.csv"; }

} // namespace

StudySettings readStudySettings(const std::string &path, const Config &config, const std::string &samplePath) {
  toml::table file = readTomlFile(path);
  knownKeys(file, {"slews_ps", "cell", "copies", "E1", "E2", "E3", "E4", "limits"}, path + ": ");
  StudySettings settings;
  settings.path = path;
  settings.slews = positiveList(file.get("slews_ps"), path + ": slews_ps", 1e-12);
  settings.e4Slews = settings.slews;
  settings.cell = configuredCell(config, text(file, "cell", path), path + ": cell");
  const toml::array *copies = file["copies"].as_array();
  if (!copies || copies->empty())
    throw Error(path + ": copies must be a list of counts that is not empty");
  for (size_t k = 0; k < copies->size(); ++k)
    settings.copies.push_back(
        int(countOf(*copies->get(k), path + ": copies[" + std::to_string(k) + "]", 1, 64)));

  const toml::table &e1 = subtable(file, "E1", path), &e2 = subtable(file, "E2", path);
  const toml::table &e3 = subtable(file, "E3", path), &e4 = subtable(file, "E4", path);
  const toml::table &limits = subtable(file, "limits", path);
  knownKeys(e1, {"loads_ff"}, path + ": E1.");
  knownKeys(e2, {"load_per_copy_ff"}, path + ": E2.");
  knownKeys(e3, {"load_ff"}, path + ": E3.");
  knownKeys(e4, {"drivers", "arcs"}, path + ": E4.");
  knownKeys(limits, {"transients", "rounds"}, path + ": limits.");
  settings.e1Loads = positiveList(e1.get("loads_ff"), path + ": E1.loads_ff", 1e-15);
  settings.e2LoadPerCopy = positiveValue(e2, "load_per_copy_ff", path + ": E2", 1e-15);
  settings.e3Load = positiveValue(e3, "load_ff", path + ": E3", 1e-15);
  for (const std::string &driver : texts(e4.get("drivers"), path + ": E4.drivers"))
    settings.drivers.push_back(configuredCell(config, driver, path + ": E4.drivers"));
  if (!limits.get("transients") || !limits.get("rounds"))
    throw Error(path + ": limits needs transients and rounds");
  settings.transientLimit = long(countOf(*limits.get("transients"), path + ": limits.transients", 1));
  settings.roundLimit = int(countOf(*limits.get("rounds"), path + ": limits.rounds", 1, 1000));
  if (e4.get("arcs"))
    settings.e4Arcs = arcsOf(*e4.get("arcs"), config, path + ": E4.arcs");
  settings.experiments = kExperiments;
  if (samplePath.empty())
    return settings;

  // the CI sample's part of the study
  toml::table sample = readTomlFile(samplePath);
  const toml::table *study = sample["study"].as_table();
  if (!study)
    throw Error(samplePath + ": no [study] table, so the study has no CI part");
  knownKeys(*study, {"experiments", "E1_loads_ff", "E4", "E4_slews_ps"}, samplePath + ": study.");
  settings.sample = samplePath;
  settings.experiments = texts(study->get("experiments"), samplePath + ": study.experiments");
  for (const std::string &experiment : settings.experiments)
    if (std::find(kExperiments.begin(), kExperiments.end(), experiment) == kExperiments.end())
      throw Error(samplePath + ": study.experiments names " + experiment + " (known: " + listOf(kExperiments) + ")");
  if (study->get("E1_loads_ff"))
    settings.e1Loads = positiveList(study->get("E1_loads_ff"), samplePath + ": study.E1_loads_ff", 1e-15);
  if (study->get("E4"))
    settings.e4Arcs = arcsOf(*study->get("E4"), config, samplePath + ": study.E4");
  if (study->get("E4_slews_ps"))
    settings.e4Slews = positiveList(study->get("E4_slews_ps"), samplePath + ": study.E4_slews_ps", 1e-12);
  bool runsE4 = std::find(settings.experiments.begin(), settings.experiments.end(), "E4") != settings.experiments.end();
  if (runsE4 && settings.e4Arcs.empty())
    throw Error(samplePath + ": study.experiments holds E4, so study.E4 must name its arcs");
  return settings;
}

std::vector<StudyJob> planStudy(const Run &run, const StudySettings &settings) {
  auto runs = [&](const std::string &experiment) {
    return std::find(settings.experiments.begin(), settings.experiments.end(), experiment) !=
           settings.experiments.end();
  };
  std::vector<StudyJob> jobs;
  for (const std::string &corner : run.corners) {
    std::string folder = run.paths(corner).root + "/study/jobs/";
    std::string cornerJson = readFile(run.paths(corner).cornerJson());

    // E1 to E3: a straight ramp into stage 1, as in the FinFET study
    CellData chainCell = cellData(run, corner, settings.cell, false);
    const CellFunction &function = chainCell.inputs.function;
    if (function.inputs.size() != 1 || function.outputs.size() != 1)
      throw Error(settings.path + ": cell " + settings.cell + " of E1 to E3 must have one input and one output");
    BenchContext ramp = chainCell.inputs.context;
    ramp.edge = InputEdge{};
    auto chainOf = [&](int driverCopies, int receiverCopies) {
      Chain chain;
      chain.name = "c" + std::to_string(std::max(driverCopies, receiverCopies));
      chain.driver = {ramp, driverCopies};
      chain.driverInput = chain.receiverInput = function.inputs.front();
      chain.driverOutput = function.outputs.front();
      chain.driverInverts = function.arcs.front().sense == "negative_unate";
      chain.receiver = ChainStage{chainCell.inputs.context, receiverCopies};
      return chain;
    };
    for (const char *experiment : {"E1", "E2", "E3"}) {
      if (!runs(experiment))
        continue;
      StudyJob job;
      job.corner = corner;
      job.experiment = job.name = experiment;
      job.folder = folder + experiment;
      for (int copies : settings.copies)
        job.chains.push_back(std::string(experiment) == "E3" ? chainOf(copies, 1) : chainOf(1, copies));
      std::vector<double> loads = std::string(experiment) == "E1" ? settings.e1Loads : std::vector<double>{0};
      for (double load : loads)
        for (double slew : settings.slews)
          for (bool rises : {true, false}) {
            std::vector<ChainDrive> drives;
            for (const Chain &chain : job.chains) {
              ChainDrive drive;
              drive.inputRises = rises;
              drive.slew = slew;
              drive.cl = std::string(experiment) == "E1"   ? load
                         : std::string(experiment) == "E2" ? settings.e2LoadPerCopy * chain.receiver->copies
                                                           : settings.e3Load;
              drive.load = drive.cl;
              drive.series = onlySeries(function, rises != chain.driverInverts);
              drives.push_back(drive);
            }
            job.transients.push_back(drives);
            job.windows.push_back(kFirstWindow + 2 * slew);
          }
      jobs.push_back(job);
    }
    if (!runs("E4"))
      continue;

    // E4: the kit's inverters, driven by the library's edge, into every arc of every cell
    std::vector<CellData> drivers;
    for (const std::string &driver : settings.drivers) {
      drivers.push_back(cellData(run, corner, driver, true));
      const CellFunction &own = drivers.back().inputs.function;
      if (own.inputs.size() != 1 || own.outputs.size() != 1 || own.arcs.size() != 1 ||
          own.arcs.front().sense != "negative_unate")
        throw Error(settings.path + ": E4 driver " + driver + " must be an inverter (one input, one output, one "
                    "negative-unate arc)");
    }
    std::vector<StudyArc> arcs = settings.e4Arcs;
    if (arcs.empty())
      for (const std::string &cell : run.cells)
        arcs.push_back({cell, "", ""});
    std::map<std::string, CellData> receivers;
    for (const StudyArc &arc : arcs) {
      if (!receivers.count(arc.cell))
        receivers[arc.cell] = cellData(run, corner, arc.cell, true);
      const CellData &receiver = receivers.at(arc.cell);
      std::vector<std::string> inputs = receiver.inputs.function.inputs;
      if (!arc.input.empty()) {
        if (std::find(inputs.begin(), inputs.end(), arc.input) == inputs.end())
          throw Error("E4: " + arc.input + " is not an input of " + arc.cell + " (inputs: " + listOf(inputs) + ")");
        const auto &outputs = receiver.inputs.function.outputs;
        if (std::find(outputs.begin(), outputs.end(), arc.output) == outputs.end())
          throw Error("E4: " + arc.output + " is not an output of " + arc.cell + " (outputs: " + listOf(outputs) + ")");
        inputs = {arc.input};
      }
      for (const std::string &input : inputs) {
        std::vector<Series> series = seriesInto(receiver.inputs.function, input, arc.output);
        if (series.empty())
          throw Error("E4: " + arc.cell + " has no arc from " + input + (arc.output.empty() ? "" : " to " + arc.output));
        StudyJob job;
        job.corner = corner;
        job.experiment = "E4";
        job.name = "E4." + arc.cell + "." + input + (arc.output.empty() ? "" : "." + arc.output);
        job.folder = folder + job.name;
        for (size_t k = 0; k < drivers.size(); ++k) {
          Chain chain;
          chain.name = shortName(run.config, settings.drivers[k]);
          chain.driver = {drivers[k].inputs.context, 1};
          chain.driverInput = drivers[k].inputs.function.inputs.front();
          chain.driverOutput = drivers[k].inputs.function.outputs.front();
          chain.receiver = ChainStage{receiver.inputs.context, 1};
          chain.receiverInput = input;
          job.chains.push_back(chain);
        }
        for (size_t k = 0; k < drivers.size(); ++k)
          for (double slew : settings.e4Slews) {
            const std::vector<double> &axis = drivers[k].grid.slews;
            if (slew < axis.front() * (1 - 1e-9) || slew > axis.back() * (1 + 1e-9))
              throw Error(settings.path + ": the E4 slew " + formatNumber(slew * 1e12, 4) + " ps lies outside the "
                          "slew axis of " + settings.drivers[k] + " at " + corner + " (" +
                          formatNumber(axis.front() * 1e12, 4) + " to " + formatNumber(axis.back() * 1e12, 4) + " ps)");
          }
        for (const Series &one : series) {
          std::string what = corner + " " + arc.cell;
          SeriesTables tables =
              seriesTables(receiver.figures, one.arc.input, one.arc.output, one.state.label(), one.inputEdge(), what);
          std::vector<double> loads =
              baseLoads(receiver.grid.loadsOf(one.arc.output), run.config.grid.loads, what + " " + one.arc.output);
          for (double slew : settings.e4Slews)
            for (double load : loads) {
              double cl = deckLoad(receiver.inputs.context.cell, one.arc.output, load);
              checkDeckLoad(receiver.inputs.context.cell, one, slew, load, cl);
              std::vector<ChainDrive> drives;
              double span = 0;
              for (size_t k = 0; k < drivers.size(); ++k) {
                ChainDrive drive;
                drive.inputRises = !one.inputRises;
                drive.slew = slew;
                drive.load = load;
                drive.cl = cl;
                drive.series = one;
                drive.outputMeasured = !one.arc.threeState();
                drives.push_back(drive);

                // the window from the tables: stage 1 into the receiver's Cin, then stage 2
                SeriesTables driver = seriesTables(drivers[k].figures, job.chains[k].driverInput,
                                                   job.chains[k].driverOutput, SideState{}.label(), drive.inputRises ? "rise" : "fall",
                                                   corner + " " + settings.drivers[k]);
                double cin = std::max(tables.cin.lookup(slew, load), 1e-16);
                double delay = driver.delay.lookup(slew, cin), transition = driver.transition.lookup(slew, cin);
                double second = drive.outputMeasured
                                    ? tables.delay.lookup(transition, load) + tables.transition.lookup(transition, load)
                                    : transition;
                span = std::max(span, delay + transition + second);
              }
              job.transients.push_back(drives);
              job.windows.push_back(std::max(kFirstWindow / 4, kWindowMargin * span));
            }
        }
        jobs.push_back(job);
      }
    }
  }

  for (const std::string &corner : run.corners)
    requireTransientLimit(studyTransients(jobs, corner), settings, corner);
  for (StudyJob &job : jobs)
    job.hash = jobHash(job, readFile(run.paths(job.corner).cornerJson()), run.config.engine);
  return jobs;
}

void requireTransientLimit(long count, const StudySettings &settings, const std::string &corner) {
  if (count > settings.transientLimit)
    throw Error("the study plans " + std::to_string(count) + " transients at " + corner + ", above the limit of " +
                std::to_string(settings.transientLimit) + " in " + settings.path + " (limits.transients)");
}

long studyTransients(const std::vector<StudyJob> &jobs, const std::string &corner) {
  long count = 0;
  for (const StudyJob &job : jobs)
    if (job.corner == corner)
      count += long(job.transients.size());
  return count;
}

bool studyJobComplete(const StudyJob &job) {
  if (!recordMatches(recordPath(job), job.hash))
    return false;
  try {
    return readChainPoints(pointsPath(job)).size() == job.transients.size() * job.chains.size();
  } catch (const Error &) {
    return false;
  }
}

int runStudyJob(const StudyJob &job, const EngineSettings &engine) {
  enterRunFolder(job.folder);
  fs::remove(recordPath(job));
  Session session(job.chains.front().driver.context.kit.spiceInit);
  ChainBench bench(session, job.chains.front().driver.context.root, job.name, job.chains,
                   job.chains.front().driver.context.corner, engine);
  std::ofstream stream(pointsPath(job), std::ios::trunc);
  stream << chainPointsHeader() << "\n";
  int failed = 0;
  size_t nextReport = 1;
  auto started = std::chrono::steady_clock::now();
  for (size_t k = 0; k < job.transients.size(); ++k) {
    std::vector<ChainPoint> points = bench.simulate(job.experiment, job.transients[k], job.windows[k]);
    if (points.size() != job.chains.size())
      throw Error(job.name + ": transient " + std::to_string(k + 1) + " gave " + std::to_string(points.size()) +
                  " chain points for " + std::to_string(job.chains.size()) + " chains");
    for (const ChainPoint &point : points) {
      if (!point.ok) {
        ++failed;
        std::cerr << job.name << ": failed chain point: " << point.chain << " " << point.reason << "\n";
      }
      stream << toCsvRow(point) << "\n";
    }
    stream.flush();
    if ((k + 1) * kProgressLines >= nextReport * job.transients.size()) {
      double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
      std::cout << job.corner << " " << job.name << ": " << (k + 1) << "/" << job.transients.size()
                << " transients, " << formatNumber(seconds, 3) << " s" << std::endl;
      while ((k + 1) * kProgressLines >= nextReport * job.transients.size())
        ++nextReport;
    }
  }
  stream.close();
  if (!stream)
    throw Error(pointsPath(job) + ": write failed");
  writeRecord(recordPath(job), job.hash);
  return failed;
}

namespace {

std::string number(double value, double scale) { return std::isfinite(value) ? formatNumber(value * scale, 6) : ""; }

std::string experimentHeader(bool predictions) {
  std::string header = "experiment,corner,chain,driver,driver_copies,cell,receiver_copies,input,output,state,"
                       "stage1_edge,stage2_edge,output_edge,bench_edge,slew_in_ps,load_ff,cl_ff,ok,reason,cin1_ff,"
                       "cp1_ff,cin2_ff,cp2_ff,d1_ps,d2_ps,total_ps,slew_mid_ps,slew_out_ps";
  if (predictions)
    header += ",pin_capacitance_ff,d1_liberty_ps,d1_liberty_error,cin_table_ff,slew_table_ps,d1_cin_ps,d1_cin_error,"
              "rounds,d2_table_ps,d2_table_error,slew_liberty_ps,slew_liberty_error,slew_cin_error,c1_table_ff,"
              "c2_table_ff,piecewise_rounds,d1_piecewise_ps,d1_piecewise_error,slew_piecewise_ps,slew_piecewise_error,"
              "note";
  return header;
}

std::string relativeError(double predicted, double measured) {
  return std::isfinite(predicted) && std::isfinite(measured) && measured != 0
             ? formatNumber((predicted - measured) / measured, 6)
             : "";
}

double median(std::vector<double> values) {
  if (values.empty())
    return std::nan("");
  std::sort(values.begin(), values.end());
  size_t half = values.size() / 2;
  return values.size() % 2 ? values[half] : 0.5 * (values[half - 1] + values[half]);
}

// the error of largest magnitude, with its sign
double worst(const std::vector<double> &values) {
  double found = 0;
  for (double value : values)
    if (std::fabs(value) > std::fabs(found))
      found = value;
  return values.empty() ? std::nan("") : found;
}

std::vector<double> magnitudes(const std::vector<double> &values) {
  std::vector<double> result;
  for (double value : values)
    result.push_back(std::fabs(value));
  return result;
}

std::string percent(double share) { return std::isfinite(share) ? formatNumber(100 * share, 3) + " %" : "none"; }

struct Errors {
  std::vector<double> liberty, cin, piecewise, d2;       // relative
  std::vector<double> libertyPs, cinPs, piecewisePs, d2Ps; // predicted less measured, ps
  int closer = 0;
  // stage 2's input slew
  std::vector<double> slewLiberty, slewCin, slewPiecewise;
  std::vector<double> slewLibertyPs, slewCinPs, slewPiecewisePs;
};

// points, median |error|, worst error and worst in ps, blank where there is no point
std::string summaryFields(const std::vector<double> &relative, const std::vector<double> &picoseconds) {
  return std::to_string(relative.size()) + "," + number(median(magnitudes(relative)), 1) + "," +
         number(worst(relative), 1) + "," + number(worst(picoseconds), 1);
}

} // namespace

std::vector<LeftOut> studyStage(const Run &run, const StudySettings &settings) {
  std::vector<StudyJob> jobs = planStudy(run, settings);
  for (const std::string &corner : run.corners)
    std::cout << "study " << corner << ": " << studyTransients(jobs, corner) << " transients in "
              << std::count_if(jobs.begin(), jobs.end(), [&](const StudyJob &job) { return job.corner == corner; })
              << " decks (limit " << settings.transientLimit << " a corner)" << std::endl;

  // jobs without a matching record, longest first
  std::vector<size_t> pending;
  for (size_t k = 0; k < jobs.size(); ++k) {
    if (studyJobComplete(jobs[k])) {
      std::cout << "study job " << jobs[k].corner << " " << jobs[k].name << ": complete record, reused" << std::endl;
      continue;
    }
    pending.push_back(k);
  }
  auto work = [&](size_t k) { return double(jobs[k].transients.size() * jobs[k].chains.size()); };
  std::stable_sort(pending.begin(), pending.end(), [&](size_t a, size_t b) { return work(a) > work(b); });
  std::vector<std::string> names;
  for (size_t k : pending)
    names.push_back(jobs[k].corner + " " + jobs[k].name);
  std::vector<std::string> failed = runForked(names, run.options.jobs, [&](size_t index) {
    runStudyJob(jobs[pending[index]], run.config.engine);
    return 0;
  });
  if (!failed.empty())
    throw Error("study job " + failed.front());

  std::vector<LeftOut> items;
  for (const std::string &corner : run.corners) {
    Corner values = run.cornerValues(corner);
    std::string folder = run.paths(corner).root + "/study";
    std::map<std::string, std::string> tables;
    std::map<std::string, CellData> cells;
    std::map<std::string, CellGroup> groups;
    auto data = [&](const std::string &cell) -> const CellData & {
      if (!cells.count(cell))
        cells[cell] = cellData(run, corner, cell, true);
      return cells.at(cell);
    };
    std::map<std::string, Errors> d1Errors, d2Errors; // by cell and edge, and by cell, edge and driver
    std::string unmeasured;

    for (const StudyJob &job : jobs) {
      if (job.corner != corner)
        continue;
      bool e4 = job.experiment == "E4";
      std::string &text = tables[job.experiment];
      if (text.empty())
        text = experimentHeader(e4) + "\n";
      for (const ChainPoint &point : readChainPoints(pointsPath(job))) {
        const PointRecord &first = point.first, &second = point.second;
        std::string row = point.experiment + "," + corner + "," + point.chain + "," + first.cell + "," +
                          std::to_string(point.driverCopies) + "," + second.cell + "," +
                          std::to_string(point.receiverCopies) + "," + second.input + "," + second.output + "," +
                          second.state + "," + first.inputEdge + "," + second.inputEdge + "," + second.outputEdge +
                          "," + first.benchEdge + "," + number(first.slew, 1e12) + "," + number(second.load, 1e15) +
                          "," + number(second.cl, 1e15) + "," + (point.ok ? "1" : "0") + ",";
        if (!point.ok) {
          std::string reason = point.reason;
          std::replace(reason.begin(), reason.end(), ',', ';');
          text += row + reason + std::string(e4 ? 30 : 9, ',') + "\n";
          items.push_back({"study", corner, second.cell, second.input, second.output, "", second.state,
                           first.inputEdge, point.experiment + " chain " + point.chain + " at " +
                                                formatNumber(first.slew * 1e12, 4) + " ps: " + point.reason});
          continue;
        }
        ChainFigures figures = chainFigures(point, values.slewDerate);
        row += "," + number(figures.cin1, 1e15) + "," + number(figures.cp1, 1e15) + "," + number(figures.cin2, 1e15) +
               "," + number(figures.cp2, 1e15) + "," + number(figures.d1, 1e12) + "," + number(figures.d2, 1e12) +
               "," + number(figures.total, 1e12) + "," + number(figures.slew1, 1e12) + "," +
               number(figures.slew2, 1e12);
        if (!e4) {
          text += row + "\n";
          continue;
        }

        // predictions of d1 and d2 from the library's own tables
        const CellData &driver = data(first.cell), &receiver = data(second.cell);
        if (!groups.count(second.cell)) {
          std::string cellFolder = run.paths(corner).cell(second.cell);
          CellSample record = readCellSample(cellFolder, receiver.inputs.function);
          groups[second.cell] = assembleCell(receiver.inputs.context.cell, receiver.inputs.function, receiver.grid,
                                             receiver.figures, {record.pin.begin(), record.pin.end()});
        }
        double pin = 0;
        for (const PinGroup &group : groups.at(second.cell).pins)
          if (group.name == second.input)
            pin = second.inputEdge == "rise" ? group.riseCapacitance : group.fallCapacitance;
        SeriesTables driverTables =
            seriesTables(driver.figures, first.input, first.output, SideState{}.label(), first.inputEdge, corner + " " + first.cell);
        SeriesTables receiverTables = seriesTables(receiver.figures, second.input, second.output, second.state,
                                                   second.inputEdge, corner + " " + second.cell);
        D1Prediction d1 = predictD1(driverTables, receiverTables.cin, first.slew, second.load, pin,
                                    settings.roundLimit);
        double d1Cin = d1.settled ? d1.withCin : std::nan("");
        bool receiverRises = second.inputEdge == "rise";
        PiecewisePrediction piecewise =
            predictD1Piecewise(driverTables, receiverTables, first.slew, second.load, pin,
                               outputShares(values, receiverRises), inputShare(values, receiverRises),
                               settings.roundLimit, corner + " " + first.cell + " into " + second.cell);
        double d1Piecewise = piecewise.settled ? piecewise.delay : std::nan("");
        double slewCin = d1.settled ? d1.slew : std::nan("");
        double slewPiecewise = piecewise.settled ? piecewise.slew : std::nan("");
        double d2 = point.outputMeasured ? receiverTables.delay.lookup(figures.slew1, second.load) : std::nan("");
        std::string note = d1.reason;
        auto outside = [](const std::vector<double> &axis, double value) {
          return value < axis.front() * (1 - 1e-9) || value > axis.back() * (1 + 1e-9);
        };
        auto add = [&](const std::string &text) { note += (note.empty() ? "" : "; ") + text; };
        if (outside(driverTables.delay.index2, pin) || (d1.settled && outside(driverTables.delay.index2, d1.cin)))
          add("d1 extrapolated beyond the driver's load axis");
        if (d1.settled && outside(receiverTables.cin.index1, d1.slew))
          add("Cin extrapolated beyond the receiver's slew axis");
        if (!piecewise.settled)
          add("(c) " + piecewise.reason);
        else if (outside(driverTables.delay.index2, piecewise.c1) || outside(driverTables.delay.index2, piecewise.c2))
          add("d1 (c) extrapolated beyond the driver's load axis");
        if (piecewise.settled && outside(receiverTables.rc1.index1, piecewise.slew))
          add("C1 and C2 extrapolated beyond the receiver's slew axis");
        if (point.outputMeasured && outside(receiverTables.delay.index1, figures.slew1))
          add("d2 extrapolated beyond the receiver's slew axis");
        if (!point.outputMeasured) {
          add("d2 and Cp2 not measured by the chain");
          unmeasured += second.cell + " " + second.input + " " + second.inputEdge + " -> " + second.output + " [" +
                        second.state + "] driven by " + first.cell + " at " + formatNumber(first.slew * 1e12, 4) +
                        " ps, " + formatNumber(second.load * 1e15, 4) + " fF\n";
        }
        std::replace(note.begin(), note.end(), ',', ';');
        row += "," + number(pin, 1e15) + "," + number(d1.withPin, 1e12) + "," + relativeError(d1.withPin, figures.d1) +
               "," + (d1.settled ? number(d1.cin, 1e15) : "") + "," + (d1.settled ? number(d1.slew, 1e12) : "") + "," +
               number(d1Cin, 1e12) + "," + relativeError(d1Cin, figures.d1) + "," + std::to_string(d1.rounds) + "," +
               number(d2, 1e12) + "," + relativeError(d2, figures.d2) + "," + number(d1.slewWithPin, 1e12) + "," +
               relativeError(d1.slewWithPin, figures.slew1) + "," + relativeError(slewCin, figures.slew1) + "," +
               (piecewise.settled ? number(piecewise.c1, 1e15) : "") + "," +
               (piecewise.settled ? number(piecewise.c2, 1e15) : "") + "," + std::to_string(piecewise.rounds) + "," +
               number(d1Piecewise, 1e12) + "," + relativeError(d1Piecewise, figures.d1) + "," +
               number(slewPiecewise, 1e12) + "," + relativeError(slewPiecewise, figures.slew1) + "," + note;
        text += row + "\n";

        Errors &byCell = d1Errors[second.cell + "," + second.inputEdge];
        byCell.liberty.push_back((d1.withPin - figures.d1) / figures.d1);
        byCell.libertyPs.push_back((d1.withPin - figures.d1) * 1e12);
        byCell.slewLiberty.push_back((d1.slewWithPin - figures.slew1) / figures.slew1);
        byCell.slewLibertyPs.push_back((d1.slewWithPin - figures.slew1) * 1e12);
        if (d1.settled) {
          byCell.cin.push_back((d1Cin - figures.d1) / figures.d1);
          byCell.cinPs.push_back((d1Cin - figures.d1) * 1e12);
          byCell.closer += std::fabs(d1Cin - figures.d1) < std::fabs(d1.withPin - figures.d1);
          byCell.slewCin.push_back((slewCin - figures.slew1) / figures.slew1);
          byCell.slewCinPs.push_back((slewCin - figures.slew1) * 1e12);
        } else {
          items.push_back({"study", corner, second.cell, second.input, second.output, "", second.state,
                           second.inputEdge, "E4 d1 prediction with the arc-level Cin for " + first.cell + ": " +
                                                 d1.reason});
        }
        if (piecewise.settled) {
          byCell.piecewise.push_back((d1Piecewise - figures.d1) / figures.d1);
          byCell.piecewisePs.push_back((d1Piecewise - figures.d1) * 1e12);
          byCell.slewPiecewise.push_back((slewPiecewise - figures.slew1) / figures.slew1);
          byCell.slewPiecewisePs.push_back((slewPiecewise - figures.slew1) * 1e12);
        } else {
          items.push_back({"study", corner, second.cell, second.input, second.output, "", second.state,
                           second.inputEdge, "E4 d1 prediction with receiver capacitances 1 and 2 for " + first.cell +
                                                 ": " + piecewise.reason});
        }
        if (point.outputMeasured) {
          Errors &byDriver = d2Errors[second.cell + "," + second.inputEdge + "," + first.cell];
          byDriver.d2.push_back((d2 - figures.d2) / figures.d2);
          byDriver.d2Ps.push_back((d2 - figures.d2) * 1e12);
        }
      }
    }
    for (const auto &[experiment, text] : tables)
      writeFileAtomic(folder + "/" + experiment + ".csv", text);
    if (!tables.count("E4"))
      continue;

    // E4 summaries, per cell and edge, and for d2 per driver too
    std::string d1Text = "cell,input_edge,points,liberty_median_abs_error,liberty_worst_error,liberty_worst_ps,"
                         "cin_points,cin_median_abs_error,cin_worst_error,cin_worst_ps,cin_closer,piecewise_points,"
                         "piecewise_median_abs_error,piecewise_worst_error,piecewise_worst_ps,slew_liberty_points,"
                         "slew_liberty_median_abs_error,slew_liberty_worst_error,slew_liberty_worst_ps,slew_cin_points,"
                         "slew_cin_median_abs_error,slew_cin_worst_error,slew_cin_worst_ps,slew_piecewise_points,"
                         "slew_piecewise_median_abs_error,slew_piecewise_worst_error,slew_piecewise_worst_ps\n";
    std::vector<double> allLiberty, allCin, allPiecewise, allSlewLiberty, allSlewCin, allSlewPiecewise;
    int closer = 0;
    for (const auto &[key, errors] : d1Errors) {
      d1Text += key + "," + std::to_string(errors.liberty.size()) + "," +
                formatNumber(median(magnitudes(errors.liberty)), 6) + "," + formatNumber(worst(errors.liberty), 6) +
                "," + formatNumber(worst(errors.libertyPs), 6) + "," + std::to_string(errors.cin.size()) + "," +
                number(median(magnitudes(errors.cin)), 1) + "," + number(worst(errors.cin), 1) + "," +
                number(worst(errors.cinPs), 1) + "," + std::to_string(errors.closer) + "," +
                summaryFields(errors.piecewise, errors.piecewisePs) + "," +
                summaryFields(errors.slewLiberty, errors.slewLibertyPs) + "," +
                summaryFields(errors.slewCin, errors.slewCinPs) + "," +
                summaryFields(errors.slewPiecewise, errors.slewPiecewisePs) + "\n";
      allLiberty.insert(allLiberty.end(), errors.liberty.begin(), errors.liberty.end());
      allCin.insert(allCin.end(), errors.cin.begin(), errors.cin.end());
      allPiecewise.insert(allPiecewise.end(), errors.piecewise.begin(), errors.piecewise.end());
      allSlewLiberty.insert(allSlewLiberty.end(), errors.slewLiberty.begin(), errors.slewLiberty.end());
      allSlewCin.insert(allSlewCin.end(), errors.slewCin.begin(), errors.slewCin.end());
      allSlewPiecewise.insert(allSlewPiecewise.end(), errors.slewPiecewise.begin(), errors.slewPiecewise.end());
      closer += errors.closer;
    }
    std::string d2Text = "cell,input_edge,driver,bench_edge,points,median_abs_error,worst_error,worst_ps\n";
    std::vector<double> allD2;
    for (const auto &[key, errors] : d2Errors) {
      d2Text += key + "," + run.edge.identity() + "," + std::to_string(errors.d2.size()) + "," +
                formatNumber(median(magnitudes(errors.d2)), 6) + "," + formatNumber(worst(errors.d2), 6) + "," +
                formatNumber(worst(errors.d2Ps), 6) + "\n";
      allD2.insert(allD2.end(), errors.d2.begin(), errors.d2.end());
    }
    writeFileAtomic(folder + "/E4_d1.csv", d1Text);
    writeFileAtomic(folder + "/E4_d2.csv", d2Text);
    writeFileAtomic(folder + "/E4_not_measured.txt", unmeasured);

    std::cout << "study " << corner << " E4 d1 from the driver's table, " << allLiberty.size() << " points: with the "
              << "Liberty pin capacitance median |error| " << percent(median(magnitudes(allLiberty))) << ", worst "
              << percent(worst(allLiberty)) << "; with the arc-level Cin (" << allCin.size() << " points) median "
              << "|error| " << percent(median(magnitudes(allCin))) << ", worst " << percent(worst(allCin))
              << "; with receiver capacitances 1 and 2 (" << allPiecewise.size() << " points) median |error| "
              << percent(median(magnitudes(allPiecewise))) << ", worst " << percent(worst(allPiecewise)) << std::endl;
    std::cout << "study " << corner << " E4 stage 2's input slew from the driver's table: median |error| (a) "
              << percent(median(magnitudes(allSlewLiberty))) << ", worst " << percent(worst(allSlewLiberty))
              << "; (b) " << percent(median(magnitudes(allSlewCin))) << ", worst " << percent(worst(allSlewCin))
              << "; (c) " << percent(median(magnitudes(allSlewPiecewise))) << ", worst "
              << percent(worst(allSlewPiecewise)) << std::endl;
    bool better = median(magnitudes(allCin)) < median(magnitudes(allLiberty));
    std::cout << "study " << corner << " E4: the arc-level Cin is closer than the Liberty pin capacitance at "
              << closer << " of " << allCin.size() << " points, and its median error is "
              << (better ? "smaller" : "not smaller") << std::endl;
    std::cout << "study " << corner << " E4 d2 from stage 2's own table at the slew it sees, " << allD2.size()
              << " points (library edge " << run.edge.identity() << "): median |error| "
              << percent(median(magnitudes(allD2))) << ", worst " << percent(worst(allD2)) << std::endl;
    if (!unmeasured.empty())
      std::cout << "study " << corner << " E4: d2 and Cp2 of three-state series are not measured by the chain (no "
                << "pull resistor, no release step), listed in " << folder << "/E4_not_measured.txt" << std::endl;
  }
  return items;
}

} // namespace unceff
