#include "net/network.h"

#include "common/error.h"

namespace unceff {

size_t RcNetwork::nodeOf(const std::string &name) const {
  for (size_t k = 0; k < nodes.size(); ++k)
    if (nodes[k] == name)
      return k;
  throw Error("net " + net + " has no node " + name);
}

double RcNetwork::capacitance() const {
  double sum = 0;
  for (const RcCapacitor &capacitor : capacitors)
    sum += capacitor.farads;
  return sum;
}

double RcNetwork::resistance() const {
  double sum = 0;
  for (const RcResistor &resistor : resistors)
    sum += resistor.ohms;
  return sum;
}

} // namespace unceff
