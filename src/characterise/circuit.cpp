// Cell circuits and base points
#include "characterise/run.h"

namespace vorcc::characterise {

std::string vin(const std::string& pin) { return "Vin_" + pin; }

const OutputPin& threeStateOutput(const CellSpec& cell) {
  for (const auto& output : cell.outputs)
    if (output.threeState) return output;
  throw Error(cell.name + ": no three-state output");
}

std::string renderCircuit(const CellSpec& cell, const std::filesystem::path& decks, double vdd,
                          const std::string& options, Deck deck, const std::string& measured) {
  std::string drivers, loads, ports;
  auto driver = [](const std::string& pin) {
    return vin(pin) + " " + pin + " 0 pwl(0 {from_" + pin + "} {t0} {from_" + pin + "} {t0+slew/0.6} {to_" + pin +
           "})\n";
  };
  // A flip-flop's inputs follow a preset sequence before their measured ramps
  if (cell.ff && deck != Deck::outputAc) {
    std::string wave = spice::readText(decks / "sequence.sp");
    for (const auto& pin : cell.inputs) drivers += spice::render(wave, {{"pin", pin}}) + "\n";
  } else {
    for (const auto& pin : cell.inputs) drivers += driver(pin);
  }
  if (deck != Deck::plain && deck != Deck::outputAc) threeStateOutput(cell);
  if (deck == Deck::outputAc) outputOf(cell, measured);
  for (const auto& output : cell.outputs) {
    if (deck == Deck::outputAc && output.name == measured) {
      loads += "Vac_" + output.name + " " + output.name + " 0 dc {vout_" + output.name + "} ac 1\n";
      continue;
    }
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

Point basePoint(const CellSpec& cell) {
  Point point;
  point.params["slew"] = 1e-10;
  point.params["t0"] = 1e-10;
  for (const auto& pin : cell.inputs) point.params["from_" + pin] = point.params["to_" + pin] = 0;
  for (const auto& output : cell.outputs) point.params["load_" + output.name] = idleLoad;
  return point;
}

void holdLevels(Point& point, const std::map<std::string, bool>& levels, double vdd) {
  for (const auto& [pin, level] : levels) point.params["from_" + pin] = point.params["to_" + pin] = level ? vdd : 0;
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

}
