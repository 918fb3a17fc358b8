#pragma once

#include "characterise/flow.h"
#include "study/chain.h"

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// study-copies: four copies of inv_1 must drive exactly four times the DC current of one, within this share.
constexpr int kManyCopies = 4;
constexpr double kCopiesShare = 1e-3;

// study-fixed-load: inv_1 into 2 fF. That is about the input capacitance of one inv_1, so it is the load a driver
// of E4 sees from one stage, and it is the load of finding 23. It must lie inside the load axis and at least
// kOffIndexShare of its interval away from either index point, or the table lookup would not interpolate.
constexpr double kFixedLoad = 2e-15;
constexpr double kOffIndexShare = 0.1;
inline const std::vector<double> kFixedSlews = {50e-12, 500e-12, 1200e-12};
// The chain's d1 and the table's delay agree within this share of the chain's or this time, whichever is larger.
constexpr double kFixedShare = 0.02;
constexpr double kFixedFloor = 2e-12; // s

// The lines of a deck before its last .end line, with lines added there. A deck without .end is an Error.
std::string insertBeforeEnd(const std::string &deck, const std::string &lines, const std::string &what);

// Two chains of the inverter without receivers, of one and of kManyCopies driver copies, named c1 and c4.
std::vector<Chain> copiesChains(const BenchContext &inverter, const CellFunction &function);
// The chain deck with every chain's receiver node held at half the supply by a source of its own (vhold_CHAIN).
std::string copiesDeck(const std::string &root, const std::vector<Chain> &chains, double vdd);
// The alter that holds a chain's input at the supply for op.
std::string flatInput(const Chain &chain, double vdd);

// The meter currents of the op run, one line "CHAIN COPIES AMPERES" a chain, as the forked run writes them.
struct MeterCurrent {
  std::string chain;
  int copies = 0;
  double current = 0; // through vmeter_CHAIN from the middle node to the receiver node
};
std::string currentsText(const std::vector<MeterCurrent> &currents);
// A missing, short or garbled line, or a copy count other than 1 and kManyCopies, is an Error naming where.
std::vector<MeterCurrent> parseCurrents(const std::string &text, const std::string &where);
// The current that the driver sinks from the held node: the meter current with its sign turned.
double drive(const MeterCurrent &current);
// many / one lies within kCopiesShare of copies; false when either drive is not positive and finite.
bool copiesAgree(double one, double many, int copies);

// The fixed load's place on an axis: an Error naming what unless the load lies inside an interval and at least
// kOffIndexShare of its width from either end.
void requireOffIndex(const std::vector<double> &axis, double load, const std::string &what);
// Every slew must lie inside the slew axis, or the table would extrapolate; an Error naming what otherwise.
void requireInside(const std::vector<double> &axis, const std::vector<double> &slews, const std::string &what);

// One point of study-fixed-load: d1 of the chain and the delay of inv_1's own table there.
struct FixedLoadItem {
  std::string corner, inputEdge;
  double slew = 0, load = 0;
  double chain = 0, table = 0;
  double bound() const; // kFixedShare of the chain's d1, or kFixedFloor
  double miss() const;  // |table - chain| over the bound; nan when either is not finite
  bool agrees() const;  // miss() at most 1
};
// Index of the item of largest miss, the first of equals; a non-finite miss counts as the largest. An empty list is
// an Error.
size_t worstItem(const std::vector<FixedLoadItem> &items);

// `unceff check study-copies`: the op run of one and four copies of inv_1 at the lowest corner.
int checkStudyCopies(const Run &run, bool verbose, std::ostream &out, std::ostream &error);
// `unceff check study-fixed-load`: E4 with no stage 2, inv_1 into kFixedLoad at every corner, against its table.
int checkStudyFixedLoad(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
