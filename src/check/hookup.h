#pragma once

#include "characterise/bench.h"
#include "characterise/flow.h"
#include "common/config.h"
#include "extract/cellview.h"

#include <ostream>
#include <string>

namespace unceff {

// Cp with the bodies on the metered supplies and on sources of their own must differ by more than this. The
// design review measured 1.49 fF tied and 3.66 fF apart on a22oi_1, A1 rising, Y falling into 5 fF at 0.5 ns.
constexpr double kHookupSplit = 1e-15;

// The arc deck with every body source moved onto the metered supply of its kind, so that power bodies sit on the
// kit's power node and ground bodies on its ground node. Charge into the bodies then cancels out of Idd - Iss. A
// body source line that is not found is an Error. Quiet supplies and the metered pairs of outputs are no bodies.
std::string tieBodies(const std::string &deck, const BenchContext &context);

// The two hookups give Cp further apart than kHookupSplit.
bool hookupSplits(double tied, double apart);

// `unceff check hookup`: Cp of a22oi_1 at one point with the bodies apart and tied. Returns 0 on a pass and 1 on
// a miss or a check that cannot run.
int checkHookup(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
