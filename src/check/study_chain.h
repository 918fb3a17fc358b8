#pragma once

#include "characterise/flow.h"
#include "characterise/series.h"
#include "study/chain.h"
#include "study/study.h"

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// study-tristate: E4 on ebufn_2 at one slew, behind inv_1
constexpr double kTristateSlew = 500e-12;
inline const std::string kNotMeasuredNote = "d2 and Cp2 not measured by the chain";

// study-batch: one E1 point again in ngspice -b. d1, d2 and Cin2 agree within this share of their mean.
constexpr int kBatchCopies = 5;
constexpr double kBatchSlew = 500e-12;
constexpr double kBatchLoad = 5e-15;
constexpr double kBatchShare = 0.01;

// One deck of E4 on a three-state cell: the study's jobs of the cell's inputs into one output, each chain renamed
// into_INPUT, kept at the smallest load of their transients. Every transient drives every chain, so a chain with
// fewer series than another repeats its own from the first.
struct TristateDeck {
  std::vector<Chain> chains;
  std::vector<std::vector<ChainDrive>> transients;
  std::vector<double> windows;
  double load = 0;
};
// An Error when there is no job, a job has no transient or two jobs drive the same input.
TristateDeck mergeTristateJobs(const std::vector<StudyJob> &jobs);

// The verdict on one chain point of a three-state cell's series.
struct TristateItem {
  std::string series; // as Series::label()
  bool threeState = false;
  bool measured = false; // the chain point's outputMeasured
  double d1 = 0, cin2 = 0, d2 = 0;
  bool pass = false;
  std::string note;
};
// Every series must have a chain point with a finite d1 and a positive Cin2. A three-state series must be marked
// not measured, and is named with kNotMeasuredNote; any other must be measured with a finite d2. A series without
// a point gets an item that fails.
std::vector<TristateItem> judgeTristate(const std::vector<Series> &series, const std::vector<ChainPoint> &points,
                                        double slewDerate);

// A deck's element lines replaced by name: each key is an element name, its value the whole new line. An element
// that the deck does not hold is an Error naming what.
std::string replaceElements(const std::string &deck, const std::map<std::string, std::string> &lines,
                            const std::string &what);

// The nodes and crossing levels of the batch deck's meas lines.
struct BatchProbe {
  std::string input, middle, output, meter; // nodes, and the zero-volt meter between the stages
  std::string source;                       // the input source of stage 1
  std::string driverPower, driverGround;     // stage 1's metered sources
  std::string receiverPower, receiverGround; // stage 2's metered sources
  bool inputRises = true, middleRises = false, outputRises = true;
  double inputDelay = 0, middleDelay = 0, outputDelay = 0; // volts at the delay thresholds
  double vdd = 0;
  double cl = 0; // on stage 2's output
};
// The .control block: the transient, d1 and d2 between the last delay crossings, and ngspice's integrals over the
// 10 % and 90 % crossings of each node: the input source's current over the input's swing (input_charge), the
// meter's and stage 1's supply currents over the middle node's (stage2_charge, stage1_power, stage1_ground), and
// stage 2's supply currents over the output's (stage2_power, stage2_ground).
std::string batchControl(const BatchProbe &probe, double step, double stop);
// d1, d2, Cin1, Cp1, Cin2 and Cp2 from the meas results, by the definitions of chainFigures. Each charge keeps its
// sign, so a charge that flows the wrong way for its node's edge gives a negative capacitance.
struct BatchFigures {
  double d1 = 0, d2 = 0, cin1 = 0, cp1 = 0, cin2 = 0, cp2 = 0;
};
BatchFigures batchFigures(const std::map<std::string, double> &measures, const BatchProbe &probe);
inline const std::vector<std::string> kBatchMeasures = {
    "d1",           "d2",           "input_10",     "input_90",     "input_charge",  "middle_10",    "middle_90",
    "stage2_charge", "stage1_power", "stage1_ground", "output_10",   "output_90",     "stage2_power", "stage2_ground"};
bool batchAgrees(double ours, double theirs);

// `unceff check study-tristate`: E4 on ebufn_2 at the lowest corner, every series of A and TE_B into Z.
int checkStudyTristate(const Run &run, bool verbose, std::ostream &out, std::ostream &error);
// `unceff check study-batch`: one E1 point by the chain bench and again as a batch deck.
int checkStudyBatch(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
