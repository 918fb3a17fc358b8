#pragma once

#include <string>
#include <vector>

namespace unceff {

// One point of the normalized input edge: time after its 50 % crossing in units of its own 20 to 80 % time, and
// the share of the swing reached by then
struct EdgePoint {
  double time = 0;
  double share = 0;
};

// The pre-driver edge, as config/edge.toml holds it under [models] waveform. A rising input follows the shares,
// a falling one their mirror.
struct EdgeShape {
  std::vector<EdgePoint> points;
  std::string source; // the file it came from, for messages
};

// Shares the shape must hold exactly: the rails, the measured ends and the slew and delay thresholds
const std::vector<double> &requiredShares();

// Refuses a shape whose times do not increase, whose shares do not rise or leave 0 to 1, that lacks a required
// share, or whose 20 to 80 % time is not 1 within 1e-6; the Error names where and the point.
void checkShape(const EdgeShape &shape, const std::string &where);

// Reads [models] waveform of a TOML file and checks it. A missing file, table or list, or a garbled pair, is an
// Error naming the file.
EdgeShape readShape(const std::string &path);

// The file text: the header lines as comments, then [models] waveform, one pair a line.
std::string shapeText(const EdgeShape &shape, const std::vector<std::string> &header);

// Time at which the shape reaches a share, by linear interpolation (the PWL's own).
double timeAtShare(const EdgeShape &shape, double share);

// The edge of the benches: a straight ramp, or the pre-driver shape
struct InputEdge {
  enum class Kind { ramp, driver };
  Kind kind = Kind::ramp;
  EdgeShape shape; // driver only
  // Liberty's driver_waveform_name: "ramp", or the shape's name
  std::string name() const;
  // What the records of a build carry to say which edge they were simulated with: "ramp", or "driver:" and a short
  // hash of the shape's points as the benches read them
  std::string identity() const;
  // The shape's points as the job hash takes them, one " time share" pair after another; empty for a ramp
  std::string pointsText() const;
};

// The edge's points from its first (share 0) to its last (share 1), time 0 at the first, stretched so that the
// time between the shares first and second equals length. For a ramp these are two points.
std::vector<EdgePoint> stretchEdge(const InputEdge &edge, double first, double second, double length);

} // namespace unceff
