#pragma once

#include "net/netlist.h"

#include <map>
#include <string>
#include <vector>

namespace unceff {

// One net of an extracted SPEF as an RC network. Node names are SPEF's with the name map undone: a port ("p0"),
// an instance pin ("u1:A") or an internal node ("p1:4"). Values are in farads and ohms.
struct RcPin {
  std::string instance; // empty for a top-level port
  std::string pin;      // the port's name for a port
  std::string direction; // SPEF's I, O or B
  size_t node = 0;
  std::string name() const { return instance.empty() ? pin : instance + ":" + pin; }
};

struct RcCapacitor {
  size_t node = 0;
  double farads = 0;
  std::string other; // the other net's node of a coupling capacitor, empty for a grounded one
};

struct RcResistor {
  size_t from = 0, to = 0;
  double ohms = 0;
};

struct RcNetwork {
  std::string net;
  double total = 0; // the *D_NET line's total capacitance, farads
  std::vector<std::string> nodes;
  std::vector<RcPin> pins;
  std::vector<RcCapacitor> capacitors;
  std::vector<RcResistor> resistors;
  size_t driver = 0; // index into pins: the instance output, or the input port of a path input net

  size_t nodeOf(const std::string &name) const; // an Error for a name that is not a node of the net
  double capacitance() const;                  // grounded and coupling together
  double resistance() const;                   // the sum of every resistor
};

// Every *D_NET of an extracted SPEF, keyed by net name, checked against the netlist it was extracted from.
// Refused, with the file and line: a line that does not parse, a unit other than those of *T_UNIT, *C_UNIT and
// *R_UNIT, a name map entry used but not defined, a net that the netlist does not have, an instance or pin that is
// not in the netlist (or a pin on another net than the netlist's), a net without exactly one driver, a node that
// no resistor joins to the driver, a resistor that is not positive and finite, a capacitor that is negative or not
// finite, and a file that ends inside a net. A netlist net without a *D_NET is an Error too. A capacitor of zero is
// kept, because OpenRCX writes 0 on instance pins.
std::map<std::string, RcNetwork> readSpef(const std::string &path, const Netlist &netlist);
std::map<std::string, RcNetwork> parseSpef(const std::string &text, const std::string &path, const Netlist &netlist);

} // namespace unceff
