// Output capacitance C_out
#include <regex>

#include "characterise/run.h"

namespace vorcc::characterise {

// Change this with the C_out measurement, so that the cache keeps none from before
const char* const outputAcKey = "c_out 1: minus the imaginary part of the holding source's current over 2 pi f";

double acCapacitance(const Waveform& wave, const std::string& source, double frequency) {
  if (!(frequency > 0)) throw Error("AC capacitance needs a positive frequency");
  std::string name = "i(" + source + ")";
  auto first = std::find(wave.names.begin(), wave.names.end(), name);
  if (first == wave.names.end()) throw Error("AC run has no current of " + source);
  size_t real = first - wave.names.begin();
  if (real + 1 >= wave.names.size() || wave.names[real + 1] != name)
    throw Error("AC run has no imaginary part of the current of " + source);
  if (wave.time.size() != 1 || wave.columns[real + 1].size() != 1)
    throw Error("AC run of " + source + " holds " + std::to_string(wave.time.size()) + " frequencies, not one");
  if (std::fabs(wave.time[0] - frequency) > 1e-6 * frequency)
    throw Error("AC run of " + source + " is at " + std::to_string(wave.time[0]) + " Hz, not " +
                std::to_string(frequency) + " Hz");
  // The source's current flows into its positive node, so a capacitor draws a negative imaginary part
  double imaginary = wave.columns[real + 1][0];
  if (!std::isfinite(imaginary)) throw Error("AC run of " + source + " gave no finite current");
  return -imaginary / (2 * M_PI * frequency);
}

double meanOutputCapacitance(const std::vector<double>& values, const std::string& where) {
  if (values.empty()) throw Error(where + ": no C_out step");
  double sum = 0;
  for (double value : values) {
    if (!std::isfinite(value) || !(value > 0))
      throw Error(where + ": C_out of " + std::to_string(value) + " F at one output voltage");
    sum += value;
  }
  return sum / values.size();
}

std::vector<std::string> gateNodes(const std::string& spiceText, const std::string& cell) {
  auto lines = subcktLines(spiceText, cell);
  if (lines.empty()) throw Error("no subckt " + cell + " in its netlist");

  // The first node of each transistor gate net, an extracted net's pieces (A.t2, A.n1) taken as one
  static const std::regex piece(R"(^(.*)\.[tn][0-9]+$)");
  std::set<std::string> nets;
  std::vector<std::string> nodes;
  for (const auto& tokens : lines) {
    if (tokens.size() < 6 || (tokens[0][0] != 'X' && tokens[0][0] != 'x')) continue;
    if (tokens[5].find("fet") == std::string::npos) continue;
    std::smatch match;
    std::string net = std::regex_match(tokens[2], match, piece) ? match[1].str() : tokens[2];
    if (nets.insert(net).second) nodes.push_back(tokens[2]);
  }
  if (nodes.empty()) throw Error(cell + ": no transistor gate in its netlist");
  return nodes;
}

std::string outputCapacitanceKey(const std::string& output, const std::map<std::string, bool>& levels, bool rising) {
  return output + "-" + whenString(levels) + (rising ? "-rise" : "-fall");
}

// Every input at the level that the case's edge leaves it at
std::map<std::string, bool> finalLevels(const CellSpec& cell, const Arc& arc, const ArcCase& arcCase) {
  auto levels = arcCase.side;
  levels[arc.pin] = arcCase.inputRising;
  if (cell.ff) {
    FlopPins pins = flopPins(cell);
    if (!levels.count(pins.clock)) levels[pins.clock] = false;
    if (!levels.count(pins.clear)) levels[pins.clear] = pins.clearInactive;
  }
  for (const auto& pin : cell.inputs)
    if (!levels.count(pin)) throw Error(cell.name + ": the case of " + arc.pin + " leaves " + pin + " unset");
  return levels;
}

// Final states whose C_out a cell needs, each with its output and edge
struct FinalState {
  std::string key, output;
  std::map<std::string, bool> levels;
  bool rising;
};

static std::vector<FinalState> finalStates(const CellRun& run) {
  std::vector<FinalState> states;
  std::set<std::string> seen;
  for (const auto& arc : run.arcs) {
    if (arc.type == TimingType::threeStateDisable) continue;
    for (const auto& arcCase : arc.cases) {
      auto levels = finalLevels(run.spec, arc, arcCase);
      std::string key = outputCapacitanceKey(arc.output, levels, arcCase.outputRising);
      if (seen.insert(key).second) states.push_back({key, arc.output, levels, arcCase.outputRising});
    }
  }
  return states;
}

// A flip-flop's transistor gates at the end of a preset that leaves each
// final state stored, because its latches have two operating points and the
// C_out runs start from these levels
Batch outputStateBatch(const CellRun& run, const Settings& settings) {
  const CellSpec& cell = run.spec;
  double vdd = settings.setup.vdd;
  Batch batch;
  batch.name = cell.name + "/output-state";
  batch.circuit = run.circuit;
  batch.netlist = run.netlist;
  std::vector<std::string> gates = gateNodes(spice::readText(run.netlist), cell.name);
  double stop = measuredStart(cell, idleLoad) + 0.5e-9;
  for (const auto& state : finalStates(run)) {
    Point point = flopPoint(cell, presetSequence(cell, storedFor(cell, state.rising), state.levels), stop, settings);
    point.params["q_final"] = state.rising ? 1 : 0;
    point.id = "state-" + state.key;
    point.vectors = {"v(" + state.output + ")"};
    for (const auto& gate : gates) point.vectors.push_back("v(xdut." + gate + ")");
    batch.points.push_back(point);
  }
  batch.measure = [vdd](const Point& point, const Waveform& wave) {
    checkStoredLevel(point, wave.column(point.vectors.at(0)).back(), vdd);
    boost::json::object nodes;
    for (size_t v = 1; v < point.vectors.size(); ++v) nodes[point.vectors[v]] = wave.column(point.vectors[v]).back();
    return boost::json::object{{"nodes", nodes}};
  };
  return batch;
}

// The output held at the midpoints of equal steps from 0 to VDD, with an AC
// part at one frequency, and once at VDD/2 for its DC current, one batch
// per output, or per final state of a flip-flop with its gates set at the
// levels that its preset left
std::vector<Batch> outputCapacitanceBatches(const CellRun& run, const Settings& settings, const Batch* states) {
  const CellSpec& cell = run.spec;
  double vdd = settings.setup.vdd;
  if (settings.outputAcSteps < 1) throw Error("C_out needs at least one output voltage step");
  if (cell.ff && (!states || states->results.size() != states->points.size()))
    throw Error("C_out of a flip-flop needs the gate levels of its stored states");
  std::map<std::string, Batch> batches;
  for (const auto& state : finalStates(run)) {
    std::string batchName = cell.name + "/output-capacitance-" + state.output;
    std::string options;
    if (cell.ff) {
      batchName += "-" + state.key;
      size_t p = 0;
      while (p < states->points.size() && states->points[p].id != "state-" + state.key) ++p;
      if (p == states->points.size()) throw Error("no stored state of " + state.key);
      options = ".nodeset";
      for (const auto& [node, value] : states->results[p].at("nodes").as_object())
        options += " " + std::string(node) + "=" + spice::spiceNumber(value.to_number<double>());
    }
    Batch& batch = batches[batchName];
    if (batch.name.empty()) {
      batch.name = batchName;
      batch.netlist = run.netlist;
      batch.measureKey = outputAcKey;
      batch.circuit = renderCircuit(cell, settings.decks, vdd, options, Deck::outputAc, state.output);
    }
    Point base = basePoint(cell);
    base.params.erase("load_" + state.output);
    holdLevels(base, state.levels, vdd);
    base.vectors = {"i(Vac_" + state.output + ")"};
    // Every point of a loop deck must carry the same parameters
    base.params["frequency"] = settings.outputAcFrequency;

    // DC current at VDD/2, which must flow toward the final level
    Point dc = base;
    dc.analysis = "op";
    dc.params["vout_" + state.output] = 0.5 * vdd;
    dc.id = "dc-" + state.key;
    batch.points.push_back(dc);
    for (int step = 0; step < settings.outputAcSteps; ++step) {
      Point ac = base;
      ac.analysis = "ac";
      ac.params["vout_" + state.output] = (step + 0.5) * vdd / settings.outputAcSteps;
      ac.id = "ac" + std::to_string(step) + "-" + state.key;
      batch.points.push_back(ac);
    }
  }
  double frequency = settings.outputAcFrequency;
  std::vector<Batch> out;
  for (auto& [name, batch] : batches) {
    batch.measure = [frequency](const Point& point, const Waveform& wave) {
      if (point.analysis == "op") return boost::json::object{{"current", wave.column(point.vectors.at(0)).at(0)}};
      std::string source = point.vectors.at(0).substr(2, point.vectors.at(0).size() - 3);
      return boost::json::object{{"capacitance", acCapacitance(wave, source, frequency)}};
    };
    out.push_back(std::move(batch));
  }
  return out;
}

// C_out of each final state, the mean over its output voltages, once its DC
// current shows the output driven toward the edge's final level
void readOutputCapacitance(CellRun& run, const Settings& settings) {
  std::map<std::string, std::vector<double>> steps;
  std::map<std::string, double> current;
  for (const auto& batch : run.outputAc) {
    if (batch.results.size() != batch.points.size()) throw Error("C_out runs returned too few results");
    for (size_t p = 0; p < batch.points.size(); ++p) {
      const Point& point = batch.points[p];
      std::string key = point.id.substr(point.id.find('-') + 1);
      const auto& result = batch.results[p];
      const char* figure = point.analysis == "op" ? "current" : "capacitance";
      const auto* value = result.if_contains(figure);
      if (!value || !value->is_number()) throw Error("C_out point " + point.id + " has no " + figure);
      if (point.analysis == "op") current[key] = value->to_number<double>();
      else steps[key].push_back(value->to_number<double>());
    }
  }
  run.outputCapacitance.clear();
  for (const auto& [key, values] : steps) {
    if ((int)values.size() != settings.outputAcSteps)
      throw Error("C_out of " + key + " has " + std::to_string(values.size()) + " of " +
                  std::to_string(settings.outputAcSteps) + " steps");
    auto found = current.find(key);
    if (found == current.end()) throw Error("C_out of " + key + " has no DC run");
    bool rising = key.size() > 5 && key.compare(key.size() - 5, 5, "-rise") == 0;
    // Ask for 1 uA, far below any on transistor and far above leakage
    if (!(rising ? found->second > 1e-6 : found->second < -1e-6))
      throw Error("C_out of " + key + ": the output held at VDD/2 draws " + std::to_string(found->second) +
                  " A, so it is not driven toward its final level");
    run.outputCapacitance[key] = meanOutputCapacitance(values, "C_out of " + key) * 1e12;
  }
}

// A group's C_out of each output edge: the mean over the cases of its states that make that edge
static void groupOutputCapacitance(GroupTables& group, const Arc& arc, const CellSpec& cell,
                                   const std::map<std::string, double>& perState) {
  std::vector<bool> member(arc.states.size(), false);
  for (size_t state : group.states) member.at(state) = true;
  for (bool rising : {true, false}) {
    double sum = 0;
    int count = 0;
    for (const auto& arcCase : arc.cases) {
      if (!member[arcCase.state] || arcCase.outputRising != rising) continue;
      std::string key = outputCapacitanceKey(arc.output, finalLevels(cell, arc, arcCase), rising);
      auto found = perState.find(key);
      if (found == perState.end()) throw Error("no C_out of " + key);
      sum += found->second;
      ++count;
    }
    double value = count ? sum / count : std::nan("");
    (rising ? group.outputCapacitanceRise : group.outputCapacitanceFall) = value;
  }
}

void addOutputCapacitance(ArcResult& result, const CellSpec& cell, const std::map<std::string, double>& perState) {
  if (result.arc.type == TimingType::threeStateDisable) return;
  groupOutputCapacitance(result.all, result.arc, cell, perState);
  for (auto& group : result.groups) groupOutputCapacitance(group, result.arc, cell, perState);
}

}
