// Flip-flop sequences, arcs and timing checks
#include "characterise/sequential.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>

#include "characterise/characterise.h"
#include "characterise/table.h"
#include "common/error.h"

namespace vorcc::characterise {

// Unused ramps start here, past the longest window (the 200 us leakage hold)
constexpr double parkedRamps = 1e-3;

std::map<std::string, double> sequenceParams(const CellSpec& cell, const Sequence& sequence, double vdd,
                                             const PresetTimes& times) {
  std::map<std::string, double> params{
      {"tp1", times.release}, {"tp2", times.store}, {"tp3", times.settle}, {"tf", times.edge}};
  for (const auto& [pin, wave] : sequence)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      throw Error(cell.name + ": the sequence gives a wave for " + pin + ", which is no input");
  const char* const names[] = {"l0_", "l1_", "l2_", "l3_"};
  for (const auto& pin : cell.inputs) {
    auto found = sequence.find(pin);
    if (found == sequence.end()) throw Error(cell.name + ": the sequence gives no wave for " + pin);
    const PinWave& wave = found->second;
    if (wave.ramps.size() > 2) throw Error(cell.name + ": more than two ramps on " + pin);
    for (size_t step = 0; step < 4; ++step) params[names[step] + pin] = wave.level[step] ? vdd : 0;

    // Place each ramp after the one before. Park an unused one past every
    // window, because breakpoints a picosecond apart stopped ngspice with
    // "timestep too small" at steps under 1 ps.
    double level = wave.level[3] ? vdd : 0, end = times.settle + times.edge;
    for (size_t k = 0; k < 2; ++k) {
      std::string suffix = (k == 0 ? "a_" : "b_") + pin;
      Ramp ramp = k < wave.ramps.size() ? wave.ramps[k] : Ramp{std::max(end, parkedRamps) + 1e-9, 0, level};
      if (!(ramp.start > end)) throw Error(cell.name + ": a ramp of " + pin + " starts before the one before ends");
      if (!(ramp.slew >= 0) || ramp.to < 0 || ramp.to > vdd) throw Error(cell.name + ": a bad ramp on " + pin);
      double duration = std::max(std::fabs(ramp.to - level) / vdd * ramp.slew / 0.6, 1e-12);
      params["t" + suffix] = ramp.start;
      params["r" + suffix] = duration;
      params["l" + suffix] = ramp.to;
      level = ramp.to;
      end = ramp.start + duration;
    }
  }
  return params;
}

FlopPins flopPins(const CellSpec& cell) {
  if (!cell.ff) throw Error(cell.name + ": no ff group");
  const FlipFlop& ff = *cell.ff;
  FlopPins pins;
  pins.clock = ff.clockedOn;
  if (!ff.clear || ff.clear->variables().size() != 1)
    throw Error(cell.name + ": the flip-flop must have a clear of one pin");
  pins.clear = *ff.clear->variables().begin();
  pins.clearInactive = !ff.clear->evaluate({{pins.clear, true}});
  if (ff.clear->evaluate({{pins.clear, pins.clearInactive}})) throw Error(cell.name + ": the clear is never inactive");
  for (const auto& pin : cell.inputs)
    if (pin != pins.clock && pin != pins.clear) pins.data.push_back(pin);

  // Store a 1 through the data state with the fewest high inputs
  int fewest = -1;
  for (const auto& vector : allVectors(pins.data)) {
    if (!ff.nextState->evaluate(vector)) continue;
    int high = int(std::count_if(vector.begin(), vector.end(), [](const auto& entry) { return entry.second; }));
    if (fewest < 0 || high < fewest) {
      fewest = high;
      pins.storeOne = vector;
    }
  }
  if (fewest < 0) throw Error(cell.name + ": no data state stores a 1");
  return pins;
}

Sequence presetSequence(const CellSpec& cell, bool q, const std::map<std::string, bool>& state) {
  FlopPins pins = flopPins(cell);
  for (const auto& pin : cell.inputs)
    if (!state.count(pin)) throw Error(cell.name + ": the preset state gives no level for " + pin);
  bool clearAt = state.at(pins.clear);
  if (q && clearAt != pins.clearInactive) throw Error(cell.name + ": a stored 1 with the clear asserted");

  Sequence sequence;
  bool held = q ? pins.clearInactive : clearAt;
  sequence[pins.clear].level = {!pins.clearInactive, held, held, clearAt};
  bool clock = state.at(pins.clock);
  sequence[pins.clock].level = q ? std::array<bool, 4>{false, false, true, clock}
                                 : std::array<bool, 4>{clock, clock, clock, clock};
  for (const auto& pin : pins.data) {
    bool level = state.at(pin), one = pins.storeOne.at(pin);
    sequence[pin].level = q ? std::array<bool, 4>{one, one, one, level} : std::array<bool, 4>{level, level, level, level};
  }
  return sequence;
}

double measuredStart(const CellSpec& cell, double load, const PresetTimes& times) {
  // Allow the output to settle from the stored edge, as the arc window does
  return times.settle + times.edge + 0.3e-9 + 5 * cell.windowKohm * 1e3 * (load + 5e-15);
}

// The output's level for a stored value
static bool outputLevel(const CellSpec& cell, const OutputPin& output, bool stored) {
  return output.function.evaluate({{cell.ff->state, stored}, {cell.ff->stateNegated, !stored}});
}

static const OutputPin& flopOutput(const CellSpec& cell) {
  if (cell.outputs.size() != 1) throw Error(cell.name + ": a flip-flop needs exactly one output");
  return cell.outputs.front();
}

std::vector<Arc> flopArcs(const CellSpec& cell) {
  FlopPins pins = flopPins(cell);
  const OutputPin& output = flopOutput(cell);

  // Clock to output: each data state gives the edge its next_state makes
  Arc clock{pins.clock, output.name, Sense::non, {{}}, {}, TimingType::risingEdge};
  for (auto side : allVectors(pins.data)) {
    bool next = cell.ff->nextState->evaluate(side);
    side[pins.clear] = pins.clearInactive;
    clock.cases.push_back({side, true, outputLevel(cell, output, next), 0});
  }

  // Clear to output from a stored 1, in every state of the other inputs
  bool falls = !outputLevel(cell, output, false);
  Sense sense = pins.clearInactive == falls ? Sense::positive : Sense::negative;
  Arc clear{pins.clear, output.name, sense, {{}}, {}, TimingType::clear};
  std::vector<std::string> others = pins.data;
  others.insert(others.begin(), pins.clock);
  for (const auto& side : allVectors(others)) clear.cases.push_back({side, !pins.clearInactive, !falls, 0});
  return {clock, clear};
}

// The pins among 'others' on which a set of states depends, and the states
// projected onto them without repeats
static std::vector<std::map<std::string, bool>> deciding(const std::vector<std::string>& others,
                                                         const std::vector<std::map<std::string, bool>>& states) {
  auto holds = [&](const std::map<std::string, bool>& levels) {
    return std::find(states.begin(), states.end(), levels) != states.end();
  };
  std::vector<std::string> relevant;
  for (const auto& pin : others) {
    bool matters = false;
    for (const auto& vector : allVectors(others)) {
      auto flipped = vector;
      flipped[pin] = !flipped[pin];
      matters = matters || holds(vector) != holds(flipped);
    }
    if (matters) relevant.push_back(pin);
  }
  std::vector<std::map<std::string, bool>> projected;
  for (const auto& state : states) {
    std::map<std::string, bool> part;
    for (const auto& pin : relevant) part[pin] = state.at(pin);
    if (!part.empty() && std::find(projected.begin(), projected.end(), part) == projected.end())
      projected.push_back(part);
  }
  return projected;
}

static std::string whenOf(const std::vector<std::map<std::string, bool>>& states) {
  std::string text;
  for (const auto& state : states) {
    std::string term = whenString(state);
    text += states.size() == 1 ? term : (text.empty() ? "(" : " | (") + term + ")";
  }
  return text;
}

static std::string sdfCondOf(const std::vector<std::map<std::string, bool>>& states) {
  std::string text;
  for (const auto& state : states) {
    std::string term;
    for (const auto& [pin, level] : state) term += (term.empty() ? "" : " && ") + pin + (level ? " == 1'b1" : " == 1'b0");
    text += states.size() == 1 ? term : (text.empty() ? "(" : " || (") + term + ")";
  }
  return text;
}

std::vector<ConstraintSpec> flopConstraints(const CellSpec& cell) {
  FlopPins pins = flopPins(cell);
  const Function& next = *cell.ff->nextState;
  std::vector<ConstraintSpec> specs;

  // Setup and hold of each data input, in the states where its edge changes next_state
  for (const auto& pin : pins.data) {
    std::vector<std::string> others;
    for (const auto& other : pins.data)
      if (other != pin) others.push_back(other);
    std::vector<std::map<std::string, bool>> states;
    for (const auto& vector : allVectors(others)) {
      auto low = vector, high = vector;
      low[pin] = false;
      high[pin] = true;
      if (next.evaluate(low) != next.evaluate(high)) states.push_back(vector);
    }
    if (states.empty()) continue;
    auto decide = deciding(others, states);
    for (const char* type : {"setup_rising", "hold_rising"})
      for (bool rising : {true, false}) {
        ConstraintSpec spec{pin, pins.clock, type, rising, {}, whenOf(decide), sdfCondOf(decide), true};
        for (auto state : states) {
          state[pins.clear] = pins.clearInactive;
          spec.cases.push_back(state);
        }
        specs.push_back(spec);
      }
  }

  // Recovery and removal of the clear's release, storing a 1
  std::vector<std::map<std::string, bool>> storing;
  for (const auto& vector : allVectors(pins.data))
    if (next.evaluate(vector)) storing.push_back(vector);
  for (const char* type : {"recovery_rising", "removal_rising"})
    specs.push_back({pins.clear, pins.clock, type, pins.clearInactive, storing, "", "", std::string(type) == "recovery_rising"});

  // Pulse widths: the clock high and low, storing a 1, and the clear asserted from a stored 1
  for (bool high : {true, false}) {
    ConstraintSpec spec{pins.clock, pins.clock, "min_pulse_width", high, {}, "", "", true};
    for (auto state : storing) {
      state[pins.clear] = pins.clearInactive;
      spec.cases.push_back(state);
    }
    specs.push_back(spec);
  }
  ConstraintSpec clear{pins.clear, pins.clear, "min_pulse_width", !pins.clearInactive, {}, "", "", true};
  for (bool clock : {false, true}) {
    auto state = pins.storeOne;
    state[pins.clock] = clock;
    clear.cases.push_back(state);
  }
  specs.push_back(clear);
  return specs;
}

std::string constraintName(const ConstraintSpec& spec) {
  return spec.pin + "/" + spec.type + "/" + (spec.rising ? "rise_constraint" : "fall_constraint");
}

std::pair<double, double> constraintRange(const ConstraintSpec& spec, double relatedSlew, double pinSlew) {
  if (spec.type == "min_pulse_width") return {0.005, 1.5 + 2 * pinSlew / 0.6};
  double ramps = (relatedSlew + pinSlew) / 0.6;
  return {-(0.5 + ramps), 1.0 + ramps};
}

spice::Point constraintPoint(const CellSpec& cell, const ConstraintSpec& spec, size_t caseIndex, double relatedSlew,
                             double pinSlew, double offset, double load, double vdd) {
  if (caseIndex >= spec.cases.size()) throw Error(constraintName(spec) + ": no case " + std::to_string(caseIndex));
  FlopPins pins = flopPins(cell);
  const OutputPin& output = flopOutput(cell);
  const Function& next = *cell.ff->nextState;
  auto state = spec.cases[caseIndex];
  double start = measuredStart(cell, load);
  double related = relatedSlew * 1e-9 / 0.6, own = pinSlew * 1e-9 / 0.6, offsetS = offset * 1e-9;
  auto rail = [vdd](bool level) { return level ? vdd : 0.0; };

  Sequence sequence;
  bool q = false, finalLevel = false;
  double reference = 0;
  if (spec.type == "setup_rising" || spec.type == "hold_rising") {
    // The data edge decides next_state; a correct store moves the output
    auto before = state, after = state;
    before[spec.pin] = !spec.rising;
    after[spec.pin] = spec.rising;
    bool setup = spec.type == "setup_rising";
    bool stored = next.evaluate(setup ? after : before);
    q = !stored;
    finalLevel = outputLevel(cell, output, stored);
    auto levels = before;
    levels[pins.clock] = false;
    sequence = presetSequence(cell, q, levels);
    reference = start + (setup ? std::max(related / 2, offsetS + own / 2) : std::max(related / 2, own / 2 - offsetS));
    double pinMid = setup ? reference - offsetS : reference + offsetS;
    sequence[spec.pin].ramps = {{pinMid - own / 2, pinSlew * 1e-9, rail(spec.rising)}};
    sequence[pins.clock].ramps = {{reference - related / 2, relatedSlew * 1e-9, vdd}};
  } else if (spec.type == "recovery_rising" || spec.type == "removal_rising") {
    // The clear is released before the clock edge (recovery) or after it (removal)
    bool recovery = spec.type == "recovery_rising";
    q = false;
    finalLevel = outputLevel(cell, output, recovery);
    auto levels = state;
    levels[pins.clock] = false;
    levels[pins.clear] = !pins.clearInactive;
    sequence = presetSequence(cell, q, levels);
    reference = start + (recovery ? std::max(related / 2, offsetS + own / 2) : std::max(related / 2, own / 2 - offsetS));
    double pinMid = recovery ? reference - offsetS : reference + offsetS;
    sequence[spec.pin].ramps = {{pinMid - own / 2, pinSlew * 1e-9, rail(pins.clearInactive)}};
    sequence[pins.clock].ramps = {{reference - related / 2, relatedSlew * 1e-9, vdd}};
  } else if (spec.type == "min_pulse_width") {
    // A pulse 'offset' wide at its 50% points, cut to a triangle when narrower than its ramps
    bool clockPulse = spec.pin == pins.clock;
    bool from = !spec.rising;
    auto levels = state;
    levels[spec.pin] = from;
    q = !clockPulse;
    finalLevel = outputLevel(cell, output, clockPulse);
    sequence = presetSequence(cell, q, levels);
    double mid = start + own / 2;
    // A width at or below zero leaves a pulse that never reaches the delay threshold
    double share = std::clamp((own + offsetS) / (2 * own), 0.0, 1.0);
    double peak = rail(from) + share * (rail(!from) - rail(from));
    double firstEnd = mid - own / 2 + share * own;
    double second = std::max(firstEnd + 1e-15, mid + offsetS - own / 2);
    sequence[spec.pin].ramps = {{mid - own / 2, pinSlew * 1e-9, peak}, {second, pinSlew * 1e-9, rail(from)}};
    // A low clock pulse stores on its closing edge
    reference = clockPulse && !spec.rising ? mid + offsetS : mid;
  } else {
    throw Error(constraintName(spec) + ": unknown timing check");
  }

  // Window: the last ramp's end, then time for the output to move and settle
  double last = 0;
  for (const auto& [pin, wave] : sequence)
    for (const auto& ramp : wave.ramps) last = std::max(last, ramp.start + ramp.slew / 0.6);
  double tail = 1.5e-9 + 5 * cell.windowKohm * 1e3 * (load + 5e-15);
  double stop = last + tail;

  spice::Point point;
  point.params = sequenceParams(cell, sequence, vdd);
  point.params["load_" + output.name] = load;
  point.params["tstop"] = stop;
  point.params["tstep"] = std::clamp(stop / 300, 1e-12, 20e-12);
  point.params["t_reference"] = reference;
  point.params["q_start"] = outputLevel(cell, output, q) ? 1 : 0;
  point.params["q_final"] = finalLevel ? 1 : 0;
  point.params["timed"] = spec.timed ? 1 : 0;
  char id[160];
  std::snprintf(id, sizeof id, "%s-c%zu-r%.6g-p%.6g-o%.6f", constraintName(spec).c_str(), caseIndex, relatedSlew,
                pinSlew, offset);
  point.id = id;
  for (char& c : point.id)
    if (c == '/') c = '_';
  point.vectors = {"v(" + output.name + ")"};
  return point;
}

Trial constraintTrial(const spice::Point& point, const spice::Waveform& wave, double vdd, const Thresholds& thresholds) {
  auto param = [&](const char* name) {
    auto found = point.params.find(name);
    if (found == point.params.end()) throw Error("point " + point.id + ": no parameter " + name);
    return found->second;
  };
  if (wave.names.empty()) throw Error("point " + point.id + ": no output waveform");
  const auto& output = wave.column(wave.names.front());
  if (output.size() < 2 || output.size() != wave.time.size()) throw Error("point " + point.id + ": no output waveform");
  bool start = param("q_start") > 0.5, final = param("q_final") > 0.5;
  bool timed = param("timed") > 0.5;
  double reference = param("t_reference");
  double level = (final ? thresholds.delayRise : thresholds.delayFall) * vdd;

  // The stored value: the output ends within 10% of the right rail
  Trial trial;
  trial.right = final ? output.back() > 0.9 * vdd : output.back() < 0.1 * vdd;

  // Untimed: the output must never reach its delay threshold
  if (!timed) {
    if (start != final) throw Error("point " + point.id + ": an untimed check must keep its output");
    double threshold = (final ? thresholds.delayFall : thresholds.delayRise) * vdd;
    for (double v : output) trial.right = trial.right && (final ? v > threshold : v < threshold);
    return trial;
  }

  // Timed: the delay to the last crossing toward the right rail
  if (start == final) throw Error("point " + point.id + ": a timed check must move its output");
  std::optional<double> last;
  for (size_t i = 1; i < output.size(); ++i) {
    bool crosses = final ? output[i - 1] < level && output[i] >= level : output[i - 1] > level && output[i] <= level;
    if (crosses)
      last = wave.time[i - 1] + (level - output[i - 1]) / (output[i] - output[i - 1]) * (wave.time[i] - wave.time[i - 1]);
  }
  if (trial.right && !last) throw Error("point " + point.id + ": right level with no crossing");
  if (last) trial.delay = (*last - reference) * 1e9;
  // An output that moved before the edge that should move it is no store
  if (trial.delay && !(*trial.delay > 0)) trial.right = false;
  if (!trial.right) trial.delay.reset();
  return trial;
}

double constraintLookup(const ConstraintResult& result, double related, double pin) {
  if (result.grid.related.empty()) return liberty::Table1{result.grid.pin, result.values.at(0)}.lookup(pin);
  return liberty::Table2{result.grid.related, result.grid.pin, result.values}.lookup(related, pin);
}

namespace {

// Change this with the trial's definition, so that the cache keeps none from before
const char* const trialKey = "check 1: stored level within 10% of the rail, delay to the last threshold crossing";

struct Search {
  size_t job, point, caseIndex;
  Bisection bisection;
};

}

std::vector<std::vector<ConstraintPoint>> searchConstraints(spice::Runner& runner, const CellSpec& cell,
                                                            const std::filesystem::path& netlist,
                                                            const std::string& circuit, const Settings& settings,
                                                            const std::vector<ConstraintJob>& jobs, size_t* trials) {
  double vdd = settings.setup.vdd;
  std::vector<Search> searches;
  for (size_t j = 0; j < jobs.size(); ++j)
    for (size_t p = 0; p < jobs[j].at.size(); ++p)
      for (size_t c = 0; c < jobs[j].spec->cases.size(); ++c) {
        auto [low, high] = constraintRange(*jobs[j].spec, jobs[j].at[p].first, jobs[j].at[p].second);
        std::optional<double> guess = jobs[j].guess.empty() ? std::nullopt : jobs[j].guess.at(p);
        std::optional<double> reference;
        if (guess) {
          double margin = std::max(0.1 * std::fabs(*guess), 0.02);
          reference = high;
          low = std::max(low, *guess - margin);
          high = std::min(high - 1e-3, *guess + margin);
          if (!(high > low)) throw Error(constraintName(*jobs[j].spec) + ": a guess outside its search range");
        }
        searches.push_back({j, p, c, Bisection(low, high, settings.constraintResolutionNs, settings.constraintMoves,
                                               settings.constraintSteps, settings.constraintDegrade,
                                               jobs[j].spec->timed, reference)});
      }

  // Run every open search one trial a round
  Thresholds thresholds = settings.thresholds;
  for (int round = 0;; ++round) {
    spice::Batch batch;
    batch.name = cell.name + "/checks-" + std::to_string(round);
    batch.circuit = circuit;
    batch.netlist = netlist;
    batch.measureKey = trialKey;
    std::vector<Search*> open;
    for (auto& search : searches) {
      auto offset = search.bisection.next();
      if (!offset) continue;
      const ConstraintJob& job = jobs[search.job];
      const auto& [related, pin] = job.at[search.point];
      batch.points.push_back(constraintPoint(cell, *job.spec, search.caseIndex,
                                             job.spec->type == "min_pulse_width" ? pin : related, pin, *offset,
                                             settings.constraintLoadPf * 1e-12, vdd));
      open.push_back(&search);
    }
    if (open.empty()) break;
    std::cerr << "characterise: " << cell.name << " timing checks, round " << round << ", " << open.size()
              << " trials\n";
    batch.measure = [vdd, thresholds](const spice::Point& point, const spice::Waveform& wave) {
      Trial trial = constraintTrial(point, wave, vdd, thresholds);
      boost::json::object result{{"right", trial.right}};
      if (trial.delay) result["delay"] = *trial.delay;
      return result;
    };
    runner.run({&batch});
    if (trials) *trials += batch.points.size();
    for (size_t k = 0; k < open.size(); ++k) {
      const auto& result = batch.results[k];
      const auto* right = result.if_contains("right");
      if (!right || !right->is_bool()) throw Error(batch.points[k].id + ": no stored level in the result");
      Trial trial{right->as_bool(), std::nullopt};
      if (const auto* delay = result.if_contains("delay")) trial.delay = delay->to_number<double>();
      open[k]->bisection.record(trial);
    }
  }

  // The largest value over the cases of each point
  std::vector<std::vector<ConstraintPoint>> out(jobs.size());
  for (size_t j = 0; j < jobs.size(); ++j)
    for (const auto& [related, pin] : jobs[j].at) out[j].push_back({related, pin, std::nullopt, ""});
  for (const auto& search : searches) {
    const ConstraintSpec& spec = *jobs[search.job].spec;
    ConstraintPoint& point = out[search.job][search.point];
    if (search.bisection.failed()) {
      char text[120];
      std::snprintf(text, sizeof text, " at slews %.4g and %.4g ns: ", point.related, point.pin);
      point.failure += (point.failure.empty() ? "" : "; ") + constraintName(spec) + " case " +
                       whenString(spec.cases[search.caseIndex]) + text + search.bisection.failure();
      continue;
    }
    double value = search.bisection.result();
    point.value = point.value ? std::max(*point.value, value) : value;
  }
  for (auto& job : out)
    for (auto& point : job)
      if (!point.failure.empty()) point.value.reset();
  return out;
}

std::vector<ConstraintResult> characteriseConstraints(spice::Runner& runner, const CellSpec& cell,
                                                      const std::filesystem::path& netlist, const std::string& circuit,
                                                      const Settings& settings,
                                                      const std::function<ConstraintGrid(const ConstraintSpec&)>& grid) {
  std::vector<ConstraintResult> results;
  for (const auto& spec : flopConstraints(cell)) {
    ConstraintResult result;
    result.spec = spec;
    result.grid = grid(spec);
    bool pulse = spec.type == "min_pulse_width";
    if (result.grid.pin.size() < 2 || (!pulse && result.grid.related.size() < 2) || (pulse && !result.grid.related.empty()))
      throw Error(cell.name + ": " + constraintName(spec) + " has a bad grid");
    results.push_back(std::move(result));
  }

  std::vector<std::map<std::pair<double, double>, double>> values(results.size());
  std::vector<bool> done(results.size(), false);
  auto axes = [](const ConstraintResult& result) {
    return std::pair{result.grid.related.empty() ? std::vector<double>{0.0} : result.grid.related, result.grid.pin};
  };

  // Search the points of every open table that no search has given yet, and keep each table's values
  auto search = [&](const std::function<std::vector<std::pair<double, double>>(size_t)>& pointsOf, bool nearTable) {
    std::vector<ConstraintJob> jobs;
    std::vector<size_t> owner;
    for (size_t t = 0; t < results.size(); ++t) {
      if (done[t] || !results[t].failure.empty()) continue;
      ConstraintJob job{&results[t].spec, {}, {}};
      for (const auto& point : pointsOf(t)) {
        if (values[t].count(point)) continue;
        job.at.push_back(point);
        if (nearTable) job.guess.push_back(constraintLookup(results[t], point.first, point.second));
      }
      if (job.at.empty()) continue;
      jobs.push_back(job);
      owner.push_back(t);
    }
    if (jobs.empty()) return;
    auto found = searchConstraints(runner, cell, netlist, circuit, settings, jobs);
    for (size_t k = 0; k < jobs.size(); ++k)
      for (const auto& point : found[k]) {
        if (!point.value) {
          results[owner[k]].failure = point.failure;
          break;
        }
        values[owner[k]][{point.related, point.pin}] = *point.value;
      }
  };

  for (int pass = 0; pass <= settings.passes; ++pass) {
    size_t open = 0;
    for (size_t t = 0; t < results.size(); ++t) open += !done[t] && results[t].failure.empty();
    if (open == 0) break;
    std::cerr << "characterise: " << cell.name << " timing checks, pass " << pass << ", " << open << " tables\n";

    // Grid points no search has given search the whole range. After the
    // first pass these are the points that a split of the related axis adds
    // at the pin's grid slews, which no midpoint covered.
    search([&](size_t t) {
      auto [related, pin] = axes(results[t]);
      std::vector<std::pair<double, double>> points;
      for (double r : related)
        for (double p : pin) points.push_back({r, p});
      return points;
    }, false);
    for (size_t t = 0; t < results.size(); ++t) {
      if (done[t] || !results[t].failure.empty()) continue;
      auto [related, pin] = axes(results[t]);
      results[t].values.assign(related.size(), std::vector<double>(pin.size()));
      for (size_t i = 0; i < related.size(); ++i)
        for (size_t j = 0; j < pin.size(); ++j) results[t].values[i][j] = values[t].at({related[i], pin[j]});
      results[t].passes = pass;
    }
    if (!settings.refine) break;

    // Midpoints of the pin's intervals at every related slew, and of the
    // cells between, each searched near the table's own value. As in the
    // delay tables, a miss between related slews splits the related interval
    // and a miss at a related slew the pin interval.
    std::vector<std::vector<std::pair<double, double>>> midpoints(results.size());
    for (size_t t = 0; t < results.size(); ++t) {
      auto [related, pin] = axes(results[t]);
      for (size_t i = 0; i < related.size(); ++i)
        for (size_t j = 0; j + 1 < pin.size(); ++j)
          midpoints[t].push_back({related[i], geometricMidpoint(pin[j], pin[j + 1])});
      for (size_t i = 0; i + 1 < related.size(); ++i)
        for (size_t j = 0; j + 1 < pin.size(); ++j)
          midpoints[t].push_back({geometricMidpoint(related[i], related[i + 1]), geometricMidpoint(pin[j], pin[j + 1])});
    }
    search([&](size_t t) { return midpoints[t]; }, true);

    // Check each midpoint against the table, and split the intervals that miss
    for (size_t t = 0; t < results.size(); ++t) {
      ConstraintResult& result = results[t];
      if (done[t] || !result.failure.empty()) continue;
      auto [related, pin] = axes(result);
      bool pulse = result.grid.related.empty();
      std::set<size_t> splitRelated, splitPin;
      double worst = 0;
      for (const auto& point : midpoints[t]) {
        double direct = values[t].at(point);
        double table = constraintLookup(result, point.first, point.second);
        double miss = outsideOfBound(table, direct, direct, settings.share, settings.floorNs);
        if (miss > 1)
          std::fprintf(stderr, "characterise:   %s misses at slews %.4g and %.4g ns: table %.4f ns, search %.4f ns\n",
                       constraintName(result.spec).c_str(), point.first, point.second, table, direct);
        worst = std::max(worst, miss);
        if (miss <= 1) continue;
        bool between = false;
        for (size_t i = 0; i + 1 < related.size() && !pulse; ++i)
          if (point.first == geometricMidpoint(related[i], related[i + 1])) {
            splitRelated.insert(i);
            between = true;
          }
        for (size_t j = 0; j + 1 < pin.size() && !between; ++j)
          if (point.second == geometricMidpoint(pin[j], pin[j + 1])) splitPin.insert(j);
      }
      result.worstMidpointError = worst;
      std::fprintf(stderr, "characterise: %s %s, %zu by %zu, worst midpoint %.2f of the half bound\n", cell.name.c_str(),
                   constraintName(result.spec).c_str(), related.size(), pin.size(), worst);
      if (splitRelated.empty() && splitPin.empty()) {
        done[t] = true;
        continue;
      }
      if (pass == settings.passes) {
        char text[200];
        std::snprintf(text, sizeof text, "%s still misses the midpoint bound after %d passes (%.2f of it)",
                      constraintName(result.spec).c_str(), settings.passes, worst);
        result.failure = text;
        continue;
      }
      for (auto i = splitRelated.rbegin(); i != splitRelated.rend(); ++i) {
        double mid = geometricMidpoint(result.grid.related[*i], result.grid.related[*i + 1]);
        result.grid.related.insert(result.grid.related.begin() + *i + 1, mid);
        result.addedRelated.push_back(mid);
      }
      for (auto j = splitPin.rbegin(); j != splitPin.rend(); ++j) {
        double mid = geometricMidpoint(result.grid.pin[*j], result.grid.pin[*j + 1]);
        result.grid.pin.insert(result.grid.pin.begin() + *j + 1, mid);
        result.addedPin.push_back(mid);
      }
    }
  }
  return results;
}

}
