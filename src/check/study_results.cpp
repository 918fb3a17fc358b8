#include "check/study_results.h"
#include "check/batch.h"
#include "check/support.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "study/study.h"

#include <algorithm>
#include <cmath>
#include <map>

namespace unceff {

namespace {

const std::string kCp2Cell = "buf_8";
// numbers of the study's files are written to six digits
constexpr double kFileMatch = 1e-6;

bool near(double value, double wanted) { return sameIndex(value, wanted, kFileMatch); }

// the factor by which a ratio lies from 1, either way
double factorOff(double ratio) { return std::exp(std::fabs(std::log(ratio))); }

} // namespace

std::string StudyTable::where(size_t row) const { return path + ":" + std::to_string(row + 2); }

size_t StudyTable::column(const std::string &name) const {
  auto found = std::find(header.begin(), header.end(), name);
  if (found == header.end())
    throw Error(path + ": no column " + name);
  return size_t(found - header.begin());
}

const std::string &StudyTable::text(size_t row, const std::string &name) const { return rows.at(row)[column(name)]; }

double StudyTable::number(size_t row, const std::string &name) const {
  return parseNumber(text(row, name), where(row) + ", " + name);
}

StudyTable parseStudyTable(const std::string &text, const std::string &path) {
  StudyTable table;
  table.path = path;
  if (text.empty())
    throw Error(path + ": empty, expected a header");
  if (text.back() != '\n')
    throw Error(path + ": the last line has no newline, so the file was cut");
  std::vector<std::string> lines = split(text.substr(0, text.size() - 1), '\n');
  table.header = split(lines.front(), ',');
  for (size_t k = 1; k < lines.size(); ++k) {
    std::vector<std::string> fields = split(lines[k], ',');
    if (fields.size() != table.header.size())
      throw Error(path + ":" + std::to_string(k + 1) + ": " + std::to_string(fields.size()) + " fields, the header has " +
                  std::to_string(table.header.size()));
    table.rows.push_back(fields);
  }
  return table;
}

StudyTable readStudyTable(const std::string &path) { return parseStudyTable(readFile(path), path); }

double CopiesRatio::ratio() const { return many / one; }

bool CopiesRatio::within() const {
  double value = ratio();
  return std::isfinite(value) && value >= kRatioLow && value <= kRatioHigh;
}

CopiesRatio copiesRatio(const StudyTable &e1, const std::string &corner, const std::string &edge) {
  CopiesRatio ratio;
  ratio.corner = corner;
  ratio.edge = edge;
  std::string what = corner + " E1 " + edge + " at " + picoseconds(kRatioSlew) + " and " + femtofarads(kRatioLoad);
  for (int copies : {1, kRatioCopies}) {
    std::vector<size_t> found;
    for (size_t row = 0; row < e1.rows.size(); ++row)
      if (e1.text(row, "experiment") == "E1" && e1.text(row, "corner") == corner &&
          e1.text(row, "stage1_edge") == edge && e1.text(row, "driver_copies") == "1" &&
          e1.text(row, "receiver_copies") == std::to_string(copies) &&
          near(e1.number(row, "slew_in_ps"), kRatioSlew * 1e12) && near(e1.number(row, "load_ff"), kRatioLoad * 1e15))
        found.push_back(row);
    if (found.size() != 1)
      throw Error(e1.path + ": " + std::to_string(found.size()) + " rows of " + what + " into " +
                  std::to_string(copies) + " copies, expected 1");
    size_t row = found.front();
    if (e1.text(row, "ok") != "1")
      throw Error(e1.where(row) + ": " + what + " into " + std::to_string(copies) + " copies failed: " +
                  e1.text(row, "reason"));
    double cin2 = e1.number(row, "cin2_ff");
    if (!(cin2 > 0))
      throw Error(e1.where(row) + ": Cin2 " + formatNumber(cin2) + " fF is not positive");
    (copies == 1 ? ratio.one : ratio.many) = cin2;
  }
  return ratio;
}

double nearestLoad(const std::vector<double> &loads, double target) {
  if (loads.empty())
    throw Error("no load to pick the one nearest " + femtofarads(target) + " from");
  double best = loads.front();
  for (double load : loads) {
    double distance = std::fabs(load - target), found = std::fabs(best - target);
    if (distance < found || (distance == found && load > best))
      best = load;
  }
  return best;
}

std::vector<Cp2Row> cp2Rows(const StudyTable &e4, const std::string &corner, const std::string &cell,
                            const std::vector<std::string> &drivers) {
  std::vector<size_t> ofCell;
  std::vector<double> loads;
  for (size_t row = 0; row < e4.rows.size(); ++row)
    if (e4.text(row, "experiment") == "E4" && e4.text(row, "corner") == corner && e4.text(row, "cell") == cell) {
      ofCell.push_back(row);
      loads.push_back(e4.number(row, "load_ff"));
    }
  if (ofCell.empty())
    throw Error(e4.path + ": no E4 row of " + cell + " at " + corner);
  double load = nearestLoad(loads, kCp2Load * 1e15);

  std::vector<Cp2Row> rows;
  std::map<std::string, int> seen;
  for (size_t row : ofCell) {
    if (!near(e4.number(row, "load_ff"), load))
      continue;
    Cp2Row found;
    found.corner = corner;
    found.driver = e4.text(row, "driver");
    found.input = e4.text(row, "input");
    found.output = e4.text(row, "output");
    found.state = e4.text(row, "state");
    found.edge = e4.text(row, "stage2_edge");
    found.row = row;
    std::string what = e4.where(row) + ": " + cell + " behind " + found.driver;
    if (e4.text(row, "ok") != "1")
      throw Error(what + " failed: " + e4.text(row, "reason"));
    found.slew = e4.number(row, "slew_in_ps");
    found.load = load;
    found.slewMiddle = e4.number(row, "slew_mid_ps");
    found.cp2 = e4.number(row, "cp2_ff");
    ++seen[found.edge + " " + found.driver];
    rows.push_back(found);
  }
  for (const char *edge : {"rise", "fall"})
    for (const std::string &driver : drivers)
      if (!seen.count(std::string(edge) + " " + driver))
        throw Error(e4.path + ": no E4 row of " + cell + " at " + corner + " and " + formatNumber(load) + " fF with " +
                    edge + " into stage 2 behind " + driver);
  return rows;
}

bool cp2Agrees(double cp2, double bench) { return withinFactor(cp2, bench, kCp2Factor); }

namespace {

// The corners of the run, each with its study folder
std::vector<std::pair<std::string, std::string>> studyFolders(const Run &run) {
  if (run.corners.empty())
    throw Error("the run has no corner");
  std::vector<std::pair<std::string, std::string>> folders;
  for (const std::string &corner : run.corners)
    folders.push_back({corner, run.paths(corner).root + "/study"});
  return folders;
}

} // namespace

int checkStudyCinRatio(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::vector<CopiesRatio> ratios;
    for (const auto &[corner, folder] : studyFolders(run)) {
      StudyTable e1 = readStudyTable(folder + "/E1.csv");
      for (const char *edge : {"rise", "fall"})
        ratios.push_back(copiesRatio(e1, corner, edge));
    }
    bool pass = true;
    std::vector<double> misses;
    for (const CopiesRatio &ratio : ratios) {
      pass = pass && ratio.within();
      misses.push_back(std::fabs(ratio.ratio() - kRatioCopies));
      if (verbose || !ratio.within())
        out << "  " << ratio.corner << " E1 " << ratio.edge << ": Cin2 " << formatNumber(ratio.many, 6) << " fF into "
            << kRatioCopies << " copies, " << formatNumber(ratio.one, 6) << " fF into 1, ratio "
            << formatNumber(ratio.ratio(), 4) << ": " << verdict(ratio.within()) << "\n";
    }
    const CopiesRatio &ratio = ratios[worstIndex(misses)];
    out << "study-cin-ratio: " << ratios.size() << " E1 ratios of Cin2 into " << kRatioCopies << " copies to 1 at "
        << picoseconds(kRatioSlew) << " and " << femtofarads(kRatioLoad) << ", farthest from " << kRatioCopies << " "
        << formatNumber(ratio.ratio(), 4) << " (" << ratio.corner << " " << ratio.edge << ", must lie in ["
        << formatNumber(kRatioLow) << ", " << formatNumber(kRatioHigh) << "]): " << verdict(pass) << "\n";
    if (!pass)
      error << "check study-cin-ratio: a ratio lies outside its bound, see above\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check study-cin-ratio: " << failure.what() << "\n";
    return 1;
  }
}

int checkStudyCp2(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string cell = run.config.kit.cellName(kCp2Cell);
    struct Cp2Item {
      Cp2Row row;
      double bench = 0;
    };
    std::vector<Cp2Item> items;
    std::vector<std::string> drivers;
    for (const auto &[corner, folder] : studyFolders(run)) {
      StudyTable e4 = readStudyTable(folder + "/E4.csv");
      if (drivers.empty())
        drivers = readStudySettings(run.config.root + "/config/study.toml", run.config, "").drivers;
      std::string figuresPath = run.paths(corner).cell(cell) + "/figures.csv";
      std::vector<Figures> figures = readFigures(figuresPath);
      std::string refusal = edgeRefusal(figures, run.edge.identity(), corner + " " + cell + " figures.csv");
      if (!refusal.empty())
        throw Error(refusal);
      std::map<std::string, Table2> tables;
      for (const Cp2Row &row : cp2Rows(e4, corner, cell, drivers)) {
        std::string key = row.input + " " + row.output + " " + row.state + " " + row.edge;
        if (!tables.count(key)) {
          std::vector<Figures> series;
          for (const Figures &figure : figures)
            if (figure.point.input == row.input && figure.point.output == row.output &&
                figure.point.state == row.state && figure.point.inputEdge == row.edge)
              series.push_back(figure);
          if (series.empty())
            throw Error(figuresPath + ": no figures of " + cell + " " + row.input + " " + row.edge + " -> " +
                        row.output + " [" + row.state + "]");
          tables[key] = tableOf(series, &Figures::cp);
        }
        items.push_back({row, tables.at(key).lookup(row.slewMiddle * 1e-12, row.load * 1e-15) * 1e15});
      }
    }

    bool pass = true;
    std::vector<double> misses;
    for (const Cp2Item &item : items) {
      bool agrees = cp2Agrees(item.row.cp2, item.bench);
      pass = pass && agrees;
      misses.push_back(factorOff(item.row.cp2 / item.bench));
      if (verbose || !agrees)
        out << "  " << item.row.corner << " E4 " << cell << " " << item.row.edge << " behind " << item.row.driver
            << " at " << formatNumber(item.row.slew) << " ps into " << formatNumber(item.row.load) << " fF: Cp2 "
            << formatNumber(item.row.cp2, 6) << " fF, arc bench " << formatNumber(item.bench, 6) << " fF at "
            << formatNumber(item.row.slewMiddle, 6) << " ps: " << verdict(agrees) << "\n";
    }
    const Cp2Item &cp2 = items[worstIndex(misses)];
    out << "study-cp2: " << items.size() << " E4 rows of " << cell << " at the load nearest "
        << femtofarads(kCp2Load) << ", worst Cp2 " << formatNumber(cp2.row.cp2, 4) << " fF against the arc bench's "
        << formatNumber(cp2.bench, 4) << " fF (" << cp2.row.corner << " " << cp2.row.edge << " behind "
        << cp2.row.driver << " into " << formatNumber(cp2.row.load, 6) << " fF, within a factor of "
        << formatNumber(kCp2Factor) << "): " << verdict(pass) << "\n";
    if (!pass)
      error << "check study-cp2: a Cp2 lies outside its bound, see above\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check study-cp2: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
