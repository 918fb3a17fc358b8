#include "cell/function.h"
#include "common/error.h"
#include "common/text.h"

#include <algorithm>
#include <set>

namespace unceff {

std::string SideState::when() const {
  std::string text;
  for (const auto &[pin, level] : levels)
    text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
  return text.empty() ? "1" : text;
}

std::string SideState::sdfCond() const {
  std::string text;
  for (const auto &[pin, level] : levels)
    text += (text.empty() ? "" : " && ") + pin + " == 1'b" + std::to_string(level);
  return text;
}

std::string SideState::label() const {
  std::string text;
  for (const auto &[pin, level] : levels)
    text += (text.empty() ? "" : " ") + pin + "=" + std::to_string(level);
  return text.empty() ? "-" : text;
}

bool Arc::outputRises(const SideState &state, bool inputRises) const {
  if (type == "three_state_enable")
    return state.driven == 1;
  if (type == "three_state_disable")
    return state.driven == 0;
  return outputRises(inputRises);
}

std::vector<bool> Arc::inputEdges() const {
  if (threeState())
    return {sense == "positive_unate"};
  return {true, false};
}

std::vector<Arc> findArcs(const std::vector<std::string> &inputs, const std::vector<std::string> &outputs,
                          const std::vector<std::vector<int>> &truth) {
  size_t rows = size_t(1) << inputs.size();
  if (truth.size() != rows)
    throw Error("truth table has " + std::to_string(truth.size()) + " rows, " + std::to_string(rows) + " expected");
  std::vector<Arc> arcs;
  for (size_t out = 0; out < outputs.size(); ++out) {
    for (size_t in = 0; in < inputs.size(); ++in) {
      Arc positive{inputs[in], outputs[out], "positive_unate", {}};
      Arc negative{inputs[in], outputs[out], "negative_unate", {}};
      Arc enableRising{inputs[in], outputs[out], "positive_unate", {}, "three_state_enable"};
      Arc enableFalling{inputs[in], outputs[out], "negative_unate", {}, "three_state_enable"};
      Arc disableRising{inputs[in], outputs[out], "positive_unate", {}, "three_state_disable"};
      Arc disableFalling{inputs[in], outputs[out], "negative_unate", {}, "three_state_disable"};
      size_t bit = size_t(1) << in;
      for (size_t row = 0; row < rows; ++row) {
        if (row & bit)
          continue;
        int low = truth[row].at(out), high = truth[row | bit].at(out);
        if ((low < 0 && high < 0) || low == high)
          continue;
        SideState state;
        for (size_t side = 0; side < inputs.size(); ++side)
          if (side != in)
            state.levels[inputs[side]] = (row >> side) & 1;
        if (low >= 0 && high >= 0) {
          (high ? positive : negative).states.push_back(state);
          continue;
        }

        // the input moves the output between a level and floating
        state.driven = high >= 0 ? high : low;
        bool risingEnables = high >= 0;
        (risingEnables ? enableRising : enableFalling).states.push_back(state);
        (risingEnables ? disableFalling : disableRising).states.push_back(state);
      }
      for (Arc *arc : {&negative, &positive, &enableRising, &enableFalling, &disableRising, &disableFalling})
        if (!arc->states.empty())
          arcs.push_back(*arc);
    }
  }
  return arcs;
}

namespace {

// An implicant: bits that are fixed (mask) and their values.
struct Term {
  unsigned mask, value;
  bool operator<(const Term &other) const { return mask != other.mask ? mask < other.mask : value < other.value; }
};

std::string termText(const Term &term, const std::vector<std::string> &inputs) {
  std::string text;
  for (size_t k = 0; k < inputs.size(); ++k)
    if (term.mask & (1u << k))
      text += (text.empty() ? "" : "&") + std::string(term.value & (1u << k) ? "" : "!") + inputs[k];
  return text;
}

// Sum of prime implicants that covers every row of ones, where the free rows may be covered or not.
std::string coverOf(const std::vector<std::string> &inputs, const std::vector<unsigned> &ones,
                    const std::vector<unsigned> &free) {
  size_t rows = size_t(1) << inputs.size();
  unsigned full = unsigned(rows - 1);
  if (ones.empty())
    return "0";
  if (ones.size() + free.size() == rows)
    return "1";

  // Quine-McCluskey: merge terms that differ in one fixed bit until none merge
  std::set<Term> current, primes;
  for (unsigned row : ones)
    current.insert({full, row});
  for (unsigned row : free)
    current.insert({full, row});
  while (!current.empty()) {
    std::set<Term> next, merged;
    for (auto first = current.begin(); first != current.end(); ++first)
      for (auto second = std::next(first); second != current.end(); ++second) {
        if (first->mask != second->mask)
          continue;
        unsigned differ = first->value ^ second->value;
        if (differ && !(differ & (differ - 1))) {
          next.insert({first->mask & ~differ, first->value & ~differ});
          merged.insert(*first);
          merged.insert(*second);
        }
      }
    for (const Term &term : current)
      if (!merged.count(term))
        primes.insert(term);
    current = next;
  }

  // cover: essential primes first, then the prime covering most rows left
  std::vector<Term> chosen;
  std::set<unsigned> left(ones.begin(), ones.end());
  auto covers = [](const Term &term, unsigned row) { return (row & term.mask) == term.value; };
  while (!left.empty()) {
    const Term *pick = nullptr;
    for (unsigned row : left) {
      const Term *only = nullptr;
      int count = 0;
      for (const Term &term : primes)
        if (covers(term, row))
          ++count, only = &term;
      if (count == 1) {
        pick = only;
        break;
      }
    }
    if (!pick) {
      size_t best = 0;
      for (const Term &term : primes) {
        size_t count = std::count_if(left.begin(), left.end(), [&](unsigned row) { return covers(term, row); });
        if (count > best)
          best = count, pick = &term;
      }
    }
    chosen.push_back(*pick);
    for (auto row = left.begin(); row != left.end();)
      row = covers(*pick, *row) ? left.erase(row) : std::next(row);
  }
  std::vector<std::string> parts;
  for (const Term &term : chosen)
    parts.push_back(termText(term, inputs));
  std::sort(parts.begin(), parts.end());
  std::string text;
  for (const std::string &part : parts) {
    bool product = part.find('&') != std::string::npos;
    text += (text.empty() ? "" : " | ") + ((product && parts.size() > 1) ? "(" + part + ")" : part);
  }
  return text;
}

void checkColumn(const std::vector<std::string> &inputs, const std::vector<int> &column) {
  size_t rows = size_t(1) << inputs.size();
  if (column.size() != rows)
    throw Error("function column has " + std::to_string(column.size()) + " rows, " + std::to_string(rows) + " expected");
}

} // namespace

std::string functionString(const std::vector<std::string> &inputs, const std::vector<int> &column) {
  checkColumn(inputs, column);
  std::vector<unsigned> ones;
  for (unsigned row = 0; row < column.size(); ++row) {
    if (column[row] < 0)
      throw Error("function of a floating output is not written as a Boolean function");
    if (column[row])
      ones.push_back(row);
  }
  return coverOf(inputs, ones, {});
}

std::string drivenFunctionString(const std::vector<std::string> &inputs, const std::vector<int> &column) {
  checkColumn(inputs, column);
  std::vector<unsigned> ones, free;
  for (unsigned row = 0; row < column.size(); ++row)
    if (column[row] < 0)
      free.push_back(row);
    else if (column[row])
      ones.push_back(row);
  if (free.size() == column.size())
    throw Error("an output that floats in every row has no function");
  return coverOf(inputs, ones, free);
}

std::string floatingCondition(const std::vector<std::string> &inputs, const std::vector<int> &column) {
  checkColumn(inputs, column);
  std::vector<int> floats;
  for (int level : column)
    floats.push_back(level < 0 ? 1 : 0);
  if (std::find(floats.begin(), floats.end(), 1) == floats.end())
    throw Error("an output that never floats has no three-state condition");
  return functionString(inputs, floats);
}

nlohmann::json toJson(const CellFunction &function) {
  nlohmann::json arcs = nlohmann::json::array();
  for (const Arc &arc : function.arcs) {
    nlohmann::json states = nlohmann::json::array();
    nlohmann::json driven = nlohmann::json::array();
    for (const SideState &state : arc.states) {
      states.push_back(state.levels);
      driven.push_back(state.driven);
    }
    nlohmann::json entry = {{"input", arc.input}, {"output", arc.output}, {"sense", arc.sense},
                            {"type", arc.type},   {"states", states}};
    if (arc.threeState())
      entry["driven"] = driven;
    arcs.push_back(entry);
  }
  return {{"cell", function.cell},         {"inputs", function.inputs},     {"outputs", function.outputs},
          {"truth", function.truth},       {"function", function.function}, {"three_state", function.threeState},
          {"arcs", arcs}};
}

CellFunction functionFromJson(const nlohmann::json &json) {
  CellFunction function;
  try {
    function.cell = json.at("cell").get<std::string>();
    function.inputs = json.at("inputs").get<std::vector<std::string>>();
    function.outputs = json.at("outputs").get<std::vector<std::string>>();
    function.truth = json.at("truth").get<std::vector<std::vector<int>>>();
    function.function = json.at("function").get<std::map<std::string, std::string>>();
    if (json.contains("three_state"))
      function.threeState = json.at("three_state").get<std::map<std::string, std::string>>();
    for (const auto &entry : json.at("arcs")) {
      Arc arc{entry.at("input").get<std::string>(), entry.at("output").get<std::string>(),
              entry.at("sense").get<std::string>(), {}};
      if (entry.contains("type"))
        arc.type = entry.at("type").get<std::string>();
      if (arc.type != "combinational" && arc.type != "three_state_enable" && arc.type != "three_state_disable")
        throw Error("function.json: arc " + arc.input + " -> " + arc.output + " has timing type " + arc.type);
      for (const auto &levels : entry.at("states"))
        arc.states.push_back({levels.get<std::map<std::string, int>>()});
      if (arc.threeState()) {
        auto driven = entry.at("driven").get<std::vector<int>>();
        if (driven.size() != arc.states.size())
          throw Error("function.json: three-state arc " + arc.input + " -> " + arc.output + " has " +
                      std::to_string(driven.size()) + " driven levels for " + std::to_string(arc.states.size()) +
                      " states");
        for (size_t k = 0; k < driven.size(); ++k) {
          if (driven[k] != 0 && driven[k] != 1)
            throw Error("function.json: three-state arc " + arc.input + " -> " + arc.output +
                        " has a driven level that is neither 0 nor 1");
          arc.states[k].driven = driven[k];
        }
      }
      function.arcs.push_back(arc);
    }
  } catch (const nlohmann::json::exception &error) {
    throw Error(std::string("function.json: ") + error.what());
  }
  return function;
}

CellFunction readFunction(const std::string &path) {
  try {
    return functionFromJson(nlohmann::json::parse(readFile(path)));
  } catch (const nlohmann::json::exception &garbled) {
    throw Error(path + ": " + garbled.what());
  }
}

} // namespace unceff
