#include "path/simulate.h"
#include "characterise/bench.h"
#include "common/error.h"
#include "common/text.h"
#include "path/timing.h"
#include "spice/deck.h"

#include <cmath>
#include <set>

namespace unceff {

namespace {

// Every net must end this far along its swing, or the window was too short.
constexpr double settledShare = 0.95;

} // namespace

NetEdge measureNet(const std::vector<double> &time, const std::vector<double> &volts, const Corner &corner,
                   bool rises, const std::string &net) {
  if (volts.size() != time.size())
    throw Error("net " + net + " has " + std::to_string(volts.size()) + " samples against " +
                std::to_string(time.size()) + " time points");
  std::vector<double> share = shareOf(volts, corner.voltage, rises);
  if (share.back() < settledShare)
    throw Error("net " + net + " ends at " + formatNumber(100 * share.back(), 3) + " % of its swing");

  double input = rises ? corner.inputThresholdRise : 1 - corner.inputThresholdFall;
  double output = rises ? corner.outputThresholdRise : 1 - corner.outputThresholdFall;
  double lower = rises ? corner.slewLowerRise : corner.slewLowerFall;
  double upper = rises ? corner.slewUpperRise : corner.slewUpperFall;
  // on a falling net the upper threshold is passed first
  double first = rises ? lower : 1 - upper, second = rises ? upper : 1 - lower;
  NetEdge edge{lastCrossing(time, share, input), lastCrossing(time, share, output), 0};
  double from = lastCrossing(time, share, first), to = lastCrossing(time, share, second);
  for (double at : {edge.inputAt, edge.outputAt, from, to})
    if (std::isnan(at))
      throw Error("net " + net + " misses a threshold");
  edge.slew = (to - from) / corner.slewDerate;
  return edge;
}

std::map<std::string, std::string> pathDeckValues(const std::string &design, const Kit &kit, const Corner &corner,
                                                  const std::string &netlists) {
  return {
      {"design", design},
      {"corner", corner.name},
      {"models", kit.models},
      {"section", corner.section},
      {"netlists", netlists},
      {"temperature", formatNumber(corner.temperature)},
      {"vdd", formatNumber(corner.voltage, 10)},
  };
}

std::string pathDeck(const std::string &root, const PathCase &path, const Kit &kit, const Corner &corner,
                     const std::vector<CellView> &views) {
  if (views.size() != path.stages.size())
    throw Error(path.path + ": " + std::to_string(views.size()) + " cell views for " +
                std::to_string(path.stages.size()) + " stages");
  std::string netlists, sides, stages;
  std::set<std::string> included;
  for (size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage &stage = path.stages[k];
    const CellView &view = views[k];
    if (view.name != stage.cell)
      throw Error(path.path + ": stage " + std::to_string(k + 1) + " is " + stage.cell + ", its view " + view.name);
    if (included.insert(view.netlist).second)
      netlists += ".include \"" + view.netlist + "\"\n";
    std::string line = "x" + pathInstance(k);
    for (const Port &port : view.ports) {
      if (port.use == "power")
        line += " vpwr";
      else if (port.use == "ground")
        line += " vgnd";
      else if (port.name == stage.input)
        line += " " + pathNet(k);
      else if (port.name == stage.output)
        line += " " + pathNet(k + 1);
      else if (stage.side.count(port.name))
        line += " " + sidePort(k, port.name);
      else if (port.direction == "output")
        line += " " + pathInstance(k) + "_" + lower(port.name);
      else
        throw Error(path.path + ": stage " + std::to_string(k + 1) + ": port " + port.name + " of " + view.name +
                    " is neither timed, held, an output nor a supply");
    }
    stages += line + " " + view.name + "\n";
    for (const auto &[pin, level] : stage.side)
      sides += "v" + sidePort(k, pin) + " " + sidePort(k, pin) + " 0 " + formatNumber(level * corner.voltage, 10) + "\n";
  }
  std::map<std::string, std::string> values = pathDeckValues(path.name, kit, corner, netlists);
  values.insert({
      {"sides", sides},
      {"stages", stages},
      {"output", pathNet(path.stages.size())},
      {"load", formatNumber(path.load, 10)},
  });
  return fillTemplate(readTemplate(root, "path"), values, "spice/path.sp");
}

std::vector<SpiceStage> measurePath(const std::vector<double> &time, const std::vector<std::vector<double>> &nets,
                                    const PathCase &path, const Corner &corner, bool pathRises) {
  size_t count = path.stages.size();
  if (nets.size() != count + 1)
    throw Error(std::to_string(nets.size()) + " nets for a path of " + std::to_string(count) + " stages");
  if (time.size() < 3)
    throw Error("no time points");
  std::vector<NetEdge> edges;
  for (size_t k = 0; k <= count; ++k)
    edges.push_back(measureNet(time, nets[k], corner, k == 0 ? pathRises : path.outputRises(k - 1, pathRises),
                               pathNet(k)));
  std::vector<SpiceStage> stages;
  for (size_t k = 0; k < count; ++k)
    stages.push_back({edges[k].inputAt, edges[k + 1].outputAt, edges[k].slew, edges[k + 1].slew});
  return stages;
}

} // namespace unceff
