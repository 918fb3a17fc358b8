#include "common/error.h"
#include "common/text.h"
#include "net/netlist.h"
#include "net/network.h"
#include "support.h"

#include <cmath>
#include <gtest/gtest.h>
#include <map>
#include <sstream>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string source = std::string(UNCEFF_SOURCE_DIR);
const std::string cases = source + "/tests/cases/nets/";
const std::string fixtures = source + "/tests/fixtures/nets/";

struct Refusal {
  std::string file;
  int line;
  std::string reason;
};

void expectRefusal(const Refusal &refusal, const std::function<void(const std::string &)> &read) {
  std::string path = cases + refusal.file;
  std::string error = errorOf([&] { read(path); });
  std::string at = path + ":" + std::to_string(refusal.line) + ": ";
  EXPECT_EQ(error.compare(0, at.size(), at), 0) << refusal.file << ": " << error;
  EXPECT_NE(error.find(refusal.reason), std::string::npos) << refusal.file << ": " << error;
}

// Half a unit in the last written digit of a decimal number ("0.00418548" is good to 5e-9).
double halfUnit(const std::string &word) {
  size_t exponentAt = word.find_first_of("eE");
  std::string mantissa = word.substr(0, exponentAt);
  int exponent = exponentAt == std::string::npos ? 0 : std::stoi(word.substr(exponentAt + 1));
  size_t point = mantissa.find('.');
  int decimals = point == std::string::npos ? 0 : static_cast<int>(mantissa.size() - point - 1);
  return 0.5 * std::pow(10.0, exponent - decimals);
}

// Our own reading of a SPEF's numbers, in its own units: per net the *D_NET total, the sums of the *CAP and *RES
// values, and how far the sum of the written capacitances can stand from the total by rounding alone.
struct Sums {
  double total = 0, capacitance = 0, resistance = 0, rounding = 0;
};

std::map<std::string, Sums> sumsOf(const std::string &path) {
  std::map<std::string, std::string> names;
  std::map<std::string, Sums> sums;
  std::istringstream stream(readFile(path));
  std::string line, section, net;
  while (std::getline(stream, line)) {
    std::vector<std::string> words = splitWords(line);
    if (words.empty())
      continue;
    if (words[0] == "*NAME_MAP" || words[0] == "*CAP" || words[0] == "*RES" || words[0] == "*CONN" ||
        words[0] == "*PORTS") {
      section = words[0];
    } else if (words[0] == "*D_NET") {
      net = names.at(words[1]);
      sums[net].total = std::stod(words[2]);
      sums[net].rounding = halfUnit(words[2]);
      section.clear();
    } else if (section == "*NAME_MAP") {
      names[words[0]] = words[1];
    } else if (section == "*CAP" && words[0] != "*END") {
      sums[net].capacitance += std::stod(words.back());
      sums[net].rounding += halfUnit(words.back());
    } else if (section == "*RES" && words[0] != "*END") {
      sums[net].resistance += std::stod(words.back());
    }
  }
  return sums;
}

const RcCapacitor *couplingTo(const RcNetwork &network, const std::string &other) {
  for (const RcCapacitor &capacitor : network.capacitors)
    if (capacitor.other == other)
      return &capacitor;
  return nullptr;
}

} // namespace

// netlist

TEST(Netlist, ReadsTheProbeNetlist) {
  Netlist netlist = readNetlist(fixtures + "t.v");
  EXPECT_EQ(netlist.module, "t");
  ASSERT_EQ(netlist.ports.size(), 2u);
  EXPECT_EQ(netlist.ports[0].name, "p0");
  EXPECT_EQ(netlist.ports[0].direction, "input");
  EXPECT_EQ(netlist.ports[1].direction, "output");
  EXPECT_EQ(netlist.wires, std::vector<std::string>{"p1"});
  EXPECT_EQ(netlist.nets(), (std::vector<std::string>{"p0", "p2", "p1"}));
  ASSERT_EQ(netlist.instances.size(), 2u);
  const NetlistInstance *u1 = netlist.instance("u1");
  ASSERT_NE(u1, nullptr);
  EXPECT_EQ(u1->cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(u1->pins, (std::map<std::string, std::string>{{"A", "p1"}, {"Y", "p2"}}));
  EXPECT_EQ(netlist.instance("u9"), nullptr);
  EXPECT_EQ(netlist.port("p1"), nullptr);
}

TEST(Netlist, ReadsHeaderDeclarationsCommentsAndOpenPins) {
  Netlist netlist = readNetlist(cases + "forms.v");
  ASSERT_EQ(netlist.ports.size(), 2u);
  EXPECT_EQ(netlist.port("p2")->direction, "output");
  EXPECT_EQ(netlist.wires, (std::vector<std::string>{"p1", "p3"}));
  ASSERT_EQ(netlist.instances.size(), 3u);
  EXPECT_EQ(netlist.instance("u1")->pins.at("Y"), "p2");
  const NetlistInstance *adder = netlist.instance("u2");
  EXPECT_EQ(adder->pins.count("COUT"), 0u);
  EXPECT_EQ(adder->pins.at("SUM"), "p3");
}

TEST(Netlist, RefusesConstructsOutsideAFlatCellNetlist) {
  const std::vector<Refusal> refusals = {
      {"bus.v", 5, "bus"},
      {"expression.v", 7, "expression"},
      {"assign.v", 7, "'assign' is not read"},
      {"positional.v", 7, "positional connection"},
      {"second_module.v", 10, "a second module"},
      {"unterminated.v", 5, "not closed by ';'"},
      {"cut.v", 7, "ends inside the statement"},
      {"no_endmodule.v", 2, "not closed by endmodule"},
      {"undeclared_net.v", 7, "net p9 of instance u1 is neither a port nor a wire"},
      {"no_direction.v", 2, "port p2 of module t has no input, output or inout declaration"},
      {"twice.v", 7, "instance u0 is declared twice"},
      {"pin_twice.v", 7, "pin A of instance u1 is connected twice"},
  };
  for (const Refusal &refusal : refusals)
    expectRefusal(refusal, [](const std::string &path) { readNetlist(path); });
}

TEST(Netlist, RefusesAMissingOrEmptyFile) {
  EXPECT_NE(errorOf([] { readNetlist(cases + "absent.v"); }).find("cannot open"), std::string::npos);
  EXPECT_NE(errorOf([] { parseNetlist("// nothing\n", "empty.v"); }).find("empty.v:1: the file holds no module"),
            std::string::npos);
}

// SPEF

TEST(Spef, ReadsTheProbeNets) {
  Netlist netlist = readNetlist(fixtures + "t.v");
  std::map<std::string, RcNetwork> nets = readSpef(fixtures + "t.spef", netlist);
  ASSERT_EQ(nets.size(), 3u);

  const RcNetwork &wire = nets.at("p1");
  EXPECT_EQ(wire.net, "p1");
  EXPECT_NEAR(wire.total, 8.7433e-15, 1e-24);
  ASSERT_EQ(wire.pins.size(), 2u);
  EXPECT_EQ(wire.pins[0].name(), "u1:A");
  EXPECT_EQ(wire.pins[0].direction, "I");
  EXPECT_EQ(wire.pins[wire.driver].name(), "u0:Y");
  EXPECT_EQ(wire.nodes[wire.pins[wire.driver].node], "u0:Y");
  EXPECT_EQ(wire.nodes.size(), 5u);
  EXPECT_EQ(wire.capacitors.size(), 5u);
  ASSERT_EQ(wire.resistors.size(), 4u);
  EXPECT_EQ(wire.nodes[wire.resistors[2].from], "p1:6");
  EXPECT_EQ(wire.nodes[wire.resistors[2].to], "p1:10");
  EXPECT_DOUBLE_EQ(wire.resistors[2].ohms, 44.953);
  EXPECT_EQ(wire.nodes[wire.capacitors[0].node], "u1:A");
  EXPECT_EQ(wire.capacitors[0].farads, 0);
  EXPECT_NEAR(wire.capacitors[3].farads, 4.37165e-15, 1e-25);
  EXPECT_EQ(wire.nodes[wire.capacitors[3].node], "p1:6");
  EXPECT_TRUE(wire.capacitors[3].other.empty());

  const RcNetwork &input = nets.at("p0");
  EXPECT_EQ(input.pins[input.driver].name(), "p0");
  EXPECT_TRUE(input.pins[input.driver].instance.empty());
  const RcNetwork &output = nets.at("p2");
  EXPECT_EQ(output.pins[output.driver].name(), "u1:Y");
  EXPECT_EQ(output.pins[0].direction, "O");

  EXPECT_NE(errorOf([&] { wire.nodeOf("p1:99"); }).find("net p1 has no node p1:99"), std::string::npos);
}

TEST(Spef, TotalsAgreeWithAnIndependentReading) {
  for (const std::string &design : {"t", "pair"}) {
    Netlist netlist = readNetlist(fixtures + design + ".v");
    std::map<std::string, RcNetwork> nets = readSpef(fixtures + design + ".spef", netlist);
    std::map<std::string, Sums> sums = sumsOf(fixtures + design + ".spef");
    ASSERT_EQ(nets.size(), sums.size()) << design;
    for (const auto &[name, expected] : sums) {
      const RcNetwork &network = nets.at(name);
      double picofarads = network.capacitance() * 1e12;
      EXPECT_NEAR(picofarads, expected.capacitance, 1e-9 * expected.capacitance) << design << " " << name;
      EXPECT_NEAR(network.resistance(), expected.resistance, 1e-9 * expected.resistance) << design << " " << name;
      EXPECT_NEAR(network.total * 1e12, expected.total, 1e-9 * expected.total) << design << " " << name;

      // OpenRCX writes six significant digits, so the total and the sum of its entries can differ by rounding
      EXPECT_NEAR(picofarads, expected.total, expected.rounding) << design << " " << name;
    }
  }
}

TEST(Spef, TotalsAgreeWithSpefSums) {
  for (const std::string &design : {"t", "pair"}) {
    Netlist netlist = readNetlist(fixtures + design + ".v");
    std::map<std::string, RcNetwork> nets = readSpef(fixtures + design + ".spef", netlist);
    ToolRun result = run("python3 " + shellQuoted(source + "/tools/spef_sums.py") + " " +
                         shellQuoted(fixtures + design + ".spef"));
    ASSERT_EQ(result.status, 0) << result.output;
    std::vector<std::string> lines = split(trim(result.output), '\n');
    ASSERT_EQ(lines.size(), nets.size() + 1) << result.output;
    EXPECT_EQ(lines[0], "net,total_ff,cap_ff,res_ohm");
    for (size_t k = 1; k < lines.size(); ++k) {
      std::vector<std::string> fields = split(lines[k], ',');
      ASSERT_EQ(fields.size(), 4u) << lines[k];
      const RcNetwork &network = nets.at(fields[0]);
      double total = std::stod(fields[1]), capacitance = std::stod(fields[2]), resistance = std::stod(fields[3]);
      EXPECT_NEAR(network.total * 1e15, total, 1e-9 * total) << lines[k];
      EXPECT_NEAR(network.capacitance() * 1e15, capacitance, 1e-9 * capacitance) << lines[k];
      EXPECT_NEAR(network.resistance(), resistance, 1e-9 * resistance) << lines[k];
    }
  }
}

TEST(Spef, KeepsCouplingInBothNets) {
  Netlist netlist = readNetlist(fixtures + "pair.v");
  std::map<std::string, RcNetwork> nets = readSpef(fixtures + "pair.spef", netlist);

  // the same capacitor with this net's node written first (a0) and second (b0)
  const RcCapacitor *fromA = couplingTo(nets.at("a0"), "ub0:A");
  const RcCapacitor *fromB = couplingTo(nets.at("b0"), "ua0:A");
  ASSERT_NE(fromA, nullptr);
  ASSERT_NE(fromB, nullptr);
  EXPECT_EQ(nets.at("a0").nodes[fromA->node], "ua0:A");
  EXPECT_EQ(nets.at("b0").nodes[fromB->node], "ub0:A");
  EXPECT_DOUBLE_EQ(fromA->farads, 2.36078e-15);
  EXPECT_DOUBLE_EQ(fromB->farads, fromA->farads);

  // internal nodes of both nets
  const RcCapacitor *wires = couplingTo(nets.at("a1"), "b1:8");
  ASSERT_NE(wires, nullptr);
  EXPECT_EQ(nets.at("a1").nodes[wires->node], "a1:8");
  const RcCapacitor *back = couplingTo(nets.at("b1"), "a1:8");
  ASSERT_NE(back, nullptr);
  EXPECT_EQ(nets.at("b1").nodes[back->node], "b1:8");

  // the port of another net
  const RcCapacitor *port = couplingTo(nets.at("a1"), "c2");
  ASSERT_NE(port, nullptr);
  EXPECT_EQ(nets.at("a1").nodes[port->node], "a1:17");

  // a fanout of two
  const RcNetwork &fanout = nets.at("a1");
  EXPECT_EQ(fanout.pins.size(), 3u);
  EXPECT_EQ(fanout.pins[fanout.driver].name(), "ua0:Y");
  EXPECT_EQ(fanout.driver, 2u);
}

TEST(Spef, HonoursFemtofaradsAndKiloohms) {
  Netlist netlist = readNetlist(fixtures + "t.v");
  std::map<std::string, RcNetwork> picofarads = readSpef(fixtures + "t.spef", netlist);
  std::map<std::string, RcNetwork> femtofarads = readSpef(cases + "ff_kohm.spef", netlist);
  ASSERT_EQ(femtofarads.size(), picofarads.size());
  for (const auto &[name, network] : picofarads) {
    const RcNetwork &scaled = femtofarads.at(name);
    EXPECT_NEAR(scaled.total, network.total, 1e-12 * network.total) << name;
    EXPECT_NEAR(scaled.capacitance(), network.capacitance(), 1e-12 * network.capacitance()) << name;
    EXPECT_NEAR(scaled.resistance(), network.resistance(), 1e-12 * network.resistance()) << name;
  }
  EXPECT_NEAR(femtofarads.at("p1").resistors[1].ohms, 77.8133, 1e-9);
}

TEST(Spef, FindsTheDriverFirstOrLast) {
  Netlist netlist = readNetlist(fixtures + "t.v");
  RcNetwork last = readSpef(fixtures + "t.spef", netlist).at("p1");
  RcNetwork first = readSpef(cases + "driver_first.spef", netlist).at("p1");
  EXPECT_EQ(last.driver, 1u);
  EXPECT_EQ(first.driver, 0u);
  EXPECT_EQ(last.pins[last.driver].name(), "u0:Y");
  EXPECT_EQ(first.pins[first.driver].name(), "u0:Y");
  EXPECT_DOUBLE_EQ(first.capacitance(), last.capacitance());
}

TEST(Spef, RefusesBrokenFiles) {
  const std::vector<Refusal> refusals = {
      {"cut_inside_net.spef", 39, "the file ends at line 45 inside net p1, which has no *END"},
      {"cut_before_next_net.spef", 55, "before net p1 of line 39 has its *END"},
      {"floating_node.spef", 41, "node u1:A of net p1 is joined to its driver u0:Y by no resistor"},
      {"unknown_instance.spef", 42, "instance u9 is not in"},
      {"unknown_pin.spef", 41, "pin u1:B is not in"},
      {"pin_on_other_net.spef", 43, "pin u1:Y is on net p2 in"},
      {"unparsed_value.spef", 47, "'0.0043x7165' is not a number"},
      {"unparsed_keyword.spef", 49, "cannot parse '*INDUC' in net p1"},
      {"unit_nf.spef", 13, "*C_UNIT unit NF"},
      {"undefined_name.spef", 34, "name map entry *7 is used but not defined"},
      {"unknown_net.spef", 68, "net p9 is not in"},
      {"no_driver.spef", 39, "net p1 has no driver"},
      {"two_drivers.spef", 28, "net p0 has 2 drivers: p0 and u0:A"},
      {"negative_capacitor.spef", 48, "capacitor value -0.00277199 is negative"},
      {"zero_resistor.spef", 51, "resistor value 0 is not positive"},
      {"infinite_resistor.spef", 51, "'inf' is not a number"},
      {"missing_net.spef", 55, "the file ends without a *D_NET for net p2"},
      {"pin_not_in_conn.spef", 43, "pin u1:A is on net p1 in"},
      {"netlist_pin_missing.spef", 39, "pin u1:A of net p1 in"},
      {"foreign_resistor.spef", 37, "node p1:4 belongs to another net than p0"},
      {"wrong_cell.spef", 31, "instance u0 is sky130_fd_sc_hd__buf_1 here"},
      {"no_units.spef", 27, "*D_NET before the *C_UNIT and *R_UNIT lines"},
      {"not_spef.spef", 2, "this is not a SPEF file"},
      {"coupling_self.spef", 49, "joins two nodes of net p1"},
      {"coupling_foreign.spef", 49, "has no node on net p1"},
  };
  Netlist netlist = readNetlist(fixtures + "t.v");
  for (const Refusal &refusal : refusals)
    expectRefusal(refusal, [&](const std::string &path) { readSpef(path, netlist); });
}

TEST(Spef, RefusesAMissingFile) {
  Netlist netlist = readNetlist(fixtures + "t.v");
  EXPECT_NE(errorOf([&] { readSpef(cases + "absent.spef", netlist); }).find("cannot open"), std::string::npos);
}

TEST(Spef, RefusesRepeatedDefinitions) {
  Netlist netlist = readNetlist(fixtures + "t.v");
  std::string text = readFile(fixtures + "t.spef");
  auto refusal = [&](const std::string &from, const std::string &to) {
    std::string changed = text;
    size_t at = changed.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    changed.replace(at, from.size(), to);
    return errorOf([&] { parseSpef(changed, "t.spef", netlist); });
  };

  EXPECT_EQ(refusal("*5 u1\n", "*5 u1\n*5 u0\n"), "t.spef:22: name map entry *5 is defined twice");
  EXPECT_EQ(refusal("*D_NET *3 0.000600604", "*D_NET *2 0.000600604"), "t.spef:55: net p1 has a second *D_NET");
  EXPECT_EQ(refusal("*I *4:A I *D", "*P p0 I\n*I *4:A I *D"), "t.spef:30: p0 is listed twice in the *CONN of net p0");
  EXPECT_EQ(refusal("1 *4:Y *2:4 11.589", "1 *4:Y *4:Y 11.589"), "t.spef:49: resistor joins node u0:Y to itself");
  EXPECT_EQ(refusal("*C_UNIT 1 PF", "*C_UNIT 0 PF"), "t.spef:12: *C_UNIT has a multiplier that is not positive");

  // a capacitance of zero is kept, the smallest negative one is not
  EXPECT_EQ(refusal("1 *5:A 0", "1 *5:A -0"), "");
  EXPECT_EQ(refusal("1 *5:A 0", "1 *5:A -1e-300"), "t.spef:43: capacitor value -1e-300 is negative");
  EXPECT_EQ(refusal("1 *4:Y *2:4 11.589", "1 *4:Y *2:4 1e-300"), "");
}

TEST(Spef, RefusesAnEmptyFile) {
  Netlist netlist = readNetlist(fixtures + "t.v");
  EXPECT_EQ(errorOf([&] { parseSpef("\n", "empty.spef", netlist); }),
            "empty.spef:1: the file holds no *SPEF line; this is not a SPEF file");
}
