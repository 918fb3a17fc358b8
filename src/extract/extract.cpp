#include "extract/extract.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <set>
#include <sys/wait.h>
#include <tuple>
#include <unistd.h>

namespace fs = std::filesystem;

namespace unceff {

namespace {

struct Element {
  std::string name;
  std::vector<std::string> nodes;
  std::string model;
  int line = 0;
  double value = 0;
  std::vector<std::pair<std::string, double>> parameters;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Element> elements;
  int line = 0;
};

double spiceNumber(const std::string &word, const std::string &where) {
  const char *text = word.c_str();
  if (!(std::isdigit(static_cast<unsigned char>(text[0])) || text[0] == '.' || text[0] == '-' || text[0] == '+'))
    throw Error(where + ": '" + word + "' is not a number");
  char *end = nullptr;
  errno = 0;
  double value = std::strtod(text, &end);
  if (end == text || errno != 0 || !std::isfinite(value))
    throw Error(where + ": '" + word + "' is not a number");

  std::string rest = lower(end);
  for (char c : rest)
    if (!std::isalpha(static_cast<unsigned char>(c)))
      throw Error(where + ": '" + word + "' is not a number");
  static const std::pair<const char *, double> scales[] = {
      {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
      {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
  for (const auto &[suffix, scale] : scales)
    if (startsWith(rest, suffix))
      return value * scale;
  return value;
}

// Positional words (nodes, then a value or model) come first and key=value
// parameters after them, each value a number.
std::vector<std::string> positionals(const std::vector<std::string> &words, const std::string &where,
                                     std::vector<std::pair<std::string, double>> &parameters) {
  std::vector<std::string> found;
  bool inParameters = false;
  for (size_t at = 1; at < words.size(); ++at) {
    size_t equals = words[at].find('=');
    if (equals == std::string::npos) {
      if (inParameters)
        throw Error(where + ": '" + words[at] + "' follows the parameters");
      found.push_back(words[at]);
      continue;
    }
    inParameters = true;
    std::string key = words[at].substr(0, equals);
    std::string value = words[at].substr(equals + 1);
    if (key.empty() || value.empty())
      throw Error(where + ": parameter '" + words[at] + "' is cut off");
    parameters.push_back({key, spiceNumber(value, where + " parameter " + key)});
  }
  return found;
}

Element parseElement(const std::vector<std::string> &words, const std::string &where, int line) {
  Element element;
  element.name = words[0];
  element.line = line;
  std::vector<std::string> fields = positionals(words, where, element.parameters);
  char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));

  switch (kind) {
  case 'C':
  case 'R':
    if (fields.size() != 3)
      throw Error(where + ": " + element.name + " needs two nodes and a value, has " +
                  std::to_string(fields.size()) + " fields");
    element.nodes = {fields[0], fields[1]};
    element.value = spiceNumber(fields[2], where);
    break;
  case 'M':
  case 'X': {
    size_t least = kind == 'M' ? 5 : 2;
    if (fields.size() < least)
      throw Error(where + ": " + element.name + " needs at least " + std::to_string(least - 1) +
                  " nodes and a model, has " + std::to_string(fields.size()) + " fields");
    element.model = fields.back();
    element.nodes.assign(fields.begin(), fields.end() - 1);
    break;
  }
  default:
    throw Error(where + ": element '" + element.name + "' is not an X, M, C or R element");
  }
  return element;
}

std::vector<Subckt> parseNetlist(const std::string &path) {
  std::vector<std::string> lines = split(readFile(path), '\n');

  // join continuation lines, keeping the number of the first
  std::vector<std::pair<int, std::string>> cards;
  for (size_t at = 0; at < lines.size(); ++at) {
    std::string text = trim(lines[at]);
    int number = static_cast<int>(at) + 1;
    if (text.empty() || text[0] == '*')
      continue;
    if (text[0] == '+') {
      if (cards.empty())
        throw Error(path + ":" + std::to_string(number) + ": continuation line with nothing to continue");
      cards.back().second += " " + text.substr(1);
      continue;
    }
    cards.emplace_back(number, text);
  }

  std::vector<Subckt> found;
  Subckt *open = nullptr;
  for (const auto &[number, text] : cards) {
    std::string where = path + ":" + std::to_string(number);
    std::vector<std::string> words = splitWords(text);
    std::string first = lower(words[0]);

    if (first == ".subckt") {
      if (open)
        throw Error(where + ": .subckt inside .subckt " + open->name + " (opened at line " +
                    std::to_string(open->line) + ")");
      if (words.size() < 3)
        throw Error(where + ": .subckt without a name and ports");
      Subckt subckt;
      subckt.name = words[1];
      subckt.line = number;
      for (size_t at = 2; at < words.size(); ++at) {
        if (words[at].find('=') != std::string::npos)
          throw Error(where + ": .subckt " + subckt.name + " has a parameter '" + words[at] + "'");
        subckt.ports.push_back(words[at]);
      }
      found.push_back(subckt);
      open = &found.back();
    } else if (first == ".ends") {
      if (!open)
        throw Error(where + ": .ends without .subckt");
      open = nullptr;
    } else if (first == ".end") {
      if (open)
        throw Error(where + ": .end inside .subckt " + open->name);
    } else if (first[0] == '.') {
      throw Error(where + ": unexpected card " + words[0]);
    } else {
      if (!open)
        throw Error(where + ": element " + words[0] + " outside .subckt");
      open->elements.push_back(parseElement(words, where, number));
    }
  }
  if (open)
    throw Error(path + ":" + std::to_string(open->line) + ": .subckt " + open->name + " is not closed by .ends");
  return found;
}

const Subckt &findSubckt(const std::vector<Subckt> &netlist, const std::string &path, const std::string &cell) {
  for (const Subckt &subckt : netlist)
    if (subckt.name == cell)
      return subckt;
  throw Error(path + ": no .subckt " + cell);
}

char kindOf(const Element &element) {
  return static_cast<char>(std::toupper(static_cast<unsigned char>(element.name[0])));
}

// transistors first, as Magic writes them
int kindRank(char kind) { return static_cast<int>(std::string("MXRC").find(kind)); }

std::string valueText(double value) { return formatNumber(value, 10); }

struct Card {
  char kind;
  std::vector<std::string> nodes;
  std::string body; // everything after the name
};

// A capacitor or resistor is symmetric, so its nodes are sorted.
Card cardOf(const Element &element) {
  Card card{kindOf(element), element.nodes, ""};
  bool symmetric = card.kind == 'C' || card.kind == 'R';
  if (symmetric)
    std::sort(card.nodes.begin(), card.nodes.end());
  for (const std::string &node : card.nodes)
    card.body += (card.body.empty() ? "" : " ") + node;
  if (!element.model.empty())
    card.body += " " + element.model;
  if (symmetric)
    card.body += " " + valueText(element.value);
  for (const auto &[key, value] : element.parameters)
    card.body += " " + key + "=" + valueText(value);
  return card;
}

std::string executableOnPath(const std::string &name) {
  const char *path = std::getenv("PATH");
  for (const std::string &folder : split(path ? path : "", ':')) {
    if (folder.empty())
      continue;
    std::string candidate = folder + "/" + name;
    if (access(candidate.c_str(), X_OK) == 0)
      return candidate;
  }
  throw Error(name + " is not on PATH");
}

std::string lastLine(const std::string &path) {
  std::string text;
  try {
    text = readFile(path);
  } catch (const Error &) {
    return "";
  }
  std::vector<std::string> lines = split(text, '\n');
  for (auto line = lines.rbegin(); line != lines.rend(); ++line)
    if (!trim(*line).empty())
      return trim(*line);
  return "";
}

// Runs Magic in folder with its output in logPath and returns the wait status.
// Everything the child needs is built before fork, because the caller may have
// threads and the child may then only make async-signal-safe calls.
int runMagic(const std::vector<std::string> &arguments, const std::string &folder, const std::string &cell,
             const std::string &logPath) {
  std::vector<std::string> environment;
  for (char **item = environ; *item; ++item)
    if (!startsWith(*item, "UNCEFF_CELL="))
      environment.push_back(*item);
  environment.push_back("UNCEFF_CELL=" + cell);
  std::vector<char *> envp, argv;
  for (std::string &item : environment)
    envp.push_back(item.data());
  envp.push_back(nullptr);
  std::vector<std::string> words = arguments;
  for (std::string &item : words)
    argv.push_back(item.data());
  argv.push_back(nullptr);
  static const char failed[] = "unceff: cannot start magic in the work folder\n";

  pid_t child = fork();
  if (child < 0)
    throw Error("cannot fork to run Magic for " + cell + ": " + std::strerror(errno));
  if (child == 0) {
    int log = open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int input = open("/dev/null", O_RDONLY);
    if (log < 0 || input < 0)
      _exit(127);
    dup2(input, 0);
    dup2(log, 1);
    dup2(log, 2);
    if (chdir(folder.c_str()) == 0)
      execve(argv[0], argv.data(), envp.data());
    ssize_t ignored = write(2, failed, sizeof failed - 1);
    (void)ignored;
    _exit(127);
  }

  int status = 0;
  while (waitpid(child, &status, 0) < 0)
    if (errno != EINTR)
      throw Error("lost the Magic process for " + cell + ": " + std::strerror(errno));
  return status;
}

std::string findRoot(const std::string &root) {
  if (root.empty())
    throw Error("no project root given for tcl/extract.tcl");
  if (!fs::exists(fs::path(root) / "tcl/extract.tcl"))
    throw Error("no tcl/extract.tcl in " + root);
  return root;
}

std::string portDirection(const std::string &magicClass) {
  if (magicClass == "input")
    return "input";
  if (magicClass == "output" || magicClass == "tristate")
    return "output";
  if (magicClass == "bidirectional" || magicClass == "inout")
    return "inout";
  return "";
}

std::string portUse(const std::string &magicUse) {
  if (magicUse == "signal" || magicUse == "clock")
    return "signal";
  if (magicUse == "power" || magicUse == "ground")
    return magicUse;
  return "";
}

struct Layout {
  std::map<std::string, Port> ports;
  double area = 0;
};

// CELL.layout is written by tcl/extract.tcl: "port INDEX NAME CLASS USE" and
// "boundary X1 Y1 X2 Y2" in microns from FIXED_BBOX.
Layout readLayout(const std::string &path, const std::string &cell) {
  Layout layout;
  bool bounded = false;
  std::vector<std::string> lines = split(readFile(path), '\n');
  for (size_t at = 0; at < lines.size(); ++at) {
    std::string where = path + ":" + std::to_string(at + 1);
    std::vector<std::string> words = splitWords(lines[at]);
    if (words.empty())
      continue;
    if (words[0] == "port" && words.size() == 5) {
      Port port{words[2], portDirection(words[3]), portUse(words[4])};
      if (port.direction.empty())
        throw Error(where + ": port " + port.name + " of " + cell + " has class '" + words[3] +
                    "', not input, output, tristate or bidirectional");
      if (port.use.empty())
        throw Error(where + ": port " + port.name + " of " + cell + " has use '" + words[4] +
                    "', not signal, clock, power or ground");
      layout.ports[port.name] = port;
    } else if (words[0] == "boundary" && words.size() == 5) {
      double width = parseNumber(words[3], where) - parseNumber(words[1], where);
      double height = parseNumber(words[4], where) - parseNumber(words[2], where);
      if (!(width > 0 && height > 0))
        throw Error(where + ": boundary of " + cell + " is empty");
      layout.area = width * height;
      bounded = true;
    } else {
      throw Error(where + ": unexpected line '" + trim(lines[at]) + "'");
    }
  }
  if (layout.ports.empty())
    throw Error(path + ": Magic found no ports on " + cell);
  if (!bounded)
    throw Error(path + ": " + cell + " has no FIXED_BBOX property, so its area is unknown");
  return layout;
}

// The .ext file names the node that the extraction took as substrate, for
// instance 'substrate "VNB" 0 0 30 -17 pw ...'.
std::string substrateNode(const std::string &extPath) {
  std::vector<std::string> lines = split(readFile(extPath), '\n');
  for (size_t at = 0; at < lines.size(); ++at) {
    if (!startsWith(lines[at], "substrate "))
      continue;
    std::vector<std::string> words = splitWords(lines[at]);
    std::string name = words.size() > 1 ? words[1] : "";
    if (name.size() < 3 || name.front() != '"' || name.back() != '"')
      throw Error(extPath + ":" + std::to_string(at + 1) + ": substrate line without a quoted node name");
    return name.substr(1, name.size() - 2);
  }
  throw Error(extPath + ": no substrate line");
}

} // namespace

std::string canonicalNetlist(const std::string &netlistPath) {
  std::vector<Subckt> netlist = parseNetlist(netlistPath);
  if (netlist.empty())
    throw Error(netlistPath + ": no .subckt");
  std::string text = "* extracted by Magic, elements sorted by kind and nodes and named in that order\n";
  for (const Subckt &subckt : netlist) {
    text += ".subckt " + subckt.name;
    for (const std::string &port : subckt.ports)
      text += " " + port;
    text += "\n";

    std::vector<Card> cards;
    for (const Element &element : subckt.elements)
      cards.push_back(cardOf(element));
    std::sort(cards.begin(), cards.end(), [](const Card &a, const Card &b) {
      int first = kindRank(a.kind), second = kindRank(b.kind);
      return std::tie(first, a.nodes, a.body) < std::tie(second, b.nodes, b.body);
    });
    std::map<char, int> counts;
    for (const Card &card : cards)
      text += card.kind + std::to_string(counts[card.kind]++) + " " + card.body + "\n";
    text += ".ends\n";
  }
  return text;
}

std::vector<std::string> readSubcktPorts(const std::string &netlistPath, const std::string &cell) {
  std::vector<Subckt> netlist = parseNetlist(netlistPath);
  return findSubckt(netlist, netlistPath, cell).ports;
}

std::map<std::string, double> railCapacitance(const std::string &netlistPath, const std::string &cell,
                                              const std::vector<Port> &ports) {
  std::vector<Subckt> netlist = parseNetlist(netlistPath);
  const Subckt &subckt = findSubckt(netlist, netlistPath, cell);

  std::set<std::string> supplies, rails;
  std::vector<std::string> outputs;
  for (const Port &port : ports) {
    if (std::find(subckt.ports.begin(), subckt.ports.end(), port.name) == subckt.ports.end())
      throw Error(netlistPath + ": .subckt " + cell + " has no port " + port.name);
    if (port.use == "power" || port.use == "ground")
      supplies.insert(port.name);
    else if (port.direction == "output")
      outputs.push_back(port.name);
  }

  // rails carry transistor current, bodies only touch the bulk terminal
  for (const Element &element : subckt.elements) {
    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(element.name[0])));
    if ((kind == 'M' || kind == 'X') && element.nodes.size() == 4)
      for (const std::string &node : {element.nodes[0], element.nodes[2]})
        if (supplies.count(node))
          rails.insert(node);
  }
  if (rails.empty())
    throw Error(netlistPath + ": .subckt " + cell + " has no power or ground port on a transistor's source or drain");

  std::map<std::string, double> found;
  for (const std::string &output : outputs)
    for (const std::string &rail : rails) {
      double sum = 0;
      for (const Element &element : subckt.elements) {
        if (std::toupper(static_cast<unsigned char>(element.name[0])) != 'C')
          continue;
        const auto &nodes = element.nodes;
        if ((nodes[0] == output && nodes[1] == rail) || (nodes[0] == rail && nodes[1] == output))
          sum += element.value;
      }
      found[output + ":" + rail] = sum;
    }
  return found;
}

CellView extractCell(const Kit &kit, const std::string &cell, const std::string &outFolder,
                     const std::string &workFolder, const std::string &root) {
  std::string name = kit.cellName(cell);
  fs::path layoutPath = fs::path(kit.layouts) / (name + ".mag");
  if (!fs::is_regular_file(layoutPath))
    throw Error("cell " + name + " has no layout " + name + ".mag in " + kit.layouts);
  if (!fs::is_regular_file(kit.magicrc))
    throw Error("kit " + kit.name + " has no Magic startup file " + kit.magicrc);
  std::string script = fs::absolute(fs::path(findRoot(root)) / "tcl/extract.tcl").string();
  std::string magic = executableOnPath("magic");

  // fresh copy of the layout in the work folder
  fs::path work = fs::absolute(workFolder);
  fs::create_directories(work);
  for (const char *suffix : {".ext", ".spice", ".layout"})
    fs::remove(work / (name + suffix));
  fs::copy_file(layoutPath, work / (name + ".mag"), fs::copy_options::overwrite_existing);
  fs::path kitExt = fs::path(kit.layouts) / (name + ".ext");
  bool kitExtBefore = fs::exists(kitExt);

  // stdin is /dev/null, because Magic waits at its console prompt after an error otherwise
  std::string log = (work / "magic.log").string();
  int status = runMagic({magic, "-dnull", "-noconsole", "-rcfile", fs::absolute(kit.magicrc).string(), script},
                        work.string(), name, log);
  std::string tail = lastLine(log);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error("Magic failed on " + name + " (" +
                (WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status))
                                   : "signal " + std::to_string(WTERMSIG(status))) +
                "), see " + log + (tail.empty() ? "" : ": " + tail));
  if (!kitExtBefore && fs::exists(kitExt))
    throw Error("Magic wrote " + kitExt.string() + " into the kit while extracting " + name);
  for (const char *suffix : {".ext", ".spice", ".layout"})
    if (!fs::is_regular_file(work / (name + suffix)) || fs::file_size(work / (name + suffix)) == 0)
      throw Error("Magic gave no " + name + suffix + " in " + work.string() + ", see " + log);

  // Magic writes the coupling capacitors in another order on every run, so the netlist and everything read from it
  // come from its canonical form
  std::string netlist = (work / (name + ".canonical.spice")).string();
  writeFileAtomic(netlist, canonicalNetlist((work / (name + ".spice")).string()));

  // cell view from the netlist, the layout ports and the .ext
  Layout layout = readLayout((work / (name + ".layout")).string(), name);
  CellView view;
  view.name = name;
  view.area = layout.area;
  for (const std::string &port : readSubcktPorts(netlist, name)) {
    auto found = layout.ports.find(port);
    if (found == layout.ports.end())
      throw Error(netlist + ": .subckt port " + port + " is not a port of the layout of " + name);
    view.ports.push_back(found->second);
  }
  for (const auto &entry : layout.ports)
    if (std::none_of(view.ports.begin(), view.ports.end(), [&](const Port &item) { return item.name == entry.first; }))
      throw Error(netlist + ": layout port " + entry.first + " of " + name + " is missing from the .subckt");
  view.railCapacitance = railCapacitance(netlist, name, view.ports);
  std::string substrate = substrateNode((work / (name + ".ext")).string());
  if (std::any_of(view.ports.begin(), view.ports.end(), [&](const Port &item) { return item.name == substrate; }))
    view.substrate = substrate;

  // outputs, with the netlist named relative to the JSON
  fs::path spiceOut = fs::path(outFolder) / (name + ".spice");
  writeFileAtomic(spiceOut.string(), readFile(netlist));
  view.netlist = name + ".spice";
  writeFileAtomic((fs::path(outFolder) / (name + ".json")).string(), toJson(view).dump(2) + "\n");
  view.netlist = spiceOut.string();
  return view;
}

} // namespace unceff
