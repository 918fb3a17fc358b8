#pragma once

#include "characterise/bench.h"
#include "characterise/flow.h"

#include <map>
#include <ostream>
#include <string>

namespace unceff {

// Small-signal Cin and Cp may differ from ours by this factor either way.
constexpr double kSecondFactor = 1.5;
// The two ac frequencies, a decade apart, must give capacitances this close, as a share of their mean.
constexpr double kFlatShare = 0.01;

// The small-signal bench: every input on a DC source at the given level in volts, the probed pin (an input or an
// output) on a DC source at bias with an AC amplitude, and loads on the outputs that are not probed.
std::string acDeck(const BenchContext &context, const std::map<std::string, double> &levels,
                   const std::string &probe, double bias, double amplitude, double low,
                   const std::map<std::string, double> &loads, const std::string &purpose);

// `unceff check ac`: small-signal Cin and Cp of a22oi_1 and buf_8 at the middle slew and load, against ours.
// Prints its figures on out and returns 0 on a pass; a miss, or an arc that cannot run, prints why on error and
// returns 1.
int checkAc(const Run &run, bool verbose, std::ostream &out, std::ostream &error);
// `unceff check ac-fa_1`: the same for fa_1, A rising to SUM falling with B=1 CIN=0.
int checkAcFullAdder(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
