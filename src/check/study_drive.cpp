#include "check/study_drive.h"
#include "check/support.h"
#include "characterise/grid.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"
#include "measure/measure.h"
#include "spice/deck.h"
#include "study/predict.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>

namespace unceff {

namespace fs = std::filesystem;

namespace {

const std::string kInverter = "inv_1";
// first window after the input edge of the fixed-load chain, as a multiple of the table's delay and transition
constexpr double kWindowMargin = 2.0;
constexpr double kLeastWindow = 0.25e-9;

std::string microamps(double amperes) { return formatNumber(amperes * 1e6, 6) + " uA"; }

std::string copiesOf(int copies) { return std::to_string(copies) + (copies == 1 ? " copy" : " copies"); }

void requireInverter(const CellFunction &function) {
  if (function.inputs.size() != 1 || function.outputs.size() != 1 || function.arcs.size() != 1)
    throw Error(function.cell + " must have one input, one output and one arc to drive a chain");
}

} // namespace

std::string insertBeforeEnd(const std::string &deck, const std::string &lines, const std::string &what) {
  std::vector<std::string> rows = split(deck, '\n');
  size_t end = rows.size();
  for (size_t k = rows.size(); k-- > 0;)
    if (lower(trim(rows[k])) == ".end") {
      end = k;
      break;
    }
  if (end == rows.size())
    throw Error(what + ": the deck has no .end line to put the added lines before");
  std::string text;
  for (size_t k = 0; k < rows.size(); ++k) {
    if (k == end)
      text += lines;
    text += rows[k] + (k + 1 < rows.size() ? "\n" : "");
  }
  return text;
}

std::vector<Chain> copiesChains(const BenchContext &inverter, const CellFunction &function) {
  requireInverter(function);
  std::vector<Chain> chains;
  for (int copies : {1, kManyCopies}) {
    Chain chain;
    chain.name = "c" + std::to_string(copies);
    chain.driver = {inverter, copies};
    chain.driverInput = function.inputs.front();
    chain.driverOutput = function.outputs.front();
    chain.driverInverts = function.arcs.front().sense == "negative_unate";
    chains.push_back(chain);
  }
  return chains;
}

std::string copiesDeck(const std::string &root, const std::vector<Chain> &chains, double vdd) {
  std::string holds = "* each receiver node held at half the supply, so that the meter carries the drive current\n";
  for (const Chain &chain : chains) {
    if (chain.receiver)
      throw Error("study-copies: chain " + chain.name + " has a receiver, and its node must be free to hold");
    holds += "vhold_" + chain.name + " rx_" + chain.name + " 0 " + formatNumber(0.5 * vdd, kDeckDigits) + "\n";
  }
  return insertBeforeEnd(chainDeck(root, "study-copies", chains), holds, "study-copies");
}

std::string flatInput(const Chain &chain, double vdd) {
  std::string level = formatNumber(vdd, kDeckDigits);
  return "alter @vin_" + chain.name + "[pwl] = [ 0 " + level + " 1 " + level + " ]";
}

std::string currentsText(const std::vector<MeterCurrent> &currents) {
  std::string text;
  for (const MeterCurrent &current : currents)
    text += current.chain + " " + std::to_string(current.copies) + " " + formatNumber(current.current, 12) + "\n";
  return text;
}

std::vector<MeterCurrent> parseCurrents(const std::string &text, const std::string &where) {
  std::vector<std::string> lines = split(text, '\n');
  if (!lines.empty() && lines.back().empty())
    lines.pop_back();
  std::vector<MeterCurrent> currents;
  for (size_t k = 0; k < lines.size(); ++k) {
    std::string place = where + ":" + std::to_string(k + 1);
    std::vector<std::string> words = splitWords(lines[k]);
    if (words.size() != 3)
      throw Error(place + ": '" + lines[k] + "' is not CHAIN COPIES AMPERES");
    MeterCurrent current;
    current.chain = words[0];
    if (words[1] != "1" && words[1] != std::to_string(kManyCopies))
      throw Error(place + ": " + words[1] + " copies, expected 1 or " + std::to_string(kManyCopies));
    current.copies = std::stoi(words[1]);
    current.current = parseNumber(words[2], place);
    currents.push_back(current);
  }
  if (currents.size() != 2 || currents[0].copies != 1 || currents[1].copies != kManyCopies)
    throw Error(where + ": expected the chain of 1 copy and then the chain of " + std::to_string(kManyCopies) +
                ", found " + std::to_string(currents.size()) + " lines");
  return currents;
}

double drive(const MeterCurrent &current) { return -current.current; }

bool copiesAgree(double one, double many, int copies) {
  if (!std::isfinite(one) || !std::isfinite(many) || !(one > 0) || !(many > 0) || copies < 1)
    return false;
  return std::fabs(many / one / copies - 1) <= kCopiesShare;
}

void requireOffIndex(const std::vector<double> &axis, double load, const std::string &what) {
  if (axis.size() < 2)
    throw Error(what + ": the load axis holds " + std::to_string(axis.size()) + " points, so " + femtofarads(load) +
                " cannot lie between two of them");
  for (size_t k = 0; k + 1 < axis.size(); ++k) {
    double low = axis[k], high = axis[k + 1];
    if (!(load > low && load < high))
      continue;
    double place = (load - low) / (high - low);
    if (place < kOffIndexShare || place > 1 - kOffIndexShare)
      throw Error(what + ": " + femtofarads(load) + " lies " + percent(place) + " of the way from " +
                  femtofarads(low) + " to " + femtofarads(high) + ", too close to an index point to test the lookup "
                  "between them");
    return;
  }
  throw Error(what + ": " + femtofarads(load) + " is not strictly inside the load axis " + femtofarads(axis.front()) +
              " to " + femtofarads(axis.back()));
}

void requireInside(const std::vector<double> &axis, const std::vector<double> &slews, const std::string &what) {
  if (axis.size() < 2)
    throw Error(what + ": the slew axis holds " + std::to_string(axis.size()) + " points");
  for (double slew : slews)
    if (!(slew >= axis.front() && slew <= axis.back()))
      throw Error(what + ": the slew " + picoseconds(slew) + " lies outside the slew axis " +
                  picoseconds(axis.front()) + " to " + picoseconds(axis.back()));
}

double FixedLoadItem::bound() const { return std::max(kFixedShare * std::fabs(chain), kFixedFloor); }

double FixedLoadItem::miss() const {
  if (!std::isfinite(chain) || !std::isfinite(table))
    return std::nan("");
  return std::fabs(table - chain) / bound();
}

bool FixedLoadItem::agrees() const { return miss() <= 1; }

size_t worstItem(const std::vector<FixedLoadItem> &items) {
  if (items.empty())
    throw Error("study-fixed-load: no point to judge");
  std::vector<double> misses;
  for (const FixedLoadItem &item : items)
    misses.push_back(item.miss());
  return worstIndex(misses);
}

int checkStudyCopies(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    std::string corner = lowestCorner(run), cell = run.config.kit.cellName(kInverter);
    CellInputs inputs = cellInputs(run, corner, cell);
    const BenchContext &context = inputs.context;
    double vdd = context.corner.voltage;
    std::vector<Chain> chains = copiesChains(context, inputs.function);
    std::string deck = copiesDeck(context.root, chains, vdd);
    std::string checks = checksFolder(run, corner);
    std::string file = checks + "/study_copies.txt";
    writeFileAtomic(checks + "/study_copies.sp", deck);
    fs::remove(file);

    // one deck, one op run: each input at the supply, so the inverter's output pulls the held node down
    auto failed = runForked({"study-copies " + cell}, 1, [&](size_t) {
      enterRunFolder(checks + "/study_copies");
      Session session(context.kit.spiceInit);
      session.load(deckLines(deck));
      for (const Chain &chain : chains)
        session.command(flatInput(chain, vdd));
      session.command("op");
      std::vector<std::string> names;
      for (const Chain &chain : chains)
        names.push_back("vmeter_" + chain.name + "#branch");
      Session::Vectors vectors = session.take(names);
      std::vector<MeterCurrent> currents;
      for (size_t k = 0; k < chains.size(); ++k) {
        const std::vector<double> &values = vectors.values.at(names[k]);
        if (values.size() != 1)
          throw Error("op gave " + std::to_string(values.size()) + " values of " + names[k] + ", expected 1");
        currents.push_back({chains[k].name, chains[k].driver.copies, values.front()});
      }
      writeFileAtomic(file, currentsText(currents));
      return 0;
    });
    if (!failed.empty())
      throw Error("study-copies run " + failed.front());

    std::vector<MeterCurrent> currents = parseCurrents(readFile(file), file);
    double one = drive(currents[0]), many = drive(currents[1]);
    bool pass = copiesAgree(one, many, kManyCopies);
    if (verbose)
      for (const MeterCurrent &current : currents)
        out << "  " << current.chain << ": " << copiesOf(current.copies) << " of " << cell << ", input at "
            << formatNumber(vdd) << " V, output held at " << formatNumber(0.5 * vdd) << " V, sinks "
            << microamps(drive(current)) << "\n";
    out << "study-copies " << corner << " " << cell << ": " << copiesOf(kManyCopies) << " sink " << microamps(many)
        << ", 1 copy " << microamps(one) << ", ratio " << formatNumber(many / one, 10) << " (must be "
        << kManyCopies << " within " << percent(kCopiesShare) << "): " << verdict(pass) << "\n";
    if (verbose)
      out << "    deck " << checks << "/study_copies.sp, currents " << file << "\n";
    if (!pass)
      error << "check study-copies: " << copiesOf(kManyCopies) << " drive " << formatNumber(many / one, 6)
            << " times one copy, not " << kManyCopies << " within " << percent(kCopiesShare)
            << " (a deck that writes copies as m= gives 1)\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check study-copies: " << failure.what() << "\n";
    return 1;
  }
}

int checkStudyFixedLoad(const Run &run, bool verbose, std::ostream &out, std::ostream &error) {
  try {
    struct CornerPlan {
      std::string corner, file;
      CellInputs inputs;
      Chain chain;
      std::map<std::string, SeriesTables> tables; // by inv_1's input edge
      std::vector<ChainDrive> drives;
      std::vector<double> windows;
    };
    std::string cell = run.config.kit.cellName(kInverter);
    std::vector<CornerPlan> plans;
    for (const std::string &corner : run.corners) {
      CornerPlan plan;
      plan.corner = corner;
      plan.inputs = cellInputs(run, corner, cell);
      const CellFunction &function = plan.inputs.function;
      requireInverter(function);
      std::string folder = run.paths(corner).cell(cell);
      std::vector<Figures> figures = readFigures(folder + "/figures.csv");
      std::string refusal = edgeRefusal(figures, run.edge.identity(), corner + " " + cell + " figures.csv");
      if (!refusal.empty())
        throw Error(refusal);
      CellGrid grid = readGrid(folder + "/grid.toml");
      std::string output = function.outputs.front();
      requireOffIndex(grid.loadsOf(output), kFixedLoad, corner + " " + cell + " " + output);
      requireInside(grid.slews, kFixedSlews, corner + " " + cell);

      plan.chain.name = "fixed";
      plan.chain.driver = {plan.inputs.context, 1};
      plan.chain.driverInput = function.inputs.front();
      plan.chain.driverOutput = output;
      plan.chain.driverInverts = function.arcs.front().sense == "negative_unate";
      for (double slew : kFixedSlews)
        for (bool rises : {true, false}) {
          std::string edge = rises ? "rise" : "fall";
          if (!plan.tables.count(edge))
            plan.tables[edge] = seriesTables(figures, plan.chain.driverInput, output, SideState{}.label(), edge,
                                             corner + " " + cell);
          ChainDrive drive;
          drive.inputRises = rises;
          drive.slew = slew;
          drive.load = kFixedLoad;
          drive.cl = deckLoad(plan.inputs.context.cell, output, kFixedLoad);
          plan.drives.push_back(drive);
          const SeriesTables &tables = plan.tables.at(edge);
          double span = tables.delay.lookup(slew, kFixedLoad) + tables.transition.lookup(slew, kFixedLoad);
          plan.windows.push_back(std::max(kLeastWindow, kWindowMargin * span));
        }
      plan.file = checksFolder(run, corner) + "/study_fixed_load.csv";
      fs::remove(plan.file);
      plans.push_back(plan);
    }
    if (plans.empty())
      throw Error("the run has no corner");

    // one deck a corner, each in a process of its own
    std::vector<std::string> names;
    for (const CornerPlan &plan : plans)
      names.push_back("study-fixed-load " + plan.corner);
    auto failed = runForked(names, std::min(run.options.jobs, int(plans.size())), [&](size_t index) {
      const CornerPlan &plan = plans[index];
      const BenchContext &context = plan.inputs.context;
      enterRunFolder(checksFolder(run, plan.corner) + "/study_fixed_load");
      Session session(context.kit.spiceInit);
      ChainBench bench(session, context.root, "study-fixed-load", {plan.chain}, context.corner, context.engine);
      writeFileAtomic(checksFolder(run, plan.corner) + "/study_fixed_load.sp", bench.deck());
      std::string text = chainPointsHeader() + "\n";
      for (size_t k = 0; k < plan.drives.size(); ++k)
        for (const ChainPoint &point : bench.simulate("fixed-load", {plan.drives[k]}, plan.windows[k]))
          text += toCsvRow(point) + "\n";
      writeFileAtomic(plan.file, text);
      return 0;
    });
    if (!failed.empty())
      throw Error("study-fixed-load run " + failed.front());

    std::vector<FixedLoadItem> items;
    for (const CornerPlan &plan : plans) {
      std::vector<ChainPoint> points = readChainPoints(plan.file);
      if (points.size() != plan.drives.size())
        throw Error(plan.file + ": " + std::to_string(points.size()) + " chain points, expected " +
                    std::to_string(plan.drives.size()));
      double derate = plan.inputs.context.corner.slewDerate;
      for (size_t k = 0; k < points.size(); ++k) {
        const ChainDrive &drive = plan.drives[k];
        const PointRecord &first = points[k].first;
        std::string edge = drive.inputRises ? "rise" : "fall";
        if (first.inputEdge != edge || !sameIndex(first.slew, drive.slew))
          throw Error(plan.file + ": row " + std::to_string(k + 2) + " is " + first.inputEdge + " at " +
                      picoseconds(first.slew) + ", expected " + edge + " at " + picoseconds(drive.slew));
        FixedLoadItem item;
        item.corner = plan.corner;
        item.inputEdge = edge;
        item.slew = drive.slew;
        item.load = drive.load;
        item.chain = chainFigures(points[k], derate).d1;
        item.table = plan.tables.at(edge).delay.lookup(drive.slew, drive.load);
        items.push_back(item);
      }
    }

    bool pass = true;
    for (const FixedLoadItem &item : items) {
      pass = pass && item.agrees();
      if (verbose || !item.agrees())
        out << "  " << item.corner << " " << cell << " A " << item.inputEdge << " at " << picoseconds(item.slew)
            << " into " << femtofarads(item.load) << ": chain d1 " << picoseconds(item.chain) << ", table "
            << picoseconds(item.table) << ", difference " << picoseconds(item.table - item.chain) << " (bound "
            << picoseconds(item.bound()) << "): " << verdict(item.agrees()) << "\n";
    }
    const FixedLoadItem &worst = items[worstItem(items)];
    out << "study-fixed-load " << cell << " into " << femtofarads(kFixedLoad) << ", library edge "
        << run.edge.identity() << ": " << items.size() << " points at " << plans.size()
        << " corners, worst " << worst.corner << " " << worst.inputEdge << " at " << picoseconds(worst.slew)
        << " with chain d1 " << picoseconds(worst.chain) << " and table " << picoseconds(worst.table) << " ("
        << percent((worst.table - worst.chain) / worst.chain) << ", bound " << picoseconds(worst.bound())
        << "): " << verdict(pass) << "\n";
    if (verbose)
      for (const CornerPlan &plan : plans)
        out << "    " << plan.corner << ": deck " << checksFolder(run, plan.corner) << "/study_fixed_load.sp, points "
            << plan.file << "\n";
    if (!pass)
      error << "check study-fixed-load: inv_1's table misses the chain's d1 by more than " << percent(kFixedShare)
            << " or " << picoseconds(kFixedFloor) << ", see above\n";
    return pass ? 0 : 1;
  } catch (const std::exception &failure) {
    error << "check study-fixed-load: " << failure.what() << "\n";
    return 1;
  }
}

} // namespace unceff
