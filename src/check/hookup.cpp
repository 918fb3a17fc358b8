#include "check/hookup.h"
#include "check/support.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

namespace unceff {

namespace fs = std::filesystem;

namespace {

// Hookup point, and the first window after the ramp
constexpr double kHookupSlew = 0.5e-9;
constexpr double kHookupLoad = 5e-15;
constexpr double kHookupWindow = 2e-9;

} // namespace

std::string tieBodies(const std::string &deck, const BenchContext &context) {
  const CellView &cell = context.cell;
  const Kit &kit = context.kit;
  std::vector<std::string> lines = split(deck, '\n');
  int tied = 0;
  for (const Port &port : cell.ports) {
    if (!isBody(context, port))
      continue;
    std::string source = "v" + nodeOf(port.name);
    std::string rail = nodeOf(port.use == "power" ? kit.power : kit.ground);
    auto found = std::find_if(lines.begin(), lines.end(),
                              [&](const std::string &line) { return startsWith(line, source + " "); });
    if (found == lines.end())
      throw Error(cell.name + ": the deck has no body source " + source + " to tie to " + rail);
    *found = source + " " + nodeOf(port.name) + " " + rail + " 0";
    ++tied;
  }
  if (tied == 0)
    throw Error(cell.name + " has no body pin apart from " + kit.power + " and " + kit.ground);
  std::string text;
  for (size_t k = 0; k < lines.size(); ++k)
    text += lines[k] + (k + 1 < lines.size() ? "\n" : "");
  return text;
}

bool hookupSplits(double tied, double apart) {
  return std::isfinite(tied) && std::isfinite(apart) && std::fabs(tied - apart) > kHookupSplit;
}

int checkHookup(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kA22oi.cell);
    CellInputs inputs = cellInputs(run, corner, cell);
    const BenchContext &context = inputs.context;
    Series series = arcSeries(inputs.function, kA22oi);
    std::string checks = checksFolder(run, corner);
    std::string apartDeck = arcDeck(context);
    std::vector<std::string> names = {"hookup apart", "hookup tied"};
    std::vector<std::string> decks = {apartDeck, tieBodies(apartDeck, context)};
    std::vector<std::string> files = {checks + "/hookup_apart.csv", checks + "/hookup_tied.csv"};
    for (size_t k = 0; k < decks.size(); ++k) {
      fs::remove(files[k]);
      writeFileAtomic(checks + "/hookup_" + (k == 0 ? "apart" : "tied") + ".sp", decks[k]);
    }
    double cl = deckLoad(context.cell, kA22oi.output, kHookupLoad);
    auto failed = runForked(names, std::min(2, run.options.jobs), [&](size_t index) {
      enterRunFolder(checks + "/hookup_" + (index == 0 ? "apart" : "tied"));
      Session session(context.kit.spiceInit);
      ArcBench bench(session, context, decks[index]);
      PointRecord point = bench.simulate(series, kHookupSlew, kHookupLoad, cl, kHookupWindow);
      writeFileAtomic(files[index], pointsHeader() + "\n" + toCsvRow(point) + "\n");
      return 0;
    });
    if (!failed.empty())
      throw Error("hookup run " + failed.front());

    std::vector<PointRecord> points;
    for (const std::string &file : files) {
      std::vector<PointRecord> read = readPoints(file);
      if (read.size() != 1)
        throw Error(file + ": " + std::to_string(read.size()) + " points, expected 1");
      if (!read.front().ok)
        throw Error(file + ": the point failed: " + read.front().reason);
      points.push_back(read.front());
    }
    double apart = cpOf(points[0]), tied = cpOf(points[1]);
    bool pass = hookupSplits(tied, apart);
    out << "hookup " << corner << " " << cell << " " << series.label() << " at slew " << picoseconds(kHookupSlew)
        << ", load " << femtofarads(kHookupLoad) << "\n";
    out << "  bodies apart: Cp " << femtofarads(apart) << ", delay " << picoseconds(delayOf(points[0])) << "\n";
    out << "  bodies tied: Cp " << femtofarads(tied) << ", delay " << picoseconds(delayOf(points[1])) << "\n";
    out << "  difference " << femtofarads(std::fabs(apart - tied)) << " (must exceed " << femtofarads(kHookupSplit)
        << "): " << verdict(pass) << "\n";
    if (verbose)
      out << "    decks in " << checks << "\n";
    if (!pass)
      error << "check hookup: Cp " << femtofarads(apart) << " apart and " << femtofarads(tied)
            << " tied differ by no more than " << femtofarads(kHookupSplit) << "\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check hookup: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
