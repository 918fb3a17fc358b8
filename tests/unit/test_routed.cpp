#include "common/error.h"
#include "common/text.h"
#include "net/netlist.h"
#include "net/network.h"
#include "path/routed.h"
#include "spice/session.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>
#include <sys/wait.h>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string root = UNCEFF_SOURCE_DIR;
constexpr double fF = 1e-15;
constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

Kit kit() {
  Kit kit;
  kit.library = "sky130_fd_sc_hd";
  kit.models = "/kit/models.lib";
  return kit;
}

Corner corner() {
  Corner corner;
  corner.name = "ss_n40C_1v28";
  corner.section = "ss";
  corner.voltage = 1.28;
  corner.temperature = -40;
  return corner;
}

CellView view(const std::string &name, const std::vector<std::string> &inputs, const std::string &output) {
  CellView view;
  view.name = "sky130_fd_sc_hd__" + name;
  view.netlist = "/cells/" + name + ".spice";
  for (const std::string &pin : inputs)
    view.ports.push_back({pin, "input", "signal"});
  view.ports.push_back({"VGND", "inout", "ground"});
  view.ports.push_back({"VNB", "inout", "ground"});
  view.ports.push_back({"VPB", "inout", "power"});
  view.ports.push_back({"VPWR", "inout", "power"});
  view.ports.push_back({output, "output", "signal"});
  return view;
}

PathStage stage(const std::string &cell, const std::string &input, const std::string &output,
                std::map<std::string, int> side) {
  PathStage stage;
  stage.cell = "sky130_fd_sc_hd__" + cell;
  stage.input = input;
  stage.output = output;
  stage.side = side;
  return stage;
}

RcNetwork network(const std::string &net, const std::vector<std::string> &nodes, const std::vector<RcPin> &pins,
                  const std::vector<RcCapacitor> &capacitors, const std::vector<RcResistor> &resistors) {
  RcNetwork network;
  network.net = net;
  network.nodes = nodes;
  network.pins = pins;
  network.capacitors = capacitors;
  network.resistors = resistors;
  return network;
}

// inv_1 A -> Y into nand2_1 B -> Y with A held at 1; p1 couples to p0 and p2, and both nets list each pair
struct TwoStage {
  PathCase path;
  Netlist netlist;
  std::map<std::string, RcNetwork> networks;
  std::vector<CellView> views;

  TwoStage() {
    path.name = "two";
    path.stages = {stage("inv_1", "A", "Y", {}), stage("nand2_1", "B", "Y", {{"A", 1}})};
    path.load = 5 * fF;
    path.slews = {50 * ps};
    path.edges = {true, false};

    netlist.path = "two.v";
    netlist.module = "two";
    netlist.ports = {{"p0", "input"}, {"u2_a", "input"}, {"p2", "output"}};
    netlist.wires = {"p1"};
    netlist.instances = {{"u1", "sky130_fd_sc_hd__inv_1", {{"A", "p0"}, {"Y", "p1"}}},
                         {"u2", "sky130_fd_sc_hd__nand2_1", {{"A", "u2_a"}, {"B", "p1"}, {"Y", "p2"}}}};

    networks["p0"] = network("p0", {"p0", "u1:A"}, {{"", "p0", "I", 0}, {"u1", "A", "I", 1}},
                             {{0, 0.5 * fF, ""}, {1, 0.6 * fF, "p1:1"}}, {{0, 1, 20}});
    networks["p1"] = network("p1", {"u1:Y", "p1:1", "u2:B", "P1:1"}, {{"u1", "Y", "O", 0}, {"u2", "B", "I", 2}},
                             {{1, 2 * fF, ""}, {3, 0.1 * fF, ""}, {1, 0.6 * fF, "u1:A"}, {1, 0.3 * fF, "p2:1"}},
                             {{0, 1, 30}, {1, 2, 40}, {1, 3, 5}});
    networks["p2"] = network("p2", {"u2:Y", "p2:1", "p2"}, {{"u2", "Y", "O", 0}, {"", "p2", "O", 2}},
                             {{1, 1 * fF, ""}, {1, 0.3 * fF, "p1:1"}}, {{0, 1, 10}, {1, 2, 15}});
    networks["u2_a"] = network("u2_a", {"u2_a", "u2:A"}, {{"", "u2_a", "I", 0}, {"u2", "A", "I", 1}},
                               {{0, 0.2 * fF, ""}}, {{0, 1, 5}});
    views = {view("inv_1", {"A"}, "Y"), view("nand2_1", {"A", "B"}, "Y")};
  }

  RoutedDeck deck() const { return routedPathDeck(root, path, netlist, networks, kit(), corner(), views); }
};

// inv_1 A -> Y into ebufn_2 TE_B -> Z with its data input A held at level
struct EnableStage {
  PathCase path;
  Netlist netlist;
  std::map<std::string, RcNetwork> networks;
  std::vector<CellView> views;

  explicit EnableStage(int level) {
    path.name = "enable";
    PathStage buffer = stage("ebufn_2", "TE_B", "Z", {{"A", level}});
    buffer.enable = true;
    buffer.enablingEdge = false;
    buffer.driven = level;
    path.stages = {stage("inv_1", "A", "Y", {}), buffer};
    path.load = 5 * fF;
    path.slews = {50 * ps};
    path.edges = {true};

    netlist.path = "enable.v";
    netlist.module = "enable";
    netlist.ports = {{"p0", "input"}, {"u2_a", "input"}, {"p2", "output"}};
    netlist.wires = {"p1"};
    netlist.instances = {{"u1", "sky130_fd_sc_hd__inv_1", {{"A", "p0"}, {"Y", "p1"}}},
                         {"u2", "sky130_fd_sc_hd__ebufn_2", {{"A", "u2_a"}, {"TE_B", "p1"}, {"Z", "p2"}}}};
    networks["p0"] = network("p0", {"p0", "u1:A"}, {{"", "p0", "I", 0}, {"u1", "A", "I", 1}}, {{1, 0.5 * fF, ""}},
                             {{0, 1, 20}});
    networks["p1"] = network("p1", {"u1:Y", "u2:TE_B"}, {{"u1", "Y", "O", 0}, {"u2", "TE_B", "I", 1}},
                             {{1, 2 * fF, ""}}, {{0, 1, 30}});
    networks["p2"] = network("p2", {"u2:Z", "p2"}, {{"u2", "Z", "O", 0}, {"", "p2", "O", 1}}, {{1, 1 * fF, ""}},
                             {{0, 1, 10}});
    networks["u2_a"] = network("u2_a", {"u2_a", "u2:A"}, {{"", "u2_a", "I", 0}, {"u2", "A", "I", 1}},
                               {{0, 0.2 * fF, ""}}, {{0, 1, 5}});
    views = {view("inv_1", {"A"}, "Y"), view("ebufn_2", {"A", "TE_B"}, "Z")};
  }

  RoutedDeck deck() const { return routedPathDeck(root, path, netlist, networks, kit(), corner(), views); }
};

std::vector<std::string> linesMatching(const std::string &text, const std::string &pattern) {
  std::vector<std::string> found;
  std::regex expression(pattern);
  for (const std::string &line : split(text, '\n'))
    if (std::regex_search(line, expression))
      found.push_back(line);
  return found;
}

// The value of a PWL at time, between its points
double pwlAt(const std::vector<std::pair<double, double>> &points, double time) {
  for (size_t i = 1; i < points.size(); ++i)
    if (time <= points[i].first) {
      auto [t0, v0] = points[i - 1];
      auto [t1, v1] = points[i];
      return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
    }
  return points.back().second;
}

// A straight edge between from and to volts, centred on centre
struct Ramp {
  double centre, length, from, to;
};

std::vector<double> waveform(const std::vector<double> &time, const std::vector<Ramp> &ramps, double start) {
  std::vector<double> volts;
  for (double t : time) {
    double v = start;
    for (const Ramp &ramp : ramps) {
      double begin = ramp.centre - ramp.length / 2, end = ramp.centre + ramp.length / 2;
      if (t >= end)
        v = ramp.to;
      else if (t > begin)
        v = ramp.from + (ramp.to - ramp.from) * (t - begin) / ramp.length;
    }
    volts.push_back(v);
  }
  return volts;
}

std::vector<double> timeAxis(double stop, double step) {
  std::vector<double> time;
  for (size_t n = 0; n * step <= stop + step / 2; ++n)
    time.push_back(n * step);
  return time;
}

constexpr double vdd = 1.28;

Ramp up(double centre) { return {centre * ns, 100 * ps, 0, vdd}; }
Ramp down(double centre) { return {centre * ns, 100 * ps, vdd, 0}; }

// The enable path's six probes for a rising path input: p0 and u1:A pulse and then rise, u1:Y and u2:TE_B mirror
// them, and Z is driven to the opposite rail in the first step and then sits at start until the timed edge.
std::vector<std::vector<double>> enableWaves(const std::vector<double> &time, int level, double start) {
  double high = level ? vdd : 0, low = level ? 0 : vdd;
  std::vector<Ramp> input = {up(1), down(3), up(7)}, inverted = {down(1.2), up(3.2), down(7.2)};
  std::vector<Ramp> output = {{1.5 * ns, 100 * ps, start, low}, {6 * ns, 10 * ps, low, start},
                              {7.5 * ns, 100 * ps, start, high}};
  return {waveform(time, input, 0),    waveform(time, {up(1.01), down(3.01), up(7.01)}, 0),
          waveform(time, inverted, vdd), waveform(time, {down(1.25), up(3.25), down(7.25)}, vdd),
          waveform(time, output, start), waveform(time, {{7.55 * ns, 100 * ps, start, high}}, start)};
}

} // namespace

// Deck

TEST(RoutedDeck, PlacesEveryResistorAndCapacitorWithEachCouplingOnce) {
  TwoStage two;
  RoutedDeck deck = two.deck();
  EXPECT_EQ(linesMatching(deck.text, "^r[0-9]+ ").size(), 7u);
  // four grounded capacitors on p0, p1 (two), p2 and u2_a, and one element for each listed pair
  EXPECT_EQ(linesMatching(deck.text, "^c[0-9]+ ").size(), 7u);
  auto pair = linesMatching(deck.text, "^c[0-9]+ (p1__1 u1__a|u1__a p1__1) ");
  ASSERT_EQ(pair.size(), 1u);
  EXPECT_NE(pair.front().find(" 6e-16"), std::string::npos) << pair.front();
  EXPECT_EQ(linesMatching(deck.text, "^c[0-9]+ (p1__1 p2__1|p2__1 p1__1) 3e-16$").size(), 1u);
  // P1:1 and p1:1 are one name in lower case
  EXPECT_EQ(linesMatching(deck.text, "^r[0-9]+ p1__1 p1__1_1 5$").size(), 1u);
}

TEST(RoutedDeck, PlacesACouplingThatOneNetListsOnce) {
  TwoStage two;
  auto &capacitors = two.networks["p2"].capacitors;
  capacitors.erase(std::remove_if(capacitors.begin(), capacitors.end(),
                                  [](const RcCapacitor &each) { return !each.other.empty(); }),
                   capacitors.end());
  RoutedDeck deck = two.deck();
  EXPECT_EQ(linesMatching(deck.text, "^c[0-9]+ ").size(), 7u);
  EXPECT_EQ(linesMatching(deck.text, "^c[0-9]+ (p1__1 p2__1|p2__1 p1__1) 3e-16$").size(), 1u);
}

TEST(RoutedDeck, PutsPinsOnTheirNodesAndSourcesOnThePorts) {
  TwoStage two;
  RoutedDeck deck = two.deck();
  EXPECT_EQ(count(deck.text, "\nxu1 u1__a vgnd vgnd vpwr vpwr u1__y sky130_fd_sc_hd__inv_1\n"), 1u);
  EXPECT_EQ(count(deck.text, "\nxu2 u2__a u2__b vgnd vgnd vpwr vpwr u2__y sky130_fd_sc_hd__nand2_1\n"), 1u);
  EXPECT_EQ(count(deck.text, "\nvu2_a u2_a 0 1.28\n"), 1u);
  EXPECT_EQ(count(deck.text, "\nvp0 p0 0 pwl(0 0 1 0)\n"), 1u);
  EXPECT_EQ(count(deck.text, "\ncl_out p2 0 5e-15\n"), 1u);
  EXPECT_EQ(count(deck.text, ".include \"/cells/inv_1.spice\""), 1u);
  EXPECT_EQ(count(deck.text, ".lib \"/kit/models.lib\" ss"), 1u);
  EXPECT_TRUE(deck.enables.empty());

  std::vector<std::string> nodes;
  for (const RoutedProbe &probe : deck.probes)
    nodes.push_back(probe.node);
  EXPECT_EQ(nodes, (std::vector<std::string>{"p0", "u1__a", "u1__y", "u2__b", "u2__y", "p2"}));
}

TEST(RoutedDeck, GivesAnUnconnectedOutputANodeOfItsOwn) {
  TwoStage two;
  two.views[1].ports.push_back({"COUT", "output", "signal"});
  RoutedDeck deck = two.deck();
  EXPECT_EQ(count(deck.text, "u2__y u2__cout sky130_fd_sc_hd__nand2_1\n"), 1u);
}

TEST(RoutedDeck, StepsTheDataInputOfAnEnableStage) {
  for (int level : {0, 1}) {
    EnableStage path(level);
    RoutedDeck deck = path.deck();
    ASSERT_EQ(deck.enables.size(), 1u);
    EXPECT_EQ(deck.enables.front().source, "vu2_a");
    EXPECT_EQ(deck.enables.front().pin, "A");
    EXPECT_EQ(deck.enables.front().level, level);
    std::string opposite = level ? "0" : "1.28";
    EXPECT_EQ(count(deck.text, "\nvu2_a u2_a 0 pwl(0 " + opposite + " 1 " + opposite + ")\n"), 1u) << deck.text;
    // the pre-pulse sources in series below vp0
    EXPECT_EQ(deck.pulses, (std::vector<std::string>{"vp0_enable", "vp0_disable"}));
    for (std::string line : {"vp0 p0 p0_enable pwl(0 0 1 0)", "vp0_enable p0_enable p0_disable pwl(0 0 1 0)",
                             "vp0_disable p0_disable 0 pwl(0 0 1 0)"})
      EXPECT_EQ(count(deck.text, "\n" + line + "\n"), 1u) << line;
  }

  TwoStage two;
  EXPECT_TRUE(two.deck().pulses.empty());
}

// OpenRCX's own SPEF of three_stage, with its nets and instances given the names of a path design
TEST(RoutedDeck, PlacesEachCouplingOfAnExtractedSpefOnce) {
  std::string fixtures = root + "/tests/fixtures/nets/";
  Netlist original = readNetlist(fixtures + "three_stage.v");
  std::map<std::string, RcNetwork> read = readSpef(fixtures + "three_stage.spef", original);
  std::map<std::string, std::string> renamed = {{"a", "p0"}, {"n1", "p1"}, {"n2", "p2"}, {"y", "p3"},
                                                {"s", "u2_b"}, {"u0", "u1"}, {"u1", "u2"}, {"u2", "u3"}};
  auto rename = [&](const std::string &name) {
    size_t at = name.find(':');
    std::string head = name.substr(0, at);
    return renamed.at(head) + (at == std::string::npos ? "" : name.substr(at));
  };
  std::map<std::string, RcNetwork> networks;
  for (auto [net, network] : read) {
    network.net = rename(net);
    for (std::string &node : network.nodes)
      node = rename(node);
    for (RcPin &pin : network.pins)
      (pin.instance.empty() ? pin.pin : pin.instance) = rename(pin.instance.empty() ? pin.pin : pin.instance);
    for (RcCapacitor &capacitor : network.capacitors)
      if (!capacitor.other.empty())
        capacitor.other = rename(capacitor.other);
    networks[network.net] = network;
  }

  Netlist netlist;
  netlist.path = "three_stage.v";
  for (NetlistInstance instance : original.instances) {
    instance.name = renamed.at(instance.name);
    for (auto &[pin, net] : instance.pins)
      net = renamed.at(net);
    netlist.instances.push_back(instance);
  }
  PathCase path;
  path.name = "three_stage";
  path.stages = {stage("inv_1", "A", "Y", {}), stage("nand2_1", "A", "Y", {{"B", 1}}), stage("inv_1", "A", "Y", {})};
  path.load = 5 * fF;
  std::vector<CellView> views = {view("inv_1", {"A"}, "Y"), view("nand2_1", {"A", "B"}, "Y"),
                                 view("inv_1", {"A"}, "Y")};
  RoutedDeck deck = routedPathDeck(root, path, netlist, networks, kit(), corner(), views);

  // 9 resistors, 14 grounded capacitors and 7 coupling capacitors, each of which both its nets list
  EXPECT_EQ(linesMatching(deck.text, "^r[0-9]+ ").size(), 9u);
  EXPECT_EQ(linesMatching(deck.text, "^c[0-9]+ [a-z0-9_]+ 0 ").size(), 14u);
  std::vector<std::string> coupling = linesMatching(deck.text, "^c[0-9]+ [a-z0-9_]+ [a-z0-9_]*[a-z_][a-z0-9_]* ");
  EXPECT_EQ(coupling.size(), 7u) << deck.text;
  EXPECT_EQ(linesMatching(deck.text, "^c[0-9]+ p1__8 p2__10 3.96054e-15$").size(), 1u) << deck.text;
  EXPECT_EQ(linesMatching(deck.text, "^c[0-9]+ p1__8 p3 1.4472e-16$").size(), 1u) << deck.text;
  EXPECT_EQ(count(deck.text, "\nxu2 u2__a u2__b vgnd vgnd vpwr vpwr u2__y sky130_fd_sc_hd__nand2_1\n"), 1u);
  EXPECT_EQ(count(deck.text, "\nvu2_b u2_b 0 1.28\n"), 1u);
  EXPECT_EQ(count(deck.text, "\ncl_out p3 0 5e-15\n"), 1u);
}

// Refusals

TEST(RoutedDeck, RefusesAStagePinWithoutANetwork) {
  TwoStage two;
  two.networks.erase("p1");
  std::string reason = errorOf([&] { two.deck(); });
  EXPECT_NE(reason.find("path two, stage 1 (inv_1 A -> Y)"), std::string::npos) << reason;
  EXPECT_NE(reason.find("u1:Y is on net p1, which has no network"), std::string::npos) << reason;
}

TEST(RoutedDeck, RefusesANetworkWithoutThePinTheNetlistPutsOnIt) {
  TwoStage two;
  two.networks["p1"].pins.pop_back();
  std::string reason = errorOf([&] { two.deck(); });
  EXPECT_NE(reason.find("path two, stage 2 (nand2_1 B -> Y)"), std::string::npos) << reason;
  EXPECT_NE(reason.find("network p1 has no pin u2:B"), std::string::npos) << reason;
}

TEST(RoutedDeck, RefusesAPortWithoutItsNode) {
  TwoStage two;
  two.networks["u2_a"].pins.erase(two.networks["u2_a"].pins.begin());
  std::string reason = errorOf([&] { two.deck(); });
  EXPECT_NE(reason.find("network u2_a has no port u2_a"), std::string::npos) << reason;
}

TEST(RoutedDeck, RefusesANetlistThatDoesNotMatchThePath) {
  TwoStage missing;
  missing.netlist.instances.pop_back();
  EXPECT_NE(errorOf([&] { missing.deck(); }).find("stage 2 (nand2_1 B -> Y): two.v has no instance u2"),
            std::string::npos);

  TwoStage other;
  other.netlist.instances[0].cell = "sky130_fd_sc_hd__inv_2";
  EXPECT_NE(errorOf([&] { other.deck(); }).find("u1 is sky130_fd_sc_hd__inv_2 in two.v"), std::string::npos);

  TwoStage moved;
  moved.netlist.instances[1].pins["B"] = "p0";
  EXPECT_NE(errorOf([&] { moved.deck(); }).find("puts u2:B on net p0 instead of p1"), std::string::npos);

  TwoStage open;
  open.netlist.instances[1].pins.erase("A");
  EXPECT_NE(errorOf([&] { open.deck(); }).find("puts u2:A on no net instead of u2_a"), std::string::npos);
}

TEST(RoutedDeck, RefusesACouplingToNoNetworkOrWithTwoValues) {
  TwoStage lost;
  lost.networks["p2"].capacitors.push_back({1, 0.1 * fF, "p9:1"});
  std::string reason = errorOf([&] { lost.deck(); });
  EXPECT_NE(reason.find("net p2: coupling capacitor from p2:1 to p9:1, which is a node of no network"),
            std::string::npos)
      << reason;

  TwoStage differ;
  differ.networks["p2"].capacitors.back().farads = 0.31 * fF;
  reason = errorOf([&] { differ.deck(); });
  EXPECT_NE(reason.find("coupling capacitor between p1:1 and p2:1 is 3e-16 F in net p1 and 3.1e-16 F in net p2"),
            std::string::npos)
      << reason;
}

TEST(RoutedDeck, RefusesAnEnableStageItCannotStep) {
  EnableStage two(1);
  two.path.stages[1].side["B"] = 0;
  std::string reason = errorOf([&] { two.deck(); });
  EXPECT_NE(reason.find("exactly one data input, and it holds 2 side inputs"), std::string::npos) << reason;

  EnableStage second(1);
  second.path.stages[0].enable = true;
  reason = errorOf([&] { second.deck(); });
  EXPECT_NE(reason.find("stage 2 (ebufn_2 TE_B -> Z): a second three-state enable stage"), std::string::npos)
      << reason;
}

TEST(RoutedDeck, RefusesAWrongViewCount) {
  TwoStage two;
  two.views.pop_back();
  EXPECT_NE(errorOf([&] { two.deck(); }).find("path two: 1 cell views for 2 stages"), std::string::npos);
}

// Stimulus

TEST(RoutedStimulus, RunsAPlainPathOneWindowPastItsEdge) {
  TwoStage two;
  InputEdge ramp;
  RoutedStimulus stimulus = routedStimulus(ramp, corner(), two.path, true, 50 * ps, 2 * ns);
  double length = edgeLength(ramp, corner(), true, 50 * ps);
  EXPECT_NEAR(stimulus.stop, edgeStart(length) + length + 2 * ns, 1e-18);
  EXPECT_EQ(stimulus.segments, 1);
  EXPECT_TRUE(stimulus.data.empty());
}

TEST(RoutedStimulus, StepsAnEnableStageThroughFourSteps) {
  for (int level : {0, 1}) {
    EnableStage path(level);
    InputEdge ramp;
    double window = 2 * ns;
    RoutedStimulus stimulus = routedStimulus(ramp, corner(), path.path, true, 50 * ps, window);
    double length = edgeLength(ramp, corner(), true, 50 * ps);
    double start = edgeStart(length), step = length + window;
    EXPECT_EQ(stimulus.segments, 4);
    EXPECT_NEAR(stimulus.stop, start + 4 * step, 1e-18);
    double low = level ? 0 : vdd, high = level ? vdd : 0;
    ASSERT_EQ(stimulus.pulses.size(), 2u);
    auto input = [&](double time) {
      return pwlAt(stimulus.input, time) + pwlAt(stimulus.pulses[0], time) + pwlAt(stimulus.pulses[1], time);
    };

    // (1) enabled with the data opposite
    EXPECT_DOUBLE_EQ(input(start / 2), 0);
    EXPECT_DOUBLE_EQ(input(start + step / 2), vdd);
    EXPECT_DOUBLE_EQ(pwlAt(stimulus.data, start + step / 2), low);
    // (2) disabled
    EXPECT_DOUBLE_EQ(input(start + 1.5 * step), 0);
    EXPECT_DOUBLE_EQ(pwlAt(stimulus.data, start + 1.5 * step), low);
    // (3) the data set
    EXPECT_DOUBLE_EQ(input(start + 2.5 * step), 0);
    EXPECT_DOUBLE_EQ(pwlAt(stimulus.data, start + 2 * step - 1 * ps), low);
    EXPECT_DOUBLE_EQ(pwlAt(stimulus.data, start + 2 * step + length), high);
    // (4) the timed edge
    EXPECT_DOUBLE_EQ(input(start + 3 * step - 1 * ps), 0);
    EXPECT_DOUBLE_EQ(input(start + 3 * step + length), vdd);
    EXPECT_DOUBLE_EQ(pwlAt(stimulus.data, stimulus.stop), high);
    EXPECT_DOUBLE_EQ(input(stimulus.stop), vdd);
    // the pre-pulse sources start at 0 V and end at 0 V together
    EXPECT_DOUBLE_EQ(stimulus.pulses[0].front().second, 0);
    EXPECT_DOUBLE_EQ(stimulus.pulses[1].front().second, 0);
    EXPECT_DOUBLE_EQ(stimulus.pulses[0].back().second, vdd);
    EXPECT_DOUBLE_EQ(stimulus.pulses[1].back().second, -vdd);

    // a doubled window doubles every step's window
    RoutedStimulus doubled = routedStimulus(ramp, corner(), path.path, true, 50 * ps, 2 * window);
    EXPECT_NEAR(doubled.stop - stimulus.stop, 4 * window, 1e-18);
  }
}

// Measurement

TEST(RoutedMeasure, TakesEveryPinAndPortOnItsOwnEdge) {
  TwoStage two;
  std::vector<double> time = timeAxis(3 * ns, 1 * ps);
  std::vector<std::vector<double>> volts = {
      waveform(time, {up(1.00)}, 0),  waveform(time, {up(1.02)}, 0), waveform(time, {down(1.30)}, vdd),
      waveform(time, {down(1.35)}, vdd), waveform(time, {up(1.70)}, 0), waveform(time, {up(1.72)}, 0)};
  RoutedTransient transient = measureRoutedPath(time, volts, two.path, corner(), true, 50 * ps);
  ASSERT_EQ(transient.crossings.size(), 6u);
  std::vector<double> centres = {1.00, 1.02, 1.30, 1.35, 1.70, 1.72};
  std::vector<bool> rises = {true, true, false, false, true, true};
  for (size_t n = 0; n < 6; ++n) {
    EXPECT_NEAR(transient.crossings[n].at, centres[n] * ns, 1e-16) << n;
    EXPECT_NEAR(transient.crossings[n].slew, 60 * ps, 1e-16) << n;
    EXPECT_EQ(transient.crossings[n].rises, rises[n]) << n;
  }
  EXPECT_EQ(transient.crossings[0].probe.name(), "p0");
  EXPECT_EQ(transient.crossings[3].probe.name(), "u2:B");
  EXPECT_FALSE(transient.crossings[3].probe.output);
  EXPECT_TRUE(transient.crossings[5].probe.port);
  ASSERT_EQ(transient.delays.size(), 2u);
  EXPECT_NEAR(transient.delays[0], 0.28 * ns, 1e-16);
  EXPECT_NEAR(transient.delays[1], 0.35 * ns, 1e-16);
}

TEST(RoutedMeasure, TakesTheTimedEdgeAfterThePrePulse) {
  EnableStage path(1);
  std::vector<double> time = timeAxis(9 * ns, 1 * ps);
  RoutedTransient transient = measureRoutedPath(time, enableWaves(time, 1, 0), path.path, corner(), true, 50 * ps);
  EXPECT_NEAR(transient.crossings[0].at, 7 * ns, 1e-16);
  EXPECT_NEAR(transient.crossings[3].at, 7.25 * ns, 1e-16);
  EXPECT_NEAR(transient.delays[1], 0.25 * ns, 1e-16);
  EXPECT_NEAR(transient.startLevel, 0, 1e-12);
}

TEST(RoutedMeasure, RefusesANodeThatDoesNotSettleOrMissesAThreshold) {
  TwoStage two;
  std::vector<double> time = timeAxis(3 * ns, 1 * ps);
  std::vector<std::vector<double>> volts = {
      waveform(time, {up(1.00)}, 0), waveform(time, {up(1.02)}, 0), waveform(time, {down(1.30)}, vdd),
      waveform(time, {down(1.35)}, vdd), waveform(time, {{2.99 * ns, 100 * ps, 0, vdd}}, 0),
      waveform(time, {up(1.72)}, 0)};
  std::string reason = errorOf([&] { measureRoutedPath(time, volts, two.path, corner(), true, 50 * ps); });
  EXPECT_NE(reason.find("net u2:Y ends at"), std::string::npos) << reason;

  volts[4] = waveform(time, {up(1.70)}, 0);
  volts[1] = std::vector<double>(time.size(), vdd);
  reason = errorOf([&] { measureRoutedPath(time, volts, two.path, corner(), true, 50 * ps); });
  EXPECT_NE(reason.find("net u1:A misses a threshold"), std::string::npos) << reason;

  volts.pop_back();
  reason = errorOf([&] { measureRoutedPath(time, volts, two.path, corner(), true, 50 * ps); });
  EXPECT_NE(reason.find("5 nodes for the 6 probes of path two"), std::string::npos) << reason;
}

// Start level of an enable stage, just inside and just past 10 % of the supply on each output edge

TEST(RoutedStartLevel, RisingOutputMustStartBelowTenPercent) {
  EnableStage path(1);
  std::vector<double> time = timeAxis(9 * ns, 1 * ps);
  RoutedTransient inside;
  EXPECT_EQ(errorOf([&] {
              inside = measureRoutedPath(time, enableWaves(time, 1, 0.099 * vdd), path.path, corner(), true, 50 * ps);
            }),
            "");
  EXPECT_NEAR(inside.startLevel, 0.099 * vdd, 1e-12);
  std::string reason = errorOf(
      [&] { measureRoutedPath(time, enableWaves(time, 1, 0.101 * vdd), path.path, corner(), true, 50 * ps); });
  EXPECT_EQ(reason, "path enable, stage 2 (ebufn_2 TE_B -> Z), ss_n40C_1v28, path edge rise, slew 50 ps: Z is at "
                    "0.1293 V when TE_B crosses its threshold, above 10 % of 1.28 V");

  // from leakage, where Z never crosses its lower slew threshold, the start level is still the reason
  reason = errorOf(
      [&] { measureRoutedPath(time, enableWaves(time, 1, 0.75 * vdd), path.path, corner(), true, 50 * ps); });
  EXPECT_NE(reason.find("Z is at 0.96 V when TE_B crosses its threshold"), std::string::npos) << reason;
}

TEST(RoutedStartLevel, FallingOutputMustStartAboveNinetyPercent) {
  EnableStage path(0);
  std::vector<double> time = timeAxis(9 * ns, 1 * ps);
  EXPECT_EQ(errorOf([&] {
              measureRoutedPath(time, enableWaves(time, 0, 0.901 * vdd), path.path, corner(), true, 50 * ps);
            }),
            "");
  std::string reason = errorOf(
      [&] { measureRoutedPath(time, enableWaves(time, 0, 0.899 * vdd), path.path, corner(), true, 50 * ps); });
  EXPECT_EQ(reason, "path enable, stage 2 (ebufn_2 TE_B -> Z), ss_n40C_1v28, path edge rise, slew 50 ps: Z is at "
                    "1.151 V when TE_B crosses its threshold, below 90 % of 1.28 V");
}

// Window doubling

TEST(RoutedWindow, DoublesWhileANodeEndsShortUpToTheLimit) {
  auto shortUntil = [](double enough, std::vector<double> &windows) {
    return [enough, &windows](double window) {
      windows.push_back(window);
      if (window < enough)
        throw Error("net p2 ends at 80 % of its swing");
      return RoutedTransient{};
    };
  };
  std::vector<double> windows;
  EXPECT_EQ(errorOf([&] { withDoubling(2, 1, shortUntil(4, windows)); }), "");
  EXPECT_EQ(windows, (std::vector<double>{1, 2, 4}));

  windows.clear();
  EXPECT_EQ(errorOf([&] { withDoubling(1, 1, shortUntil(4, windows)); }), "net p2 ends at 80 % of its swing");
  EXPECT_EQ(windows, (std::vector<double>{1, 2}));

  windows.clear();
  EXPECT_NE(errorOf([&] {
              withDoubling(5, 1, [&](double window) -> RoutedTransient {
                windows.push_back(window);
                throw Error("net p2 misses a threshold");
              });
            }),
            "");
  EXPECT_EQ(windows, (std::vector<double>{1}));
}

// The crossings file

TEST(RoutedCsv, ReadsBackWhatItWrites) {
  RoutedProbe pin{1, false, true, "Z", ""};
  RoutedProbe port{2, true, true, "p2", ""};
  std::vector<RoutedRow> rows = {{"enable", "ss_n40C_1v28", true, 50 * ps, {pin, false, 1.25e-9, 3.5e-11}},
                                 {"enable", "ss_n40C_1v28", true, 50 * ps, {port, false, 1.3e-9, 4e-11}}};
  std::string text = routedCsv(rows);
  EXPECT_EQ(split(text, '\n')[1], "enable,ss_n40C_1v28,rise,5e-11,2,Z,output,fall,1.25e-09,3.5e-11");
  EXPECT_EQ(split(text, '\n')[2], "enable,ss_n40C_1v28,rise,5e-11,port,p2,output,fall,1.3e-09,4e-11");
  std::vector<RoutedRow> back = readRoutedCsv(text, "enable.csv");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_EQ(back[0].crossing.probe.stage, 1u);
  EXPECT_EQ(back[0].crossing.probe.pin, "Z");
  EXPECT_FALSE(back[0].crossing.rises);
  EXPECT_DOUBLE_EQ(back[0].crossing.at, 1.25e-9);
  EXPECT_TRUE(back[1].crossing.probe.port);
}

TEST(RoutedCsv, RefusesAGarbledRow) {
  std::string header = split(routedCsv({}), '\n').front() + "\n";
  EXPECT_NE(errorOf([&] { readRoutedCsv(header + "enable,ss,rise,5e-11,2,Z,output,up,1e-9,4e-11\n", "a.csv"); })
                .find("a.csv: line 2: up is not rise or fall"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { readRoutedCsv(header + "enable,ss,rise,5e-11,2,Z\n", "a.csv"); })
                .find("a.csv: line 2: 6 fields, not 10"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { readRoutedCsv(header + "enable,ss,rise,5e-11,0,Z,output,rise,1e-9,4e-11\n", "a.csv"); })
                .find("stage 0 is not a stage number"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { readRoutedCsv("path,corner\n", "a.csv"); }).find("a.csv: line 1 is not the header"),
            std::string::npos);
}

// ngspice keeps 1023 characters of a command

TEST(SessionCommand, RefusesALineThatNgspiceWouldCut) {
  pid_t child = fork();
  ASSERT_GE(child, 0);
  if (child == 0) {
    int status = 1;
    try {
      Session session({});
      session.command("echo " + std::string(1018, 'x'));
      bool whole = false;
      for (const std::string &line : session.log())
        whole = whole || line.find(std::string(1018, 'x')) != std::string::npos;
      std::string reason = errorOf([&] { session.command("echo " + std::string(1019, 'x')); });
      status = !whole ? 2 : reason.find("command of 1024 characters") == std::string::npos ? 3 : 0;
    } catch (const std::exception &) {
      status = 4;
    }
    _exit(status);
  }
  int status = 0;
  ASSERT_EQ(waitpid(child, &status, 0), child);
  ASSERT_TRUE(WIFEXITED(status));
  // 2: the longest line was cut, 3: the longer one was not refused, 4: the session failed
  EXPECT_EQ(WEXITSTATUS(status), 0);
}
