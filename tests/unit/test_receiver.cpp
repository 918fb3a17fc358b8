#include "common/text.h"
#include "corner_fixture.h"
#include "path/receiver.h"
#include "path/stage_case.h"
#include "path/simulate.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <iostream>
#include <limits>
#include <sys/wait.h>
#include <unistd.h>

using namespace unceff;
using namespace unceff::test;

namespace {

const std::string root = UNCEFF_SOURCE_DIR;
constexpr double fF = 1e-15;
constexpr double ps = 1e-12;

// Every test deck is R, C, E, B and V sources only, run with the options of the path decks
const std::string options = ".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-12 noinit";
const std::string transient = "tran 0.1p 3n 0 0.1p";
// The ideal ramp of the charge decks runs from 100 ps to 1100 ps
constexpr double rampStart = 100 * ps, rampEnd = 1100 * ps;

std::string volts(double value) { return formatNumber(value, 10); }

std::string receiver(const std::string &node, const std::vector<double> &pieces, const std::vector<double> &splits,
                     bool rises) {
  return switchedReceiver(root, "rx", node, pieces, splits, rises, plainCorner());
}

// A pwl source from the edge's start level to its end level between from and to
std::string ramp(const std::string &name, const std::string &node, bool rises, double from, double to) {
  double start = rises ? 0 : plainCorner().voltage, end = plainCorner().voltage - start;
  return name + " " + node + " 0 pwl(0 " + volts(start) + " " + volts(from) + " " + volts(start) + " " +
         volts(to) + " " + volts(end) + ")\n";
}

// Runs one transient of deck in a forked child, because a process holds one ngspice session, and passes the
// named vectors back through a pipe. A failed load or run fails the test with ngspice's reason.
Session::Vectors simulate(const std::string &deck, const std::vector<std::string> &names) {
  int ends[2];
  if (pipe(ends) != 0)
    throw Error("no pipe for the ngspice child");
  pid_t child = fork();
  if (child < 0)
    throw Error("cannot fork the ngspice child");

  if (child == 0) {
    close(ends[0]);
    std::string message;
    int status = 0;
    try {
      Session session({"set ngbehavior=hsa"});
      session.load(deckLines(deck));
      std::string save = "save time";
      for (const std::string &name : names)
        save += " " + name;
      session.command(save);
      session.command(transient);
      Session::Vectors vectors = session.take(names);
      auto put = [&](const std::vector<double> &values) {
        uint64_t count = values.size();
        message.append(reinterpret_cast<const char *>(&count), sizeof count);
        message.append(reinterpret_cast<const char *>(values.data()), values.size() * sizeof(double));
      };
      put(vectors.time);
      for (const std::string &name : names)
        put(vectors.values.at(name));
    } catch (const std::exception &error) {
      message = error.what();
      status = 1;
    }
    for (size_t written = 0; written < message.size();) {
      ssize_t count = write(ends[1], message.data() + written, message.size() - written);
      if (count <= 0)
        _exit(2);
      written += size_t(count);
    }
    _exit(status);
  }

  close(ends[1]);
  std::string message;
  char buffer[65536];
  for (ssize_t count; (count = read(ends[0], buffer, sizeof buffer)) > 0;)
    message.append(buffer, size_t(count));
  close(ends[0]);
  int status = 0;
  if (waitpid(child, &status, 0) != child || !WIFEXITED(status))
    throw Error("the ngspice child did not exit");
  if (WEXITSTATUS(status) != 0)
    throw Error("the ngspice child failed: " + message);

  size_t at = 0;
  auto get = [&] {
    uint64_t count = 0;
    if (at + sizeof count > message.size())
      throw Error("the ngspice child sent a short reply");
    std::copy_n(message.data() + at, sizeof count, reinterpret_cast<char *>(&count));
    at += sizeof count;
    if (at + count * sizeof(double) > message.size())
      throw Error("the ngspice child sent a short reply");
    std::vector<double> values(count);
    std::copy_n(message.data() + at, count * sizeof(double), reinterpret_cast<char *>(values.data()));
    at += count * sizeof(double);
    return values;
  };
  Session::Vectors vectors;
  vectors.time = get();
  for (const std::string &name : names)
    vectors.values[name] = get();
  return vectors;
}

// The first time a monotonic node passes level, linear between samples
double crossing(const std::vector<double> &time, const std::vector<double> &node, double level) {
  for (size_t i = 1; i < time.size(); ++i)
    if ((node[i - 1] - level) * (node[i] - level) <= 0 && node[i] != node[i - 1])
      return time[i - 1] + (level - node[i - 1]) * (time[i] - time[i - 1]) / (node[i] - node[i - 1]);
  throw Error("the node never reaches " + formatNumber(level) + " V");
}

// Trapezoidal integral of current from from to to, linear between samples
double integral(const std::vector<double> &time, const std::vector<double> &current, double from, double to) {
  auto at = [&](double t) {
    size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    i = std::clamp<size_t>(i, 1, time.size() - 1);
    return current[i - 1] + (current[i] - current[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
  };
  double sum = 0, last = from, lastCurrent = at(from);
  for (size_t i = 0; i < time.size(); ++i) {
    if (time[i] <= from)
      continue;
    double t = std::min(time[i], to), value = time[i] <= to ? current[i] : at(to);
    sum += 0.5 * (value + lastCurrent) * (t - last);
    last = t;
    lastCurrent = value;
    if (time[i] >= to)
      break;
  }
  return sum;
}

std::string edgeName(bool rises) { return rises ? "rising" : "falling"; }

// The charge each piece draws from an ideal ramp straight onto the node, in the order the edge meets the pieces
std::vector<double> pieceCharges(const std::vector<double> &pieces, const std::vector<double> &splits, bool rises) {
  std::string deck = "* switched receiver charge, " + edgeName(rises) + " edge\n" + options + "\n" +
                     ramp("vdrive", "n", rises, rampStart, rampEnd) + receiver("n", pieces, splits, rises) +
                     ".end\n";
  Session::Vectors vectors = simulate(deck, {"n", "vdrive#branch"});
  const std::vector<double> &node = vectors.values.at("n");
  const std::vector<double> &current = vectors.values.at("vdrive#branch");

  std::vector<double> bounds = {rampStart};
  for (size_t i = 0; i < splits.size(); ++i) {
    double share = rises ? splits[i] : splits[splits.size() - 1 - i];
    bounds.push_back(crossing(vectors.time, node, share * plainCorner().voltage));
  }
  bounds.push_back(vectors.time.back());

  // The ramp source meters everything the element draws, because e{name} senses the node without loading it.
  // ngspice gives a source's current into its + node, so the receiver's charge is its negative on a rising edge.
  std::vector<double> charges;
  for (size_t i = 0; i + 1 < bounds.size(); ++i)
    charges.push_back((rises ? -1 : 1) * integral(vectors.time, current, bounds[i], bounds[i + 1]));
  return charges;
}

// The swing each piece spans, in volts, in the order the edge meets them
std::vector<double> spans(const std::vector<double> &splits, bool rises) {
  std::vector<double> levels = {0};
  for (double split : splits)
    levels.push_back(split);
  levels.push_back(1);
  std::vector<double> result;
  for (size_t i = 0; i + 1 < levels.size(); ++i)
    result.push_back((levels[i + 1] - levels[i]) * plainCorner().voltage);
  if (!rises)
    std::reverse(result.begin(), result.end());
  return result;
}

void expectCharges(const std::vector<double> &pieces, const std::vector<double> &splits, bool rises) {
  std::vector<double> charges = pieceCharges(pieces, splits, rises), swing = spans(splits, rises);
  ASSERT_EQ(charges.size(), pieces.size());
  for (size_t i = 0; i < pieces.size(); ++i) {
    double expected = pieces[i] * swing[i], error = charges[i] / expected - 1;
    std::cout << "[ figures  ] " << edgeName(rises) << ", piece " << i + 1 << " of " << pieces.size() << " ("
              << formatNumber(pieces[i] / fF, 4) << " fF over " << formatNumber(swing[i], 4)
              << " V): " << formatNumber(charges[i] / fF, 6) << " fC against " << formatNumber(expected / fF, 6)
              << " fC, " << formatNumber(100 * error, 3) << " %" << std::endl;
    EXPECT_LT(std::abs(error), 0.01) << edgeName(rises) << " piece " << i + 1;
  }
}

} // namespace

// Against a plain capacitor

TEST(SwitchedReceiver, EqualPiecesMatchAPlainCapacitor) {
  // 40 kohm into 6.62 fF gives the node a 20-80 % slew near 370 ps
  const std::string ohms = "40k";
  const double farads = 6.62 * fF;
  for (bool rises : {true, false}) {
    std::string deck = "* switched receiver against a plain capacitor, " + edgeName(rises) + " edge\n" + options +
                       "\n" + ramp("vin", "in", rises, 100 * ps, 200 * ps) + "rplain in plain " + ohms + "\n" +
                       "cplain plain 0 " + volts(farads) + "\nrswitched in switched " + ohms + "\n" +
                       receiver("switched", {farads, farads}, {0.5}, rises) + ".end\n";
    Session::Vectors vectors = simulate(deck, {"in", "plain", "switched"});
    NetEdge input = measureNet(vectors.time, vectors.values.at("in"), plainCorner(), rises, "in");
    NetEdge plain = measureNet(vectors.time, vectors.values.at("plain"), plainCorner(), rises, "plain");
    NetEdge switched = measureNet(vectors.time, vectors.values.at("switched"), plainCorner(), rises, "switched");
    double plainDelay = plain.outputAt - input.inputAt, switchedDelay = switched.outputAt - input.inputAt;
    double delayError = switchedDelay / plainDelay - 1, slewError = switched.slew / plain.slew - 1;
    std::cout << "[ figures  ] " << edgeName(rises) << ": delay " << formatNumber(switchedDelay / ps, 7)
              << " ps against " << formatNumber(plainDelay / ps, 7) << " ps (" << formatNumber(100 * delayError, 3)
              << " %), slew " << formatNumber(switched.slew / ps, 7) << " ps against "
              << formatNumber(plain.slew / ps, 7) << " ps (" << formatNumber(100 * slewError, 3) << " %)"
              << std::endl;
    EXPECT_GT(plain.slew, 200 * ps);
    EXPECT_LT(std::abs(delayError), 0.001) << edgeName(rises);
    EXPECT_LT(std::abs(slewError), 0.001) << edgeName(rises);
  }
}

TEST(SwitchedReceiver, ControlledPiecesMatchTheFixedElement) {
  // The stage case sets its pieces and edge through control nodes; 2 fF then 8 fF must time as the fixed element
  for (bool rises : {true, false}) {
    std::string deck = "* controlled against fixed switched receiver, " + edgeName(rises) + " edge\n" + options +
                       "\n" + ramp("vin", "in", rises, 100 * ps, 200 * ps) + "rfixed in fixed 40k\n" +
                       receiver("fixed", {2 * fF, 8 * fF}, {0.5}, rises) + "rcontrolled in controlled 40k\n" +
                       controlledReceiver(root, "rc", "controlled") + "vdirection direction 0 " +
                       (rises ? "1" : "-1") + "\nvsplit split 0 0.64\nvrc_first rc_first 0 2\n" +
                       "vrc_second rc_second 0 8\n.end\n";
    Session::Vectors vectors = simulate(deck, {"in", "fixed", "controlled"});
    NetEdge input = measureNet(vectors.time, vectors.values.at("in"), plainCorner(), rises, "in");
    NetEdge fixed = measureNet(vectors.time, vectors.values.at("fixed"), plainCorner(), rises, "fixed");
    NetEdge controlled = measureNet(vectors.time, vectors.values.at("controlled"), plainCorner(), rises, "controlled");
    double delayError = (controlled.outputAt - input.inputAt) / (fixed.outputAt - input.inputAt) - 1;
    EXPECT_LT(std::abs(delayError), 0.001) << edgeName(rises);
    EXPECT_LT(std::abs(controlled.slew / fixed.slew - 1), 0.001) << edgeName(rises);
  }
}

// Charge of each piece from an ideal source, integrated from the saved source current in this file

TEST(SwitchedReceiver, SmallThenLargePieceOnBothEdges) {
  for (bool rises : {true, false})
    expectCharges({2 * fF, 8 * fF}, {0.5}, rises);
}

TEST(SwitchedReceiver, LargeThenSmallPieceOnBothEdges) {
  for (bool rises : {true, false})
    expectCharges({8 * fF, 2 * fF}, {0.5}, rises);
}

TEST(SwitchedReceiver, ThreePiecesOnBothEdges) {
  // unequal spans, so a falling edge that took the splits from the bottom would draw other charges
  for (bool rises : {true, false})
    expectCharges({3 * fF, 5 * fF, 9 * fF}, {0.3, 0.8}, rises);
}

TEST(SwitchedReceiver, UnequalPiecesChangeTheDelayTheRightWay) {
  // Only the first piece loads the node up to its 50 % crossing, so 2 fF then 8 fF must be faster to 50 % than
  // 8 fF then 2 fF on either edge, and slower from there to 80 %.
  for (bool rises : {true, false}) {
    std::string deck = "* switched receivers in both orders, " + edgeName(rises) + " edge\n" + options + "\n" +
                       ramp("vin", "in", rises, 100 * ps, 200 * ps) + "rsmall in small 40k\nrlarge in large 40k\n" +
                       switchedReceiver(root, "rs", "small", {2 * fF, 8 * fF}, {0.5}, rises, plainCorner()) +
                       switchedReceiver(root, "rl", "large", {8 * fF, 2 * fF}, {0.5}, rises, plainCorner()) +
                       ".end\n";
    Session::Vectors vectors = simulate(deck, {"small", "large"});
    NetEdge small = measureNet(vectors.time, vectors.values.at("small"), plainCorner(), rises, "small");
    NetEdge large = measureNet(vectors.time, vectors.values.at("large"), plainCorner(), rises, "large");
    std::cout << "[ figures  ] " << edgeName(rises) << ": 50 % at " << formatNumber(small.outputAt / ps, 6)
              << " ps (2 then 8 fF) and " << formatNumber(large.outputAt / ps, 6) << " ps (8 then 2 fF)"
              << std::endl;
    EXPECT_LT(small.outputAt, large.outputAt) << edgeName(rises);
  }
}

// The element's text

TEST(SwitchedReceiver, ComparisonFollowsTheEdge) {
  std::string rising = receiver("n", {2 * fF, 8 * fF}, {0.5}, true);
  std::string falling = receiver("n", {2 * fF, 8 * fF}, {0.5}, false);
  EXPECT_NE(rising.find("brx n 0 i=i(vrx)*(v(n) < 0.64 ? 2 : (8))"), std::string::npos) << rising;
  EXPECT_NE(falling.find("brx n 0 i=i(vrx)*(v(n) > 0.64 ? 2 : (8))"), std::string::npos) << falling;
  EXPECT_NE(rising.find("erx rx_copy 0 n 0 1"), std::string::npos) << rising;
  EXPECT_NE(rising.find("vrx rx_copy rx_meter 0"), std::string::npos) << rising;

  // a falling edge meets the highest split first
  std::string three = receiver("n", {3 * fF, 5 * fF, 9 * fF}, {0.25, 0.75}, false);
  EXPECT_NE(three.find("v(n) > 0.96 ? 3 : (v(n) > 0.32 ? 5 : (9))"), std::string::npos) << three;
}

TEST(SwitchedReceiver, OnePieceIsAPlainScale) {
  EXPECT_NE(receiver("n", {5 * fF}, {}, true).find("i=i(vrx)*(5)"), std::string::npos);
}

// Refusals

TEST(SwitchedReceiver, RefusesPiecesThatAreNotPositiveAndFinite) {
  double nan = std::numeric_limits<double>::quiet_NaN(), infinity = std::numeric_limits<double>::infinity();
  for (double piece : {0.0, -2 * fF, nan, infinity}) {
    std::string reason = errorOf([&] { receiver("n", {2 * fF, piece}, {0.5}, true); });
    EXPECT_NE(reason.find("switched receiver rx on n: piece 2 is"), std::string::npos) << reason;
    EXPECT_NE(reason.find("not a positive finite capacitance"), std::string::npos) << reason;
  }
  EXPECT_EQ(errorOf([&] { receiver("n", {2 * fF, std::numeric_limits<double>::min()}, {0.5}, true); }), "");
}

TEST(SwitchedReceiver, RefusesSplitsOutsideTheSupply) {
  double nan = std::numeric_limits<double>::quiet_NaN();
  for (double split : {0.0, 1.0, -0.1, 1.1, nan}) {
    std::string reason = errorOf([&] { receiver("n", {2 * fF, 8 * fF}, {split}, false); });
    EXPECT_NE(reason.find("split 1 is"), std::string::npos) << split;
    EXPECT_NE(reason.find("strictly inside (0, 1)"), std::string::npos) << reason;
  }
  for (double split : {1e-9, 1 - 1e-9})
    EXPECT_EQ(errorOf([&] { receiver("n", {2 * fF, 8 * fF}, {split}, false); }), "") << split;
}

TEST(SwitchedReceiver, RefusesSplitsThatDoNotRise) {
  for (std::vector<double> splits : {std::vector<double>{0.8, 0.2}, std::vector<double>{0.5, 0.5}}) {
    std::string reason = errorOf([&] { receiver("n", {3 * fF, 5 * fF, 9 * fF}, splits, false); });
    EXPECT_NE(reason.find("split 2 ("), std::string::npos) << reason;
    EXPECT_NE(reason.find("is not above split 1"), std::string::npos) << reason;
  }
  EXPECT_EQ(errorOf([&] { receiver("n", {3 * fF, 5 * fF, 9 * fF}, {0.5, 0.5 + 1e-9}, false); }), "");
}

TEST(SwitchedReceiver, RefusesAPieceCountThatDoesNotMatchTheSplits) {
  EXPECT_NE(errorOf([&] { receiver("n", {2 * fF, 8 * fF}, {0.2, 0.8}, true); })
                .find("2 pieces for 2 splits, and N pieces need N-1 splits"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { receiver("n", {2 * fF, 5 * fF, 8 * fF}, {0.5}, true); }).find("3 pieces for 1 splits"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { receiver("n", {}, {}, true); }).find("0 pieces for 0 splits"), std::string::npos);
}

TEST(SwitchedReceiver, RefusesBadNamesNodesAndSupplies) {
  EXPECT_NE(errorOf([&] { switchedReceiver(root, "r x", "n", {2 * fF}, {}, true, plainCorner()); })
                .find("switched receiver 'r x': the name must be"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { switchedReceiver(root, "", "n", {2 * fF}, {}, true, plainCorner()); }), "");
  for (const std::string node : {"0", "", "u1:A", "N"})
    EXPECT_NE(errorOf([&] { receiver(node, {2 * fF}, {}, true); }).find("the node must be"), std::string::npos)
        << node;
  Corner corner = plainCorner();
  corner.voltage = 0;
  EXPECT_NE(errorOf([&] { switchedReceiver(root, "rx", "n", {2 * fF}, {}, true, corner); })
                .find("the supply of ss_n40C_1v28 is 0 V"),
            std::string::npos);
}

TEST(SwitchedReceiver, MissingTemplateFails) {
  std::string reason = errorOf([&] { switchedReceiver("/nonexistent", "rx", "n", {2 * fF}, {}, true, plainCorner()); });
  EXPECT_NE(reason.find("spice/receiver.sp"), std::string::npos) << reason;
}
