#pragma once

#include "characterise/flow.h"
#include "extract/cellview.h"
#include "liberty/header.h"
#include "net/netlist.h"
#include "net/network.h"
#include "path/case.h"

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace unceff {

// A node that a routed path run measures: the path input port, each stage's timed input and output pin, and the
// path output port, in that order.
struct RoutedProbe {
  size_t stage = 0;    // the stage of a pin, 0 for the input port and the stage count for the output port
  bool port = false;
  bool output = false; // a stage output or the path output port
  std::string pin;     // the cell pin, or the port's name
  std::string node;    // the deck's node, once a deck has placed it
  std::string name() const; // "p0", "u2:TE_B"
};
std::vector<RoutedProbe> routedProbes(const PathCase &path);

// The side input of a three-state enable stage that sets the level it drives (A of ebufn_2).
struct EnableData {
  size_t stage = 0;
  std::string pin;
  std::string source; // the deck's voltage source on its port node
  int level = 0;      // the held level, set in the third step
};

struct RoutedDeck {
  std::string text;
  std::vector<RoutedProbe> probes;
  std::vector<EnableData> enables; // at most one
  std::vector<std::string> pulses; // with an enable stage, the sources of its enabling and disabling pre-pulse edges
};

// spice/path_routed.sp filled for one path and corner: the kit's models, each stage's extracted cell on the nodes of
// its pins' networks, every network's resistors and capacitors, the supplies and bodies as in pathDeck, each held
// side input on a DC source at its port node, the path input on vp0 at p0's port node and path.load at the path
// output's port node. Node names are the SPEF's, lower case, with ':' as "__" and any other character outside
// [a-z0-9_] as '_'; a name already taken gets the first free "_N" suffix. A coupling capacitor that both of its
// nets list (the same two nodes, and values equal to 1e-6) is placed once; one that only one net lists is placed
// as listed. The data input of a three-state enable stage gets a PWL source instead of a DC one, and the path
// input gets two more PWL sources in series below vp0 for the pre-pulse.
// Refused with an Error naming the path and stage: a stage whose instance the netlist lacks or gives another
// cell, a pin on another net than the path's own, a stage pin whose net has no network, a network without the
// instance pin or port that the netlist puts on it, an input left unconnected, more than one enable stage, and an
// enable stage with other than one side input. A coupling capacitor whose other node is in no network, or whose
// two listings differ, is an Error naming both nets.
RoutedDeck routedPathDeck(const std::string &root, const PathCase &path, const Netlist &netlist,
                          const std::map<std::string, RcNetwork> &networks, const Kit &kit, const Corner &corner,
                          const std::vector<CellView> &views);

// The stimulus of one transient, from the input edge placed at its start. A path without an enable stage gets its
// edge at start and runs one window past the edge. With an enable stage the path input pulses first, so that the
// stage is (1) enabled with its data at the opposite level, (2) disabled, (3) has the data set to its held level
// and (4) is enabled by the timed edge. Each step lasts the edge's length plus one window, so the steps scale with
// the window when it doubles. The path input is the sum of input (the timed edge) and the two pulses, which start
// at 0 V and end at 0 V together. One alter per edge is used because three edges of the driver shape would pass the
// 1023 characters that ngspice keeps of a command.
struct RoutedStimulus {
  std::vector<std::pair<double, double>> input, data; // PWL points, data empty without an enable stage
  std::vector<std::vector<std::pair<double, double>>> pulses; // the enabling and disabling pre-pulse edges
  double stop = 0;
  int segments = 1; // windows in the transient
};
RoutedStimulus routedStimulus(const InputEdge &edge, const Corner &corner, const PathCase &path, bool pathRises,
                              double slew, double window);

// One node's crossing in one transient, in seconds: at the input delay threshold for an input, at the output one
// for an output, and the slew between the slew thresholds over slew_derate_from_library.
struct RoutedCrossing {
  RoutedProbe probe;
  bool rises = true;
  double at = 0, slew = 0;
};
struct RoutedTransient {
  std::vector<RoutedCrossing> crossings; // in the order of routedProbes
  std::vector<double> delays;            // per stage: output pin crossing less input pin crossing
  double startLevel = 0; // volts at the enable stage's output when its enable pin crosses, 0 without one
};

// The crossings of every probe from its voltage, all sampled at time, as measureNet takes them. For an enable
// stage the output pin must be within 10 % of the supply of the opposite rail when the enable pin crosses its delay
// threshold (below 10 % of it for a rising output, above 90 % for a falling one), or the Error names the path, the
// stage, the corner, the path edge and slew and the voltage. That check comes before the output is measured.
RoutedTransient measureRoutedPath(const std::vector<double> &time, const std::vector<std::vector<double>> &volts,
                                  const PathCase &path, const Corner &corner, bool pathRises, double slew);

// Runs attempt at window, and again at twice the window while its Error says "ends at", at most doublings times;
// the last Error passes on.
RoutedTransient withDoubling(int doublings, double window, const std::function<RoutedTransient(double)> &attempt);

// One row of a routed path run.
struct RoutedRow {
  std::string path, corner;
  bool pathRises = true;
  double slew = 0;
  RoutedCrossing crossing;
};

// Path delay estimates by (path input rises, slew index), in seconds.
using PathEstimates = std::map<std::pair<bool, size_t>, double>;

struct RoutedResult {
  std::string deck, csv;
  std::vector<RoutedRow> rows;
};

// Simulates one routed path at one corner of a build in one forked ngspice worker, at every edge of path.edges and
// every slew of path.slews. The first window is twice the estimate with a 2 ns floor, and it doubles up to
// engine.windowDoublings times while a node ends short. Writes routed/NAME.CORNER.sp and the crossings in
// routed/NAME.CORNER.csv under the corner's build folder, one file per path, so that a failed path loses no other
// path's rows. A missing estimate, a failed deck or a failed transient is an Error.
RoutedResult runRoutedPath(const Run &run, const PathCase &path, const std::string &corner, const Netlist &netlist,
                           const std::map<std::string, RcNetwork> &networks, const PathEstimates &estimates);

// The CSV of a run's rows, and its reading, which refuses a garbled row naming the file and line.
std::string routedCsv(const std::vector<RoutedRow> &rows);
std::vector<RoutedRow> readRoutedCsv(const std::string &text, const std::string &where);

} // namespace unceff
