// Static, capacitance and flip-flop pin batches
#include "characterise/run.h"

namespace vorcc::characterise {

// Operating point of every input vector, for the truth table and leakage
Batch staticBatch(CellRun& run, double vdd) {
  Batch batch;
  batch.name = run.spec.name + "/static";
  batch.circuit = run.circuitLeakage;
  batch.netlist = run.netlist;
  run.vectors = allVectors(run.spec.inputs);
  for (const auto& vector : run.vectors) {
    Point point = basePoint(run.spec);
    holdLevels(point, vector, vdd);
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
Batch floatingBatch(const CellRun& run, double vdd) {
  Batch batch;
  batch.name = run.spec.name + "/floating";
  batch.circuit = run.circuitDisable;
  batch.netlist = run.netlist;
  const OutputPin& output = threeStateOutput(run.spec);
  for (double rail : {0.0, vdd})
    for (const auto& vector : run.vectors) {
      if (!output.threeState->evaluate(vector)) continue;
      Point point = basePoint(run.spec);
      holdLevels(point, vector, vdd);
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
Batch capacitanceBatch(const CellRun& run, const Settings& settings, TimingType type) {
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
Batch drivenOutputBatch(const CellRun& run, const Settings& settings) {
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
      holdLevels(point, vector, vdd);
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
Point flopPoint(const CellSpec& cell, const Sequence& sequence, double stop, const Settings& settings) {
  Point point;
  point.params = sequenceParams(cell, sequence, settings.setup.vdd);
  point.params["load_" + cell.outputs.front().name] = idleLoad;
  point.params["tstop"] = stop;
  point.params["tstep"] = std::clamp(stop / 300, 1e-12, 20e-12);
  return point;
}

void checkStoredLevel(const Point& point, double level, double vdd) {
  bool wanted = point.params.at("q_final") > 0.5;
  if (wanted ? level < 0.9 * vdd : level > 0.1 * vdd)
    throw Error("point " + point.id + ": the output ends at " + std::to_string(level) + " V, not the stored level");
}

// The stored value: each data state clocked in from either stored value,
// and the clear held over a clock edge
Batch flopFunctionBatch(const CellRun& run, const Settings& settings) {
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
Batch flopLeakageBatch(CellRun& run, const Settings& settings) {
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
    checkStoredLevel(point, wave.column(wave.names.at(0)).back(), vdd);
    return boost::json::object{
        {"leakage", -(wave.column("i(Vvpwr)").back() + wave.column("i(Vvpb)").back()) * vdd}};
  };
  return batch;
}

// Change this with flopPinBatch's measurement, so that the cache keeps none from before
const char* const flopPinKey = "flop pin 2: charge before and after the threshold, energy parts for the static draws of the leakage runs";

// Each input alone in the states where its edge leaves the output where it
// is: receiver capacitance and input energy at each slew of the pin, and pin
// capacitance at the capacitance slew
Batch flopPinBatch(const CellRun& run, const Settings& settings) {
  const CellSpec& cell = run.spec;
  double vdd = settings.setup.vdd;
  FlopPins pins = flopPins(cell);
  const std::string& output = cell.outputs.front().name;
  double start = measuredStart(cell, idleLoad) + settings.presetQuietNs * 1e-9;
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

  std::map<std::string, std::pair<std::string, std::string>> states;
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
        auto before = state, after = state;
        after[pin] = rising;
        before[output] = after[output] = storedFor(cell, true) == q;
        states[point.id] = {whenString(before), whenString(after)};
        batch.points.push_back(point);
      }
  }
  Thresholds thresholds = settings.thresholds;
  batch.measureKey = flopPinKey;
  batch.measure = [vdd, thresholds, states = std::move(states)](const Point& point, const Waveform& wave) {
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

    // Supply energy, whose static draws come off as the arcs' do
    const auto& pwr = wave.column("i(Vvpwr)");
    const auto& pb = wave.column("i(Vvpb)");
    std::vector<double> drawn(time.size());
    for (size_t i = 0; i < time.size(); ++i) drawn[i] = -(pwr[i] + pb[i]) * vdd;
    boost::json::object result{{"c1", c1}, {"c2", c2}, {"capacitance", total}};
    const auto& [before, after] = states.at(point.id);
    addEnergyParts(result, time, drawn, t0, middle, 0, before, after);
    return result;
  };
  return batch;
}

}
