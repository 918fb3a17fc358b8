#include "spice/session.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <atomic>
#include <ngspice/sharedspice.h>

namespace unceff {

namespace {

std::atomic<bool> created{false};
Session *current = nullptr;

// ngspice keeps this many characters of a command and drops the rest without a word (checked with ngspice 45)
constexpr size_t commandLimit = 1023;

const char *const failureMarks[] = {"Error", "error:", "Timestep too small", "simulation(s) aborted",
                                    "no such command"};

std::string withoutStream(const std::string &line) {
  for (const char *prefix : {"stdout ", "stderr "})
    if (startsWith(line, prefix))
      return line.substr(7);
  return line;
}

std::vector<std::string> plotVectors() {
  std::vector<std::string> names;
  char *plot = ngSpice_CurPlot();
  if (!plot)
    return names;
  char **all = ngSpice_AllVecs(plot);
  for (char **name = all; name && *name; ++name)
    names.push_back(*name);
  return names;
}

} // namespace

// ngspice calls these from inside its own C code, where an exception must not pass, so they only record.
struct Callbacks {
  static int sendChar(char *text, int, void *) {
    if (current && text)
      current->receive(text);
    return 0;
  }

  static int sendStatus(char *, int, void *) { return 0; }

  static int controlledExit(int status, NG_BOOL, NG_BOOL, int, void *) {
    if (current) {
      current->exited_ = true;
      current->exitStatus_ = status;
    }
    return 0;
  }

  static int backgroundRunning(NG_BOOL, int, void *) { return 0; }
};

Session::Session(const std::vector<std::string> &initCommands) {
  if (created.exchange(true))
    throw Error("a second ngspice session in one process: libngspice keeps global state, so each worker process "
                "holds exactly one");
  current = this;
  ngSpice_Init(Callbacks::sendChar, Callbacks::sendStatus, Callbacks::controlledExit, nullptr, nullptr,
               Callbacks::backgroundRunning, nullptr);
  try {
    command("set num_threads=1");
    for (const std::string &line : initCommands)
      command(line);
  } catch (...) {
    current = nullptr;
    throw;
  }
}

Session::~Session() { current = nullptr; }

void Session::receive(const std::string &text) {
  std::string line = text;
  while (!line.empty() && (line.back() == '\n' || line.back() == '\r'))
    line.pop_back();
  log_.push_back(line);
  if (!failure_.empty())
    return;
  for (const char *mark : failureMarks)
    if (line.find(mark) != std::string::npos) {
      failure_ = trim(withoutStream(line));
      return;
    }
}

std::string Session::lastLines(size_t count) const {
  std::string text;
  size_t first = log_.size() > count ? log_.size() - count : 0;
  for (size_t k = first; k < log_.size(); ++k)
    text += "\n  " + log_[k];
  return text;
}

void Session::check(const std::string &what) {
  if (exited_)
    throw Error(what + ": ngspice exited with status " + std::to_string(exitStatus_) +
                " and cannot run again in this process; its last lines:" + lastLines(8));
  if (!failure_.empty()) {
    std::string line = failure_;
    failure_.clear();
    throw Error(what + ": " + line);
  }
}

void Session::load(const std::vector<std::string> &deckLines) {
  std::string title = deckLines.empty() ? "" : trim(deckLines.front());
  std::string what = "ngspice loading the deck '" + title + "'";
  check(what);

  size_t last = deckLines.size();
  while (last > 0 && trim(deckLines[last - 1]).empty())
    --last;
  if (last == 0)
    throw Error(what + ": the deck is empty");
  if (lower(trim(deckLines[last - 1])) != ".end")
    throw Error(what + ": the last line is '" + trim(deckLines[last - 1]) + "', not .end");

  // ngSpice_Circ takes a null-terminated array that ends with the .end line.
  std::vector<std::string> copies(deckLines.begin(), deckLines.begin() + last);
  std::vector<char *> lines;
  for (std::string &line : copies)
    lines.push_back(line.data());
  lines.push_back(nullptr);
  int status = ngSpice_Circ(lines.data());
  check(what);
  if (status != 0)
    throw Error(what + ": ngSpice_Circ returned " + std::to_string(status) + "; the last lines:" + lastLines(8));
}

void Session::command(const std::string &line) {
  std::string what = "ngspice command '" + line + "'";
  check(what);
  if (line.size() > commandLimit)
    throw Error("ngspice command of " + std::to_string(line.size()) + " characters, and ngspice keeps only the first " +
                std::to_string(commandLimit) + ": '" + line.substr(0, 60) + " ...'");
  std::string copy = line;
  int status = ngSpice_Command(copy.data());
  check(what);
  if (status != 0)
    throw Error(what + ": ngSpice_Command returned " + std::to_string(status) + "; the last lines:" + lastLines(8));
}

Session::Vectors Session::take(const std::vector<std::string> &names) {
  check("ngspice before reading vectors");
  std::vector<std::string> present = plotVectors();
  bool timed = std::find(present.begin(), present.end(), "time") != present.end();
  std::string plot = ngSpice_CurPlot() ? ngSpice_CurPlot() : "no plot";

  // Each vector is copied before the next lookup, because ngGet_Vec_Info hands back one static structure.
  Vectors vectors;
  std::string problem;
  auto copy = [&](const std::string &name, std::vector<double> &into) {
    pvector_info info = ngGet_Vec_Info(const_cast<char *>(name.c_str()));
    if (!info) {
      problem = "no vector " + name + " in plot " + plot;
      return;
    }
    if (!info->v_realdata) {
      problem = "vector " + name + " in plot " + plot + " is not real";
      return;
    }
    if (info->v_length <= 0) {
      problem = "vector " + name + " in plot " + plot + " is empty";
      return;
    }
    into.assign(info->v_realdata, info->v_realdata + info->v_length);
  };
  if (timed)
    copy("time", vectors.time);
  for (const std::string &name : names) {
    if (!problem.empty())
      break;
    if (vectors.values.count(name))
      continue;
    copy(name, vectors.values[name]);
  }
  if (problem.empty()) {
    size_t expected = timed ? vectors.time.size() : 0;
    for (const auto &[name, values] : vectors.values) {
      if (expected == 0)
        expected = values.size();
      if (values.size() != expected) {
        problem = "vector " + name + " in plot " + plot + " has " + std::to_string(values.size()) + " points, not " +
                  std::to_string(expected);
        break;
      }
    }
  }

  // The plot goes even when reading failed, so that a failed point leaves no memory behind.
  command("destroy all");
  if (!problem.empty())
    throw Error("ngspice: " + problem);
  return vectors;
}

std::vector<std::string> Session::log() const { return log_; }

void Session::clearLog() { log_.clear(); }

} // namespace unceff
