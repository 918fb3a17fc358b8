#pragma once

#include "liberty/header.h"
#include "path/case.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// Nets and instances of a path design: p0 is the path input, pK the output of stage K, uK the instance of stage K
// and uK_pin the top-level port that holds a side input.
std::string pathNet(size_t index);
std::string pathInstance(size_t stage);
std::string sidePort(size_t stage, const std::string &pin);

// The case's structural Verilog, one module named after the case. A routed path also gives each output off the
// path a port of its own (uK_cout), so that every pin of the path lies on a net that is extracted; a path case
// leaves them unconnected.
std::string pathVerilog(const PathCase &path, bool portOtherOutputs = false);

// A timed pin's timing edges as OpenSTA lists them, by the cond of each ("" for an unconditional edge).
// Liberty's and OpenSTA's operators are understood: ! and ' for not, * & and a space for and, + | for or, ^ for xor,
// parentheses, 0 and 1. A pin that the levels do not hold, or a cond that does not parse, is an Error naming where.
bool conditionHolds(const std::string &cond, const std::map<std::string, int> &levels, const std::string &where);

// Which edges to disable so that only the held state's own arc times the stage: an edge whose cond holds in the
// held state is kept and every other one disabled, the unconditional edge too. A pin whose edges carry no cond at
// all keeps its one unconditional edge. An Error names where when no edge would be kept.
std::vector<bool> disabledEdges(const std::vector<std::string> &conds, const std::map<std::string, int> &held,
                                const std::string &where);

// What one OpenSTA run of tcl/path_case.tcl reports.
struct PinTiming {
  double arrivalRise = 0, arrivalFall = 0, slewRise = 0, slewFall = 0; // library units
};
struct DcalcArc {
  std::string cond;
  bool inputRises = true, outputRises = true;
  double delay = 0, slew = 0; // library units
};
struct StaReport {
  // timing edges of each stage's timed pin, by stage, as "disabled cond"
  std::map<size_t, std::vector<std::pair<bool, std::string>>> edges;
  std::map<std::pair<size_t, std::string>, PinTiming> pins; // (slew index, instance/pin)
  std::map<std::pair<size_t, size_t>, std::vector<DcalcArc>> dcalc; // (slew index, stage)
};
// Parses the output of the script. An unparsed or garbled line, a Warning or Error line, or a report without its
// closing line is an Error naming where.
StaReport parseStaReport(const std::string &text, const std::string &where);

// The OpenSTA script of a path from tcl/path_case.tcl: case analysis on every held port, the input transition of
// each slew, the output load, and per slew the arrival and slew of every stage pin and report_dcalc of every
// stage's timing edges. disables holds, by stage, the conds of the timing edges to disable; a stage with an entry
// also gets set_disable_timing on each held instance pin. Values are in the corner's library units.
std::string pathScript(const std::string &root, const PathCase &path, const Corner &corner,
                       const std::string &liberty, const std::string &verilog,
                       const std::map<size_t, std::vector<std::string>> &disables);

// Runs `sta -no_init -no_splash -exit` on the script, written to scriptPath, and parses its log (the script's path
// with .log for .tcl). A missing sta, a non-zero exit or a report that does not parse is an Error.
StaReport runSta(const std::string &scriptPath, const std::string &text);

// The timing edges that a run with case analysis alone listed, split into those to disable and the one that the
// held state keeps, by stage. A stage without edges is an Error naming where.
struct EdgePlan {
  std::map<size_t, std::vector<std::string>> disables; // conds, every stage present
  std::map<size_t, std::string> keep;
};
EdgePlan planEdges(const StaReport &plain, const PathCase &path, const std::string &where);
// An Error naming where when the run with the disables shows an edge disabled other than as planned.
void checkDisabled(const StaReport &report, const EdgePlan &plan, const std::string &where);

// One stage of one slew and path edge as OpenSTA times it, in seconds.
struct StaStage {
  double inputArrival = 0, outputArrival = 0, inputSlew = 0, outputSlew = 0;
  double heldSlew = 0; // the held state's own arc at this input slew and load, from report_dcalc
  std::string heldCond;
  double delay() const { return outputArrival - inputArrival; }
};
// The stages of one slew and path edge from a report. keep lists, by stage, the cond of the held state's edge.
std::vector<StaStage> staStages(const StaReport &report, const PathCase &path, const Corner &corner, size_t slew,
                                bool pathRises, const std::map<size_t, std::string> &keep, const std::string &where);

// OpenSTA's output slew of a stage equals its held arc's own slew within this share or time, whichever is larger.
constexpr double kSlewShare = 0.005;
constexpr double kSlewFloor = 0.1e-12; // s
bool slewMatchesHeldArc(const StaStage &stage);

} // namespace unceff
