#pragma once

#include "characterise/bench.h"
#include "characterise/series.h"
#include "measure/point.h"
#include "spice/session.h"

#include <optional>
#include <string>
#include <vector>

namespace unceff {

// One stage of a chain: a cell as that many parallel X lines. An m= on the X line would scale only the cell's own
// capacitors, because every sky130 transistor is a subcircuit with its own mult.
struct ChainStage {
  BenchContext context;
  int copies = 1;
};

// A chain of a study deck: an input edge into stage 1, stage 1 through a zero-volt meter into the input of stage 2,
// and stage 2 into a capacitor on each output. Without a receiver, stage 1 drives one capacitor through the meter.
struct Chain {
  std::string name; // suffix of the chain's nodes and sources, such as c3 or inv_4
  ChainStage driver;
  std::string driverInput, driverOutput;
  bool driverInverts = true;
  std::optional<ChainStage> receiver;
  std::string receiverInput; // the receiver's pin that stage 1 drives
};

// Refuses a chain with no copies, an unknown pin or a driver that is not a single-input, single-output cell, naming
// the chain and what is wrong.
void checkChain(const Chain &chain);

// The deck of the chains, from spice/chain.sp. title names the experiment.
std::string chainDeck(const std::string &root, const std::string &title, const std::vector<Chain> &chains);

// What one transient sets on a chain.
struct ChainDrive {
  bool inputRises = true; // at stage 1's input
  double slew = 0;        // between the slew thresholds at stage 1's input
  double load = 0;        // index load of the measured output, as the receiver's tables hold it
  double cl = 0;          // on every output of the receiver, or on the meter without one
  Series series;          // the receiver's arc, side state and input edge; its cell is empty without a receiver
  bool outputMeasured = true; // false where the receiver's output is not measured by the chain (three-state)
};

// One chain at one point. first is stage 1 (its input to its output, its input source's charge and its supplies),
// second is stage 2 (the meter's charge and the receiver's supplies for the measured output). second holds only
// its input side where the output is not measured, and without a receiver it holds the meter's charge.
struct ChainPoint {
  std::string experiment, chain;
  int driverCopies = 1, receiverCopies = 0;
  bool outputMeasured = true;
  PointRecord first, second;
  bool ok = false;
  std::string reason;
  int attempts = 0;
};

std::string chainPointsHeader();
std::string toCsvRow(const ChainPoint &point);
// A short, long or garbled row is an Error naming where.
ChainPoint chainPointFromCsv(const std::string &row, const std::string &where);
std::vector<ChainPoint> readChainPoints(const std::string &path);

// The figures of a chain point, with no simulator. A figure the chain does not measure is nan.
struct ChainFigures {
  double cin1 = 0, cp1 = 0, cin2 = 0, cp2 = 0;
  double d1 = 0, d2 = 0, total = 0;
  double slew1 = 0;    // at stage 1's output (stage 2's input), between the slew thresholds
  double slew2 = 0;    // at the measured output
  double cpFirst = 0;  // stage 1's supply charge as a capacitance, before the charge into stage 2 comes off
};
// Cp1 takes the charge into stage 2 off stage 1's supply charge, both over stage 1's output swing from 10 to 90 %.
// An unusable point is an Error naming it.
ChainFigures chainFigures(const ChainPoint &point, double slewDerate);

// The save commands of a deck: time, and every node and branch that the chains are measured from, in lines of at
// most kSaveLine characters. ngspice drops the end of a longer command line without a word (a save of about 1,100
// characters for four chains into fa_1 lost its last vectors), and each save adds to the ones before.
constexpr size_t kSaveLine = 200;
std::vector<std::string> saveCommands(const std::vector<Chain> &chains);

// A loaded chain deck: the chains in one session, each transient changed by alter.
class ChainBench {
public:
  ChainBench(Session &session, const std::string &root, const std::string &title, const std::vector<Chain> &chains,
             const Corner &corner, const EngineSettings &engine);
  // One transient of every chain, each with its own drive, all sharing window and steps. A point whose stage 1 or
  // measured stage 2 output does not settle doubles the window for every chain, as the arc bench does.
  std::vector<ChainPoint> simulate(const std::string &experiment, const std::vector<ChainDrive> &drives,
                                   double window);
  const std::string &deck() const { return deck_; }

private:
  struct Transient {
    std::vector<ChainPoint> chains;
    bool ok = false;
    std::string reason;
    int attempts = 0;
  };
  Transient attempt(const std::string &experiment, const std::vector<ChainDrive> &drives, double window, int steps);
  Session &session_;
  std::vector<Chain> chains_;
  Corner corner_;
  EngineSettings engine_;
  std::string deck_;
};

} // namespace unceff
