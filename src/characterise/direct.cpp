// Direct runs of arcs and timing checks
#include "characterise/run.h"

namespace vorcc::characterise {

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

CellSpec directCell(const std::string& cellName, const Settings& settings,
                    const std::map<std::string, PinCapacitance>& own, std::filesystem::path& netlist) {
  CellSpec cell = readCellSpec(settings.cells / (cellName + ".toml"));
  netlist = std::filesystem::absolute(settings.netlistFile.empty() ? settings.netlists / (cellName + ".spice")
                                                                   : settings.netlistFile);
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
  return cell;
}

DirectArcs simulateArcs(const std::string& cellName, const std::string& pin, const std::string& output,
                        const std::vector<std::pair<double, double>>& at, const Settings& settings,
                        const std::map<std::string, PinCapacitance>& own) {
  double vdd = settings.setup.vdd;
  std::filesystem::path netlist;
  CellSpec cell = directCell(cellName, settings, own, netlist);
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
    batch.measureKey =
        measureKeyOf(arc.type, outputOf(cell, arc.output).threeState.has_value(), cell.outputs.size() > 1,
                     settings.settledDrawW);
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

}
