#pragma once

#include <map>
#include <string>
#include <vector>

namespace unceff {

// A flat structural Verilog module as the path generator writes it: scalar ports, wires and cell instances with
// named connections only.
struct NetlistPort {
  std::string name;
  std::string direction; // input, output or inout
};

struct NetlistInstance {
  std::string name, cell;
  std::map<std::string, std::string> pins; // pin -> net; an unconnected pin (.COUT()) is absent
};

struct Netlist {
  std::string path, module;
  std::vector<NetlistPort> ports;
  std::vector<std::string> wires;
  std::vector<NetlistInstance> instances;

  const NetlistInstance *instance(const std::string &name) const;
  const NetlistPort *port(const std::string &name) const;
  // Every net: the ports and the wires.
  std::vector<std::string> nets() const;
};

// Reads one module. A construct outside that form (a bus, an expression, a positional connection, a second
// module, an unterminated statement) or a net that is neither a port nor a wire is an Error naming the file and
// line.
Netlist readNetlist(const std::string &path);
Netlist parseNetlist(const std::string &text, const std::string &path);

} // namespace unceff
