#include "net/network.h"

#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>

namespace unceff {

namespace {

enum class Section { Header, NameMap, Ports, Connections, Capacitors, Resistors };

bool isInteger(const std::string &text) {
  return !text.empty() &&
         std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

// header lines whose values we do not need
const std::set<std::string> headerKeywords = {"*DESIGN",  "*DATE",        "*VENDOR",  "*PROGRAM",
                                              "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*BUS_DELIMITER"};

class SpefReader {
public:
  SpefReader(const std::string &path, const Netlist &netlist) : path(path), netlist(netlist) {
    for (const std::string &net : netlist.nets())
      netlistNets.insert(net);
  }

  std::map<std::string, RcNetwork> read(const std::string &text) {
    std::vector<std::string> lines = split(text, '\n');
    if (!lines.empty() && lines.back().empty())
      lines.pop_back();
    for (size_t k = 0; k < lines.size(); ++k) {
      line = k + 1;
      std::string content = lines[k];
      size_t comment = content.find("//");
      if (comment != std::string::npos)
        content.erase(comment);
      std::vector<std::string> words = splitWords(content);
      if (!words.empty())
        readLine(words);
    }

    if (!seenHeader)
      throw Error(path + ":1: the file holds no *SPEF line; this is not a SPEF file");
    if (open)
      throw Error(path + ":" + std::to_string(current.line) + ": the file ends at line " +
                  std::to_string(lines.size()) + " inside net " + current.network.net + ", which has no *END");
    for (const std::string &net : netlist.nets())
      if (!networks.count(net))
        throw Error(path + ":" + std::to_string(lines.size()) + ": the file ends without a *D_NET for net " + net +
                    " of " + netlist.path);
    return networks;
  }

private:
  struct OpenNet {
    RcNetwork network;
    size_t line = 0;
    std::map<std::string, size_t> nodeIndex;
    std::vector<size_t> nodeLines;
  };

  std::string path;
  const Netlist &netlist;
  std::set<std::string> netlistNets;
  std::map<std::string, RcNetwork> networks;
  std::map<std::string, std::string> nameMap;
  size_t line = 0;
  bool seenHeader = false;
  char delimiter = ':';
  double faradsPerUnit = 0, ohmsPerUnit = 0;
  Section section = Section::Header;
  bool open = false;
  OpenNet current;

  std::string where() const { return path + ":" + std::to_string(line); }
  [[noreturn]] void fail(const std::string &reason) const { throw Error(where() + ": " + reason); }

  [[noreturn]] void unparsed(const std::vector<std::string> &words) const {
    std::string text;
    for (const std::string &word : words)
      text += (text.empty() ? "" : " ") + word;
    fail("cannot parse '" + text + "'" + (open ? " in net " + current.network.net : ""));
  }

  void readLine(const std::vector<std::string> &words) {
    const std::string &key = words[0];
    if (!seenHeader) {
      if (key != "*SPEF")
        fail("expected the *SPEF line, found '" + key + "'; this is not a SPEF file");
      seenHeader = true;
      return;
    }

    if (key == "*D_NET") {
      if (open)
        fail("*D_NET begins before net " + current.network.net + " of line " + std::to_string(current.line) +
             " has its *END; the file is cut inside that net");
      beginNet(words);
      return;
    }

    if (open) {
      readNetLine(words);
      return;
    }

    if (headerKeywords.count(key) && section == Section::Header)
      return;
    if (key == "*NAME_MAP" && words.size() == 1) {
      section = Section::NameMap;
    } else if (key == "*PORTS" && words.size() == 1) {
      section = Section::Ports;
    } else if (key == "*DELIMITER" && words.size() == 2 && words[1].size() == 1 && section == Section::Header) {
      delimiter = words[1][0];
    } else if (key == "*T_UNIT" || key == "*C_UNIT" || key == "*R_UNIT" || key == "*L_UNIT") {
      readUnit(words);
    } else if (section == Section::NameMap && words.size() == 2 && key.size() > 1 && key[0] == '*' &&
               isInteger(key.substr(1))) {
      if (!nameMap.emplace(key, words[1]).second)
        fail("name map entry " + key + " is defined twice");
    } else if (section == Section::Ports && (key[0] != '*' || isInteger(key.substr(1)))) {
      readPort(words);
    } else {
      unparsed(words);
    }
  }

  void readUnit(const std::vector<std::string> &words) {
    if (words.size() != 3)
      unparsed(words);
    double scale = parseNumber(words[1], where());
    if (!(scale > 0))
      fail(words[0] + " has a multiplier that is not positive");
    std::string unit = words[2];
    for (char &c : unit)
      c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    auto refuse = [&]() { fail(words[0] + " unit " + words[2] + " is not one that SPEF defines for it"); };
    if (words[0] == "*C_UNIT") {
      if (unit == "PF")
        faradsPerUnit = scale * 1e-12;
      else if (unit == "FF")
        faradsPerUnit = scale * 1e-15;
      else
        refuse();
    } else if (words[0] == "*R_UNIT") {
      if (unit == "OHM")
        ohmsPerUnit = scale;
      else if (unit == "KOHM")
        ohmsPerUnit = scale * 1e3;
      else
        refuse();
    } else if (words[0] == "*T_UNIT") {
      if (unit != "NS" && unit != "PS")
        refuse();
    } else if (unit != "HENRY" && unit != "MH" && unit != "UH") {
      refuse();
    }
  }

  // A name with the name map undone and the delimiter written as ':' ("*4:A" is "u0:A").
  std::string resolve(const std::string &word) const {
    size_t mark = word.find(delimiter);
    std::string head = word.substr(0, mark);
    std::string tail = mark == std::string::npos ? "" : word.substr(mark + 1);
    if (head.empty() || (mark != std::string::npos && tail.empty()))
      fail("cannot parse the name '" + word + "'");
    if (head[0] == '*') {
      auto found = nameMap.find(head);
      if (found == nameMap.end())
        fail("name map entry " + head + " is used but not defined");
      head = found->second;
    }
    return mark == std::string::npos ? head : head + ":" + tail;
  }

  static std::string netlistDirection(const std::string &direction) {
    if (direction == "I")
      return "input";
    if (direction == "O")
      return "output";
    if (direction == "B")
      return "inout";
    return "";
  }

  const NetlistPort &knownPort(const std::string &name, const std::string &direction) const {
    const NetlistPort *port = netlist.port(name);
    if (!port)
      fail("port " + name + " is not in " + netlist.path);
    std::string expected = netlistDirection(direction);
    if (expected.empty())
      fail("port " + name + " has direction '" + direction + "', which is none of I, O and B");
    if (expected != port->direction)
      fail("port " + name + " is " + direction + " here but " + port->direction + " in " + netlist.path);
    return *port;
  }

  void readPort(const std::vector<std::string> &words) {
    if (words.size() < 2)
      unparsed(words);
    knownPort(resolve(words[0]), words[1]);
    readAttributes(words, 2, nullptr);
  }

  // *C x y, *L load and *D cell after a port or pin
  void readAttributes(const std::vector<std::string> &words, size_t from, const NetlistInstance *instance) {
    for (size_t k = from; k < words.size();) {
      const std::string &key = words[k];
      if (key == "*C" && k + 2 < words.size()) {
        parseNumber(words[k + 1], where());
        parseNumber(words[k + 2], where());
        k += 3;
      } else if (key == "*L" && k + 1 < words.size()) {
        parseNumber(words[k + 1], where());
        k += 2;
      } else if (key == "*D" && k + 1 < words.size() && instance) {
        if (words[k + 1] != instance->cell)
          fail("instance " + instance->name + " is " + words[k + 1] + " here but " + instance->cell + " in " +
               netlist.path);
        k += 2;
      } else {
        unparsed(words);
      }
    }
  }

  void beginNet(const std::vector<std::string> &words) {
    if (words.size() != 3)
      unparsed(words);
    if (faradsPerUnit == 0 || ohmsPerUnit == 0)
      fail("*D_NET before the *C_UNIT and *R_UNIT lines");
    std::string net = resolve(words[1]);
    if (net.find(':') != std::string::npos || !netlistNets.count(net))
      fail("net " + net + " is not in " + netlist.path);
    if (networks.count(net))
      fail("net " + net + " has a second *D_NET");
    double total = parseNumber(words[2], where());
    if (total < 0)
      fail("net " + net + " has a negative total capacitance");

    current = OpenNet();
    current.network.net = net;
    current.network.total = total * faradsPerUnit;
    current.line = line;
    open = true;
    section = Section::Header;
  }

  void readNetLine(const std::vector<std::string> &words) {
    const std::string &key = words[0];
    if (key == "*CONN" && words.size() == 1) {
      section = Section::Connections;
    } else if (key == "*CAP" && words.size() == 1 && section == Section::Connections) {
      section = Section::Capacitors;
    } else if (key == "*RES" && words.size() == 1 &&
               (section == Section::Connections || section == Section::Capacitors)) {
      section = Section::Resistors;
    } else if (key == "*END" && words.size() == 1) {
      endNet();
    } else if ((key == "*P" || key == "*I") && section == Section::Connections) {
      readConnection(words);
    } else if (section == Section::Capacitors && isInteger(key) && (words.size() == 3 || words.size() == 4)) {
      readCapacitor(words);
    } else if (section == Section::Resistors && isInteger(key) && words.size() == 4) {
      readResistor(words);
    } else {
      unparsed(words);
    }
  }

  size_t addNode(const std::string &name) {
    auto [found, added] = current.nodeIndex.emplace(name, current.network.nodes.size());
    if (added) {
      current.network.nodes.push_back(name);
      current.nodeLines.push_back(line);
    }
    return found->second;
  }

  void readConnection(const std::vector<std::string> &words) {
    if (words.size() < 3)
      unparsed(words);
    const std::string &net = current.network.net;
    std::string name = resolve(words[1]);
    const std::string &direction = words[2];
    if (netlistDirection(direction).empty())
      fail(name + " has direction '" + direction + "', which is none of I, O and B");
    if (current.nodeIndex.count(name))
      fail(name + " is listed twice in the *CONN of net " + net);

    RcPin pin;
    pin.direction = direction;
    const NetlistInstance *instance = nullptr;
    if (words[0] == "*P") {
      if (name.find(':') != std::string::npos)
        fail("*P " + name + " names an instance pin; a port was expected");
      knownPort(name, direction);
      if (name != net)
        fail("port " + name + " is on net " + name + " in " + netlist.path + ", not on net " + net);
      pin.pin = name;
    } else {
      size_t split = name.find(':');
      if (split == std::string::npos)
        fail("*I " + name + " names no pin; an instance pin (u1:A) was expected");
      pin.instance = name.substr(0, split);
      pin.pin = name.substr(split + 1);
      instance = netlist.instance(pin.instance);
      if (!instance)
        fail("instance " + pin.instance + " is not in " + netlist.path);
      auto connected = instance->pins.find(pin.pin);
      if (connected == instance->pins.end())
        fail("pin " + name + " is not in " + netlist.path);
      if (connected->second != net)
        fail("pin " + name + " is on net " + connected->second + " in " + netlist.path + ", not on net " + net);
    }
    readAttributes(words, 3, instance);
    pin.node = addNode(name);
    current.network.pins.push_back(pin);
  }

  bool isOwn(const std::string &name) const {
    if (current.nodeIndex.count(name))
      return true;
    const std::string &net = current.network.net;
    return name.size() > net.size() + 1 && name.compare(0, net.size() + 1, net + ":") == 0;
  }

  // A node of another net: its instance and pin, its net or its port must be in the netlist.
  void checkForeign(const std::string &name) const {
    const std::string &net = current.network.net;
    size_t split = name.find(':');
    if (split == std::string::npos) {
      if (!netlist.port(name))
        fail("node " + name + " is neither a port of " + netlist.path + " nor a node of net " + net);
      return;
    }
    std::string head = name.substr(0, split), tail = name.substr(split + 1);
    if (const NetlistInstance *instance = netlist.instance(head)) {
      auto connected = instance->pins.find(tail);
      if (connected == instance->pins.end())
        fail("pin " + name + " is not in " + netlist.path);
      if (connected->second == net)
        fail("pin " + name + " is on net " + net + " in " + netlist.path + " but not in its *CONN");
      return;
    }
    if (!netlistNets.count(head))
      fail("node " + name + " names neither an instance nor a net of " + netlist.path);
  }

  size_t ownNode(const std::string &word) {
    std::string name = resolve(word);
    if (!isOwn(name)) {
      checkForeign(name);
      fail("node " + name + " belongs to another net than " + current.network.net);
    }
    return addNode(name);
  }

  double value(const std::string &word, const std::string &what) const {
    double number = parseNumber(word, where());
    if (what == "resistor" ? !(number > 0) : number < 0)
      fail(what + " value " + word + (what == "resistor" ? " is not positive" : " is negative"));
    return number;
  }

  void readCapacitor(const std::vector<std::string> &words) {
    RcCapacitor capacitor;
    capacitor.farads = value(words.back(), "capacitor") * faradsPerUnit;
    if (words.size() == 3) {
      capacitor.node = ownNode(words[1]);
    } else {
      std::string first = resolve(words[1]), second = resolve(words[2]);
      bool firstOwn = isOwn(first), secondOwn = isOwn(second);
      if (firstOwn && secondOwn)
        fail("coupling capacitor joins two nodes of net " + current.network.net);
      if (!firstOwn && !secondOwn) {
        checkForeign(first);
        checkForeign(second);
        fail("coupling capacitor has no node on net " + current.network.net);
      }
      checkForeign(firstOwn ? second : first);
      capacitor.node = addNode(firstOwn ? first : second);
      capacitor.other = firstOwn ? second : first;
    }
    current.network.capacitors.push_back(capacitor);
  }

  void readResistor(const std::vector<std::string> &words) {
    RcResistor resistor;
    resistor.ohms = value(words[3], "resistor") * ohmsPerUnit;
    resistor.from = ownNode(words[1]);
    resistor.to = ownNode(words[2]);
    if (resistor.from == resistor.to)
      fail("resistor joins node " + current.network.nodes[resistor.from] + " to itself");
    current.network.resistors.push_back(resistor);
  }

  void endNet() {
    RcNetwork &network = current.network;
    std::string at = path + ":" + std::to_string(current.line) + ": ";

    // pins of the netlist
    for (const NetlistInstance &instance : netlist.instances)
      for (const auto &[pin, net] : instance.pins)
        if (net == network.net && !current.nodeIndex.count(instance.name + ":" + pin))
          throw Error(at + "pin " + instance.name + ":" + pin + " of net " + net + " in " + netlist.path +
                      " is not in its *CONN");
    if (netlist.port(network.net) && !current.nodeIndex.count(network.net))
      throw Error(at + "port " + network.net + " of " + netlist.path + " is not in the *CONN of its net");

    // driver
    std::vector<size_t> drivers;
    for (size_t k = 0; k < network.pins.size(); ++k) {
      const RcPin &pin = network.pins[k];
      if (pin.instance.empty() ? pin.direction == "I" : pin.direction == "O")
        drivers.push_back(k);
    }
    if (drivers.size() != 1) {
      std::vector<std::string> names;
      for (size_t k : drivers)
        names.push_back(network.pins[k].name());
      throw Error(at + "net " + network.net +
                  (drivers.empty() ? " has no driver (an instance output or an input port)"
                                   : " has " + std::to_string(drivers.size()) + " drivers: " + listOf(names)));
    }
    network.driver = drivers[0];

    // every node joined to the driver
    std::vector<std::vector<size_t>> neighbours(network.nodes.size());
    for (const RcResistor &resistor : network.resistors) {
      neighbours[resistor.from].push_back(resistor.to);
      neighbours[resistor.to].push_back(resistor.from);
    }
    std::vector<bool> reached(network.nodes.size(), false);
    std::vector<size_t> pending = {network.pins[network.driver].node};
    reached[pending[0]] = true;
    while (!pending.empty()) {
      size_t node = pending.back();
      pending.pop_back();
      for (size_t next : neighbours[node])
        if (!reached[next]) {
          reached[next] = true;
          pending.push_back(next);
        }
    }
    for (size_t k = 0; k < network.nodes.size(); ++k)
      if (!reached[k])
        throw Error(path + ":" + std::to_string(current.nodeLines[k]) + ": node " + network.nodes[k] + " of net " +
                    network.net + " is joined to its driver " + network.pins[network.driver].name() +
                    " by no resistor");

    networks[network.net] = std::move(network);
    open = false;
    section = Section::Header;
  }
};

} // namespace

std::map<std::string, RcNetwork> parseSpef(const std::string &text, const std::string &path, const Netlist &netlist) {
  return SpefReader(path, netlist).read(text);
}

std::map<std::string, RcNetwork> readSpef(const std::string &path, const Netlist &netlist) {
  return parseSpef(readFile(path), path, netlist);
}

} // namespace unceff
