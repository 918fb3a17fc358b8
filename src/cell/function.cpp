#include "cell/function.h"
#include "common/error.h"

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
      size_t bit = size_t(1) << in;
      for (size_t row = 0; row < rows; ++row) {
        if (row & bit)
          continue;
        int low = truth[row].at(out), high = truth[row | bit].at(out);
        if (low < 0 || high < 0 || low == high)
          continue;
        SideState state;
        for (size_t side = 0; side < inputs.size(); ++side)
          if (side != in)
            state.levels[inputs[side]] = (row >> side) & 1;
        (high ? positive : negative).states.push_back(state);
      }
      for (Arc *arc : {&negative, &positive})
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

} // namespace

std::string functionString(const std::vector<std::string> &inputs, const std::vector<int> &column) {
  size_t rows = size_t(1) << inputs.size();
  if (column.size() != rows)
    throw Error("function column has " + std::to_string(column.size()) + " rows, " + std::to_string(rows) + " expected");
  unsigned full = unsigned(rows - 1);
  std::vector<unsigned> ones;
  for (unsigned row = 0; row < rows; ++row) {
    if (column[row] < 0)
      throw Error("function of a floating output is not written as a Boolean function");
    if (column[row])
      ones.push_back(row);
  }
  if (ones.empty())
    return "0";
  if (ones.size() == rows)
    return "1";

  // Quine-McCluskey: merge terms that differ in one fixed bit until none merge
  std::set<Term> current, primes;
  for (unsigned row : ones)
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

nlohmann::json toJson(const CellFunction &function) {
  nlohmann::json arcs = nlohmann::json::array();
  for (const Arc &arc : function.arcs) {
    nlohmann::json states = nlohmann::json::array();
    for (const SideState &state : arc.states)
      states.push_back(state.levels);
    arcs.push_back({{"input", arc.input}, {"output", arc.output}, {"sense", arc.sense}, {"type", arc.type},
                    {"states", states}});
  }
  return {{"cell", function.cell},     {"inputs", function.inputs},     {"outputs", function.outputs},
          {"truth", function.truth},   {"function", function.function}, {"arcs", arcs}};
}

CellFunction functionFromJson(const nlohmann::json &json) {
  CellFunction function;
  try {
    function.cell = json.at("cell").get<std::string>();
    function.inputs = json.at("inputs").get<std::vector<std::string>>();
    function.outputs = json.at("outputs").get<std::vector<std::string>>();
    function.truth = json.at("truth").get<std::vector<std::vector<int>>>();
    function.function = json.at("function").get<std::map<std::string, std::string>>();
    for (const auto &entry : json.at("arcs")) {
      Arc arc{entry.at("input").get<std::string>(), entry.at("output").get<std::string>(),
              entry.at("sense").get<std::string>(), {}};
      arc.type = entry.value("type", arc.type);
      for (const auto &levels : entry.at("states"))
        arc.states.push_back({levels.get<std::map<std::string, int>>()});
      function.arcs.push_back(arc);
    }
  } catch (const nlohmann::json::exception &error) {
    throw Error(std::string("function.json: ") + error.what());
  }
  return function;
}

} // namespace unceff
