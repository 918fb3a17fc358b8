#include "check/batch.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>

namespace unceff {

namespace fs = std::filesystem;

namespace {

constexpr double kPi = 3.14159265358979323846;

} // namespace

std::vector<AcRow> parseAcTable(const std::string &log, const std::string &where) {
  const std::vector<std::string> wanted = {"frequency_hz", "current_real", "current_imag"};
  std::vector<std::string> lines = split(log, '\n');
  size_t at = 0;
  std::vector<std::string> header;
  for (; at < lines.size(); ++at) {
    std::vector<std::string> words = splitWords(lines[at]);
    if (!words.empty() && words[0] == "Index" &&
        std::all_of(wanted.begin(), wanted.end(),
                    [&](const std::string &name) { return std::find(words.begin(), words.end(), name) != words.end(); })) {
      header = words;
      break;
    }
  }
  if (header.empty())
    throw Error(where + ": no ac table with " + wanted[0] + ", " + wanted[1] + " and " + wanted[2]);
  std::vector<size_t> columns;
  for (const std::string &name : wanted)
    columns.push_back(size_t(std::find(header.begin(), header.end(), name) - header.begin()));

  std::vector<AcRow> rows;
  for (++at; at < lines.size(); ++at) {
    std::string line = trim(lines[at]);
    if (startsWith(line, "---"))
      continue;
    std::vector<std::string> words = splitWords(line);
    bool indexed = !words.empty() && std::all_of(words[0].begin(), words[0].end(), [](char c) { return c >= '0' && c <= '9'; });
    if (!indexed)
      break;
    std::string place = where + ": line " + std::to_string(at + 1);
    if (words.size() != header.size())
      throw Error(place + ": " + std::to_string(words.size()) + " fields, expected " + std::to_string(header.size()));
    if (words[0] != std::to_string(rows.size()))
      throw Error(place + ": row " + words[0] + " where row " + std::to_string(rows.size()) + " was expected");
    AcRow row;
    row.frequency = parseNumber(words[columns[0]], place + ", " + wanted[0]);
    row.real = parseNumber(words[columns[1]], place + ", " + wanted[1]);
    row.imag = parseNumber(words[columns[2]], place + ", " + wanted[2]);
    rows.push_back(row);
  }
  if (rows.empty())
    throw Error(where + ": the ac table has no rows");
  return rows;
}

double smallSignalCapacitance(const AcRow &row, double amplitude) {
  if (!(row.frequency > 0) || !(amplitude > 0))
    throw Error("small-signal capacitance needs a positive frequency and amplitude, got " +
                formatNumber(row.frequency) + " Hz and " + formatNumber(amplitude) + " V");
  return row.imag / (2 * kPi * row.frequency * amplitude);
}

std::map<std::string, double> parseMeasures(const std::string &log, const std::vector<std::string> &names,
                                            const std::string &where) {
  std::map<std::string, double> values;
  std::vector<std::string> lines = split(log, '\n');
  for (const std::string &name : names) {
    for (size_t at = 0; at < lines.size(); ++at) {
      std::vector<std::string> words = splitWords(lines[at]);
      if (words.size() >= 2 && words[0] == "meas" && std::find(words.begin(), words.end(), name) != words.end() &&
          lines[at].find("failed!") != std::string::npos)
        throw Error(where + ": measure " + name + " failed: " + trim(lines[at]));
      if (words.size() >= 3 && words[0] == name && words[1] == "=") {
        values[name] = parseNumber(words[2], where + ": line " + std::to_string(at + 1) + ", " + name);
        break;
      }
    }
    if (!values.count(name))
      throw Error(where + ": no result for measure " + name);
  }
  return values;
}

std::string failingLine(const std::string &log) {
  for (const std::string &line : split(log, '\n'))
    for (const char *mark : {"Error", "error:", "Timestep too small", "simulation(s) aborted", "no such command",
                             "failed!"})
      if (line.find(mark) != std::string::npos)
        return trim(line);
  return "";
}

bool agreeWithin(double first, double second, double share) {
  if (!std::isfinite(first) || !std::isfinite(second))
    return false;
  return std::fabs(first - second) <= share * 0.5 * std::fabs(first + second);
}

bool withinFactor(double ours, double theirs, double factor) {
  if (!std::isfinite(ours) || !std::isfinite(theirs) || !(ours > 0) || !(theirs > 0))
    return false;
  double ratio = ours / theirs;
  return ratio <= factor && ratio >= 1 / factor;
}

std::string runBatch(const std::string &deckPath, const std::vector<std::string> &initCommands) {
  std::string defines;
  for (const std::string &command : initCommands) {
    std::vector<std::string> words = splitWords(command);
    if (words.size() != 2 || words[0] != "set")
      throw Error("init command '" + command + "' is not of the form 'set NAME=VALUE' that ngspice -b takes as -D");
    defines += " -D " + shellQuoted(words[1]);
  }
  fs::path deck = fs::absolute(deckPath);
  std::string logPath = (deck.parent_path() / (deck.stem().string() + ".log")).string();
  fs::remove(logPath);
  // -n keeps a user's .spiceinit out of the run; the kit's init commands come in as -D
  std::string command = "cd " + shellQuoted(deck.parent_path().string()) + " && ngspice -b -n" + defines + " " +
                        shellQuoted(deck.filename().string()) + " > " + shellQuoted(logPath) + " 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  std::string log = fs::exists(logPath) ? readFile(logPath) : "";
  if (status == -1 || !WIFEXITED(status))
    throw Error("ngspice -b " + deck.string() + " did not run to an exit (see " + logPath + ")");
  int code = WEXITSTATUS(status);
  if (code == 127)
    throw Error("ngspice is not on the PATH, needed for " + deck.string());
  if (code != 0)
    throw Error("ngspice -b " + deck.string() + " exited with " + std::to_string(code) + " (see " + logPath + ")");
  std::string failing = failingLine(log);
  if (!failing.empty())
    throw Error(logPath + ": " + failing);
  return log;
}

} // namespace unceff
