// Cell characterisation
#include "characterise/run.h"

namespace vorcc::characterise {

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

// Fails the cells that a runner error names, or every open cell when it names none
void failCells(std::vector<CellRun>& runs, const std::string& message) {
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

// Runs batches of every cell together; a runner error fails the cells it names
static void runTogether(spice::Runner& runner, std::vector<CellRun>& runs, const std::vector<Batch*>& batches,
                        const std::string& what) {
  if (batches.empty()) return;
  std::cerr << "characterise: " << what << "\n";
  try {
    runner.run(batches);
  } catch (const std::exception& error) {
    failCells(runs, error.what());
  }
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
  runTogether(runner, runs, functions, "stored values of the flip-flops");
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
  runTogether(runner, runs, all, "truth table, leakage and pin capacitance");

  // Keep each state's static draw, which every energy takes out
  for (auto& run : runs) {
    if (!run.failure.empty()) continue;
    try {
      if (run.statics.results.size() != run.vectors.size()) throw Error("static runs returned too few results");
      for (size_t v = 0; v < run.vectors.size(); ++v)
        run.draws[whenString(run.vectors[v])] = run.statics.results[v].at("leakage").as_double();
      internalEnergies(run.pins.results, run.draws);
    } catch (const std::exception& error) {
      run.failure = run.spec.name + ": " + error.what();
    }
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

// Runs C_out of every cell's outputs together
static void runOutputCapacitance(spice::Runner& runner, std::vector<CellRun>& runs, const Settings& settings) {
  // Leave each flip-flop's final states stored and read its gates
  std::vector<Batch*> states;
  for (auto& run : runs) {
    if (!run.failure.empty() || !run.spec.ff) continue;
    try {
      run.outputStates = outputStateBatch(run, settings);
      states.push_back(&run.outputStates);
    } catch (const std::exception& error) {
      run.failure = run.spec.name + ": C_out: " + error.what();
    }
  }
  runTogether(runner, runs, states, "stored states for the output capacitance");

  std::vector<Batch*> all;
  for (auto& run : runs) {
    if (!run.failure.empty()) continue;
    run.points += run.outputStates.points.size();
    try {
      run.outputAc = outputCapacitanceBatches(run, settings, run.spec.ff ? &run.outputStates : nullptr);
    } catch (const std::exception& error) {
      run.failure = run.spec.name + ": C_out: " + error.what();
      continue;
    }
    for (auto& batch : run.outputAc) all.push_back(&batch);
  }
  runTogether(runner, runs, all, "output capacitance");
  for (auto& run : runs) {
    if (!run.failure.empty()) continue;
    for (const auto& batch : run.outputAc) run.points += batch.points.size();
    try {
      readOutputCapacitance(run, settings);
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
  if (result.failure.empty()) {
    try {
      for (auto& arc : result.arcs) addOutputCapacitance(arc, run.spec, run.outputCapacitance);
    } catch (const std::exception& error) {
      result.failure = run.spec.name + ": " + error.what();
    }
  }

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
  runOutputCapacitance(runner, runs, settings);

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

}
