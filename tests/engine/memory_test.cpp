#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/session.h"

#include <algorithm>
#include <chrono>
#include <fstream>
#include <iostream>
#include <ngspice/sharedspice.h>

using namespace unceff;

namespace {

constexpr double vdd = 1.28;
constexpr double start = 100e-12;
constexpr double window = 2e-9;
constexpr int steps = 2000;
constexpr int runs = 1000;
constexpr double limitMegabytes = 200;
// Without destroy all the saved vectors alone add about 80 MB over the runs, which stays under the limit above,
// so the growth after the load is held too.
constexpr double growthMegabytes = 20;

const double ramps[] = {20e-12, 60e-12, 150e-12, 400e-12};
const double loads[] = {2e-15, 5e-15, 7e-15, 10e-15};
const std::vector<std::string> saved = {"v(a)", "v(y)", "i(vin)", "i(vvpwr)", "i(vvgnd)"};

// VmRSS is the resident size now, VmHWM the largest it has been.
double statusMegabytes(const std::string &field) {
  std::ifstream status("/proc/self/status");
  std::string line;
  while (std::getline(status, line))
    if (startsWith(line, field + ":")) {
      std::vector<std::string> words = splitWords(line);
      if (words.size() < 2)
        break;
      return parseNumber(words[1], "/proc/self/status " + field) / 1024;
    }
  throw Error("/proc/self/status has no " + field + " line");
}

size_t plotVectorCount() {
  char **names = ngSpice_AllVecs(ngSpice_CurPlot());
  size_t count = 0;
  while (names && names[count])
    ++count;
  return count;
}

std::string pwl(bool rising, double ramp) {
  std::string low = "0", high = formatNumber(vdd);
  std::string from = rising ? low : high, to = rising ? high : low;
  return "[ 0 " + from + " " + formatNumber(start) + " " + from + " " + formatNumber(start + ramp) + " " + to + " " +
         formatNumber(window) + " " + to + " ]";
}

} // namespace

int main(int argc, char **argv) {
  try {
    std::string root = argc > 1 ? argv[1] : UNCEFF_SOURCE_DIR;
    std::string deck = "tests/cases/engine/inverter.sp";
    std::string text = fillTemplate(readFile(root + "/" + deck), {{"vdd", formatNumber(vdd)}, {"load", "5f"}}, deck);

    auto began = std::chrono::steady_clock::now();
    Session session({"set ngbehavior=hsa"});
    session.load(deckLines(text));
    std::string save = "save";
    for (const std::string &name : saved)
      save += " " + name;
    session.command(save);
    double loadSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
    double loaded = statusMegabytes("VmRSS");
    std::cout << "deck loaded in " << formatNumber(loadSeconds, 3) << " s, resident " << formatNumber(loaded, 4)
              << " MB" << std::endl;

    std::string step = formatNumber(window / steps);
    size_t points = 0;
    began = std::chrono::steady_clock::now();
    for (int run = 0; run < runs; ++run) {
      bool rising = run % 2 == 0;
      double ramp = ramps[(run / 2) % 4], load = loads[(run / 8) % 4];
      std::string label = "run " + std::to_string(run + 1) + " (" + (rising ? "rising" : "falling") + " input, ramp " +
                          formatNumber(ramp * 1e12) + " ps, load " + formatNumber(load * 1e15) + " fF)";

      session.command("alter cl = " + formatNumber(load));
      session.command("alter @vin[pwl] = " + pwl(rising, ramp));
      session.command("tran " + step + " " + formatNumber(window) + " 0 " + step);

      // The count shows that the save still holds after the previous run's destroy all.
      size_t count = plotVectorCount();
      if (count != saved.size() + 1) {
        std::cerr << label << ": the plot holds " << count << " vectors, not " << saved.size() + 1 << std::endl;
        return 1;
      }
      Session::Vectors vectors = session.take(saved);
      session.clearLog();

      const std::vector<double> &output = vectors.values.at("v(y)");
      double first = output.front(), last = output.back();
      bool switched = rising ? first > 0.9 * vdd && last < 0.1 * vdd : first < 0.1 * vdd && last > 0.9 * vdd;
      if (!switched) {
        std::cerr << label << ": the output goes from " << first << " V to " << last << " V" << std::endl;
        return 1;
      }
      if (vectors.time.size() < size_t(steps) || vectors.time.back() < window * (1 - 1e-9)) {
        std::cerr << label << ": " << vectors.time.size() << " points ending at " << vectors.time.back() << " s"
                  << std::endl;
        return 1;
      }
      points += vectors.time.size();

      double resident = statusMegabytes("VmRSS");
      if (resident > limitMegabytes) {
        std::cerr << label << ": resident memory " << formatNumber(resident, 4) << " MB exceeds "
                  << limitMegabytes << " MB" << std::endl;
        return 1;
      }
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();

    double peak = statusMegabytes("VmHWM");
    std::cout << runs << " transients, " << points / runs << " points each on average, "
              << formatNumber(seconds / runs, 3) << " s per transient" << std::endl;
    std::cout << "resident " << formatNumber(statusMegabytes("VmRSS"), 4) << " MB at the end, peak "
              << formatNumber(peak, 4) << " MB" << std::endl;
    if (peak > limitMegabytes) {
      std::cerr << "peak resident memory " << formatNumber(peak, 4) << " MB exceeds " << limitMegabytes << " MB"
                << std::endl;
      return 1;
    }
    if (peak - loaded > growthMegabytes) {
      std::cerr << "resident memory grew by " << formatNumber(peak - loaded, 4) << " MB after the load, more than "
                << growthMegabytes << " MB" << std::endl;
      return 1;
    }
    return 0;
  } catch (const std::exception &error) {
    std::cerr << "engine memory test: " << error.what() << std::endl;
    return 1;
  }
}
