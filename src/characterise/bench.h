#pragma once

#include "cell/function.h"
#include "characterise/series.h"
#include "characterise/stage.h"
#include "common/config.h"
#include "common/error.h"
#include "extract/cellview.h"
#include "liberty/header.h"
#include "liberty/library.h"
#include "measure/edge.h"
#include "measure/point.h"
#include "spice/session.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// Names and lines shared by the benches of one cell at one corner.
struct BenchContext {
  std::string root; // repository, for spice/ templates
  Kit kit;
  Corner corner;
  CellView cell;
  EngineSettings engine;
  std::string subckt; // the subcircuit the benches instantiate, when it is not the cell's own
  // supplies that the metered copy adds after the cell's own ports
  std::map<std::string, SupplyPair> outputSupplies;
  std::vector<std::string> quietSupplies;
  InputEdge edge; // what drives the timed input
};

// Values every deck template of a cell shares: cell, corner, models, section, netlist, temperature, supplies, pins.
std::map<std::string, std::string> benchValues(const BenchContext &context);

std::string nodeOf(const std::string &port);
// Supply lines: the kit's power and ground ports and each output's own pair metered, every other power or ground
// port on its own source.
std::string supplyLines(const BenchContext &context);

// Sources whose currents make up Idd - Iss of one output: the kit's pair, and the output's own pair where the
// metered copy gives it one.
struct MeteredSources {
  std::vector<std::string> power, ground;
};
MeteredSources meteredSources(const BenchContext &context, const std::string &output);
// The save list of every metered branch of the bench, each output's pair included.
std::string meteredSaves(const BenchContext &context);
// The branch vectors that a bench takes for Idd - Iss.
std::vector<std::string> meteredBranches(const MeteredSources &metered);
// Idd - Iss at each time point. ngspice gives a source's current from its plus node through the source, so a
// supply delivers negative current.
std::vector<double> meteredCurrent(const Session::Vectors &vectors, const MeteredSources &metered);
// A power or ground port that is neither metered nor a quiet supply: a body or the substrate.
bool isBody(const BenchContext &context, const Port &port);

// The input edge of a slew as (time, share of the swing) from its first point, stretched so that its time between
// the slew thresholds equals slew times the derate. A falling input passes the upper threshold first.
std::vector<EdgePoint> edgeOf(const InputEdge &edge, const Corner &corner, bool rises, double slew);
// The input's slew thresholds as shares of its swing in its own direction, on the point
void setInputShares(const Corner &corner, bool inputRises, PointRecord &point);
// Time from the edge's first point to its last
double edgeLength(const InputEdge &edge, const Corner &corner, bool rises, double slew);
// When an input edge of that length starts, after the bench's lead.
double edgeStart(double length);
// Last time that share crosses upward through level, by linear interpolation between samples; NaN if it never does
double lastCrossing(const std::vector<double> &time, const std::vector<double> &share, double level);
// Volts as the share of the swing done by an edge of that direction
std::vector<double> shareOf(const std::vector<double> &volts, double vdd, bool rises);
// The points held at their first value from time 0 and at their last until ten times stop, as every PWL source of
// a bench runs
std::vector<std::pair<double, double>> heldEdge(std::vector<std::pair<double, double>> points, double stop);
// Time and value pairs as a PWL source takes them
std::string pwl(const std::vector<std::pair<double, double>> &points);
// The edge's PWL in volts from start, for a rising or falling input
std::vector<std::pair<double, double>> edgeVolts(const InputEdge &edge, const Corner &corner, bool rises, double slew,
                                                 double start);

// The library's normalized_driver_waveform on a slew axis: each row is edgeOf at that slew, so the Liberty names
// exactly the edge the benches ran. A ramp gives the kit's form, shares 0, 0.5 and 1.
DriverWaveform driverWaveform(const InputEdge &edge, const Corner &corner, bool rises,
                              const std::vector<double> &slews);
// The library's waveforms and the names its cells use: one group named edge.name() when rising and falling inputs
// give the same rows, as mirrored slew thresholds do, and otherwise one for each named with _rise and _fall.
void setDriverWaveforms(Library &library, const InputEdge &edge, const std::vector<double> &slews);

// One point's identity and setup, before anything is simulated.
PointRecord pointOf(const Series &series, double slew, double load, double cl, double vdd);
// Sets every input source of a bench for a series: the edge of the slew on the arc's input from start, and each side
// input flat at its level until past stop.
void driveInputs(Session &session, const BenchContext &context, const Series &series, double start, double slew,
                 double stop);

// Crossing times and charges of one transient, as the workers record them.
struct Waveforms {
  std::vector<double> time, input, output, inputCurrent, supplyCurrent; // currents into the pin, Idd - Iss
};
// Fills the crossings and charges of a point from its waveforms; returns an empty string, or why they are unusable.
// measureInput fills only the input's crossings and charges, for a bench whose output is not measured.
std::string measureInput(const Waveforms &waves, const Corner &corner, bool inputRises, PointRecord &point);
std::string measureWaveforms(const Waveforms &waves, const Corner &corner, bool inputRises, bool outputRises,
                             PointRecord &point);

// Refuses a deck load that is not a finite positive capacitance, naming the cell, the series and the index point
// (slew, index load, the output's own capacitance and cl). ngspice runs a negative capacitor without a warning.
void checkDeckLoad(const CellView &cell, const Series &series, double slew, double load, double cl);

// Runs one point by attempt(window, steps) as every bench does: the window doubles while the output has not settled,
// and a point that still fails is run once more with twice the steps. A point that fails at the end has what put
// before its reason. The result is a PointRecord, or any record with the same ok, reason and attempts.
template <typename Attempt>
auto withRetries(const EngineSettings &engine, double window, const std::string &what, Attempt attempt)
    -> decltype(attempt(0.0, 0)) {
  decltype(attempt(0.0, 0)) point;
  for (int tries = 1; tries <= 2; ++tries) {
    int steps = engine.steps * tries;
    double span = window;
    for (int doubling = 0; doubling <= engine.windowDoublings; ++doubling, span *= 2) {
      try {
        point = attempt(span, steps);
      } catch (const Error &error) {
        point.ok = false;
        point.reason = error.what();
        break;
      }
      if (point.ok || point.reason.find("output ends at") == std::string::npos)
        break;
    }
    point.attempts = tries;
    if (point.ok)
      return point;
  }
  point.reason = what + ": " + point.reason;
  return point;
}

// A loaded arc bench: one deck in one session, points changed by alter.
class ArcBench {
public:
  ArcBench(Session &session, const BenchContext &context);
  // The same bench on a deck of the caller's, which must keep arcDeck's sources and load names.
  ArcBench(Session &session, const BenchContext &context, const std::string &deckText);
  // Simulates one point with the output loaded by cl; the index load is recorded beside it. A point that fails is
  // rerun once with half the time step and then returned failed with its reason. A cl that checkDeckLoad refuses
  // is an Error before anything is sent to ngspice.
  PointRecord simulate(const Series &series, double slew, double load, double cl, double window);
  std::string deck() const { return deckText_; }

private:
  PointRecord attempt(const Series &series, double slew, double load, double cl, double window, int steps);
  Session &session_;
  BenchContext context_;
  std::string deckText_;
};

// The arc deck of a cell, filled.
std::string arcDeck(const BenchContext &context);

// Truth table by op over every input vector, with a weak pull on each output to each rail in turn.
CellFunction truthTable(Session &session, const BenchContext &context);
std::string functionDeck(const BenchContext &context);

} // namespace unceff
