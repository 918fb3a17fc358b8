#pragma once

#include <map>
#include <string>
#include <vector>

namespace unceff {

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

// Runs a deck file with `ngspice -b` beside it and returns its log, which is kept next to the deck. The kit's
// "set" init commands become -D definitions. A missing ngspice, a failing exit or a failing line is an Error.
std::string runBatch(const std::string &deckPath, const std::vector<std::string> &initCommands);

} // namespace unceff
