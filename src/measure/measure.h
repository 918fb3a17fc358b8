#pragma once

#include "measure/point.h"
#include "measure/table.h"

#include <string>
#include <vector>

namespace unceff {

// One series: a cell's arc in one side state with one input edge, simulated over the slew and load grid.
struct SeriesKey {
  std::string cell, input, output, state, inputEdge;
  bool operator<(const SeriesKey &other) const;
  bool operator==(const SeriesKey &other) const;
};

SeriesKey seriesOf(const PointRecord &point);
std::string describeSeries(const SeriesKey &key);

// Charges are integrated while a signal moves from 10 % to 90 % of its swing
constexpr double kChargeStart = 0.1;
constexpr double kChargeStop = 0.9;

// Cp floor: the load that moves the cell's own delay by this much
constexpr double kCpFloorDelay = 2e-12; // s

// A charge over the swing between those shares of vdd, as a capacitance
double chargeCapacitance(double charge, double vdd);

// Delay, Cin and Cp of one point, with no check of its fields.
double delayOf(const PointRecord &point);
double cinOf(const PointRecord &point);
double cpOf(const PointRecord &point);
// Liberty's receiver capacitances: the input charge up to the delay threshold and the charge after it, each over
// its own change in voltage.
double receiverCapacitance1Of(const PointRecord &point);
double receiverCapacitance2Of(const PointRecord &point);
// Liberty's receiver capacitances: the input charge from the first slew threshold to the delay threshold over that
// part of the swing, and from the delay threshold to the second slew threshold
double libertyReceiver1Of(const PointRecord &point);
double libertyReceiver2Of(const PointRecord &point);

// Figures of every point, in the order given. A point that failed in simulation stays failed with its reason and
// nan figures. A point whose Cp lies below minus its floor, or whose series gives no delay slope for the floor,
// fails with a reason naming it. A point marked ok with a field that is not finite or a delay share outside the
// charge window, or two points on the same slew and load of one series, is an error.
std::vector<Figures> measurePoints(const std::vector<PointRecord> &points, double slewDerate);

// One series' figures laid out on its slew (index_1) and load (index_2). A missing or failed point is an error.
Table2 tableOf(const std::vector<Figures> &series, double Figures::*field);
// Pointwise greatest of tables on the same indices.
Table2 slowest(const std::vector<Table2> &tables);
// Index of the greatest value, the first of equals.
size_t slowestIndex(const std::vector<double> &values);

// The first record simulated with another input edge than edge (an InputEdge::identity()), as a refusal naming the
// cell, its job (CELL.INPUT) and both edges, or empty when every record agrees. what names the records and leads
// the text.
std::string edgeRefusal(const std::vector<PointRecord> &points, const std::string &edge, const std::string &what);
std::string edgeRefusal(const std::vector<Figures> &figures, const std::string &edge, const std::string &what);

// figures.csv keeps the point's identity and setup (cell to cl) and the figures. readFigures fills only those
// fields of Figures::point.
void writeFigures(const std::string &path, const std::vector<Figures> &figures);
std::vector<Figures> readFigures(const std::string &path);

} // namespace unceff
