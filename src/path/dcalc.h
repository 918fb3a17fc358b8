#pragma once

#include "liberty/header.h"
#include "measure/point.h"
#include "path/case.h"
#include "study/predict.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// How a receiver pin loads its driver: (a) its Liberty pin capacitance for the edge, (b) the Cin of its arc-level
// table, (c) receiver capacitances 1 and 2 of its arc-level tables, split at its delay threshold, each taken over
// 10 % of the swing to the threshold and on to 90 %, or (c') over the header's slew thresholds instead.
enum class ReceiverModel { liberty, cin, piecewise, piecewiseSlew };
// "(a) Liberty", "(b) charge Cin", "(c) piecewise 10/50/90", "(c') piecewise 20/50/80"
std::string modelName(ReceiverModel model);

// One receiver pin: its own series (timed input, held state and input edge) with what each model needs.
struct ReceiverPin {
  std::string name;          // leads every refusal
  SeriesTables tables;       // (b) and (c)
  double pinCapacitance = 0; // (a), farads
  double split = 0.5;        // (c), its input's delay threshold as a share of its edge
};

// The receiver's pieces at its own input slew and load. A slew outside the slew axis of its tables, or a piece
// that is not a positive capacitance, is an Error naming the receiver.
std::vector<ReceiverPiece> receiverPieces(const ReceiverPin &pin, ReceiverModel model, double slew, double load);

// What the path calculation reads of one cell: the build's figures and, for (a), the written library's
// rise_capacitance and fall_capacitance of its input pins.
struct DcalcCell {
  std::vector<Figures> figures;
  std::map<std::string, double> riseCapacitance, fallCapacitance; // farads, by pin
};
using DcalcCells = std::map<std::string, DcalcCell>; // by full cell name

// A path case at one path edge and input slew, with each stage's own series and thresholds.
struct DcalcStage {
  std::string where;
  bool inputRises = true, outputRises = true;
  EdgeShares output;
  double fixed = 0; // farads on the output besides the next stage (and the path load on the last)
  ReceiverPin pin;  // the stage as its driver's receiver; its tables are also its own driver tables
};
struct DcalcPath {
  std::string name;
  ReceiverModel model = ReceiverModel::piecewise;
  double inputSlew = 0, load = 0;
  std::vector<DcalcStage> stages;
};

// A stage whose cell is not among cells, or whose series has no arc-level table, or (a) without the pin's
// capacitance, is an Error naming the path and stage. fixed gives extra farads per stage (none, or one a stage).
DcalcPath dcalcPath(const PathCase &path, bool pathRises, double inputSlew, const DcalcCells &cells,
                    const Corner &corner, ReceiverModel model, const std::vector<double> &fixed = {});

// One pass along the path. Every receiver is taken at its input slew of the last pass (lastSlews[k] for stage k,
// lastSlews[0] unused) and at its load, which is found from the path output backwards. The stages are then
// timed in order, each at the slew its driver gives in this pass.
struct PassStage {
  StageTiming timing;
  std::vector<ReceiverPiece> receiver; // the next stage's pieces, empty on the last stage
  double receiverLoad = 0;             // the load the next stage's pieces were looked up at
};
std::vector<PassStage> dcalcPass(const DcalcPath &path, const std::vector<double> &lastSlews);

// Stage index and relative change of the slew that moved most between two passes, the first of equals.
struct SlewMove {
  size_t stage = 0;
  double change = 0;
};
SlewMove largestMove(const std::vector<double> &last, const std::vector<double> &next);

// Passes until every stage's output slew moves by less than kSlewSettled of itself from the pass before. A path
// that has not settled within passLimit passes is an Error naming the stage that moved most in the last pass and
// by how much.
constexpr double kSlewSettled = 1e-3;
struct PathTiming {
  std::vector<PassStage> stages;
  int passes = 0;
  double delay = 0; // sum of the stage delays
};
PathTiming settlePath(const DcalcPath &path, int passLimit);

} // namespace unceff
