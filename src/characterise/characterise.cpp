// Cell characterisation
#include "characterise/characterise.h"

#include <algorithm>
#include <tuple>
#include <cmath>
#include <iostream>
#include <set>
#include <sstream>
#include <unordered_map>

#include "common/error.h"
#include "spice/hash.h"
#include "spice/template.h"

namespace vorcc::characterise {

using spice::Batch;
using spice::Point;
using spice::Waveform;

const char* senseName(Sense sense) {
  switch (sense) {
    case Sense::positive: return "positive_unate";
    case Sense::negative: return "negative_unate";
    case Sense::non: return "non_unate";
  }
  return "";
}

Thresholds thresholdsOf(const liberty::HeaderInfo& header) {
  Thresholds thresholds;
  thresholds.inputRise = header.inputThresholdRise / 100;
  thresholds.inputFall = header.inputThresholdFall / 100;
  thresholds.delayRise = header.outputThresholdRise / 100;
  thresholds.delayFall = header.outputThresholdFall / 100;
  thresholds.slewLowerRise = header.slewLowerRise / 100;
  thresholds.slewUpperRise = header.slewUpperRise / 100;
  thresholds.slewLowerFall = header.slewLowerFall / 100;
  thresholds.slewUpperFall = header.slewUpperFall / 100;
  thresholds.slewDerate = header.slewDerate;
  return thresholds;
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
        arc.states.push_back(side);
        arc.cases.push_back({side, true, atHigh, state});
        arc.cases.push_back({side, false, atLow, state});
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

static void checkStates(const Arc& arc, const std::vector<size_t>& states) {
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

bool statesClose(const std::vector<double>& a, const std::vector<double>& b, double share, double floor) {
  if (a.size() != b.size() || a.empty()) throw Error("merge: two states have different or no table entries");
  for (size_t k = 0; k < a.size(); ++k) {
    if (!std::isfinite(a[k]) || !std::isfinite(b[k])) throw Error("merge: a table entry is not finite");
    if (std::fabs(a[k] - b[k]) > std::max(share * std::max(std::fabs(a[k]), std::fabs(b[k])), floor)) return false;
  }
  return true;
}

std::vector<std::vector<size_t>> mergeStates(const std::vector<std::vector<double>>& entries, double share,
                                             double floor) {
  std::vector<std::vector<size_t>> groups;
  for (size_t state = 0; state < entries.size(); ++state) {
    bool placed = false;
    for (auto& group : groups) {
      bool close = true;
      for (size_t member : group) close = close && statesClose(entries[member], entries[state], share, floor);
      if (close) {
        group.push_back(state);
        placed = true;
        break;
      }
    }
    if (!placed) groups.push_back({state});
  }
  return groups;
}

DisableDeck readDisableDeck(const std::string& text) {
  DisableDeck deck;
  bool resistor = false;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    if (tokens.empty()) continue;
    if (tokens[0] == ".param" && tokens.size() == 4 && tokens[2] == "=") {
      double* slot = tokens[1] == "pull_ohm" ? &deck.pullOhm : tokens[1] == "disable_move" ? &deck.move : nullptr;
      if (!slot) continue;
      // Read a SPICE number with its scale suffix (10k, 1meg)
      size_t used = 0;
      try {
        *slot = std::stod(tokens[3], &used);
      } catch (const std::exception&) {
        used = tokens[3].size() + 1;
      }
      std::string suffix = tokens[3].substr(std::min(used, tokens[3].size()));
      std::transform(suffix.begin(), suffix.end(), suffix.begin(), ::tolower);
      static const std::map<std::string, double> scales = {{"", 1},     {"t", 1e12}, {"g", 1e9},  {"meg", 1e6},
                                                           {"k", 1e3},  {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9},
                                                           {"p", 1e-12}, {"f", 1e-15}};
      auto scale = scales.find(suffix);
      if (used > tokens[3].size() || scale == scales.end() || !(*slot > 0))
        throw Error("disable deck: " + tokens[1] + " is not a positive number");
      *slot *= scale->second;
    }
    if (tokens.size() == 4 && tokens[0] == "Rpull_{{output}}" && tokens[1] == "{{output}}" && tokens[3] == "{pull_ohm}")
      resistor = true;
  }
  if (!resistor) throw Error("disable deck: no pull resistor Rpull_{{output}} from {{output}} of value {pull_ohm}");
  if (deck.pullOhm == 0) throw Error("disable deck: no .param pull_ohm");
  if (deck.move == 0) throw Error("disable deck: no .param disable_move");
  if (deck.move >= 0.5) throw Error("disable deck: disable_move must be below half of VDD");
  return deck;
}

void checkFloating(const CellSpec& cell, const OutputPin& output, const std::vector<std::map<std::string, bool>>& vectors,
                   const std::vector<double>& pulledLow, const std::vector<double>& pulledHigh, double vdd) {
  if (!output.threeState) throw Error(cell.name + ": " + output.name + " is no three-state output");
  size_t row = 0;
  for (const auto& vector : vectors) {
    if (!output.threeState->evaluate(vector)) continue;
    if (row >= pulledLow.size() || row >= pulledHigh.size())
      throw Error(cell.name + ": no pulled voltage of " + output.name + " at " + whenString(vector));
    double low = pulledLow[row], high = pulledHigh[row];
    if (!(low < 0.1 * vdd) || !(high > 0.9 * vdd))
      throw Error(cell.name + ": " + output.name + " at " + whenString(vector) + " sits at " + std::to_string(low) +
                  " V pulled low and " + std::to_string(high) + " V pulled high, so it does not float");
    ++row;
  }
  if (row == 0) throw Error(cell.name + ": " + output.name + " is never off, so its float was not checked");
  if (row != pulledLow.size() || row != pulledHigh.size())
    throw Error(cell.name + ": more pulled voltages of " + output.name + " than vectors in which it is off");
}

void checkTruthTable(const CellSpec& cell, const std::vector<std::map<std::string, bool>>& vectors,
                     const std::vector<std::map<std::string, double>>& outputVolts, double vdd) {
  if (vectors.size() != outputVolts.size()) throw Error(cell.name + ": truth table sizes differ");
  if (vectors.empty()) throw Error(cell.name + ": empty truth table");
  for (size_t row = 0; row < vectors.size(); ++row) {
    for (const auto& output : cell.outputs) {
      if (output.threeState && output.threeState->evaluate(vectors[row])) continue;
      auto found = outputVolts[row].find(output.name);
      if (found == outputVolts[row].end())
        throw Error(cell.name + ": no voltage for " + output.name + " at " + whenString(vectors[row]));
      double volts = found->second;
      bool expected = output.function.evaluate(vectors[row]);
      bool high = volts > 0.9 * vdd, low = volts < 0.1 * vdd;
      if (!high && !low)
        throw Error(cell.name + ": " + output.name + " sits at " + std::to_string(volts) + " V at " +
                    whenString(vectors[row]) + ", neither level");
      if (high != expected)
        throw Error(cell.name + ": " + output.name + " is " + (high ? "1" : "0") + " at " + whenString(vectors[row]) +
                    " but its function \"" + output.function.text() + "\" gives " + (expected ? "1" : "0"));
    }
  }
}

namespace {

struct CellRun {
  CellSpec spec;
  std::filesystem::path netlist;
  std::string circuit;
  std::string circuitLeakage;
  std::string circuitEnable, circuitDisable, circuitDriven;  // three-state cells only
  std::vector<Arc> arcs;
  std::vector<Grid> grids;
  std::vector<ArcResult> results;
  std::vector<bool> done;
  std::string failure;
  size_t points = 0;
  std::vector<std::map<std::string, bool>> vectors;  // static input states
  Batch statics, floating;
  std::vector<Batch> capacitance;
  Batch function, pins;  // flip-flops: the stored-value check and the runs of each input alone
  std::vector<ConstraintResult> constraints;
};

std::string vin(const std::string& pin) { return "Vin_" + pin; }

// Circuits of a cell: the plain one; the three-state output preset to a rail
// for enable arcs or pulled for disable arcs; or that output driven like an
// input, for its capacitance with the driver off
enum class Deck { plain, enable, disable, outputDriven };

const OutputPin& threeStateOutput(const CellSpec& cell) {
  for (const auto& output : cell.outputs)
    if (output.threeState) return output;
  throw Error(cell.name + ": no three-state output");
}

std::string renderCircuit(const CellSpec& cell, const std::filesystem::path& decks, double vdd,
                          const std::string& options, Deck deck = Deck::plain) {
  std::string drivers, loads, ports;
  auto driver = [](const std::string& pin) {
    return vin(pin) + " " + pin + " 0 pwl(0 {from_" + pin + "} {t0} {from_" + pin + "} {t0+slew/0.6} {to_" + pin +
           "})\n";
  };
  // A flip-flop's inputs follow a preset sequence before their measured ramps
  if (cell.ff) {
    std::string wave = spice::readText(decks / "sequence.sp");
    for (const auto& pin : cell.inputs) drivers += spice::render(wave, {{"pin", pin}}) + "\n";
  } else {
    for (const auto& pin : cell.inputs) drivers += driver(pin);
  }
  if (deck != Deck::plain) threeStateOutput(cell);
  for (const auto& output : cell.outputs) {
    if (deck == Deck::outputDriven && output.threeState) {
      drivers += driver(output.name);
      continue;
    }
    loads += "Vload_" + output.name + " " + output.name + " " + output.name + "_load 0\n";
    loads += "Cload_" + output.name + " " + output.name + "_load 0 {load_" + output.name + "}\n";
    if (output.threeState && (deck == Deck::enable || deck == Deck::disable))
      loads += "\n" + spice::render(spice::readText(decks / (deck == Deck::enable ? "three_state_enable.sp"
                                                                                    : "three_state_disable.sp")),
                                    {{"output", output.name}});
  }
  for (const auto& port : cell.ports) ports += (ports.empty() ? "" : " ") + port;
  return spice::render(spice::readText(decks / "cell.sp"),
                       {{"cell", cell.name},
                        {"netlist", "{{netlist}}"},
                        {"params", "{{params}}"},
                        {"options", options},
                        {"drivers", drivers},
                        {"vdd", spice::spiceNumber(vdd)},
                        {"ports", ports},
                        {"loads", loads}});
}

// Smallest load on an output that no arc is measuring, in farads
constexpr double idleLoad = 1e-18;

Point basePoint(const CellSpec& cell) {
  Point point;
  point.params["slew"] = 1e-10;
  point.params["t0"] = 1e-10;
  for (const auto& pin : cell.inputs) point.params["from_" + pin] = point.params["to_" + pin] = 0;
  for (const auto& output : cell.outputs) point.params["load_" + output.name] = idleLoad;
  return point;
}

std::string pointName(double slewNs, double loadPf) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "s%.6g_l%.6g", slewNs, loadPf);
  return buffer;
}


const OutputPin& outputOf(const CellSpec& cell, const std::string& name) {
  for (const auto& output : cell.outputs)
    if (output.name == name) return output;
  throw Error(cell.name + ": no output " + name);
}

// Output capacitance that a table's load index holds beyond the run's ideal load, in pF
double ownCapacitance(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase) {
  const OutputPin& output = outputOf(cell, arc.output);
  return arcCase.outputRising ? output.ownRise : output.ownFall;
}

// The stored value that puts a flip-flop's output at a level
bool storedFor(const CellSpec& cell, bool level) {
  const OutputPin& output = cell.outputs.front();
  return output.function.evaluate({{cell.ff->state, true}, {cell.ff->stateNegated, false}}) == level;
}

// A flip-flop arc: the preset leaves the output at the other level and the
// side inputs at the case's levels, then the pin's ramp starts at t0
Point flopArcPoint(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase, double slewNs, double loadPf,
                   const Settings& settings) {
  double vdd = settings.setup.vdd;
  FlopPins pins = flopPins(cell);
  double slew = slewNs * 1e-9, load = loadPf > 0 ? loadPf * 1e-12 : idleLoad;
  auto state = arcCase.side;
  state[arc.pin] = !arcCase.inputRising;
  if (!state.count(pins.clock)) state[pins.clock] = false;
  if (!state.count(pins.clear)) state[pins.clear] = pins.clearInactive;
  Sequence sequence = presetSequence(cell, storedFor(cell, !arcCase.outputRising), state);
  double t0 = measuredStart(cell, load);
  sequence[arc.pin].ramps = {{t0, slew, arcCase.inputRising ? vdd : 0}};

  Point point;
  point.params = sequenceParams(cell, sequence, vdd);
  point.params["slew"] = slew;
  point.params["t0"] = t0;
  point.params["load_" + arc.output] = load;
  double settle = 5 * cell.windowKohm * 1e3 * (load + 5e-15);
  point.params["tstep"] = std::clamp((slew / 0.6 + settle) / 300, 1e-12, 20e-12);
  point.params["tstop"] = t0 + slew / 0.6 + 0.3e-9 + settle;
  point.params["preset_settled"] = 1;
  point.id = arc.pin + "-" + arc.output + (arcCase.inputRising ? "-r-" : "-f-") + whenString(arcCase.side) + "-" +
             pointName(slewNs, loadPf);
  point.vectors = {"v(" + arc.pin + ")", "v(" + arc.output + ")", "i(Vvpwr)", "i(Vvpb)",
                   "i(Vload_" + arc.output + ")", "i(" + vin(arc.pin) + ")"};
  return point;
}

Point arcPoint(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase, double slewNs, double loadPf,
               const Settings& settings) {
  if (cell.ff) return flopArcPoint(cell, arc, arcCase, slewNs, loadPf, settings);
  double vdd = settings.setup.vdd;
  Point point = basePoint(cell);
  double external = loadPf - ownCapacitance(cell, arc, arcCase);
  if (loadPf > 0 && !(external > 0))
    throw Error(cell.name + ": load index " + std::to_string(loadPf) + " pF of " + arc.output +
                " is no larger than its own capacitance");
  double slew = slewNs * 1e-9, load = std::max(external, 0.0) * 1e-12, t0 = settings.startNs * 1e-9;
  point.params["slew"] = slew;
  point.params["t0"] = t0;
  for (const auto& [pin, level] : arcCase.side) point.params["from_" + pin] = point.params["to_" + pin] = level ? vdd : 0;
  point.params["from_" + arc.pin] = arcCase.inputRising ? 0 : vdd;
  point.params["to_" + arc.pin] = arcCase.inputRising ? vdd : 0;
  point.params["load_" + arc.output] = load;
  // The deck ignores own_ but the cache key must hold it, since the vectors scale with it
  if (outputOf(cell, arc.output).threeState) point.params["own_" + arc.output] = ownCapacitance(cell, arc, arcCase) * 1e-12;
  // An enabled output starts at the other rail; a released one is pulled toward it
  if (arc.type == TimingType::threeStateEnable) point.params["preset_" + arc.output] = arcCase.outputRising ? 0 : vdd;
  if (arc.type == TimingType::threeStateDisable) point.params["pull_to_" + arc.output] = arcCase.outputRising ? vdd : 0;
  // Window and step follow the ramp and a guessed drive resistance; the runner doubles a short window
  // Allow 5 fF of the cell's own nodes, which dominate the settling at the smallest loads
  double settle = 5 * cell.windowKohm * 1e3 * (load + 5e-15);
  point.params["tstep"] = std::clamp((slew / 0.6 + settle) / 300, 1e-12, 20e-12);
  point.params["tstop"] = t0 + slew / 0.6 + 0.3e-9 + settle;
  point.id = arc.pin + "-" + arc.output + (arcCase.inputRising ? "-r-" : "-f-") + whenString(arcCase.side) + "-" +
             pointName(slewNs, loadPf);
  point.vectors = {"v(" + arc.pin + ")", "v(" + arc.output + ")", "i(Vvpwr)", "i(Vvpb)",
                   "i(Vload_" + arc.output + ")", "i(" + vin(arc.pin) + ")"};
  for (const auto& output : cell.outputs)
    if (output.name != arc.output) point.vectors.push_back("v(" + output.name + ")");
  return point;
}

// Change this with arcMeasure's results, so that the cache keeps none from before
const char* const arcMeasureKey = "arc 3: vectors from the end of the coupling dip, knots at the output levels, points by area";
const char* const disableMeasureKey = "disable 1: input threshold to a move of disable_move x VDD from the level at t0";
const char* const flopMeasureKey =
    "arc 3 on a flip-flop: vector times and reference_time counted from an edge start at startNs";
const char* const ownMeasureKey =
    "arc 3 on a three-state output: vectors and load energy of the table's load, own capacitance included";

spice::Measure arcMeasure(const Arc& arc, const ArcCase& arcCase, const Settings& settings, double disableMove,
                          double ownPf) {
  double vdd = settings.setup.vdd;
  Thresholds thresholds = settings.thresholds;
  double settleShare = settings.settleShare;
  double chargeShare = settings.chargeShare;
  double shapeShare = settings.shapeShare, shapeFloor = settings.shapeFloor;
  size_t vectorPoints = settings.vectorPoints;
  double vectorAreaShare = settings.vectorAreaShare;
  double startS = settings.startNs * 1e-9;
  bool released = arc.type == TimingType::threeStateDisable;
  return [=](const Point& point, const Waveform& wave) {
    const auto& time = wave.time;
    const auto& input = wave.column("v(" + arc.pin + ")");
    const auto& output = wave.column("v(" + arc.output + ")");
    double t0 = point.params.at("t0");
    double load = point.params.at("load_" + arc.output);
    // The vector charges the table's load, own capacitance included, as OpenSTA integrates it
    double tableLoad = load + ownPf * 1e-12;
    bool rising = arcCase.outputRising;
    double inputLevel = (arcCase.inputRising ? thresholds.inputRise : thresholds.inputFall) * vdd;

    // A flip-flop's preset must have settled its output before the edge
    double outputFrom = valueAt(time, output, t0);
    if (point.params.count("preset_settled") && !atRail({outputFrom}, vdd, settleShare))
      throw Error("point " + point.id + ": the preset left " + arc.output + " at " + std::to_string(outputFrom) +
                  " V when the edge starts");

    // A released output is timed to its move through the pull resistor
    double target = outputFrom + (rising ? disableMove : -disableMove) * vdd;
    if (released) {
      double reached = outputFrom;
      for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= t0) reached = rising ? std::max(reached, output[i]) : std::min(reached, output[i]);
      if (rising ? reached < target : reached > target)
        throw spice::WindowTooShort(arc.output + " released from " + std::to_string(outputFrom) + " V reached only " +
                                    std::to_string(reached) + " V of " + std::to_string(target) + " V");
    } else if (!settled(output, rising, vdd, settleShare)) {
      throw spice::WindowTooShort("output at " + std::to_string(output.back()) + " V at the end of the window");
    }

    // Run until every other output has settled too, because the supply
    // energy must hold their switching as well (fa_2's SUM follows COUT)
    for (size_t column = 6; column < wave.names.size(); ++column) {
      const auto& other = wave.column(wave.names[column]);
      if (!atRail(other, vdd, settleShare))
        throw spice::WindowTooShort(wave.names[column] + " at " + std::to_string(other.back()) +
                                    " V at the end of the window");
    }
    double inputMid = crossing(time, input, inputLevel, arcCase.inputRising, t0);
    boost::json::object result;
    if (released) {
      result["delay"] = crossing(time, output, target, rising, t0) - inputMid;
      result["transition"] = 0.0;
    } else {
      EdgeTiming timing = measureEdge(time, input, output, arcCase.inputRising, rising, vdd, thresholds, t0);
      result["delay"] = timing.delay;
      result["transition"] = timing.transition;

      // Output current to the end of the window, by which the output has settled
      // The vector starts where the output comes back to its first level after
      // the input's coupling has pushed it the other way, because prima reads a
      // vector as current against voltage and gave negative delays on that dip.
      // No charge is lost, since the output is back where it began there.
      double vectorFrom = vectorStart(time, output, rising, vdd, thresholds, t0);
      auto knots = levelKnots(time, output, rising, vdd, tableLoad, thresholds, t0);
      std::vector<double> current = wave.column("i(Vload_" + arc.output + ")");
      for (double& value : current) value *= tableLoad / load;
      CurrentVector vector =
          resampleVector(time, current, vectorFrom, time.back(), vectorPoints, knots, vectorAreaShare);
      checkCharge(vectorCharge(vector), tableLoad * (output.back() - valueAt(time, output, vectorFrom)), chargeShare,
                  "point " + point.id);
      checkVectorShape(vector, tableLoad, vdd, rising, thresholds, inputMid, timing, shapeShare, shapeFloor,
                       "point " + point.id);
      // Count a flip-flop's vector from an edge that starts at startNs, as a
      // combinational cell's does, because OpenSTA keeps one reference_time
      // per slew and a flip-flop's preset before t0 grows with the load
      double shift = t0 - startS;
      boost::json::array vectorTime, vectorCurrent;
      for (double t : vector.time) vectorTime.push_back(t - shift);
      for (double i : vector.current) vectorCurrent.push_back(i);
      result["vector_time"] = vectorTime;
      result["vector_current"] = vectorCurrent;
    }

    // Receiver charge up to the input's delay threshold and from there to the end of the ramp
    double rampEnd = t0 + point.params.at("slew") / 0.6;
    const auto& pinCurrent = wave.column("i(" + vin(arc.pin) + ")");
    std::vector<double> into(pinCurrent.size());
    for (size_t i = 0; i < into.size(); ++i) into[i] = -pinCurrent[i];
    double start = valueAt(time, input, t0), end = valueAt(time, input, rampEnd);
    double c1 = integrate(time, into, t0, inputMid) / (inputLevel - start);
    double c2 = integrate(time, into, inputMid, rampEnd) / (end - inputLevel);

    // Supply energy less leakage and the charge that the table's load takes
    // from the supply, a three-state output's own capacitance included,
    // because OpenSTA counts that in the net's switching power. A released
    // output's load is charged by the pull resistor instead.
    const auto& pwr = wave.column("i(Vvpwr)");
    const auto& pb = wave.column("i(Vvpb)");
    std::vector<double> drawn(time.size());
    for (size_t i = 0; i < time.size(); ++i) drawn[i] = -(pwr[i] + pb[i]) * vdd;
    double tEnd = time.back();
    double supply = integrate(time, drawn, t0, tEnd);
    double leakage = valueAt(time, drawn, t0) * (inputMid - t0) + drawn.back() * (tEnd - inputMid);
    double swing = output.back() - outputFrom;
    double loadEnergy = swing > 0 && !released ? tableLoad * vdd * swing : 0;
    result["energy"] = supply - leakage - loadEnergy;
    result["reference_time"] = inputMid - (t0 - startS);
    result["c1"] = c1;
    result["c2"] = c2;
    return result;
  };
}

using Owners = std::vector<std::pair<const Arc*, const ArcCase*>>;

// Add every case of an arc at each point, remembering whose each point is
void addArcPoints(Batch& batch, Owners& owners, const CellSpec& cell, const Arc& arc,
                  const std::vector<std::pair<double, double>>& at, const Settings& settings) {
  for (const auto& [slew, load] : at)
    for (const auto& arcCase : arc.cases) {
      batch.points.push_back(arcPoint(cell, arc, arcCase, slew, load, settings));
      owners.push_back({&arc, &arcCase});
    }
}

// Measures each point as its own arc and case, found by the point's id
spice::Measure ownersMeasure(Owners owners, const std::vector<Point>& points, const Settings& settings,
                             const CellSpec& cell) {
  std::unordered_map<std::string, size_t> index;
  for (size_t i = 0; i < points.size(); ++i)
    if (!index.emplace(points[i].id, i).second) throw Error("two points share the id " + points[i].id);
  if (owners.size() != points.size()) throw Error("points and their arcs differ in number");
  double move = 0;
  for (const auto& [arc, arcCase] : owners)
    if (arc->type == TimingType::threeStateDisable && move == 0)
      move = readDisableDeck(spice::readText(settings.decks / "three_state_disable.sp")).move;
  std::vector<double> own;
  for (const auto& [arc, arcCase] : owners) own.push_back(ownCapacitance(cell, *arc, *arcCase));
  return [owners = std::move(owners), index = std::move(index), own = std::move(own), &settings, move](
             const Point& point, const Waveform& wave) {
    auto found = index.find(point.id);
    if (found == index.end()) throw Error("point " + point.id + " has no arc");
    const auto& [arc, arcCase] = owners[found->second];
    return arcMeasure(*arc, *arcCase, settings, move, own[found->second])(point, wave);
  };
}

struct ArcPoints {
  size_t cell, arc;
  std::vector<std::pair<double, double>> at;  // slew ns, load pF
  size_t first;                               // first point index in the batch
  size_t batch = 0;                           // which of the cell's batches
};

const TimingType timingTypes[] = {TimingType::combinational, TimingType::threeStateEnable,
                                  TimingType::threeStateDisable, TimingType::risingEdge, TimingType::clear};

// The batch suffix, circuit and measurement of each timing type
std::string batchSuffix(TimingType type) {
  return type == TimingType::combinational ? "" : std::string("-") + timingTypeName(type);
}

const std::string& circuitOf(const std::string& plain, const std::string& enable, const std::string& disable,
                             TimingType type) {
  const std::string& circuit =
      type == TimingType::threeStateEnable ? enable : type == TimingType::threeStateDisable ? disable : plain;
  if (circuit.empty()) throw Error(std::string("no circuit for ") + timingTypeName(type) + " arcs");
  return circuit;
}

const char* measureKeyOf(TimingType type, bool threeStateOutput) {
  if (type == TimingType::threeStateDisable) return disableMeasureKey;
  if (type == TimingType::risingEdge || type == TimingType::clear) return flopMeasureKey;
  return threeStateOutput ? ownMeasureKey : arcMeasureKey;
}

OutputVector vectorOf(const boost::json::object& result) {
  OutputVector vector;
  vector.referenceTime = result.at("reference_time").as_double() * 1e9;
  for (const auto& t : result.at("vector_time").as_array()) vector.time.push_back(t.to_number<double>() * 1e9);
  for (const auto& i : result.at("vector_current").as_array()) vector.current.push_back(i.to_number<double>() * 1e3);
  return vector;
}

}  // namespace

// The tied states' slews of an output edge, or its own zero entry for an edge that a clear never makes
static std::pair<double, double> tiedSlewsOf(const std::vector<std::pair<double, double>>& states, double entry,
                                             double share, double floor) {
  if (states.empty()) return {entry, entry};
  return tiedSlews(states, share, floor);
}

bool arcRises(const Arc& arc) {
  return std::any_of(arc.cases.begin(), arc.cases.end(), [](const ArcCase& arcCase) { return arcCase.outputRising; });
}

bool arcFalls(const Arc& arc) {
  return std::any_of(arc.cases.begin(), arc.cases.end(), [](const ArcCase& arcCase) { return !arcCase.outputRising; });
}

std::map<std::pair<double, double>, Slowest> collect(const Arc& arc, const std::vector<boost::json::object>& results,
                                                     size_t first, const std::vector<std::pair<double, double>>& at,
                                                     const std::vector<size_t>& states) {
  checkStates(arc, states);
  std::vector<bool> member(arc.states.size(), false);
  for (size_t state : states) member[state] = true;
  size_t cases = arc.cases.size();
  std::string name = "arc " + arc.pin + " to " + arc.output + " (" + senseName(arc.sense) + ")";
  if (first + at.size() * cases > results.size()) throw Error(name + ": fewer results than points");

  // Read one figure of a case, failing on a missing one
  auto figure = [&](size_t p, size_t c, const char* key) {
    const auto& result = results[first + p * cases + c];
    const auto* value = result.if_contains(key);
    if (!value || !value->is_number())
      throw Error(name + ": no " + key + " for state " + whenString(arc.cases[c].side) + " at slew " +
                  std::to_string(at[p].first) + " ns, load " + std::to_string(at[p].second) + " pF");
    return value->to_number<double>();
  };

  std::map<std::pair<double, double>, Slowest> out;
  for (size_t p = 0; p < at.size(); ++p) {
    std::vector<double> rise, fall, inputRise, inputFall;
    std::vector<size_t> riseIndex, fallIndex, inputRiseIndex, inputFallIndex;
    Slowest& entry = out[at[p]];
    for (size_t c = 0; c < cases; ++c) {
      if (!member[arc.cases[c].state]) continue;
      double delay = figure(p, c, "delay");
      (arc.cases[c].outputRising ? entry.riseStates : entry.fallStates)
          .push_back({delay * 1e9, figure(p, c, "transition") * 1e9});
      (arc.cases[c].outputRising ? rise : fall).push_back(delay);
      (arc.cases[c].outputRising ? riseIndex : fallIndex).push_back(c);
      (arc.cases[c].inputRising ? inputRise : inputFall).push_back(delay);
      (arc.cases[c].inputRising ? inputRiseIndex : inputFallIndex).push_back(c);
    }
    // A clear moves its output one way only; every other group gives both edges
    if ((rise.empty() && arcRises(arc)) || (fall.empty() && arcFalls(arc)) || (rise.empty() && fall.empty()))
      throw Error(name + ": the states of a group do not give both output edges");
    // Take each output edge's figures from its slowest case
    auto take = [&](const std::vector<double>& delays, const std::vector<size_t>& index, double& delay,
                    double& transition, double& power, int& slowestCase, OutputVector& vector) {
      if (delays.empty()) return;
      size_t c = index[slowest(delays)];
      delay = figure(p, c, "delay") * 1e9;
      transition = figure(p, c, "transition") * 1e9;
      power = figure(p, c, "energy") * 1e12;
      slowestCase = int(c);
      // A released output has no vector, and an enable or disable arc has one input edge
      if (results[first + p * cases + c].contains("vector_time")) vector = vectorOf(results[first + p * cases + c]);
    };
    take(rise, riseIndex, entry.riseDelay, entry.riseTransition, entry.risePower, entry.riseCase, entry.riseVector);
    take(fall, fallIndex, entry.fallDelay, entry.fallTransition, entry.fallPower, entry.fallCase, entry.fallVector);
    if (!inputRise.empty()) {
      size_t inRise = inputRiseIndex[slowest(inputRise)];
      entry.c1InputRise = figure(p, inRise, "c1") * 1e12;
      entry.c2InputRise = figure(p, inRise, "c2") * 1e12;
    }
    if (!inputFall.empty()) {
      size_t inFall = inputFallIndex[slowest(inputFall)];
      entry.c1InputFall = figure(p, inFall, "c1") * 1e12;
      entry.c2InputFall = figure(p, inFall, "c2") * 1e12;
    }
  }
  return out;
}

// Fails the cells that a runner error names, or every open cell when it names none
static void failCells(std::vector<CellRun>& runs, const std::string& message) {
  bool named = false;
  for (auto& run : runs)
    if (run.failure.empty() && message.find(run.spec.name + "/") != std::string::npos) {
      run.failure = message;
      named = true;
    }
  if (!named)
    for (auto& run : runs)
      if (run.failure.empty()) run.failure = message;
}

static Table makeTable(const Grid& grid) {
  Table table;
  table.index1 = grid.slews;
  table.index2 = grid.loads;
  table.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0));
  return table;
}

// Reads a cell's description, netlist, area, arcs and kit grids
static CellRun prepareCell(const std::string& name, const Settings& settings) {
  double vdd = settings.setup.vdd;
  CellRun run;
  run.spec = readCellSpec(settings.cells / (name + ".toml"));
  if (run.spec.name != name) throw Error(name + ": description names " + run.spec.name);
  run.netlist = std::filesystem::absolute(settings.netlistFile.empty() ? settings.netlists / (name + ".spice")
                                                                       : settings.netlistFile);
  run.spec.ports = subcktPorts(spice::readText(run.netlist), name);
  run.spec.areaUm2 = lefArea(settings.lef, name);
  checkCell(run.spec);
  run.circuit = renderCircuit(run.spec, settings.decks, vdd, "");
  // Lower gmin so that its currents do not swamp the leakage. A flip-flop
  // reaches its state by a transient, which gear integration keeps free of
  // the trapezoidal rule's ringing on the supply currents at large steps.
  run.circuitLeakage = renderCircuit(run.spec, settings.decks, vdd,
                                     run.spec.ff ? ".option gmin=1e-15 method=gear" : ".option gmin=1e-15");
  for (const auto& output : run.spec.outputs) {
    if (!output.threeState) continue;
    run.circuitEnable = renderCircuit(run.spec, settings.decks, vdd, "", Deck::enable);
    run.circuitDisable = renderCircuit(run.spec, settings.decks, vdd, "", Deck::disable);
    run.circuitDriven = renderCircuit(run.spec, settings.decks, vdd, "", Deck::outputDriven);
    readDisableDeck(spice::readText(settings.decks / "three_state_disable.sp"));
  }
  std::vector<std::string> unswitched;
  run.arcs = run.spec.ff ? flopArcs(run.spec) : findArcs(run.spec, &unswitched);
  if (run.arcs.empty()) {
    std::string pairs;
    for (const auto& pair : unswitched) pairs += (pairs.empty() ? "" : ", ") + pair;
    throw Error(name + ": no timing arc, since no side state lets an input switch an output (" + pairs + ")");
  }
  for (const auto& arc : run.arcs) {
    Grid grid = settings.grid(name, arc.output, arc.pin);
    if (grid.slews.size() < 2 || grid.loads.size() < 2) throw Error(name + ": grid too small");
    run.grids.push_back(grid);
    ArcResult result;
    result.arc = arc;
    run.results.push_back(result);
  }
  run.done.assign(run.arcs.size(), false);
  return run;
}

// Operating point of every input vector, for the truth table and leakage
static Batch staticBatch(CellRun& run, double vdd) {
  Batch batch;
  batch.name = run.spec.name + "/static";
  batch.circuit = run.circuitLeakage;
  batch.netlist = run.netlist;
  run.vectors = allVectors(run.spec.inputs);
  for (const auto& vector : run.vectors) {
    Point point = basePoint(run.spec);
    for (const auto& [pin, level] : vector) point.params["from_" + pin] = point.params["to_" + pin] = level ? vdd : 0;
    point.analysis = "op";
    point.id = "static-" + whenString(vector);
    for (const auto& output : run.spec.outputs) point.vectors.push_back("v(" + output.name + ")");
    point.vectors.push_back("i(Vvpwr)");
    point.vectors.push_back("i(Vvpb)");
    batch.points.push_back(point);
  }
  auto outputs = run.spec.outputs;
  batch.measure = [outputs, vdd](const Point&, const Waveform& wave) {
    boost::json::object result;
    for (const auto& output : outputs) result["v_" + output.name] = wave.column("v(" + output.name + ")").at(0);
    result["leakage"] = -(wave.column("i(Vvpwr)").at(0) + wave.column("i(Vvpb)").at(0)) * vdd;
    return result;
  };
  return batch;
}

// A three-state output pulled to either rail in every vector that turns its driver off
static Batch floatingBatch(const CellRun& run, double vdd) {
  Batch batch;
  batch.name = run.spec.name + "/floating";
  batch.circuit = run.circuitDisable;
  batch.netlist = run.netlist;
  const OutputPin& output = threeStateOutput(run.spec);
  for (double rail : {0.0, vdd})
    for (const auto& vector : run.vectors) {
      if (!output.threeState->evaluate(vector)) continue;
      Point point = basePoint(run.spec);
      for (const auto& [pin, level] : vector) point.params["from_" + pin] = point.params["to_" + pin] = level ? vdd : 0;
      point.params["pull_to_" + output.name] = rail;
      point.analysis = "op";
      point.id = std::string(rail > 0 ? "pulled-high-" : "pulled-low-") + whenString(vector);
      point.vectors = {"v(" + output.name + ")"};
      batch.points.push_back(point);
    }
  batch.measure = [](const Point&, const Waveform& wave) {
    return boost::json::object{{"volts", wave.column(wave.names.at(0)).at(0)}};
  };
  return batch;
}

// Pin capacitance: charge over swing on a slow edge, outputs unloaded, in
// every sensitising state of the arcs of one type. An enable edge starts its
// output at the other rail, and a released output is not waited for.
static Batch capacitanceBatch(const CellRun& run, const Settings& settings, TimingType type) {
  double vdd = settings.setup.vdd;
  Batch batch;
  batch.name = run.spec.name + "/capacitance" + batchSuffix(type);
  batch.circuit = type == TimingType::threeStateEnable ? run.circuitEnable : run.circuit;
  batch.netlist = run.netlist;
  for (const auto& arc : run.arcs) {
    if (arc.output != run.spec.outputs.front().name || arc.type != type) continue;
    for (const auto& arcCase : arc.cases) {
      Point point = arcPoint(run.spec, arc, arcCase, settings.capacitanceSlewNs, 0, settings);
      point.params["load_" + arc.output] = idleLoad;
      point.id = "cap-" + point.id;
      point.vectors = {"v(" + arc.pin + ")", "v(" + arc.output + ")", "i(" + vin(arc.pin) + ")"};
      batch.points.push_back(point);
    }
  }
  bool released = type == TimingType::threeStateDisable;
  batch.measure = [vdd, &settings, released](const Point& point, const Waveform& wave) {
    const auto& output = wave.column(wave.names.at(1));
    const auto& current = wave.column(wave.names.at(2));
    std::string pin = wave.names.at(0).substr(2, wave.names.at(0).size() - 3);
    bool rising = point.params.at("to_" + pin) > point.params.at("from_" + pin);
    double outputStart = valueAt(wave.time, output, point.params.at("t0"));
    bool outputRising = outputStart < 0.5 * vdd;
    if (!released && !settled(output, outputRising, vdd, settings.settleShare))
      throw spice::WindowTooShort("output not settled in the capacitance run");
    std::vector<double> into(current.size());
    for (size_t i = 0; i < current.size(); ++i) into[i] = -current[i];
    double charge = integrate(wave.time, into, point.params.at("t0"), wave.time.back());
    boost::json::object result;
    result["capacitance"] = (rising ? charge : -charge) / vdd;
    return result;
  };
  return batch;
}

// A three-state output's capacitance with its driver off: the output driven
// by a ramp like an input, in every vector that turns the driver off
static Batch drivenOutputBatch(const CellRun& run, const Settings& settings) {
  double vdd = settings.setup.vdd;
  Batch batch;
  batch.name = run.spec.name + "/capacitance-off";
  batch.circuit = run.circuitDriven;
  batch.netlist = run.netlist;
  const OutputPin& output = threeStateOutput(run.spec);
  double slew = settings.capacitanceSlewNs * 1e-9, t0 = settings.startNs * 1e-9;
  for (bool rising : {true, false})
    for (const auto& vector : run.vectors) {
      if (!output.threeState->evaluate(vector)) continue;
      Point point = basePoint(run.spec);
      point.params.erase("load_" + output.name);
      for (const auto& [pin, level] : vector) point.params["from_" + pin] = point.params["to_" + pin] = level ? vdd : 0;
      point.params["from_" + output.name] = rising ? 0 : vdd;
      point.params["to_" + output.name] = rising ? vdd : 0;
      point.params["slew"] = slew;
      point.params["t0"] = t0;
      point.params["tstep"] = std::clamp(slew / 0.6 / 300, 1e-12, 20e-12);
      point.params["tstop"] = t0 + slew / 0.6 + 0.5e-9;
      point.id = "cap-off-" + output.name + (rising ? "-r-" : "-f-") + whenString(vector);
      point.vectors = {"v(" + output.name + ")", "i(" + vin(output.name) + ")"};
      batch.points.push_back(point);
    }
  batch.measure = [vdd](const Point& point, const Waveform& wave) {
    const auto& current = wave.column(wave.names.at(1));
    std::string pin = wave.names.at(0).substr(2, wave.names.at(0).size() - 3);
    bool rising = point.params.at("to_" + pin) > point.params.at("from_" + pin);
    std::vector<double> into(current.size());
    for (size_t i = 0; i < current.size(); ++i) into[i] = -current[i];
    double charge = integrate(wave.time, into, point.params.at("t0"), wave.time.back());
    return boost::json::object{{"capacitance", (rising ? charge : -charge) / vdd}};
  };
  return batch;
}

// A flip-flop point of a preset sequence alone, its output lightly loaded
static Point flopPoint(const CellSpec& cell, const Sequence& sequence, double stop, const Settings& settings) {
  Point point;
  point.params = sequenceParams(cell, sequence, settings.setup.vdd);
  point.params["load_" + cell.outputs.front().name] = idleLoad;
  point.params["tstop"] = stop;
  point.params["tstep"] = std::clamp(stop / 300, 1e-12, 20e-12);
  return point;
}

// The stored value: each data state clocked in from either stored value,
// and the clear held over a clock edge
static Batch flopFunctionBatch(const CellRun& run, const Settings& settings) {
  const CellSpec& cell = run.spec;
  double vdd = settings.setup.vdd;
  FlopPins pins = flopPins(cell);
  double start = measuredStart(cell, idleLoad), edge = 0.05e-9;
  Batch batch;
  batch.name = cell.name + "/function";
  batch.circuit = run.circuit;
  batch.netlist = run.netlist;
  for (bool q : {false, true})
    for (auto state : allVectors(pins.data)) {
      bool next = cell.ff->nextState->evaluate(state);
      state[pins.clock] = false;
      state[pins.clear] = pins.clearInactive;
      Sequence sequence = presetSequence(cell, q, state);
      sequence[pins.clock].ramps = {{start, edge, vdd}};
      Point point = flopPoint(cell, sequence, start + 1.5e-9, settings);
      point.params["q_final"] = storedFor(cell, true) == next ? 1 : 0;
      point.id = std::string("store-from-") + (q ? "1-" : "0-") + whenString(state);
      point.vectors = {"v(" + cell.outputs.front().name + ")"};
      batch.points.push_back(point);
    }
  for (bool clock : {false, true}) {
    auto state = pins.storeOne;
    state[pins.clock] = clock;
    state[pins.clear] = pins.clearInactive;
    Sequence sequence = presetSequence(cell, true, state);
    sequence[pins.clear].ramps = {{start, edge, pins.clearInactive ? 0 : vdd}};
    sequence[pins.clock].ramps = {{start + 0.3e-9, edge, clock ? 0 : vdd}, {start + 0.6e-9, edge, clock ? vdd : 0}};
    Point point = flopPoint(cell, sequence, start + 1.5e-9, settings);
    point.params["q_final"] = storedFor(cell, true) ? 0 : 1;
    point.id = std::string("clear-over-clock-") + (clock ? "high" : "low");
    point.vectors = {"v(" + cell.outputs.front().name + ")"};
    batch.points.push_back(point);
  }
  batch.measure = [vdd](const Point& point, const Waveform& wave) {
    double level = wave.column(wave.names.at(0)).back();
    bool high = level > 0.9 * vdd, low = level < 0.1 * vdd;
    if (!high && !low) throw Error("point " + point.id + ": the output ends at " + std::to_string(level) + " V");
    return boost::json::object{{"high", high}};
  };
  return batch;
}

// Change this with the flip-flop leakage measurement, so that the cache keeps none from before
const char* const flopLeakageKey = "flop leakage 3: supply power at the end of a 200 us hold";

// Leakage of every input state with either stored value that it allows
static Batch flopLeakageBatch(CellRun& run, const Settings& settings) {
  const CellSpec& cell = run.spec;
  FlopPins pins = flopPins(cell);
  const std::string& output = cell.outputs.front().name;
  // Hold each state for 200 us, because a node between two off devices
  // settles through subthreshold currents over microseconds, and its charging
  // current is 1000 times the leakage after a few nanoseconds
  double stop = measuredStart(cell, idleLoad) + 200e-6;
  Batch batch;
  batch.name = cell.name + "/static";
  batch.circuit = run.circuitLeakage;
  batch.netlist = run.netlist;
  batch.measureKey = flopLeakageKey;
  run.vectors.clear();
  for (const auto& state : allVectors(cell.inputs))
    for (bool q : {false, true}) {
      if (q && state.at(pins.clear) != pins.clearInactive) continue;
      Point point = flopPoint(cell, presetSequence(cell, q, state), stop, settings);
      point.params["tstep"] = stop / 300;
      auto levels = state;
      levels[output] = storedFor(cell, true) == q;
      point.params["q_final"] = levels[output] ? 1 : 0;
      point.id = "static-" + whenString(levels);
      point.vectors = {"v(" + output + ")", "i(Vvpwr)", "i(Vvpb)"};
      batch.points.push_back(point);
      run.vectors.push_back(levels);
    }
  double vdd = settings.setup.vdd;
  batch.measure = [vdd](const Point& point, const Waveform& wave) {
    double level = wave.column(wave.names.at(0)).back();
    bool wanted = point.params.at("q_final") > 0.5;
    if (wanted ? level < 0.9 * vdd : level > 0.1 * vdd)
      throw Error("point " + point.id + ": the output ends at " + std::to_string(level) + " V, not the stored level");
    return boost::json::object{
        {"leakage", -(wave.column("i(Vvpwr)").back() + wave.column("i(Vvpb)").back()) * vdd}};
  };
  return batch;
}

// Each input alone in the states where its edge leaves the output where it
// is: receiver capacitance and input energy at each slew of the pin, and pin
// capacitance at the capacitance slew
static Batch flopPinBatch(const CellRun& run, const Settings& settings) {
  const CellSpec& cell = run.spec;
  double vdd = settings.setup.vdd;
  FlopPins pins = flopPins(cell);
  const std::string& output = cell.outputs.front().name;
  double start = measuredStart(cell, idleLoad);
  Batch batch;
  batch.name = cell.name + "/pins";
  batch.circuit = run.circuit;
  batch.netlist = run.netlist;

  // Quiet states of each pin with the stored value they keep
  std::vector<std::tuple<std::string, std::map<std::string, bool>, bool>> quiet;
  for (auto state : allVectors(pins.data)) {
    bool q = cell.ff->nextState->evaluate(state);
    state[pins.clear] = pins.clearInactive;
    state[pins.clock] = false;
    quiet.emplace_back(pins.clock, state, q);
  }
  std::vector<std::string> others = pins.data;
  others.insert(others.begin(), pins.clock);
  for (auto state : allVectors(others)) {
    state[pins.clear] = pins.clearInactive;
    quiet.emplace_back(pins.clear, state, false);
  }
  for (const auto& pin : pins.data) {
    std::vector<std::string> rest{pins.clock};
    for (const auto& other : pins.data)
      if (other != pin) rest.push_back(other);
    for (auto state : allVectors(rest))
      for (bool q : {false, true}) {
        state[pin] = false;
        state[pins.clear] = pins.clearInactive;
        quiet.emplace_back(pin, state, q);
      }
  }

  for (const auto& [pin, base, q] : quiet) {
    std::vector<double> slews = settings.pinSlews(cell.name, pin);
    slews.push_back(settings.capacitanceSlewNs);
    for (bool rising : {true, false})
      for (double slewNs : slews) {
        auto state = base;
        state[pin] = !rising;
        Sequence sequence = presetSequence(cell, q, state);
        double slew = slewNs * 1e-9;
        sequence[pin].ramps = {{start, slew, rising ? vdd : 0}};
        Point point = flopPoint(cell, sequence, start + slew / 0.6 + 0.5e-9, settings);
        // Take at least 20 steps over the ramp, which the charge to its midpoint needs
        point.params["tstep"] = std::clamp(slew / 0.6 / 20, 1e-13, point.params.at("tstep"));
        point.params["t0"] = start;
        point.params["slew"] = slew;
        point.id = "pin-" + pin + (rising ? "-r-" : "-f-") + whenString(state) + (q ? "-q1-" : "-q0-") +
                   pointName(slewNs, 0);
        point.vectors = {"v(" + pin + ")", "v(" + output + ")", "i(" + vin(pin) + ")", "i(Vvpwr)", "i(Vvpb)"};
        batch.points.push_back(point);
      }
  }
  Thresholds thresholds = settings.thresholds;
  batch.measure = [vdd, thresholds](const Point& point, const Waveform& wave) {
    const auto& time = wave.time;
    const auto& input = wave.column(wave.names.at(0));
    const auto& output = wave.column(wave.names.at(1));
    const auto& pinCurrent = wave.column(wave.names.at(2));
    double t0 = point.params.at("t0"), rampEnd = t0 + point.params.at("slew") / 0.6;
    double from = valueAt(time, input, t0), to = input.back();
    bool rising = to > from;
    double outputStart = valueAt(time, output, t0);
    if (std::fabs(output.back() - outputStart) > 0.1 * vdd)
      throw Error("point " + point.id + ": the output moved from " + std::to_string(outputStart) + " V to " +
                  std::to_string(output.back()) + " V in a run of the input alone");

    // Charge into the pin before and after its delay threshold, and in all
    double level = (rising ? thresholds.inputRise : thresholds.inputFall) * vdd;
    double middle = crossing(time, input, level, rising, t0);
    std::vector<double> into(pinCurrent.size());
    for (size_t i = 0; i < into.size(); ++i) into[i] = -pinCurrent[i];
    double end = valueAt(time, input, rampEnd);
    double c1 = integrate(time, into, t0, middle) / (level - from);
    double c2 = integrate(time, into, middle, rampEnd) / (end - level);
    double total = integrate(time, into, t0, time.back()) / (to - from);

    // Supply energy less leakage, as the arcs take it
    const auto& pwr = wave.column("i(Vvpwr)");
    const auto& pb = wave.column("i(Vvpb)");
    std::vector<double> drawn(time.size());
    for (size_t i = 0; i < time.size(); ++i) drawn[i] = -(pwr[i] + pb[i]) * vdd;
    double supply = integrate(time, drawn, t0, time.back());
    double leakage = valueAt(time, drawn, t0) * (middle - t0) + drawn.back() * (time.back() - middle);
    return boost::json::object{{"c1", c1}, {"c2", c2}, {"capacitance", total}, {"energy", supply - leakage}};
  };
  return batch;
}

// Runs the static and capacitance batches of every cell together and checks each truth table
static void runStaticStates(spice::Runner& runner, std::vector<CellRun>& runs, const Settings& settings) {
  double vdd = settings.setup.vdd;
  for (auto& run : runs) {
    if (run.spec.ff) continue;
    run.statics = staticBatch(run, vdd);
    run.capacitance.push_back(capacitanceBatch(run, settings, TimingType::combinational));
    if (run.circuitDriven.empty()) continue;
    run.floating = floatingBatch(run, vdd);
    run.capacitance.push_back(capacitanceBatch(run, settings, TimingType::threeStateEnable));
    run.capacitance.push_back(capacitanceBatch(run, settings, TimingType::threeStateDisable));
    run.capacitance.push_back(drivenOutputBatch(run, settings));
  }

  // Judge each flip-flop's stored value first, because its leakage and pin
  // runs take their states from the ff group and fail in their own words on a
  // wrong one
  std::vector<Batch*> functions;
  for (auto& run : runs)
    if (run.spec.ff) {
      run.function = flopFunctionBatch(run, settings);
      functions.push_back(&run.function);
    }
  if (!functions.empty()) {
    std::cerr << "characterise: stored values of the flip-flops\n";
    try {
      runner.run(functions);
    } catch (const std::exception& error) {
      failCells(runs, error.what());
    }
  }
  for (auto& run : runs) {
    if (!run.spec.ff || !run.failure.empty()) continue;
    run.points += run.function.points.size();
    for (size_t p = 0; p < run.function.points.size(); ++p) {
      bool wanted = run.function.points[p].params.at("q_final") > 0.5;
      if (run.function.results[p].at("high").as_bool() != wanted) {
        run.failure = run.spec.name + ": stored value: " + run.function.points[p].id + " leaves the output " +
                      (wanted ? "low" : "high") + " against the ff group";
        break;
      }
    }
    if (!run.failure.empty()) continue;
    run.statics = flopLeakageBatch(run, settings);
    run.pins = flopPinBatch(run, settings);
  }

  // Run statics first, then capacitance
  std::vector<Batch*> all;
  for (auto& run : runs)
    if (!run.statics.points.empty()) all.push_back(&run.statics);
  for (auto& run : runs)
    if (!run.floating.points.empty()) all.push_back(&run.floating);
  for (auto& run : runs)
    for (auto& batch : run.capacitance)
      if (!batch.points.empty()) all.push_back(&batch);
  for (auto& run : runs)
    if (!run.pins.points.empty()) all.push_back(&run.pins);
  std::cerr << "characterise: truth table, leakage and pin capacitance\n";
  try {
    runner.run(all);
  } catch (const std::exception& error) {
    failCells(runs, error.what());
  }

  // Compare the static output levels with each function
  for (auto& run : runs) {
    if (!run.failure.empty()) continue;
    if (run.spec.ff) {
      run.points += run.statics.points.size() + run.pins.points.size();
      continue;
    }
    run.points += run.statics.points.size() + run.floating.points.size();
    for (const auto& batch : run.capacitance) run.points += batch.points.size();
    std::vector<std::map<std::string, double>> volts;
    for (const auto& result : run.statics.results) {
      std::map<std::string, double> row;
      for (const auto& output : run.spec.outputs) row[output.name] = result.at("v_" + output.name).as_double();
      volts.push_back(row);
    }
    try {
      checkTruthTable(run.spec, run.vectors, volts, vdd);
      if (!run.floating.points.empty()) {
        std::vector<double> low, high;
        for (size_t p = 0; p < run.floating.points.size(); ++p)
          (run.floating.points[p].id.rfind("pulled-high-", 0) == 0 ? high : low)
              .push_back(run.floating.results[p].at("volts").as_double());
        checkFloating(run.spec, threeStateOutput(run.spec), run.vectors, low, high, vdd);
      }
    } catch (const std::exception& error) {
      run.failure = std::string("truth table: ") + error.what();
    }
  }
}

// Every case of each unfinished arc at its grid points and, when refining,
// its interval midpoints: one batch for each timing type, since each has its own circuit
static std::vector<Batch> arcBatches(const CellRun& run, size_t cell, int pass, const Settings& settings,
                                     std::vector<ArcPoints>& requests) {
  std::vector<Batch> batches;
  for (TimingType type : timingTypes) {
    Batch batch;
    batch.name = run.spec.name + "/arcs" + std::to_string(pass) + batchSuffix(type);
    batch.netlist = run.netlist;
    Owners owners;
    for (size_t a = 0; a < run.arcs.size(); ++a) {
      if (run.done[a] || run.arcs[a].type != type) continue;
      const Grid& grid = run.grids[a];
      ArcPoints request{cell, a, {}, batch.points.size(), batches.size()};
      for (double slew : grid.slews)
        for (double load : grid.loads) request.at.push_back({slew, load});
      for (size_t i = 0; i + 1 < grid.slews.size() && settings.refine; ++i)
        for (size_t j = 0; j + 1 < grid.loads.size(); ++j)
          request.at.push_back({geometricMidpoint(grid.slews[i], grid.slews[i + 1]),
                                geometricMidpoint(grid.loads[j], grid.loads[j + 1])});
      for (size_t i = 0; i < grid.slews.size() && settings.refine; ++i)
        for (size_t j = 0; j + 1 < grid.loads.size(); ++j)
          request.at.push_back({grid.slews[i], geometricMidpoint(grid.loads[j], grid.loads[j + 1])});
      addArcPoints(batch, owners, run.spec, run.arcs[a], request.at, settings);
      requests.push_back(request);
    }
    if (batch.points.empty()) continue;
    batch.circuit = circuitOf(run.circuit, run.circuitEnable, run.circuitDisable, type);
    bool threeState = false;
    for (const auto& [arc, arcCase] : owners) threeState = threeState || outputOf(run.spec, arc->output).threeState;
    batch.measure = ownersMeasure(std::move(owners), batch.points, settings, run.spec);
    batch.measureKey = measureKeyOf(type, threeState);
    batches.push_back(std::move(batch));
  }
  return batches;
}

using PointValues = std::map<std::pair<double, double>, Slowest>;

// Fills a group's tables with the slowest of its states at each grid point
static void fillGroup(GroupTables& group, const Grid& grid, const PointValues& values, bool vectors) {
  group.cellRise = group.cellFall = group.riseTransition = group.fallTransition = makeTable(grid);
  group.riseCase.assign(grid.slews.size(), std::vector<int>(grid.loads.size(), 0));
  group.fallCase = group.riseCase;
  group.riseVectors.clear();
  group.fallVectors.clear();
  if (vectors) {
    group.riseVectors.assign(grid.slews.size(), std::vector<OutputVector>(grid.loads.size()));
    group.fallVectors = group.riseVectors;
  }
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j) {
      const Slowest& s = values.at({grid.slews[i], grid.loads[j]});
      group.cellRise.values[i][j] = s.riseDelay;
      group.riseTransition.values[i][j] = s.riseTransition;
      group.cellFall.values[i][j] = s.fallDelay;
      group.fallTransition.values[i][j] = s.fallTransition;
      group.riseCase[i][j] = s.riseCase;
      group.fallCase[i][j] = s.fallCase;
      if (!vectors) continue;
      group.riseVectors[i][j] = s.riseVector;
      group.fallVectors[i][j] = s.fallVector;
      group.riseVectors[i][j].slew = group.fallVectors[i][j].slew = grid.slews[i];
      group.riseVectors[i][j].load = group.fallVectors[i][j].load = grid.loads[j];
    }
}

// Fills an arc's default tables with the slowest of every state at each grid point
static void fillArc(ArcResult& result, const Grid& grid, const PointValues& values, int pass) {
  result.all.states = statesOfWhen(result.arc, "");
  fillGroup(result.all, grid, values, true);
  result.risePower = result.fallPower = makeTable(grid);
  result.receiver = ReceiverTables{grid.slews, {}, {}, {}, {}};
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j) {
      const Slowest& s = values.at({grid.slews[i], grid.loads[j]});
      result.risePower.values[i][j] = s.risePower;
      result.fallPower.values[i][j] = s.fallPower;
      // Receiver capacitance at the smallest load, in the slowest state of each input edge
      if (j == 0) {
        result.receiver.c1Rise.push_back(s.c1InputRise);
        result.receiver.c2Rise.push_back(s.c2InputRise);
        result.receiver.c1Fall.push_back(s.c1InputFall);
        result.receiver.c2Fall.push_back(s.c2InputFall);
      }
    }
  result.passes = pass;
}

// Delay and transition entries of a group in one list, for merging
static std::vector<double> entriesOf(const GroupTables& group) {
  std::vector<double> out;
  for (const Table* table : {&group.cellRise, &group.cellFall, &group.riseTransition, &group.fallTransition})
    for (const auto& row : table->values) out.insert(out.end(), row.begin(), row.end());
  return out;
}

// Fills the default tables, each state's own tables, and the when groups of
// states merged within half the bound; returns the values of each group in
// the order of result.groups
static std::vector<PointValues> fillArcGroups(ArcResult& result, const Grid& grid,
                                              const std::vector<boost::json::object>& results, size_t first,
                                              const std::vector<std::pair<double, double>>& at, int pass,
                                              const Settings& settings, PointValues& all) {
  const Arc& arc = result.arc;
  all = collect(arc, results, first, at, statesOfWhen(arc, ""));
  fillArc(result, grid, all, pass);

  // Each state alone
  std::vector<PointValues> stateValues;
  std::vector<std::vector<double>> entries;
  result.stateTables.clear();
  for (size_t state = 0; state < arc.states.size(); ++state) {
    stateValues.push_back(collect(arc, results, first, at, {state}));
    GroupTables tables;
    tables.states = {state};
    fillGroup(tables, grid, stateValues.back(), false);
    entries.push_back(entriesOf(tables));
    result.stateTables.push_back(std::move(tables));
  }

  // when groups of merged states
  std::vector<PointValues> groupValues;
  result.groups.clear();
  if (arc.states.size() < 2) return groupValues;
  for (const auto& members : mergeStates(entries, settings.share, settings.floorNs)) {
    groupValues.push_back(members.size() == 1 ? stateValues[members[0]] : collect(arc, results, first, at, members));
    GroupTables group;
    group.states = members;
    fillGroup(group, grid, groupValues.back(), true);
    result.groups.push_back(std::move(group));
  }
  return groupValues;
}

// Checks each interval of an arc's default and when groups at its geometric
// midpoint and each load interval at every grid slew, then marks the arc done,
// fails the cell after the last pass, or splits the intervals that miss. A
// miss between grid slews splits the slew interval and a miss at a grid slew
// the load interval, because delay is close to linear in load and splitting
// both axes on every miss doubled the tables for nothing. A slew is judged
// against the slews of the states whose delays tie with the slowest one,
// since the slowest state can change across an interval, and two states whose
// delays cross can differ in slew by more than the bound.
static void refineArc(CellRun& run, size_t a, const PointValues& all, const std::vector<PointValues>& groupValues,
                      int pass, const Settings& settings) {
  const Arc& arc = run.arcs[a];
  Grid& grid = run.grids[a];
  ArcResult& result = run.results[a];
  std::vector<std::pair<const GroupTables*, const PointValues*>> checked = {{&result.all, &all}};
  for (size_t g = 0; g < result.groups.size(); ++g) checked.push_back({&result.groups[g], &groupValues.at(g)});

  // Share of the bound of every table at one point
  auto worstAt = [&](double slew, double load) {
    double worst = 0;
    for (const auto& [group, values] : checked) {
      const Slowest& s = values->at({slew, load});
      auto rise = tiedSlewsOf(s.riseStates, s.riseTransition, settings.share, settings.floorNs);
      auto fall = tiedSlewsOf(s.fallStates, s.fallTransition, settings.share, settings.floorNs);
      std::tuple<const Table&, double, double> checks[] = {
          {group->cellRise, s.riseDelay, s.riseDelay},
          {group->cellFall, s.fallDelay, s.fallDelay},
          {group->riseTransition, rise.first, rise.second},
          {group->fallTransition, fall.first, fall.second}};
      for (const auto& [table, low, high] : checks)
        worst = std::max(worst, outsideOfBound(table.lookup(slew, load), low, high, settings.share, settings.floorNs));
    }
    return worst;
  };

  std::set<size_t> splitSlew, splitLoad;
  double worst = 0;
  for (size_t i = 0; i + 1 < grid.slews.size() && settings.refine; ++i)
    for (size_t j = 0; j + 1 < grid.loads.size(); ++j) {
      double centre = worstAt(geometricMidpoint(grid.slews[i], grid.slews[i + 1]),
                              geometricMidpoint(grid.loads[j], grid.loads[j + 1]));
      worst = std::max(worst, centre);
      if (centre > 1) splitSlew.insert(i);
    }
  for (size_t i = 0; i < grid.slews.size() && settings.refine; ++i)
    for (size_t j = 0; j + 1 < grid.loads.size(); ++j) {
      double edge = worstAt(grid.slews[i], geometricMidpoint(grid.loads[j], grid.loads[j + 1]));
      worst = std::max(worst, edge);
      if (edge > 1) splitLoad.insert(j);
    }
  result.worstMidpointError = worst;
  if (splitSlew.empty() && splitLoad.empty()) {
    run.done[a] = true;
    return;
  }
  if (pass == settings.passes) {
    char buffer[240];
    std::snprintf(buffer, sizeof buffer, "%s: arc %s to %s (%s) still misses the midpoint bound after %d passes (%.2f of it)",
                  run.spec.name.c_str(), arc.pin.c_str(), arc.output.c_str(), senseName(arc.sense), settings.passes, worst);
    run.failure = buffer;
    return;
  }
  for (auto i = splitSlew.rbegin(); i != splitSlew.rend(); ++i) {
    double mid = geometricMidpoint(grid.slews[*i], grid.slews[*i + 1]);
    grid.slews.insert(grid.slews.begin() + *i + 1, mid);
    result.addedSlews.push_back(mid);
  }
  for (auto j = splitLoad.rbegin(); j != splitLoad.rend(); ++j) {
    double mid = geometricMidpoint(grid.loads[*j], grid.loads[*j + 1]);
    grid.loads.insert(grid.loads.begin() + *j + 1, mid);
    result.addedLoads.push_back(mid);
  }
}

// One pass over the arcs of every open cell; false when no arc is left to run
static bool arcPass(spice::Runner& runner, std::vector<CellRun>& runs, int pass, const Settings& settings) {
  std::vector<std::vector<Batch>> batches(runs.size());
  std::vector<std::vector<ArcPoints>> requests(runs.size());
  for (size_t c = 0; c < runs.size(); ++c)
    if (runs[c].failure.empty()) batches[c] = arcBatches(runs[c], c, pass, settings, requests[c]);

  // Run the batches that hold points
  std::vector<Batch*> pending;
  for (auto& cell : batches)
    for (auto& batch : cell) pending.push_back(&batch);
  if (pending.empty()) return false;
  std::cerr << "characterise: arc pass " << pass << "\n";
  try {
    runner.run(pending);
  } catch (const std::exception& error) {
    // Points of the other cells have their results; go on with those
    failCells(runs, error.what());
  }

  // Fill and check each arc that ran
  for (size_t c = 0; c < runs.size(); ++c) {
    auto& run = runs[c];
    if (!run.failure.empty()) continue;
    for (const auto& batch : batches[c]) run.points += batch.points.size();
    for (const auto& request : requests[c]) {
      try {
        PointValues all;
        auto groupValues = fillArcGroups(run.results[request.arc], run.grids[request.arc],
                                         batches[c].at(request.batch).results, request.first, request.at, pass,
                                         settings, all);
        refineArc(run, request.arc, all, groupValues, pass, settings);
      } catch (const std::exception& error) {
        run.failure = run.spec.name + ": " + error.what();
        break;
      }
    }
  }
  return true;
}

// A flip-flop's pin capacitance at the capacitance slew, and each input's
// receiver capacitance and energy at its slews, the means over its quiet states
static void flopInputs(const CellRun& run, const Settings& settings, CellResult& result) {
  const Batch& batch = run.pins;
  if (batch.results.size() != batch.points.size()) throw Error("pin runs returned too few results");
  struct Sums {
    std::map<double, std::vector<double>> c1, c2, energy;
  };
  std::map<std::string, Sums> rise, fall;
  std::map<std::string, std::vector<double>> riseCapacitance, fallCapacitance;
  for (size_t p = 0; p < batch.points.size(); ++p) {
    const Point& point = batch.points[p];
    std::string pin = point.vectors.at(0).substr(2, point.vectors.at(0).size() - 3);
    bool rising = point.id.find("-" + pin + "-r-") != std::string::npos;
    double slew = point.params.at("slew") * 1e9;
    const auto& values = batch.results[p];
    if (std::fabs(slew - settings.capacitanceSlewNs) < 1e-9) {
      (rising ? riseCapacitance : fallCapacitance)[pin].push_back(values.at("capacitance").as_double() * 1e12);
      continue;
    }
    Sums& sums = (rising ? rise : fall)[pin];
    sums.c1[slew].push_back(values.at("c1").as_double() * 1e12);
    sums.c2[slew].push_back(values.at("c2").as_double() * 1e12);
    sums.energy[slew].push_back(values.at("energy").as_double() * 1e12);
  }
  auto mean = [](const std::vector<double>& v) {
    double sum = 0;
    for (double x : v) sum += x;
    return sum / v.size();
  };
  for (const auto& pin : run.spec.inputs) {
    if (riseCapacitance[pin].empty() || fallCapacitance[pin].empty()) throw Error("no capacitance run for " + pin);
    result.capacitance[pin] = {mean(riseCapacitance[pin]), mean(fallCapacitance[pin])};
    InputRuns runs;
    runs.receiver.slews = settings.pinSlews(run.spec.name, pin);
    // Find each slew's runs, whose slew went through seconds and back
    auto at = [&](const std::map<double, std::vector<double>>& bySlew, double slew) {
      auto found = bySlew.lower_bound(slew * (1 - 1e-9));
      if (found == bySlew.end() || found->first > slew * (1 + 1e-9))
        throw Error("no run of " + pin + " alone at slew " + std::to_string(slew));
      return mean(found->second);
    };
    for (double slew : runs.receiver.slews) {
      runs.receiver.c1Rise.push_back(at(rise[pin].c1, slew));
      runs.receiver.c2Rise.push_back(at(rise[pin].c2, slew));
      runs.receiver.c1Fall.push_back(at(fall[pin].c1, slew));
      runs.receiver.c2Fall.push_back(at(fall[pin].c2, slew));
      runs.risePower.push_back(at(rise[pin].energy, slew));
      runs.fallPower.push_back(at(fall[pin].energy, slew));
    }
    result.inputRuns[pin] = runs;
  }
}

// Each pin's capacitance, the mean over its states, from the capacitance runs
static std::map<std::string, PinCapacitance> pinCapacitances(const CellRun& run) {
  std::map<std::string, std::vector<double>> rise, fall;
  for (const auto& batch : run.capacitance) {
    if (batch.results.size() != batch.points.size()) throw Error("capacitance runs returned too few results");
    for (size_t p = 0; p < batch.points.size(); ++p) {
      const auto& point = batch.points[p];
      std::string pin = point.vectors.at(0).substr(2, point.vectors.at(0).size() - 3);
      double value = batch.results[p].at("capacitance").as_double() * 1e12;
      (point.params.at("to_" + pin) > point.params.at("from_" + pin) ? rise : fall)[pin].push_back(value);
    }
  }
  std::vector<std::string> pins = run.spec.inputs;
  for (const auto& output : run.spec.outputs)
    if (output.threeState) pins.push_back(output.name);
  auto mean = [](const std::vector<double>& v) {
    double sum = 0;
    for (double x : v) sum += x;
    return sum / v.size();
  };
  std::map<std::string, PinCapacitance> out;
  for (const auto& pin : pins) {
    if (rise[pin].empty() || fall[pin].empty()) throw Error("no capacitance run for " + pin);
    out[pin] = {mean(rise[pin]), mean(fall[pin])};
  }
  return out;
}

// Loads of a three-state output's tables: the kit's ideal loads plus the
// output's own capacitance, which OpenSTA adds to the net's load (the kit's
// own load index holds its pin capacitance the same way)
static void addOwnCapacitance(CellRun& run, const Settings& settings) {
  if (!run.failure.empty()) return;
  for (auto& output : run.spec.outputs) {
    if (!output.threeState) continue;
    try {
      PinCapacitance own = pinCapacitances(run).at(output.name);
      if (!(own.rise > 0) || !(own.fall > 0)) throw Error("no positive capacitance of " + output.name);
      output.ownRise = own.rise;
      output.ownFall = own.fall;
      if (!settings.idealLoads) throw Error("no ideal loads for the three-state output " + output.name);
      std::vector<double> loads = settings.idealLoads(run.spec.name, output.name);
      for (double& load : loads) load += 0.5 * (own.rise + own.fall);
      for (size_t a = 0; a < run.arcs.size(); ++a)
        if (run.arcs[a].output == output.name) run.grids[a].loads = loads;
    } catch (const std::exception& error) {
      run.failure = run.spec.name + ": " + error.what();
    }
  }
}

// The cell's result: its arcs, pin capacitance as the mean over states, and leakage per state
static CellResult gather(const CellRun& run, const Settings& settings) {
  CellResult result;
  result.spec = run.spec;
  result.failure = run.failure;
  result.points = run.points;
  for (size_t a = 0; a < run.arcs.size() && run.failure.empty(); ++a)
    if (!run.done[a]) result.failure = run.spec.name + ": arc " + run.arcs[a].pin + " unfinished";
  result.arcs = run.results;

  // Leave a failed cell's static results unread, since its runs may have none
  if (!result.failure.empty()) return result;
  result.constraints = run.constraints;
  if (run.spec.ff) {
    try {
      if (run.statics.results.size() != run.vectors.size()) throw Error("static runs returned too few results");
      flopInputs(run, settings, result);
    } catch (const std::exception& error) {
      result.failure = run.spec.name + ": " + error.what();
      return result;
    }
    for (size_t v = 0; v < run.vectors.size(); ++v)
      result.leakage.push_back({run.vectors[v], run.statics.results[v].at("leakage").as_double() * 1e9});
    return result;
  }
  bool complete = run.statics.results.size() == run.vectors.size();
  for (const auto& batch : run.capacitance) complete = complete && batch.results.size() == batch.points.size();
  if (!complete) {
    result.failure = run.spec.name + ": static runs returned too few results";
    return result;
  }

  try {
    result.capacitance = pinCapacitances(run);
  } catch (const std::exception& error) {
    result.failure = run.spec.name + ": " + error.what();
  }

  // Leakage of each input vector
  for (size_t v = 0; v < run.vectors.size(); ++v)
    result.leakage.push_back({run.vectors[v], run.statics.results[v].at("leakage").as_double() * 1e9});
  return result;
}

std::vector<CellResult> characterise(const std::vector<std::string>& names, const Settings& settings,
                                     spice::RunStatistics* statistics) {
  spice::Runner runner(settings.setup, settings.decks, settings.runs, settings.cache, settings.jobs);
  if (!settings.headerText.empty()) runner.useHeader(settings.headerText);

  // Read descriptions, netlists and areas
  std::vector<CellRun> runs;
  for (const auto& name : names) runs.push_back(prepareCell(name, settings));

  // Static states: truth table, leakage and pin capacitance
  runStaticStates(runner, runs, settings);
  for (auto& run : runs) addOwnCapacitance(run, settings);

  // Arc tables on the kit's grid, refined at interval midpoints
  for (int pass = 0; pass <= settings.passes; ++pass)
    if (!arcPass(runner, runs, pass, settings)) break;

  // Flip-flop timing checks on their kit grids, refined the same way
  for (auto& run : runs) {
    if (!run.spec.ff || !run.failure.empty()) continue;
    try {
      if (!settings.constraintGrid) throw Error("no grids for timing checks");
      const std::string name = run.spec.name;
      run.constraints = characteriseConstraints(runner, run.spec, run.netlist, run.circuit, settings,
                                                [&](const ConstraintSpec& spec) { return settings.constraintGrid(name, spec); });
    } catch (const std::exception& error) {
      run.failure = run.spec.name + ": timing checks: " + error.what();
    }
  }

  // Gather results
  std::vector<CellResult> out;
  for (const auto& run : runs) out.push_back(gather(run, settings));
  if (statistics) *statistics = runner.statistics();
  return out;
}

std::vector<DirectPoint> DirectArcs::slowest(size_t arc, const std::vector<size_t>& states, double tieShare,
                                             double tieFloorNs) const {
  if (arc >= arcs.size() || arc >= results.size()) throw Error("direct runs: no arc " + std::to_string(arc));
  auto values = collect(arcs[arc], results[arc], 0, at, states);
  std::vector<DirectPoint> out;
  for (const auto& [slew, load] : at) {
    const Slowest& s = values.at({slew, load});
    auto rise = tiedSlewsOf(s.riseStates, s.riseTransition, tieShare, tieFloorNs);
    auto fall = tiedSlewsOf(s.fallStates, s.fallTransition, tieShare, tieFloorNs);
    out.push_back({slew, load, s.riseDelay, s.riseTransition, s.fallDelay, s.fallTransition, rise.first, rise.second,
                   fall.first, fall.second});
  }
  return out;
}

DirectArcs simulateArcs(const std::string& cellName, const std::string& pin, const std::string& output,
                        const std::vector<std::pair<double, double>>& at, const Settings& settings,
                        const std::map<std::string, PinCapacitance>& own) {
  double vdd = settings.setup.vdd;
  CellSpec cell = readCellSpec(settings.cells / (cellName + ".toml"));
  std::filesystem::path netlist = std::filesystem::absolute(
      settings.netlistFile.empty() ? settings.netlists / (cellName + ".spice") : settings.netlistFile);
  cell.ports = subcktPorts(spice::readText(netlist), cellName);
  checkCell(cell);
  for (auto& pinOut : cell.outputs) {
    if (!pinOut.threeState) continue;
    auto found = own.find(pinOut.name);
    if (found == own.end() || !(found->second.rise > 0) || !(found->second.fall > 0))
      throw Error(cellName + ": direct runs need the library's capacitance of the three-state output " + pinOut.name);
    pinOut.ownRise = found->second.rise;
    pinOut.ownFall = found->second.fall;
  }
  DirectArcs direct;
  direct.at = at;
  for (const auto& arc : cell.ff ? flopArcs(cell) : findArcs(cell))
    if (arc.pin == pin && arc.output == output) direct.arcs.push_back(arc);
  if (direct.arcs.empty()) throw Error(cellName + ": no arc from " + pin + " to " + output);

  // Every case of each arc at every point, one batch per arc, because a
  // three-state arc has a circuit of its own
  spice::Runner runner(settings.setup, settings.decks, settings.runs, settings.cache, settings.jobs);
  if (!settings.headerText.empty()) runner.useHeader(settings.headerText);
  bool threeState = false;
  for (const auto& arc : direct.arcs)
    threeState = threeState || arc.type == TimingType::threeStateEnable || arc.type == TimingType::threeStateDisable;
  std::string plain = renderCircuit(cell, settings.decks, vdd, "");
  std::string enable = threeState ? renderCircuit(cell, settings.decks, vdd, "", Deck::enable) : "";
  std::string disable = threeState ? renderCircuit(cell, settings.decks, vdd, "", Deck::disable) : "";
  std::vector<Batch> batches(direct.arcs.size());
  std::vector<Batch*> all;
  for (size_t a = 0; a < direct.arcs.size(); ++a) {
    const Arc& arc = direct.arcs[a];
    Batch& batch = batches[a];
    batch.name = cellName + "/direct-" + std::to_string(a);
    batch.circuit = circuitOf(plain, enable, disable, arc.type);
    batch.netlist = netlist;
    Owners owners;
    addArcPoints(batch, owners, cell, arc, at, settings);
    batch.measure = ownersMeasure(std::move(owners), batch.points, settings, cell);
    batch.measureKey = measureKeyOf(arc.type, outputOf(cell, arc.output).threeState.has_value());
    all.push_back(&batch);
  }
  runner.run(all);
  for (const auto& batch : batches) {
    if (batch.results.size() != batch.points.size()) throw Error(cellName + ": direct runs returned too few results");
    direct.results.push_back(batch.results);
  }
  return direct;
}

std::vector<ConstraintPoint> simulateChecks(const std::string& cellName, const std::vector<DirectCheck>& checks,
                                            const Settings& settings) {
  CellSpec cell = readCellSpec(settings.cells / (cellName + ".toml"));
  if (!cell.ff) throw Error(cellName + ": timing checks of a cell without an ff group");
  std::filesystem::path netlist = std::filesystem::absolute(
      settings.netlistFile.empty() ? settings.netlists / (cellName + ".spice") : settings.netlistFile);
  cell.ports = subcktPorts(spice::readText(netlist), cellName);
  checkCell(cell);

  // One job a check, each searched near its table value
  auto specs = flopConstraints(cell);
  std::vector<ConstraintJob> jobs;
  for (const auto& check : checks) {
    auto spec = std::find_if(specs.begin(), specs.end(), [&](const ConstraintSpec& candidate) {
      return candidate.pin == check.pin && candidate.type == check.type && candidate.rising == check.rising;
    });
    if (spec == specs.end())
      throw Error(cellName + ": no timing check " + check.type + " of " + check.pin + (check.rising ? " rising" : " falling"));
    jobs.push_back({&*spec, {{check.relatedSlew, check.pinSlew}}, {check.guess}});
  }
  spice::Runner runner(settings.setup, settings.decks, settings.runs, settings.cache, settings.jobs);
  if (!settings.headerText.empty()) runner.useHeader(settings.headerText);
  auto found = searchConstraints(runner, cell, netlist, renderCircuit(cell, settings.decks, settings.setup.vdd, ""),
                                 settings, jobs);
  std::vector<ConstraintPoint> out;
  for (const auto& job : found) out.push_back(job.at(0));
  return out;
}

static boost::json::array tableJson(const Table& table) {
  boost::json::array rows;
  for (const auto& row : table.values) {
    boost::json::array values;
    for (double value : row) values.push_back(value);
    rows.push_back(values);
  }
  return rows;
}

static boost::json::array numbers(const std::vector<double>& values) {
  boost::json::array out;
  for (double value : values) out.push_back(value);
  return out;
}

boost::json::object resultJson(const CellResult& result) {
  boost::json::object out;
  out["cell"] = result.spec.name;
  out["status"] = result.failure.empty() ? "pass" : "fail";
  if (!result.failure.empty()) out["failure"] = result.failure;
  out["points"] = result.points;
  boost::json::array arcs;
  for (const auto& arc : result.arcs) {
    boost::json::object item;
    item["pin"] = arc.arc.pin;
    item["output"] = arc.arc.output;
    item["sense"] = senseName(arc.arc.sense);
    item["timing_type"] = timingTypeName(arc.arc.type);
    item["side_states"] = arc.arc.states.size();
    item["cases"] = arc.arc.cases.size();
    item["index_1"] = numbers(arc.all.cellRise.index1);
    item["index_2"] = numbers(arc.all.cellRise.index2);
    item["added_slews"] = numbers(arc.addedSlews);
    item["added_loads"] = numbers(arc.addedLoads);
    item["passes"] = arc.passes;
    item["worst_midpoint_error_of_bound"] = arc.worstMidpointError;
    item["cell_rise"] = tableJson(arc.all.cellRise);
    item["cell_fall"] = tableJson(arc.all.cellFall);
    item["rise_transition"] = tableJson(arc.all.riseTransition);
    item["fall_transition"] = tableJson(arc.all.fallTransition);
    boost::json::array riseStates, fallStates;
    for (size_t i = 0; i < arc.all.riseCase.size(); ++i)
      for (size_t j = 0; j < arc.all.riseCase[i].size(); ++j) {
        riseStates.push_back(boost::json::string(whenString(arc.arc.cases[arc.all.riseCase[i][j]].side)));
        fallStates.push_back(boost::json::string(whenString(arc.arc.cases[arc.all.fallCase[i][j]].side)));
      }
    item["slowest_rise_state"] = riseStates;
    item["slowest_fall_state"] = fallStates;
    size_t vectorPoints = 0, vectors = 0;
    for (const auto* grid : {&arc.all.riseVectors, &arc.all.fallVectors})
      for (const auto& row : *grid)
        for (const auto& vector : row) {
          vectorPoints = std::max(vectorPoints, vector.time.size());
          if (!vector.time.empty()) ++vectors;
        }
    item["output_current_vectors"] = vectors;
    item["output_current_most_points"] = vectorPoints;
    item["receiver_slews"] = numbers(arc.receiver.slews);
    item["receiver_capacitance1_rise"] = numbers(arc.receiver.c1Rise);
    item["receiver_capacitance1_fall"] = numbers(arc.receiver.c1Fall);
    item["receiver_capacitance2_rise"] = numbers(arc.receiver.c2Rise);
    item["receiver_capacitance2_fall"] = numbers(arc.receiver.c2Fall);

    // Each state's own tables, and the when groups written
    boost::json::array stateTables, groups;
    auto groupJson = [&](const GroupTables& tables) {
      boost::json::object group;
      group["when"] = groupWhen(arc.arc, tables.states);
      group["cell_rise"] = tableJson(tables.cellRise);
      group["cell_fall"] = tableJson(tables.cellFall);
      group["rise_transition"] = tableJson(tables.riseTransition);
      group["fall_transition"] = tableJson(tables.fallTransition);
      return group;
    };
    for (const auto& tables : arc.stateTables) stateTables.push_back(groupJson(tables));
    for (const auto& tables : arc.groups) {
      boost::json::object group = groupJson(tables);
      group["sdf_cond"] = groupSdfCond(arc.arc, tables.states);
      group["states"] = tables.states.size();
      groups.push_back(group);
    }
    item["state_tables"] = stateTables;
    item["when_groups"] = groups;
    arcs.push_back(item);
  }
  out["arcs"] = arcs;
  boost::json::array checks;
  for (const auto& check : result.constraints) {
    boost::json::object item;
    item["name"] = constraintName(check.spec);
    item["pin"] = check.spec.pin;
    item["related_pin"] = check.spec.related;
    item["timing_type"] = check.spec.type;
    item["table"] = check.spec.rising ? "rise_constraint" : "fall_constraint";
    item["when"] = check.spec.when;
    item["cases"] = check.spec.cases.size();
    item["status"] = check.failure.empty() ? "pass" : "fail";
    if (!check.failure.empty()) item["failure"] = check.failure;
    item["index_related"] = numbers(check.grid.related);
    item["index_pin"] = numbers(check.grid.pin);
    item["added_related"] = numbers(check.addedRelated);
    item["added_pin"] = numbers(check.addedPin);
    item["passes"] = check.passes;
    item["worst_midpoint_error_of_bound"] = check.worstMidpointError;
    boost::json::array rows;
    for (const auto& row : check.values) rows.push_back(numbers(row));
    item["values"] = rows;
    checks.push_back(item);
  }
  out["timing_checks"] = checks;
  boost::json::object capacitance;
  for (const auto& [pin, value] : result.capacitance) capacitance[pin] = boost::json::array{value.rise, value.fall};
  out["pin_capacitance_rise_fall_pf"] = capacitance;
  boost::json::object leakage;
  for (const auto& state : result.leakage) leakage[whenString(state.inputs)] = state.power;
  out["leakage_nw"] = leakage;
  return out;
}

// Output current vectors in the grid's row order
static liberty::CcsTable currentTable(const std::vector<std::vector<OutputVector>>& vectors) {
  liberty::CcsTable table;
  for (const auto& row : vectors) table.vectors.insert(table.vectors.end(), row.begin(), row.end());
  return table;
}

liberty::CellData libertyCell(const CellResult& result) {
  if (!result.failure.empty()) throw Error(result.spec.name + ": not written, " + result.failure);
  liberty::CellData cell;
  cell.name = result.spec.name;
  cell.area = result.spec.areaUm2;
  for (const auto& state : result.leakage) cell.leakage.push_back({whenString(state.inputs), state.power});

  // Inputs, each with the receiver capacitance of the first arc that makes
  // that input edge (an enable gives one edge of its pin, a disable the other)
  auto finite = [](const std::vector<double>& values) {
    return !values.empty() && std::all_of(values.begin(), values.end(), [](double v) { return std::isfinite(v); });
  };
  for (const auto& pin : result.spec.inputs) {
    const PinCapacitance& capacitance = result.capacitance.at(pin);
    liberty::InputPinData input{pin, capacitance.rise, capacitance.fall, std::nullopt};
    std::optional<liberty::Table1> c1Rise, c1Fall, c2Rise, c2Fall;
    bool any = false;
    for (const auto& arc : result.arcs) {
      if (arc.arc.pin != pin) continue;
      any = true;
      const ReceiverTables& tables = arc.receiver;
      if (!c1Rise && finite(tables.c1Rise) && finite(tables.c2Rise)) {
        c1Rise = liberty::Table1{tables.slews, tables.c1Rise};
        c2Rise = liberty::Table1{tables.slews, tables.c2Rise};
      }
      if (!c1Fall && finite(tables.c1Fall) && finite(tables.c2Fall)) {
        c1Fall = liberty::Table1{tables.slews, tables.c1Fall};
        c2Fall = liberty::Table1{tables.slews, tables.c2Fall};
      }
    }
    // A flip-flop input takes an edge that no arc makes from its runs alone
    auto alone = result.inputRuns.find(pin);
    if (alone != result.inputRuns.end()) {
      const ReceiverTables& tables = alone->second.receiver;
      if (!c1Rise) c1Rise = liberty::Table1{tables.slews, tables.c1Rise};
      if (!c2Rise) c2Rise = liberty::Table1{tables.slews, tables.c2Rise};
      if (!c1Fall) c1Fall = liberty::Table1{tables.slews, tables.c1Fall};
      if (!c2Fall) c2Fall = liberty::Table1{tables.slews, tables.c2Fall};
      any = true;
      input.power.push_back({"", liberty::Table1{tables.slews, alone->second.risePower},
                             liberty::Table1{tables.slews, alone->second.fallPower}});
    }
    if (any && (!c1Rise || !c1Fall))
      throw Error(result.spec.name + ": no arc of " + pin + " gives its receiver capacitance on both input edges");
    if (any) input.receiver = liberty::ReceiverCapacitance{*c1Rise, *c1Fall, *c2Rise, *c2Fall};
    input.clock = result.spec.ff && result.spec.ff->clockedOn == pin;

    // Timing checks of the pin, rise and fall tables of one type in one group
    for (const auto& check : result.constraints) {
      if (check.spec.pin != pin || !check.failure.empty()) continue;
      auto group = std::find_if(input.constraints.begin(), input.constraints.end(), [&](const liberty::ConstraintData& data) {
        return data.timingType == check.spec.type && data.relatedPin == check.spec.related;
      });
      if (group == input.constraints.end()) {
        input.constraints.push_back({check.spec.related, check.spec.type, check.spec.when, check.spec.sdfCond, {}, {}, {}, {}});
        group = input.constraints.end() - 1;
      }
      if (check.spec.type == "min_pulse_width") {
        liberty::Table1 table{check.grid.pin, check.values.at(0)};
        (check.spec.rising ? group->risePulse : group->fallPulse) = table;
      } else {
        liberty::Table2 table{check.grid.related, check.grid.pin, check.values};
        (check.spec.rising ? group->riseConstraint : group->fallConstraint) = table;
      }
    }
    cell.inputs.push_back(std::move(input));
  }

  // Outputs with their arcs: each sense's default group, then its when groups
  for (const auto& output : result.spec.outputs) {
    liberty::OutputPinData pin;
    pin.name = output.name;
    pin.function = output.function.text();
    if (output.threeState) {
      pin.threeState = output.threeState->text();
      const PinCapacitance& off = result.capacitance.at(output.name);
      pin.riseCapacitance = off.rise;
      pin.fallCapacitance = off.fall;
    }
    for (const auto& arc : result.arcs) {
      if (arc.arc.output != output.name) continue;
      bool released = arc.arc.type == TimingType::threeStateDisable;
      auto group = [&](const GroupTables& tables) {
        liberty::ArcData data;
        data.rise = arcRises(arc.arc);
        data.fall = arcFalls(arc.arc);
        data.relatedPin = arc.arc.pin;
        data.timingSense = senseName(arc.arc.sense);
        data.timingType = timingTypeName(arc.arc.type);
        data.cellRise = tables.cellRise;
        data.cellFall = tables.cellFall;
        // A disable has no transition and no vector, since the output floats
        if (!released) {
          data.riseTransition = tables.riseTransition;
          data.fallTransition = tables.fallTransition;
          data.currentRise = currentTable(tables.riseVectors);
          data.currentFall = currentTable(tables.fallVectors);
        }
        // A clear writes only the edge it makes
        if (!data.rise) data.cellRise = data.riseTransition = {}, data.currentRise = {};
        if (!data.fall) data.cellFall = data.fallTransition = {}, data.currentFall = {};
        return data;
      };
      pin.arcs.push_back(group(arc.all));
      for (const auto& tables : arc.groups) {
        liberty::ArcData conditional = group(tables);
        conditional.when = groupWhen(arc.arc, tables.states);
        conditional.sdfCond = groupSdfCond(arc.arc, tables.states);
        pin.arcs.push_back(std::move(conditional));
      }
      if (arc.arc.type == TimingType::threeStateEnable) continue;

      // Internal power of a three-state pin pair: one group per side state,
      // its rise from the edge that raises the output or lets it go from low
      // (0 to Z) and its fall from the other, so that both edges of the pin count
      if (released) {
        const ArcResult* enable = nullptr;
        for (const auto& other : result.arcs)
          if (other.arc.pin == arc.arc.pin && other.arc.output == output.name &&
              other.arc.type == TimingType::threeStateEnable)
            enable = &other;
        if (!enable) throw Error(result.spec.name + ": a disable of " + arc.arc.pin + " without its enable");
        for (const auto& enableCase : enable->arc.cases) {
          liberty::PowerData power;
          power.relatedPin = arc.arc.pin;
          power.when = whenString(enableCase.side);
          bool matched = std::any_of(arc.arc.cases.begin(), arc.arc.cases.end(),
                                     [&](const ArcCase& candidate) { return candidate.side == enableCase.side; });
          if (!matched || power.when.empty())
            throw Error(result.spec.name + ": enable and disable of " + arc.arc.pin + " differ in side states");
          power.risePower = enableCase.outputRising ? enable->risePower : arc.risePower;
          power.fallPower = enableCase.outputRising ? arc.fallPower : enable->fallPower;
          pin.power.push_back(std::move(power));
        }
        continue;
      }

      // Internal power of the slowest case; a pin pair of two senses gives each its states
      liberty::PowerData power;
      power.relatedPin = arc.arc.pin;
      size_t senses = 0;
      for (const auto& other : result.arcs)
        if (other.arc.pin == arc.arc.pin && other.arc.output == output.name) ++senses;
      if (senses > 1) power.when = groupWhen(arc.arc, arc.all.states);
      power.risePower = arc.risePower;
      power.fallPower = arc.fallPower;
      power.rise = arcRises(arc.arc);
      power.fall = arcFalls(arc.arc);
      if (!power.rise) power.risePower = {};
      if (!power.fall) power.fallPower = {};
      pin.power.push_back(std::move(power));
    }
    cell.outputs.push_back(std::move(pin));
  }
  if (result.spec.ff) {
    const FlipFlop& ff = *result.spec.ff;
    cell.ff = liberty::FlipFlopData{ff.state, ff.stateNegated, ff.clockedOn, ff.nextState->text(),
                                    ff.clear ? ff.clear->text() : "", ""};
  }
  return cell;
}

}
