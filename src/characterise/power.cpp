// Internal power bench
#include "characterise/power.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <sstream>
#include <tuple>

#include "characterise/run.h"
#include "characterise/table.h"
#include "common/error.h"

namespace vorcc::characterise {

// Points files

static PowerPoint pointOf(const toml::table& item, const std::string& where) {
  auto pin = item["pin"].value<std::string>();
  auto slew = item["slew"].value<double>();
  if (!pin || pin->empty() || !slew || !std::isfinite(*slew) || !(*slew > 0))
    throw Error(where + ": a point lacks a pin or a positive slew");
  PowerPoint point{*pin, *slew, {}};
  if (const auto* loads = item["loads"].as_table()) {
    for (const auto& [name, value] : *loads) {
      auto load = value.value<double>();
      if (!load || !std::isfinite(*load) || !(*load > 0))
        throw Error(where + ": the load of " + std::string(name.str()) + " at a point of " + *pin + " is not positive");
      point.loads[std::string(name.str())] = *load;
    }
    if (point.loads.empty()) throw Error(where + ": a point of " + *pin + " has an empty loads table");
  } else if (item.contains("loads")) {
    throw Error(where + ": loads of a point of " + *pin + " is not a table");
  }
  return point;
}

std::vector<PowerPoint> readPowerPoints(const std::filesystem::path& file, const std::string& cell) {
  toml::table table;
  try {
    table = toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw Error(file.string() + ": " + std::string(error.description()));
  }
  for (const auto& [key, value] : table)
    if (key.str() != "cell" && key.str() != "point" && key.str() != "quiet")
      throw Error(file.string() + ": unknown key " + std::string(key.str()));
  auto named = table["cell"].value<std::string>();
  if (table.contains("cell") && !named) throw Error(file.string() + ": cell is not a string");
  if (named && *named != cell) throw Error(file.string() + ": not the points of " + cell);

  // Read every point, each with or without its loads
  std::vector<PowerPoint> points;
  for (const char* kind : {"point", "quiet"}) {
    if (!table.contains(kind)) continue;
    const auto* list = table[kind].as_array();
    if (!list) throw Error(file.string() + ": " + kind + " is not an array of tables");
    for (const auto& entry : *list) {
      const auto* item = entry.as_table();
      if (!item) throw Error(file.string() + ": a " + kind + " is not a table");
      auto owner = (*item)["cell"].value<std::string>();
      if (named && item->contains("cell")) throw Error(file.string() + ": a point names its cell in a file of one cell");
      if (!named && !owner) throw Error(file.string() + ": a point of a list names no cell");
      if (!named && *owner != cell) continue;
      PowerPoint point = pointOf(*item, file.string());
      if (std::string(kind) == "point" && point.loads.empty())
        throw Error(file.string() + ": a point of " + point.pin + " gives no loads");
      if (std::string(kind) == "quiet" && !point.loads.empty())
        throw Error(file.string() + ": a quiet point of " + point.pin + " gives loads");
      points.push_back(point);
    }
  }
  if (named && points.empty()) throw Error(file.string() + ": no points");
  return points;
}

// Events

std::string eventState(const PowerEvent& event) {
  std::string text = whenString(event.side);
  if (event.stored) text += std::string(text.empty() ? "" : " ") + (*event.stored ? "q1" : "q0");
  return text;
}

static bool driverOff(const OutputPin& output, const std::map<std::string, bool>& levels) {
  return output.threeState && output.threeState->evaluate(levels);
}

static bool storedLevel(const CellSpec& cell, const OutputPin& output, bool stored) {
  return output.function.evaluate({{cell.ff->state, stored}, {cell.ff->stateNegated, !stored}});
}

// A flip-flop's output follows its clear, then a rising clock, then holds
static std::vector<PowerEvent> flopEvents(const CellSpec& cell, const std::string& pin,
                                          const std::vector<std::string>& others) {
  if (cell.outputs.size() != 1) throw Error(cell.name + ": a flip-flop needs exactly one output");
  const OutputPin& output = cell.outputs.front();
  FlopPins pins = flopPins(cell);
  std::vector<PowerEvent> events;
  for (const auto& side : allVectors(others))
    for (bool rising : {true, false}) {
      auto before = side, after = side;
      before[pin] = !rising;
      after[pin] = rising;
      bool clearBefore = cell.ff->clear->evaluate(before), clearAfter = cell.ff->clear->evaluate(after);
      for (bool stored : {false, true}) {
        if (stored && clearBefore) continue;
        bool next = stored;
        if (clearAfter)
          next = false;
        else if (pin == pins.clock && rising)
          next = cell.ff->nextState->evaluate(after);
        PowerEvent event{pin, side, rising, stored, {}};
        bool from = storedLevel(cell, output, stored), to = storedLevel(cell, output, next);
        if (from != to) event.moves.push_back({output.name, to, false, false});

        // Keep the quiet states of an input's own table: the clear released
        // for every other pin, and the clock's stored value the one it clocks in
        bool quiet = from == to;
        if (quiet && pin != pins.clear && (clearBefore || clearAfter)) continue;
        if (quiet && pin == pins.clock && stored != cell.ff->nextState->evaluate(after)) continue;
        events.push_back(event);
      }
    }
  return events;
}

std::vector<PowerEvent> powerEvents(const CellSpec& cell, const std::string& pin) {
  if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
    throw Error(cell.name + ": no input " + pin);
  std::vector<std::string> others;
  for (const auto& input : cell.inputs)
    if (input != pin) others.push_back(input);
  if (cell.ff) return flopEvents(cell, pin, others);

  // Compare every output before and after the edge
  std::vector<PowerEvent> events;
  for (const auto& side : allVectors(others))
    for (bool rising : {true, false}) {
      auto before = side, after = side;
      before[pin] = !rising;
      after[pin] = rising;
      PowerEvent event{pin, side, rising, std::nullopt, {}};
      for (const auto& output : cell.outputs) {
        bool offBefore = driverOff(output, before), offAfter = driverOff(output, after);
        bool from = output.function.evaluate(before), to = output.function.evaluate(after);
        if (offBefore && offAfter) continue;
        if (offBefore)
          event.moves.push_back({output.name, to, false, true});
        else if (offAfter)
          event.moves.push_back({output.name, !from, true, false});
        else if (from != to)
          event.moves.push_back({output.name, to, false, false});
      }
      events.push_back(event);
    }
  return events;
}

// Expected levels of each output at the edge's start and at the window's end,
// none while it floats. An output that the edge releases is held against the
// disable deck's pull resistor before it, short of the rail.
struct OutputLevels {
  std::optional<bool> from, to;
  bool held = false;
};
using Levels = std::map<std::string, OutputLevels>;

static Levels outputLevels(const CellSpec& cell, const PowerEvent& event) {
  Levels levels;
  if (cell.ff) {
    const OutputPin& output = cell.outputs.front();
    bool from = storedLevel(cell, output, *event.stored);
    bool to = event.moves.empty() ? from : event.moves.front().rising;
    levels[output.name] = {from, to, false};
    return levels;
  }
  auto before = event.side, after = event.side;
  before[event.pin] = !event.inputRising;
  after[event.pin] = event.inputRising;
  for (const auto& output : cell.outputs) {
    std::optional<bool> from, to;
    if (!driverOff(output, before)) from = output.function.evaluate(before);
    if (!driverOff(output, after)) to = output.function.evaluate(after);
    // An enable starts from the other rail, where the deck presets the output
    if (!from && to) from = !*to;
    levels[output.name] = {from, to, from && !to};
  }
  return levels;
}

// Points

// A flip-flop's event runs its preset first, so its tables take one step fewer
static std::vector<size_t> chosenIntervals(size_t axisSize, size_t events, bool flop) {
  if (axisSize < 2) throw Error("power points: an axis of fewer than two points");
  size_t last = axisSize - 2, middle = (axisSize - 1) / 2;
  middle = std::min(middle, last);
  size_t step = (events > 24 ? 2 : events > 12 ? 1 : 0) + (flop ? 1 : 0);
  std::vector<size_t> chosen = step >= 2   ? std::vector<size_t>{last}
                               : step == 1 ? std::vector<size_t>{0, last}
                                           : std::vector<size_t>{0, middle, last};
  chosen.erase(std::unique(chosen.begin(), chosen.end()), chosen.end());
  return chosen;
}

static std::vector<double> midpointsOf(const std::vector<double>& axis, size_t events, bool flop) {
  std::vector<double> out;
  for (size_t i : chosenIntervals(axis.size(), events, flop)) out.push_back(geometricMidpoint(axis[i], axis[i + 1]));
  return out;
}

static bool samePoint(const PowerPoint& a, const PowerPoint& b) {
  auto close = [](double x, double y) { return std::fabs(x - y) <= 1e-9 * std::max(std::fabs(x), std::fabs(y)); };
  if (a.pin != b.pin || !close(a.slew, b.slew) || a.loads.size() != b.loads.size()) return false;
  for (const auto& [output, load] : a.loads) {
    auto found = b.loads.find(output);
    if (found == b.loads.end() || !close(load, found->second)) return false;
  }
  return true;
}

// A scalar table is held over the indexes 0 and 1, which have no midpoint
static bool scalarAxis(const std::vector<double>& axis) { return axis.size() == 2 && axis[0] == 0 && axis[1] == 1; }

std::vector<PowerPoint> choosePowerPoints(const liberty::CellModel& cell, const CellSpec& spec) {
  std::vector<PowerPoint> points;
  bool flop = spec.ff.has_value();
  auto add = [&](const PowerPoint& point) {
    for (const auto& kept : points)
      if (samePoint(kept, point)) return;
    points.push_back(point);
  };
  auto count = [&](const std::string& pin, bool moving) {
    size_t n = 0;
    for (const auto& event : powerEvents(spec, pin)) n += event.moves.empty() != moving;
    return n;
  };

  for (const auto& group : cell.power) {
    // Input tables: the pin's slews alone
    if (group.inputRise || group.inputFall) {
      size_t events = count(group.pin, false);
      for (const auto* table : {&group.inputRise, &group.inputFall}) {
        if (!*table || scalarAxis((*table)->index1)) continue;
        for (double slew : midpointsOf((*table)->index1, events, flop)) add({group.pin, slew, {}});
      }
      continue;
    }

    // Output tables, every other output at the mirrored interval of its own loads
    size_t events = count(group.relatedPin, true);
    for (const auto* table : {&group.rise, &group.fall}) {
      if (!*table || scalarAxis((*table)->index1)) continue;
      auto slews = midpointsOf((*table)->index1, events, flop), loads = midpointsOf((*table)->index2, events, flop);
      std::map<std::string, std::vector<double>> others;
      for (const auto& output : spec.outputs) {
        if (output.name == group.pin) continue;
        const std::vector<double>* axis = &(*table)->index2;
        for (const auto& other : cell.power)
          if (other.pin == output.name && other.relatedPin == group.relatedPin && (other.rise || other.fall)) {
            axis = &(other.rise ? other.rise : other.fall)->index2;
            break;
          }
        others[output.name] = midpointsOf(*axis, events, flop);
      }
      for (double slew : slews)
        for (size_t k = 0; k < loads.size(); ++k) {
          PowerPoint point{group.relatedPin, slew, {{group.pin, loads[k]}}};
          for (const auto& [output, values] : others)
            point.loads[output] = values[std::min(values.size() - 1, loads.size() - 1 - k)];
          add(point);
        }
    }
  }
  if (points.empty()) throw Error(cell.name + ": no internal_power table to choose points from");
  return points;
}

std::string powerPointsToml(const std::string& cell, const std::vector<PowerPoint>& points,
                            const std::string& generatedBy) {
  std::ostringstream out;
  out << "# Generated by " << generatedBy << "\n";
  out << "# Each internal_power table gives the geometric midpoints of the first, middle\n"
         "# and last intervals of its slew and load axes, none of which a fit saw. To keep\n"
         "# the bench within its time, a table whose point runs more than 12 events\n"
         "# takes the first and last intervals alone, and one of more than 24 the last\n"
         "# interval alone. A flip-flop's table, whose every event runs the preset first,\n"
         "# takes one step fewer: first and last for clock to Q (8 events), the last for\n"
         "# clear to Q (16) and for each input's own table (32 to 48 quiet states). The\n"
         "# other outputs of a point take the midpoint of the mirrored interval of their\n"
         "# own loads, so fa_2's points carry unequal loads except at the middle\n"
         "# interval. A quiet point judges the input's own table.\n";
  out << "cell = \"" << cell << "\"\n";
  char buffer[100];
  for (bool quiet : {false, true})
    for (const auto& point : points) {
      if (point.loads.empty() != quiet) continue;
      std::snprintf(buffer, sizeof buffer, "\n[[%s]]\npin = \"%s\"\nslew = %.6g\n", quiet ? "quiet" : "point",
                    point.pin.c_str(), point.slew);
      out << buffer;
      if (quiet) continue;
      out << "loads = {";
      bool first = true;
      for (const auto& [output, load] : point.loads) {
        std::snprintf(buffer, sizeof buffer, "%s %s = %.6g", first ? "" : ",", output.c_str(), load);
        out << buffer;
        first = false;
      }
      out << " }\n";
    }
  return out.str();
}

// Reference energy

static std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.4g", value);
  return buffer;
}

// Trapezoids of y over [from, to], both ends interpolated
static double area(const std::vector<double>& time, const std::vector<double>& y, double from, double to) {
  if (time.size() != y.size() || time.size() < 2) throw Error("reference energy: a column differs from the time");
  if (from < time.front() || to > time.back() || !(to > from))
    throw Error("reference energy: an interval outside the run");
  double sum = 0;
  for (size_t i = 0; i + 1 < time.size(); ++i) {
    double width = time[i + 1] - time[i];
    double a = std::max(time[i], from), b = std::min(time[i + 1], to);
    if (!(width > 0) || !(b > a)) continue;
    double slope = (y[i + 1] - y[i]) / width;
    sum += 0.5 * (2 * y[i] + slope * (a - time[i] + b - time[i])) * (b - a);
  }
  return sum;
}

// Change of the mean between the two halves of [from, to]; ringing of the
// trapezoidal rule moves the draw from step to step by far more than leakage,
// so single samples cannot show whether it has settled
static double halvesChange(const std::vector<double>& time, const std::vector<double>& y, double from, double to) {
  double half = 0.5 * (from + to);
  return (area(time, y, half, to) - area(time, y, from, half)) / (half - from);
}

static double firstCrossing(const std::vector<double>& time, const std::vector<double>& y, double level, bool rising,
                            double after) {
  for (size_t i = 1; i < time.size(); ++i) {
    if (time[i] <= after) continue;
    double a = y[i - 1], b = y[i];
    if (rising ? (a < level && b >= level) : (a > level && b <= level))
      return time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]);
  }
  throw Error("reference energy: the input never crosses " + std::to_string(level) + " V");
}

ReferenceEnergy referenceEnergy(const spice::Waveform& wave, const ReferenceSpec& spec,
                                const PowerSettings& settings) {
  const auto& time = wave.time;
  const auto& pwr = wave.column("i(Vvpwr)");
  const auto& pb = wave.column("i(Vvpb)");
  if (time.size() < 3) throw Error("reference energy: a run of fewer than three time points");
  if (!(spec.t0 > spec.quietFrom) || !(time.back() > spec.t0) || spec.quietFrom < time.front())
    throw Error("reference energy: the edge does not start inside the run");

  // Draw from both supplies
  std::vector<double> draw(time.size());
  for (size_t i = 0; i < time.size(); ++i) draw[i] = -(pwr[i] + pb[i]) * spec.vdd;

  // Static draw of the quiet stretch before the edge and of the window's last part
  ReferenceEnergy out;
  out.end = time.back();
  out.middle = firstCrossing(time, wave.column(spec.input), spec.inputLevel, spec.inputRising, spec.t0);
  double beforeFrom = spec.t0 - settings.partShare * (spec.t0 - spec.quietFrom);
  double afterFrom = out.end - settings.partShare * (out.end - out.middle);
  out.before = area(time, draw, beforeFrom, spec.t0) / (spec.t0 - beforeFrom);
  out.after = area(time, draw, afterFrom, out.end) / (out.end - afterFrom);

  // Supply energy, less the static draws and the rising outputs' load charge
  out.supply = area(time, draw, spec.t0, out.end);
  for (const auto& load : spec.rising) out.load += spec.vdd * load.scale * area(time, wave.column(load.column), spec.t0, out.end);
  out.energy = out.supply - out.before * (out.middle - spec.t0) - out.after * (out.end - out.middle) - out.load;
  if (!std::isfinite(out.energy)) throw Error("reference energy: not finite");

  // Accept the window once the draw over its last part has stopped moving
  double allowed = std::max(settings.settleShare * std::fabs(out.energy), settings.settleFloorJ);
  double change = halvesChange(time, draw, afterFrom, out.end);
  out.settleEnergy = std::fabs(change) * (out.end - out.middle);
  if (out.settleEnergy > allowed)
    throw spice::WindowTooShort("the mean supply draw moves by " + number(change * 1e9) +
                                " nW between the halves of the last part, " + number(out.settleEnergy * 1e15) +
                                " fJ over the window");
  double early = halvesChange(time, draw, beforeFrom, spec.t0);
  if (std::fabs(early) * (out.middle - spec.t0) > allowed)
    throw Error("reference energy: the mean supply draw before the edge still moves by " + number(early * 1e9) + " nW");
  return out;
}

// Runs

// Change this with the reference measurement, so that the cache keeps none from before
const char* const powerMeasureKey =
    "power reference 2: VPWR and VPB from the edge start, static draws from the quiet stretch and the last part, "
    "settled by the means of its halves";

namespace {

struct EventRun {
  const PowerPoint* point;
  PowerEvent event;
  ReferenceSpec spec;
  Levels levels;
};

double externalLoad(const CellSpec& cell, const std::string& output, double index, bool rising) {
  const OutputPin& pin = outputOf(cell, output);
  double own = pin.threeState ? (rising ? pin.ownRise : pin.ownFall) : 0;
  if (!(index - own > 0))
    throw Error(cell.name + ": load index " + std::to_string(index) + " pF of " + output +
                " is no larger than its own capacitance");
  return index - own;
}

// The characteriser's deck of the event, its window made longer and every output loaded
Point eventPoint(const CellSpec& cell, const std::vector<Arc>& arcs, const PowerEvent& event, const PowerPoint& point,
                 const Settings& settings, const PowerSettings& power, TimingType& type) {
  bool quiet = event.moves.empty();
  Arc arc;
  ArcCase arcCase;
  if (cell.ff) {
    bool from = storedLevel(cell, cell.outputs.front(), *event.stored);
    arcCase = {event.side, event.inputRising, !from, 0};
    arc = {event.pin, cell.outputs.front().name, Sense::non, {{}}, {arcCase}, TimingType::risingEdge};
    type = TimingType::combinational;
  } else if (quiet) {
    arcCase = {event.side, event.inputRising, false, 0};
    arc = {event.pin, cell.outputs.front().name, Sense::positive, {event.side}, {arcCase}, TimingType::combinational};
    type = TimingType::combinational;
  } else {
    // Take the deck of the arc that holds the event's first move
    const Arc* found = nullptr;
    for (const auto& candidate : arcs) {
      if (candidate.pin != event.pin || candidate.output != event.moves.front().output) continue;
      for (const auto& entry : candidate.cases)
        if (entry.side == event.side && entry.inputRising == event.inputRising) {
          found = &candidate;
          arcCase = entry;
        }
    }
    if (!found)
      throw Error(cell.name + ": no arc holds the edge of " + event.pin + " in state " + eventState(event));
    arc = *found;
    type = arc.type;
  }
  double loadPf = quiet ? 0 : point.loads.at(arc.output);
  Point deck = arcPoint(cell, arc, arcCase, point.slew, loadPf, settings);

  // Load every output, lightly in a quiet event
  double largest = 0;
  for (const auto& output : cell.outputs) {
    double load = idleLoad;
    if (!quiet) {
      bool rising = false;
      for (const auto& move : event.moves)
        if (move.output == output.name) rising = move.rising;
      load = externalLoad(cell, output.name, point.loads.at(output.name), rising) * 1e-12;
    }
    deck.params["load_" + output.name] = load;
    largest = std::max(largest, load);
  }

  // Start a flip-flop's edge later than the characteriser does, because the
  // supply still carries the preset's output edge at its t0. Wait 2.5 ns at
  // least, which takes sdfrtp_1's draw from 6 uW to below 30 nW after the
  // preset's last input step.
  double slew = point.slew * 1e-9, t0 = deck.params.at("t0");
  double settle = 5 * cell.windowKohm * 1e3 * (largest + 5e-15);
  if (cell.ff) {
    double delay = std::max(settle, 2.5e-9);
    t0 += delay;
    deck.params["t0"] = t0;
    deck.params.at("ta_" + event.pin) += delay;
    deck.params.at("tb_" + event.pin) += delay;
  }

  // Run several times the characteriser's first window after the edge start
  double guess = slew / 0.6 + 0.3e-9 + settle;
  deck.params["tstep"] = std::clamp(guess / power.guessSteps, 1e-12, power.maxStep);
  deck.params["tstop"] = t0 + power.windowFactor * guess;

  char loads[200] = "";
  for (const auto& [output, load] : point.loads)
    std::snprintf(loads + std::strlen(loads), sizeof loads - std::strlen(loads), "-%s%.6g", output.c_str(), load);
  deck.id = "power-" + event.pin + (event.inputRising ? "-r-" : "-f-") + eventState(event) + "-" +
            pointName(point.slew, 0) + loads;
  for (char& c : deck.id)
    if (c == ' ') c = '-';
  deck.vectors = {"v(" + event.pin + ")", "i(Vvpwr)", "i(Vvpb)"};
  for (const auto& output : cell.outputs) {
    deck.vectors.push_back("v(" + output.name + ")");
    deck.vectors.push_back("i(Vload_" + output.name + ")");
  }
  return deck;
}

}

std::vector<EventEnergy> simulatePowerEvents(const std::string& cellName, const std::vector<PowerPoint>& points,
                                             const Settings& settings, const PowerSettings& power,
                                             const std::map<std::string, PinCapacitance>& own) {
  double vdd = settings.setup.vdd;
  std::filesystem::path netlist;
  CellSpec cell = directCell(cellName, settings, own, netlist);
  std::vector<Arc> arcs = cell.ff ? std::vector<Arc>{} : findArcs(cell);

  // Every event of each point, in the batch of its deck
  std::map<TimingType, Batch> batches;
  std::vector<EventRun> runs;
  std::vector<std::pair<TimingType, size_t>> placed;
  for (const auto& point : points) {
    for (const auto& output : cell.outputs)
      if (!point.loads.empty() && !point.loads.count(output.name))
        throw Error(cellName + ": a point of " + point.pin + " gives no load for " + output.name);
    for (const auto& [output, load] : point.loads) outputOf(cell, output);
    size_t before = runs.size();
    for (const auto& event : powerEvents(cell, point.pin)) {
      if (event.moves.empty() != point.loads.empty()) continue;
      TimingType type;
      Point deck = eventPoint(cell, arcs, event, point, settings, power, type);

      // What the measurement needs of the event
      ReferenceSpec spec;
      spec.input = "v(" + event.pin + ")";
      spec.vdd = vdd;
      spec.inputLevel = (event.inputRising ? settings.thresholds.inputRise : settings.thresholds.inputFall) * vdd;
      spec.inputRising = event.inputRising;
      spec.t0 = deck.params.at("t0");
      spec.quietFrom = cell.ff ? deck.params.at("tp3") + deck.params.at("tf") : 0.5 * spec.t0;
      for (const auto& move : event.moves) {
        if (!move.rising || move.released) continue;
        double external = deck.params.at("load_" + move.output) * 1e12;
        spec.rising.push_back({"i(Vload_" + move.output + ")", point.loads.at(move.output) / external});
      }
      Batch& batch = batches[type];
      placed.push_back({type, batch.points.size()});
      batch.points.push_back(deck);
      runs.push_back({&point, event, spec, outputLevels(cell, event)});
    }
    if (runs.size() == before)
      throw Error(cellName + ": no edge of " + point.pin + (point.loads.empty() ? " leaves every output quiet" : " moves an output"));
  }

  // Measure each point as its own event, found by its id
  std::string plain = renderCircuit(cell, settings.decks, vdd, "");
  bool threeState = batches.count(TimingType::threeStateEnable) || batches.count(TimingType::threeStateDisable);
  std::string enable = threeState ? renderCircuit(cell, settings.decks, vdd, "", Deck::enable) : "";
  std::string disable = threeState ? renderCircuit(cell, settings.decks, vdd, "", Deck::disable) : "";
  std::map<std::string, size_t> index;
  for (size_t k = 0; k < runs.size(); ++k) {
    const auto& [type, at] = placed[k];
    if (!index.emplace(batches.at(type).points[at].id, k).second)
      throw Error(cellName + ": two events share the id " + batches.at(type).points[at].id);
  }
  std::vector<Batch*> all;
  for (auto& [type, batch] : batches) {
    batch.name = cellName + "/power" + batchSuffix(type);
    batch.circuit = circuitOf(plain, enable, disable, type);
    batch.netlist = netlist;
    char key[300];
    std::snprintf(key, sizeof key, "%s, window x%g, settled within %g or %g J over the last %g", powerMeasureKey,
                  power.windowFactor, power.settleShare, power.settleFloorJ, power.partShare);
    batch.measureKey = key;
    batch.measure = [&runs, &index, power, vdd](const Point& deck, const Waveform& wave) {
      const EventRun& run = runs.at(index.at(deck.id));
      // Fail an event whose outputs are not where its logic puts them
      for (const auto& [output, levels] : run.levels) {
        const auto& volts = wave.column("v(" + output + ")");
        for (const auto& [expected, at, margin] :
             {std::tuple{levels.from, run.spec.t0, levels.held ? 0.5 : 0.1},
              std::tuple{levels.to, wave.time.back(), 0.1}}) {
          if (!expected) continue;
          double value = valueAt(wave.time, volts, at);
          if (std::fabs(value - (*expected ? vdd : 0)) > margin * vdd)
            throw Error("point " + deck.id + ": " + output + " at " + std::to_string(value) + " V at " +
                        std::to_string(at * 1e9) + " ns, not " + (*expected ? "high" : "low"));
        }
      }
      ReferenceEnergy energy = referenceEnergy(wave, run.spec, power);
      return boost::json::object{{"energy", energy.energy},   {"supply", energy.supply},
                                 {"load", energy.load},       {"before", energy.before},
                                 {"after", energy.after},     {"settle", energy.settleEnergy},
                                 {"window", energy.end - run.spec.t0}};
    };
    all.push_back(&batch);
  }
  spice::Runner runner(settings.setup, settings.decks, settings.runs, settings.cache, settings.jobs);
  if (!settings.headerText.empty()) runner.useHeader(settings.headerText);
  runner.run(all);

  std::vector<EventEnergy> out;
  for (size_t k = 0; k < runs.size(); ++k) {
    const auto& [type, at] = placed[k];
    const auto& result = batches.at(type).results.at(at);
    const auto* energy = result.if_contains("energy");
    const auto* window = result.if_contains("window");
    if (!energy || !energy->is_number() || !window || !window->is_number())
      throw Error(cellName + ": no energy for " + batches.at(type).points[at].id);
    out.push_back({runs[k].event, *runs[k].point, energy->to_number<double>(), window->to_number<double>()});
  }
  return out;
}

// Judging

double powerOfBound(double libraryFj, double ngspiceFj, double share, double floorFj) {
  if (!std::isfinite(libraryFj) || !std::isfinite(ngspiceFj)) throw Error("power: a figure is not finite");
  double bound = std::max(share * std::fabs(ngspiceFj), floorFj);
  if (!(bound > 0)) throw Error("power: a zero bound at an energy of exactly zero");
  return std::fabs(libraryFj - ngspiceFj) / bound;
}

static bool whenHolds(const liberty::CellModel& cell, const liberty::InternalPower& group,
                      const std::map<std::string, bool>& levels) {
  Function condition(group.when);
  for (const auto& pin : condition.variables())
    if (!levels.count(pin))
      throw Error(cell.name + ": when \"" + group.when + "\" of the internal_power of " + group.pin + " at line " +
                  std::to_string(group.line) + " names " + pin + ", which the state does not give");
  return condition.evaluate(levels);
}

static std::string groupName(const liberty::InternalPower& group) {
  std::string name = group.pin;
  if (!group.relatedPin.empty()) name += " of " + group.relatedPin;
  if (!group.when.empty()) name += " when " + group.when;
  return name;
}

// The group of an output related to the pin that a power tool takes in a state
static size_t outputGroup(const liberty::CellModel& cell, const std::string& output, const std::string& pin,
                          const std::map<std::string, bool>& levels) {
  std::vector<size_t> holding;
  std::optional<size_t> plain;
  for (size_t k = 0; k < cell.power.size(); ++k) {
    const auto& group = cell.power[k];
    if (group.pin != output || group.relatedPin != pin || (!group.rise && !group.fall)) continue;
    if (group.when.empty()) {
      if (plain) throw Error(cell.name + ": two internal_power groups of " + output + " related to " + pin + " without when");
      plain = k;
    } else if (whenHolds(cell, group, levels)) {
      holding.push_back(k);
    }
  }
  if (holding.size() > 1)
    throw Error(cell.name + ": the when of several internal_power groups of " + output + " related to " + pin +
                " holds in " + whenString(levels));
  if (holding.size() == 1) return holding.front();
  if (plain) return *plain;
  throw Error(cell.name + ": no internal_power of " + output + " related to " + pin + " allows " + whenString(levels));
}

std::vector<PowerFigure> judgePower(const liberty::CellModel& cell, const std::vector<EventEnergy>& energies,
                                    double share, double floorFj) {
  std::vector<PowerFigure> figures;

  // Each event against the sum of its outputs' tables
  for (const auto& run : energies) {
    if (run.event.moves.empty()) continue;
    PowerFigure figure{run.event.pin, eventState(run.event), run.event.inputRising, run.point.slew, run.point.loads,
                       "", 1, 0, run.energy * 1e15, 0, false, {}};
    double library = 0;
    for (const auto& move : run.event.moves) {
      size_t k = outputGroup(cell, move.output, run.event.pin, run.event.side);
      const auto& group = cell.power[k];
      const auto& table = move.rising ? group.rise : group.fall;
      const char* name = move.rising ? "rise_power" : "fall_power";
      if (!table) throw Error(cell.name + ": the internal_power of " + groupName(group) + " has no " + name);
      auto load = run.point.loads.find(move.output);
      if (load == run.point.loads.end()) throw Error(cell.name + ": an event gives no load for " + move.output);
      library += table->lookup(run.point.slew, load->second);
      figure.tables += std::string(figure.tables.empty() ? "" : " + ") + groupName(group) + " " + name;
      figure.used.push_back({k, move.rising});
    }
    figure.libraryFj = library * 1e3;
    figure.ofBound = powerOfBound(figure.libraryFj, figure.ngspiceFj, share, floorFj);
    figures.push_back(figure);
  }

  // Each input table against the mean of the quiet states its when allows
  std::map<std::tuple<std::string, double, bool>, std::vector<const EventEnergy*>> quiet;
  for (const auto& run : energies)
    if (run.event.moves.empty()) quiet[{run.event.pin, run.point.slew, run.event.inputRising}].push_back(&run);
  for (const auto& [key, runs] : quiet) {
    const auto& [pin, slew, rising] = key;
    size_t judged = 0;
    for (size_t k = 0; k < cell.power.size(); ++k) {
      const auto& group = cell.power[k];
      if (group.pin != pin || (!group.inputRise && !group.inputFall)) continue;
      const auto& table = rising ? group.inputRise : group.inputFall;
      const char* name = rising ? "rise_power" : "fall_power";
      if (!table) throw Error(cell.name + ": the internal_power of input " + groupName(group) + " has no " + name);
      double sum = 0;
      size_t states = 0;
      for (const auto* run : runs)
        if (group.when.empty() || whenHolds(cell, group, run->event.side)) {
          sum += run->energy;
          ++states;
        }
      if (states == 0)
        throw Error(cell.name + ": the when of the internal_power of input " + groupName(group) + " holds in no quiet state");
      PowerFigure figure{pin, group.when.empty() ? "mean of every quiet state" : "mean of the quiet states of " + group.when,
                         rising, slew, {}, groupName(group) + " " + name, states, table->lookup(slew) * 1e3,
                         sum / states * 1e15, 0, true, {{k, rising}}};
      figure.ofBound = powerOfBound(figure.libraryFj, figure.ngspiceFj, share, floorFj);
      figures.push_back(figure);
      ++judged;
    }
    if (judged == 0) throw Error(cell.name + ": the library has no internal_power of input " + pin);
  }
  if (figures.empty()) throw Error(cell.name + ": no power figures");
  return figures;
}

void checkPowerCoverage(const liberty::CellModel& cell, const std::vector<PowerFigure>& figures) {
  for (size_t k = 0; k < cell.power.size(); ++k) {
    const auto& group = cell.power[k];
    for (bool rising : {true, false}) {
      bool present = rising ? (group.rise || group.inputRise) : (group.fall || group.inputFall);
      if (!present) continue;
      bool used = std::any_of(figures.begin(), figures.end(), [&](const PowerFigure& figure) {
        return std::find(figure.used.begin(), figure.used.end(), std::pair{k, rising}) != figure.used.end();
      });
      if (!used)
        throw Error(cell.name + ": the points judge no entry of the " + (rising ? "rise_power" : "fall_power") +
                    " of " + groupName(group) + " (line " + std::to_string(group.line) + ")");
    }
  }
}

const PowerFigure& worstPower(const std::vector<PowerFigure>& figures) {
  if (figures.empty()) throw Error("power: no figures");
  const PowerFigure* worst = &figures.front();
  for (const auto& figure : figures)
    if (figure.ofBound > worst->ofBound) worst = &figure;
  return *worst;
}

// A when's | would split a Markdown table cell
static std::string cellText(std::string text) {
  for (size_t at = text.find('|'); at != std::string::npos; at = text.find('|', at + 2)) text.insert(at, "\\");
  return text;
}

static std::string loadsText(const std::map<std::string, double>& loads) {
  std::string text;
  char buffer[80];
  for (const auto& [output, load] : loads) {
    std::snprintf(buffer, sizeof buffer, "%s%s %.4g", text.empty() ? "" : ", ", output.c_str(), load);
    text += buffer;
  }
  return text.empty() ? "idle" : text;
}

std::string powerReport(const std::string& cell, const std::vector<PowerFigure>& figures,
                        const std::vector<EventEnergy>& energies, const std::string& run, double floorFj) {
  if (figures.empty()) throw Error("power: nothing to report");
  std::ostringstream out;
  char buffer[600];
  out << "# Internal power of " << cell << "\n\n";
  out << "This page is written by " << run << ". Each event is one input edge in one side state, simulated with "
         "the characteriser's decks and a window several times longer than its first one. The ngspice energy is the "
         "supply energy of VPWR and VPB less the static draw before and after the input's midpoint and less VDD "
         "times the charge of each rising output's load. The library figure is the sum of the internal_power tables "
         "that a power tool adds for the event, looked up bilinearly at the slew and each output's load. An input's "
         "own table is judged against the mean of the states in which its edge moves no output. The bound is 5% of "
         "the ngspice energy or " << floorFj << " fJ, whichever is larger, and every figure is given as a share of it.\n\n";
  const PowerFigure& worst = worstPower(figures);
  std::snprintf(buffer, sizeof buffer, "The worst figure is %.3f of the bound, at %s %s in %s, %.4g ns, loads %s.\n\n",
                worst.ofBound, worst.pin.c_str(), worst.inputRising ? "rising" : "falling",
                worst.state.empty() ? "no side state" : cellText(worst.state).c_str(),
                worst.slew, loadsText(worst.loads).c_str());
  out << buffer;
  out << "| pin | edge | state | slew (ns) | loads (pF) | tables | library (fJ) | ngspice (fJ) | of bound |\n"
         "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& figure : figures) {
    std::snprintf(buffer, sizeof buffer, "| %s | %s | %s | %.4g | %s | %s | %.3f | %.3f | %.3f |\n",
                  figure.pin.c_str(), figure.inputRising ? "rise" : "fall", cellText(figure.state).c_str(), figure.slew,
                  loadsText(figure.loads).c_str(), cellText(figure.tables).c_str(), figure.libraryFj, figure.ngspiceFj,
                  figure.ofBound);
    out << buffer;
  }
  bool anyQuiet = std::any_of(energies.begin(), energies.end(), [](const EventEnergy& e) { return e.event.moves.empty(); });
  if (anyQuiet) {
    out << "\n## Quiet events\n\nEach input table above is judged against the mean of these.\n\n"
           "| pin | edge | state | slew (ns) | ngspice (fJ) |\n|---|---|---|---|---|\n";
    for (const auto& energy : energies) {
      if (!energy.event.moves.empty()) continue;
      std::snprintf(buffer, sizeof buffer, "| %s | %s | %s | %.4g | %.3f |\n", energy.event.pin.c_str(),
                    energy.event.inputRising ? "rise" : "fall", eventState(energy.event).c_str(), energy.point.slew,
                    energy.energy * 1e15);
      out << buffer;
    }
  }
  return out.str();
}

}
