// Timing arcs and their states
#include "characterise/run.h"

namespace vorcc::characterise {

const char* senseName(Sense sense) {
  switch (sense) {
    case Sense::positive: return "positive_unate";
    case Sense::negative: return "negative_unate";
    case Sense::non: return "non_unate";
  }
  return "";
}

std::string whenString(const std::map<std::string, bool>& levels) {
  std::string text;
  for (const auto& [pin, level] : levels) {
    if (!text.empty()) text += "&";
    text += (level ? "" : "!") + pin;
  }
  return text;
}

const char* timingTypeName(TimingType type) {
  switch (type) {
    case TimingType::combinational: return "combinational";
    case TimingType::threeStateEnable: return "three_state_enable";
    case TimingType::threeStateDisable: return "three_state_disable";
    case TimingType::risingEdge: return "rising_edge";
    case TimingType::clear: return "clear";
  }
  return "";
}

// Enable and disable arcs of one input of a three-state output's condition
static void threeStateArcs(const CellSpec& cell, const OutputPin& output, const std::string& pin,
                           std::vector<Arc>& arcs) {
  std::vector<std::string> others;
  for (const auto& input : cell.inputs)
    if (input != pin) others.push_back(input);
  std::vector<Arc> found;
  auto arcOf = [&](TimingType type, Sense sense) -> Arc& {
    for (auto& arc : found)
      if (arc.type == type && arc.sense == sense) return arc;
    found.push_back({pin, output.name, sense, {{}}, {}, type});
    return found.back();
  };
  for (auto side : allVectors(others)) {
    auto low = side, high = side;
    low[pin] = false;
    high[pin] = true;
    bool offLow = output.threeState->evaluate(low), offHigh = output.threeState->evaluate(high);
    if (offLow == offHigh) continue;

    // The output drives the function's level once the pin leaves its off level
    bool enabledLevel = offLow;
    bool driven = output.function.evaluate(enabledLevel ? high : low);
    Sense enableSense = enabledLevel ? Sense::positive : Sense::negative;
    Sense disableSense = enabledLevel ? Sense::negative : Sense::positive;
    arcOf(TimingType::threeStateEnable, enableSense).cases.push_back({side, enabledLevel, driven, 0});
    // A disable from a low output is a rise (0 to Z), as Liberty's tables name it
    arcOf(TimingType::threeStateDisable, disableSense).cases.push_back({side, !enabledLevel, !driven, 0});
  }
  arcs.insert(arcs.end(), found.begin(), found.end());
}

std::vector<Arc> findArcs(const CellSpec& cell, std::vector<std::string>* unswitched) {
  std::vector<Arc> arcs;
  for (const auto& output : cell.outputs) {
    for (const auto& pin : cell.inputs) {
      std::vector<std::string> others;
      for (const auto& input : cell.inputs)
        if (input != pin) others.push_back(input);
      Arc positive{pin, output.name, Sense::positive, {}, {}};
      Arc negative{pin, output.name, Sense::negative, {}, {}};
      for (auto side : allVectors(others)) {
        auto low = side, high = side;
        low[pin] = false;
        high[pin] = true;
        if (output.threeState && (output.threeState->evaluate(low) || output.threeState->evaluate(high))) continue;
        bool atLow = output.function.evaluate(low), atHigh = output.function.evaluate(high);
        if (atLow == atHigh) continue;
        Arc& arc = atHigh ? positive : negative;
        size_t state = arc.states.size();
        size_t moved = 0;
        for (const auto& other : cell.outputs) moved += other.function.evaluate(low) != other.function.evaluate(high);
        arc.states.push_back(side);
        arc.cases.push_back({side, true, atHigh, state, moved});
        arc.cases.push_back({side, false, atLow, state, moved});
      }
      bool enables = output.threeState && output.threeState->variables().count(pin);
      if (positive.states.empty() && negative.states.empty() && !enables && unswitched)
        unswitched->push_back(pin + " to " + output.name);
      if (!positive.states.empty()) arcs.push_back(positive);
      if (!negative.states.empty()) arcs.push_back(negative);
      if (enables) threeStateArcs(cell, output, pin, arcs);
    }
  }
  return arcs;
}

void checkStates(const Arc& arc, const std::vector<size_t>& states) {
  if (states.empty()) throw Error("arc " + arc.pin + " to " + arc.output + ": a group without states");
  for (size_t state : states)
    if (state >= arc.states.size())
      throw Error("arc " + arc.pin + " to " + arc.output + ": no state " + std::to_string(state));
}

std::string groupWhen(const Arc& arc, const std::vector<size_t>& states) {
  checkStates(arc, states);
  if (states.size() == 1) return whenString(arc.states[states[0]]);
  std::string text;
  for (size_t state : states) text += (text.empty() ? "(" : " | (") + whenString(arc.states[state]) + ")";
  return text;
}

std::string groupSdfCond(const Arc& arc, const std::vector<size_t>& states) {
  checkStates(arc, states);
  auto levels = [](const std::map<std::string, bool>& side) {
    std::string text;
    for (const auto& [pin, level] : side) text += (text.empty() ? "" : " && ") + pin + (level ? " == 1'b1" : " == 1'b0");
    return text;
  };
  if (states.size() == 1) return levels(arc.states[states[0]]);
  std::string text;
  for (size_t state : states) text += (text.empty() ? "(" : " || (") + levels(arc.states[state]) + ")";
  return text;
}

std::vector<size_t> statesOfWhen(const Arc& arc, const std::string& when) {
  std::vector<size_t> states;
  if (when.empty()) {
    for (size_t state = 0; state < arc.states.size(); ++state) states.push_back(state);
    return states;
  }
  Function condition(when);
  for (size_t state = 0; state < arc.states.size(); ++state) {
    auto levels = arc.states[state];
    for (const auto& pin : condition.variables())
      if (!levels.count(pin))
        throw Error("when \"" + when + "\" of " + arc.pin + " to " + arc.output + " names " + pin + ", no side pin");
    if (condition.evaluate(levels)) states.push_back(state);
  }
  if (states.empty())
    throw Error("when \"" + when + "\" of " + arc.pin + " to " + arc.output + " (" + senseName(arc.sense) +
                ") holds in none of its states");
  return states;
}

bool arcRises(const Arc& arc) {
  return std::any_of(arc.cases.begin(), arc.cases.end(), [](const ArcCase& arcCase) { return arcCase.outputRising; });
}

bool arcFalls(const Arc& arc) {
  return std::any_of(arc.cases.begin(), arc.cases.end(), [](const ArcCase& arcCase) { return !arcCase.outputRising; });
}

}
