#pragma once

#include "characterise/flow.h"

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

namespace unceff {

// E1: Cin2 of five copies over Cin2 of one copy, at one slew and CL, lies in this range (finding 15).
constexpr int kRatioCopies = 5;
constexpr double kRatioSlew = 500e-12;
constexpr double kRatioLoad = 5e-15;
constexpr double kRatioLow = 4.5, kRatioHigh = 5.5;
// E4: buf_8's Cp2 at its load nearest 36.5 fF within this factor of the arc bench's Cp (finding 18).
constexpr double kCp2Load = 36.5e-15;
constexpr double kCp2Factor = 1.5;

// A CSV file of the study, read by its header. Numbers are in the file's units (ps and fF).
struct StudyTable {
  std::string path;
  std::vector<std::string> header;
  std::vector<std::vector<std::string>> rows;
  std::string where(size_t row) const; // path:line
  // A column that the header lacks is an Error naming the file.
  size_t column(const std::string &name) const;
  const std::string &text(size_t row, const std::string &name) const;
  // An empty field or one that is not a finite number is an Error naming where and the column.
  double number(size_t row, const std::string &name) const;
};
// An empty text, a last line without newline or a row with another count of fields than the header is an Error.
StudyTable parseStudyTable(const std::string &text, const std::string &path);
StudyTable readStudyTable(const std::string &path);

// The E1 rows of one corner and input edge at kRatioSlew and kRatioLoad: one copy of stage 1 into one copy and into
// kRatioCopies copies. A missing, repeated or failed row is an Error naming the file.
struct CopiesRatio {
  std::string corner, edge;
  double one = 0, many = 0; // Cin2, fF
  double ratio() const;
  bool within() const; // ratio in [kRatioLow, kRatioHigh]
};
CopiesRatio copiesRatio(const StudyTable &e1, const std::string &corner, const std::string &edge);

// The load nearest target, the higher of two equally near. An empty list is an Error.
double nearestLoad(const std::vector<double> &loads, double target);

// One E4 row of the cell at its load nearest kCp2Load.
struct Cp2Row {
  std::string corner, driver, input, output, state, edge; // edge: stage 2's input edge
  double slew = 0, load = 0, slewMiddle = 0, cp2 = 0;      // ps and fF, as in the file
  size_t row = 0;
};
// Every row of the cell at that load, each of which must have passed with a finite Cp2 and middle slew, and at
// least one for each input edge of stage 2 and each driver. Anything missing is an Error naming the file.
std::vector<Cp2Row> cp2Rows(const StudyTable &e4, const std::string &corner, const std::string &cell,
                            const std::vector<std::string> &drivers);
// Cp2 against the arc bench's Cp, within kCp2Factor either way.
bool cp2Agrees(double cp2, double bench);

// `unceff check study-cin-ratio` reads the study's E1.csv and `unceff check study-cp2` its E4.csv of every corner,
// with no simulator.
int checkStudyCinRatio(const Run &run, bool verbose, std::ostream &out, std::ostream &error);
int checkStudyCp2(const Run &run, bool verbose, std::ostream &out, std::ostream &error);

} // namespace unceff
