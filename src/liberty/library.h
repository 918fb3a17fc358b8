#pragma once

#include "liberty/header.h"
#include "measure/table.h"

#include <optional>
#include <string>
#include <vector>

namespace unceff {

struct TimingGroup {
  std::string relatedPin;
  std::string sense;   // positive_unate, negative_unate
  std::string type;    // combinational (empty writes no timing_type)
  std::string when;    // empty for the unconditional arc
  std::string sdfCond;
  std::optional<Table2> cellRise, riseTransition, cellFall, fallTransition;
};

struct PinGroup {
  std::string name;
  std::string direction; // input, output
  double capacitance = 0, riseCapacitance = 0, fallCapacitance = 0; // farads, inputs only
  std::string function;                                           // outputs only
  double maxCapacitance = 0;                                      // farads, outputs only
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

struct Library {
  std::string name; // unceff_CORNER
  Corner corner;
  std::vector<CellGroup> cells;
};

// Liberty text in the corner's units. Tables share templates named by their size (del_1_7_7).
std::string writeLiberty(const Library &library);

} // namespace unceff
