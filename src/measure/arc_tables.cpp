#include "measure/arc_tables.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"

#include <cmath>

namespace unceff {

namespace {

constexpr int kNumberDigits = 10;

struct Column {
  const char *name;
  double Figures::*field;
};

const std::vector<Column> &figureColumns() {
  static const std::vector<Column> list = {
      {"cin", &Figures::cin},
      {"cp", &Figures::cp},
      {"cp_floor", &Figures::cpFloor},
      {"receiver_capacitance1", &Figures::receiverCapacitance1},
      {"receiver_capacitance2", &Figures::receiverCapacitance2},
      {"liberty_receiver1", &Figures::libertyReceiver1},
      {"liberty_receiver2", &Figures::libertyReceiver2},
  };
  return list;
}

bool sameAxis(const std::vector<double> &table, const std::vector<double> &grid) {
  if (table.size() != grid.size())
    return false;
  for (size_t k = 0; k < table.size(); ++k)
    if (std::fabs(table[k] - grid[k]) > 1e-9 * std::fabs(grid[k]))
      return false;
  return true;
}

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

} // namespace

std::string arcTablesHeader() {
  std::string header = "cell,input,output,sense,state,input_edge,output_edge,slew,load";
  for (const Column &column : figureColumns())
    header += std::string(",") + column.name;
  return header;
}

ArcTableRows arcTableRows(const CellFunction &function, const CellGrid &grid, const std::vector<Figures> &figures) {
  ArcTableRows result;
  for (const Arc &arc : function.arcs)
    for (const SideState &state : arc.states)
      for (bool rises : arc.inputEdges()) {
        std::string label = state.label();
        std::string name = function.cell + " " + arc.input + " to " + arc.output + " " + arc.sense + " state " +
                           label + " input " + edgeName(rises);

        std::vector<Figures> series;
        for (const Figures &figure : figures)
          if (figure.point.input == arc.input && figure.point.output == arc.output && figure.point.state == label &&
              figure.point.inputEdge == edgeName(rises))
            series.push_back(figure);

        // every table of the series, or none
        std::vector<Table2> tables;
        try {
          if (series.empty())
            throw Error("no points");
          for (const Column &column : figureColumns())
            tables.push_back(tableOf(series, column.field));
          if (!sameAxis(tables.front().index1, grid.slews) ||
              !sameAxis(tables.front().index2, grid.loadsOf(arc.output)))
            throw Error("the points do not lie on the committed index");
        } catch (const Error &error) {
          result.leftOut.push_back(name + ": left out of the arc tables, " + error.what());
          result.series.push_back({"", "", function.cell, arc.input, arc.output, arc.sense, label, edgeName(rises),
                                   std::string("left out of the arc tables, ") + error.what()});
          continue;
        }

        std::string identity = function.cell + "," + arc.input + "," + arc.output + "," + arc.sense + "," + label +
                               "," + edgeName(rises) + "," + edgeName(arc.outputRises(state, rises));
        const Table2 &layout = tables.front();
        for (size_t row = 0; row < layout.index1.size(); ++row)
          for (size_t column = 0; column < layout.index2.size(); ++column) {
            std::string line = identity + "," + formatNumber(layout.index1[row], kNumberDigits) + "," +
                               formatNumber(layout.index2[column], kNumberDigits);
            for (const Table2 &table : tables)
              line += "," + formatNumber(table.at(row, column), kNumberDigits);
            result.rows += line + "\n";
          }
      }
  return result;
}

} // namespace unceff
