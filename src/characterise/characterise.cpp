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

static std::vector<std::map<std::string, bool>> allVectors(const std::vector<std::string>& pins) {
  if (pins.size() > 16) throw Error("too many inputs to enumerate");
  std::vector<std::map<std::string, bool>> vectors;
  for (unsigned code = 0; code < (1u << pins.size()); ++code) {
    std::map<std::string, bool> vector;
    for (size_t i = 0; i < pins.size(); ++i) vector[pins[i]] = (code >> (pins.size() - 1 - i)) & 1u;
    vectors.push_back(vector);
  }
  return vectors;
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
        bool atLow = output.function.evaluate(low), atHigh = output.function.evaluate(high);
        if (atLow == atHigh) continue;
        Arc& arc = atHigh ? positive : negative;
        size_t state = arc.states.size();
        arc.states.push_back(side);
        arc.cases.push_back({side, true, atHigh, state});
        arc.cases.push_back({side, false, atLow, state});
      }
      if (positive.states.empty() && negative.states.empty() && unswitched)
        unswitched->push_back(pin + " to " + output.name);
      if (!positive.states.empty()) arcs.push_back(positive);
      if (!negative.states.empty()) arcs.push_back(negative);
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

void checkTruthTable(const CellSpec& cell, const std::vector<std::map<std::string, bool>>& vectors,
                     const std::vector<std::map<std::string, double>>& outputVolts, double vdd) {
  if (vectors.size() != outputVolts.size()) throw Error(cell.name + ": truth table sizes differ");
  if (vectors.empty()) throw Error(cell.name + ": empty truth table");
  for (size_t row = 0; row < vectors.size(); ++row) {
    for (const auto& output : cell.outputs) {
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
  std::vector<Arc> arcs;
  std::vector<Grid> grids;
  std::vector<ArcResult> results;
  std::vector<bool> done;
  std::string failure;
  size_t points = 0;
  std::vector<std::map<std::string, bool>> vectors;  // static input states
  Batch statics, capacitance;
};

std::string vin(const std::string& pin) { return "Vin_" + pin; }

std::string renderCircuit(const CellSpec& cell, const std::filesystem::path& decks, double vdd,
                          const std::string& options) {
  std::string drivers, loads, ports;
  for (const auto& pin : cell.inputs)
    drivers += vin(pin) + " " + pin + " 0 pwl(0 {from_" + pin + "} {t0} {from_" + pin + "} {t0+slew/0.6} {to_" +
               pin + "})\n";
  for (const auto& output : cell.outputs) {
    loads += "Vload_" + output.name + " " + output.name + " " + output.name + "_load 0\n";
    loads += "Cload_" + output.name + " " + output.name + "_load 0 {load_" + output.name + "}\n";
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


Point arcPoint(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase, double slewNs, double loadPf,
               const Settings& settings) {
  double vdd = settings.setup.vdd;
  Point point = basePoint(cell);
  double slew = slewNs * 1e-9, load = loadPf * 1e-12, t0 = settings.startNs * 1e-9;
  point.params["slew"] = slew;
  point.params["t0"] = t0;
  for (const auto& [pin, level] : arcCase.side) point.params["from_" + pin] = point.params["to_" + pin] = level ? vdd : 0;
  point.params["from_" + arc.pin] = arcCase.inputRising ? 0 : vdd;
  point.params["to_" + arc.pin] = arcCase.inputRising ? vdd : 0;
  point.params["load_" + arc.output] = load;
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

spice::Measure arcMeasure(const Arc& arc, const ArcCase& arcCase, const Settings& settings) {
  double vdd = settings.setup.vdd;
  Thresholds thresholds = settings.thresholds;
  double settleShare = settings.settleShare;
  double chargeShare = settings.chargeShare;
  double shapeShare = settings.shapeShare, shapeFloor = settings.shapeFloor;
  size_t vectorPoints = settings.vectorPoints;
  double vectorAreaShare = settings.vectorAreaShare;
  return [=](const Point& point, const Waveform& wave) {
    const auto& time = wave.time;
    const auto& input = wave.column("v(" + arc.pin + ")");
    const auto& output = wave.column("v(" + arc.output + ")");
    if (!settled(output, arcCase.outputRising, vdd, settleShare))
      throw spice::WindowTooShort("output at " + std::to_string(output.back()) + " V at the end of the window");

    // Run until every other output has settled too, because the supply
    // energy must hold their switching as well (fa_2's SUM follows COUT)
    for (size_t column = 6; column < wave.names.size(); ++column) {
      const auto& other = wave.column(wave.names[column]);
      if (!atRail(other, vdd, settleShare))
        throw spice::WindowTooShort(wave.names[column] + " at " + std::to_string(other.back()) +
                                    " V at the end of the window");
    }
    double t0 = point.params.at("t0");
    EdgeTiming timing = measureEdge(time, input, output, arcCase.inputRising, arcCase.outputRising, vdd, thresholds, t0);
    double load = point.params.at("load_" + arc.output);

    double inputLevel = (arcCase.inputRising ? thresholds.inputRise : thresholds.inputFall) * vdd;
    double inputMid = crossing(time, input, inputLevel, arcCase.inputRising, t0);

    // Output current to the end of the window, by which the output has settled
    // The vector starts where the output comes back to its first level after
    // the input's coupling has pushed it the other way, because prima reads a
    // vector as current against voltage and gave negative delays on that dip.
    // No charge is lost, since the output is back where it began there.
    bool rising = arcCase.outputRising;
    double vectorFrom = vectorStart(time, output, rising, vdd, thresholds, t0);
    auto knots = levelKnots(time, output, rising, vdd, load, thresholds, t0);
    CurrentVector vector = resampleVector(time, wave.column("i(Vload_" + arc.output + ")"), vectorFrom, time.back(),
                                          vectorPoints, knots, vectorAreaShare);
    checkCharge(vectorCharge(vector), load * (output.back() - valueAt(time, output, vectorFrom)), chargeShare,
                "point " + point.id);
    checkVectorShape(vector, load, vdd, rising, thresholds, inputMid, timing, shapeShare, shapeFloor,
                     "point " + point.id);

    // Receiver charge up to the input's delay threshold and from there to the end of the ramp
    double rampEnd = t0 + point.params.at("slew") / 0.6;
    const auto& pinCurrent = wave.column("i(" + vin(arc.pin) + ")");
    std::vector<double> into(pinCurrent.size());
    for (size_t i = 0; i < into.size(); ++i) into[i] = -pinCurrent[i];
    double start = valueAt(time, input, t0), end = valueAt(time, input, rampEnd);
    double c1 = integrate(time, into, t0, inputMid) / (inputLevel - start);
    double c2 = integrate(time, into, inputMid, rampEnd) / (end - inputLevel);

    // Supply energy less leakage and the charge that the load takes from the supply
    const auto& pwr = wave.column("i(Vvpwr)");
    const auto& pb = wave.column("i(Vvpb)");
    std::vector<double> drawn(time.size());
    for (size_t i = 0; i < time.size(); ++i) drawn[i] = -(pwr[i] + pb[i]) * vdd;
    double tEnd = time.back();
    double supply = integrate(time, drawn, t0, tEnd);
    double leakage = valueAt(time, drawn, t0) * (inputMid - t0) + drawn.back() * (tEnd - inputMid);
    double swing = output.back() - valueAt(time, output, t0);
    double loadEnergy = swing > 0 ? load * vdd * swing : 0;
    boost::json::object result;
    result["delay"] = timing.delay;
    result["transition"] = timing.transition;
    result["energy"] = supply - leakage - loadEnergy;
    result["reference_time"] = inputMid;
    boost::json::array vectorTime, vectorCurrent;
    for (double t : vector.time) vectorTime.push_back(t);
    for (double i : vector.current) vectorCurrent.push_back(i);
    result["vector_time"] = vectorTime;
    result["vector_current"] = vectorCurrent;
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
spice::Measure ownersMeasure(Owners owners, const std::vector<Point>& points, const Settings& settings) {
  std::unordered_map<std::string, size_t> index;
  for (size_t i = 0; i < points.size(); ++i)
    if (!index.emplace(points[i].id, i).second) throw Error("two points share the id " + points[i].id);
  if (owners.size() != points.size()) throw Error("points and their arcs differ in number");
  return [owners = std::move(owners), index = std::move(index), &settings](const Point& point, const Waveform& wave) {
    auto found = index.find(point.id);
    if (found == index.end()) throw Error("point " + point.id + " has no arc");
    const auto& [arc, arcCase] = owners[found->second];
    return arcMeasure(*arc, *arcCase, settings)(point, wave);
  };
}

struct ArcPoints {
  size_t cell, arc;
  std::vector<std::pair<double, double>> at;  // slew ns, load pF
  size_t first;                               // first point index in the batch
};

OutputVector vectorOf(const boost::json::object& result) {
  OutputVector vector;
  vector.referenceTime = result.at("reference_time").as_double() * 1e9;
  for (const auto& t : result.at("vector_time").as_array()) vector.time.push_back(t.to_number<double>() * 1e9);
  for (const auto& i : result.at("vector_current").as_array()) vector.current.push_back(i.to_number<double>() * 1e3);
  return vector;
}

}  // namespace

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
    if (rise.empty() || fall.empty() || inputRise.empty() || inputFall.empty())
      throw Error(name + ": the states of a group do not give both edges");
    size_t r = riseIndex[slowest(rise)], f = fallIndex[slowest(fall)];
    size_t inRise = inputRiseIndex[slowest(inputRise)], inFall = inputFallIndex[slowest(inputFall)];
    entry.riseDelay = figure(p, r, "delay") * 1e9;
    entry.riseTransition = figure(p, r, "transition") * 1e9;
    entry.risePower = figure(p, r, "energy") * 1e12;
    entry.fallDelay = figure(p, f, "delay") * 1e9;
    entry.fallTransition = figure(p, f, "transition") * 1e9;
    entry.fallPower = figure(p, f, "energy") * 1e12;
    entry.riseCase = int(r);
    entry.fallCase = int(f);
    entry.riseVector = vectorOf(results[first + p * cases + r]);
    entry.fallVector = vectorOf(results[first + p * cases + f]);
    entry.c1InputRise = figure(p, inRise, "c1") * 1e12;
    entry.c2InputRise = figure(p, inRise, "c2") * 1e12;
    entry.c1InputFall = figure(p, inFall, "c1") * 1e12;
    entry.c2InputFall = figure(p, inFall, "c2") * 1e12;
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
  // Lower gmin so that its currents do not swamp the leakage
  run.circuitLeakage = renderCircuit(run.spec, settings.decks, vdd, ".option gmin=1e-15");
  std::vector<std::string> unswitched;
  run.arcs = findArcs(run.spec, &unswitched);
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

// Pin capacitance: charge over swing on a slow edge, outputs unloaded, in every sensitising state
static Batch capacitanceBatch(const CellRun& run, const Settings& settings) {
  double vdd = settings.setup.vdd;
  Batch batch;
  batch.name = run.spec.name + "/capacitance";
  batch.circuit = run.circuit;
  batch.netlist = run.netlist;
  for (const auto& arc : run.arcs) {
    if (arc.output != run.spec.outputs.front().name) continue;
    for (const auto& arcCase : arc.cases) {
      Point point = arcPoint(run.spec, arc, arcCase, settings.capacitanceSlewNs, 0, settings);
      point.params["load_" + arc.output] = idleLoad;
      point.id = "cap-" + point.id;
      point.vectors = {"v(" + arc.pin + ")", "v(" + arc.output + ")", "i(" + vin(arc.pin) + ")"};
      batch.points.push_back(point);
    }
  }
  batch.measure = [vdd, &settings](const Point& point, const Waveform& wave) {
    const auto& output = wave.column(wave.names.at(1));
    const auto& current = wave.column(wave.names.at(2));
    std::string pin = wave.names.at(0).substr(2, wave.names.at(0).size() - 3);
    bool rising = point.params.at("to_" + pin) > point.params.at("from_" + pin);
    double outputStart = valueAt(wave.time, output, point.params.at("t0"));
    bool outputRising = outputStart < 0.5 * vdd;
    if (!settled(output, outputRising, vdd, settings.settleShare))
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

// Runs the static and capacitance batches of every cell together and checks each truth table
static void runStaticStates(spice::Runner& runner, std::vector<CellRun>& runs, const Settings& settings) {
  double vdd = settings.setup.vdd;
  for (auto& run : runs) run.statics = staticBatch(run, vdd);
  for (auto& run : runs) run.capacitance = capacitanceBatch(run, settings);

  // Run statics first, then capacitance
  std::vector<Batch*> all;
  for (auto& run : runs) all.push_back(&run.statics);
  for (auto& run : runs) all.push_back(&run.capacitance);
  std::cerr << "characterise: truth table, leakage and pin capacitance\n";
  try {
    runner.run(all);
  } catch (const std::exception& error) {
    failCells(runs, error.what());
  }

  // Compare the static output levels with each function
  for (auto& run : runs) {
    if (!run.failure.empty()) continue;
    run.points += run.statics.points.size() + run.capacitance.points.size();
    std::vector<std::map<std::string, double>> volts;
    for (const auto& result : run.statics.results) {
      std::map<std::string, double> row;
      for (const auto& output : run.spec.outputs) row[output.name] = result.at("v_" + output.name).as_double();
      volts.push_back(row);
    }
    try {
      checkTruthTable(run.spec, run.vectors, volts, vdd);
    } catch (const std::exception& error) {
      run.failure = std::string("truth table: ") + error.what();
    }
  }
}

// Every case of each unfinished arc at its grid points and, when refining, its interval midpoints
static Batch arcBatch(const CellRun& run, size_t cell, int pass, const Settings& settings,
                      std::vector<ArcPoints>& requests) {
  Batch batch;
  batch.name = run.spec.name + "/arcs" + std::to_string(pass);
  batch.circuit = run.circuit;
  batch.netlist = run.netlist;
  Owners owners;
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    if (run.done[a]) continue;
    const Grid& grid = run.grids[a];
    ArcPoints request{cell, a, {}, batch.points.size()};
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
  batch.measure = ownersMeasure(std::move(owners), batch.points, settings);
  batch.measureKey = arcMeasureKey;
  return batch;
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
      auto rise = tiedSlews(s.riseStates, settings.share, settings.floorNs);
      auto fall = tiedSlews(s.fallStates, settings.share, settings.floorNs);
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
  std::vector<Batch> batches(runs.size());
  std::vector<std::vector<ArcPoints>> requests(runs.size());
  for (size_t c = 0; c < runs.size(); ++c)
    if (runs[c].failure.empty()) batches[c] = arcBatch(runs[c], c, pass, settings, requests[c]);

  // Run the batches that hold points
  std::vector<Batch*> pending;
  for (auto& batch : batches)
    if (!batch.points.empty()) pending.push_back(&batch);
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
    run.points += batches[c].points.size();
    for (const auto& request : requests[c]) {
      try {
        PointValues all;
        auto groupValues = fillArcGroups(run.results[request.arc], run.grids[request.arc], batches[c].results,
                                         request.first, request.at, pass, settings, all);
        refineArc(run, request.arc, all, groupValues, pass, settings);
      } catch (const std::exception& error) {
        run.failure = run.spec.name + ": " + error.what();
        break;
      }
    }
  }
  return true;
}

// The cell's result: its arcs, pin capacitance as the mean over states, and leakage per state
static CellResult gather(const CellRun& run) {
  CellResult result;
  result.spec = run.spec;
  result.failure = run.failure;
  result.points = run.points;
  for (size_t a = 0; a < run.arcs.size() && run.failure.empty(); ++a)
    if (!run.done[a]) result.failure = run.spec.name + ": arc " + run.arcs[a].pin + " unfinished";
  result.arcs = run.results;

  // Leave a failed cell's static results unread, since its runs may have none
  if (!result.failure.empty()) return result;
  if (run.capacitance.results.size() != run.capacitance.points.size() ||
      run.statics.results.size() != run.vectors.size()) {
    result.failure = run.spec.name + ": static runs returned too few results";
    return result;
  }

  // Average each pin's capacitance over its states
  std::map<std::string, std::vector<double>> rise, fall;
  for (size_t p = 0; p < run.capacitance.points.size(); ++p) {
    const auto& point = run.capacitance.points[p];
    std::string pin = point.vectors.at(0).substr(2, point.vectors.at(0).size() - 3);
    double value = run.capacitance.results[p].at("capacitance").as_double() * 1e12;
    (point.params.at("to_" + pin) > point.params.at("from_" + pin) ? rise : fall)[pin].push_back(value);
  }
  for (const auto& pin : run.spec.inputs) {
    if (rise[pin].empty() || fall[pin].empty()) {
      if (result.failure.empty()) result.failure = run.spec.name + ": no capacitance run for " + pin;
      continue;
    }
    auto mean = [](const std::vector<double>& v) {
      double sum = 0;
      for (double x : v) sum += x;
      return sum / v.size();
    };
    result.capacitance[pin] = {mean(rise[pin]), mean(fall[pin])};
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

  // Arc tables on the kit's grid, refined at interval midpoints
  for (int pass = 0; pass <= settings.passes; ++pass)
    if (!arcPass(runner, runs, pass, settings)) break;

  // Gather results
  std::vector<CellResult> out;
  for (const auto& run : runs) out.push_back(gather(run));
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
    auto rise = tiedSlews(s.riseStates, tieShare, tieFloorNs), fall = tiedSlews(s.fallStates, tieShare, tieFloorNs);
    out.push_back({slew, load, s.riseDelay, s.riseTransition, s.fallDelay, s.fallTransition, rise.first, rise.second,
                   fall.first, fall.second});
  }
  return out;
}

DirectArcs simulateArcs(const std::string& cellName, const std::string& pin, const std::string& output,
                        const std::vector<std::pair<double, double>>& at, const Settings& settings) {
  double vdd = settings.setup.vdd;
  CellSpec cell = readCellSpec(settings.cells / (cellName + ".toml"));
  std::filesystem::path netlist = std::filesystem::absolute(
      settings.netlistFile.empty() ? settings.netlists / (cellName + ".spice") : settings.netlistFile);
  cell.ports = subcktPorts(spice::readText(netlist), cellName);
  checkCell(cell);
  DirectArcs direct;
  direct.at = at;
  for (const auto& arc : findArcs(cell))
    if (arc.pin == pin && arc.output == output) direct.arcs.push_back(arc);
  if (direct.arcs.empty()) throw Error(cellName + ": no arc from " + pin + " to " + output);

  // Every case of each sense at every point, one sense after the other
  spice::Runner runner(settings.setup, settings.decks, settings.runs, settings.cache, settings.jobs);
  if (!settings.headerText.empty()) runner.useHeader(settings.headerText);
  Batch batch;
  batch.name = cellName + "/direct";
  batch.circuit = renderCircuit(cell, settings.decks, vdd, "");
  batch.netlist = netlist;
  Owners owners;
  std::vector<size_t> firsts;
  for (const auto& arc : direct.arcs) {
    firsts.push_back(batch.points.size());
    addArcPoints(batch, owners, cell, arc, at, settings);
  }
  batch.measure = ownersMeasure(std::move(owners), batch.points, settings);
  batch.measureKey = arcMeasureKey;
  runner.run({&batch});
  if (batch.results.size() != batch.points.size()) throw Error(cellName + ": direct runs returned too few results");
  for (size_t a = 0; a < direct.arcs.size(); ++a) {
    size_t end = a + 1 < firsts.size() ? firsts[a + 1] : batch.results.size();
    direct.results.emplace_back(batch.results.begin() + firsts[a], batch.results.begin() + end);
  }
  return direct;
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
    item["side_states"] = arc.arc.states.size();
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
          ++vectors;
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

  // Inputs, each with the receiver capacitance of its first arc
  for (const auto& pin : result.spec.inputs) {
    const PinCapacitance& capacitance = result.capacitance.at(pin);
    liberty::InputPinData input{pin, capacitance.rise, capacitance.fall, std::nullopt};
    for (const auto& arc : result.arcs) {
      if (arc.arc.pin != pin) continue;
      const ReceiverTables& tables = arc.receiver;
      liberty::ReceiverCapacitance receiver;
      receiver.c1Rise = {tables.slews, tables.c1Rise};
      receiver.c1Fall = {tables.slews, tables.c1Fall};
      receiver.c2Rise = {tables.slews, tables.c2Rise};
      receiver.c2Fall = {tables.slews, tables.c2Fall};
      input.receiver = receiver;
      break;
    }
    cell.inputs.push_back(std::move(input));
  }

  // Outputs with their arcs: each sense's default group, then its when groups
  for (const auto& output : result.spec.outputs) {
    liberty::OutputPinData pin{output.name, output.function.text(), {}, {}};
    for (const auto& arc : result.arcs) {
      if (arc.arc.output != output.name) continue;
      auto group = [&](const GroupTables& tables) {
        liberty::ArcData data;
        data.relatedPin = arc.arc.pin;
        data.timingSense = senseName(arc.arc.sense);
        data.cellRise = tables.cellRise;
        data.riseTransition = tables.riseTransition;
        data.cellFall = tables.cellFall;
        data.fallTransition = tables.fallTransition;
        data.currentRise = currentTable(tables.riseVectors);
        data.currentFall = currentTable(tables.fallVectors);
        return data;
      };
      pin.arcs.push_back(group(arc.all));
      for (const auto& tables : arc.groups) {
        liberty::ArcData conditional = group(tables);
        conditional.when = groupWhen(arc.arc, tables.states);
        conditional.sdfCond = groupSdfCond(arc.arc, tables.states);
        pin.arcs.push_back(std::move(conditional));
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
      pin.power.push_back(std::move(power));
    }
    cell.outputs.push_back(std::move(pin));
  }
  return cell;
}

}
