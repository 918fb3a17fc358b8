#include "path/timing.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"

#include <cctype>
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sys/wait.h>

namespace unceff {

namespace {

// Recursive descent over a Liberty or OpenSTA boolean expression.
class Condition {
public:
  Condition(const std::string &text, const std::map<std::string, int> &levels, const std::string &where)
      : text_(text), levels_(levels), where_(where) {}

  bool evaluate() {
    bool value = anyOf();
    skipSpaces();
    if (at_ != text_.size())
      fail("unexpected '" + text_.substr(at_, 1) + "'");
    return value;
  }

private:
  bool anyOf() {
    bool value = exclusive();
    while (take('+') || take('|'))
      value = exclusive() || value;
    return value;
  }

  bool exclusive() {
    bool value = allOf();
    while (take('^'))
      value = allOf() != value;
    return value;
  }

  // a space between two operands is an and, as in Liberty
  bool allOf() {
    bool value = negated();
    while (true) {
      if (take('*') || take('&')) {
        value = negated() && value;
        continue;
      }
      skipSpaces();
      if (at_ < text_.size() && startsOperand(text_[at_])) {
        value = negated() && value;
        continue;
      }
      return value;
    }
  }

  bool negated() {
    if (take('!'))
      return !negated();
    bool value = operand();
    while (take('\''))
      value = !value;
    return value;
  }

  bool operand() {
    skipSpaces();
    if (take('(')) {
      bool value = anyOf();
      if (!take(')'))
        fail("a parenthesis is not closed");
      return value;
    }
    if (at_ < text_.size() && (text_[at_] == '0' || text_[at_] == '1'))
      return text_[at_++] == '1';
    size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
      ++at_;
    if (start == at_)
      fail(at_ < text_.size() ? "unexpected '" + text_.substr(at_, 1) + "'" : "it ends early");
    std::string pin = text_.substr(start, at_ - start);
    auto level = levels_.find(pin);
    if (level == levels_.end())
      fail("pin " + pin + " is not held");
    return level->second == 1;
  }

  static bool startsOperand(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == '!';
  }

  void skipSpaces() {
    while (at_ < text_.size() && text_[at_] == ' ')
      ++at_;
  }

  bool take(char wanted) {
    skipSpaces();
    if (at_ < text_.size() && text_[at_] == wanted) {
      ++at_;
      return true;
    }
    return false;
  }

  [[noreturn]] void fail(const std::string &why) const {
    throw Error(where_ + ": cond \"" + text_ + "\" does not parse: " + why);
  }

  const std::string &text_;
  const std::map<std::string, int> &levels_;
  std::string where_;
  size_t at_ = 0;
};

double staNumber(const std::string &text, const std::string &where) {
  if (text == "INF" || text == "-INF" || text == "inf" || text == "-inf")
    throw Error(where + ": OpenSTA gives no value (" + text + ")");
  return parseNumber(text, where);
}

std::string pinOf(size_t stage, const std::string &pin) { return pathInstance(stage) + "/" + pin; }

} // namespace

std::string pathNet(size_t index) { return "p" + std::to_string(index); }
std::string pathInstance(size_t stage) { return "u" + std::to_string(stage + 1); }
std::string sidePort(size_t stage, const std::string &pin) { return pathInstance(stage) + "_" + lower(pin); }

std::string pathVerilog(const PathCase &path, bool portOtherOutputs) {
  size_t count = path.stages.size();
  std::vector<std::string> ports = {pathNet(0)}, sides, others;
  for (size_t k = 0; k < count; ++k) {
    for (const auto &[pin, level] : path.stages[k].side)
      sides.push_back(sidePort(k, pin));
    if (portOtherOutputs)
      for (const std::string &pin : path.stages[k].otherOutputs)
        others.push_back(sidePort(k, pin));
  }
  ports.insert(ports.end(), sides.begin(), sides.end());
  ports.push_back(pathNet(count));
  ports.insert(ports.end(), others.begin(), others.end());

  auto joined = [](const std::vector<std::string> &names) {
    std::string text;
    for (const std::string &name : names)
      text += (text.empty() ? "" : ", ") + name;
    return text;
  };
  std::vector<std::string> inputs(ports.begin(), ports.begin() + 1 + sides.size()), outputs = {pathNet(count)}, wires;
  outputs.insert(outputs.end(), others.begin(), others.end());
  for (size_t k = 1; k < count; ++k)
    wires.push_back(pathNet(k));
  std::string text = "module " + path.name + " (" + joined(ports) + ");\n";
  text += "  input " + joined(inputs) + ";\n";
  text += "  output " + joined(outputs) + ";\n";
  if (!wires.empty())
    text += "  wire " + joined(wires) + ";\n";
  for (size_t k = 0; k < count; ++k) {
    const PathStage &stage = path.stages[k];
    std::vector<std::string> pins = {"." + stage.input + "(" + pathNet(k) + ")"};
    for (const auto &[pin, level] : stage.side)
      pins.push_back("." + pin + "(" + sidePort(k, pin) + ")");
    pins.push_back("." + stage.output + "(" + pathNet(k + 1) + ")");
    if (portOtherOutputs)
      for (const std::string &pin : stage.otherOutputs)
        pins.push_back("." + pin + "(" + sidePort(k, pin) + ")");
    text += "  " + stage.cell + " " + pathInstance(k) + " (" + joined(pins) + ");\n";
  }
  return text + "endmodule\n";
}

bool conditionHolds(const std::string &cond, const std::map<std::string, int> &levels, const std::string &where) {
  return Condition(cond, levels, where).evaluate();
}

std::vector<bool> disabledEdges(const std::vector<std::string> &conds, const std::map<std::string, int> &held,
                                const std::string &where) {
  bool anyCond = false;
  for (const std::string &cond : conds)
    anyCond = anyCond || !trim(cond).empty();
  std::vector<bool> disabled;
  size_t kept = 0;
  for (const std::string &cond : conds) {
    bool keep = anyCond ? !trim(cond).empty() && conditionHolds(cond, held, where) : true;
    disabled.push_back(!keep);
    kept += keep ? 1 : 0;
  }
  if (kept == 0) {
    SideState state{held};
    throw Error(where + ": no timing edge belongs to the held state " + state.label() + " (" +
                std::to_string(conds.size()) + " edges)");
  }
  return disabled;
}

StaReport parseStaReport(const std::string &text, const std::string &where) {
  static const std::regex arcLine(R"(^(\S+) ([\^v]) -> (\S+) ([\^v])$)");
  StaReport report;
  std::vector<std::string> lines = split(text, '\n');
  bool done = false;
  std::vector<DcalcArc> *block = nullptr;
  DcalcArc *arc = nullptr;
  std::string blockCond;
  bool haveDelay = false, haveSlew = false;
  auto closeArc = [&](const std::string &at) {
    if (arc && (!haveDelay || !haveSlew))
      throw Error(at + ": report_dcalc gives no " + std::string(haveDelay ? "Slew" : "Delay") + " for an arc");
    arc = nullptr;
  };

  for (size_t number = 1; number <= lines.size(); ++number) {
    std::string line = lines[number - 1];
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    std::string at = where + ":" + std::to_string(number);
    if (startsWith(line, "Warning") || startsWith(line, "Error"))
      throw Error(at + ": " + line);
    std::vector<std::string> words = splitWords(line);
    std::string key = words.empty() ? "" : words.front();
    if (done && !words.empty())
      throw Error(at + ": a line after the closing line: " + line);

    if (key == "edge" || key == "pin" || key == "dcalc" || line == "path_case done") {
      closeArc(at);
      block = nullptr;
    }
    if (line == "path_case done") {
      done = true;
    } else if (key == "edge") {
      if (words.size() < 3 || (words[2] != "0" && words[2] != "1"))
        throw Error(at + ": garbled edge line: " + line);
      size_t stage = size_t(parseNumber(words[1], at));
      std::string cond;
      for (size_t k = 3; k < words.size(); ++k)
        cond += (cond.empty() ? "" : " ") + words[k];
      report.edges[stage].push_back({words[2] == "1", cond});
    } else if (key == "pin") {
      if (words.size() != 7)
        throw Error(at + ": garbled pin line: " + line);
      size_t slew = size_t(parseNumber(words[1], at));
      PinTiming pin{staNumber(words[3], at), staNumber(words[4], at), staNumber(words[5], at), staNumber(words[6], at)};
      report.pins[{slew, words[2]}] = pin;
    } else if (key == "dcalc") {
      if (words.size() < 3)
        throw Error(at + ": garbled dcalc line: " + line);
      size_t slew = size_t(parseNumber(words[1], at)), stage = size_t(parseNumber(words[2], at));
      blockCond.clear();
      for (size_t k = 3; k < words.size(); ++k)
        blockCond += (blockCond.empty() ? "" : " ") + words[k];
      block = &report.dcalc[{slew, stage}];
    } else if (block) {
      std::smatch match;
      std::string trimmed = trim(line);
      if (std::regex_match(trimmed, match, arcLine)) {
        closeArc(at);
        block->push_back({blockCond, match[2] == "^", match[4] == "^", 0, 0});
        arc = &block->back();
        haveDelay = haveSlew = false;
      } else if (arc && startsWith(trimmed, "Delay = ")) {
        arc->delay = staNumber(trim(trimmed.substr(8)), at);
        haveDelay = true;
      } else if (arc && startsWith(trimmed, "Slew = ")) {
        arc->slew = staNumber(trim(trimmed.substr(7)), at);
        haveSlew = true;
      }
    } else if (!words.empty()) {
      throw Error(at + ": unparsed line: " + line);
    }
  }
  if (!done)
    throw Error(where + ": the report ends before its closing line 'path_case done'");
  return report;
}

std::string pathScript(const std::string &root, const PathCase &path, const Corner &corner,
                       const std::string &liberty, const std::string &verilog,
                       const std::map<size_t, std::vector<std::string>> &disables) {
  std::string cases, disabled, edges, timing;
  for (size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage &stage = path.stages[k];
    for (const auto &[pin, level] : stage.side)
      cases += "set_case_analysis " + std::to_string(level) + " [get_ports " + sidePort(k, pin) + "]\n";
    auto found = disables.find(k);
    if (found != disables.end()) {
      for (const auto &[pin, level] : stage.side)
        disabled += "set_disable_timing [get_pins " + pinOf(k, pin) + "]\n";
      if (!found->second.empty()) {
        disabled += "disable_edges " + pinOf(k, stage.input) + " " + pinOf(k, stage.output);
        for (const std::string &cond : found->second)
          disabled += " {" + cond + "}";
        disabled += "\n";
      }
    }
    edges += "path_edges " + std::to_string(k) + " " + pinOf(k, stage.input) + " " + pinOf(k, stage.output) + "\n";
  }
  for (size_t n = 0; n < path.slews.size(); ++n) {
    std::string index = std::to_string(n);
    timing += "set_input_transition " + formatNumber(path.slews[n] / corner.timeScale, 10) + " [get_ports " +
              pathNet(0) + "]\n";
    for (size_t k = 0; k < path.stages.size(); ++k) {
      const PathStage &stage = path.stages[k];
      timing += "path_pin " + index + " " + pinOf(k, stage.input) + "\n";
      timing += "path_pin " + index + " " + pinOf(k, stage.output) + "\n";
      timing += "path_dcalc " + index + " " + std::to_string(k) + " " + pinOf(k, stage.input) + " " +
                pinOf(k, stage.output) + "\n";
    }
  }
  std::map<std::string, std::string> values = {
      {"design", path.name},
      {"corner", corner.name},
      {"liberty", liberty},
      {"verilog", verilog},
      {"load", formatNumber(path.load / corner.capacitanceScale, 10)},
      {"output", pathNet(path.stages.size())},
      {"case_analysis", cases},
      {"disables", disabled},
      {"edges", edges},
      {"timing", timing},
  };
  return fillTemplate(readFile(root + "/tcl/path_case.tcl"), values, "tcl/path_case.tcl");
}

std::vector<StaStage> staStages(const StaReport &report, const PathCase &path, const Corner &corner, size_t slew,
                                bool pathRises, const std::map<size_t, std::string> &keep, const std::string &where) {
  std::vector<StaStage> stages;
  double scale = corner.timeScale;
  for (size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage &stage = path.stages[k];
    bool inRises = path.inputRises(k, pathRises), outRises = path.outputRises(k, pathRises);
    auto pin = [&](const std::string &name) {
      auto found = report.pins.find({slew, pinOf(k, name)});
      if (found == report.pins.end())
        throw Error(where + ": no arrival of " + pinOf(k, name) + " at slew " + std::to_string(slew));
      return found->second;
    };
    PinTiming in = pin(stage.input), out = pin(stage.output);
    StaStage timed;
    timed.inputArrival = (inRises ? in.arrivalRise : in.arrivalFall) * scale;
    timed.inputSlew = (inRises ? in.slewRise : in.slewFall) * scale;
    timed.outputArrival = (outRises ? out.arrivalRise : out.arrivalFall) * scale;
    timed.outputSlew = (outRises ? out.slewRise : out.slewFall) * scale;

    auto wanted = keep.find(k);
    if (wanted == keep.end())
      throw Error(where + ": stage " + std::to_string(k + 1) + " has no held timing edge");
    timed.heldCond = wanted->second;
    auto arcs = report.dcalc.find({slew, k});
    bool found = false;
    if (arcs != report.dcalc.end())
      for (const DcalcArc &arc : arcs->second)
        if (arc.cond == wanted->second && arc.inputRises == inRises && arc.outputRises == outRises) {
          timed.heldSlew = arc.slew * scale;
          found = true;
          break;
        }
    if (!found)
      throw Error(where + ": report_dcalc has no arc " + stage.label() + " with cond \"" + wanted->second + "\"");
    stages.push_back(timed);
  }
  return stages;
}

StaReport runSta(const std::string &scriptPath, const std::string &text) {
  std::string log = scriptPath.substr(0, scriptPath.rfind('.')) + ".log";
  writeFileAtomic(scriptPath, text);
  runStaScript(scriptPath, log);
  return parseStaReport(readFile(log), log);
}

EdgePlan planEdges(const StaReport &plain, const PathCase &path, const std::string &where) {
  EdgePlan plan;
  for (size_t k = 0; k < path.stages.size(); ++k) {
    std::string stage = "stage " + std::to_string(k + 1) + " " + path.stages[k].label();
    auto edges = plain.edges.find(k);
    if (edges == plain.edges.end() || edges->second.empty())
      throw Error(where + ": " + stage + " has no timing edge");
    std::vector<std::string> conds;
    for (const auto &[disabled, cond] : edges->second)
      conds.push_back(cond);
    std::vector<bool> off = disabledEdges(conds, path.stages[k].side, where + ": " + stage);
    plan.disables[k];
    for (size_t n = 0; n < conds.size(); ++n) {
      if (off[n])
        plan.disables[k].push_back(conds[n]);
      else if (!plan.keep.count(k))
        plan.keep[k] = conds[n];
    }
  }
  return plan;
}

void checkDisabled(const StaReport &report, const EdgePlan &plan, const std::string &where) {
  for (const auto &[stage, conds] : plan.disables) {
    auto edges = report.edges.find(stage);
    if (edges == report.edges.end())
      throw Error(where + ": stage " + std::to_string(stage + 1) + " lists no timing edge");
    for (const auto &[disabled, cond] : edges->second)
      if (disabled != (std::find(conds.begin(), conds.end(), cond) != conds.end()))
        throw Error(where + ": stage " + std::to_string(stage + 1) + ", the edge with cond \"" + cond + "\" is " +
                    (disabled ? "" : "not ") + "disabled");
  }
}

bool slewMatchesHeldArc(const StaStage &stage) {
  if (!std::isfinite(stage.outputSlew) || !std::isfinite(stage.heldSlew))
    return false;
  return std::fabs(stage.outputSlew - stage.heldSlew) <= std::max(kSlewShare * std::fabs(stage.heldSlew), kSlewFloor);
}

} // namespace unceff
