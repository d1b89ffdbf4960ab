// Arc points and their batches
#include "characterise/run.h"

namespace vorcc::characterise {

// A flip-flop arc: the preset leaves the output at the other level and the
// side inputs at the case's levels, then the pin's ramp starts at t0
static Point flopArcPoint(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase, double slewNs, double loadPf,
                   const Settings& settings) {
  double vdd = settings.setup.vdd;
  FlopPins pins = flopPins(cell);
  double slew = slewNs * 1e-9, load = loadPf > 0 ? loadPf * 1e-12 : idleLoad;
  auto state = arcCase.side;
  state[arc.pin] = !arcCase.inputRising;
  if (!state.count(pins.clock)) state[pins.clock] = false;
  if (!state.count(pins.clear)) state[pins.clear] = pins.clearInactive;
  Sequence sequence = presetSequence(cell, storedFor(cell, !arcCase.outputRising), state);
  double t0 = measuredStart(cell, load) + settings.presetQuietNs * 1e-9;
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

std::pair<std::string, std::string> staticStates(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase) {
  auto state = arcCase.side;
  state[arc.pin] = !arcCase.inputRising;
  auto before = state;
  state[arc.pin] = arcCase.inputRising;
  auto after = state;
  if (cell.ff) {
    FlopPins pins = flopPins(cell);
    for (auto* levels : {&before, &after}) {
      if (!levels->count(pins.clock)) (*levels)[pins.clock] = false;
      if (!levels->count(pins.clear)) (*levels)[pins.clear] = pins.clearInactive;
    }
    before[arc.output] = !arcCase.outputRising;
    after[arc.output] = arcCase.outputRising;
  }
  return {whenString(before), whenString(after)};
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
  holdLevels(point, arcCase.side, vdd);
  point.params["from_" + arc.pin] = arcCase.inputRising ? 0 : vdd;
  point.params["to_" + arc.pin] = arcCase.inputRising ? vdd : 0;
  point.params["load_" + arc.output] = load;
  for (const auto& other : cell.outputs)
    if (other.name != arc.output) point.params["load_" + other.name] = settings.sideOutputLoadPf * 1e-12;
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
  // A release runs until the pull resistor has settled the output at its rail,
  // so its first window holds that settling with a tenth to spare. A pull
  // that the runner's window doublings could not settle keeps the ordinary
  // window, so that its run fails after those doublings as any other does.
  if (arc.type == TimingType::threeStateDisable) {
    double pull = readDisableDeck(spice::readText(settings.decks / "three_state_disable.sp")).pullOhm;
    double pulled = 1.1 * std::log(1 / settings.settleShare) * pull * std::max(loadPf, 0.0) * 1e-12;
    double ordinary = slew / 0.6 + 0.3e-9 + settle, released = slew / 0.6 + 0.3e-9 + pulled;
    if (released <= ordinary * (1 << spice::Runner::windowDoublings))
      point.params["tstop"] = t0 + std::max(ordinary, released);
  }
  point.id = arc.pin + "-" + arc.output + (arcCase.inputRising ? "-r-" : "-f-") + whenString(arcCase.side) + "-" +
             pointName(slewNs, loadPf);
  point.vectors = {"v(" + arc.pin + ")", "v(" + arc.output + ")", "i(Vvpwr)", "i(Vvpb)",
                   "i(Vload_" + arc.output + ")", "i(" + vin(arc.pin) + ")"};
  for (const auto& output : cell.outputs)
    if (output.name != arc.output) point.vectors.push_back("v(" + output.name + ")");
  return point;
}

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
  std::vector<std::pair<std::string, std::string>> states;
  std::vector<std::map<std::string, bool>> finals;
  for (const auto& [arc, arcCase] : owners) {
    own.push_back(ownCapacitance(cell, *arc, *arcCase));
    states.push_back(staticStates(cell, *arc, *arcCase));

    // Final level of every other driven output of a combinational cell
    std::map<std::string, bool> final;
    auto after = arcCase->side;
    after[arc->pin] = arcCase->inputRising;
    for (const auto& other : cell.outputs)
      if (!cell.ff && other.name != arc->output && !(other.threeState && other.threeState->evaluate(after)))
        final[other.name] = other.function.evaluate(after);
    finals.push_back(final);
  }
  return [owners = std::move(owners), index = std::move(index), own = std::move(own), states = std::move(states),
          finals = std::move(finals), &settings, move](const Point& point, const Waveform& wave) {
    auto found = index.find(point.id);
    if (found == index.end()) throw Error("point " + point.id + " has no arc");
    const auto& [arc, arcCase] = owners[found->second];
    return arcMeasure(*arc, *arcCase, settings, move, own[found->second], states[found->second],
                      finals[found->second])(point, wave);
  };
}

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

}
