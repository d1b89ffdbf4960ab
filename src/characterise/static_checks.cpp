// Truth table and three-state checks
#include "characterise/run.h"

namespace vorcc::characterise {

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

}
