#pragma once

#include "liberty/header.h"
#include "measure/table.h"

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace unceff {

// Liberty's receiver_capacitance1_rise, receiver_capacitance1_fall, receiver_capacitance2_rise and
// receiver_capacitance2_fall, in that order, where rise and fall are the edge of the input pin.
template <class Table> using ReceiverTables = std::array<std::optional<Table>, 4>;
size_t receiverSlot(int part, bool inputRises);
extern const char *const receiverNames[4];

struct TimingGroup {
  std::string relatedPin;
  std::string sense;   // positive_unate, negative_unate
  std::string type;    // combinational, three_state_enable, three_state_disable (empty writes no timing_type)
  std::string when;    // empty for the unconditional arc
  std::string sdfCond;
  std::optional<Table2> cellRise, riseTransition, cellFall, fallTransition;
  ReceiverTables<Table2> receivers;
  // a disable arc's transitions, each one number in seconds, written as scalar tables
  std::optional<double> riseTransitionScalar, fallTransitionScalar;
};

struct PinGroup {
  std::string name;
  std::string direction; // input, output
  double capacitance = 0, riseCapacitance = 0, fallCapacitance = 0; // farads, inputs and three-state outputs
  std::string function;                                           // outputs only
  std::string threeState;                                         // outputs only, when it floats
  double maxCapacitance = 0;                                      // farads, outputs only
  ReceiverTables<Table1> receivers;                               // inputs only, at the middle load
  std::vector<TimingGroup> timings;
};

struct PgPin {
  std::string name;
  std::string type; // primary_power, primary_ground, nwell, pwell
  std::string voltageName;
};

struct CellGroup {
  std::string name;
  std::string comment; // written as a comment at the top of the group
  double area = 0;
  std::vector<PgPin> pgPins;
  std::vector<PinGroup> pins;
};

// A normalized_driver_waveform group: the input edge at each slew, as times from its first point (share 0) at each
// share of the swing. A falling input is the mirror, so one group serves both edges.
struct DriverWaveform {
  std::string name;                       // driver_waveform_name, as the cells name it
  std::vector<double> slews;              // index_1, seconds
  std::vector<double> shares;             // index_2, 0 to 1
  std::vector<std::vector<double>> times; // values, seconds, a row per slew
};

struct Library {
  std::string name; // unceff_CORNER
  Corner corner;
  // every cell's driver_waveform_rise and driver_waveform_fall name one of these
  std::vector<DriverWaveform> waveforms;
  std::string waveformRise, waveformFall;
  std::vector<CellGroup> cells;
};

// Liberty text in the corner's units. Tables share templates named by their size (del_1_7_7).
std::string writeLiberty(const Library &library);

} // namespace unceff
