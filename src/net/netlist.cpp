#include "net/netlist.h"

#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cctype>
#include <set>

namespace unceff {

namespace {

struct Token {
  std::string text;
  size_t line = 0;
};

bool isNameStart(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool isNamePart(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }
bool isName(const std::string &text) { return !text.empty() && isNameStart(text[0]); }

std::string refusedCharacter(char c) {
  switch (c) {
  case '[':
  case ']':
    return "a bus or bit select";
  case '\\':
    return "an escaped name";
  case '#':
    return "a parameter";
  case '`':
    return "a compiler directive";
  case '{':
  case '}':
    return "a concatenation";
  default:
    return "an expression";
  }
}

std::vector<Token> tokenize(const std::string &text, const std::string &path) {
  std::vector<Token> tokens;
  size_t line = 1;
  for (size_t at = 0; at < text.size();) {
    char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (text.compare(at, 2, "//") == 0) {
      at = text.find('\n', at);
      if (at == std::string::npos)
        at = text.size();
    } else if (text.compare(at, 2, "/*") == 0) {
      size_t start = line;
      size_t end = text.find("*/", at + 2);
      if (end == std::string::npos)
        throw Error(path + ":" + std::to_string(start) + ": comment is not closed");
      for (size_t k = at; k < end; ++k)
        line += text[k] == '\n';
      at = end + 2;
    } else if (isNameStart(c)) {
      size_t end = at;
      while (end < text.size() && isNamePart(text[end]))
        ++end;
      tokens.push_back({text.substr(at, end - at), line});
      at = end;
    } else if (c == '(' || c == ')' || c == ',' || c == ';' || c == '.') {
      tokens.push_back({std::string(1, c), line});
      ++at;
    } else {
      tokens.push_back({std::string(1, c), line});
      ++at;
    }
  }
  return tokens;
}

// Verilog constructs that a flat cell netlist never holds
const std::set<std::string> refusedKeywords = {
    "assign", "reg",     "tri",      "supply0", "supply1", "wand",     "wor",     "parameter", "localparam",
    "defparam", "always", "initial", "generate", "function", "task",    "integer", "specify",   "primitive"};

const std::set<std::string> directions = {"input", "output", "inout"};

class Parser {
public:
  Parser(std::vector<Token> tokens, const std::string &path) : tokens(std::move(tokens)), path(path) {}

  Netlist parse() {
    netlist.path = path;
    if (tokens.empty())
      throw Error(path + ":1: the file holds no module");
    const Token &first = next();
    if (first.text != "module")
      fail(first, "expected 'module', found '" + first.text + "'");
    statementLine = first.line;
    moduleLine = first.line;
    netlist.module = name("module name");
    readHeader();

    while (true) {
      if (at == tokens.size())
        throw Error(path + ":" + std::to_string(moduleLine) + ": module " + netlist.module +
                    " is not closed by endmodule");
      const Token &word = next();
      statementLine = word.line;
      if (word.text == "endmodule")
        break;
      if (directions.count(word.text))
        readDirection(word);
      else if (word.text == "wire")
        readWires();
      else if (word.text == "module")
        fail(word, "module inside module " + netlist.module);
      else if (refusedKeywords.count(word.text))
        fail(word, "'" + word.text + "' is not read; the netlist must hold ports, wires and cell instances only");
      else if (isName(word.text))
        readInstance(word);
      else
        fail(word, "expected a declaration or an instance, found '" + word.text + "'");
    }

    if (at < tokens.size()) {
      const Token &extra = tokens[at];
      fail(extra, extra.text == "module" ? "a second module; the netlist must hold one"
                                         : "'" + extra.text + "' after endmodule");
    }
    check();
    return netlist;
  }

private:
  std::vector<Token> tokens;
  std::string path;
  size_t at = 0;
  size_t statementLine = 0;
  size_t moduleLine = 0;
  Netlist netlist;
  std::vector<std::string> headerPorts;
  std::map<std::string, size_t> portIndex;
  std::set<std::string> wireNames;
  std::map<std::string, size_t> instanceIndex;
  std::vector<std::vector<std::pair<std::string, size_t>>> connectionLines; // per instance: net and line

  [[noreturn]] void fail(const Token &token, const std::string &reason) const {
    throw Error(path + ":" + std::to_string(token.line) + ": " + reason);
  }

  const Token &next() {
    const Token &token = peek();
    ++at;
    return token;
  }

  // A character outside names and the punctuation of a connection is refused where the parser meets it, so that
  // an assign is named as such rather than by its '='.
  const Token &peek() const {
    if (at == tokens.size())
      throw Error(path + ":" + std::to_string(statementLine) + ": the file ends inside the statement begun here");
    const Token &token = tokens[at];
    char c = token.text[0];
    if (!isNameStart(c) && std::string("(),;.").find(c) == std::string::npos)
      fail(token, refusedCharacter(c) + " ('" + token.text +
                      "') is not read; the netlist must hold scalar nets and named connections only");
    return token;
  }

  std::string name(const std::string &what) {
    const Token &token = next();
    if (!isName(token.text) || token.text == "endmodule" || token.text == "module")
      fail(token, "expected a " + what + ", found '" + token.text + "'");
    return token.text;
  }

  void expect(const std::string &text, const std::string &after) {
    const Token &token = next();
    if (token.text == text)
      return;
    if (text == ";" && token.line != statementLine)
      throw Error(path + ":" + std::to_string(statementLine) + ": statement is not closed by ';' (found '" +
                  token.text + "' on line " + std::to_string(token.line) + ")");
    fail(token, "expected '" + text + "' after " + after + ", found '" + token.text + "'");
  }

  void addPort(const Token &token, const std::string &direction) {
    if (portIndex.count(token.text))
      fail(token, "port " + token.text + " is declared twice");
    portIndex[token.text] = netlist.ports.size();
    netlist.ports.push_back({token.text, direction});
  }

  // Both the plain list "(a, b)" and declarations in the header "(input a, output b)" are read.
  void readHeader() {
    expect("(", "the module name");
    std::string direction;
    if (peek().text != ")") {
      while (true) {
        const Token *token = &next();
        if (directions.count(token->text)) {
          direction = token->text;
          if (peek().text == "wire")
            next();
          token = &next();
        }
        if (!isName(token->text))
          fail(*token, "expected a port name, found '" + token->text + "'");
        if (direction.empty()) {
          if (std::find(headerPorts.begin(), headerPorts.end(), token->text) != headerPorts.end())
            fail(*token, "port " + token->text + " is listed twice");
          headerPorts.push_back(token->text);
        } else {
          addPort(*token, direction);
        }
        const Token &separator = next();
        if (separator.text == ")")
          break;
        if (separator.text != ",")
          fail(separator, "expected ',' or ')' in the port list, found '" + separator.text + "'");
      }
    } else {
      next();
    }
    expect(";", "the port list");
    if (!direction.empty() && !headerPorts.empty())
      throw Error(path + ":" + std::to_string(statementLine) + ": the port list mixes names and declarations");
  }

  void readDirection(const Token &keyword) {
    if (peek().text == "wire")
      next();
    while (true) {
      const Token &token = next();
      if (!isName(token.text))
        fail(token, "expected a port name after " + keyword.text + ", found '" + token.text + "'");
      if (std::find(headerPorts.begin(), headerPorts.end(), token.text) == headerPorts.end())
        fail(token, token.text + " is declared " + keyword.text + " but is not in the port list of module " +
                        netlist.module);
      addPort(token, keyword.text);
      const Token &separator = peek();
      if (separator.text == ",") {
        next();
        continue;
      }
      expect(";", keyword.text + " " + token.text);
      return;
    }
  }

  void readWires() {
    while (true) {
      const Token &token = next();
      if (!isName(token.text))
        fail(token, "expected a wire name, found '" + token.text + "'");
      // A wire may restate a port, as Verilog allows; it stays a port.
      bool isPort = std::find(headerPorts.begin(), headerPorts.end(), token.text) != headerPorts.end() ||
                    portIndex.count(token.text);
      if (!isPort) {
        if (!wireNames.insert(token.text).second)
          fail(token, "wire " + token.text + " is declared twice");
        netlist.wires.push_back(token.text);
      }
      if (peek().text == ",") {
        next();
        continue;
      }
      expect(";", "wire " + token.text);
      return;
    }
  }

  void readInstance(const Token &cell) {
    NetlistInstance instance;
    instance.cell = cell.text;
    const Token &label = next();
    if (label.text == "(")
      fail(label, "instance of " + cell.text + " has no name");
    if (!isName(label.text))
      fail(label, "expected an instance name after " + cell.text + ", found '" + label.text + "'");
    instance.name = label.text;
    if (instanceIndex.count(instance.name))
      fail(label, "instance " + instance.name + " is declared twice");
    expect("(", "instance " + instance.name);

    std::vector<std::pair<std::string, size_t>> nets;
    std::set<std::string> connected;
    if (peek().text == ")") {
      next();
    } else {
      while (true) {
        const Token &dot = next();
        if (dot.text != ".")
          fail(dot, "positional connection '" + dot.text + "' on instance " + instance.name +
                        "; every pin must be connected by name (.A(net))");
        const Token &pin = next();
        if (!isName(pin.text))
          fail(pin, "expected a pin name on instance " + instance.name + ", found '" + pin.text + "'");
        if (!connected.insert(pin.text).second)
          fail(pin, "pin " + pin.text + " of instance " + instance.name + " is connected twice");
        expect("(", "pin " + pin.text);
        const Token &net = next();
        if (net.text != ")") {
          if (!isName(net.text))
            fail(net, "expected a net on pin " + pin.text + " of instance " + instance.name + ", found '" +
                          net.text + "'");
          const Token &close = next();
          if (close.text != ")")
            fail(close, "pin " + pin.text + " of instance " + instance.name +
                            " is connected to an expression; it must name one net");
          instance.pins[pin.text] = net.text;
          nets.push_back({net.text, net.line});
        }
        const Token &separator = next();
        if (separator.text == ")")
          break;
        if (separator.text != ",")
          fail(separator, "expected ',' or ')' in the connections of instance " + instance.name + ", found '" +
                              separator.text + "'");
      }
    }
    expect(";", "instance " + instance.name);
    instanceIndex[instance.name] = netlist.instances.size();
    netlist.instances.push_back(std::move(instance));
    connectionLines.push_back(std::move(nets));
  }

  void check() const {
    for (const std::string &port : headerPorts)
      if (!portIndex.count(port))
 throw Error(path + ":" + std::to_string(moduleLine) + ": port " + port + " of module " + netlist.module +
                    " has no input, output or inout declaration");
    for (size_t k = 0; k < netlist.instances.size(); ++k)
      for (const auto &[net, line] : connectionLines[k])
        if (!portIndex.count(net) && !wireNames.count(net))
          throw Error(path + ":" + std::to_string(line) + ": net " + net + " of instance " +
                      netlist.instances[k].name + " is neither a port nor a wire");
  }
};

} // namespace

const NetlistInstance *Netlist::instance(const std::string &name) const {
  for (const NetlistInstance &candidate : instances)
    if (candidate.name == name)
      return &candidate;
  return nullptr;
}

const NetlistPort *Netlist::port(const std::string &name) const {
  for (const NetlistPort &candidate : ports)
    if (candidate.name == name)
      return &candidate;
  return nullptr;
}

std::vector<std::string> Netlist::nets() const {
  std::vector<std::string> found;
  for (const NetlistPort &port : ports)
    found.push_back(port.name);
  found.insert(found.end(), wires.begin(), wires.end());
  return found;
}

Netlist parseNetlist(const std::string &text, const std::string &path) {
  return Parser(tokenize(text, path), path).parse();
}

Netlist readNetlist(const std::string &path) { return parseNetlist(readFile(path), path); }

} // namespace unceff
