#pragma once

#include "characterise/flow.h"
#include "path/dcalc.h"

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// unceff's own stage delay and slew against ngspice: 5 % or 2 ps a stage, whichever is larger, and 10 % a path.
constexpr double kStageShare = 0.05;
constexpr double kStageFloor = 2e-12; // s
constexpr double kReceiverPathShare = 0.10;
// passes of the path calculation before it must have settled
constexpr int kPassLimit = 20;
// the receiver model that the gate holds; the others are reported beside it
constexpr ReceiverModel kGatedModel = ReceiverModel::piecewise;

bool stageAgrees(double ours, double spice);

// One stage at one path edge and input slew under one receiver model, against the stage alone in ngspice (its
// driver on the library's edge at the input slew that model (c) gave it, into its real receiver).
struct GateRow {
  std::string corner;
  bool pathRises = true;
  double pathSlew = 0;
  size_t stage = 0;
  ReceiverModel model = ReceiverModel::piecewise;
  double delay = 0, slew = 0, spiceDelay = 0, spiceSlew = 0;
  double delayError() const { return (delay - spiceDelay) / spiceDelay; }
  double slewError() const { return (slew - spiceSlew) / spiceSlew; }
  bool pass() const { return stageAgrees(delay, spiceDelay) && stageAgrees(slew, spiceSlew); }
};

// A receiver that model (c) missed on some stage that drives it: the cell, its timed pin and the corner, with the
// worst of its errors. The key is how signoff/pending lists it: own:receivers:CELL/PIN/CORNER, short cell names.
struct ReceiverMiss {
  std::string key;
  double worst = 0; // the error farthest from zero, delay or slew
  std::string where;
};
// Gathers the misses of model (c) by receiver, the worst error of each kept, whichever order the rows come in. A
// miss on the last stage, whose load is the path load and not a receiver, stays as a plain miss in failures.
std::vector<ReceiverMiss> receiverMisses(const std::vector<GateRow> &rows, const PathCase &path,
                                         std::vector<std::string> &failures);

// The own:receivers: rows of a pending list, by key.
std::map<std::string, std::string> pendingReceivers(const std::string &pendingText);

// The keys of the receivers on a path at a corner, as receiverMisses names them.
std::vector<std::string> pathReceiverKeys(const PathCase &path, const std::string &corner);

// `unceff check receivers`: the five-stage path case at each corner, both path edges and input slews of 50 and
// 500 ps. Every stage is timed by unceff under each receiver model and alone in ngspice; the gated model must
// agree on every stage, and a receiver that misses must stand on signoff/pending by name (then no stage into it is
// timed). The whole path under the gated model is held to the ngspice path run by `unceff check path-case`.
int checkReceivers(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
