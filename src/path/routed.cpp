#include "path/routed.h"
#include "characterise/bench.h"
#include "characterise/jobs.h"
#include "common/error.h"
#include "common/text.h"
#include "path/simulate.h"
#include "path/timing.h"
#include "spice/deck.h"
#include "spice/session.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <set>

namespace unceff {

namespace fs = std::filesystem;

namespace {

// Time steps per window of a transient: 0.1 ps at the 2 ns floor
constexpr int windowSteps = 20000;
constexpr double windowShare = 2.0;
constexpr double windowFloor = 2e-9;
// An enable stage's output must start this close to the opposite rail, as a share of the supply
constexpr double startShare = 0.1;
// Two listings of one coupling capacitor agree to SPEF's printed digits
constexpr double listingMatch = 1e-6;

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

std::string picoseconds(double seconds) { return formatNumber(seconds * 1e12, 4) + " ps"; }

std::string stageName(const PathCase &path, size_t k) {
  return "stage " + std::to_string(k + 1) + " (" + path.stages[k].label() + ")";
}

// Node names as the deck gives them, unique after lower case
class NodeNames {
public:
  NodeNames() { taken_ = {"0", "gnd", "vpwr", "vgnd"}; }

  std::string add(const std::string &spef) {
    std::string base;
    for (char c : lower(spef)) {
      if (c == ':')
        base += "__";
      else if ((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')
        base += c;
      else
        base += '_';
    }
    std::string name = base;
    for (int n = 1; taken_.count(name); ++n)
      name = base + "_" + std::to_string(n);
    taken_.insert(name);
    return name;
  }

private:
  std::set<std::string> taken_;
};

struct NodeRef {
  std::string net;
  size_t index = 0;
};

const NetlistInstance *findInstance(const Netlist &netlist, const std::string &name) {
  for (const NetlistInstance &instance : netlist.instances)
    if (instance.name == name)
      return &instance;
  return nullptr;
}

const RcPin *findPin(const RcNetwork &network, const std::string &instance, const std::string &pin) {
  for (const RcPin &each : network.pins)
    if (each.instance == instance && each.pin == pin)
      return &each;
  return nullptr;
}

// Resistors and capacitors of every network, each coupling capacitor once
std::string wiringLines(const std::map<std::string, RcNetwork> &networks,
                        const std::map<std::string, std::map<size_t, std::string>> &spice) {
  std::map<std::string, NodeRef> owner;
  for (const auto &[net, network] : networks)
    for (size_t i = 0; i < network.nodes.size(); ++i) {
      auto [at, fresh] = owner.insert({network.nodes[i], {net, i}});
      if (!fresh)
        throw Error("node " + network.nodes[i] + " is in both net " + at->second.net + " and net " + net);
    }
  auto spiceOf = [&](const std::string &node) {
    const NodeRef &ref = owner.at(node);
    return spice.at(ref.net).at(ref.index);
  };

  std::string text;
  size_t resistors = 0, capacitors = 0;
  // coupling listings by their two nodes, then by the net that lists them
  std::map<std::pair<std::string, std::string>, std::map<std::string, std::vector<double>>> couplings;
  for (const auto &[net, network] : networks) {
    text += "* " + net + "\n";
    for (const RcResistor &resistor : network.resistors) {
      if (resistor.from >= network.nodes.size() || resistor.to >= network.nodes.size())
        throw Error("net " + net + ": a resistor joins a node the net does not have");
      text += "r" + std::to_string(++resistors) + " " + spice.at(net).at(resistor.from) + " " +
              spice.at(net).at(resistor.to) + " " + formatNumber(resistor.ohms, 10) + "\n";
    }
    for (const RcCapacitor &capacitor : network.capacitors) {
      if (capacitor.node >= network.nodes.size())
        throw Error("net " + net + ": a capacitor is on a node the net does not have");
      const std::string &node = network.nodes[capacitor.node];
      if (capacitor.other.empty()) {
        text += "c" + std::to_string(++capacitors) + " " + spice.at(net).at(capacitor.node) + " 0 " +
                formatNumber(capacitor.farads, 10) + "\n";
        continue;
      }
      if (!owner.count(capacitor.other))
        throw Error("net " + net + ": coupling capacitor from " + node + " to " + capacitor.other +
                    ", which is a node of no network");
      auto key = std::minmax(node, capacitor.other);
      couplings[{key.first, key.second}][net].push_back(capacitor.farads);
    }
  }

  if (!couplings.empty())
    text += "* coupling\n";
  for (auto &[nodes, listings] : couplings) {
    std::vector<double> placed = listings.begin()->second;
    if (listings.size() == 2) {
      std::vector<double> other = std::next(listings.begin())->second;
      std::sort(placed.begin(), placed.end());
      std::sort(other.begin(), other.end());
      bool same = placed.size() == other.size();
      for (size_t i = 0; same && i < placed.size(); ++i)
        same = std::abs(placed[i] - other[i]) <= listingMatch * std::max(placed[i], other[i]);
      if (!same) {
        std::string values[2];
        int n = 0;
        for (const auto &[net, farads] : listings) {
          for (double each : farads)
            values[n] += (values[n].empty() ? "" : " ") + formatNumber(each, 6);
          ++n;
        }
        throw Error("coupling capacitor between " + nodes.first + " and " + nodes.second + " is " + values[0] +
                    " F in net " + listings.begin()->first + " and " + values[1] + " F in net " +
                    std::next(listings.begin())->first);
      }
    }
    for (double farads : placed)
      text += "c" + std::to_string(++capacitors) + " " + spiceOf(nodes.first) + " " + spiceOf(nodes.second) + " " +
              formatNumber(farads, 10) + "\n";
  }
  return text;
}

} // namespace

std::string RoutedProbe::name() const { return port ? pin : pathInstance(stage) + ":" + pin; }

std::vector<RoutedProbe> routedProbes(const PathCase &path) {
  size_t count = path.stages.size();
  std::vector<RoutedProbe> probes = {{0, true, false, pathNet(0), ""}};
  for (size_t k = 0; k < count; ++k) {
    probes.push_back({k, false, false, path.stages[k].input, ""});
    probes.push_back({k, false, true, path.stages[k].output, ""});
  }
  probes.push_back({count, true, true, pathNet(count), ""});
  return probes;
}

RoutedDeck routedPathDeck(const std::string &root, const PathCase &path, const Netlist &netlist,
                          const std::map<std::string, RcNetwork> &networks, const Kit &kit, const Corner &corner,
                          const std::vector<CellView> &views) {
  std::string where = "path " + path.name;
  size_t count = path.stages.size();
  if (views.size() != count)
    throw Error(where + ": " + std::to_string(views.size()) + " cell views for " + std::to_string(count) + " stages");

  // deck names of every network node
  NodeNames names;
  std::map<std::string, std::map<size_t, std::string>> spice;
  for (const auto &[net, network] : networks)
    for (size_t i = 0; i < network.nodes.size(); ++i)
      spice[net][i] = names.add(network.nodes[i]);

  auto portNode = [&](const std::string &port, const std::string &what) {
    auto found = networks.find(port);
    if (found == networks.end())
      throw Error(where + ": " + what + " " + port + " has no network");
    const RcPin *pin = findPin(found->second, "", port);
    if (!pin)
      throw Error(where + ": network " + port + " has no port " + port);
    return spice.at(port).at(pin->node);
  };

  size_t enables = 0;
  for (size_t k = 0; k < count; ++k)
    if (path.stages[k].enable && ++enables > 1)
      throw Error(where + ", " + stageName(path, k) + ": a second three-state enable stage, and a path times one");
  for (size_t k = 0; k < count; ++k) {
    const PathStage &stage = path.stages[k];
    if (stage.enable && stage.side.size() != 1)
      throw Error(where + ", " + stageName(path, k) + ": a three-state enable stage needs exactly one data input, " +
                  "and it holds " + std::to_string(stage.side.size()) + " side inputs");
  }

  RoutedDeck deck;
  std::string netlists, sides, stages;
  std::set<std::string> included;
  for (size_t k = 0; k < count; ++k) {
    const PathStage &stage = path.stages[k];
    const CellView &view = views[k];
    std::string at = where + ", " + stageName(path, k);
    if (view.name != stage.cell)
      throw Error(at + ": its cell view is " + view.name);
    std::string instanceName = pathInstance(k);
    const NetlistInstance *instance = findInstance(netlist, instanceName);
    if (!instance)
      throw Error(at + ": " + netlist.path + " has no instance " + instanceName);
    if (instance->cell != stage.cell)
      throw Error(at + ": " + instanceName + " is " + instance->cell + " in " + netlist.path);

    // the nets that the path design gives the timed and held pins
    std::map<std::string, std::string> expected = {{stage.input, pathNet(k)}, {stage.output, pathNet(k + 1)}};
    for (const auto &[pin, level] : stage.side)
      expected[pin] = sidePort(k, pin);
    for (const auto &[pin, net] : expected) {
      auto found = instance->pins.find(pin);
      if (found == instance->pins.end() || found->second != net)
        throw Error(at + ": " + netlist.path + " puts " + instanceName + ":" + pin + " on " +
                    (found == instance->pins.end() ? std::string("no net") : "net " + found->second) +
                    " instead of " + net);
    }

    if (included.insert(view.netlist).second)
      netlists += ".include \"" + view.netlist + "\"\n";
    std::string line = "x" + instanceName;
    for (const Port &port : view.ports) {
      if (port.use == "power") {
        line += " vpwr";
        continue;
      }
      if (port.use == "ground") {
        line += " vgnd";
        continue;
      }
      auto connected = instance->pins.find(port.name);
      if (connected == instance->pins.end()) {
        if (port.direction != "output")
          throw Error(at + ": input " + port.name + " of " + instanceName + " is unconnected in " + netlist.path);
        line += " " + names.add(instanceName + ":" + port.name);
        continue;
      }
      const std::string &net = connected->second;
      auto network = networks.find(net);
      if (network == networks.end())
        throw Error(at + ": " + instanceName + ":" + port.name + " is on net " + net + ", which has no network");
      const RcPin *pin = findPin(network->second, instanceName, port.name);
      if (!pin)
        throw Error(at + ": network " + net + " has no pin " + instanceName + ":" + port.name +
                    ", which the netlist puts on it");
      line += " " + spice.at(net).at(pin->node);
    }
    stages += line + " " + view.name + "\n";

    for (const auto &[pin, level] : stage.side) {
      std::string port = sidePort(k, pin);
      std::string source = "v" + port;
      std::string node = portNode(port, "side input");
      if (stage.enable) {
        deck.enables.push_back({k, pin, source, level});
        std::string opposite = formatNumber((1 - level) * corner.voltage, 10);
        sides += "* the data input of the enable stage, stepped by alter\n";
        sides += source + " " + node + " 0 pwl(0 " + opposite + " 1 " + opposite + ")\n";
      } else {
        sides += source + " " + node + " 0 " + formatNumber(level * corner.voltage, 10) + "\n";
      }
    }
  }

  // probes on the pin and port nodes
  deck.probes = routedProbes(path);
  for (RoutedProbe &probe : deck.probes) {
    if (probe.port) {
      probe.node = portNode(probe.pin, probe.output ? "path output" : "path input");
      continue;
    }
    const std::string &net = findInstance(netlist, pathInstance(probe.stage))->pins.at(probe.pin);
    probe.node = spice.at(net).at(findPin(networks.at(net), pathInstance(probe.stage), probe.pin)->node);
  }

  std::string inputReturn = "0", pulses;
  if (!deck.enables.empty()) {
    std::string enabling = names.add(pathNet(0) + "_enable"), disabling = names.add(pathNet(0) + "_disable");
    inputReturn = enabling;
    deck.pulses = {"vp0_enable", "vp0_disable"};
    pulses = "* the pre-pulse of the enable stage, one edge a source, set by alter\n";
    pulses += "vp0_enable " + enabling + " " + disabling + " pwl(0 0 1 0)\n";
    pulses += "vp0_disable " + disabling + " 0 pwl(0 0 1 0)\n";
  }

  std::map<std::string, std::string> values = pathDeckValues(path.name, kit, corner, netlists);
  values.insert({
      {"sides", sides},
      {"input", deck.probes.front().node},
      {"input_return", inputReturn},
      {"pulses", pulses},
      {"wiring", wiringLines(networks, spice)},
      {"stages", stages},
      {"output", deck.probes.back().node},
      {"load", formatNumber(path.load, 10)},
  });
  deck.text = fillTemplate(readTemplate(root, "path_routed"), values, "spice/path_routed.sp");
  return deck;
}

RoutedStimulus routedStimulus(const InputEdge &edge, const Corner &corner, const PathCase &path, bool pathRises,
                              double slew, double window) {
  const PathStage *enable = nullptr;
  for (const PathStage &stage : path.stages)
    if (stage.enable)
      enable = &stage;

  RoutedStimulus stimulus;
  double length = edgeLength(edge, corner, pathRises, slew);
  double start = edgeStart(length);
  if (!enable) {
    stimulus.stop = start + length + window;
    stimulus.input = heldEdge(edgeVolts(edge, corner, pathRises, slew, start), stimulus.stop);
    return stimulus;
  }

  // enable, disable, set the data, then the timed enable
  double step = std::max(length, edgeLength(edge, corner, !pathRises, slew)) + window;
  int level = enable->side.begin()->second;
  stimulus.segments = 4;
  stimulus.stop = start + 3 * step + length + window;
  stimulus.input = heldEdge(edgeVolts(edge, corner, pathRises, slew, start + 3 * step), stimulus.stop);
  std::vector<std::pair<double, bool>> edges = {{start, pathRises}, {start + step, !pathRises}};
  for (auto [at, rises] : edges) {
    auto points = edgeVolts(edge, corner, rises, slew, at);
    double from = points.front().second;
    for (auto &point : points)
      point.second -= from;
    stimulus.pulses.push_back(heldEdge(points, stimulus.stop));
  }
  stimulus.data = heldEdge(edgeVolts(edge, corner, level == 1, slew, start + 2 * step), stimulus.stop);
  return stimulus;
}

RoutedTransient measureRoutedPath(const std::vector<double> &time, const std::vector<std::vector<double>> &volts,
                                  const PathCase &path, const Corner &corner, bool pathRises, double slew) {
  std::vector<RoutedProbe> probes = routedProbes(path);
  if (volts.size() != probes.size())
    throw Error(std::to_string(volts.size()) + " nodes for the " + std::to_string(probes.size()) +
                " probes of path " + path.name);
  if (time.size() < 3)
    throw Error("no time points");

  RoutedTransient result;
  for (size_t n = 0; n < probes.size(); ++n) {
    const RoutedProbe &probe = probes[n];
    bool rises = probe.port ? (probe.output ? path.outputRises(probe.stage - 1, pathRises) : pathRises)
                            : (probe.output ? path.outputRises(probe.stage, pathRises)
                                            : path.inputRises(probe.stage, pathRises));
    NetEdge edge = measureNet(time, volts[n], corner, rises, probe.name());
    result.crossings.push_back({probe, rises, probe.output ? edge.outputAt : edge.inputAt, edge.slew});

    // An enable stage's output is checked before it is measured, because an output that starts from leakage
    // usually misses a slew threshold too and would fail with a less telling reason.
    const PathStage &stage = path.stages[std::min(probe.stage, path.stages.size() - 1)];
    if (probe.port || probe.output || !stage.enable)
      continue;
    double enabled = edge.inputAt;
    const std::vector<double> &output = volts[n + 1];
    size_t after = std::upper_bound(time.begin(), time.end(), enabled) - time.begin();
    after = std::clamp<size_t>(after, 1, time.size() - 1);
    double t0 = time[after - 1], t1 = time[after];
    double level = output[after - 1] + (output[after] - output[after - 1]) * (enabled - t0) / (t1 - t0);
    result.startLevel = level;
    bool outputRises = path.outputRises(probe.stage, pathRises);
    double limit = (outputRises ? startShare : 1 - startShare) * corner.voltage;
    if (outputRises ? level > limit : level < limit)
      throw Error("path " + path.name + ", " + stageName(path, probe.stage) + ", " + corner.name + ", path edge " +
                  edgeName(pathRises) + ", slew " + picoseconds(slew) + ": " + stage.output + " is at " +
                  formatNumber(level, 4) + " V when " + stage.input + " crosses its threshold, " +
                  (outputRises ? "above " : "below ") +
                  formatNumber(100 * (outputRises ? startShare : 1 - startShare), 3) + " % of " +
                  formatNumber(corner.voltage, 4) + " V");
  }
  for (size_t k = 0; k < path.stages.size(); ++k)
    result.delays.push_back(result.crossings[2 * k + 2].at - result.crossings[2 * k + 1].at);
  return result;
}

RoutedTransient withDoubling(int doublings, double window, const std::function<RoutedTransient(double)> &attempt) {
  for (int doubling = 0;; ++doubling, window *= 2) {
    try {
      return attempt(window);
    } catch (const Error &error) {
      if (doubling >= doublings || std::string(error.what()).find("ends at") == std::string::npos)
        throw;
    }
  }
}

std::string routedCsv(const std::vector<RoutedRow> &rows) {
  std::string text = "path,corner,path_edge,input_slew,stage,pin,role,edge,crossing,slew\n";
  for (const RoutedRow &row : rows) {
    const RoutedProbe &probe = row.crossing.probe;
    text += row.path + "," + row.corner + "," + edgeName(row.pathRises) + "," + formatNumber(row.slew, 10) + "," +
            (probe.port ? std::string("port") : std::to_string(probe.stage + 1)) + "," + probe.pin + "," +
            (probe.output ? "output" : "input") + "," + edgeName(row.crossing.rises) + "," +
            formatNumber(row.crossing.at, 12) + "," + formatNumber(row.crossing.slew, 12) + "\n";
  }
  return text;
}

std::vector<RoutedRow> readRoutedCsv(const std::string &text, const std::string &where) {
  std::vector<std::string> lines = split(text, '\n');
  if (lines.empty() || trim(lines.front()) != trim(split(routedCsv({}), '\n').front()))
    throw Error(where + ": line 1 is not the header of a routed path file");
  std::vector<RoutedRow> rows;
  for (size_t n = 1; n < lines.size(); ++n) {
    if (trim(lines[n]).empty())
      continue;
    std::string at = where + ": line " + std::to_string(n + 1);
    std::vector<std::string> fields = split(trim(lines[n]), ',');
    auto edge = [&](const std::string &field) {
      if (field != "rise" && field != "fall")
        throw Error(at + ": " + field + " is not rise or fall");
      return field == "rise";
    };
    if (fields.size() != 10)
      throw Error(at + ": " + std::to_string(fields.size()) + " fields, not 10");
    RoutedRow row;
    row.path = fields[0];
    row.corner = fields[1];
    row.pathRises = edge(fields[2]);
    row.slew = parseNumber(fields[3], at);
    RoutedProbe &probe = row.crossing.probe;
    probe.port = fields[4] == "port";
    if (!probe.port) {
      double stage = parseNumber(fields[4], at);
      if (stage < 1 || stage != std::floor(stage))
        throw Error(at + ": stage " + fields[4] + " is not a stage number");
      probe.stage = size_t(stage) - 1;
    }
    probe.pin = fields[5];
    if (fields[6] != "input" && fields[6] != "output")
      throw Error(at + ": role " + fields[6] + " is not input or output");
    probe.output = fields[6] == "output";
    row.crossing.rises = edge(fields[7]);
    row.crossing.at = parseNumber(fields[8], at);
    row.crossing.slew = parseNumber(fields[9], at);
    rows.push_back(row);
  }
  return rows;
}

RoutedResult runRoutedPath(const Run &run, const PathCase &path, const std::string &corner, const Netlist &netlist,
                           const std::map<std::string, RcNetwork> &networks, const PathEstimates &estimates) {
  BuildPaths paths = run.paths(corner);
  Corner values = run.cornerValues(corner);
  for (bool rises : path.edges)
    for (size_t n = 0; n < path.slews.size(); ++n)
      if (!estimates.count({rises, n}))
        throw Error("path " + path.name + " at " + corner + ": no delay estimate for a " + edgeName(rises) +
                    " input at " + picoseconds(path.slews[n]));

  std::vector<CellView> views;
  for (const PathStage &stage : path.stages)
    views.push_back(readCellView(paths.extract() + "/" + stage.cell + ".json"));
  RoutedDeck deck = routedPathDeck(run.config.root, path, netlist, networks, run.config.kit, values, views);

  std::string folder = paths.root + "/routed";
  fs::create_directories(folder);
  std::string base = folder + "/" + path.name + "." + corner;
  RoutedResult result;
  result.deck = base + ".sp";
  result.csv = base + ".csv";
  writeFileAtomic(result.deck, deck.text);
  fs::remove(result.csv);
  std::string failure = base + ".error";
  fs::remove(failure);

  // ngspice in one worker, because a process holds one session
  const EngineSettings &engine = run.config.engine;
  auto failed = runForked({"routed path " + path.name + " " + corner}, 1, [&](size_t) {
    try {
      enterRunFolder(base + ".ngspice");
      Session session(run.config.kit.spiceInit);
      session.load(deckLines(deck.text));
      std::vector<std::string> nodes;
      std::string save = "save time";
      for (const RoutedProbe &probe : deck.probes) {
        nodes.push_back(probe.node);
        save += " " + probe.node;
      }
      session.command(save);

      std::vector<RoutedRow> rows;
      for (bool rises : path.edges)
        for (size_t n = 0; n < path.slews.size(); ++n) {
          double slew = path.slews[n];
          double first = std::max(windowFloor, windowShare * estimates.at({rises, n}));
          auto attempt = [&](double window) {
            RoutedStimulus stimulus = routedStimulus(run.edge, values, path, rises, slew, window);
            session.clearLog();
            session.command("alter @vp0[pwl] = [ " + pwl(stimulus.input) + " ]");
            for (const EnableData &data : deck.enables)
              session.command("alter @" + data.source + "[pwl] = [ " + pwl(stimulus.data) + " ]");
            for (size_t i = 0; i < deck.pulses.size(); ++i)
              session.command("alter @" + deck.pulses[i] + "[pwl] = [ " + pwl(stimulus.pulses.at(i)) + " ]");
            double step = stimulus.stop / (windowSteps * stimulus.segments);
            session.command("tran " + formatNumber(step, 6) + " " + formatNumber(stimulus.stop, 10) + " 0 " +
                            formatNumber(step, 6));
            Session::Vectors vectors = session.take(nodes);
            std::vector<std::vector<double>> volts;
            for (const std::string &node : nodes)
              volts.push_back(vectors.values.at(node));
            return measureRoutedPath(vectors.time, volts, path, values, rises, slew);
          };
          RoutedTransient transient;
          try {
            transient = withDoubling(engine.windowDoublings, first, attempt);
          } catch (const Error &error) {
            throw Error("path " + path.name + " at " + corner + ", " + edgeName(rises) + " at " + picoseconds(slew) +
                        ": " + error.what());
          }
          for (const RoutedCrossing &crossing : transient.crossings)
            rows.push_back({path.name, corner, rises, slew, crossing});
          for (const PathStage &stage : path.stages)
            if (stage.enable)
              std::cout << "path " << path.name << " at " << corner << ", " << edgeName(rises) << " at "
                        << picoseconds(slew) << ": " << stage.label() << " starts at "
                        << formatNumber(transient.startLevel, 4) << " V of " << formatNumber(values.voltage, 4)
                        << " V at its timed edge" << std::endl;
        }
      writeFileAtomic(result.csv, routedCsv(rows));
    } catch (const std::exception &error) {
      writeFileAtomic(failure, error.what());
      throw;
    }
    return 0;
  });
  if (!failed.empty()) {
    std::string reason = fs::exists(failure) ? readFile(failure) : failed.front();
    throw Error(reason + " (see " + base + ".ngspice)");
  }
  result.rows = readRoutedCsv(readFile(result.csv), result.csv);
  return result;
}

} // namespace unceff
