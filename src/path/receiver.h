#pragma once

#include "liberty/header.h"

#include <string>
#include <vector>

namespace unceff {

// A receiver taken as a piecewise capacitance, played back in ngspice as a switched capacitor (spice/receiver.sp).
// e{name} copies node onto a 1 fF capacitor behind the zero-volt meter v{name}, and b{name} draws from node the
// meter's current times the present piece over 1 fF.
//
// pieces are in farads, in the order the edge meets them, and splits are the N-1 shares of the supply where one
// piece hands over to the next, strictly increasing. A rising edge crosses the splits upward and a falling one
// downward from the highest, so with pieces {C1, C2} and split {0.5} either edge gets C1 first. The piece is picked
// from the node voltage with the comparison set by the edge, so the element must only see a transient of its own
// edge direction: on the opposite edge it would apply the pieces in reverse (design review, row 26).
//
// Refused with an Error naming the receiver: a name or node outside [a-z0-9_], a piece that is not a positive
// finite capacitance, a split not strictly inside (0, 1) or not above the one before, a piece count other than the
// split count plus one, and a supply that is not positive.
std::string switchedReceiver(const std::string &root, const std::string &name, const std::string &node,
                             const std::vector<double> &pieces, const std::vector<double> &splits, bool rises,
                             const Corner &corner);

} // namespace unceff
