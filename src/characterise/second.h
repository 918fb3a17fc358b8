#pragma once

#include "characterise/bench.h"
#include "characterise/flow.h"
#include "measure/measure.h"
#include "measure/point.h"

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// Small-signal Cin and Cp may differ from ours by this factor either way.
constexpr double kSecondFactor = 1.5;
// The two ac frequencies, a decade apart, must give capacitances this close, as a share of their mean.
constexpr double kFlatShare = 0.01;
// cin-edges: each edge of ngspice's own integral must lie within this share of |Cin rise - Cin fall| of ours, and
// that difference must be at least kEdgeGapFloor of the edges' mean, or the check could not tell them apart.
constexpr double kEdgeShare = 0.5;
constexpr double kEdgeGapFloor = 0.02;
// hookup: Cp with the bodies on the metered supplies and on sources of their own must differ by more than this.
// The design review measured 1.49 fF tied and 3.66 fF apart on a22oi_1, A1 rising, Y falling into 5 fF at 0.5 ns.
constexpr double kHookupSplit = 1e-15;
// corners: the same point at two corners must differ in delay by more than this share of their mean.
constexpr double kCornerSplit = 0.05;

// One frequency of an ac run: the current into the probed pin.
struct AcRow {
  double frequency = 0; // Hz
  double real = 0, imag = 0; // A
};

// The rows that the ac bench's `print frequency_hz current_real current_imag` leaves in an ngspice log. A log
// without that table, or with a garbled row, is an Error naming where.
std::vector<AcRow> parseAcTable(const std::string &log, const std::string &where);

// C = Im(I) / (2 pi f V) for an AC source of the given amplitude.
double smallSignalCapacitance(const AcRow &row, double amplitude);

// Values of the named `meas` results in an ngspice log ("name = value ..."). A result that is missing, failed or
// not a number is an Error naming it and where.
std::map<std::string, double> parseMeasures(const std::string &log, const std::vector<std::string> &names,
                                            const std::string &where);

// The first line of an ngspice log that fails a run (Error, error:, Timestep too small, aborted, failed!), or empty.
std::string failingLine(const std::string &log);

// |first - second| within share of their mean; false for anything not finite.
bool agreeWithin(double first, double second, double share);
// ours / theirs lies in [1 / factor, factor]; false when either is not positive and finite.
bool withinFactor(double ours, double theirs, double factor);

// The grid point of a rise and fall series pair whose Cin differs most relative to the pair's mean.
struct EdgeGap {
  double slew = 0, load = 0;
  double rise = 0, fall = 0; // Cin of ours, F
  size_t searched = 0;       // points present and good in both series
  double difference() const;
  double share() const; // difference over the mean
};

// Searches every slew and load where both series of the pair have a good figure; the first of equal shares wins.
// A pair with no such point is an Error naming both series.
EdgeGap widestEdgeGap(const std::vector<Figures> &figures, const SeriesKey &rise, const SeriesKey &fall);
// The gap is wide enough to tell the edges apart.
bool edgesApart(const EdgeGap &gap);
// One edge of ngspice's against ours lies within kEdgeShare of the gap.
bool edgeAgrees(double ours, double theirs, const EdgeGap &gap);

// The arc deck with every body source moved onto the metered supply of its kind, so that power bodies sit on the
// kit's power node and ground bodies on its ground node. Charge into the bodies then cancels out of Idd - Iss. A
// body source line that is not found is an Error.
std::string tieBodies(const std::string &deck, const CellView &cell, const Kit &kit);

// The two hookups give Cp further apart than kHookupSplit.
bool hookupSplits(double tied, double apart);

// One point taken at two corners: the same series and the same slew and load where both grids hold one, else the
// pair of that series nearest in log slew plus log load.
struct CornerMatch {
  PointRecord first, second;
  bool exact = false;
};
// Good points only; the first exact match in the first list's order wins, then the first nearest. No common
// series is an Error.
CornerMatch matchAcrossCorners(const std::vector<PointRecord> &first, const std::vector<PointRecord> &second);
// The delays differ by more than kCornerSplit of their mean.
bool delaysDiffer(double first, double second);

// The small-signal bench: every input on a DC source at the given level in volts, the probed pin (an input or an
// output) on a DC source at bias with an AC amplitude, and loads on the outputs that are not probed.
std::string acDeck(const BenchContext &context, const std::map<std::string, double> &levels,
                   const std::string &probe, double bias, double amplitude, double low,
                   const std::map<std::string, double> &loads, const std::string &purpose);

// The edge charge bench: the input ramp of one slew as ArcBench builds it, the side inputs held, cl on the output,
// and a transient of the given stop and maximum step.
std::string edgeChargeDeck(const BenchContext &context, const std::string &input, bool inputRises,
                           const std::map<std::string, int> &sideLevels, const std::string &output, double slew,
                           double cl, double stop, double step);

// Runs a deck file with `ngspice -b` beside it and returns its log, which is kept next to the deck. The kit's
// "set" init commands become -D definitions. A missing ngspice, a failing exit or a failing line is an Error.
std::string runBatch(const std::string &deckPath, const std::vector<std::string> &initCommands);

// `unceff check` entries. Each prints its figures on out and returns 0 on a pass; a miss, or a check that cannot
// run, prints why on error and returns 1.
int checkAc(const Run &run, bool verbose, std::ostream &out, std::ostream &error);
int checkCinEdges(const Run &run, bool verbose, std::ostream &out, std::ostream &error);
int checkHookup(const Run &run, bool verbose, std::ostream &out, std::ostream &error);
int checkCorners(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
