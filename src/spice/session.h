#pragma once

#include <map>
#include <string>
#include <vector>

namespace unceff {

// The process's one libngspice instance. ngspice keeps global state, so a second Session in the same process is
// an Error, even after the first is gone. A worker loads exactly one deck, because a second circuit in the same
// process loads several times slower than the first.
//
// Every ngspice line that contains "Error", "error:", "Timestep too small", "simulation(s) aborted" or
// "no such command" fails the load, command or take that produced it. ngspice returns success from
// ngSpice_Command in all of these cases, so its output is the only sign.
class Session {
public:
  // ngSpice_Init, then "set num_threads=1" and each init command (such as "set ngbehavior=hsa").
  explicit Session(const std::vector<std::string> &initCommands);
  ~Session();
  Session(const Session &) = delete;
  Session &operator=(const Session &) = delete;

  // A whole deck, title first and .end last. ngspice expands $PDK_ROOT in a .lib path itself (checked with
  // ngspice 45), and when the variable is unset it exits, which fails the load.
  void load(const std::vector<std::string> &deckLines);
  // A line longer than the 1023 characters that ngspice keeps is an Error before it is sent.
  void command(const std::string &line);

  struct Vectors {
    std::vector<double> time; // empty for a plot without a time scale, such as op
    std::map<std::string, std::vector<double>> values;
  };

  // Copies the named vectors of the current plot, then runs "destroy all". A transient plot needs its time
  // vector, and every vector must be real and as long as the time. In a plot without time (op) the vectors
  // must be as long as each other. A "save" stays in force after "destroy all" (checked with ngspice 45), so it
  // is issued once after load and not before each tran.
  Vectors take(const std::vector<std::string> &names);

  std::vector<std::string> log() const; // every line ngspice sent, as it came
  void clearLog();

private:
  friend struct Callbacks;

  void receive(const std::string &line);
  void check(const std::string &what);
  std::string lastLines(size_t count) const;

  std::vector<std::string> log_;
  std::string failure_; // first failing line since the last check
  bool exited_ = false;
  int exitStatus_ = 0;
};

} // namespace unceff
